#!/usr/bin/env python3
"""loops: the stability of every local feedback loop of tia_top (second review of the stage, S3).

A command bench of the sign-off: it reads the cells' netlist ($SIGNOFF_NETLIST) and the corner's
header ($SIGNOFF_HEADER), breaks every loop in a copy of that netlist, and simulates the whole IP
(the shared fixture: package model, IREF, mid code, C0 on both electrodes, normal mode).

Each loop is broken once, at one terminal of the device that closes it, by Middlebrook's double
injection as Tian et al. implement it: that terminal is moved to a new node b, and a 0 V source
joins b to the node a it sat on, so the circuit's operating point and every load stay as they are
(nothing is forced). The fast loops are broken at the drain, the servos at a gate (LOOPS below).
Run 1 drives that source with 1 V of AC (voltage injection); run 2 drives 1 A of AC into b from a
current source (current injection).
At a gate the loop runs from b (the device) round to a; with Tv = -v(a)/v(b) from run 1, and
Ti = i1/i2 from run 2 (i1 the share of the injected current that flows through the source into the
a side, i2 the rest, into the device), the loop's return ratio is T = (Tv*Ti - 1)/(Tv + Ti + 2),
exact for any loading on either side of the break. At a drain the device drives b and the loop runs
from a round to b, so both ratios are taken the other way round (1/Tv and 1/Ti).

All five probes sit in one netlist; at 0 V, 0 A and 0 AC they change nothing at DC or in AC. Two
decks: op solves the operating point once (gmin stepping, some 600 iterations on the extracted core)
and writes every node; ac, started there by .nodeset, runs the ten analyses in one ngspice process,
each with one injection's AC magnitude set by alter and every other at 0, so that each run sees its
own loop broken alone (each analysis still solves its operating point, in a few iterations).

For each loop it prints t_dc_<loop> (T at the sweep's lowest frequency: positive for a negative
feedback loop), ugf_<loop>_mhz (the highest frequency at which |T| falls through 1) and
pm_<loop>_deg, the least of 180 - |arg T| at every crossing of |T| = 1; then pm_min_deg, the least
phase margin of all loops (locked row stability: at least 45 deg at every corner). A loop whose |T|
never reaches 1 has no crossing and prints no margin: that is reported as a failure, never as a pass.
"""
import os
import sys

import numpy as np

import netlist

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import spice  # noqa: E402  (the model's strict readers and .nodeset writer)

# The loops: (name, the leaf that closes it, the closing device's model, the nets its drain and
# gate sit on, the terminal broken, what the loop is). The two fast loops are
# broken in series with the wire at the closing device's drain, so that the gate stays on its node
# and its Cgd, which carries part of the feedback, stays inside the loop that is measured (review of
# the second stage, S3); the DC servos are broken at a gate that is a small share of a filter node.
LOOPS = [
    ("booster", "tia_preamp", "sg13_lv_nmos", "AIN", "G", "d",
     "pre-amp: the booster's regulation, AIN -> M2 (common gate) -> G -> M3 -> AIN, broken at M3's drain"),
    ("ch_shunt", "tia_ch", "sg13_lv_nmos", "V2", "X", "d",
     "Cherry-Hooper: the shunt-feedback sub-stage, X -> MG2 -> V2 -> RF1-CF-RF2 tee and MG2's Cgd -> X, broken at MG2's drains"),
    ("v1_servo", "tia_preamp", "sg13_lv_nmos", "PDA", "V1", "g",
     "pre-amp: the DC servo of V1, V1 -> MSA/MSB -> M6's gate filter -> M6 -> D4 -> V1, broken at MSA's gate"),
    ("v2_servo", "tia_ch", "sg13_lv_nmos", "VREP", "VS", "g",
     "Cherry-Hooper: the DC servo of V2, V2 -> RS1+RS, CS -> MS1/MS2 -> VREP -> R2 -> A -> MG1 -> MG2 -> V2, broken at MS1's gate"),
    ("buf_servo", "tia_buf", "sg13_lv_nmos", "Y", "N1", "g",
     "buffer: the replica and gate servo, N1 -> MA1/MA2 -> Y -> MD -> VG -> MR1 -> N1, broken at MA1's gate"),
]


