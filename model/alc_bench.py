#!/usr/bin/env python3
"""alc: the command bench of the amplitude loop (architecture, Beyond the first specification,
envelope model; design review, N1 and N4).

Run by the sign-off once per corner, in the project's root, with $SIGNOFF_DIR, $SIGNOFF_HEADER,
$SIGNOFF_NETLIST, $SIGNOFF_TEMP and $SIGNOFF_VDDO set; cells as the model bench's, tia_alc among them.
It measures every input of the envelope model (model/alc.py) at the corner and integrates it at
Rx 140 kOhm and, where the start state starts, at 400 kOhm. Decks, all written into $SIGNOFF_DIR:

  alcblk   tia_alc alone: benches/alcblk.py, run here on the cell's own netlist, in alcblk/: the
           detector's slope kd and offset, its pole fd, the set point, kp and ki, VCTL's preset
           (VPRE, the lower clamp) and top, the fast attack's threshold, gain, slew and zero, VCTL's ripple
  op       (KLU) the whole IP (the shared fixture: package model, IREF, mid code, normal mode,
           C0 = 200 fF on both electrodes), VCTL forced to VPRE by a source from ground to the
           internal net (it overrides tia_alc's output), and tia_alc's integrator node XI with it;
           its node voltages for the node sets
  coarse   (KLU) the coarse pass: Z_T, Zin and Z_V2 at 149.3 MHz with VCTL from VPRE in 50 mV steps
           over 0.6 V, and at the top; Zout at VPRE. The forced values are chosen from it (choose_forced): VPRE, the
           top, and for each Rx whose start state starts, the VCTL where the small-signal
           Re{Z_T}/Rtot is 1.12 (1 dB above the loop's loss, the compression row's limit; or half
           way from the start state's ratio to 1 if that is lower) and 0.95, interpolated in
           ln Re{Z_T}: the equilibrium lies between them unless the chain compresses by more than
           1 dB at the set amplitude
  forced   (KLU) at each forced VCTL: AC with 1 A into ELIN at 149.3 MHz and 1 % either side (Z_T,
           Zin, Z_V2 and their slopes in frequency), AC with 1 A into ELOUT (Zout, Z12), then the
           drive: model/drive.py's method shortened, a sine through Rx and a DC block into ELIN
           growing 25 % a cycle from a fifth of the set amplitude to about twice it (DRIVE_*),
           trapezoidal integration at 24 steps a cycle. For the AC runs the drive's resistor is
           raised to 1 TOhm, so that it does not load ELIN.
  inoise   (Sparse: KLU breaks .noise) the whole IP's input-referred noise at 149.3 MHz with VCTL at
           each equilibrium: F of the Leeson form there
  vnoise   (Sparse) tia_alc alone (alcblk's fixture), HOLD released, V2 at its DC, the detector node
           P held at the integrator's balance by a source and VCTL at the equilibrium by a 1 GH bench
           choke (a short at DC, open above a few Hz): VCTL's noise density at 1 kHz with the envelope
           loop open, and the set replica's node RS (P's replica, free here) for P's own part

Growth correction. A drive growing by g a cycle is the complex frequency s = theta + jw, theta =
f ln g, and the chain answers it with Z_T(theta + jw). At each forced VCTL its correction
Z_T(jw)/Z_T(theta + jw) is taken from the three AC points as the second-order expansion of Z_T(s) about
jw (dZ/ds = -j dZ/dw, d2Z/ds2 = -d2Z/dw2): a local fit at each u. The same for Z_V2. The first cycle
against the AC run is printed for each forced value (small_db, small_deg): what is left is the
cycle's fundamental of a growing sine, whose image at -w leaks into a one-cycle window (about
ln g / (4 pi) of it).

Then (model/alc.py, alc_inputs.py): the chain Re{Z_T,1}(A, u), the detector (kd, fd, offset, |Z_V2|
at the equilibrium), the controller (kp, ki, the set point, VPRE to the top, the fast attack from its
threshold with its measured gain per volt, slew and zero), Rtot at the equilibrium (solved until Rtot and |Z_V2|
there agree with u0), the envelope from a resonator at rest and its linearisation. Figures as
"name = number", 400 kOhm ones with the suffix _400k; a JSON record alc_<corner>.json. Any failed
simulation, unread value or model error exits non-zero.
"""
import json
import math
import os
import re
import subprocess
import sys

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from . import F_SPEC, RX_DESIGN, RX_FITTED, ModelError  # noqa: E402
from . import alc, alc_inputs, loop, noise, spice  # noqa: E402

