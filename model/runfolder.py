"""Reading one sign-off run's folder for the datasheet, strictly.

A run folder is what `signoff run signoff/tia.toml` leaves in build/signoff/tia/, or what `signoff sim
signoff/tia.toml BENCH ... --out DIR` leaves in DIR:

    spec/values.csv              row,where,value,unit,netlist: one line per row and corner (and per
                                 mismatch sample, 'tt sample 7'; per parameter set, 'tt temp=85 vdd=1.08')
    spec/table.md                the rows as the run judged them (limit, worst, status)
    spec/BENCH/WHERE/run.log     each run's log, figures printed as 'name = number' (command.log for a
                                 command bench)
    spec/model/CORNER/           the model bench's files: model_CORNER.json, ac_in.txt, noise.txt
    netlists/                    the netlists the benches simulated: CELL.spice for an extracted cell,
                                 CELL.schematic.spice for a schematic
    report.json                  (signoff run only) the verdict, the figures and the checks

The rows themselves (figure, limits, corners, samples) are read from the configuration
(signoff/tia.toml and the locked limits it includes). Every reader raises ModelError on a missing
file, a missing row or corner, or a value that is not a finite number: a datasheet is never written
with a blank or a made-up figure.
"""
import csv
import json
import math
import os
import re
import tomllib

from . import ModelError

VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def number(text, what):
    """A finite float from text, or ModelError naming what it was."""
    try:
        value = float(text)
    except (TypeError, ValueError) as err:
        raise ModelError(f"{what}: '{text}' is not a number") from err
    if not math.isfinite(value):
        raise ModelError(f"{what}: '{text}' is not a finite number")
    return value


# --- the configuration -------------------------------------------------------------------------------

def load_config(path, root="."):
    """The configuration with its includes merged: {'corners': [...], 'spec': [...], 'bench': [...]}.
    Corners come from the included limits; rows from both files, the locked ones first."""
    def read(p):
        full = os.path.join(root, p)
        if not os.path.isfile(full):
            raise ModelError(f"{full}: no such configuration")
        with open(full, "rb") as fh:
            return tomllib.load(fh)

    top = read(path)
    parts = [read(top["include"])] if "include" in top else []
    parts.append(top)
    merged = {"corner": [], "spec": [], "bench": []}
    for part in parts:
        for key in merged:
            merged[key] += part.get(key, [])
    if not merged["corner"] or not merged["spec"]:
        raise ModelError(f"{path}: no corners or no rows")
    return merged


class Row:
    """One [[spec]] row: its figure, limits, corners, samples and parameters."""

    def __init__(self, spec, corner_names):
        for key in ("name", "figure", "about"):
            if key not in spec:
                raise ModelError(f"a row lacks '{key}': {spec}")
        self.name, self.figure, self.about = spec["name"], spec["figure"], spec["about"]
        self.bench = self.figure.split(".", 1)[0]
        self.min, self.max = spec.get("min"), spec.get("max")
        if self.min is None and self.max is None:
            raise ModelError(f"row {self.name} has no limit")
        self.unit = spec.get("unit", "")
        self.samples = int(spec.get("samples", 0))
        self.stretch = bool(spec.get("stretch", False))
        self.at = {k: float(v) for k, v in spec.get("at", {}).items()}
        # a sampled row with no corners named runs at the typical corner (`signoff help spec`)
        default = ["tt"] if self.samples else list(corner_names)
        self.corners = list(spec.get("corners", default))
        unknown = [c for c in self.corners if c not in corner_names]
        if unknown:
            raise ModelError(f"row {self.name}: unknown corners {unknown}")

    def limit_text(self):
        parts = []
        if self.min is not None:
            parts.append(f">= {self.min:g}")
        if self.max is not None:
            parts.append(f"<= {self.max:g}")
        return " and ".join(parts)

    def margin(self, value):
        """Distance inside the nearer limit (negative outside), in the row's unit."""
        sides = []
        if self.min is not None:
            sides.append(value - self.min)
        if self.max is not None:
            sides.append(self.max - value)
        return min(sides)

    def expected(self):
        """The (corner, sample) pairs a complete run holds for this row."""
        if self.samples:
            return [(c, k) for c in self.corners for k in range(1, self.samples + 1)]
        return [(c, None) for c in self.corners]


def rows(config):
    names = [c["name"] for c in config["corner"]]
    return [Row(spec, names) for spec in config["spec"]]


# --- values.csv --------------------------------------------------------------------------------------

