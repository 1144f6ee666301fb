#!/usr/bin/env python3
"""model: the command bench of the model (architecture, Benches and figures; Model).

Run by the sign-off once per corner, in the project's root, with $SIGNOFF_DIR, $SIGNOFF_HEADER,
$SIGNOFF_NETLIST and $SIGNOFF_TEMP set. It simulates the whole IP (the shared fixture: package model,
IREF, mid code, normal mode, C0 = 200 fF on both electrodes) in four decks, all written into
$SIGNOFF_DIR with their logs. Every ngspice analysis solves its operating point afresh, and the
circuit's takes some 600 iterations of dynamic gmin stepping (about 4 s) from nothing: the op deck
finds it once, and the other three start from it by node sets, which take it in a few iterations.

  op     (KLU) the operating point alone, its node voltages listed for the node sets
  ac     (KLU) Z_T = V(ELOUT) and Zin = V(ELIN) with 1 A of AC into ELIN, from 1 MHz to 3.16 GHz,
         40 points a decade, and at exactly 149.3 MHz; Zout = V(ELOUT) and the reverse transmission
         Z12 = V(ELIN) with 1 A into ELOUT, at 149.3 MHz
  noise  (Sparse: KLU breaks .noise) .noise on V(ELOUT) over the input source, 20 points a decade
  drive  (KLU) only if the loop starts: a sine through a resistor Rx and a DC block into ELIN, its
         amplitude growing 12.5 % a cycle for up to 40 cycles, at most 0.21 ns a step (trapezoidal
         integration): the drive at which the fundamental Re{Z_T,1} falls to Rtot is the oscillation's
         amplitude i_o. The run stops at the end of the first cycle whose Re{Z_T,1} (as the bench
         reckons it, growth-corrected) lies below 0.95 Rtot: the cycles after it do not enter i_o

Then (model/fit.py, loop.py, noise.py, drive.py): Z_T(s) and i_n^2(f) are fitted outside 130-170 MHz,
the loop is closed with the resonator at Rx = 140 kOhm and 400 kOhm, and the figures are printed as
"name = number". Coefficients, impedances and figures go to $SIGNOFF_DIR/model_<corner>.json.

Figures: startup_margin (|Z_T|/Rtot, Rx 140 kOhm; locked row >= 1.3), re_margin (Re{Z_T}/Rtot),
startup_margin_400k and re_margin_400k, model_error_db (model |Z_T| minus the transistors' at
exactly 149.3 MHz; locked row +-0.5 dB) and model_phase_error_deg, zt_model_db, zt_spice_db, the fit's
order and residuals on both sides of the gap, rin_ohm, rout_ohm, rtot_kohm, q_loaded, pulling_ppm
(tan(phi_T)/(2 Q_l)) and pulling_exact_ppm (the root of the loop's phase), pulling_400k_ppm, in_pa
(the noise fit at 149.3 MHz), noise_f and noise_f_db (F of the Leeson form), amplitude_ua (i_o),
vout_amp_v, p_o_nw, pn_1k_dbc and pn_1m_dbc: the phase noise, an estimate from .noise (white noise
at f0, no flicker noise turned up to the carrier, the amplitude set by the TIA's limiting).
If Re{Z_T} <= Rtot the loop does not start: oscillates = 0 is printed with the margins and no
amplitude or phase noise (there is none). Any failed simulation, unread output or failed fit exits
non-zero.
"""
import json
import math
import os
import sys

# One BLAS thread: the fits are small, and a pool of threads only burns CPU time waiting (on import
# alone some 1.7 s). Set before numpy is first imported; a value already in the environment stands.
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import numpy as np  # noqa: E402

from . import C0, F_SPEC, FIT_BAND, GAP, RX_DESIGN, RX_FITTED, ModelError  # noqa: E402
from . import drive, fit, loop, noise, spice  # noqa: E402

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import netlist  # noqa: E402  (benches/netlist.py: the whole-IP deck and the ngspice runner)

