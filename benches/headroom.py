#!/usr/bin/env python3
"""headroom: the least Vds - Vdsat of the signal-path devices of tia_top, in normal mode (review R5).

A command bench of the sign-off. At trim codes 0000/0000, 1000/1000 and 1111/1111 (the master
current at 0.64, 1.00 and 1.315 of nominal) it solves one operating point each and reads every
signal-path device's |Vds| - |Vdsat| (PSP's vds and vdss). The codes are set by alter on the
fixture's code sources, so ngspice reads the netlist once; the supplies are the sources' values. The devices are found in the cells'
netlist ($SIGNOFF_NETLIST) by the nets their drain and gate sit on, so that the same search serves
the schematics and an extracted core, whose devices are renumbered. Signal-path devices: the
pre-amp's M1, M2, M3, M4, its cascode MC, M5 and M6; the Cherry-Hooper's MG1, MP1, MG2 and MP2; the
buffer's M1 and its load MP1. The log (deck.log in the run's folder) lists each device's margin at
each code. Figures: least_c0_mv, least_c8_mv, least_c15_mv, the least margin at each code, and
vds_margin_mv, the least of the three (project row headroom: at least 50 mV); vdda_v and vddo_v.
"""
import os
import re
import sys

import netlist

# (label, leaf, model, drain net, gate net)
DEVICES = [
    ("pre-amp M1", "tia_preamp", "sg13_lv_pmos", "AIN", "PBF"),
    ("pre-amp M2", "tia_preamp", "sg13_lv_pmos", "G", "VB2"),
    ("pre-amp M3", "tia_preamp", "sg13_lv_nmos", "AIN", "G"),
    ("pre-amp M4", "tia_preamp", "sg13_lv_nmos", "D4", "G"),
    ("pre-amp MC", "tia_preamp", "sg13_lv_nmos", "V1", "VCAS"),
    ("pre-amp M5", "tia_preamp", "sg13_lv_nmos", "G", "NBF"),
    ("pre-amp M6", "tia_preamp", "sg13_lv_pmos", "D4", "P6F"),
    ("Cherry-Hooper MG1", "tia_ch", "sg13_lv_nmos", "X", "A"),
    ("Cherry-Hooper MP1", "tia_ch", "sg13_lv_pmos", "X", "PB1"),
    ("Cherry-Hooper MG2", "tia_ch", "sg13_lv_nmos", "V2", "X"),
    ("Cherry-Hooper MP2", "tia_ch", "sg13_lv_pmos", "V2", "PB2"),
    ("buffer M1", "tia_buf", "sg13_lv_nmos", "AOUT", "G"),
    ("buffer MP1", "tia_buf", "sg13_lv_pmos", "AOUT", "VP"),
]
CODES = (0, 8, 15)


# the fixture's code sources, and the bit of the code that each one drives
CODE_SOURCES = [(f"vt{kind}{bit}", bit) for kind in "cf" for bit in (3, 2, 1, 0)]


def control(found):
    # the supplies as this run sets them: the sources' values (a crossing may set VDDA and VDDO apart)
    lines = ["let vdda_v = @vsa[dc]", "let vddo_v = @vso[dc]", "print vdda_v", "print vddo_v",
             "set code_hi = $&vddo_v"]
    for code in CODES:
        # the code's levels set on the fixture's sources (logic levels on VDDO, as the fixture sets
        # them from code_c and code_f), so that the netlist is read once
        for source, bit in CODE_SOURCES:
            level = "$code_hi" if (code >> bit) & 1 else "0"
            lines.append(f"alter {source} dc = {level}")
        lines += ["op", "let worst = 10"]
        for label, leaf, model, drain, gate in DEVICES:
            names, path = netlist.devices(found, leaf, model, drain, gate)
            for name in names:
                device = f"@n.{path}.{name}.n{model}"
                lines += [f"let m = abs({device}[vds]) - abs({device}[vdss])",
                          f"echo margin code {code} {label} ({name}): $&m V",
                          "if m < worst", "  let worst = m", "end"]
        lines += [f"let least_c{code}_mv = worst*1000", f"set least_c{code} = $&least_c{code}_mv"]
    # values carried across the analyses' plots as control variables
    lines += [f"let least_c{code}_mv = $least_c{code}" for code in CODES]
    lines += [f"print least_c{code}_mv" for code in CODES]
    return "\n".join(lines)


def main():
    root = os.getcwd()
    folder = os.environ["SIGNOFF_DIR"]
    _, found, cells_file = netlist.cells(folder, "headroom")
    log = netlist.run_ngspice(folder, "deck", netlist.top_deck(root, os.environ["SIGNOFF_HEADER"], cells_file,
                                                              found, control(found)))
    values = {}
    for name in ["vdda_v", "vddo_v"] + [f"least_c{code}_mv" for code in CODES]:
        found_value = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if not found_value:
            sys.exit(f"headroom: ngspice printed no {name}; see {folder}/deck.log")
        values[name] = float(found_value[-1])
        print(f"{name} = {values[name]:.6g}")
    print(f"vds_margin_mv = {min(values[f'least_c{code}_mv'] for code in CODES):.6g}")


if __name__ == "__main__":
    main()