BENCHES = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
sys.path.insert(0, BENCHES)
import alcblk  # noqa: E402  (benches/alcblk.py: tia_alc's fixture, and its bench run below)
import netlist  # noqa: E402  (benches/netlist.py: the whole-IP deck and the ngspice runner)

COARSE_STEP = 0.05        # coarse pass: VCTL from VPRE in 50 mV steps over COARSE_SPAN, then the top
COARSE_SPAN = 0.6         # V: every corner's equilibrium lies within 0.28-0.39 V of VPRE (first runs
                          # on a grid of 9 from VPRE to the top, which placed the 400 kOhm brackets
                          # up to 0.18 V wide in the knee of Re{Z_T}(u))
RATIO_LOW = 1.12          # small-signal Re{Z_T}/Rtot below the equilibrium: 1 dB, the compression row
RATIO_HIGH = 0.95         # and beyond it
MERGE_V = 0.005           # forced values closer than this are one
SPREAD = 0.01             # the AC's side frequencies, f (1 -+ SPREAD)
DRIVE_GROWTH = 1.25       # a cycle; theta/w = 3.6 %, corrected at each u
DRIVE_FROM = 0.2          # the first cycle read at 0.2 x the set amplitude (V2 about 18 mV at tt)
DRIVE_TO = 2.0            # the last at twice it or more
DRIVE_SKIP = 2            # cycles left out at the start (alc_inputs.read_drive's skip)
DRIVE_STEPS = 24          # a cycle, the largest step
DRIVE_OPTIONS = ".options trtol=20 method=trap"
# the whole-IP decks at forced VCTL take netlist.RSHUNT: without it the coarse pass's operating point at
# VCTL near 0.8 V failed at ff_cold_lowrc (timestep too small in the transient operating point)
CHOKE_H = 1e9             # vnoise: VCTL held at DC only (with CF + CI, 6 pF, a resonance near 2 Hz)
FM_VCTL = 1e3             # S_u at 1 kHz
SETTLE_ITER = 8           # the equilibrium solved again until u0 moves less than 1 uV
OFFSETS = {"1k": 1e3, "1m": 1e6}
RXS = {"": RX_DESIGN, "_400k": RX_FITTED}
BLOCK = ["kd", "kd_offset_mv", "a_set_mv", "fd_khz", "fd2_khz", "kp", "ki", "int_offset_mv", "vctl_min_v",
         "vctl_max_v", "ripple_uv", "ripple_2f0_uv", "fa_threshold", "fa_k_per_s", "fa_slew_v_per_us", "fa_zero_us",
         "fa_bw_khz", "cpu_s"]


def say(text):
    print(f"alc: {text}", file=sys.stderr)


def figures_of(text):
    """The "name = number" lines of a bench's output."""
    found = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+|nan|inf)\s*$", line)
        if m:
            found[m.group(1)] = float(m.group(2))
    return found


def block_figures(folder, text):
    """tia_alc alone: benches/alcblk.py on the cell's own netlist, in folder/alcblk."""
    here = os.path.join(folder, "alcblk")
    os.makedirs(here, exist_ok=True)
    cells = os.path.join(here, "cells_alc.spice")
    body = netlist.subckts(text).get("tia_alc")
    if body is None:
        raise ModelError("the netlist defines no tia_alc")
    head = next(line for line in netlist.lines_of(text) if line.lower().startswith(".subckt tia_alc "))
    with open(cells, "w") as out:
        out.write(head + "\n" + "\n".join(body) + "\n.ends\n")
    env = dict(os.environ, SIGNOFF_DIR=here, SIGNOFF_NETLIST=cells)
    done = subprocess.run([sys.executable, os.path.join(BENCHES, "alcblk.py")], env=env, capture_output=True,
                          text=True)
    open(os.path.join(here, "alcblk.log"), "w").write(done.stdout + done.stderr)
    if done.returncode != 0:
        raise ModelError(f"alcblk failed ({done.stderr.strip()[-300:]}); see {here}/alcblk.log")
    found = figures_of(done.stdout)
    missing = [n for n in BLOCK if n not in found or not math.isfinite(found[n])]
    if missing:
        raise ModelError(f"alcblk printed no {missing}")
    return found


