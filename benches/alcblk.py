#!/usr/bin/env python3
"""alcblk: the amplitude-control leaf tia_alc alone (architecture, Beyond the first specification;
design review, N1, N2, N5).

A command bench of the sign-off (cell tia_alc): it simulates the cell through $SIGNOFF_HEADER and
$SIGNOFF_NETLIST in four decks of its own, in $SIGNOFF_DIR.

Fixture (every deck): VDDO through the package model (1 nH + 0.3 ohm a pin) with the domain's damped
decoupling as in tia_top; IAL sunk by a 50 uA source to VSSO (it stands for tia_bias's sink, as the
fixture's IREF does); V2 driven from a 0.64 V source through a kit rppd of 1.5 kOhm with 150 fF of cmim
on V2 (the Cherry-Hooper stage's output as seen at 149.3 MHz); VCTL loaded by a kit NMOS of MCTL's size
(6 um, 3 fingers, 0.13 um; gate load only) and 10 fF of wire; HOLD driven by a kit inverter
(sg13g2_inv_1) from a source with a 50 ns edge; AMPOK loaded by a kit inverter's input.

Deck ac: HOLD = 1, V2 driven by its DC alone (a source on V2, 1 V of AC): the operating point
(vctl_min_v, VPRE as the block presets VCTL, and the VDDO current idd_ua), cv2_ff = Im{Y}/w at V2 at
149.3 MHz, the capacitance that tia_alc adds to V2 (budget 1.5 fF, review N2), and gain_da, the
small-signal gain from V2 to the detector's input DA; then HOLD = 0: vctl_rest_mv, VCTL less VPRE
with no signal (the start state).

Deck dc (no signal on V2; the detector nodes P and P2 forced by sources on xdut.p and xdut.p2): VCTL
held at 0.6 V by a source, P swept around the set replica's level RS. The integrator's output
current crosses zero at P_eq (the loop's set point in P) with the slope gm_i; an AC run at 100 Hz on
the same source gives the capacitance behind VCTL, C_t (CF + CI through RZ: at 100 Hz w RZ C_t is
0.004, so RZ moves it by 2e-5). ki = gm_i / C_t, in V/s of VCTL per volt of
detector output. Then P is swept down from RS + 12 mV to RS - 22 mV and back in 0.25 mV steps (each
point starts from the last, so the window's hysteresis is followed): the AMPOK edges give
ampok_on_rise, ampok_off_rise (amplitude rising into and out of the window), ampok_on_fall and
ampok_off_fall (falling), each as a ratio of the amplitude (through kd and d0) to a_set. A third sweep
of P from RS down to RS - 0.15 V gives the fast attack's current into VCTL (i(vfv); the integrator's part, at most
its 1 nA tail, is left in): its
transconductance fa_gm_ua_per_v (the slope of that line below), its largest current fa_imax_ua (at the
sweep's end), and its threshold fa_threshold, where the straight line through the points between 10
and 40 % of fa_imax_ua reaches zero, as a ratio of the amplitude to a_set. In the envelope model's
units: fa_k_per_s = gm / C_t (VCTL's rate per volt of d past the threshold) and fa_slew_v_per_us =
I_max / C_t.

Deck rf (a transient at 0.3 ns steps, method gear, HOLD = 0 as in operation), three segments of
whole cycles, paused between them (ngspice's stop and resume) to set the next amplitude: A, 0.75 x
90 mV for 0.45 us; B, 0.40 us at ngspice's guess of the set amplitude from A alone (kd guessed as
KD_GUESS x gain_da), which keeps B under the fast attack's threshold; D, 0.45 us at 0.9 x the set
amplitude that A and B give. The detector output d = v(RS) - v(P) (rising with the amplitude) and P2
(the proportional path's detector), each segment's settled value extrapolated from its cycle averages
(one exponential, the function settled), against V2's amplitude (a least-squares fit at 149.3 MHz
over the last 20 cycles) give kd (V per V of V2 amplitude), its offset d0, kd2, and the set
amplitude a_set, where d reaches d_eq = RS - P_eq. ripple_uv: VCTL's ripple (peak, after a linear
detrend, over B's last 10 cycles) and its 149.3 MHz and 298.6 MHz parts, at B's amplitude (its ratio
to a_set, ripple_amp_ratio); fd_khz, the pole of P's cycle-averaged decay after the step from B into
D (pole_step_pct), fd2_khz that of P2's rise after the step from A into B (VCTL free); kd_resid_mv,
D's distance from A and B's line; a_set_check_mv, D's amplitude over 0.9.

Deck steps (a transient with no signal, P and P2 forced): HOLD = 1 to 1 us, then P at P_eq; at 3 us
P2 steps by 10 mV: kp = (VCTL's jump) / 10 mV x kd2/kd (VCTL per volt of d); at 5 us P steps to where
the fast attack's current is FA_PROBE (0.15 uA, about 0.2 V across RZ: a larger step ran VCTL into
the output's compliance and read the zero 3 to 4 times short) for 1 us: its current through RZ into
CF + CI gives
VCTL a step (after a rise behind GMF's mirror gates) and a ramp; a line through VCTL from 0.5 to
0.95 us after the step gives fa_rate_v_per_us (printed); fa_delay_ns, the time to VCTL + 10 mV. The
fast path's zero fa_zero_us = RZ C_t (VCTL = XI + RZ I_fa), RZ from an AC run at 100 kHz on vfv in the
dc deck (rz_kohm: CF + CI a reactance of about 240 kOhm there; the step's own jump over its rate read 2-4 times
short, the rise and the output's compliance in it); then at 6 us P steps
0.15 V past the threshold for 2 us: vctl_max_v, VCTL's top with the fast attack at its largest;
fa_bw_khz = 1 / (2 pi (1/(2 pi fd) + delay)).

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
FA_PROBE = 0.15e-6     # A: the fast attack's current for its zero's step (steps deck)
KD_GUESS = 0.59        # kd per small-signal gain from V2 to DA: 0.52-0.64 over the corners (design notes)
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


def settled(t, x, a, b):
    """The value that x settles to, from its cycle averages over [a, b] fitted as x_inf + A exp(-t/tau):
    a segment shorter than the detector's settling, extrapolated (the detector's d settles as one
    exponential, tau about 0.15 us at tt, after its first 0.2 us)."""
    starts = np.arange(a, b - 0.999 * T0, T0)
    xc = np.array([mean_over(t, x, s, s + T0) for s in starts])
    tc = starts + T0 / 2 - a
    best = None
    for tau in np.geomspace(2e-8, 5e-6, 500):
        m = np.column_stack([np.ones_like(tc), np.exp(-tc / tau)])
        c = np.linalg.lstsq(m, xc, rcond=None)[0]
        err = float(np.sum((m @ c - xc) ** 2))
        if best is None or err < best[0]:
            best = (err, c)
    return float(best[1][0])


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
let gain_da = vm(xdut.da)
print cv2_ff gain_da
* HOLD = 0, no signal: where VCTL rests against VPRE (the start state)
let vo = @vso[dc]
alter vhn dc = $&vo
op
let vctl_rest_mv = (v(VCTL) - v(xdut.vpre))*1e3
print vctl_rest_mv
.endc
.end
"""
    log = netlist.run_ngspice(folder, "ac", deck)
    op = values(log, ["vctl_min_v", "idd_ua", "ial_v", "cv2_ff", "gain_da", "vctl_rest_mv"])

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
let p0 = rs + 0.012
let p1 = rs - 0.022
set sp0 = "$&p0"
set sp1 = "$&p1"
let p2lo = rs - 0.15
set sp2 = "$&p2lo"
set sp3 = "$&rs"
dc vfp $&plo $&phi 0.0005
wrdata {folder}/dc_sweep.txt i(vfv)
ac lin 1 100 100
let ct_pf = imag(i(vfv))/(2*pi*100)*1e12
print ct_pf
* RZ, between VCTL and the integrator's node: at 100 kHz CF + CI are about 240 kOhm, reactive, against
* RZ's 1.6 MOhm (at 1 MHz the rhigh's own capacitance to its body took a third of its real part)
ac lin 1 1e5 1e5
let rz_kohm = real(1/(-i(vfv)))/1e3
print rz_kohm
* the AMPOK window and the fast attack's comparator: P swept down (the amplitude rising) from 12 mV
* above RS to 22 mV below it, then back up, in 0.25 mV steps; each point starts from the last, so
* the window's hysteresis is followed
dc vfp $sp0 $sp1 -0.00025
wrdata {folder}/win_down.txt v(AMPOK)
dc vfp $sp1 $sp0 0.00025
wrdata {folder}/win_up.txt v(AMPOK)
* the fast attack's current: P from RS down to RS - 0.15 V
dc vfp $sp3 $sp2 -0.0005
wrdata {folder}/fa_sweep.txt i(vfv)
.endc
.end
"""
    log = netlist.run_ngspice(folder, "dc", deck)
    lv = values(log, ["rs", "rl", "rh", "rf", "ct_pf", "rz_kohm"])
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

    # deck rf: one transient of three segments at whole numbers of cycles with HOLD = 0 (as in
    # operation), paused between them (ngspice's stop and resume) to set the next amplitude. A: 0.75 x
    # 90 mV. At the pause ngspice guesses the set amplitude from A alone, with kd guessed as KD_GUESS x
    # the chain's small-signal gain from V2 to DA (deck ac), and runs B there, below the fast attack's
    # threshold (the guess's ratio to the set amplitude is printed as ripple_amp_ratio). At the next
    # pause A and B give the set amplitude, and D runs 10 % below it. A and B give kd, d0, kd2 and the
    # set amplitude, each segment's settled value extrapolated from its cycle averages; B's last cycles
    # VCTL's ripple; the step from B into D (printed as pole_step_pct) the detector's poles.
    n_a, n_b, n_d = 67, 60, 67
    t_a = n_a * T0
    t_b = t_a + n_b * T0
    t_d = t_b + n_d * T0
    a_src = 0.75 * A_NOM
    kd_guess = KD_GUESS * op["gain_da"]
    src = f"""* the amplitude: vam, altered at the pauses; AMP follows it through a 5 ns low-pass, so that each
