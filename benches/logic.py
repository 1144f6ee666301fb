#!/usr/bin/env python3
"""logic: the self-checking bench of the trim decoder and mode drive (tia_ctrl), in Icarus.

A command bench of the sign-off with no corners. It compiles benches/logic/tb_tia_ctrl.sv with the
reference model benches/logic/tia_ctrl_ref.sv twice: on the RTL (rtl/tia_ctrl.sv), and on the gate
netlist named on the command line (the one the analog benches' SPICE subcircuit is converted from)
with the kit's sg13g2 cell models. Each run holds a reset test (every input driven at time zero,
unknown output bits counted after a settle time) and all 1024 combinations of TC, TF, TEST and ALCEN
against the reference (one failure for each output vector CTH, FTH, NRM, NRMB, TST, TSTB, HOLD that
differs in a combination); it ends in one summary line, which this script parses.

Figures: failures_rtl, failures_gates and failures, their sum (locked row logic_bench: 0);
unknowns_rtl, unknowns_gates and unknowns, their sum (locked row logic_unknowns: 0);
combinations_rtl and combinations_gates (1024 each) and cells_gates, the netlist's cell count.
The run fails (non-zero exit, no figures) when a tool is missing, a compilation or simulation
fails, the summary is missing, repeated or unparsed, fewer than 1024 combinations were checked, the
reference model disagrees with its own count-of-ones check, or the netlist holds no kit cells.
Logs: <view>.compile.log and <view>.sim.log in $SIGNOFF_DIR (build/logic/bench when run by hand).

    python3 benches/logic.py build/logic/tia_ctrl.v
"""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCH = os.path.join(ROOT, "benches", "logic")
SOURCES = [os.path.join(BENCH, "tb_tia_ctrl.sv"), os.path.join(BENCH, "tia_ctrl_ref.sv")]
RTL = os.path.join(ROOT, "rtl", "tia_ctrl.sv")
COMBINATIONS = 1024
SUMMARY = re.compile(r"^LOGIC_SUMMARY view=(\w+) combinations=(\d+) failures=(\d+) "
                     r"unknowns=(\d+) reference_errors=(\d+)$")


def fail(message):
    print(f"logic: {message}", file=sys.stderr)
    sys.exit(1)


def cell_models():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        fail("PDK_ROOT is not set: the kit's cell models cannot be found")
    folder = os.path.join(pdk, "ihp-sg13g2", "libs.ref", "sg13g2_stdcell", "verilog")
    files = [os.path.join(folder, "sg13g2_stdcell.v"), os.path.join(folder, "sg13g2_udp.v")]
    for f in files:
        if not os.path.isfile(f):
            fail(f"the kit's cell model {f} is missing")
    return files


def netlist_defines(path):
    """The defines that fit the gate netlist's ports, and its number of kit cells."""
    if not os.path.isfile(path) or os.path.getsize(path) == 0:
        fail(f"the gate netlist {path} is missing or empty (make netlists)")
    text = open(path).read()
    if not re.search(r"^\s*module\s+tia_ctrl\b", text, re.M):
        fail(f"{path} holds no module tia_ctrl")
    if re.search(r"^\s*input\s+TC_0_\s*;", text, re.M):
        defines = ["-DGATES", "-DSCALAR_PORTS"]    # Yosys' splitnets -ports: TC_0_ ... TSTB
    elif re.search(r"^\s*input\s*\[3:0\]\s*TC\s*;", text, re.M):
        defines = ["-DGATES"]                      # vector ports, as in the RTL
    else:
        fail(f"the ports of {path} are neither split (TC_0_) nor vectors (TC[3:0])")
    cells = len(re.findall(r"^\s*sg13g2_\w+\s+\S+\s*\(", text, re.M))
    if cells == 0:
        fail(f"{path} instantiates no sg13g2 cell: it is not the gate netlist")
    return defines, cells


def run(cmd, log):
    try:
        p = subprocess.run(cmd, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    except FileNotFoundError:
        fail(f"{cmd[0]} is not on PATH")
    with open(log, "w") as f:
        f.write(" ".join(cmd) + "\n" + p.stdout)
    return p.returncode, p.stdout


def view(name, sources, defines, work):
    """Compile and run the bench on one view; its (combinations, failures, unknowns)."""
    image = os.path.join(work, f"{name}.vvp")
    rc, out = run(["iverilog", "-g2012", "-o", image, *defines, *sources],
                  os.path.join(work, f"{name}.compile.log"))
    if rc != 0:
        print(out, file=sys.stderr)
        fail(f"{name}: iverilog exited with {rc}")
    rc, out = run(["vvp", "-n", image], os.path.join(work, f"{name}.sim.log"))
    for line in out.splitlines():
        if line.startswith(("MISMATCH", "UNKNOWN", "REFERENCE", "WATCHDOG")):
            print(line, file=sys.stderr)
    if rc != 0:
        fail(f"{name}: vvp exited with {rc}")
    found = [SUMMARY.match(line) for line in out.splitlines() if line.startswith("LOGIC_SUMMARY")]
    if len(found) != 1 or found[0] is None:
        fail(f"{name}: expected one parsed LOGIC_SUMMARY line, found {len(found)} "
             f"({sum(m is None for m in found)} unparsed)")
    m = found[0]
    seen, combinations, failures, unknowns, ref_errors = m.group(1), *map(int, m.groups()[1:])
    if seen != name:
        fail(f"{name}: the summary names view {seen}")
    if ref_errors:
        fail(f"{name}: the reference model failed its own check {ref_errors} times")
    if combinations != COMBINATIONS:
        fail(f"{name}: {combinations} combinations checked, not {COMBINATIONS}")
    return combinations, failures, unknowns


def main():
    if len(sys.argv) != 2:
        fail("usage: python3 benches/logic.py GATE_NETLIST")
    netlist = os.path.abspath(sys.argv[1])
    work = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "logic", "bench")
    os.makedirs(work, exist_ok=True)

    defines, cells = netlist_defines(netlist)
    rtl = view("rtl", SOURCES + [RTL], [], work)
    gates = view("gates", SOURCES + [netlist] + cell_models(), defines, work)

    print(f"combinations_rtl = {rtl[0]}")
    print(f"combinations_gates = {gates[0]}")
    print(f"cells_gates = {cells}")
    print(f"failures_rtl = {rtl[1]}")
    print(f"failures_gates = {gates[1]}")
    print(f"unknowns_rtl = {rtl[2]}")
    print(f"unknowns_gates = {gates[2]}")
    print(f"failures = {rtl[1] + gates[1]}")
    print(f"unknowns = {rtl[2] + gates[2]}")


if __name__ == "__main__":
    main()