AC_PER_DECADE = 40
NOISE_PER_DECADE = 20
DRIVE_START_V = 0.05      # first cycle's drive times the small-signal |Z_T|: well inside the linear range
DRIVE_GROWTH = 1.125      # drive ratio from one cycle to the next (theta = 1.9 % of w; corrected by the fit)
DRIVE_CYCLES = 40         # at most; 1.125^37 = 78: the last cycle would give 3.9 V if the TIA stayed linear
STEPS_PER_CYCLE = 32      # the largest step, 0.21 ns (the error control takes 32 to 35 a cycle)
# The drive's own truncation tolerance (ngspice's default is 7) and integration: trtol 20 (design
# notes, Model), and the trapezoidal rule in place of the corners' gear, whose damping cost the
# first cycle about 0.9 deg of phase at 32 steps a cycle; trap at 32 reads as gear at 64 (design
# notes, Model).
DRIVE_OPTIONS = ".options trtol=20 method=trap"
DRIVE_CHECK_FROM = 4      # the first cycle the stop test reads is cycle 3 (cycle_gains skips 0 and 1)
DRIVE_STOP = 0.95         # stop after the first cycle whose Re{Z_T,1} is below 0.95 Rtot
# How far the model's Re{Z_T}/Rtot may lie above 1 when the drive's first cycle already reads at or
# below Rtot: within it the two agree that the loop sits at the edge of starting; beyond, the bench fails
EDGE = 0.02
OFFSETS = {"1k": 1e3, "1m": 1e6}


def sources():
    return "iin 0 ELIN dc 0 ac 1\niout 0 ELOUT dc 0 ac 0"


def ac_control(folder):
    p = lambda name: os.path.join(folder, name)
    return f"""ac dec {AC_PER_DECADE} {FIT_BAND[0]:.12g} {FIT_BAND[1]:.12g}
wrdata {p('ac_in.txt')} v(ELOUT) v(ELIN)
ac lin 1 {F_SPEC:g} {F_SPEC:g}
wrdata {p('spot_in.txt')} v(ELOUT) v(ELIN)
alter iin acmag=0
alter iout acmag=1
ac lin 1 {F_SPEC:g} {F_SPEC:g}
wrdata {p('spot_out.txt')} v(ELOUT) v(ELIN)"""


def noise_control(folder):
    return f"""noise v(ELOUT) iin dec {NOISE_PER_DECADE} {FIT_BAND[0]:.12g} {FIT_BAND[1]:.12g}
setplot noise1
wrdata {os.path.join(folder, 'noise.txt')} onoise_spectrum inoise_spectrum"""


