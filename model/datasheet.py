"""datasheet: doc/datasheet.md and its plots, from one named sign-off run and the model.

    python3 -m model.datasheet RUN [--doc doc] [-j 2] [--trim DIR] [--mismatch DIR] [--partial]

RUN is a run folder: build/signoff/tia after `signoff run signoff/tia.toml`, or the --out folder of a
`signoff sim signoff/tia.toml ...` while working. It must hold spec/values.csv (every row of the
configuration at each of its corners, and each mismatch sample of the sampled rows), spec/table.md or
report.json (the run's own judgement of each row), the logs of the feedthrough row's bench (zt, or
sweep) and of testmode at the five corners (the allowed coupling, the test conversion), the power
bench's log at tt, the zt deck at tt (the conditions), the test path's netlist, the model bench's
model_CORNER.json, ac_in.txt and noise.txt at the five corners (the curves, the start-up margin
against Rx, the start state) and netlists/ (which cells were extracted).

Amplitude control. Once the configuration lists the bench alc, RUN must also hold its logs at the five
corners (spec/alc/CORNER/command.log), and --partial does not excuse them: its figures per corner at
Rx 140 kOhm (NAME) and 400 kOhm (NAME_400k), the judged ones read from values.csv. ALC_FIGURES maps
the bench's figures to the rows that judge them, the one table to change if a name moves; a row of
the table missing from the configuration, or a row on an alc figure missing from the table, stops the
generator. A row at Rx 400 kOhm may lack a corner only where the start state does not start there (the
model bench's Re{Z_T}/Rtot at 400 kOhm at most 1); the datasheet prints "does not start" there, and a
corner missing for any other reason stops it. The sensed node and set point are words of ALC_WORDS,
placeholders that the lead fills: while either is empty the generator refuses to print.

Two plots need runs of the generator's own, made through `signoff sim` on the working tree in
build/datasheet/ (or taken from an earlier such folder with --trim and --mismatch):

    trim      zt and power at tt and ss_hot_lowrc, coarse codes 0000 0100 1000 1100 1111, fine 1000
              (20 runs); its |Z_T| at the mid code must equal the run's zt row within 0.05 dB
    mismatch  zt at tt with 50 samples, only if RUN holds no mismatch samples (--partial alone)

Anything missing or garbled stops the generator with a message and exit status 1; nothing is left
blank or set to zero. --partial (for a working folder) lets rows that the run does not hold be printed
as 'not in this run', says so at the top of the datasheet, and still requires the model's records.
"""
import argparse
import datetime
import hashlib
import json
import math
import os
import re
import resource
import subprocess
import sys
from types import SimpleNamespace

import numpy as np

from . import C0, F_SPEC, RX_DESIGN, RX_FITTED, ModelError
from . import loop, plots, runfolder, spice

CONFIG = "signoff/tia.toml"
PENDING = "signoff/pending"
TOP = "netlist/tia_top.spice"
CORNERS = ["tt", "ss_hot_lowrc", "ss_cold_highrc", "ff_cold_highrc", "ff_cold_lowrc"]
TRIM_CODES = (0, 4, 8, 12, 15)          # coarse codes of the sweep; fine stays at 8 (1000)
TRIM_CORNERS = ("tt", "ss_hot_lowrc")   # the typical corner and the one of least gain
BIAS_SCHEMATIC = "xschem/tia_bias.sch"  # its note states the master current's law
MISMATCH_SAMPLES = 50
RX_SWEEP = np.arange(50e3, 600e3 + 1, 5e3)
MARGIN_FLOOR = 1.3                      # the locked row startup_margin
TRIM_AGREE_DB = 0.05                    # the trim run at the mid code against the run's zt row
PNG = {"zt": "datasheet_zt.png", "noise": "datasheet_noise.png", "mismatch": "datasheet_mismatch.png",
       "trim": "datasheet_trim.png", "startup": "datasheet_startup.png"}
LAYOUT_PNG = {"tia_core": "tia_core_layout.png", "tia_ctrl": "tia_ctrl_layout.png"}

# The pins of tia_top, in its port order (checked against the netlist's .subckt line).
PINS = [
    ("VDDA", "supply", "1.08-1.32 V: pre-amp, Cherry-Hooper stage, bias, input-side gate drivers (the quiet domain)"),
    ("VSSA", "ground", "ground of the quiet domain"),
    ("VDDO", "supply", "1.08-1.32 V: buffer, output-side gate drivers, logic"),
    ("VSSO", "ground", "ground of the output domain"),
    ("ELIN", "analog in", "input electrode of the resonator: the current into it is the input (ESD pair on VDDA/VSSA)"),
    ("ELOUT", "analog out", "output electrode of the resonator (ESD pair on VDDO/VSSO)"),
    ("TIN", "analog in", "test mode: the tester's voltage, into TN through Rt (rppd)"),
    ("TSNS", "analog out", "test mode: Rt's far end TN through Rs, for Rt's DC value (DC only)"),
    ("TAP", "analog out", "test mode: the amplifier's output, loaded like ELOUT"),
    ("IREF", "current in", "reference current, 50 uA sourced into the pin from the VDDA side"),
    ("TEST", "digital in", "0: normal mode (electrodes connected); 1: test mode (electrodes open, TIN/TAP path)"),
    ("ALCEN", "digital in", "1: the amplitude loop regulates the drive; 0: VCTL held at maximum gain (the start state); test mode holds it too"),
    ("TC3", "digital in", "coarse trim, MSB (VDDO logic levels)"),
    ("TC2", "digital in", "coarse trim"),
    ("TC1", "digital in", "coarse trim"),
    ("TC0", "digital in", "coarse trim, LSB"),
    ("TF3", "digital in", "fine trim, MSB"),
    ("TF2", "digital in", "fine trim"),
    ("TF1", "digital in", "fine trim"),
    ("TF0", "digital in", "fine trim, LSB"),
]


# --- the amplitude loop (architecture, Beyond the first specification) -----------------------------------

# The amplitude loop in words, as the lead settles them (design notes, Amplitude control). TO BE FILLED BY
# THE LEAD: while either is empty the generator refuses to print a datasheet.
ALC_WORDS = {
    "sensed_node": ("V2, the Cherry-Hooper stage's output, through tia_alc's isolating follower (about 1.4 fF on V2). "
                    "V2 lies ahead of the gain control (the shunt at the buffer's gate that VCTL sets), so holding its "
                    "amplitude holds the resonator's drive current A, not the swing at AOUT, which scales with Rtot"),
    "set_point": ("The detector's output where tia_alc's integrator balances: the set replica's gate sits on a tap of a "
                  "string that carries a copy of the trimmed master current through rppd, so the set amplitude at V2 "
                  "tracks I_M x rppd over the detector chain's gain and moves with the corner (alcblk prints it as "
                  "a_set_mv); the AMPOK window (about +-5 %, with hysteresis) and the fast attack (about 1.1 x) are "
                  "taps of the same string"),
}

# The alc bench's figures, in the order of the datasheet's table. The bench prints each per corner as
# NAME for Rx 140 kOhm and as NAME_400k for Rx 400 kOhm where the start state starts; the last two
# columns name the sign-off rows that judge it (None: printed, not judged). This is the one place where
# the bench's names and the rows' meet: if either moves, change it here (build() checks the
# configuration against it, both ways).
ALC_BENCH = "alc"
ALC_FIGURES = [
    # (figure as the bench prints it, what, unit, row at Rx 140 kOhm, row at Rx 400 kOhm)
    ("amplitude_ua", "Motional current amplitude A", "uA", None, None),
    ("swing_mv", "AOUT amplitude, A x Rtot", "mV", None, None),
    ("compression_db", "Fundamental gain at A over the small-signal gain, same VCTL", "dB",
     "alc_compression", "alc_compression_400k"),
    ("pm_deg", "Phase margin of the envelope loop", "deg", "alc_pm", "alc_pm_400k"),
    ("fc_khz", "Crossover of the envelope loop", "kHz", "alc_fc", "alc_fc_400k"),
    ("ripple_pct", "|Z_T| moved by the 2 f0 ripple on VCTL", "%", "alc_ripple", "alc_ripple_400k"),
    ("overshoot_pct", "Overshoot of A from a resonator at rest", "%", "alc_overshoot", "alc_overshoot_400k"),
    ("settle_us", "Settling of A within +-5 % from rest", "us", "alc_settle", "alc_settle_400k"),
    ("pulling_ppm", "Pulling at equilibrium", "ppm", None, None),
    ("pn_1k_dbc", "Phase noise at 1 kHz (estimate, Leeson)", "dBc/Hz", None, None),
    ("pn_1m_dbc", "Phase noise at 1 MHz (estimate, Leeson)", "dBc/Hz", None, None),
    ("pn_vctl_1k_dbc", "Phase noise of VCTL's noise at 1 kHz", "dBc/Hz", None, None),
    ("regulated", "Regulated (1), or resting on a clamp (0)", "", None, None),
]
ALC_SUFFIX = {RX_DESIGN: "", RX_FITTED: "_400k"}
# The row of the start state's margin at Rx 400 kOhm at every corner, and its figure (the alc bench's).
START_ROW = ("startup_margin_400k_all", "alc.startup_margin_400k_all")


