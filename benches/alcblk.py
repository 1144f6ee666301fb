#!/usr/bin/env python3
"""alcblk: the amplitude-control leaf tia_alc alone (architecture, Beyond the first specification;
design review, N1, N2, N5).

A command bench of the sign-off (cell tia_alc): it simulates the cell through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in three decks of its own, in $SIGNOFF_DIR.

Fixture (every deck): VDDO through the package model (1 nH + 0.3 ohm a pin) with the domain's damped
decoupling as in tia_top; IAL sunk by a 50 uA source to VSSO (it stands for tia_bias's sink, as the
fixture's IREF does); V2 driven from a 0.64 V source through a kit rppd of 1.5 kOhm with 150 fF of cmim
on V2 (the Cherry-Hooper stage's output as seen at 149.3 MHz); VCTL loaded by a kit NMOS of MCTL's size
(6 um, 3 fingers, 0.13 um; gate load only) and 10 fF of wire; HOLD driven by a kit inverter
(sg13g2_inv_1) from a source with a 50 ns edge; AMPOK loaded by a kit inverter's input.

Deck ac: HOLD = 1, V2 driven by its DC alone (a source on V2, 1 V of AC): the operating point
(vctl_min_v, VPRE as the block presets VCTL, and the VDDO current idd_ua) and cv2_ff = Im{Y}/w at V2 at
149.3 MHz, the capacitance that tia_alc adds to V2 (budget 1.5 fF, review N2).

Deck dc (no signal on V2; the detector nodes P and P2 forced by sources on xdut.p and xdut.p2): VCTL
held at 0.6 V by a source, P swept around the set replica's level RS. The integrator's output
current crosses zero at P_eq (the loop's set point in P) with the slope gm_i; an AC run at 10 kHz on
the same source gives the capacitance at VCTL, C_t. ki = gm_i / C_t, in V/s of VCTL per volt of
detector output.

Deck rf, two runs (transients at 0.3 ns steps, method gear): run 1, HOLD = 1, the source at 0.75, 0.95
and 1.15 x 90 mV for 0.7 us each: the detector output d = v(RS) - v(P) (rising with the amplitude;
averaged over the last 20 cycles of each step) against V2's amplitude (a least-squares fit at
149.3 MHz over the same cycles) gives kd (V per V of V2 amplitude), its offset d0 and the set
amplitude a_set, where d reaches d_eq = RS - P_eq. The same for P2 (the proportional path's detector)
gives kd2. Run 2, at a_set: HOLD released after 0.1 us; ripple_uv, VCTL's ripple (peak, after a linear
detrend, over the last 10 cycles of 0.6 us) and its 149.3 MHz and 298.6 MHz parts; then a step to
0.9 x a_set: fd_khz (and fd2_khz), the detector's pole, from a fit of P's (P2's) cycle-averaged decay
to an exponential.

Deck forced (a transient with no signal, P and P2 forced): HOLD = 1 to 5 us, then P held at P_eq;
at 10 us P2 steps by 10 mV: kp = (VCTL's jump) / 10 mV x kd2/kd (VCTL per volt of d); then P ramps
down to 20 mV below P_eq and up to 12 mV above and back (1 mV per 2 us): the AMPOK edges give
ampok_on_rise, ampok_off_rise (amplitude rising into and out of the window), ampok_on_fall and
ampok_off_fall (falling), and FAN's edge the fast attack's threshold fa_threshold, each as a ratio of
the amplitude (through kd and d0) to a_set; fa_rate_v_per_us is VCTL's slope just after FAN falls, and
vctl_max_v VCTL's top with the fast attack on. A step of P to 5 mV past the fast attack's threshold
gives its delay (to VCTL + 10 mV); fa_bw_khz = 1 / (2 pi (1/(2 pi fd) + delay)).

Figures as "name = number"; the CPU time of the bench's ngspice runs as cpu_s. A failed run, a failed
fit, or a missing edge ends the bench with a non-zero status (no figure is printed for it).
"""
import os
import re
import resource
import sys