def broken_netlist(text, found):
    """The netlist with every loop of LOOPS broken at once: the broken terminal of each matching
    device moved to a node lp_<loop>, and that loop's probe inserted between lp_<loop> and the node
    the terminal sat on (a 0 V source vlp_<loop> and a 0 A source ilp_<loop>, both at 0 AC)."""
    places = {name: netlist.place(found, leaf) for name, leaf, *_rest in LOOPS}
    nodes, moved, out, inside = {}, {name: 0 for name in places}, [], None
    for line in netlist.lines_of(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            inside = words[1].lower()
        elif words and words[0].lower() == ".ends":
            for name, *_rest in LOOPS:
                if places[name][0] == inside:
                    out.append(f"vlp_{name} lp_{name} {nodes[name]} dc 0 ac 0")
                    out.append(f"ilp_{name} 0 lp_{name} dc 0 ac 0")
            inside = None
        else:
            hits = [(name, at, terminal) for name, _leaf, model, drain, gate, terminal, _about in LOOPS
                    if places[name][0] == inside
                    and (at := netlist.mos(line, model, drain, gate, places[name][2]))]
            if len(hits) > 1:
                raise SystemExit(f"loops: one device closes two loops: {line}")
            if hits:
                name, at, terminal = hits[0]
                index = at if terminal == "d" else 2
                nodes[name] = words[index]
                words[index] = f"lp_{name}"
                line = " ".join(words)
                moved[name] += 1
        out.append(line)
    for name, leaf, model, drain, gate, _terminal, _about in LOOPS:
        if not moved[name]:
            raise SystemExit(f"loops: no {model} of {leaf} has its drain on {drain} and its gate on {gate}")
    return "\n".join(out) + "\n"


def complex_columns(path, count):
    data = np.loadtxt(path)
    if data.ndim != 2 or data.shape[1] != 3 * count:
        raise SystemExit(f"loops: {path} has an unexpected shape {data.shape}")
    return data[:, 0], [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]


def return_ratio(vb1, il2, device_drives_b):
    """Middlebrook's return ratio from the two injections: vb1, v(b) with 1 V of AC in the source
    (v(a) = v(b) - 1); il2, the current through the source from b into the a side with 1 A of AC
    injected into b. device_drives_b: the break is at the device's output (a drain), so the loop
    runs from a round to b and both ratios are taken the other way round."""
    tv = -(vb1 - 1.0) / vb1
    ti = il2 / (1 - il2)
    if device_drives_b:
        tv, ti = 1 / tv, 1 / ti
    return (tv * ti - 1) / (tv + ti + 2)


def margins(f, t):
    """Unity-gain crossings of |T|: the least 180 - |arg T| over them, and the highest crossing."""
    mag = np.abs(t)
    above = mag >= 1
    crossings = np.nonzero(above[:-1] != above[1:])[0]
    if len(crossings) == 0:
        return None, None
    pms, fcs = [], []
    for k in crossings:
        # interpolate on log |T| against log f between the two points
        x0, x1 = np.log(f[k]), np.log(f[k + 1])
        y0, y1 = np.log(mag[k]), np.log(mag[k + 1])
        w = y0 / (y0 - y1)
        fc = np.exp(x0 + w * (x1 - x0))
        ph = np.angle(t[k] * (1 - w) + t[k + 1] * w, deg=True)
        pms.append(180 - abs(ph))
        fcs.append(fc)
    return min(pms), max(fcs)


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    found = netlist.subckts(text)
    cells_file = os.path.join(folder, "cells_loops.spice")
    open(cells_file, "w").write(broken_netlist(text, found))

    # deck op: the operating point of the broken netlist (every probe at 0 V and 0 A: the circuit's
    # own), every node written out
    op_file = os.path.join(folder, "op_nodes.txt")
    netlist.run_ngspice(folder, "op", netlist.top_deck(root, header, cells_file, found, f"op\nprint all > {op_file}"))
    deck = netlist.top_deck(root, header, cells_file, found, "")
    held = spice.source_nodes(deck)
    nodes = spice.operating_point(op_file)

    # deck ac: the ten analyses, each with one probe's AC magnitude at 1 and every other at 0 (a
    # 0 V source is a short and a 0 A source an open: each run sees its own loop broken alone);
    # every analysis solves its operating point again, started at the op deck's by .nodeset
    control, runs = [], []
    for name, leaf, *_rest in LOOPS:
        _cell, path, _prefix = netlist.place(found, leaf)
        source, injector = f"v.{path}.vlp_{name}", f"i.{path}.ilp_{name}"
        probes = f"v({path}.lp_{name}) i({source})"
        for run_name, v_ac, i_ac in (("v", 1, 0), ("i", 0, 1)):
            out_file = os.path.join(folder, f"{name}_{run_name}.txt")
            # the a side is the probe's other terminal: v(a) = v(b) - v(source) = v(b) - v_ac
            control += [f"alter {source} acmag={v_ac}", f"alter {injector} acmag={i_ac}",
                        "ac dec 40 10 20e9", f"wrdata {out_file} {probes}"]
            runs.append(out_file)
        control += [f"alter {source} acmag=0", f"alter {injector} acmag=0"]
    lines = "* the op deck's operating point, so that each analysis starts at it\n" + spice.nodesets(nodes, held)
    netlist.run_ngspice(folder, "ac", netlist.top_deck(root, header, cells_file, found, "\n".join(control),
                                                        lines=lines))
    worst = None
    for k, (name, _leaf, _model, _drain, _gate, terminal, _about) in enumerate(LOOPS):
        f, (vb1, _) = complex_columns(runs[2 * k], 2)
        _, (_, il2) = complex_columns(runs[2 * k + 1], 2)
        t = return_ratio(vb1, il2, terminal == "d")
        pm, ugf = margins(f, t)
        print(f"t_dc_{name} = {t[0].real:.6g}")
        if pm is None:
            print(f"loops: |T| of {name} never crosses 1 from {f[0]:.3g} Hz to {f[-1]:.3g} Hz; no margin", file=sys.stderr)
            sys.exit(1)
        print(f"ugf_{name}_mhz = {ugf / 1e6:.6g}")
        print(f"pm_{name}_deg = {pm:.4g}")
        worst = pm if worst is None else min(worst, pm)
    print(f"pm_min_deg = {worst:.4g}")
    # both supplies as the corner sets them (a crossing may set VDDA and VDDO apart)
    print(f"vdda_v = {float(os.environ['SIGNOFF_VDD']):.4g}")
    print(f"vddo_v = {float(os.environ['SIGNOFF_VDDO']):.4g}")


if __name__ == "__main__":
    main()
