#!/usr/bin/env python3
"""flow: the routed tia_ctrl from the kit's stock OpenROAD flow (ORFS, ihp-sg13g2), judged.

A command bench of the sign-off, with no corners: the flow runs once and the final STA below
loads its slow and its fast Liberty one at a time. It builds nothing. `make flow` (a prerequisite
of `make netlists`, and so of `make test`) runs ORFS into build/flow and writes
build/flow/inputs.sha256; this bench fails when that stamp is missing or no longer matches the
flow's inputs (the results would be stale), and on any missing report, unread line or crash.

Figures:
  drc_violations        the detailed router's violation count after its last iteration (the route
                        log's last 'Number of violations' before 'Complete detail routing', and the
                        entries of 5_route_drc.rpt, which must agree)
  klayout_drc_local     the kit's minimal KLayout deck (ORFS `make drc`) on 6_final.gds, rules that a
                        block can break on its own
  klayout_drc_density   the same deck's chip-level density and coverage rules, which the chip's
                        fill meets, not a 60 um block (printed, no row)
  slack_slow_ns, slack_fast_ns   the worst of setup and hold slack at each corner, in OpenSTA on
                        6_final.v with the flow's extracted 6_final.spef and the project's SDC
                        (virtual clock, 5 % derate); setup_*_ns, hold_*_ns and drv_* (slew,
                        capacitance and fanout violations) beside them
  cells                 instances of the routed netlist, fill excluded
Logs of the two STA runs: sta_slow.log and sta_fast.log in $SIGNOFF_DIR.
"""
import hashlib
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

FLOW = "build/flow"
BASE = "ihp-sg13g2/tia_ctrl/base"
RESULTS = f"{FLOW}/results/{BASE}"
REPORTS = f"{FLOW}/reports/{BASE}"
LOGS = f"{FLOW}/logs/{BASE}"
SDC = "flow/orfs/constraint.sdc"
STA = "flow/orfs/sta.tcl"
# The flow's inputs, as `make flow` lists them in its stamp (Makefile, FLOW_INPUTS).
INPUTS = ["rtl/tia_ctrl.sv", "flow/orfs/config.mk", SDC,
          "flow/orfs/make_tracks.tcl", "flow/orfs/fastroute.tcl"]
LIBS = {"slow": "sg13g2_stdcell_slow_1p08V_125C.lib", "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib"}


def fail(msg):
    print(f"flow bench: {msg}", file=sys.stderr)
    sys.exit(1)


def read(path):
    if not os.path.isfile(path):
        fail(f"missing {path} (run `make flow`)")
    return open(path).read()


def check_stamp():
    stamp = {}
    for line in read(f"{FLOW}/inputs.sha256").splitlines():
        m = re.fullmatch(r"([0-9a-f]{64})  (\S+)", line)
        if not m:
            fail(f"unread line in {FLOW}/inputs.sha256: {line!r}")
        stamp[m.group(2)] = m.group(1)
    if sorted(stamp) != sorted(INPUTS):
        fail(f"{FLOW}/inputs.sha256 lists {sorted(stamp)}, the flow's inputs are {sorted(INPUTS)}")
    for path in INPUTS:
        if hashlib.sha256(open(path, "rb").read()).hexdigest() != stamp[path]:
            fail(f"{path} changed since the flow ran: its results are stale (run `make flow`)")


def router_drc():
    log = read(f"{LOGS}/5_2_route.log")
    done = log.find("Complete detail routing")
    if done < 0:
        fail(f"{LOGS}/5_2_route.log: the detailed router did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", log[:done])
    if not counts:
        fail(f"{LOGS}/5_2_route.log: no violation count before the router's end")
    final = int(counts[-1])
    rpt = read(f"{REPORTS}/5_route_drc.rpt")
    entries = len(re.findall(r"^violation type:", rpt, flags=re.M))
    if entries != final or (rpt.strip() and not entries):
        fail(f"5_route_drc.rpt holds {entries} violations, the route log {final}")
    return final


