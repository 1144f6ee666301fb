#!/usr/bin/env python3
"""Gate-level Verilog to a SPICE subcircuit of kit cells.

Writes a generated file: do not edit its output, rebuild it (`make netlists`).

    python3 flow/vlog2spice.py NETLIST.v CELLS.spice OUT.spice [--ports HEADER.sv]

NETLIST.v is a flat structural netlist: Yosys's write_verilog -noattr (scalar ports split by
splitnets -format __, e.g. TC_3_) or OpenROAD's write_verilog after place and route (bus ports,
e.g. TC[3], and nets such as net12 or _07_). Each instance becomes an X line whose nodes follow
the cell's own .subckt port list in CELLS.spice (the kit's netlist, e.g.
`.subckt sg13g2_inv_1 Y A VDD VSS`), with the cell's VDD and VSS pins on the subcircuit's VDD
and VSS. A cell with supply pins only (fill, decap, tap) is kept as written, on VDD and VSS.
Bus bits become scalar names (TC[3] and TC_3_ both become TC3).

The subcircuit's ports are the module's, bus bits MSB first, then VDD VSS. Their order is the
module header's in NETLIST.v, or, with --ports, the header of HEADER.sv (the RTL): OpenROAD
writes its ports in an order of its own, and the analog top instantiates the RTL's order. With
--ports, the netlist's ports must be the header's, bit for bit.

Anything the parser does not recognise (a statement other than a declaration or a cell
instance, an assign, an open or constant pin, a cell or pin the kit lacks, two nets on one name)
stops the run with an error. Standard library only.
"""
import re
import sys

SUPPLIES = {"VDD": "VDD", "VSS": "VSS"}


def kit_ports(path):
    """Map cell name -> ordered port list, from the kit's .subckt lines (with + continuations)."""
    cells, cur = {}, None
    with open(path) as f:
        for raw in f:
            line = raw.strip()
            if cur is not None and line.startswith("+"):
                cells[cur].extend(line[1:].split())
                continue
            cur = None
            if line.lower().startswith(".subckt"):
                tok = line.split()
                cur = tok[1]
                cells[cur] = [t for t in tok[2:] if "=" not in t]
    return cells


def scalar(name):
    """TC_3_ and TC[3] -> TC3; _07_ -> n07; escaped names lose their '\\'."""
    name = name.lstrip("\\").strip()
    m = re.fullmatch(r"([A-Za-z]\w*?)_(\d+)_", name) or re.fullmatch(r"([A-Za-z]\w*)\[(\d+)\]", name)
    if m:
        return m.group(1) + m.group(2)
    m = re.fullmatch(r"_(\d+)_", name)
    if m:
        return "n" + m.group(1)
    if not re.fullmatch(r"[A-Za-z_]\w*", name):
        sys.exit(f"vlog2spice: net name {name!r} has no SPICE form")
    return name


def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def expand(name, rng):
    """A declared port to its bit names, MSB first as declared: ('TC', '[3:0]') -> TC[3]..TC[0]."""
    if not rng:
        return [name]
    m = re.fullmatch(r"\[\s*(\d+)\s*:\s*(\d+)\s*\]", rng)
    if not m:
        sys.exit(f"vlog2spice: range {rng!r} of port {name} not understood")
    hi, lo = int(m.group(1)), int(m.group(2))
    step = -1 if hi >= lo else 1
    return [f"{name}[{i}]" for i in range(hi, lo + step, step)]


DECL = re.compile(r"^(input|output|inout)\s+(?:(?:wire|logic|reg|signed)\s+)*(\[[^\]]*\])?\s*(.*)$", re.S)


def header_ports(path):
    """Port bits of the one module in a Verilog or SystemVerilog file, in header order.

    ANSI headers (`input logic [3:0] TC, ...`) and non-ANSI ones (`module m(a, b); input a;`)
    are both read; buses are expanded MSB first as declared. Returns (module, [bit names])."""
    text = strip_comments(open(path).read())
    mods = re.findall(r"\bmodule\s+(\w+)\s*(?:#\s*\(.*?\)\s*)?\((.*?)\)\s*;(.*?)\bendmodule", text, flags=re.S)
    if len(mods) != 1:
        sys.exit(f"vlog2spice: expected one module in {path}, found {len(mods)}")
    top, portlist, body = mods[0]
    items = [p.strip() for p in portlist.split(",") if p.strip()]
    bits, direction, rng = [], None, None
    if items and DECL.match(items[0]):          # ANSI header
        for item in items:
            m = DECL.match(item)
            if m:
                direction, rng, name = m.group(1), m.group(2), m.group(3).strip()
            elif direction is None:
                sys.exit(f"vlog2spice: port {item!r} of {path} not understood")
            else:
                name = item
            if not re.fullmatch(r"\w+", name):
                sys.exit(f"vlog2spice: port {item!r} of {path} not understood")
            bits += expand(name, rng)
        return top, bits
    # Non-ANSI: names in the header, widths in the body's declarations.
    widths = {}
    for stmt in body.split(";"):
        m = DECL.match(stmt.strip())
        if m:
            for name in (n.strip() for n in m.group(3).split(",")):
                widths[name] = m.group(2)
    for name in items:
        if not re.fullmatch(r"\\?\S+", name) or name not in widths:
            sys.exit(f"vlog2spice: port {name!r} of {path} has no declaration")
        bits += expand(name, widths[name])
    return top, bits