def fail(message):
    sys.exit(f"datasheet: {message}")


def fmt(v):
    """A figure as the datasheet prints it."""
    if v == 0:
        return "0"
    a = abs(v)
    if a >= 100:
        return f"{v:.2f}"
    if a >= 1:
        return f"{v:.3f}"
    if a >= 1e-3:
        return f"{v:.4f}"
    return f"{v:.2e}"


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
PREFIX = [(1e9, "G"), (1e6, "M"), (1e3, "k"), (1, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"),
          (1e-15, "f")]


def spice_value(text, what):
    """A SPICE number with its scale suffix (200f, 50u, 1n, 11.5e-6) as a float."""
    m = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?", text.strip().lower())
    if not m:
        raise ModelError(f"{what}: '{text}' is not a SPICE number")
    return float(m.group(1)) * SUFFIX.get(m.group(2) or "", 1)


def eng(value, unit):
    """A value with an SI prefix: eng(2e-13, 'F') = '200 fF'."""
    for scale, prefix in PREFIX:
        if abs(value) >= scale * 0.9999:
            return f"{value / scale:.4g} {prefix}{unit}"
    return f"{value:.3g} {unit}"


def um(text, what):
    return f"{spice_value(text, what) * 1e6:.4g}"


def with_unit(text, unit):
    return f"{text} {unit}" if unit else text


def git(*args):
    out = subprocess.run(["git", *args], capture_output=True, text=True)
    if out.returncode != 0:
        raise ModelError(f"git {' '.join(args)}: {out.stderr.strip()}")
    return out.stdout.strip()


def tree_state():
    """(short commit, clean) of the working tree the generator runs in."""
    commit = git("rev-parse", "--short", "HEAD")
    clean = git("status", "--porcelain", "--untracked-files=no") == ""
    return commit, clean


def utc(ts):
    return datetime.datetime.fromtimestamp(ts, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def children_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# --- the run ---------------------------------------------------------------------------------------------

def run_identity(run, report):
    """Where the run folder came from: {folder, kind, date, commit, verdict}. A signoff run writes no
    commit into report.json, but lists the hashes of its inputs: the commit is the one checked out
    in the repository that holds the folder, and every input tracked by git is compared with that
    commit's file (a difference is named). A signoff sim folder records no inputs at all."""
    values = os.path.join(run, "spec", "values.csv")
    ident = {"folder": run, "kind": "signoff sim, a working run with no verdict",
             "date": utc(os.path.getmtime(values)), "commit": "not recorded by the run", "verdict": None}
    if report is None:
        return ident
    verdict = report.get("verdict")
    if not isinstance(verdict, str) or not verdict:
        raise ModelError(f"{run}/report.json: no verdict")
    inputs = report.get("inputs")
    if not isinstance(inputs, dict) or not inputs:
        raise ModelError(f"{run}/report.json: no inputs listed")
    ident.update(kind="signoff run", verdict=f"SIGNOFF {verdict}",
                 date=utc(os.path.getmtime(os.path.join(run, "report.json"))))
    try:
        root = git("-C", run, "rev-parse", "--show-toplevel")
        commit = git("-C", root, "rev-parse", "--short", "HEAD")
        committed = git("-C", root, "log", "-1", "--format=%cd", "--date=format:%Y-%m-%d")
    except ModelError:
        ident["commit"] = "not recorded (the folder is in no git repository)"
        return ident
    differ, checked = [], 0
    for path, digest in sorted(inputs.items()):
        path = os.path.normpath(path)
        if path.startswith("build/"):
            continue                                  # built files: not in git
        blob = subprocess.run(["git", "-C", root, "show", f"HEAD:{path}"], capture_output=True)
        checked += 1
        if blob.returncode != 0 or hashlib.sha256(blob.stdout).hexdigest() != digest:
            differ.append(path)
    if differ:
        ident["commit"] = (f"{commit} (committed {committed}) with local changes: the run's inputs "
                           f"{', '.join(sorted(set(differ)))} differ from that commit's files")
    else:
        ident["commit"] = (f"{commit} (committed {committed}; the run's {checked} tracked inputs equal that "
                           f"commit's files)")
    return ident


def statuses(run, rows, values, report):
    """{row name: status as the run judged it}: report.json's spec items (and its notes for the
    stretch rows) for a signoff run; spec/table.md for a signoff sim folder."""
    order = []
    for v in values:
        if v.row not in order:
            order.append(v.row)
    by_name = {r.name: r for r in rows}
    unknown = [n for n in order if n not in by_name]
    if unknown:
        raise ModelError(f"values.csv names rows the configuration does not: {unknown}")
    if report is None:
        return runfolder.table_status(run, rows)
    spec = report.get("checks", {}).get("spec")
    if not isinstance(spec, dict) or not isinstance(spec.get("items"), list):
        raise ModelError(f"{run}/report.json: no spec check with its items")
    out = {}
    for item in spec["items"]:
        name, state = item.get("name"), item.get("status")
        if state == "pass":
            out[name] = "met"
        elif state == "fail":
            out[name] = "unmet, pending" if item.get("pending") else "unmet"
        else:
            raise ModelError(f"{run}/report.json: row {name} has status {state}")
    for note in spec.get("notes", []):
        m = re.match(r"stretch row (\w+), (met|missed)\b", note)
        if m:
            out[m.group(1)] = m.group(2)
    return out


def normal_status(row, text, pending_keys):
    """met / unmet / unmet, pending / missed (stretch) from the run's own words."""
    t = text.lower()
    if t.startswith("met") or t.startswith("pass"):
        state = "met"
    elif any(w in t for w in ("missed", "unmet", "fail", "pending")):
        state = "unmet"
    else:
        raise ModelError(f"row {row.name}: the run's status '{text}' is neither met nor missed")
    if row.stretch:
        return state if state == "met" else "missed (stretch, printed only)"
    if state == "unmet" and f"tia:spec:{row.name}" in pending_keys:
        return "**unmet**, pending"
    return "**unmet**" if state == "unmet" else "met"


def source(row, views, benches):
    """Where a row's figure comes from, as the run simulated it."""
    core = views.get("tia_core")
    if row.bench == "model":
        return f"model (fit to AC and .noise runs of the whole IP, {core} core)"
    if row.bench == ALC_BENCH:
        return f"envelope model (model/alc.py) on runs of the whole IP and of tia_alc, {core} core"
    if row.bench == "logic":
        return "Icarus: RTL and gate netlist"
    if row.bench == "flow":
        return "OpenROAD flow (ORFS): router, KLayout DRC, OpenSTA"
    if row.bench == "coupling":
        return f"{core} core alone"
    if row.bench == "preamp":
        return f"{core} core, buffer schematic, ideal bias"
    if row.bench == "tia_core":
        return "drawn layout"
    if row.bench not in benches:
        raise ModelError(f"row {row.name}: bench {row.bench} is not in the configuration")
    return f"{core} core + schematic leaves"


def where_text(row, v, no_corner):
    if no_corner:
        return "one run (no corner)"
    text = v.corner
    if v.sample is not None:
        text += f", sample {v.sample}"
    if row.at:
        names = {"temp": "{:g} C", "vdd": "VDDA {:g} V", "vddo": "VDDO {:g} V"}
        text += " at " + ", ".join(names.get(k, k + " {:g}").format(x) for k, x in row.at.items())
    return text


# --- the model -------------------------------------------------------------------------------------------

def zt_function(record):
    """Z_T(f) = N(s)/D(s), s = j 2 pi f / w_n, from a model record; checked against the record's own
    figure at 149.3 MHz."""
    fit = record["zt_fit"]
    num, den, wn = np.asarray(fit["N"], float), np.asarray(fit["D"], float), float(fit["w_n_rad_s"])

    def zt(f):
        s = 2j * math.pi * np.asarray(f, dtype=float) / wn
        return np.polyval(num, s) / np.polyval(den, s)

    got = 20 * math.log10(abs(zt(F_SPEC)))
    want = record["figures"].get("zt_model_db")
    if want is None or abs(got - want) > 1e-3:
        raise ModelError(f"{record['folder']}: the fit's N/D gives {got:.4f} dBOhm at 149.3 MHz, the record "
                         f"says {want}")
    return zt


def margin_curve(record):
    """|Z_T|/Rtot at the loop's frequency over RX_SWEEP (as model/bench.py closes the loop), checked
    against the record's startup_margin and startup_margin_400k."""
    zt = zt_function(record)
    zin, zout, z12 = (complex(*record[k]) for k in ("zin_ohm", "zout_ohm", "z12_ohm"))

    def margin(rx):
        f_osc = loop.oscillation(zt, rx, zin, zout, z12)
        return abs(zt(f_osc)) / loop.total_resistance(rx, zin, zout)

    for rx, key in ((RX_DESIGN, "startup_margin"), (RX_FITTED, "startup_margin_400k")):
        want = record["figures"].get(key)
        if want is None or abs(margin(rx) / want - 1) > 1e-4:
            raise ModelError(f"{record['folder']}: the margin at {rx / 1e3:g} kOhm is {margin(rx):.5g}, the "
                             f"record says {want}")
    return np.array([margin(rx) for rx in RX_SWEEP])


# --- the amplitude loop -----------------------------------------------------------------------------------

def alc_words(words=None):
    """ALC_WORDS, refused while any entry is still an empty placeholder."""
    words = ALC_WORDS if words is None else words
    empty = [k for k in ("sensed_node", "set_point") if not str(words.get(k, "")).strip()]
    if empty:
        raise ModelError(f"the amplitude loop's words {', '.join(empty)} (ALC_WORDS in model/datasheet.py) are still "
                         "empty placeholders: the lead fills them before a datasheet is printed")
    return words


def alc_rows(rx):
    """{figure: row name} of the rows that judge the alc bench's figures at rx."""
    k = 3 if rx == RX_DESIGN else 4
    return {f[0]: f[k] for f in ALC_FIGURES if f[k]}


def alc_listed(rows, benches):
    """Whether the configuration lists the alc bench. If it does, its rows must be ALC_FIGURES' rows
    (and START_ROW), each on the figure the table gives it, and every row on an alc figure must be in the
    table: a name moved on one side only stops the generator."""
    on_bench = [r for r in rows if r.bench == ALC_BENCH]
    if ALC_BENCH not in benches:
        if on_bench:
            raise ModelError(f"rows {[r.name for r in on_bench]} judge the bench {ALC_BENCH}, which the configuration "
                             "does not list")
        return False
    want = {row: f"{ALC_BENCH}.{fig}{ALC_SUFFIX[rx]}" for rx in ALC_SUFFIX for fig, row in alc_rows(rx).items()}
    want[START_ROW[0]] = START_ROW[1]
    by_name = {r.name: r for r in rows}
    problems = []
    for name, figure in want.items():
        if name not in by_name:
            problems.append(f"row {name} ({figure}) is not in the configuration")
        elif by_name[name].figure != figure:
            problems.append(f"row {name} judges {by_name[name].figure}, not {figure}")
    problems += [f"row {r.name} ({r.figure}) is not in the table" for r in on_bench if r.name not in want]
    if problems:
        raise ModelError(f"the configuration lists the bench {ALC_BENCH}, and its rows do not match the generator's "
                         "table ALC_FIGURES: " + "; ".join(problems))
    return True


def not_starting(re_margin_400k):
    """{corner: reason} where the start state does not start the resonator at Rx 400 kOhm: the model
    bench's Re{Z_T}/Rtot at 400 kOhm, the loop's start-up test (model/loop.py), at most 1."""
    return {c: f"the start state does not start at Rx 400 kOhm (the model bench's Re{{Z_T}}/Rtot = {m:.3f})"
            for c, m in re_margin_400k.items() if m <= 1}


# The figures that the alc bench prints only when the loop is regulated: resting on a clamp, there is
# no loop to judge (model/alc.py, figures).
CLAMP_FREE = ("pm_deg", "fc_khz", "ripple_pct")


def on_clamp(logs, rx):
    """{corner: reason} where the alc bench's log says the loop rests on a clamp at rx (regulated = 0)."""
    suffix = ALC_SUFFIX[rx]
    return {c: f"the loop rests on its clamp at Rx {rx / 1e3:g} kOhm (regulated{suffix} = 0 in the {ALC_BENCH} "
               "bench's log): no loop to judge"
            for c, got in (logs or {}).items() if got.get("regulated" + suffix) == 0}


def alc_excused(rows, re_margin_400k, logs=None):
    """{row: {corner: reason}}: the rows at Rx 400 kOhm (ALC_FIGURES) at their corners where the start
    state does not start, and the rows on CLAMP_FREE figures where the alc bench's log (logs, {corner:
    {name: value}}) says the loop rests on a clamp; runfolder.collect takes these as rightly missing."""
    dead = not_starting(re_margin_400k)
    by_name = {r.name: r for r in rows}
    out = {}
    for name in alc_rows(RX_FITTED).values():
        if name in by_name:
            waived = {c: why for c, why in dead.items() if c in by_name[name].corners}
            if waived:
                out[name] = waived
    for rx in ALC_SUFFIX:
        clamped = on_clamp(logs, rx)
        for fig, name in alc_rows(rx).items():
            if fig in CLAMP_FREE and name in by_name:
                waived = {c: why for c, why in clamped.items() if c in by_name[name].corners and c not in dead}
                if waived:
                    out.setdefault(name, {}).update(waived)
    return out


def clamp_values(rows, values, excused, logs, dead):
    """values with the figures of the rows that a clamp excuses somewhere added from the alc bench's
    logs at their other corners, for a row that values.csv does not hold at all: signoff writes no
    value of a row one of whose runs printed nothing (the loop on its clamp), so the figures printed at
    its other corners stand in the bench's log alone. Each added Value says so (netlist 'alc log').
    dead: not_starting's corners; an excused corner outside them is one that a clamp excuses."""
    held = {v.row for v in values}
    added = list(values)
    for rx, suffix in ALC_SUFFIX.items():
        for fig, name in alc_rows(rx).items():
            row = next((r for r in rows if r.name == name), None)
            if row is None or fig not in CLAMP_FREE or name in held:
                continue
            if all(c in dead for c in excused.get(name, {})):
                continue
            for c in row.corners:
                if c in excused.get(name, {}):
                    continue
                if fig + suffix not in logs.get(c, {}):
                    raise ModelError(f"row {name}: the {ALC_BENCH} bench's log at {c} prints no {fig + suffix}")
                added.append(runfolder.Value(name, c, logs[c][fig + suffix], row.unit, f"{ALC_BENCH} log"))
    return added


def alc_logs(run, corners=CORNERS):
    """{corner: {name: value}} from the alc bench's logs; a missing log stops the generator."""
    out = {}
    for c in corners:
        folder = os.path.join(run, "spec", ALC_BENCH, c)
        path = os.path.join(folder, "command.log")
        if not os.path.isfile(path):
            path = os.path.join(folder, "run.log")
        if not os.path.isfile(path):
            raise ModelError(f"{folder}: no log of the {ALC_BENCH} bench at {c}, which the configuration lists")
        out[c] = runfolder.log_figures(path)
    return out


def alc_figures(rows, found_of, logs, re_margin_400k, corners=CORNERS):
    """The regulated state's figures: {rx: {corner: {figure: value}, or None where the start state
    does not start}} for Rx 140 and 400 kOhm. A figure that a row judges comes from the run's
    values.csv (found_of, as runfolder.collect gave it), the others from the bench's logs ({corner:
    {name: value}}). A figure missing at a corner where the loop starts, a figure at Rx 400 kOhm where
    the model bench says the start state does not start, or a 'regulated' other than 0 or 1 raises
    ModelError."""
    by_name = {r.name: r for r in rows}
    dead = not_starting(re_margin_400k)
    names = [f[0] for f in ALC_FIGURES]
    out = {}
    for rx, suffix in ALC_SUFFIX.items():
        judged = alc_rows(rx)
        out[rx] = {}
        for c in corners:
            if c not in logs:
                raise ModelError(f"the {ALC_BENCH} bench has no log at {c}")
            if rx == RX_FITTED and c in dead:
                printed = sorted(n + suffix for n in names if n + suffix in logs[c])
                printed += [judged[n] for n in judged if found_of.get(judged[n], {}).get((c, None))]
                if printed:
                    raise ModelError(f"the {ALC_BENCH} bench gives {', '.join(printed)} at {c}, where {dead[c]}")
                out[rx][c] = None
                continue
            got = {}
            clamped = logs[c].get("regulated" + suffix) == 0
            for name in names:
                row = by_name.get(judged.get(name))
                if row is not None and c in row.corners:
                    v = found_of.get(row.name, {}).get((c, None))
                    if v is None and clamped and name in CLAMP_FREE:
                        got[name] = None            # on a clamp: no loop to judge
                        continue
                    if v is None:
                        raise ModelError(f"row {row.name} has no figure at {c}, and the start state starts there "
                                         f"(Rx {rx / 1e3:g} kOhm)")
                    got[name] = v.value
                elif name + suffix in logs[c]:
                    got[name] = logs[c][name + suffix]
                elif clamped and name in CLAMP_FREE:
                    got[name] = None
                else:
                    raise ModelError(f"the {ALC_BENCH} bench's log at {c} prints no {name + suffix}")
            if got["regulated"] not in (0, 1):
                raise ModelError(f"the {ALC_BENCH} bench at {c}: regulated{suffix} = {got['regulated']:g}, not 0 or 1")
            out[rx][c] = got
    return out


# --- the generator's own runs ------------------------------------------------------------------------------

def own_sim(out, args, jobs):
    """One `signoff sim` of the working tree into out; its log beside it and a note of what ran in
    out/generator.json. signoff sim exits 1 when a row is missed, so only its values are judged here."""
    os.makedirs(os.path.dirname(out), exist_ok=True)
    command = ["signoff", "sim", CONFIG, *args, "-j", str(jobs), "--out", out]
    commit, clean = tree_state()
    before = children_cpu()
    with open(out + ".log", "w") as log:
        status = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT).returncode
    note = {"command": " ".join(command), "exit": status, "commit": commit, "clean": clean,
            "date": utc(datetime.datetime.now().timestamp()), "cpu_s": round(children_cpu() - before, 1)}
    if status not in (0, 1):
        raise ModelError(f"{' '.join(command)} exited {status} (see {out}.log)")
    json.dump(note, open(os.path.join(out, "generator.json"), "w"), indent=1)
    return note


def note_of(folder):
    path = os.path.join(folder, "generator.json")
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no note of the run (was {folder} made by this generator?)")
    return json.load(open(path))


def trim_sweep(folder):
    """(codes, {corner: {"zt_db", "idda_ma", "iddo_ma": lists over the codes}}, largest |op - settled|
    current in mA) from the trim run, at each of TRIM_CORNERS."""
    values = runfolder.read_values(folder)
    sweep, op_gap = {}, 0.0
    for corner in TRIM_CORNERS:
        got = {"zt_db": [], "idda_ma": [], "iddo_ma": []}
        for code in TRIM_CODES:
            at = {"code_c": float(code)}
            zt = [v for v in values if v.row == "zt" and v.corner == corner and v.params == at]
            if len(zt) != 1:
                raise ModelError(f"{folder}: no zt figure at {corner}, coarse code {code:04b} (a trim folder of an "
                                 f"earlier generator? the sweep runs at {', '.join(TRIM_CORNERS)})")
            got["zt_db"].append(zt[0].value)
            log = os.path.join(folder, "spec", "power", zt[0].where.replace(" ", "_").replace("=", "_"), "run.log")
            figs = runfolder.log_figures(log)
            for key in ("idda_ma", "iddo_ma", "idda_op_ma", "iddo_op_ma"):
                if key not in figs:
                    raise ModelError(f"{log}: the power run at {corner}, code {code:04b} printed no {key}")
            got["idda_ma"].append(figs["idda_ma"])
            got["iddo_ma"].append(figs["iddo_ma"])
            op_gap = max(op_gap, abs(figs["idda_op_ma"] - figs["idda_ma"]), abs(figs["iddo_op_ma"] - figs["iddo_ma"]))
        sweep[corner] = got
    return list(TRIM_CODES), sweep, op_gap


def trim_law(path=BIAS_SCHEMATIC):
    """(I_REF in A, a, b, c) of the master current's law I_M = I_REF (a + b C + c F), as the bias
    schematic states it in its note."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no bias schematic")
    m = re.search(r"I_M = ([\d.]+) uA x \(([\d.]+) \+ ([\d.]+) C \+ ([\d.]+) F\)", open(path).read())
    if not m:
        raise ModelError(f"{path}: no law 'I_M = N uA x (a + b C + c F)' in its notes")
    return float(m.group(1)) * 1e-6, float(m.group(2)), float(m.group(3)), float(m.group(4))


def trim_margins(sweep, records):
    """The start-up margin at Rx 140 kOhm per code and corner: |Z_T| at 149.3 MHz (the trim run) over
    Rtot = Rx + Re{Zin} + Re{Zout}, Re{Zin} and Re{Zout} from the model's record of that corner (mid
    code: the sweep does not measure them per code). Returns ({corner: margins}, {corner: Rtot},
    {corner: Re{Zin} + Re{Zout}})."""
    margins, rtot, rio = {}, {}, {}
    for corner, s in sweep.items():
        rec = records[corner]
        zin, zout = complex(*rec["zin_ohm"]), complex(*rec["zout_ohm"])
        rtot[corner] = loop.total_resistance(RX_DESIGN, zin, zout)
        want = rec["figures"].get("rtot_kohm")
        if want is None or abs(rtot[corner] / 1e3 / want - 1) > 1e-5:
            raise ModelError(f"{rec['folder']}: Rtot from Zin and Zout is {rtot[corner]:.6g} ohm, the record says "
                             f"{want} kOhm")
        rio[corner] = zin.real + zout.real
        margins[corner] = [10 ** (z / 20) / rtot[corner] for z in s["zt_db"]]
    return margins, rtot, rio


def own_mismatch(folder):
    values = runfolder.read_values(folder)
    got = {v.sample: v.value for v in values if v.row == "zt_mismatch" and v.corner == "tt" and v.sample}
    if sorted(got) != list(range(1, MISMATCH_SAMPLES + 1)):
        raise ModelError(f"{folder}: zt_mismatch holds samples {sorted(got)}, not 1 to {MISMATCH_SAMPLES}")
    return np.array([got[k] for k in sorted(got)])


# --- reading the deck and the test path the run simulated ---------------------------------------------------

def deck_facts(run):
    """Conditions of the benches, read from the zt deck that the run simulated at tt."""
    path = os.path.join(run, "spec", "zt", "tt", "run.sp")
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no zt deck at tt")
    text = open(path).read()
    params = {}
    for line in text.splitlines():
        if line.lower().startswith(".param"):
            for k, v in re.findall(r"(\w+)=(\S+)", line):
                params[k] = v
    facts = {}
    for key in ("code_c", "code_f", "test"):
        if key not in params:
            raise ModelError(f"{path}: no .param {key}")
        facts[key] = int(runfolder.number(params[key], f"{path}: {key}"))

    def one(pattern, what):
        m = re.search(pattern, text, re.M)
        if not m:
            raise ModelError(f"{path}: no {what}")
        return m.group(1)

    facts["c0_in"] = one(r"^c0in\s+ELIN\s+0\s+(\S+)", "C0 on ELIN")
    facts["c0_out"] = one(r"^c0out\s+ELOUT\s+0\s+(\S+)", "C0 on ELOUT")
    facts["iin"] = one(r"^(iin\s+0\s+ELIN\s+dc 0 ac 1)\s*$", "1 A of AC into ELIN")
    facts["iref"] = one(r"^iref\s+vdda_b\s+IREF\s+dc\s+(\S+)", "IREF source")
    facts["lpkg"] = one(r"^lpa\s+\S+\s+\S+\s+(\S+)", "package inductance")
    facts["rpkg"] = one(r"^rpa\s+\S+\s+\S+\s+(\S+)", "package resistance")
    for key in ("c0_in", "c0_out"):
        if abs(spice_value(facts[key], f"{path}: {key}") - C0) > 1e-18:
            raise ModelError(f"{path}: C0 is {facts[key]}, the model's is {C0}")
    facts["c0_in"] = eng(spice_value(facts["c0_in"], path), "F")
    facts["c0_out"] = eng(spice_value(facts["c0_out"], path), "F")
    facts["iref"] = eng(spice_value(facts["iref"], path), "A")
    facts["lpkg"] = eng(spice_value(facts["lpkg"], path), "H")
    facts["rpkg"] = eng(spice_value(facts["rpkg"], path), "Ohm")
    return facts


def testpath_facts(run):
    """Rt, Rs and TN's load from the test path's netlist that the run simulated."""
    path = os.path.join(run, "netlists", "tia_testpath.schematic.spice")
    if not os.path.isfile(path):
        path = os.path.join(run, "netlists", "tia_testpath.spice")
    if not os.path.isfile(path):
        raise ModelError(f"{run}/netlists: no tia_testpath netlist")
    text = open(path).read()

    def one(pattern, what):
        m = re.search(pattern, text, re.M)
        if not m:
            raise ModelError(f"{path}: no {what}")
        return m.groups()

    sizes = {key: tuple(um(x, f"{path}: {key}") for x in one(pattern, what)) for key, pattern, what in (
        ("rt", r"^XRT TIN TN \S+ rppd w=(\S+) l=(\S+)", "Rt"),
        ("rs", r"^XRS TSNS SN \S+ rppd w=(\S+) l=(\S+)", "Rs"),
        ("ctn", r"^XCTN TN \S+ cap_cmim w=(\S+) l=(\S+)", "TN's capacitor"))}
    sizes["esd"] = one(r"^XDTNP \S+ TN \S+ (diodevdd_\w+)", "TN's ESD pair")[0]
    return sizes


def tester_facts(run, corner="tt"):
    path = os.path.join(run, "spec", "testmode", corner, "run.sp")
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no testmode deck")
    text = open(path).read()
    out = {}
    for key, pattern in (("source", r"^rts\s+vt_s\s+TIN\s+(\S+)"), ("meter", r"^cmeter\s+TSNS\s+0\s+(\S+)"),
                         ("probe", r"^cprobe\s+TAP\s+0\s+(\S+)")):
        m = re.search(pattern, text, re.M)
        if not m:
            raise ModelError(f"{path}: no {key} of the tester")
        out[key] = eng(spice_value(m.group(1), f"{path}: {key}"), "Ohm" if key == "source" else "F")
    return out


def logic_netlist(run):
    """What the run simulated of tia_ctrl. The run's copy keeps no comments, so its instance lines are
    compared with the tree's build/logic/tia_ctrl.spice, whose first line (flow/vlog2spice.py) names
    the Verilog it converted: the routed netlist of the OpenROAD flow or Yosys's synthesis."""
    def instances(text):
        body = re.search(r"^\.subckt tia_ctrl .*?^\.ends", text, re.M | re.S | re.I)
        if not body:
            raise ModelError("no subckt tia_ctrl")
        return sorted(" ".join(l.split()) for l in body.group(0).splitlines() if l[:1] in "xX")

    path = os.path.join(run, "netlists", "tia_ctrl.schematic.spice")
    built = os.path.join("build", "logic", "tia_ctrl.spice")
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no tia_ctrl netlist in the run")
    if not os.path.isfile(built) or instances(open(path).read()) != instances(open(built).read()):
        return "a gate netlist whose origin this tree's build no longer shows"
    first = open(built).readline()
    if "tia_ctrl_routed.v" in first:
        return "the gate netlist routed by the OpenROAD flow, without its wiring"
    if "tia_ctrl.v" in first:
        return "the gate netlist of Yosys's synthesis"
    return "a gate netlist of unnamed origin"