def parse_where(where):
    """'tt', 'tt sample 7', 'tt temp=85 vdd=1.08 vddo=1.08' or 'tt code_c=0.0' into
    (corner, sample or None, {parameter: value})."""
    tokens = where.split()
    if not tokens:
        raise ModelError("values.csv: an empty 'where'")
    corner, sample, params = tokens[0], None, {}
    k = 1
    while k < len(tokens):
        if tokens[k] == "sample":
            if k + 1 >= len(tokens) or not tokens[k + 1].isdigit():
                raise ModelError(f"values.csv: '{where}' names no sample number")
            sample = int(tokens[k + 1])
            k += 2
        elif "=" in tokens[k]:
            key, value = tokens[k].split("=", 1)
            params[key] = number(value, f"values.csv: parameter {key} in '{where}'")
            k += 1
        else:
            raise ModelError(f"values.csv: '{where}' is not CORNER [sample N] [NAME=VALUE ...]")
    return corner, sample, params


class Value:
    def __init__(self, row, where, value, unit, netlist):
        self.row, self.where, self.value, self.unit, self.netlist = row, where, value, unit, netlist
        self.corner, self.sample, self.params = parse_where(where)


def read_values(run):
    """Every line of RUN/spec/values.csv as a Value; a garbled line raises ModelError."""
    path = os.path.join(run, "spec", "values.csv")
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file (is {run} a sign-off run folder?)")
    with open(path, newline="") as fh:
        lines = list(csv.reader(fh))
    if not lines or lines[0] != VALUES_HEADER:
        raise ModelError(f"{path}: the header is not {','.join(VALUES_HEADER)}")
    out = []
    for n, fields in enumerate(lines[1:], start=2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise ModelError(f"{path}, line {n}: {len(fields)} fields, not {len(VALUES_HEADER)}")
        row, where, value, unit, netlist = fields
        if not row:
            raise ModelError(f"{path}, line {n}: no row name")
        out.append(Value(row, where, number(value, f"{path}, line {n}, row {row}"), unit, netlist))
    if not out:
        raise ModelError(f"{path}: no values")
    return out


def row_values(row, values):
    """The values of one row at its own corners (and its own parameters, samples if it has them),
    as {(corner, sample): Value}. Lines of the row at other corners or parameters (signoff sim runs
    every row at every corner it is given) are left out. A pair given twice raises ModelError."""
    found = {}
    for v in values:
        if v.row != row.name or v.corner not in row.corners:
            continue
        if v.params != row.at or (v.sample is None) != (row.samples == 0):
            continue
        key = (v.corner, v.sample)
        if key in found:
            raise ModelError(f"values.csv: row {row.name} at '{v.where}' twice")
        if row.unit and v.unit != row.unit:
            raise ModelError(f"values.csv: row {row.name} at '{v.where}' in '{v.unit}', not '{row.unit}'")
        found[key] = v
    return found


def missing(row, found):
    """The (corner, sample) pairs a complete run holds for the row and this one does not."""
    return [key for key in row.expected() if key not in found]


def collect(rows_, values, partial=False, excused=None):
    """Each row's values at its own corners: ({row name: {(corner, sample): Value}}, absent rows,
    rows held in part as 'name (n of m)'). Unless partial, a row that is absent or held in part raises
    ModelError naming every such row.

    excused: {row name: {corner: reason}}, corners where the run rightly holds no figure of the row
    (the amplitude loop's rows at Rx 400 kOhm where the start state does not start). Such a corner is
    not counted as missing; a figure there contradicts the reason and raises ModelError. A corner
    missing without a reason is missing, as always."""
    excused = excused or {}
    found, absent, incomplete = {}, [], []
    for row in rows_:
        found[row.name] = row_values(row, values)
        waived = excused.get(row.name, {})
        unknown = [c for c in waived if c not in row.corners]
        if unknown:
            raise ModelError(f"row {row.name}: excused at {unknown}, which are not its corners")
        held = [key for key in found[row.name] if key[0] in waived]
        if held:
            c = held[0][0]
            raise ModelError(f"values.csv: row {row.name} holds a figure at {c}, where {waived[c]}")
        gone = [key for key in missing(row, found[row.name]) if key[0] not in waived]
        if not found[row.name] and gone:
            absent.append(row.name)
        elif gone:
            incomplete.append(f"{row.name} ({len(found[row.name])} of {len(found[row.name]) + len(gone)})")
    if (absent or incomplete) and not partial:
        raise ModelError("rows the run does not hold in full: " + ", ".join(absent + incomplete))
    return found, absent, incomplete


def worst(row, found):
    """The Value with the least margin to the row's limits."""
    if not found:
        raise ModelError(f"row {row.name}: no figure")
    return min(found.values(), key=lambda v: row.margin(v.value))


# --- logs and the model's records --------------------------------------------------------------------

def log_figures(path):
    """{name: value} of the 'name = number' lines of a run's log (the last one wins, as ngspice prints
    a figure once). Lines that only look like figures (a value that is not a number) raise."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such log")
    out = {}
    for line in open(path, errors="replace"):
        m = FIGURE_LINE.match(line)
        if m:
            out[m.group(1)] = number(m.group(2), f"{path}: {m.group(1)}")
    return out


def bench_figure(run, bench, where, name):
    """One figure a bench printed in its run at WHERE (a folder name under spec/BENCH): run.log of a
    deck, command.log of a command bench."""
    folder = os.path.join(run, "spec", bench, where)
    path = os.path.join(folder, "run.log")
    if not os.path.isfile(path) and os.path.isfile(os.path.join(folder, "command.log")):
        path = os.path.join(folder, "command.log")
    found = log_figures(path)
    if name not in found:
        raise ModelError(f"{path}: no figure {name}")
    return found[name]


def model_record(run, corner):
    """The model bench's record of one corner (model/bench.py writes it), with its files' paths."""
    folder = os.path.join(run, "spec", "model", corner)
    path = os.path.join(folder, f"model_{corner}.json")
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no model record for corner {corner}")
    try:
        record = json.load(open(path))
    except json.JSONDecodeError as err:
        raise ModelError(f"{path}: not JSON ({err})") from err
    for key in ("corner", "zt_fit", "noise_fit", "zin_ohm", "zout_ohm", "z12_ohm", "figures"):
        if key not in record:
            raise ModelError(f"{path}: no '{key}'")
    if record["corner"] != corner:
        raise ModelError(f"{path}: the record is of corner {record['corner']}")
    for key in ("N", "D", "w_n_rad_s"):
        if key not in record["zt_fit"]:
            raise ModelError(f"{path}: the Z_T fit has no '{key}'")
    record["folder"] = folder
    return record


# --- what the run says of itself -----------------------------------------------------------------------

def report(run):
    """report.json of a signoff run, or None for a signoff sim folder (which writes none)."""
    path = os.path.join(run, "report.json")
    if not os.path.isfile(path):
        return None
    try:
        return json.load(open(path))
    except json.JSONDecodeError as err:
        raise ModelError(f"{path}: not JSON ({err})") from err


def table_status(run, rows_):
    """{row name: status} from RUN/spec/table.md, as the run judged each row. The table names rows by
    their 'about' text, in the configuration's order, and leaves out rows it did not run (a sampled
    row in a run with no samples); each line is matched to the next row of that order whose text it
    is (two rows may share a text, which the order tells apart). A line matched to no row raises."""
    path = os.path.join(run, "spec", "table.md")
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no such file")
    lines = [l for l in open(path).read().splitlines() if l.startswith("|")]
    if len(lines) < 2 or "Status" not in lines[0]:
        raise ModelError(f"{path}: not the run's table of rows")
    split = lambda l: [c.strip() for c in re.split(r"(?<!\\)\|", l)[1:-1]]
    header = split(lines[0])
    out, k = {}, 0
    for cells in map(split, lines[2:]):
        if len(cells) != len(header):
            raise ModelError(f"{path}: a line of {len(cells)} cells under {len(header)} columns")
        cell = dict(zip(header, cells))
        about = cell["Row"].replace("\\|", "|")
        while k < len(rows_) and rows_[k].about != about:
            k += 1
        if k == len(rows_):
            raise ModelError(f"{path}: the line '{about}' matches no row of the configuration in order")
        out[rows_[k].name] = cell["Status"]
        k += 1
    return out


def netlist_views(run):
    """{cell: 'extracted' or 'schematic'} from the netlists the run simulated (RUN/netlists)."""
    folder = os.path.join(run, "netlists")
    if not os.path.isdir(folder):
        raise ModelError(f"{folder}: no such folder")
    views = {}
    for name in sorted(os.listdir(folder)):
        if name.endswith(".schematic.spice"):
            views[name[:-len(".schematic.spice")]] = "schematic"
        elif name.endswith(".spice"):
            views[name[:-len(".spice")]] = "extracted"
    if not views:
        raise ModelError(f"{folder}: no netlists")
    return views


def pending(path):
    """The pending list as [(key, reason)], comments and blank lines left out."""
    if not os.path.isfile(path):
        raise ModelError(f"{path}: no pending list")
    out = []
    for line in open(path):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise ModelError(f"{path}: '{line.strip()}' has no reason")
        out.append((parts[0], parts[1].strip()))
    return out