def drive_deck(folder, f_osc, rx, zt_small, rtot, correction):
    """Netlist lines and control of the drive: amplitude a0 * exp(theta t) in current, a0 set so that
    the first cycle's output would be DRIVE_START_V if the TIA stayed linear.

    The run is stopped at each cycle's end from DRIVE_CHECK_FROM on (ngspice's stop and resume); there
    the control block takes the cycle's fundamentals by integrals over it, V_1 and I_1, and ends the run
    once Re{(V_1/I_1) correction} < DRIVE_STOP * rtot (correction: growth_correction's factor). The
    bench then reads the cycles itself (cycle_gains), so this test only chooses where the run ends; a
    run that stopped too soon finds no cycle below Rtot and fails. The stops are set before the saves,
    so that they are the debug entries 1, 2, ... that the loop deletes one by one."""
    period = 1 / f_osc
    theta = math.log(DRIVE_GROWTH) / period
    a0 = DRIVE_START_V / zt_small
    c = complex(correction)
    lines = f"""* drive: a sine through Rx (the motional branch at series resonance) and a DC block into ELIN
vdrive vd_p 0 dc 0 sin(0 {a0 * rx:.9g} {f_osc:.12g} 0 {-theta:.9g})
rdrive vd_p vd_m {rx:g}
vdm vd_m vd_c dc 0
cdrive vd_c ELIN 10p
{DRIVE_OPTIONS}"""
    step = period / STEPS_PER_CYCLE
    stops = "\n".join(f"stop when time > {k * period:.9g}" for k in range(DRIVE_CHECK_FROM, DRIVE_CYCLES))
    w = 2 * math.pi * f_osc
    control = f"""{stops}
save v(ELOUT) i(vdm)
tran {step:.6g} {DRIVE_CYCLES * period:.9g} 0 {step:.6g}
* at each stop, cycle k-1: a = int x cos(wt), b = int x sin(wt), so that X_1 ~ a - jb
let drv_k = {DRIVE_CHECK_FROM}
let drv_n = 1
while drv_k < {DRIVE_CYCLES}
  let drv_t0 = (drv_k - 1) * {period:.12g}
  let drv_t1 = drv_k * {period:.12g}
  let drv_c = cos({w:.12g} * time)
  let drv_s = sin({w:.12g} * time)
  let drv_vc = v(ELOUT) * drv_c
  let drv_vs = v(ELOUT) * drv_s
  let drv_ic = i(vdm) * drv_c
  let drv_is = i(vdm) * drv_s
  meas tran drv_av integ drv_vc from=$&drv_t0 to=$&drv_t1
  meas tran drv_bv integ drv_vs from=$&drv_t0 to=$&drv_t1
  meas tran drv_ai integ drv_ic from=$&drv_t0 to=$&drv_t1
  meas tran drv_bi integ drv_is from=$&drv_t0 to=$&drv_t1
  let drv_nr = drv_av * {c.real:.12g} + drv_bv * {c.imag:.12g}
  let drv_ni = drv_av * {c.imag:.12g} - drv_bv * {c.real:.12g}
  let drv_re = (drv_nr * drv_ai - drv_ni * drv_bi) / (drv_ai * drv_ai + drv_bi * drv_bi)
  if drv_re < {DRIVE_STOP * rtot:.9g}
    break
  end
  delete $&drv_n
  let drv_n = drv_n + 1
  let drv_k = drv_k + 1
  resume
end
wrdata {os.path.join(folder, 'drive.txt')} v(ELOUT) i(vdm)"""
    return lines, control


def at_frequencies(f_all, values, f_want):
    """values (on f_all) at the frequencies f_want, which must be among f_all."""
    index = []
    for f in f_want:
        k = int(np.argmin(np.abs(f_all - f)))
        if abs(f_all[k] - f) > 1e-6 * f:
            raise ModelError(f"no AC sample at the noise run's {f:.6g} Hz")
        index.append(k)
    return values[index]