def top_ports():
    m = re.search(r"^\.subckt tia_top (.+)$", open(TOP).read(), re.M)
    if not m:
        raise ModelError(f"{TOP}: no .subckt tia_top")
    return m.group(1).split()


# --- the document ------------------------------------------------------------------------------------------

def md_table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(str(c).replace("|", "\\|") for c in line) + " |" for line in lines]
    return "\n".join(out)


def build(args):
    run = os.path.normpath(args.run)
    commit, clean = tree_state()
    config = runfolder.load_config(CONFIG)
    rows = runfolder.rows(config)
    corner_names = [c["name"] for c in config["corner"]]
    if corner_names != CORNERS:
        raise ModelError(f"the configuration's corners are {corner_names}, the datasheet's {CORNERS}")
    benches = {b["name"]: b for b in config["bench"]}
    values = runfolder.read_values(run)
    report = runfolder.report(run)
    ident = run_identity(run, report)
    status = statuses(run, rows, values, report)
    pend = runfolder.pending(PENDING)
    pending_keys = {k for k, _ in pend}
    views = runfolder.netlist_views(run)
    if "tia_core" not in views:
        raise ModelError(f"{run}/netlists: no netlist of tia_core")
    # the amplitude loop: its words and, if the configuration lists its bench, the rows' names (before
    # any run of the generator's own)
    words = alc_words()
    alc_on = alc_listed(rows, benches)
    law = trim_law()

    # 1. the model at every corner (never optional); the start state's margin at Rx 400 kOhm says where
    # the amplitude loop's rows at 400 kOhm rightly hold no figure
    records = {c: runfolder.model_record(run, c) for c in CORNERS}
    for c in CORNERS:
        lacks = [k for k in ("zt_spice_db", "startup_margin", "startup_margin_400k", "re_margin_400k", "rtot_kohm")
                 if not isinstance(records[c]["figures"].get(k), (int, float))]
        if lacks:
            raise ModelError(f"{records[c]['folder']}: the record has no figure {', '.join(lacks)}")
    re_400k = {c: records[c]["figures"]["re_margin_400k"] for c in CORNERS}
    dead_400k = not_starting(re_400k)
    logs = alc_logs(run) if alc_on else {}
    excused = alc_excused(rows, re_400k, logs) if alc_on else {}
    margins = {c: margin_curve(records[c]) for c in CORNERS}
    zt_curves, noise_curves = {}, {}
    for c in CORNERS:
        f, (zt, _) = spice.complex_table(os.path.join(records[c]["folder"], "ac_in.txt"), 2)
        zt_curves[c] = (f, zt)
        fn, (_, i_n) = spice.real_table(os.path.join(records[c]["folder"], "noise.txt"), 2)
        noise_curves[c] = (fn, i_n)

    # 2. every row: its worst figure at its own corners
    if alc_on:
        values = clamp_values(rows, values, excused, logs, dead_400k)
    try:
        found_of, absent, incomplete = runfolder.collect(rows, values, args.partial, excused)
    except ModelError as err:
        raise ModelError(f"{err} (a complete run is needed; --partial prints them as not in this run)")
    table = []
    for row in rows:
        found = found_of[row.name]
        waived = excused.get(row.name, {})
        expected = len(row.expected()) - len(waived)
        no_corner = "no_corners" in benches.get(row.bench, {})
        limit = row.limit_text() + (f" {row.unit}" if row.unit else "")
        # an excused corner either does not start (not_starting) or rests on a clamp (alc_excused)
        starts_not = [c for c in waived if c in dead_400k]
        clamp = [c for c in waived if c not in dead_400k]
        dead = (f"; does not start at {', '.join(starts_not)}" if starts_not else "") + \
               (f"; on its clamp at {', '.join(clamp)}" if clamp else "")
        if not found:
            text = "not in this run" if expected else "does not start at any of its corners"
            table.append([row.name, row.about, limit, text, text, text, source(row, views, benches)])
            continue
        if row.name not in status:
            raise ModelError(f"row {row.name} has figures but no status in the run's table")
        w = runfolder.worst(row, found)
        state = normal_status(row, status[row.name], pending_keys)
        count = f" ({len(found)} values)" if row.samples else ""
        part = f"; {len(found)} of {expected} in this run" if len(found) < expected else ""
        table.append([row.name, row.about, limit, fmt(w.value) + (f" {row.unit}" if row.unit else "") + count,
                      where_text(row, w, no_corner) + part + dead, state, source(row, views, benches)])

    # 3. the amplitude loop's regulated state, from the alc bench (required once it is listed)
    alc = alc_figures(rows, found_of, logs, re_400k) if alc_on else None

    # 4. the integration figures the benches printed
    # the bench of the feedthrough row prints the allowed coupling beside it (zt, or sweep once the
    # wideband figures left zt)
    wide = next(r for r in rows if r.name == "feedthrough").bench
    coupling = {c: {k: runfolder.bench_figure(run, wide, c, k) for k in
                    ("coupling_allowed_af", "feedthrough_loop", "feedthrough_f_mhz")} for c in CORNERS}
    testmode = {c: {k: runfolder.bench_figure(run, "testmode", c, k) for k in
                    ("rt_dc_kohm", "zt_test_db", "zt_norm_db", "test_error_db")} for c in CORNERS}
    power = {k: runfolder.bench_figure(run, "power", "tt", k) for k in ("idda_ma", "iddo_ma", "power_mw")}
    deck = deck_facts(run)
    tp = testpath_facts(run)
    tester = tester_facts(run)
    ports = top_ports()
    if ports != [p[0] for p in PINS]:
        raise ModelError(f"{TOP}: tia_top's ports {ports} are not the datasheet's pins")

    # 5. the mismatch samples: the run's, or the generator's own run
    groups = {}
    for name in ("zt_mismatch", "zt_mismatch_extremes"):
        row = next(r for r in rows if r.name == name)
        for c in row.corners:
            vals = [v.value for (corner, _), v in sorted(found_of[name].items()) if corner == c]
            if vals:
                groups[f"{c} ({name}, {len(vals)} samples)"] = np.array(vals)
    if groups:
        mismatch_source = f"the run's own samples (spec/values.csv of {run})"
    else:
        folder = args.mismatch or os.path.join("build", "datasheet", "mismatch")
        if not args.mismatch:
            own_sim(folder, ["zt", "--corner", "tt", "--samples", str(MISMATCH_SAMPLES)], args.jobs)
        note = note_of(folder)
        groups[f"tt ({MISMATCH_SAMPLES} samples, own run)"] = own_mismatch(folder)
        mismatch_source = (f"the generator's own run, `{note['command']}` on commit {note['commit']}"
                           f"{'' if note['clean'] else ' with local changes'} ({note['date']}, "
                           f"{note['cpu_s']:.0f} s of CPU), since {run} holds no mismatch samples")

    # 6. the trim sweep: the generator's own run, checked at the mid code against the run's zt row
    folder = args.trim or os.path.join("build", "datasheet", "trim")
    if not args.trim:
        own_sim(folder, ["zt", "power", "--corner", ",".join(TRIM_CORNERS), "--samples", "0", "--at",
                         "code_c=" + ",".join(str(c) for c in TRIM_CODES)], args.jobs)
    trim_note = note_of(folder)
    codes, sweep, op_gap = trim_sweep(folder)
    trim_margin, trim_rtot, trim_rio = trim_margins(sweep, records)
    if deck["code_c"] not in codes:
        raise ModelError(f"the run's mid code {deck['code_c']:04b} is not one of the sweep's codes {codes}")
    mid = codes.index(deck["code_c"])
    for c in TRIM_CORNERS:
        v = found_of["zt"].get((c, None))
        if v is not None and abs(sweep[c]["zt_db"][mid] - v.value) > TRIM_AGREE_DB:
            raise ModelError(f"the trim run gives |Z_T| {sweep[c]['zt_db'][mid]:.3f} dBOhm at {c}, code "
                             f"{deck['code_c']:04b}, the run's zt row {v.value:.3f}: the trim run is not of the run's "
                             "circuit (another commit, or local changes)")

    # 7. the plots
    os.makedirs(args.doc, exist_ok=True)
    zt_row = next(r for r in rows if r.name == "zt")
    ph_row = next(r for r in rows if r.name == "zt_phase")
    noise_row = next(r for r in rows if r.name == "noise")
    png = {k: os.path.join(args.doc, v) for k, v in PNG.items()}
    plots.zt_bode(png["zt"], zt_curves, zt_row.min, (ph_row.min, ph_row.max))
    plots.input_noise(png["noise"], noise_curves, noise_row.max)
    plots.mismatch_histogram(png["mismatch"], groups, zt_row.min)
    plots.trim(png["trim"], codes, {c: dict(sweep[c], margin=trim_margin[c]) for c in TRIM_CORNERS}, MARGIN_FLOOR)
    plots.startup_margin(png["startup"], RX_SWEEP, margins, MARGIN_FLOOR, (RX_DESIGN, RX_FITTED))
    for name in LAYOUT_PNG.values():
        if not os.path.isfile(os.path.join(args.doc, name)):
            raise ModelError(f"{args.doc}/{name}: no layout picture to link")

    # 8. the document
    feed = next(r for r in rows if r.name == "feedthrough")
    feed_state = normal_status(feed, status[feed.name], pending_keys) if found_of[feed.name] else "not in this run"
    logic_view = logic_netlist(run)
    lines = document(SimpleNamespace(**locals()))
    with open(os.path.join(args.doc, "datasheet.md"), "w") as out:
        out.write(lines)
    return png