def sources(u):
    return ("iin 0 ELIN dc 0 ac 1\niout 0 ELOUT dc 0 ac 0\n"
            f"* VCTL forced: the source overrides tia_alc's output\nvfu xdut.vctl 0 dc {u:.6g}\n"
            "* and tia_alc's integrator node XI with it (behind RZ; no current flows in RZ at DC): left free,\n"
            "* its nA node took every operating point into gmin stepping (the coarse pass 32 s at tt, not 7)\n"
            f"vfx xdut.xalc.xi 0 dc {u:.6g}")


def force(u):
    """The control lines that move VCTL and XI together to u."""
    return f"alter vfu dc = {u:.9g}\nalter vfx dc = {u:.9g}"


def ac_in(path, f):
    """AC with 1 A into ELIN at f (1 -+ SPREAD): Z_T, Zin, Z_V2."""
    return f"""ac lin 3 {f * (1 - SPREAD):.12g} {f * (1 + SPREAD):.12g}
wrdata {path} v(ELOUT) v(ELIN) v(xdut.v2)"""


def ac_out(path, f):
    """AC with 1 A into ELOUT at f: Zout, Z12."""
    return f"""alter iin acmag=0
alter iout acmag=1
ac lin 1 {f:.12g} {f:.12g}
wrdata {path} v(ELOUT) v(ELIN)
alter iin acmag=1
alter iout acmag=0"""


def spot_row(path3, path1):
    """The middle row (f itself) of a three-point AC table, written as a one-row table for
    alc_inputs.read_forced_ac; returns the three points (f, Z_T, Z_V2) for the growth correction."""
    data = spice.table(path3, 9)
    if data.shape[0] != 3:
        raise ModelError(f"{path3}: {data.shape[0]} rows, expected 3")
    np.savetxt(path1, data[1:2], fmt="%.12e")
    f = data[:, 0]
    return f, data[:, 1] + 1j * data[:, 2], data[:, 7] + 1j * data[:, 8]


def growth_correction(f, z, growth):
    """Z(jw)/Z(theta + jw), theta = f ln(growth), from Z at w (1 -+ SPREAD) (f the three points):
    Z(theta + jw) = Z + theta dZ/ds + theta^2/2 d2Z/ds2 with dZ/ds = -j dZ/dw, d2Z/ds2 = -d2Z/dw2."""
    w = 2 * math.pi * np.asarray(f)
    h = w[1] - w[0]
    if not (h > 0 and abs((w[2] - w[1]) / h - 1) < 1e-6):
        raise ModelError("growth_correction: the three AC points are not evenly spaced")
    d1 = (z[2] - z[0]) / (2 * h)
    d2 = (z[2] - 2 * z[1] + z[0]) / h ** 2
    theta = math.log(growth) * f[1]
    return z[1] / (z[1] - 1j * theta * d1 - theta ** 2 / 2 * d2)


def interpolate(u, us, values):
    """values (on rising us) at u, linear."""
    return float(np.interp(u, us, np.asarray(values, dtype=float)))


def crossing(us, ratio, target):
    """The first u from us[0] where ratio(u) falls through target, ratio interpolated in ln; None if
    it never does."""
    for k in range(len(us) - 1):
        a, b = ratio[k], ratio[k + 1]
        if a >= target > b:
            if a > 0 and b > 0:
                w = math.log(a / target) / math.log(a / b)
            else:
                w = (a - target) / (a - b)
            return us[k] + w * (us[k + 1] - us[k])
    return None