def klayout_drc():
    path = f"{REPORTS}/6_drc.lyrdb"
    try:
        root = ET.fromstring(read(path))
    except ET.ParseError as e:
        fail(f"{path}: {e}")
    desc = {}
    cats = root.find("categories")
    if cats is None:
        fail(f"{path}: no rule categories (the deck did not run)")
    for cat in cats.iter("category"):
        name, text = cat.findtext("name"), cat.findtext("description") or ""
        if name is None:
            fail(f"{path}: a category without a name")
        desc[name.strip("'")] = text
    if not desc:
        fail(f"{path}: no rule categories (the deck did not run)")
    local = density = 0
    items = root.find("items")
    if items is None:
        fail(f"{path}: no item list")
    for item in items.iter("item"):
        cat = (item.findtext("category") or "").strip("'")
        if cat not in desc:
            fail(f"{path}: an item of unknown category {cat!r}")
        # Global density and the 800 x 800 um coverage windows are chip-level rules.
        if re.search(r"\bdensity\b|coverage ratio", desc[cat], flags=re.I):
            density += 1
        else:
            local += 1
            print(f"klayout violation: {cat}: {desc[cat]}", file=sys.stderr)
    count = read(f"{REPORTS}/6_drc_count.rpt").strip()
    if not count.isdigit() or int(count) != local + density:
        fail(f"6_drc_count.rpt says {count!r}, the database holds {local + density} items")
    return local, density


def sta(corner, pdk, folder):
    lib = f"{pdk}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/{LIBS[corner]}"
    for path in (lib, f"{RESULTS}/6_final.v", f"{RESULTS}/6_final.spef", SDC, STA):
        if not os.path.isfile(path):
            fail(f"missing {path}")
    env = dict(os.environ, TIA_CORNER=corner, TIA_LIB=lib, TIA_NETLIST=f"{RESULTS}/6_final.v",
               TIA_SPEF=f"{RESULTS}/6_final.spef", TIA_SDC=SDC)
    try:
        run = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", STA], env=env,
                             capture_output=True, text=True, timeout=300)
    except (OSError, subprocess.TimeoutExpired) as e:
        fail(f"OpenSTA at {corner}: {e}")
    out = run.stdout + run.stderr
    with open(os.path.join(folder, f"sta_{corner}.log"), "w") as f:
        f.write(out)
    if run.returncode != 0 or "STA done" not in out:
        fail(f"OpenSTA at {corner} failed (exit {run.returncode}); see sta_{corner}.log")
    if re.search(r"^(Error|Warning)\b", out, flags=re.M):
        fail(f"OpenSTA at {corner} printed an error or warning; see sta_{corner}.log")
    setup_block = re.search(r"STA check_setup begin\n(.*?)STA check_setup end", out, flags=re.S)
    if not setup_block or setup_block.group(1).strip():
        fail(f"OpenSTA's check_setup at {corner} found problems; see sta_{corner}.log")
    ann = re.search(r"STA annotation begin\n(.*?)STA annotation end", out, flags=re.S)
    if not ann or not re.search(r"Found 0 unannotated drivers", ann.group(1)) \
            or not re.search(r"Found 0 partially unannotated drivers", ann.group(1)):
        fail(f"routed parasitics missing on some drivers at {corner}; see sta_{corner}.log")
    vals = {}
    for key in ("worst_setup_ns", "worst_hold_ns", "drv", "endpoints"):
        m = re.search(rf"^STA {key} (-?\d+(?:\.\d+)?)$", out, flags=re.M)
        if not m:
            fail(f"OpenSTA at {corner} printed no {key}; see sta_{corner}.log")
        vals[key] = float(m.group(1))
    ends = re.findall(r"^STA endpoint (\S+) setup (-?[\d.]+) hold (-?[\d.]+)$", out, flags=re.M)
    ports = sum(len(p) for p in ([f"CTH{i}" for i in range(15)], [f"FTH{i}" for i in range(15)],
                                 ["NRM", "NRMB", "TST", "TSTB", "HOLD"]))
    if len(ends) != vals["endpoints"] or len(ends) != ports:
        fail(f"OpenSTA at {corner} timed {len(ends)} outputs, the block has {ports}")
    return vals


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set")
    check_stamp()
    drc = router_drc()
    local, density = klayout_drc()
    netlist = read(f"{RESULTS}/6_final.v")
    cells = len(re.findall(r"^\s*sg13g2_\w+\s+\S+\s*\(", netlist, flags=re.M))
    if cells == 0:
        fail(f"no cells in {RESULTS}/6_final.v")
    print(f"drc_violations = {drc}")
    print(f"klayout_drc_local = {local}")
    print(f"klayout_drc_density = {density}")
    print(f"cells = {cells}")
    for corner in ("slow", "fast"):
        v = sta(corner, pdk, folder)
        print(f"setup_{corner}_ns = {v['worst_setup_ns']:.4f}")
        print(f"hold_{corner}_ns = {v['worst_hold_ns']:.4f}")
        print(f"slack_{corner}_ns = {min(v['worst_setup_ns'], v['worst_hold_ns']):.4f}")
        print(f"drv_{corner} = {int(v['drv'])}")


if __name__ == "__main__":
    main()