def closed_loop(model, rx, zin, zout, z12):
    """The loop at one Rx: its frequency, Rtot, margins, loaded Q and pulling."""
    rtot = loop.total_resistance(rx, zin, zout)
    f_osc = loop.oscillation(model, rx, zin, zout, z12)
    f0 = loop.series_frequency()
    z = model(f_osc)
    z0 = model(f0)
    q_l = loop.loaded_q(rx, rtot)
    return {"rx": rx, "rtot": rtot, "f_osc": f_osc, "z": z,
            "margin": abs(z) / rtot, "re_margin": z.real / rtot, "q_l": q_l,
            "pulling": loop.pulling(np.angle(z0), q_l), "pulling_exact": f_osc / f0 - 1}


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    corner = os.environ.get("SIGNOFF_CORNER", "corner")
    t_k = noise.kelvin(os.environ["SIGNOFF_TEMP"])
    root = os.getcwd()
    _, found, cells_file = netlist.cells(folder, "model")
    p = lambda name: os.path.join(folder, name)

    # 1. the operating point, once; the later decks start from it by node sets (KLU's leave out the
    # nodes that a source ties to ground)
    # (netlist.RSHUNT in this deck alone: with the planted fault preamp_load_half the operating point at
    # ss_cold_highrc failed, timestep too small; the later decks only start from its node voltages)
    op_deck = netlist.top_deck(root, header, cells_file, found, spice.op_control(p("op_nodes.txt")),
                               lines=sources() + netlist.RSHUNT)
    netlist.run_ngspice(folder, "op", op_deck)
    nodes = spice.operating_point(p("op_nodes.txt"))
    held = spice.source_nodes(op_deck)
    start = lambda leave: "\n* the op deck's operating point, so that the solver starts at it\n" + spice.nodesets(nodes, leave)

    # 2. AC runs
    netlist.run_ngspice(folder, "ac", netlist.top_deck(root, header, cells_file, found, ac_control(folder),
                                                       lines=sources() + start(held)))
    f, (zt, zin_sweep) = spice.complex_table(p("ac_in.txt"), 2)
    _, (zt_spot, zin_spot) = spice.complex_table(p("spot_in.txt"), 2)
    _, (zout_spot, z12_spot) = spice.complex_table(p("spot_out.txt"), 2)
    zt_spice, zin, zout, z12 = zt_spot[0], zin_spot[0], zout_spot[0], z12_spot[0]

    # 3. Z_T(s), never told 130-170 MHz
    order, model = fit.choose_zt(f, zt)
    below, above = (f.min(), GAP[0]), (GAP[1], f.max())
    res_low, res_high = fit.residual_db(model, f, zt, below), fit.residual_db(model, f, zt, above)
    z_model = model(F_SPEC)

    # 4. the loop at Rx 140 kOhm and 400 kOhm
    design = closed_loop(model, RX_DESIGN, zin, zout, z12)
    fitted = closed_loop(model, RX_FITTED, zin, zout, z12)
    oscillates = design["re_margin"] > 1

    # 5. noise, from the same operating point (Sparse takes a node set on every node)
    netlist.run_ngspice(folder, "noise", netlist.top_deck(root, header, cells_file, found, noise_control(folder),
                                                          lines=sources() + start(()), klu=False))
    fn, (e_out, i_ngspice) = spice.real_table(p("noise.txt"), 2)
    i_n2 = noise.input_referred(e_out, at_frequencies(f, zt, fn))
    # the conversion against ngspice's own input-referred density: the two runs solved one circuit
    conversion_error = float(np.max(np.abs(np.sqrt(i_n2) / i_ngspice - 1)))
    if conversion_error > 1e-3:
        raise ModelError(f"e_out/|Z_T| differs from ngspice's inoise by {conversion_error:.2e}: the noise run "
                         "did not solve the ac run's circuit")
    n_order, n_model = fit.choose_density(fn, i_n2)
    n_low, n_high = fit.density_residual_db(n_model, fn, i_n2, below), fit.density_residual_db(n_model, fn, i_n2, above)
    in2_osc = n_model(design["f_osc"])
    if not in2_osc > 0:
        raise ModelError("the noise fit is not positive at the oscillation frequency")
    excess = noise.excess_noise(in2_osc, RX_DESIGN, t_k)

    # 6. the amplitude and the phase noise, if the loop starts
    figures = {}
    edge_note = None
    if oscillates:
        correction = drive.growth_correction(model, design["f_osc"], DRIVE_GROWTH)
        dlines, dcontrol = drive_deck(folder, design["f_osc"], RX_DESIGN, abs(design["z"]), design["rtot"], correction)
        netlist.run_ngspice(folder, "drive", netlist.top_deck(root, header, cells_file, found, dcontrol,
                                                              lines=dlines + start(held)))
        t, (v_out, i_in) = spice.real_table(p("drive.txt"), 2)
        amps, gains = drive.cycle_gains(t, v_out, i_in, design["f_osc"])
        gains = gains * correction
        if gains[0].real <= design["rtot"]:
            # the least drive already at or below Rtot: the loop builds no amplitude. The transient's
            # first cycle and the fitted model agree to about 0.01 dB and 1 deg (drive_small_db and its
            # phase against the AC run), a few tenths of a per cent of Re{Z_T}; beyond EDGE they
            # disagree, and that is a failure of the bench, not a figure
            if design["re_margin"] > 1 + EDGE:
                raise ModelError(f"the drive's first cycle gives Re{{Z_T,1}} = {gains[0].real:.4g} ohm, at or below "
                                 f"Rtot = {design['rtot']:.4g} ohm, where the model gives Re{{Z_T}}/Rtot = "
                                 f"{design['re_margin']:.4g}")
            oscillates = False
            edge_note = (f"model: the drive's first cycle gives Re{{Z_T,1}} = {gains[0].real:.4g} ohm, at or below "
                         f"Rtot = {design['rtot']:.4g} ohm (the model's Re{{Z_T}}/Rtot = {design['re_margin']:.4g}, "
                         f"within {EDGE:.0%} of 1): the loop sits at the edge of starting and builds no amplitude")
    if oscillates:
        i_o, z_o = drive.settled_amplitude(amps, gains, design["rtot"])
        p_o = loop.output_power(i_o, design["rtot"])
        figures.update({"drive_small_db": 20 * math.log10(abs(gains[0])),
                        "drive_small_phase_deg": math.degrees(np.angle(gains[0])),
                        "amplitude_ua": i_o * 1e6, "vout_amp_v": i_o * z_o, "p_o_nw": p_o * 1e9})
        for name, fm in OFFSETS.items():
            figures[f"pn_{name}_dbc"] = loop.leeson(fm, design["f_osc"], t_k, excess, p_o, design["rtot"],
                                                    RX_DESIGN, design["q_l"])

    head = {
        "startup_margin": design["margin"], "re_margin": design["re_margin"],
        "startup_margin_400k": fitted["margin"], "re_margin_400k": fitted["re_margin"],
        "oscillates": int(oscillates),
        "model_error_db": 20 * math.log10(abs(z_model) / abs(zt_spice)),
        "model_phase_error_deg": math.degrees(np.angle(z_model / zt_spice)),
        "zt_model_db": 20 * math.log10(abs(z_model)), "zt_spice_db": 20 * math.log10(abs(zt_spice)),
        "zt_model_phase_deg": math.degrees(np.angle(z_model)),
        "fit_poles": order,
        "fit_rms_low_db": res_low[0], "fit_max_low_db": res_low[1], "fit_phase_low_deg": res_low[2],
        "fit_rms_high_db": res_high[0], "fit_max_high_db": res_high[1], "fit_phase_high_deg": res_high[2],
        "rin_ohm": zin.real, "rout_ohm": zout.real, "z12_ohm": abs(z12),
        "rtot_kohm": design["rtot"] / 1e3, "q_loaded": design["q_l"],
        "f_osc_mhz": design["f_osc"] / 1e6,
        "pulling_ppm": design["pulling"] * 1e6, "pulling_exact_ppm": design["pulling_exact"] * 1e6,
        "pulling_400k_ppm": fitted["pulling"] * 1e6,
        "noise_poles": n_order, "noise_rms_low_db": n_low[0], "noise_rms_high_db": n_high[0],
        "in_pa": math.sqrt(n_model(F_SPEC)) * 1e12, "noise_f": excess, "noise_f_db": 10 * math.log10(excess),
    }
    head.update(figures)
    for name, value in head.items():
        if not math.isfinite(value):
            raise ModelError(f"figure {name} is not finite")
        print(f"{name} = {value:.6g}")
    if oscillates:
        print("model: pn_1k_dbc and pn_1m_dbc are estimates from .noise (white noise at f0, Leeson's form, "
              "the amplitude where the TIA's fundamental gain falls to Rtot)", file=sys.stderr)
    elif edge_note:
        print(edge_note + ", so there is no amplitude and no phase noise", file=sys.stderr)
    else:
        print(f"model: Re{{Z_T}}/Rtot = {design['re_margin']:.4g}: the loop does not start, so there is no "
              "amplitude and no phase noise", file=sys.stderr)

    record = {
        "corner": corner, "temperature_k": t_k,
        "about": "limber-disc model: Z_T(s) and i_n^2(f) fitted outside 130-170 MHz, the loop closed with the "
                 "resonator (model/bench.py); figures as printed",
        "zt_fit": model.as_dict(), "noise_fit": n_model.as_dict(),
        "zin_ohm": [zin.real, zin.imag], "zout_ohm": [zout.real, zout.imag], "z12_ohm": [z12.real, z12.imag],
        "c0_f": C0, "figures": head,
    }
    with open(p(f"model_{corner}.json"), "w") as out:
        json.dump(record, out, indent=1)
    used = netlist.cpu_seconds()
    print(f"model: {used:.1f} s of CPU, this process and its ngspice runs", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except ModelError as err:
        sys.exit(f"model: {err}")