import numpy as np

import netlist

F0 = 149.3e6
T0 = 1 / F0
A_NOM = 0.090          # source amplitude scale, V
STDCELLS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell",
                        "spice", "sg13g2_stdcell.spice")


def fail(message):
    print(f"alcblk: {message}", file=sys.stderr)
    sys.exit(1)


def fixture(header, cells, v2_lines, hold_lines, extra=""):
    """The common deck: header, cells, kit cells, supplies, IAL, V2's source network, loads, HOLD."""
    return f"""* alcblk: tia_alc alone
.include {header}
.include {cells}
.include {STDCELLS}
* VDDO through the package model, and the domain's damped decoupling as in tia_top
vso vddo_b 0 dc {{vddo}}
lpo vddo_b vddo_l 1n
rpo vddo_l VDDO 0.3
lpog vsso_l 0 1n
rpog VSSO vsso_l 0.3
xcdo VDDO DCO cap_cmim w=25e-6 l=25e-6 m=22
xrdo DCO VSSO VSSO rppd w=10e-6 l=0.3e-6 b=0 m=2
* IAL: tia_bias's 50 uA sink, here a bench source to VSSO
iial IAL VSSO dc 50u
{v2_lines}
* VCTL: the gate of a kit NMOS of MCTL's size, and 10 fF of wire
xmctl VSSO VCTL VSSO VSSO sg13_lv_nmos w=6u l=0.13u ng=3
xwv VCTL VSSO cparasitic c=10f
* HOLD from a kit inverter; AMPOK into a kit inverter's input
xhold HOLD HOLDN VDDO VSSO sg13g2_inv_1
xload AMPOKL AMPOK VDDO VSSO sg13g2_inv_1
{hold_lines}
xdut V2 VCTL HOLD AMPOK IAL VDDO VSSO tia_alc
{extra}
"""


V2_NET = """* V2: a 0.64 V source through a kit rppd of 1.5 kOhm, 150 fF of cmim on V2
xrs2 vs V2 0 rppd w=1e-6 l=5.8e-6 b=0
xcv2 V2 0 cap_cmim w=10e-6 l=10e-6"""


def values(log, names):
    """The figures that a deck printed as "name = number"."""
    found = {}
    for line in log.splitlines():
        m = re.match(r"^\s*([a-z0-9_]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if m:
            found[m.group(1)] = float(m.group(2))
    missing = [n for n in names if n not in found]
    if missing:
        fail(f"unread values {missing}")
    return found


def wave(path, n):
    """wrdata columns (time, value) pairs: time and the n values."""
    data = np.loadtxt(path)
    if data.ndim != 2 or len(data) < 10:
        fail(f"no waveform in {path}")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(n)]


def mean_over(t, x, a, b):
    tu = np.linspace(a, b, 4000)
    return float(np.mean(np.interp(tu, t, x)))


def amplitude(t, x, a, b):
    """Least-squares amplitude at F0 over [a, b]."""
    tu = np.linspace(a, b, 4000)
    y = np.interp(tu, t, x)
    m = np.column_stack([np.ones_like(tu), np.cos(2 * np.pi * F0 * tu), np.sin(2 * np.pi * F0 * tu)])
    c = np.linalg.lstsq(m, y, rcond=None)[0]
    return float(np.hypot(c[1], c[2]))


def ripple(t, x, a, b):
    """Peak of x over [a, b] after a linear detrend; its parts at F0 and 2 F0 (peak)."""
    tu = np.linspace(a, b, 8000)
    y = np.interp(tu, t, x)
    r = y - np.polyval(np.polyfit(tu - a, y, 1), tu - a)
    parts = []
    for k in (1, 2):
        m = np.column_stack([np.cos(2 * np.pi * k * F0 * tu), np.sin(2 * np.pi * k * F0 * tu)])
        c = np.linalg.lstsq(m, r, rcond=None)[0]
        parts.append(float(np.hypot(*c)))
    return float((r.max() - r.min()) / 2), parts