def document(d):
    """The datasheet's text from what build() gathered (d: its local names)."""
    (args, run, ident, commit, clean, rows, table, absent, incomplete, status, pend, found_of, views, deck, tp,
     tester, wide, coupling, testmode, power, records, mismatch_source, groups, trim_note, codes, sweep,
     op_gap) = (getattr(d, k) for k in (
        "args", "run", "ident", "commit", "clean", "rows", "table", "absent", "incomplete", "status", "pend",
        "found_of", "views", "deck", "tp", "tester", "wide", "coupling", "testmode", "power", "records",
        "mismatch_source", "groups", "trim_note", "codes", "sweep", "op_gap"))
    cmd = "python3 -m model.datasheet " + " ".join([run] + [f"--{k} {getattr(args, k)}" for k in ("trim", "mismatch")
                                                              if getattr(args, k)] + (["--partial"] if args.partial else []))
    run_commit = ident["commit"] or "not recorded by the run"
    tree = f"{commit}{'' if clean else ' with local changes'}"
    now = utc(datetime.datetime.now().timestamp())
    out = [
        f"<!-- Generated by `{cmd}` (model/datasheet.py) on {now}; do not edit: generate it again. -->",
        f"<!-- Run folder {run} ({ident['kind']}), commit {run_commit}, dated {ident['date']}"
        f"{', verdict ' + ident['verdict'] if ident['verdict'] else ''}; generator's tree {tree}. -->",
        "",
        "# limber-disc: datasheet",
        "",
        f"Generated by `{cmd}` (model/datasheet.py) from the run folder `{run}` ({ident['kind']}; commit "
        f"{run_commit}; dated {ident['date']}{'; verdict ' + ident['verdict'] if ident['verdict'] else ''}) "
        f"and the model's records in it, on {now}, in a tree at commit {tree}. Every figure names its source.",
        "",
    ]
    if absent or incomplete:
        out += [f"**Partial:** `{run}` is a working run, not the whole sign-off. Rows it does not hold are "
                f"printed as not in this run: {', '.join(absent) or 'none'}; rows it holds in part: "
                f"{', '.join(incomplete) or 'none'}.", ""]
    out += [
        "## What it is",
        "",
        "limber-disc is a sustaining transimpedance amplifier (TIA) in IHP SG13G2 for a 149.3 MHz MEMS "
        "disc-resonator timing reference on an industrial controller chip. It closes a series-resonant loop "
        "with a two-port radial-contour disc (Lx 1.136 H, Cx 1 aF, C0 200 fF on each electrode, Rx 140 kOhm "
        "for design, 400 kOhm as fitted): the loop needs Z_T = V(ELOUT)/I(ELIN) real, positive and at least "
        "106 dBOhm at 149.3 MHz. A regulated current-mirror pre-amplifier, an inverting Cherry-Hooper stage "
        "and a common-source buffer, whose gain the amplitude loop sets through VCTL, make the chain; a "
        "cascoded bias with 4-bit coarse and fine trim sets every stage's current from one reference; "
        "transmission gates and an on-chip rppd resistor give a production test path. Supply 1.08 to 1.32 V "
        "on two domains, -40 to 85 C; sg13_lv MOS, rppd and cap_cmim only.",
        "",
        "## Pins",
        "",
        md_table(["Pin", "Type", "Function"], PINS),
        "",
        "## Conditions",
        "",
        f"Every figure is taken before trim at the mid code (coarse {deck['code_c']:04b}, fine "
        f"{deck['code_f']:04b}), in {'normal' if deck['test'] == 0 else 'test'} mode, with C0 = "
        f"{deck['c0_in']} on ELIN and {deck['c0_out']} on ELOUT, the current defined into ELIN (1 A of AC, "
        f"`{deck['iin']}`) and the transimpedance read at ELOUT, IREF {deck['iref']} from the VDDA supply, "
        f"and each supply pin fed through {deck['lpkg']} and {deck['rpkg']} of package (read from the zt "
        f"deck that the run simulated at tt). With no signal the amplitude loop rests in its start state, "
        f"VCTL at maximum gain: every AC figure is the start state's (Amplitude control). The five corners:",
        "",
    ]
    config = runfolder.load_config(CONFIG)
    corner_rows = []
    for c in config["corner"]:
        corner_rows.append([c["name"], c["process"], f"{c['vdd']:g}", f"{c.get('params', {}).get('vddo', c['vdd']):g}",
                            f"{c['temp']:g}", c.get("res", "typ"), c.get("cap", "typ")])
    out += [md_table(["Corner", "MOS", "VDDA (V)", "VDDO (V)", "Temp (C)", "rppd", "cmim"], corner_rows), ""]

    extracted = [c for c, v in views.items() if v == "extracted"]
    schematic = [c for c, v in views.items() if v == "schematic"]
    out += [
        "## Results",
        "",
        f"Every row of the sign-off configuration, its limit, its worst figure over its own corners (the "
        f"least margin to its limits), where it occurs, and its status as the run judged it; from `{run}/spec/"
        f"values.csv`. Sources: the transistor benches simulated the extracted netlists of "
        f"{', '.join(extracted)} (capacitance only) and the schematics of {', '.join(schematic)} (the "
        f"analog leaves with estimated wire loads; tia_ctrl {d.logic_view}), as the run's netlists folder "
        f"shows; the model rows come from the model's fit to those runs; the logic rows from Icarus and the "
        f"OpenROAD flow.",
        "",
        md_table(["Row", "What", "Limit", "Worst", "Where", "Status", "Source"], table),
        "",
    ]

    # curves
    m = {c: records[c]["figures"] for c in CORNERS}
    out += [
        "## Curves",
        "",
        f"![Z_T against frequency]({PNG['zt']})",
        "",
        f"*Z_T = V(ELOUT)/I(ELIN), magnitude and phase, 1 MHz to 3.16 GHz at the five corners: the model "
        f"bench's AC runs on the transistors (spec/model/CORNER/ac_in.txt of `{run}`). Dashed: the 106 dBOhm "
        f"floor and the +-20 deg limits; dotted: 149.3 MHz.*",
        "",
        f"![Input noise]({PNG['noise']})",
        "",
        f"*Input-referred noise current density at the five corners: the model bench's .noise runs "
        f"(spec/model/CORNER/noise.txt of `{run}`); the triangle is the 20 pA/rtHz limit at 149.3 MHz.*",
        "",
        f"![Mismatch histogram of Z_T]({PNG['mismatch']})",
        "",
        f"*|Z_T| at 149.3 MHz over fixed-seed mismatch samples: "
        + "; ".join(f"{k}: {fmt(v.min())} to {fmt(v.max())} dBOhm" for k, v in groups.items())
        + f". Source: {mismatch_source}.*",
        "",
        f"![Start-up margin against Rx]({PNG['startup']})",
        "",
        f"*Start-up margin |Z_T|/Rtot at the loop's frequency against Rx, 50 to 600 kOhm, Rtot = Rx + "
        f"Re{{Zin}} + Re{{Zout}}: the model (model/loop.py) closed on each corner's fitted Z_T(s) and its "
        f"Zin, Zout and Z12 (spec/model/CORNER/model_CORNER.json of `{run}`). At 140 kOhm: "
        + ", ".join(f"{c} {m[c]['startup_margin']:.3f}" for c in CORNERS)
        + "; at 400 kOhm: " + ", ".join(f"{c} {m[c]['startup_margin_400k']:.3f}" for c in CORNERS)
        + ". Dashed: 1.3 (the locked row); dotted: 140 and 400 kOhm.*",
        "",
    ]

    out += amplitude_section(d) + trim_section(d)

    # integration
    rt_kohm = [testmode[c]["rt_dc_kohm"] for c in CORNERS]
    out += [
        "## Integration rules",
        "",
        "### Coupling from ELOUT to ELIN",
        "",
        "A capacitance from ELOUT (or AOUT, TAP) back to ELIN (or AIN, TN) closes a second loop through Z_T, "
        "strongest where Z_T's phase nears -90 deg. The allowed coupling is the one that gives that loop a "
        f"gain of 0.5 at each corner (the {wide} bench's coupling_allowed_af, 2 fF x 0.5 / feedthrough_loop); the "
        "pad ring and the routes to the electrodes must stay below the least of them. The 2 fF the plan "
        f"assumed gives the loop gains below (row feedthrough: {d.feed_state}).",
        "",
        md_table(["Corner", "Allowed coupling (aF)", "Loop gain with 2 fF", "at (MHz)"],
                 [[c, f"{coupling[c]['coupling_allowed_af']:.0f}", fmt(coupling[c]["feedthrough_loop"]),
                   f"{coupling[c]['feedthrough_f_mhz']:.0f}"] for c in CORNERS]),
        "",
        f"Least allowed: **{min(coupling[c]['coupling_allowed_af'] for c in CORNERS):.0f} aF** "
        f"({min(CORNERS, key=lambda c: coupling[c]['coupling_allowed_af'])}); from the {wide} bench's logs "
        f"(spec/{wide}/CORNER/run.log of `{run}`).",
        "",
        "### Pad loads",
        "",
        f"- ELIN and ELOUT: the resonator's C0, {deck['c0_in']} on each electrode to ground, is part of every "
        "figure (the benches' fixture); the IP adds the kit's 2 kV ESD pair on each pad (ELIN's on VDDA/VSSA, "
        "ELOUT's on VDDO/VSSO) and the wire to it.",
        f"- TN (inside the IP, behind TIN): loaded like ELIN by a cap_cmim of {tp['ctn'][0]} x {tp['ctn'][1]} um "
        f"(about 200 fF, the electrode's C0) and an ESD pair ({tp['esd']} and its partner), so that the "
        "amplifier sees the same input load in both modes.",
        f"- TAP: load it like ELOUT, with the electrode's {tester['probe']} (the testmode bench probes it so); "
        "its ESD pair matches ELOUT's.",
        f"- TIN: driven by the tester through {tester['source']}; Rt is an rppd of {tp['rt'][0]} x "
        f"{tp['rt'][1]} um (Rt,DC {min(rt_kohm):.2f} to {max(rt_kohm):.2f} kOhm over the corners, testmode bench).",
        f"- TSNS: a DC sense through Rs, an rppd of {tp['rs'][0]} x {tp['rs'][1]} um; a meter of {tester['meter']} "
        "there does not load TN at 149.3 MHz.",
        "",
        "### Test procedure",
        "",
        "In test mode (TEST = 1) the electrode gates open and the tester reaches the amplifier through TN and "
        "TAP:",
        "",
        "1. Force +5 uA and -5 uA into TIN (its 50 Ohm source lifted) and read V(TIN) - V(TSNS) each time: "
        "Rt,DC = delta(V_TIN - V_TSNS) / delta(I).",
        "2. Set TIN's DC to V(TSNS), so that no DC flows through Rt, and drive 6 mV of AC at 149.3 MHz through "
        "50 Ohm: about 0.3 uA into TN, below the chain's linear limit. Test mode holds the amplitude loop at "
        "maximum gain (HOLD = !ALCEN | TEST), so the figure is the start state's small-signal Z_T whatever ALCEN.",
        "3. Z_T,test = V(TAP) Rt,DC / V(TIN): the input current is V(TIN)/Rt,DC.",
        "",
        "The model holds the conversion (model/testmode.py) and its error terms against the normal-mode Z_T: "
        "Rt's AC impedance against its DC value (a distributed RC line), the input resistance of TN's node in "
        "series with Rt, and TN's shunt capacitance against ELIN's. The testmode bench compares the procedure "
        f"with the normal mode at each corner (spec/testmode/CORNER/run.log of `{run}`):",
        "",
        md_table(["Corner", "Rt,DC (kOhm)", "Z_T,test (dBOhm)", "Z_T normal (dBOhm)", "Error (dB)"],
                 [[c, f"{testmode[c]['rt_dc_kohm']:.3f}", f"{testmode[c]['zt_test_db']:.2f}",
                   f"{testmode[c]['zt_norm_db']:.2f}", f"{testmode[c]['test_error_db']:+.3f}"] for c in CORNERS]),
        "",
        f"Supply at tt, mid code: VDDA {power['idda_ma']:.3f} mA, VDDO {power['iddo_ma']:.3f} mA, "
        f"{power['power_mw']:.2f} mW (power bench, settled; spec/power/tt/run.log of `{run}`).",
        "",
    ]

    # open items
    by_name = {r.name: r for r in rows}
    open_lines = []
    for key, reason in pend:
        parts = key.split(":")
        if len(parts) >= 3 and parts[1] == "spec" and parts[2] in by_name:
            row = by_name[parts[2]]
            found = found_of[row.name]
            if not found:
                open_lines.append(f"- **{row.name}** ({row.about}; limit {with_unit(row.limit_text(), row.unit)}): "
                                  f"not in this run. Pending list: {reason}")
                continue
            w = runfolder.worst(row, found)
            state = normal_status(row, status[row.name], {key})
            if state.startswith("met"):
                open_lines.append(f"- **{row.name}**: met in this run ({with_unit(fmt(w.value), row.unit)} at "
                                  f"{where_text(row, w, False)}), yet on the pending list: {reason}")
            else:
                open_lines.append(f"- **{row.name}**, unmet: {with_unit(fmt(w.value), row.unit)} at "
                                  f"{where_text(row, w, False)} against {with_unit(row.limit_text(), row.unit)}. "
                                  f"Pending list: {reason}")
        elif ":" not in key:
            open_lines.append(f"- **{key}** (not a row): {reason}")
        else:
            open_lines.append(f"- **{key}**: {reason}")
    unlisted = [r for r in rows if found_of[r.name] and not r.stretch
                and normal_status(r, status[r.name], set()) != "met"
                and f"tia:spec:{r.name}" not in {k for k, _ in pend}]
    for row in unlisted:
        w = runfolder.worst(row, found_of[row.name])
        open_lines.append(f"- **{row.name}**, unmet and not on the pending list: {with_unit(fmt(w.value), row.unit)} "
                          f"at {where_text(row, w, False)} against {with_unit(row.limit_text(), row.unit)}.")
    stretch = [r for r in rows if r.stretch and found_of[r.name]
               and normal_status(r, status[r.name], set()) != "met"]
    for row in stretch:
        w = runfolder.worst(row, found_of[row.name])
        open_lines.append(f"- **{row.name}** (stretch, printed only), missed: {with_unit(fmt(w.value), row.unit)} "
                          f"at {where_text(row, w, False)} against {with_unit(row.limit_text(), row.unit)}.")
    out += ["## Open items", "",
            f"The pending list (signoff/pending) with each row's figure in `{run}`, then any unmet row it does not "
            "list, then the stretch rows missed.", ""] + open_lines + [""]

    out += [
        "## Layout",
        "",
        f"![The drawn core tia_core]({LAYOUT_PNG['tia_core']})",
        "",
        "*The drawn core tia_core (pre-amplifier and Cherry-Hooper stage), Magic; design notes, Drawn core.*",
        "",
        f"![The routed logic tia_ctrl]({LAYOUT_PNG['tia_ctrl']})",
        "",
        "*The trim and mode logic tia_ctrl, placed and routed by the kit's stock OpenROAD flow; design notes, "
        "Logic.*",
        "",
    ]
    return "\n".join(out)


