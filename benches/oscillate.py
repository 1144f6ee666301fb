#!/usr/bin/env python3
"""oscillate: tia_top closed with the resonator at transistor level, from the envelope model's equilibrium
(issue of the amplitude loop, part 6; design review N4). Run by `make oscillate`, never by CI: settling
takes about 1.5e5 cycles, far beyond the sign-off's budget, so this run only checks the model's
equilibrium over a few microseconds.

A command bench of signoff/oscillate.toml (which includes signoff/tia.toml), at tt. It reads the alc
bench's figures at tt from the run folder named by $OSC_FROM (its spec/alc/tt/command.log): the
equilibrium amplitude A0 (amplitude_ua), VCTL there (u0_v), Rtot (rtot_kohm) and the model's pulling
(pulling_ppm), all at Rx 140 kOhm. Then, in $SIGNOFF_DIR:

  op     the whole IP with the motional branch Rx-Lx-Cx from ELOUT to ELIN (C0 is the fixture's), VCTL
         and tia_alc's integrator node XI held at u0 by .ic and a DC current A0 circulating through Lx
         from a source across it (Cx blocks DC, so nothing else carries it): the operating point has the motional current at its peak and
         Cx's voltage at zero, the phase of a steady oscillation at that instant
  osc    the transient from there: the source across Lx falls to 0 in 1 ps, Lx keeps its current, which
         now flows round the loop; $OSC_US microseconds (default 4) at $OSC_STEPS steps a period
         (default 64) by the trapezoidal rule (gear damps a high-Q branch, known traps). The rule's
         own frequency error is about -(w h)^2/12: -3,200 ppm at 32 steps, -800 ppm at 64
  bare   the same branch alone (Rx, Lx, Cx in a ring, no TIA) from the same state, same step and
         method: its decay and frequency are known exactly, sigma = -Rx/(2 Lx) and
         f = sqrt(1/(Lx Cx) - (Rx/(2 Lx))^2)/(2 pi), so their errors are the integration's own

Per cycle k, the motional current's fundamental at f0, I_k (model/drive.fundamental); the envelope's
rate sigma is the slope of ln|I_k| and the frequency offset the slope of arg I_k over 2 pi, fitted over
the cycles after the first $OSC_SKIP_US microseconds (default 1: the detector and the proportional path
settle first). Each is
corrected by the bare branch's error. Printed: sigma_per_s (corrected), loop_gain_error = 2 Lx sigma /
Rtot (the loop's normalised gain error: zero at the model's equilibrium, if VCTL stayed at u0),
sigma_model_per_s (the model's rate (Re{Z_T,1}(A_k, u_k) - Rtot)/(2 Lx) at each fitted cycle's amplitude
and mean VCTL u_k, averaged; the chain from the alc bench's record alc_tt.json), loop_gain_error_vs_model
= 2 Lx (sigma - sigma_model)/Rtot, vctl_mean_v (VCTL's mean over the fitted cycles), f_offset_ppm (corrected, against
f0 = 1/(2 pi sqrt(Lx Cx))), pulling_model_ppm, f_error_ppm (the difference), the bare branch's errors
(bare_sigma_error_per_s, bare_f_error_ppm), vctl_start_v, vctl_end_v, amplitude_start_ua,
amplitude_end_ua, and the run's CPU seconds. Any failed simulation or unread value exits non-zero.
"""
import json
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import CX, LX, RX_DESIGN, ModelError, alc, drive, loop, spice  # noqa: E402
import netlist  # noqa: E402  (benches/netlist.py)

NEEDED = ("amplitude_ua", "u0_v", "rtot_kohm", "pulling_ppm")


def alc_figures(folder):
    """The alc bench's printed figures at tt from a run folder (name = number lines of its log)."""
    path = os.path.join(folder, "spec", "alc", "tt", "command.log")
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no alc run at tt (OSC_FROM must name a signoff sim folder of the alc bench)")
    found = {}
    for line in open(path):
        m = re.match(r"^\s*([a-z0-9_]+) = (\S+)\s*$", line)
        if m:
            found[m.group(1)] = float(m.group(2))
    missing = [k for k in NEEDED if k not in found or not math.isfinite(found[k])]
    if missing:
        raise ModelError(f"{path}: no figure {', '.join(missing)}")
    return found


def alc_chain(folder):
    """The alc bench's chain Re{Z_T,1}(A, u) at tt from its record alc_tt.json (its forced AC and drive
    runs), as model/alc_bench.py built it."""
    path = os.path.join(folder, "spec", "alc", "tt", "alc_tt.json")
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no record of the alc bench at tt")
    r = json.load(open(path))
    return alc.Chain(r["forced_u_v"], [complex(*z) for z in r["zt_ohm"]], [d["amps_a"] for d in r["drives"]],
                     [d["re_zt1_ohm"] for d in r["drives"]])


def branch_lines(a0, rx, with_tia):
    """The motional branch from ELOUT to ELIN (or a ring of its own), a 0 V source that measures its
    current, and the source across Lx that sets the current A0 at the operating point."""
    ends = ("ELOUT", "ELIN") if with_tia else ("r0", "r0")
    return f"""* the motional branch: Rx, Lx, Cx; vmx measures its current
rmx {ends[0]} mx1 {rx:g}
vmx mx1 mx2 dc 0
lmx mx2 mx3 {LX:g}
cmx mx3 {ends[1]} {CX:g}
* A0 circulates through Lx at the operating point, and the source falls to 0 in 1 ps
imx mx3 mx2 dc {a0:.9g} pwl(0 {a0:.9g} 1p 0)"""