def choose_forced(us, re_zt, rtot_of, starts):
    """The forced VCTL values from the coarse pass: us[0] (VPRE) and us[-1] (the top), and for each Rx
    that starts, where Re{Z_T}/Rtot falls through min(RATIO_LOW, (1 + ratio at VPRE)/2) and through
    RATIO_HIGH. Values closer than MERGE_V are one (the end values kept)."""
    picks = [us[0], us[-1]]
    for key, rx in starts:
        ratio = np.asarray(re_zt) / rtot_of(rx)
        for target in (min(RATIO_LOW, (1 + ratio[0]) / 2), RATIO_HIGH):
            u = crossing(us, ratio, target)
            if u is None:
                raise ModelError(f"coarse pass: Re{{Z_T}}/Rtot{key or '_140k'} never falls through {target:.3f} "
                                 f"between {us[0]:.3f} and {us[-1]:.3f} V")
            picks.append(u)
    picks = sorted(picks)
    kept = [picks[0]]
    for u in picks[1:]:
        if u - kept[-1] >= MERGE_V:
            kept.append(u)
        elif u == picks[-1]:
            kept[-1] = u
    return kept


def drive_source(amplitude_a, f, rx):
    """The drive: current amplitude_a at the first cycle read (cycle DRIVE_SKIP, at its middle),
    growing DRIVE_GROWTH a cycle, through Rx and a DC block into ELIN."""
    theta = math.log(DRIVE_GROWTH) * f
    a0 = amplitude_a / DRIVE_GROWTH ** (DRIVE_SKIP + 0.5)
    return f"""* drive: a sine through Rx (the motional branch at series resonance) and a DC block into ELIN
vdrive vd_p 0 dc 0 sin(0 {a0 * rx:.9g} {f:.12g} 0 {-theta:.9g})
rdrive vd_p vd_m {rx:g}
vdm vd_m vd_c dc 0
cdrive vd_c ELIN 10p
{DRIVE_OPTIONS}"""


def drive_cycles(span):
    """Cycles of the drive: DRIVE_SKIP, then enough that the last read cycle reaches span times the
    first (DRIVE_TO/DRIVE_FROM, times the spread of |Z_V2| over VCTL, which moves the set amplitude
    in A)."""
    return DRIVE_SKIP + int(math.ceil(math.log(span) / math.log(DRIVE_GROWTH) - 1e-9)) + 1


def forced_control(folder, us, f, rx, cycles):
    period = 1 / f
    step = period / DRIVE_STEPS
    p = lambda name: os.path.join(folder, name)
    blocks = ["save v(ELOUT) v(ELIN) v(xdut.v2) i(vdm)"]
    for k, u in enumerate(us):
        blocks.append(f"""* forced value {k}: VCTL = {u:.6g} V
{force(u)}
alter rdrive = 1e12
{ac_in(p(f'forced_in3_{k}.txt'), f)}
{ac_out(p(f'forced_out_{k}.txt'), f)}
alter rdrive = {rx:g}
tran {step:.6g} {cycles * period:.9g} 0 {step:.6g}
wrdata {p(f'drive_{k}.txt')} v(ELOUT) i(vdm) v(xdut.v2)
destroy all""")
    return "\n".join(blocks)


def coarse_control(folder, us, f):
    """Zout at the deck's VCTL (VPRE), then Z_T, Zin and Z_V2 at each coarse value."""
    runs = [ac_out(os.path.join(folder, "coarse_out.txt"), f)]
    for k, u in enumerate(us):
        runs.append(f"{force(u)}\nac lin 1 {f:.12g} {f:.12g}\n"
                    f"wrdata {os.path.join(folder, f'coarse_{k}.txt')} v(ELOUT) v(ELIN) v(xdut.v2)\ndestroy all")
    return "\n".join(runs)


def inoise_control(folder, points, f):
    return "\n".join(f"{force(u)}\nnoise v(ELOUT) iin lin 1 {f:.12g} {f:.12g}\nsetplot noise1\n"
                     f"wrdata {os.path.join(folder, f'inoise_{key}.txt')} inoise_spectrum\ndestroy all"
                     for key, u in points)