def amplitude_section(d):
    """The section Amplitude control: the loop in words, ALCEN, the start state at each corner, and the
    regulated state from the alc bench at Rx 140 and 400 kOhm."""
    run, rows, table, records, words, alc_on, alc, re_400k = (
        d.run, d.rows, d.table, d.records, d.words, d.alc_on, d.alc, d.re_400k)
    by_name = {r.name: r for r in rows}
    dead = not_starting(re_400k)
    out = [
        "## Amplitude control",
        "",
        f"In operation the amplitude loop regulates the resonator's drive. Sensed node: "
        f"{words['sensed_node'].strip().rstrip('.')}. Set point: {words['set_point'].strip().rstrip('.')}. "
        "A detector with a PI filter and a fast-attack path (tia_alc) drives VCTL, which sets the buffer's "
        "gain through a shunt at its gate (CSH and MCTL in tia_buf): more VCTL, less gain.",
        "",
        "ALCEN = 1 lets the loop regulate; ALCEN = 0 holds it. The logic drives HOLD = !ALCEN | TEST: while "
        "HOLD is 1, VCTL and the loop's integrator are preset to the maximum-gain level, so ALCEN = 0 and test "
        "mode both leave the IP in the start state, and each release starts the loop from there.",
        "",
        "**The start state.** With no signal (at power-up, and in every AC bench) VCTL rests at maximum gain. "
        "Every AC figure of this datasheet (Results, Curves, the test procedure) is the start state's, and so "
        "is the start-up margin: the start state's gain starts the resonator, and the loop then cuts it to the "
        "regulated state. At each corner (the model bench at the mid code; spec/model/CORNER/"
        f"model_CORNER.json of `{run}`):",
        "",
    ]
    lines = []
    for c in CORNERS:
        f = records[c]["figures"]
        lines.append([c, f"{f['zt_spice_db']:.2f}", f"{f['startup_margin']:.3f}", f"{f['startup_margin_400k']:.3f}",
                      f"{re_400k[c]:.3f}", "does not start" if c in dead else "starts"])
    out += [md_table(["Corner", "\|Z_T\| at 149.3 MHz (dBOhm)", "\|Z_T\|/Rtot, Rx 140 kOhm",
                      "\|Z_T\|/Rtot, Rx 400 kOhm", "Re{Z_T}/Rtot, Rx 400 kOhm", "At Rx 400 kOhm"], lines), ""]
    start = by_name.get(START_ROW[0])
    if start is not None:
        entry = next(t for t in table if t[0] == start.name)
        out += [f"Row {start.name} ({entry[2]} at every corner): {entry[5]}, worst {entry[3]} at {entry[4]}. "
                "Re{Z_T}/Rtot is the loop's own start-up test: at or below 1 no amplitude builds.", ""]
    else:
        out += [f"The configuration holds no row {START_ROW[0]}. Re{{Z_T}}/Rtot is the loop's own start-up test: "
                "at or below 1 no amplitude builds.", ""]
    if not alc_on:
        return out + [f"The sign-off configuration lists no {ALC_BENCH} bench: this datasheet holds no figure of the "
                      "regulated state.", ""]
    out += [
        f"**The regulated state** (the {ALC_BENCH} bench: the envelope model, model/alc.py, integrated from a "
        "resonator at rest on each corner's AC and drive runs of the whole IP at forced VCTL and on tia_alc's "
        "own transients; the figures a row judges from spec/values.csv, the others from spec/"
        f"{ALC_BENCH}/CORNER/command.log of `{run}`). Phase noise is an estimate from .noise.",
        "",
    ]
    for rx in ALC_SUFFIX:
        judged = alc_rows(rx)
        lines = []
        for fig, what, unit, *_ in ALC_FIGURES:
            row = by_name.get(judged.get(fig))
            limit = f"{with_unit(row.limit_text(), unit)} ({row.name})" if row else "printed"
            cells = []
            for c in CORNERS:
                got = alc[rx][c]
                if got is None:
                    cells.append("does not start")
                elif fig == "regulated":
                    cells.append("yes" if got[fig] == 1 else "no, on a clamp")
                elif got[fig] is None:
                    cells.append("on its clamp")
                else:
                    cells.append(fmt(got[fig]))
            lines.append([f"{what}{f' ({unit})' if unit else ''}", limit] + cells)
        out += [f"At Rx {rx / 1e3:g} kOhm:", "", md_table(["Figure", "Limit", *CORNERS], lines), ""]
    if dead:
        out += ["Does not start at Rx 400 kOhm: " + ", ".join(f"{c} (Re{{Z_T}}/Rtot = {re_400k[c]:.3f})" for c in dead)
                + ". There the start state's gain lies below the loop's loss and no amplitude builds, so the "
                "regulated state has no figure.", ""]
    return out


