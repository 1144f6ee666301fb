"""datasheet: doc/datasheet.md and its plots, from one named sign-off run and the model.

    python3 -m model.datasheet RUN [--doc doc] [-j 2] [--trim DIR] [--mismatch DIR] [--partial]

RUN is a run folder: build/signoff/tia after `signoff run signoff/tia.toml`, or the --out folder of a
`signoff sim signoff/tia.toml ...` while working. It must hold spec/values.csv (every row of the
configuration at each of its corners, and each mismatch sample of the sampled rows), spec/table.md or
report.json (the run's own judgement of each row), the logs of the feedthrough row's bench (zt, or
sweep) and of testmode at the five corners (the allowed coupling, the test conversion), the power
bench's log at tt, the zt deck at tt (the conditions), the test path's netlist, the model bench's
model_CORNER.json, ac_in.txt and noise.txt at the five corners (the curves, the start-up margin
against Rx) and netlists/ (which cells were extracted).

Two plots need runs of the generator's own, made through `signoff sim` on the working tree in
build/datasheet/ (or taken from an earlier such folder with --trim and --mismatch):

    trim      zt and power at tt, coarse codes 0000 0100 1000 1100 1111, fine 1000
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
MISMATCH_SAMPLES = 50
RX_SWEEP = np.arange(50e3, 600e3 + 1, 5e3)
MARGIN_FLOOR = 1.3                      # the locked row startup_margin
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
    """(codes, zt_db, idda_ma, iddo_ma, largest |op - settled| current in mA) from the trim run."""
    values = runfolder.read_values(folder)
    zt_db, idda, iddo, op_gap = [], [], [], 0.0
    for code in TRIM_CODES:
        zt = [v for v in values if v.row == "zt" and v.corner == "tt" and v.params == {"code_c": float(code)}]
        pw = [v for v in values if v.row == "power" and v.corner == "tt" and v.params == {"code_c": float(code)}]
        if len(zt) != 1 or len(pw) != 1:
            raise ModelError(f"{folder}: no zt or power figure at coarse code {code}")
        zt_db.append(zt[0].value)
        figs = runfolder.log_figures(os.path.join(folder, "spec", "power", pw[0].where.replace(" ", "_").replace("=", "_"), "run.log"))
        for key in ("idda_ma", "iddo_ma", "idda_op_ma", "iddo_op_ma"):
            if key not in figs:
                raise ModelError(f"{folder}: the power run at code {code} printed no {key}")
        idda.append(figs["idda_ma"])
        iddo.append(figs["iddo_ma"])
        op_gap = max(op_gap, abs(figs["idda_op_ma"] - figs["idda_ma"]), abs(figs["iddo_op_ma"] - figs["iddo_ma"]))
    return list(TRIM_CODES), zt_db, idda, iddo, op_gap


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

    # 1. every row: its worst figure at its own corners
    try:
        found_of, absent, incomplete = runfolder.collect(rows, values, args.partial)
    except ModelError as err:
        raise ModelError(f"{err} (a complete run is needed; --partial prints them as not in this run)")
    table = []
    for row in rows:
        found = found_of[row.name]
        expected = len(row.expected())
        no_corner = "no_corners" in benches.get(row.bench, {})
        limit = row.limit_text() + (f" {row.unit}" if row.unit else "")
        if not found:
            table.append([row.name, row.about, limit, "not in this run", "not in this run", "not in this run",
                          source(row, views, benches)])
            continue
        if row.name not in status:
            raise ModelError(f"row {row.name} has figures but no status in the run's table")
        w = runfolder.worst(row, found)
        state = normal_status(row, status[row.name], pending_keys)
        count = f" ({len(found)} values)" if row.samples else ""
        part = f"; {len(found)} of {expected} in this run" if len(found) < expected else ""
        table.append([row.name, row.about, limit, fmt(w.value) + (f" {row.unit}" if row.unit else "") + count,
                      where_text(row, w, no_corner) + part, state, source(row, views, benches)])

    # 2. the model at every corner (never optional)
    records = {c: runfolder.model_record(run, c) for c in CORNERS}
    margins = {c: margin_curve(records[c]) for c in CORNERS}
    zt_curves, noise_curves = {}, {}
    for c in CORNERS:
        f, (zt, _) = spice.complex_table(os.path.join(records[c]["folder"], "ac_in.txt"), 2)
        zt_curves[c] = (f, zt)
        fn, (_, i_n) = spice.real_table(os.path.join(records[c]["folder"], "noise.txt"), 2)
        noise_curves[c] = (fn, i_n)

    # 3. the integration figures the benches printed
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

    # 4. the mismatch samples: the run's, or the generator's own run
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

    # 5. the trim sweep: the generator's own run
    folder = args.trim or os.path.join("build", "datasheet", "trim")
    if not args.trim:
        own_sim(folder, ["zt", "power", "--corner", "tt", "--samples", "0", "--at",
                         "code_c=" + ",".join(str(c) for c in TRIM_CODES)], args.jobs)
    trim_note = note_of(folder)
    codes, trim_zt, idda, iddo, op_gap = trim_sweep(folder)

    # 6. the plots
    os.makedirs(args.doc, exist_ok=True)
    zt_row = next(r for r in rows if r.name == "zt")
    ph_row = next(r for r in rows if r.name == "zt_phase")
    noise_row = next(r for r in rows if r.name == "noise")
    png = {k: os.path.join(args.doc, v) for k, v in PNG.items()}
    plots.zt_bode(png["zt"], zt_curves, zt_row.min, (ph_row.min, ph_row.max))
    plots.input_noise(png["noise"], noise_curves, noise_row.max)
    plots.mismatch_histogram(png["mismatch"], groups, zt_row.min)
    plots.trim(png["trim"], codes, trim_zt, idda, iddo)
    plots.startup_margin(png["startup"], RX_SWEEP, margins, MARGIN_FLOOR, (RX_DESIGN, RX_FITTED))
    for name in LAYOUT_PNG.values():
        if not os.path.isfile(os.path.join(args.doc, name)):
            raise ModelError(f"{args.doc}/{name}: no layout picture to link")

    # 7. the document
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
     tester, wide, coupling, testmode, power, records, mismatch_source, groups, trim_note, codes, trim_zt, idda,
     iddo, op_gap) = (getattr(d, k) for k in (
        "args", "run", "ident", "commit", "clean", "rows", "table", "absent", "incomplete", "status", "pend",
        "found_of", "views", "deck", "tp", "tester", "wide", "coupling", "testmode", "power", "records",
        "mismatch_source", "groups", "trim_note", "codes", "trim_zt", "idda", "iddo", "op_gap"))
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
        "and a common-source buffer make the chain; a cascoded bias with 4-bit coarse and fine trim sets "
        "every stage's current from one reference; transmission gates and an on-chip rppd resistor give a "
        "production test path. Supply 1.08 to 1.32 V on two domains, -40 to 85 C; sg13_lv MOS, rppd and "
        "cap_cmim only.",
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
        f"deck that the run simulated at tt). The five corners:",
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
        f"![Z_T and supply current against trim code]({PNG['trim']})",
        "",
        f"*|Z_T| at 149.3 MHz and the supply currents against the coarse code at tt, fine code 1000: the "
        f"generator's own run `{trim_note['command']}` on commit {trim_note['commit']}"
        f"{'' if trim_note['clean'] else ' with local changes'} ({trim_note['date']}, {trim_note['cpu_s']:.0f} s "
        f"of CPU). The currents are the power bench's means over 60-70 us after the supply ramp (settled); "
        f"its operating-point currents differ from them by at most {op_gap * 1e3:.1f} uA. |Z_T|: "
        + ", ".join(f"{c:04b} {fmt(z)}" for c, z in zip(codes, trim_zt))
        + " dBOhm; total current: " + ", ".join(f"{a + b:.2f}" for a, b in zip(idda, iddo)) + " mA.*",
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