def parse(path):
    """The module's name, port bits (header order), and instances (cell, name, {pin: net})."""
    top, ports = header_ports(path)
    text = strip_comments(open(path).read())
    body = re.search(r"\bmodule\s+\w+\s*\(.*?\)\s*;(.*?)\bendmodule", text, flags=re.S).group(1)
    insts = []
    # Every statement is a declaration or an instance; anything else stops the run.
    for stmt in (s.strip() for s in re.split(r";", body)):
        if not stmt:
            continue
        if re.match(r"(input|output|inout|wire|supply0|supply1)\b", stmt):
            continue
        if re.match(r"assign\b", stmt):
            sys.exit("vlog2spice: netlist holds an assign (a bare wire); buffer it in synthesis")
        m = re.fullmatch(r"(\w+)\s+(\\\S+|\w+)\s*\((.*)\)", stmt, flags=re.S)
        if not m:
            sys.exit(f"vlog2spice: statement not understood: {stmt[:80]!r}")
        cell, inst, conns = m.groups()
        conns = conns.strip()
        pins = dict(re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", conns))
        rest = re.sub(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", "", conns).replace(",", "").strip()
        if rest:
            sys.exit(f"vlog2spice: {inst}: connections not understood: {rest[:80]!r}")
        insts.append((cell, inst, pins))
    return top, ports, insts


def main():
    args = sys.argv[1:]
    order_from = None
    if "--ports" in args:
        i = args.index("--ports")
        if i + 1 >= len(args):
            sys.exit(__doc__)
        order_from = args[i + 1]
        del args[i:i + 2]
    if len(args) != 3:
        sys.exit(__doc__)
    vpath, kpath, opath = args
    cells = kit_ports(kpath)
    top, ports, insts = parse(vpath)

    if order_from:
        ref_top, ref_ports = header_ports(order_from)
        if ref_top != top:
            sys.exit(f"vlog2spice: {order_from} holds module {ref_top}, {vpath} holds {top}")
        mine = {scalar(p) for p in ports}
        theirs = [scalar(p) for p in ref_ports]
        if mine != set(theirs) or len(mine) != len(ports):
            sys.exit(f"vlog2spice: ports of {vpath} differ from {order_from}: "
                     f"only in the netlist {sorted(mine - set(theirs))}, "
                     f"only in the header {sorted(set(theirs) - mine)}")
        sub_ports = theirs
    else:
        # Yosys's split bits (TC_0_ .. TC_3_) are grouped under their base name, MSB first.
        groups, order = {}, []
        for p in ports:
            m = re.fullmatch(r"([A-Za-z]\w*?)_(\d+)_", p) or re.fullmatch(r"([A-Za-z]\w*)\[(\d+)\]", p)
            base, idx = (m.group(1), int(m.group(2))) if m else (p, None)
            if base not in groups:
                groups[base] = []
                order.append(base)
            groups[base].append((idx, p))
        sub_ports = []
        for base in order:
            bits = sorted(groups[base], key=lambda t: -1 if t[0] is None else t[0], reverse=True)
            sub_ports += [scalar(p) for _, p in bits]
    sub_ports += ["VDD", "VSS"]

    # Two different Verilog nets must not meet under one SPICE name.
    spice_of = {}
    for _, _, pins in insts:
        for net in pins.values():
            if net and not net.startswith(("1'b", "1'h")):
                s = scalar(net)
                if spice_of.setdefault(s, net) != net:
                    sys.exit(f"vlog2spice: nets {spice_of[s]!r} and {net!r} both become {s}")

    supply_only = sum(1 for cell, _, _ in insts if cell in cells and set(cells[cell]) <= set(SUPPLIES))
    out = [f"* {top}: generated by flow/vlog2spice.py from {vpath}; do not edit, rebuild.",
           f"* Cells: IHP sg13g2 standard cells, port order from {kpath.split('/')[-1]}.",
           f"* Subcircuit port order from {order_from or vpath}.",
           f"* {len(insts)} instances, {supply_only} of them with supply pins only (fill, decap).",
           ""]
    line = f".subckt {top}"
    for p in sub_ports:
        if len(line) + len(p) + 1 > 100:
            out.append(line)
            line = "+"
        line += " " + p
    out.append(line)
    names = set()
    for cell, inst, pins in insts:
        if cell not in cells:
            sys.exit(f"vlog2spice: cell {cell} not in {kpath}")
        nodes = []
        for pin in cells[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                net = pins[pin]
                if not net or net.startswith(("1'b", "1'h")):
                    sys.exit(f"vlog2spice: {inst}.{pin} is open or constant ({net!r})")
                nodes.append(scalar(net))
            else:
                sys.exit(f"vlog2spice: {inst} ({cell}) leaves pin {pin} unconnected")
        extra = set(pins) - set(cells[cell])
        if extra:
            sys.exit(f"vlog2spice: {inst} ({cell}) has pins {sorted(extra)} the kit cell lacks")
        name = "X" + (scalar(inst).lstrip("n") if re.fullmatch(r"_\d+_", inst) else scalar(inst))
        if name in names:
            sys.exit(f"vlog2spice: two instances become {name}")
        names.add(name)
        out.append(f"{name} " + " ".join(nodes) + f" {cell}")
    out.append(f".ends {top}")
    with open(opath, "w") as f:
        f.write("\n".join(out) + "\n")


if __name__ == "__main__":
    main()