def trim_section(d):
    """The section Trim: what the trim is for, and per coarse code the supply current, |Z_T| and the
    start-up margin at Rx 140 kOhm at TRIM_CORNERS."""
    run, records, law, codes, sweep, trim_margin, trim_rtot, trim_rio, trim_note, op_gap, deck, found_of = (
        d.run, d.records, d.law, d.codes, d.sweep, d.trim_margin, d.trim_rtot, d.trim_rio, d.trim_note, d.op_gap,
        d.deck, d.found_of)
    iref, a, b, cf = law
    fine = deck["code_f"]
    i_m = [iref * (a + b * c + cf * fine) * 1e6 for c in codes]
    total = {k: [x + y for x, y in zip(sweep[k]["idda_ma"], sweep[k]["iddo_ma"])] for k in TRIM_CORNERS}
    mid = codes.index(deck["code_c"])
    steps = codes[-1] - codes[0]
    out = [
        "## Trim",
        "",
        f"**What it is for.** TC[3:0] and TF[3:0] set the master current I_M = {iref * 1e6:g} uA x ({a:g} + {b:g} C "
        f"+ {cf:g} F) (the bias schematic's law, C and F the coarse and fine codes), and every current of the IP "
        f"is a mirror copy of it: {i_m[0]:.1f} to {i_m[-1]:.1f} uA over the coarse codes at fine {fine:04b}. The "
        "trim sets I_M against the spread of the reference current and of the process: it sets the supply "
        "current, the stages' headroom and the input noise. It is not a gain control: the chain's gain is set "
        "by resistors, and in operation the amplitude loop holds the drive whatever the code, so the trim's "
        "effect on |Z_T| moves only the start-up margin and the value at which VCTL regulates.",
        "",
        "**What it moves, per coarse code** (fine code 1000; the start state):",
        "",
    ]
    lines = []
    for k, code in enumerate(codes):
        line = [f"{code:04b}", f"{i_m[k]:.1f}"]
        for c in TRIM_CORNERS:
            line += [f"{total[c][k]:.2f}", f"{sweep[c]['zt_db'][k]:.2f}", f"{trim_margin[c][k]:.3f}"]
        lines.append(line)
    header = ["Coarse code", "I_M (uA)"]
    for c in TRIM_CORNERS:
        header += [f"{c}: supply (mA)", f"{c}: \|Z_T\| (dBOhm)", f"{c}: margin, Rx 140 kOhm"]
    out += [md_table(header, lines), ""]

    def span(values, digits, unit=""):
        top = max(range(len(values)), key=lambda k: values[k])
        return f"{min(values):.{digits}f} to {max(values):.{digits}f}{unit} (highest at {codes[top]:04b})"

    parts = []
    for c in TRIM_CORNERS:
        parts.append(f"at {c} it adds {(total[c][-1] - total[c][0]) / steps:.3f} mA of supply current on average "
                     f"({total[c][0]:.2f} to {total[c][-1]:.2f} mA), while |Z_T| spans "
                     f"{span(sweep[c]['zt_db'], 2, ' dBOhm')} and the margin {span(trim_margin[c], 3)}")
    out += [f"A coarse step moves I_M by {iref * b * 1e6:g} uA; " + "; ".join(parts) + ".", ""]

    checks = []
    for c in TRIM_CORNERS:
        v = found_of["zt"].get((c, None))
        checks.append(f"{c} {sweep[c]['zt_db'][mid]:.3f} against {v.value:.3f} dBOhm" if v is not None
                      else f"{c} not checked (the run holds no zt figure there)")
    out += [
        f"The margin is |Z_T| at 149.3 MHz from the sweep over Rtot = Rx + Re{{Zin}} + Re{{Zout}} at Rx 140 kOhm, "
        "with Re{Zin} + Re{Zout} from the model's record of that corner at the mid code ("
        + ", ".join(f"{trim_rio[c]:.0f} Ohm of {trim_rtot[c] / 1e3:.2f} kOhm at {c}" for c in TRIM_CORNERS)
        + "): the sweep does not measure Zin and Zout per code, and were their sum to double at some code the "
        "margin would move by at most " + " and ".join(f"{100 * trim_rio[c] / trim_rtot[c]:.2f} % at {c}"
                                                       for c in TRIM_CORNERS)
        + ". At code " + f"{deck['code_c']:04b}" + " this reckoning gives "
        + ", ".join(f"{trim_margin[c][mid]:.3f} at {c}" for c in TRIM_CORNERS)
        + "; the model bench gives "
        + ", ".join(f"{records[c]['figures']['startup_margin']:.3f}" for c in TRIM_CORNERS)
        + " (the fitted model's |Z_T| at the loop's own frequency, Rx 140 kOhm). The sweep's |Z_T| at that code "
        "against the run's zt row: " + "; ".join(checks) + f" (the generator stops beyond {TRIM_AGREE_DB:g} dB).",
        "",
        f"![Z_T, start-up margin and supply current against trim code]({PNG['trim']})",
        "",
        f"*|Z_T| at 149.3 MHz, the start-up margin at Rx 140 kOhm (dashed: {MARGIN_FLOOR:g}, the locked row) and "
        f"the supply currents (solid: total; dashed: VDDA; dotted: VDDO) against the coarse code at "
        f"{' and '.join(TRIM_CORNERS)}, fine code 1000: the generator's own run `{trim_note['command']}` on commit "
        f"{trim_note['commit']}{'' if trim_note['clean'] else ' with local changes'} ({trim_note['date']}, "
        f"{len(codes) * len(TRIM_CORNERS) * 2} runs, {trim_note['cpu_s']:.0f} s of CPU). The currents are the "
        "power bench's means over 60-70 us after the supply ramp (settled); its operating-point currents differ "
        f"from them by at most {op_gap * 1e3:.1f} uA.*",
        "",
    ]
    return out


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m model.datasheet", description=__doc__.split("\n")[0])
    ap.add_argument("run", help="a run folder: build/signoff/tia, or a signoff sim --out folder")
    ap.add_argument("--doc", default="doc", help="where datasheet.md and its PNGs go (default doc)")
    ap.add_argument("-j", "--jobs", type=int, default=2, help="jobs of the generator's own runs (default 2)")
    ap.add_argument("--trim", help="a trim folder this generator made before, instead of a new run")
    ap.add_argument("--mismatch", help="a mismatch folder this generator made before, instead of a new run")
    ap.add_argument("--partial", action="store_true",
                    help="a working folder: print rows it does not hold as not in this run")
    args = ap.parse_args(argv)
    if not os.path.isdir(args.run):
        fail(f"{args.run}: no such run folder")
    try:
        png = build(args)
    except ModelError as err:
        fail(str(err))
    for path in png.values():
        print(f"datasheet: {path} {os.path.getsize(path)} bytes")
    print(f"datasheet: {os.path.join(args.doc, 'datasheet.md')} written from {args.run}")


if __name__ == "__main__":
    main()