* step of amplitude is a 5 ns ramp
vam am0 0 dc {a_src:.6g}
ram am0 AMP 1k
cam AMP 0 5p
bsrc vs 0 v = 0.64 + v(AMP)*sin(2*pi*149.3e6*time)"""
    meas = lambda tb: f"""let w = 2*pi*149.3e6
let vsn = v(V2)*sin(w*time)
let vcs = v(V2)*cos(w*time)
let dd = v(xdut.rs) - v(xdut.p)
meas tran sa avg vsn from={t_a - 20 * T0:.6g} to={t_a:.6g}
meas tran ca avg vcs from={t_a - 20 * T0:.6g} to={t_a:.6g}
meas tran da avg dd from={t_a - 20 * T0:.6g} to={t_a:.6g}
let aa = 2*sqrt(sa*sa + ca*ca)
let scale = aa/{a_src:.6g}"""
    deck = fixture(header, cells, V2_NET + "\n" + src, "vhn HOLDN VSSO dc {vddo}") + f"""
.control
set num_threads=1
save v(V2) v(xdut.p) v(xdut.rs) v(xdut.p2) v(VCTL)
stop when time > {t_a:.6g}
tran 0.3n {t_d:.6g} 0 0.3n
* the amplitude at V2 over the last 20 cycles of A (quadrature averages), and d = RS - P
{meas(t_a)}
let guess = aa + ({d_eq:.6g} - da)/{kd_guess:.6g}
let bsrc = guess/scale
alter vam dc = $&bsrc
delete all
stop when time > {t_b:.6g}
resume
{meas(t_a)}
meas tran sb avg vsn from={t_b - 20 * T0:.6g} to={t_b:.6g}
meas tran cb avg vcs from={t_b - 20 * T0:.6g} to={t_b:.6g}
meas tran db avg dd from={t_b - 20 * T0:.6g} to={t_b:.6g}
let ab = 2*sqrt(sb*sb + cb*cb)
let kdr = (db - da)/(ab - aa)
let aset = ({d_eq:.6g} - (da - kdr*aa))/kdr
let dsrc = 0.9*aset/scale
alter vam dc = $&dsrc
delete all
resume
wrdata {folder}/rf.txt v(V2) v(xdut.p) v(xdut.rs) v(xdut.p2) v(VCTL)
.endc
.end
"""
    netlist.run_ngspice(folder, "rf", deck)
    t, (v2, p, rs, p2, vctl) = wave(os.path.join(folder, "rf.txt"), 5)
    amps, ds, d2s = [], [], []
    for a0, b in ((0.15e-6, t_a), (t_a + 0.1e-6, t_b), (t_b + 0.15e-6, t_d)):
        amps.append(amplitude(t, v2, b - 20 * T0, b))
        ds.append(settled(t, rs - p, a0, b))
        d2s.append(settled(t, p2, a0, b))
    amps, ds, d2s = map(np.array, (amps, ds, d2s))
    kd, d0 = np.polyfit(amps[:2], ds[:2], 1)
    kd2 = np.polyfit(amps[:2], d2s[:2], 1)[0]
    if kd <= 0 or kd2 <= 0:
        fail(f"detector slopes kd {kd:.3g}, kd2 {kd2:.3g}: not rising with the amplitude")
    a_set = (d_eq - d0) / kd
    if not 0.02 < a_set < 0.3:
        fail(f"set amplitude {a_set:.3g} V out of reach")
    # B, near the set amplitude: VCTL's ripple and its amplitude's ratio to the set amplitude; D, 10 %
    # below the set amplitude: its distance from A and B's line (linearity and what is left of its
    # settling) and its amplitude's ratio to the set amplitude; the step from B into D, the poles
    a_chk = amps[2]
    resid = abs(ds[2] - (kd * a_chk + d0))
    step_pct = (a_chk / amps[1] - 1) * 100
    rip_pk, (rip_f0, rip_2f0) = ripple(t, vctl, t_b - 10 * T0, t_b)
    rip_ratio = amps[1] / a_set
    tau = pole(t, p, t_b, t_d)
    tau2 = pole(t, p2, t_a, t_b)
    fd = 1 / (2 * np.pi * tau)

    # the window's edges and the fast attack's threshold from the dc deck's sweeps of P, each as a
    # ratio of the amplitude (through kd and d0) to a_set
    to_ratio = lambda pv: ((lv["rs"] - pv) - d0) / kd / a_set
    names = {}
    for sweep_name, rising in (("win_down.txt", True), ("win_up.txt", False)):
        sw = np.loadtxt(os.path.join(folder, sweep_name))
        p_sw, ampok_sw = sw[:, 0], sw[:, 1]
        for pv, s_ in edges(p_sw, ampok_sw, vddo):
            key = ("ampok_on_rise" if s_ > 0 else "ampok_off_rise") if rising else \
                  ("ampok_on_fall" if s_ > 0 else "ampok_off_fall")
            names.setdefault(key, to_ratio(pv))
    for key in ("ampok_on_rise", "ampok_off_rise", "ampok_on_fall", "ampok_off_fall"):
        if key not in names:
            fail(f"no edge for {key} in the sweeps of P")
    # the fast attack's current, P falling along the sweep; the integrator's part (at most its 1 nA
    # tail, under 0.3 % of the fit's least point) is left in
    sw = np.loadtxt(os.path.join(folder, "fa_sweep.txt"))
    p_sw, i_fa = sw[:, 0], sw[:, 1]
    i_max = float(i_fa[-1])
    if not i_max > 0.1e-6:
        fail(f"the fast attack's largest current {i_max:.3g} A: no fast attack")
    lin = (i_fa > 0.1 * i_max) & (i_fa < 0.4 * i_max)
    if np.count_nonzero(lin) < 3:
        fail("too few points on the fast attack's linear part")
    slope, icpt = np.polyfit(p_sw[lin], i_fa[lin], 1)
    p_fat = -icpt / slope
    steep = -slope                    # A per volt of d (P falling) on the linear part
    fa_threshold = to_ratio(p_fat)

    # deck steps (a transient with no signal, P and P2 forced): HOLD = 1 to 1 us; at 3 us P2 steps by
    # 10 mV (kp); at 5 us P steps from P_eq to 5 mV past the fast attack's threshold (its delay to
    # VCTL + 10 mV, its rate, VCTL's top)
    p2_op = d2s[0] + kd2 * (a_set - amps[0])      # P2 near its value at the set amplitude
    # P where the fast attack's current is FA_PROBE (the sweep's P falls as the current rises)
    k_probe = int(np.argmax(i_fa > FA_PROBE))
    if k_probe == 0:
        fail("the fast attack's current never reaches FA_PROBE in the sweep")
    p_fa = float(np.interp(FA_PROBE, i_fa[k_probe - 1:k_probe + 1], p_sw[k_probe - 1:k_probe + 1]))
    p_big = p_fat - 0.15
    pwl_p = f"0 {p_eq:.6f} 5u {p_eq:.6f} 5.001u {p_fa:.6f} 6u {p_fa:.6f} 6.001u {p_big:.6f}"
    pwl_p2 = f"0 {p2_op:.6f} 3u {p2_op:.6f} 3.01u {p2_op + 0.01:.6f}"
    deck = fixture(header, cells, V2_NET + "\nvs vs 0 dc 0.64",
                   "vhn HOLDN VSSO dc 0 pwl(0 0 1u 0 1.05u {vddo})", f"""
