#!/usr/bin/env python3
"""noise: input-referred noise current of tia_top at 149.3 MHz, mid code, normal mode (locked row noise).

A command bench of the sign-off, run once a corner through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. KLU
breaks .noise, and on Sparse 1.3 the operating point of the whole IP (the extracted core and the routed
logic) can fail every method and fall back to a transient one (seen at ss_cold_highrc, where it ran
past the sign-off's time-out; design notes, Benches). So, as the model bench does, two decks:

  op     (KLU) the operating point, every node written out
  noise  (Sparse) the same circuit with .nodeset at that operating point, then .noise on V(ELOUT)
         over the input current source at 149.2, 149.3 and 149.4 MHz (a one-point sweep gives
         ngspice nothing to index); the middle point is 149.3 MHz exactly

Figures: in_pa (pA/rtHz, the input-referred current at 149.3 MHz), out_nv (nV/rtHz at ELOUT), and
vdda_v, vddo_v (the supplies as the run sets them). A failed run, or an output that is not read, exits
non-zero (benches/netlist.py: run_ngspice).
"""
import os
import re
import sys

import netlist

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from model import spice  # noqa: E402  (the model's strict readers and .nodeset writer)

SOURCE = "iin 0 ELIN dc 0 ac 1"


def main():
    folder = os.environ["SIGNOFF_DIR"]
    header = os.environ["SIGNOFF_HEADER"]
    root = os.getcwd()
    _, found, cells_file = netlist.cells(folder, "noise")
    op_file = os.path.join(folder, "op_nodes.txt")

    op_control = f"""op
print all > {op_file}
let vdda_v = v(vdda_b)
let vddo_v = v(vddo_b)
print vdda_v
print vddo_v"""
    log = netlist.run_ngspice(folder, "op", netlist.top_deck(root, header, cells_file, found, op_control,
                                                             lines=SOURCE))
    nodes = spice.operating_point(op_file)

    noise_control = """noise v(ELOUT) iin lin 3 149.2e6 149.4e6
setplot noise1
let in_pa = inoise_spectrum[1]*1e12
let out_nv = onoise_spectrum[1]*1e9
print in_pa
print out_nv"""
    lines = SOURCE + "\n* the op deck's operating point, so that Sparse starts at it\n" + spice.nodesets(nodes)
    log += netlist.run_ngspice(folder, "noise", netlist.top_deck(root, header, cells_file, found, noise_control,
                                                                 lines=lines, klu=False))
    figures = {}
    for name in ("vdda_v", "vddo_v", "in_pa", "out_nv"):
        match = re.findall(rf"(?m)^{name} = (\S+)\s*$", log)
        if len(match) != 1:
            raise SystemExit(f"noise: {name} printed {len(match)} times in the decks' output")
        figures[name] = float(match[0])
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main()