def cycles(t, i, f0, skip):
    """Per cycle from skip (s) on: the cycles' mid times and the current's fundamentals at f0."""
    n = int(math.floor(t[-1] * f0 + 1e-6))
    k0 = int(math.ceil(skip * f0))
    if n - k0 < 20:
        raise ModelError(f"the run holds {n} cycles, too few after {skip * 1e6:g} us")
    mids, amps = [], []
    for k in range(k0, n):
        amps.append(drive.fundamental(t, i, f0, k / f0))
        mids.append((k + 0.5) / f0)
    return np.array(mids), np.array(amps)


def rate_and_offset(t, x):
    """(sigma, frequency offset in Hz) from per-cycle complex amplitudes: slopes of ln|x| and arg x."""
    sigma = np.polyfit(t, np.log(np.abs(x)), 1)[0]
    df = np.polyfit(t, np.unwrap(np.angle(x)), 1)[0] / (2 * math.pi)
    return sigma, df


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    root = os.getcwd()
    src = os.environ.get("OSC_FROM")
    if not src:
        raise ModelError("OSC_FROM is not set: `make oscillate` runs the alc bench first and names its folder")
    src = src if os.path.isabs(src) else os.path.join(root, src)
    fig = alc_figures(src)
    chain = alc_chain(src)
    a0, u0, rtot = fig["amplitude_ua"] * 1e-6, fig["u0_v"], fig["rtot_kohm"] * 1e3
    run_us = float(os.environ.get("OSC_US", "4"))
    steps = int(os.environ.get("OSC_STEPS", "64"))
    # the detector and the proportional path settle in the first microsecond (OSC_SKIP_US)
    skip = float(os.environ.get("OSC_SKIP_US", "1")) * 1e-6
    f0 = loop.series_frequency()
    step = 1 / (f0 * steps)
    _, found, cells_file = netlist.cells(folder, "osc")
    p = lambda name: os.path.join(folder, name)

    tran = f"tran {step:.6g} {run_us * 1e-6:.6g} 0 {step:.6g}"
    trap = "* the trapezoidal rule, as the model's drive (gear damps a high-Q branch: known traps)\n.options method=trap"
    osc_lines = branch_lines(a0, RX_DESIGN, True) + f"\n.ic v(xdut.vctl)={u0:.6g} v(xdut.xalc.xi)={u0:.6g}\n" + trap
    control = f"""save i(vmx) v(xdut.vctl)
{tran}
wrdata {p('osc.txt')} i(vmx) v(xdut.vctl)"""
    netlist.run_ngspice(folder, "osc", netlist.top_deck(root, header, cells_file, found, control, lines=osc_lines))
    t, (i_m, vctl) = spice.real_table(p("osc.txt"), 2)

    bare = f"""* the bare motional branch, same step and method
.include {header}
{branch_lines(a0, RX_DESIGN, False)}
rgnd r0 0 1e12
{trap}
.control
set num_threads=1
save i(vmx)
{tran}
wrdata {p('bare.txt')} i(vmx)
.endc
.end
"""
    netlist.run_ngspice(folder, "bare", bare)
    tb, (i_b,) = spice.real_table(p("bare.txt"), 1)

    mids, x = cycles(t, i_m, f0, skip)
    sigma, df = rate_and_offset(mids, x)
    mids_b, xb = cycles(tb, i_b, f0, skip)
    sigma_b, df_b = rate_and_offset(mids_b, xb)
    sigma_exact = -RX_DESIGN / (2 * LX)
    f_exact = math.sqrt(1 / (LX * CX) - (RX_DESIGN / (2 * LX)) ** 2) / (2 * math.pi)
    sigma_err, f_err = sigma_b - sigma_exact, (f0 + df_b) - f_exact
    sigma_c, df_c = sigma - sigma_err, df - f_err
    # the model's rate along the run: VCTL does not stay at u0 (the detectors start from the operating
    # point with no signal, and the proportional path moves XI as they settle), so the model is also
    # taken at each cycle's mean VCTL and amplitude, and the rate's error is read against it
    u_k = np.array([float(np.mean(vctl[(t >= m - 0.5 / f0) & (t < m + 0.5 / f0)])) for m in mids])
    sigma_model = float(np.mean([(chain.re1(abs(xk), uk) - rtot) / (2 * LX) for xk, uk in zip(x, u_k)]))
    figures = {
        "sigma_per_s": sigma_c, "loop_gain_error": 2 * LX * sigma_c / rtot,
        "sigma_model_per_s": sigma_model, "loop_gain_error_vs_model": 2 * LX * (sigma_c - sigma_model) / rtot,
        "vctl_mean_v": float(np.mean(u_k)),
        "f_offset_ppm": df_c / f0 * 1e6, "pulling_model_ppm": fig["pulling_ppm"],
        "f_error_ppm": df_c / f0 * 1e6 - fig["pulling_ppm"],
        "bare_sigma_error_per_s": sigma_err, "bare_f_error_ppm": f_err / f0 * 1e6,
        "sigma_raw_per_s": sigma, "f_offset_raw_ppm": df / f0 * 1e6,
        "amplitude_model_ua": a0 * 1e6, "amplitude_start_ua": abs(x[0]) * 1e6, "amplitude_end_ua": abs(x[-1]) * 1e6,
        "u0_v": u0, "vctl_start_v": float(vctl[0]), "vctl_end_v": float(vctl[-1]), "run_us": run_us,
    }
    for name, value in figures.items():
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is not finite")
        print(f"{name} = {value:.6g}")
    used = netlist.cpu_seconds()
    print(f"oscillate: {used:.1f} s of CPU, this process and its ngspice runs", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ModelError as err:
        sys.exit(f"oscillate: {err}")