def vnoise_deck(header, cells, vddo, d_eq, points):
    """tia_alc alone, HOLD released, V2 at its DC; P held where the integrator balances (RS - d_eq,
    set after a first operating point), VCTL at u0 through the bench choke. Noise at VCTL and at RS,
    1 kHz."""
    extra = f"""* P held at the integrator's balance (its value set after the first operating point)
vfp xdut.p VSSO dc 0.3
* VCTL at the equilibrium for DC only: a bench choke to a source (open at 1 kHz)
lfv VCTL vctl_f {CHOKE_H:g}
vfv vctl_f VSSO dc 0.6"""
    runs = []
    for key, u in points:
        runs.append(f"""alter vfv dc = {u:.9g}
op
let p_bal = v(xdut.rs) - {d_eq:.9g}
alter vfp dc = $&p_bal
destroy all
noise v(VCTL) vs lin 1 {FM_VCTL:g} {FM_VCTL:g}
setplot noise1
let vn_vctl{key} = onoise_spectrum
print vn_vctl{key}
destroy all
noise v(xdut.rs) vs lin 1 {FM_VCTL:g} {FM_VCTL:g}
setplot noise1
let vn_rs{key} = onoise_spectrum
print vn_rs{key}
destroy all""")
    body = alcblk.fixture(header, cells, alcblk.V2_NET + "\nvs vs 0 dc 0.64 ac 1", f"vhn HOLDN VSSO dc {vddo:.6g}", extra)
    return body + "\n.control\nset num_threads=1\n" + "\n".join(runs) + "\n.endc\n.end\n"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    t_k = noise.kelvin(os.environ["SIGNOFF_TEMP"])
    vddo = float(os.environ["SIGNOFF_VDDO"])
    root = os.getcwd()
    text, found, cells_file = netlist.cells(folder, "alc_bench")
    p = lambda name: os.path.join(folder, name)
    f = F_SPEC
    clock = {"start": netlist.cpu_seconds()}

    def mark(name):
        clock[name] = netlist.cpu_seconds()

    # 1. tia_alc alone
    blk = block_figures(folder, text)
    mark("alcblk")
    u_min, u_max = blk["vctl_min_v"], blk["vctl_max_v"]
    if not u_max > u_min + 0.1:
        raise ModelError(f"VCTL's range {u_min:.3g} to {u_max:.3g} V from alcblk is too narrow for the forced values")
    d_off = blk["kd_offset_mv"] * 1e-3
    d_set = -blk["int_offset_mv"] * 1e-3          # the detector's output where the integrator balances
    a_set = blk["a_set_mv"] * 1e-3                 # V2's amplitude there

    # 2. the operating point, VCTL at VPRE; later decks start from it by node sets
    op_deck = netlist.top_deck(root, header, cells_file, found,
                               spice.op_control(p("op_nodes.txt")), lines=sources(u_min))
    netlist.run_ngspice(folder, "op", op_deck)
    nodes = spice.operating_point(p("op_nodes.txt"))
    held = spice.source_nodes(op_deck)
    start = lambda leave: "\n* the op deck's operating point, so that the solver starts at it\n" + spice.nodesets(nodes, leave)
    mark("op")

    # 3. the coarse pass
    steps = int(round(COARSE_SPAN / COARSE_STEP))
    coarse_u = [u_min + COARSE_STEP * k for k in range(steps + 1) if u_min + COARSE_STEP * k < u_max - COARSE_STEP] + [u_max]
    netlist.run_ngspice(folder, "coarse", netlist.top_deck(root, header, cells_file, found,
                                                           coarse_control(folder, coarse_u, f),
                                                           lines=sources(u_min) + netlist.RSHUNT + start(held)))
    rows = []
    for k in range(len(coarse_u)):
        freq, (zt, zin, zv2) = spice.complex_table(p(f"coarse_{k}.txt"), 3)
        rows.append((zt[0], zin[0], zv2[0]))
    c_zt, c_zin, c_zv2 = (np.array(v) for v in zip(*rows))
    # Rtot on the coarse pass with Re{Zout} at VPRE (it moves about 0.1 % of Rtot over u; the forced
    # runs read it at each value)
    _, (zout0, _z12) = spice.complex_table(p("coarse_out.txt"), 2)
    rtot_of = lambda rx: rx + c_zin.real + zout0[0].real
    ratio_400k = c_zt.real[0] / rtot_of(RX_FITTED)[0]
    starts = [("", RX_DESIGN)] + ([("_400k", RX_FITTED)] if ratio_400k > 1 else [])
    forced_u = choose_forced(coarse_u, c_zt.real, rtot_of, starts)
    zv2_max, zv2_min = float(np.max(np.abs(c_zv2))), float(np.min(np.abs(c_zv2)))
    cycles = drive_cycles(DRIVE_TO / DRIVE_FROM * zv2_max / zv2_min)
    mark("coarse")

    # 4. AC and drive at each forced value; the drive's first cycle read at DRIVE_FROM of the set
    # amplitude where |Z_V2| is largest, its last at DRIVE_TO of it where |Z_V2| is least
    a_first = DRIVE_FROM * a_set / zv2_max
    netlist.run_ngspice(folder, "forced", netlist.top_deck(root, header, cells_file, found,
                                                           forced_control(folder, forced_u, f, RX_DESIGN, cycles),
                                                           lines=sources(u_min) + "\n" + drive_source(a_first, f, RX_DESIGN)
                                                           + netlist.RSHUNT + start(held)))
    runs, corrections = [], []
    for k, u in enumerate(forced_u):
        freq3, zt3, zv23 = spot_row(p(f"forced_in3_{k}.txt"), p(f"forced_in_{k}.txt"))
        corrections.append((growth_correction(freq3, zt3, DRIVE_GROWTH), growth_correction(freq3, zv23, DRIVE_GROWTH)))
        runs.append((u, p(f"forced_in_{k}.txt"), p(f"forced_out_{k}.txt")))
    ac = alc_inputs.read_forced_ac(runs, f)
    drives = [alc_inputs.read_drive(p(f"drive_{k}.txt"), u, f, c, ac.zt[k], with_v2=True, v2_correction=cv, skip=DRIVE_SKIP)
              for k, (u, (c, cv)) in enumerate(zip(forced_u, corrections))]
    chain = alc_inputs.chain(ac, drives)
    mark("forced")

    # 5. the detector and the controller from tia_alc's figures; the equilibrium at each Rx that starts,
    # Rtot and |Z_V2| taken at u0 (solved again until u0 stands still)
    zv2_mag = np.abs(ac.zv2)
    rtot_u = {key: ac.rtot(rx) for key, rx in RXS.items()}
    d_fa = alc.fast_attack_threshold(d_set, d_off, blk["fa_threshold"])
    controller = alc.Controller(k_p=blk["kp"], k_i=blk["ki"], d_set=d_set, u_min=u_min, u_max=u_max,
                                d_fa=d_fa, k_fa=blk["fa_k_per_s"], s_fa=blk["fa_slew_v_per_us"] * 1e6,
                                t_fa=blk["fa_zero_us"] * 1e-6)
    margin_400k_all = abs(ac.zt[0]) / rtot_u["_400k"][0]
    re_ratio = {key: ac.zt[0].real / rtot_u[key][0] for key in RXS}
    states = {}
    for key, rx in RXS.items():
        if not re_ratio[key] > 1:
            say(f"Rx {rx / 1e3:.0f} kOhm: Re{{Z_T}}/Rtot = {re_ratio[key]:.4g} in the start state (VCTL = "
                f"{u_min:.4g} V): the loop does not start, so there are no{' ' + key if key else ''} envelope figures")
            continue
        u0 = u_min
        for _ in range(SETTLE_ITER):
            rtot = interpolate(u0, ac.u, rtot_u[key])
            detector = alc.Detector(blk["kd"], blk["fd_khz"] * 1e3, d_off, interpolate(u0, ac.u, zv2_mag))
            a0, u_new, regulated = alc.equilibrium(chain, detector, controller, rtot)
            moved, u0 = abs(u_new - u0), u_new
            if moved < 1e-6:
                break
        else:
            raise ModelError(f"the equilibrium at Rx {rx / 1e3:.0f} kOhm moves by {moved:.3g} V after {SETTLE_ITER} solves")
        states[key] = {"rx": rx, "rtot": rtot, "detector": detector, "a0": a0, "u0": u0, "regulated": regulated}
    if "" not in states:
        raise ModelError("the loop does not start at Rx 140 kOhm")
    mark("equilibrium")

    # 6. noise at each equilibrium: the whole IP's input noise (F of the Leeson form) and VCTL's
    points = [(key, st["u0"]) for key, st in states.items()]
    netlist.run_ngspice(folder, "inoise", netlist.top_deck(root, header, cells_file, found,
                                                           inoise_control(folder, [(k or "_140k", u) for k, u in points], f),
                                                           lines=sources(u_min) + start(()), klu=False))
    cells_alc = os.path.join(folder, "alcblk", "cells_alc.spice")
    log = netlist.run_ngspice(folder, "vnoise", vnoise_deck(header, cells_alc, vddo, d_set, [(k or "_140k", u) for k, u in points]))
    vn = figures_of(log)
    w_m = 2 * math.pi * FM_VCTL
    for key, st in states.items():
        name = key or "_140k"
        fn, (i_n,) = spice.real_table(p(f"inoise_{name}.txt"), 1)
        st["excess"] = noise.excess_noise(i_n[0] ** 2, st["rx"], t_k)
        for v in (f"vn_vctl{name}", f"vn_rs{name}"):
            if v not in vn or not vn[v] > 0:
                raise ModelError(f"vnoise printed no {v}")
        # P's own noise, which the source holding P leaves out: its replica RS's (same device, same
        # pull-up current at the balance) through the integrator, ki/w
        st["s_u_open"] = vn[f"vn_vctl{name}"] ** 2 + (blk["ki"] / w_m) ** 2 * vn[f"vn_rs{name}"] ** 2
        st["s_u_p"] = (blk["ki"] / w_m) ** 2 * vn[f"vn_rs{name}"] ** 2
    mark("noise")

    # 7. the envelope and its figures at each Rx
    head = {"startup_margin_400k_all": margin_400k_all, "re_margin_start": re_ratio[""],
            "re_margin_start_400k": re_ratio["_400k"], "startup_400k": int("_400k" in states),
            "kd": blk["kd"], "kd_offset_mv": blk["kd_offset_mv"], "fd_khz": blk["fd_khz"], "fd2_khz": blk["fd2_khz"],
            "kp": blk["kp"], "ki": blk["ki"], "d_set_mv": d_set * 1e3, "a_set_mv": blk["a_set_mv"],
            "u_min_v": u_min, "u_max_v": u_max, "fa_threshold": blk["fa_threshold"],
            "fa_k_per_s": blk["fa_k_per_s"], "fa_slew_v_per_us": blk["fa_slew_v_per_us"],
            "fa_zero_us": blk["fa_zero_us"], "ripple_uv": blk["ripple_uv"], "ripple_2f0_uv": blk["ripple_2f0_uv"],
            "forced_count": len(forced_u), "zv2_spread_pct": 100 * ac.v2_spread(),
            "drive_cycles": cycles}
    for k, (u, row) in enumerate(zip(forced_u, drives)):
        head[f"forced_{k}_v"] = u
        head[f"zt_{k}_db"] = 20 * math.log10(abs(ac.zt[k]))
        head[f"small_{k}_db"] = row.small_db
        head[f"small_{k}_deg"] = row.small_deg
    head["small_max_db"] = max(abs(r.small_db) for r in drives)
    head["small_max_deg"] = max(abs(r.small_deg) for r in drives)
    envelopes = {}
    for key, st in states.items():
        det, rtot, u0 = st["detector"], st["rtot"], st["u0"]
        out, env = alc.figures(chain, det, controller, rtot, st["rx"], temperature=t_k, excess=st["excess"],
                               ripple_v=blk["ripple_uv"] * 1e-6, s_u=st["s_u_open"])
        envelopes[key] = env
        st["settled"] = out["settled"]
        lin = alc.linear_loop(chain, det, controller, st["a0"], u0)
        part = dict(out)
        part["u0_v"] = u0
        part["peak_pct"] = 100 * (float(np.max(env.a)) / st["a0"] - 1)
        j = min(max(int(np.searchsorted(ac.u, u0, side="right")) - 1, 0), len(ac.u) - 2)
        part["segment_mv"] = 1e3 * (ac.u[j + 1] - ac.u[j])     # the forced values around u0: k_r's chord
        part.update({"rtot_kohm": rtot / 1e3, "zv2_kohm": det.amplitude(1.0) / 1e3,
                     "k_r": lin.k_r, "k_a": lin.k_a, "k_dp_kohm": lin.k_dp / 1e3,
                     "dre_du_kohm_per_v": chain.re1_slopes(st["a0"], u0)[0] / 1e3,
                     "noise_f": st["excess"], "s_u_open_nv": math.sqrt(st["s_u_open"]) * 1e9,
                     "s_u_p_nv": math.sqrt(st["s_u_p"]) * 1e9,
                     "ripple_2f0_pct": alc.ripple_pct(chain, u0, blk["ripple_2f0_uv"] * 1e-6)})
        if st["regulated"]:
            gain = abs(1 + lin(2 * math.pi * FM_VCTL))
            phi, dphi = chain.phase(u0)
            part["s_u_closed_nv"] = part["s_u_open_nv"] / gain
            part["pn_vctl_1k_closed_dbc"] = alc.vctl_phase_noise(FM_VCTL, loop.series_frequency(),
                                                                 loop.loaded_q(st["rx"], rtot), phi, dphi,
                                                                 st["s_u_open"] / gain ** 2)
        for name, value in part.items():
            head[name + key] = value
    mark("envelope")

    for name, value in head.items():
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is not finite")
        print(f"{name} = {value:.6g}")
    for key, st in states.items():
        if not st["regulated"]:
            say(f"Rx {st['rx'] / 1e3:.0f} kOhm: the equilibrium rests on a clamp (VCTL = {st['u0']:.4g} V): not "
                "regulated, so fc, pm and ripple are not printed")
        if not st["settled"]:
            say(f"Rx {st['rx'] / 1e3:.0f} kOhm: the envelope has not settled at the run's end ({alc.T_END * 1e3:.0f} ms): "
                "overshoot_pct and settle_us are taken against that end, not the equilibrium (peak_pct is)")
        if envelopes[key].extrapolated:
            say(f"Rx {st['rx'] / 1e3:.0f} kOhm: the envelope ran beyond the drives' largest amplitude "
                "(the hard limiter's range)")
    steps = list(clock.items())
    say("CPU, s: " + ", ".join(f"{b[0]} {b[1] - a[1]:.1f}" for a, b in zip(steps[:-1], steps[1:]))
        + f"; alcblk's own ngspice {blk['cpu_s']:.1f}")

    record = {
        "corner": corner, "temperature_k": t_k,
        "about": "limber-disc amplitude loop: envelope model at forced VCTL (model/alc_bench.py); figures as printed",
        "forced_u_v": list(ac.u), "zt_ohm": [[z.real, z.imag] for z in ac.zt], "zin_ohm": [[z.real, z.imag] for z in ac.zin],
        "zout_ohm": [[z.real, z.imag] for z in ac.zout], "zv2_ohm": [[z.real, z.imag] for z in ac.zv2],
        "drives": [{"u_v": r.u, "amps_a": list(r.amps), "re_zt1_ohm": list(r.zt1.real), "im_zt1_ohm": list(r.zt1.imag),
                    "zv2_ohm": list(r.zv2)} for r in drives],
        "coarse_u_v": coarse_u, "coarse_re_zt_ohm": list(c_zt.real),
        "block": blk, "figures": head,
        "envelope": {key or "_140k": {"t_us": list(env.t[::50] * 1e6), "a_ua": list(env.a[::50] * 1e6),
                                      "u_v": list(env.u[::50])} for key, env in envelopes.items()},
    }
    with open(p(f"alc_{corner}.json"), "w") as out:
        json.dump(record, out, indent=1)
    say(f"{netlist.cpu_seconds():.1f} s of CPU, this process and its ngspice runs")

if __name__ == "__main__":
    try:
        main()
    except ModelError as err:
        sys.exit(f"alc: {err}")