def pole(t, x, t_step, t_end):
    """The time constant of a cycle-averaged decay after t_step, fitted as x_inf + A exp(-t/tau)."""
    starts = np.arange(t_step, t_end - T0, T0)
    xc = np.array([mean_over(t, x, s, s + T0) for s in starts])
    tc = starts + T0 / 2 - t_step
    best = None
    for tau in np.geomspace(5e-9, 5e-6, 400):
        e = np.exp(-tc / tau)
        m = np.column_stack([np.ones_like(e), e])
        c, res, *_ = np.linalg.lstsq(m, xc, rcond=None)
        err = float(np.sum((m @ c - xc) ** 2))
        if best is None or err < best[0]:
            best = (err, tau, c)
    err, tau, c = best
    if tau in (5e-9, 5e-6) or abs(c[1]) < 1e-4:
        fail(f"no pole fitted (tau {tau:.3g} s, step {c[1]:.3g} V)")
    return tau


def edges(t, x, full):
    """A logic signal's edges, each (time, +1 rising or -1 falling): a rising edge is counted where it
    passes 70 % of the swing after having been under 30 %, a falling one where it passes 30 % after
    having been over 70 %; the time is that of the 50 % crossing between."""
    out, state, mid = [], None, None
    for k in range(1, len(x)):
        if (x[k - 1] - 0.5 * full) * (x[k] - 0.5 * full) <= 0 and x[k] != x[k - 1]:
            w = (0.5 * full - x[k - 1]) / (x[k] - x[k - 1])
            mid = t[k - 1] + w * (t[k] - t[k - 1])
        if x[k] > 0.7 * full and state != 1:
            if state == -1 and mid is not None:
                out.append((mid, 1))
            state = 1
        elif x[k] < 0.3 * full and state != -1:
            if state == 1 and mid is not None:
                out.append((mid, -1))
            state = -1
    return out


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    cells = os.environ["SIGNOFF_NETLIST"]
    vddo = float(os.environ["SIGNOFF_VDDO"])
    if not os.path.exists(STDCELLS):
        fail(f"no kit standard cells at {STDCELLS}")

    # deck ac: HOLD = 1, V2 at its DC with 1 V of AC; operating point and cv2
    deck = fixture(header, cells, "vac V2 0 dc 0.64 ac 1", "vhn HOLDN VSSO dc 0") + """
.control
set num_threads=1
op
let vctl_min_v = v(VCTL)
let idd_ua = -i(vso)*1e6
let ial_v = v(IAL)
print vctl_min_v idd_ua ial_v
ac lin 1 149.3e6 149.3e6
let cv2_ff = imag(-i(vac))/(2*pi*149.3e6)*1e15
print cv2_ff
.endc
.end
"""
    log = netlist.run_ngspice(folder, "ac", deck)
    op = values(log, ["vctl_min_v", "idd_ua", "ial_v", "cv2_ff"])

    # deck dc: the integrator's output current into VCTL held at 0.6 V, P swept around RS
    deck = fixture(header, cells, V2_NET + "\nvs vs 0 dc 0.64", "vhn HOLDN VSSO dc {vddo}", """
vfv VCTL VSSO dc 0.6 ac 1
vfp xdut.p VSSO dc 0.3
vfp2 xdut.p2 VSSO dc 0.3""") + f"""
.control
set num_threads=1
op
let rs = v(xdut.rs)
let rl = v(xdut.rl)
let rh = v(xdut.rh)
let rf = v(xdut.rf)
print rs rl rh rf
let plo = rs - 0.02
let phi = rs + 0.02
dc vfp $&plo $&phi 0.0005
wrdata {folder}/dc_sweep.txt i(vfv)
ac lin 1 1e4 1e4
let ct_pf = imag(i(vfv))/(2*pi*1e4)*1e12
print ct_pf
.endc
.end
"""
    log = netlist.run_ngspice(folder, "dc", deck)
    lv = values(log, ["rs", "rl", "rh", "rf", "ct_pf"])
    sweep = np.loadtxt(os.path.join(folder, "dc_sweep.txt"))
    p_sw, i_sw = sweep[:, 0], sweep[:, 1]
    # i(vfv) flows from VCTL into the source: positive when the block sources current into VCTL
    k = np.nonzero((i_sw[:-1] > 0) & (i_sw[1:] <= 0))[0]
    if len(k) != 1:
        fail("the integrator's current has no single zero crossing around RS")
    k = k[0]
    p_eq = p_sw[k] + (p_sw[k + 1] - p_sw[k]) * i_sw[k] / (i_sw[k] - i_sw[k + 1])
    win = (p_sw > p_eq - 0.003) & (p_sw < p_eq + 0.003)
    gm_i = -np.polyfit(p_sw[win], i_sw[win], 1)[0]       # A per volt of P; P falls as d rises
    ct = abs(lv["ct_pf"]) * 1e-12
    ki = gm_i / ct
    d_eq = lv["rs"] - p_eq

    # deck rf, run 1: three steady amplitudes with HOLD = 1
    steps = (0.75, 0.95, 1.15)
    seg = 0.7e-6
    pts = []
    for j, a in enumerate(steps):
        pts += [(j * seg + (5e-9 if j else 0), a * A_NOM), ((j + 1) * seg, a * A_NOM)]
    pts.append((1.0, steps[-1] * A_NOM))
    pwl = ", ".join(f"{t:.6g}, {a:.6g}" for t, a in pts)
    t_end = len(steps) * seg
    src = f"bsrc vs 0 v = 0.64 + pwl(time, {pwl})*sin(2*pi*149.3e6*time)"
    deck = fixture(header, cells, V2_NET + "\n" + src, "vhn HOLDN VSSO dc 0") + f"""
.control
set num_threads=1
save v(V2) v(xdut.p) v(xdut.rs) v(xdut.p2)
tran 0.3n {t_end:.6g} 0 0.3n
wrdata {folder}/rf1.txt v(V2) v(xdut.p) v(xdut.rs) v(xdut.p2)
.endc
.end
"""
    netlist.run_ngspice(folder, "rf1", deck)
    t, (v2, p, rs, p2) = wave(os.path.join(folder, "rf1.txt"), 4)
    amps, ds, d2s = [], [], []
    for j in range(len(steps)):
        b = (j + 1) * seg
        a = b - 20 * T0
        amps.append(amplitude(t, v2, a, b))
        ds.append(mean_over(t, rs, a, b) - mean_over(t, p, a, b))
        d2s.append(mean_over(t, p2, a, b))
    amps, ds, d2s = map(np.array, (amps, ds, d2s))
    kd, d0 = np.polyfit(amps, ds, 1)
    kd2 = np.polyfit(amps, d2s, 1)[0]
    resid = float(np.max(np.abs(np.polyval([kd, d0], amps) - ds)))
    if kd <= 0 or kd2 <= 0:
        fail(f"detector slopes kd {kd:.3g}, kd2 {kd2:.3g}: not rising with the amplitude")
    a_set = (d_eq - d0) / kd
    if not 0.02 < a_set < 0.3:
        fail(f"set amplitude {a_set:.3g} V out of reach")
    src_scale = float(np.mean(amps / (np.array(steps) * A_NOM)))   # V2 amplitude per source amplitude

    # deck rf, run 2: at a_set, HOLD released at 0.1 us; 10 % step down at 0.6 us
    a_src = a_set / src_scale
    t1, t2 = 0.6e-6, 1.2e-6
    pwl = f"0, {a_src:.6g}, {t1:.6g}, {a_src:.6g}, {t1 + 5e-9:.6g}, {0.9 * a_src:.6g}, 1, {0.9 * a_src:.6g}"
    src = f"bsrc vs 0 v = 0.64 + pwl(time, {pwl})*sin(2*pi*149.3e6*time)"
    deck = fixture(header, cells, V2_NET + "\n" + src,
                   "vhn HOLDN VSSO dc 0 pwl(0 0 0.1u 0 0.15u {vddo})") + f"""
.control
set num_threads=1
save v(V2) v(xdut.p) v(xdut.p2) v(VCTL)
tran 0.3n {t2:.6g} 0 0.3n
wrdata {folder}/rf2.txt v(V2) v(xdut.p) v(xdut.p2) v(VCTL)
.endc
.end
"""
    netlist.run_ngspice(folder, "rf2", deck)
    t, (v2, p, p2, vctl) = wave(os.path.join(folder, "rf2.txt"), 4)
    a_chk = amplitude(t, v2, t1 - 20 * T0, t1)
    rip_pk, (rip_f0, rip_2f0) = ripple(t, vctl, t1 - 10 * T0, t1)
    tau = pole(t, p, t1, t2)
    tau2 = pole(t, p2, t1, t2)
    fd = 1 / (2 * np.pi * tau)

    # deck forced: P and P2 forced; HOLD, kp step, ramps through the window and the fast attack
    p2_op = d2s[1] - kd2 * (amps[1] - a_set)      # P2 near its value at the set amplitude
    ramp = [(0, 0.0), (20e-6, 0.0), (60e-6, -0.020), (70e-6, -0.020), (134e-6, 0.012), (158e-6, 0.0),
            (170e-6, 0.0), (170.01e-6, -0.0), (180e-6, 0.0)]
    # the fast attack's delay: a step from P_eq to 5 mV past its threshold, found after the ramps
    pwl_p = " ".join(f"{tt:.6g} {p_eq + dv:.6f}" for tt, dv in ramp)
    pwl_p2 = f"0 {p2_op:.6f} 10u {p2_op:.6f} 10.01u {p2_op + 0.01:.6f} 1 {p2_op + 0.01:.6f}"
    deck = fixture(header, cells, V2_NET + "\nvs vs 0 dc 0.64",
                   "vhn HOLDN VSSO dc 0 pwl(0 0 5u 0 5.05u {vddo})", f"""
vfp xdut.p VSSO pwl({pwl_p})
vfp2 xdut.p2 VSSO pwl({pwl_p2})
* tighter absolute and charge tolerances: with the defaults, ss_cold_highrc stopped on "timestep
* too small" at an AMPOK edge (the package inductor's node)
.options abstol=1e-13 chgtol=1e-16""") + f"""
.control
set num_threads=1
save v(VCTL) v(AMPOK) v(xdut.fan) v(xdut.p)
tran 0.05u 180u 0 0.1u
wrdata {folder}/forced.txt v(VCTL) v(AMPOK) v(xdut.fan) v(xdut.p)
.endc
.end
"""
    netlist.run_ngspice(folder, "forced", deck)
    t, (vctl, ampok, fan, pf) = wave(os.path.join(folder, "forced.txt"), 4)
    f = lambda x, tt: float(np.interp(tt, t, x))
    slope0 = (f(vctl, 9.9e-6) - f(vctl, 8e-6)) / 1.9e-6
    jump = f(vctl, 11.5e-6) - f(vctl, 9.9e-6) - slope0 * 1.6e-6
    kp_p2 = jump / 0.01
    kp = kp_p2 * kd2 / kd
    to_ratio = lambda pv: ((lv["rs"] - pv) - d0) / kd / a_set
    e_ok = [(tt, s) for tt, s in edges(t, ampok, vddo) if tt > 20e-6]
    e_fa = [(tt, s) for tt, s in edges(t, fan, vddo) if tt > 20e-6]
    names = {}
    for tt, s in e_ok:
        falling_amp = 70e-6 < tt < 134e-6          # P rising: amplitude falling
        key = ("ampok_on_fall" if s > 0 else "ampok_off_fall") if falling_amp else \
              ("ampok_on_rise" if s > 0 else "ampok_off_rise")
        names.setdefault(key, to_ratio(f(pf, tt)))
    for key in ("ampok_on_rise", "ampok_off_rise", "ampok_on_fall", "ampok_off_fall"):
        if key not in names:
            fail(f"no AMPOK edge for {key}")
    fa_on = [tt for tt, s in e_fa if s < 0 and tt < 70e-6]
    fa_off = [tt for tt, s in e_fa if s > 0 and 70e-6 < tt < 134e-6]
    if not fa_on or not fa_off:
        fail("no fast-attack edge")
    fa_threshold = to_ratio(f(pf, fa_on[0]))
    fa_release = to_ratio(f(pf, fa_off[0]))
    fa_rate = (f(vctl, fa_on[0] + 0.3e-6) - f(vctl, fa_on[0] + 0.05e-6)) / 0.25     # V/us
    vctl_max = float(np.max(vctl[(t > fa_on[0]) & (t < 70e-6)]))

    # deck fa: the fast attack's delay, P stepped from P_eq to 5 mV past its threshold
    p_fa = f(pf, fa_on[0]) - 0.005
    deck = fixture(header, cells, V2_NET + "\nvs vs 0 dc 0.64",
                   "vhn HOLDN VSSO dc 0 pwl(0 0 1u 0 1.05u {vddo})", f"""
vfp xdut.p VSSO pwl(0 {p_eq:.6f} 3u {p_eq:.6f} 3.001u {p_fa:.6f} 1 {p_fa:.6f})
vfp2 xdut.p2 VSSO dc {p2_op:.6f}
.options abstol=1e-13 chgtol=1e-16""") + f"""
.control
set num_threads=1
save v(VCTL)
tran 2n 6u 0 20n
wrdata {folder}/fa.txt v(VCTL)
.endc
.end
"""
    netlist.run_ngspice(folder, "fa", deck)
    t, (vctl,) = wave(os.path.join(folder, "fa.txt"), 1)
    v_before = f(vctl, 2.99e-6)
    after = np.nonzero((t > 3e-6) & (vctl > v_before + 0.010))[0]
    if len(after) == 0:
        fail("the fast attack did not move VCTL")
    delay = t[after[0]] - 3.001e-6
    fa_bw = 1 / (2 * np.pi * (tau + delay))

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = [
        ("vddo_v", vddo), ("idd_ua", op["idd_ua"]), ("ial_v", op["ial_v"]),
        ("cv2_ff", op["cv2_ff"]),
        ("kd", kd), ("kd_offset_mv", d0 * 1e3), ("kd_resid_mv", resid * 1e3), ("kd2", kd2),
        ("a_set_mv", a_set * 1e3), ("a_set_check_mv", a_chk * 1e3),
        ("fd_khz", fd / 1e3), ("fd2_khz", 1 / (2 * np.pi * tau2) / 1e3),
        ("kp", kp), ("kp_p2", kp_p2), ("ki", ki), ("fz_hz", ki / (2 * np.pi * kp)),
        ("gm_i_ns", gm_i * 1e9), ("ct_pf", ct * 1e12), ("int_offset_mv", -d_eq * 1e3),
        ("vctl_min_v", op["vctl_min_v"]), ("vctl_max_v", vctl_max),
        ("ripple_uv", rip_pk * 1e6), ("ripple_f0_uv", rip_f0 * 1e6), ("ripple_2f0_uv", rip_2f0 * 1e6),
        ("fa_threshold", fa_threshold), ("fa_release", fa_release), ("fa_rate_v_per_us", fa_rate),
        ("fa_delay_ns", delay * 1e9), ("fa_bw_khz", fa_bw / 1e3),
        ("ampok_on_rise", names["ampok_on_rise"]), ("ampok_off_rise", names["ampok_off_rise"]),
        ("ampok_on_fall", names["ampok_on_fall"]), ("ampok_off_fall", names["ampok_off_fall"]),
        ("cpu_s", cpu.ru_utime + cpu.ru_stime),
    ]
    for name, value in figures:
        if not np.isfinite(value):
            fail(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