vfp xdut.p VSSO pwl({pwl_p})
vfp2 xdut.p2 VSSO pwl({pwl_p2})
* tighter absolute and charge tolerances: with the defaults, ss_cold_highrc stopped on "timestep
* too small" at an AMPOK edge (the package inductor's node)
.options abstol=1e-13 chgtol=1e-16""") + f"""
.control
set num_threads=1
save v(VCTL)
tran 0.01u 8u 0 0.02u
wrdata {folder}/steps.txt v(VCTL)
.endc
.end
"""
    netlist.run_ngspice(folder, "steps", deck)
    t, (vctl,) = wave(os.path.join(folder, "steps.txt"), 1)
    f = lambda x, tt: float(np.interp(tt, t, x))
    v_before = f(vctl, 4.99e-6)
    after = np.nonzero((t > 5.001e-6) & (vctl > v_before + 0.010))[0]
    if len(after) == 0:
        fail("the fast attack did not move VCTL")
    k = after[0]
    t10 = t[k - 1] + (t[k] - t[k - 1]) * (v_before + 0.010 - vctl[k - 1]) / (vctl[k] - vctl[k - 1])
    delay = t10 - 5.001e-6
    fa_bw = 1 / (2 * np.pi * (tau + delay))
    ramp = (t > 5.5e-6) & (t < 5.95e-6)
    rate, v_at = np.polyfit(t[ramp] - 5.001e-6, vctl[ramp], 1)
    if not rate > 0:
        fail("VCTL does not ramp with the fast attack on")
    fa_rate = rate * 1e-6                                   # V/us
    fa_zero = lv["rz_kohm"] * 1e3 * ct                      # s: RZ (CF + CI)
    vctl_max = float(np.max(vctl[t > 6e-6]))
    slope0 = (f(vctl, 2.9e-6) - f(vctl, 1.5e-6)) / 1.4e-6
    jump = f(vctl, 4.6e-6) - f(vctl, 2.9e-6) - slope0 * 1.7e-6
    kp_p2 = jump / 0.01
    kp = kp_p2 * kd2 / kd

    cpu = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures = [
        ("vddo_v", vddo), ("idd_ua", op["idd_ua"]), ("ial_v", op["ial_v"]),
        ("cv2_ff", op["cv2_ff"]),
        ("kd", kd), ("kd_offset_mv", d0 * 1e3), ("kd_resid_mv", resid * 1e3), ("kd2", kd2),
        ("a_set_mv", a_set * 1e3), ("a_set_check_mv", a_chk / 0.9 * 1e3),
        ("fd_khz", fd / 1e3), ("fd2_khz", 1 / (2 * np.pi * tau2) / 1e3),
        ("kp", kp), ("kp_p2", kp_p2), ("ki", ki), ("fz_hz", ki / (2 * np.pi * kp)),
        ("gm_i_ns", gm_i * 1e9), ("ct_pf", ct * 1e12), ("int_offset_mv", -d_eq * 1e3),
        ("vctl_min_v", op["vctl_min_v"]), ("vctl_rest_mv", op["vctl_rest_mv"]), ("vctl_max_v", vctl_max),
        ("ripple_uv", rip_pk * 1e6), ("ripple_f0_uv", rip_f0 * 1e6), ("ripple_2f0_uv", rip_2f0 * 1e6),
        ("fa_threshold", fa_threshold), ("fa_gm_ua_per_v", steep * 1e6), ("fa_imax_ua", i_max * 1e6),
        ("fa_k_per_s", steep / ct), ("fa_slew_v_per_us", i_max / ct * 1e-6), ("fa_rate_v_per_us", fa_rate),
        ("fa_zero_us", fa_zero * 1e6), ("rz_kohm", lv["rz_kohm"]),
        ("fa_delay_ns", delay * 1e9), ("pole_step_pct", step_pct), ("ripple_amp_ratio", rip_ratio), ("fa_bw_khz", fa_bw / 1e3),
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
