"""Reading the cells' netlist that the sign-off hands a command bench ($SIGNOFF_NETLIST), and the
whole-IP deck that such a bench simulates. Shared by the command benches (loops, headroom, noise,
oscillate, and the model's model and alc benches).

A leaf's devices are found by what they connect, never by their names, so that the same search
serves the schematic netlists and an extracted core: there the leaves tia_preamp and tia_ch are
flattened into tia_core (instances xpa and xch), with their nets named xpa_n and xch_n, and the
devices renumbered.
"""
import os
import re
import resource
import subprocess

# Where each leaf sits in the bench (the fixture's XDUT is tia_top), and, for an extracted core,
# the flat cell it is found in and the prefix of its nets there.
PATHS = {"tia_preamp": "xdut.xcore.xpa", "tia_ch": "xdut.xcore.xch", "tia_buf": "xdut.xbuf", "tia_alc": "xdut.xalc",
         "tia_bias": "xdut.xbias", "tia_testpath": "xdut.xtp"}
FLATTENED = {"tia_preamp": ("tia_core", "xdut.xcore", "xpa_"), "tia_ch": ("tia_core", "xdut.xcore", "xch_")}

# 1 pS from every node to ground, for the whole-IP decks whose operating point fails without it
# (timestep too small) since tia_alc's integrator node XI sits behind RZ on nA currents: 1 pA at 1 V,
# a thousandth of the currents in tia_alc and nothing beside the core's uA (design notes, tia_alc,
# second pass). Taken by the model bench's op deck and the alc bench's decks at forced VCTL.
RSHUNT = "\n* every node 1 pS to ground (netlist.RSHUNT)\n.options rshunt=1e12\n"


def cells(folder, name):
    """The cells' netlist that the sign-off hands a command bench: (its text, its subcircuits, the
    path of the copy written into folder as cells_NAME.spice, which the bench's decks include)."""
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    path = os.path.join(folder, f"cells_{name}.spice")
    open(path, "w").write(text)
    return text, subckts(text), path


def lines_of(text):
    """The netlist's lines with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def subckts(text):
    """Map each subcircuit's name (lower case) to its body lines."""
    found, name = {}, None
    for line in lines_of(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif words and words[0].lower() == ".ends":
            name = None
        elif name is not None:
            found[name].append(line)
    return found


def place(found, leaf):
    """(the subcircuit that holds the leaf's devices, its instance path, the prefix of its nets)."""
    if leaf in found:
        return leaf, PATHS[leaf], ""
    if leaf in FLATTENED and FLATTENED[leaf][0] in found:
        return FLATTENED[leaf]
    raise SystemExit(f"the netlist defines neither {leaf} nor a flat cell that holds it")


def same_net(net, want, prefix):
    return net.lower() in (want.lower(), (prefix + want).lower())


def mos(line, model, drain, gate, prefix):
    """The index (1 or 3) of the terminal on the drain net if a line is a MOS instance of this
    model with its gate and its drain on these nets, else 0. An extraction may list a finger's
    drain and source either way round, so both ends of the channel are tried."""
    words = line.split()
    if not (len(words) > 5 and words[0].lower().startswith("x") and words[5].lower() == model
            and same_net(words[2], gate, prefix)):
        return 0
    return next((index for index in (1, 3) if same_net(words[index], drain, prefix)), 0)


def devices(found, leaf, model, drain, gate):
    """The instance names (lower case) and the path of every matching MOS of a leaf."""
    cell, path, prefix = place(found, leaf)
    names = [line.split()[0].lower() for line in found[cell] if mos(line, model, drain, gate, prefix)]
    if not names:
        raise SystemExit(f"no {model} of {leaf} has its drain on {drain} and its gate on {gate}")
    return names, path


def top_deck(root, header, cells_file, found, control, lines="", klu=True):
    """A whole-IP deck: the corner's header, the cells, the shared fixture inlined (its own includes
    and default supplies dropped: the corner's .param vdd and vddo come from the header), the
    hand-written levels (tia_core only where the cells do not define it, as an extracted core does),
    the caller's own netlist lines (sources, loads, node sets), and a control block. klu=False keeps
    ngspice's default solver, for a deck that runs .noise (KLU breaks it)."""
    read = lambda name: open(os.path.join(root, name)).read()
    strip = lambda s: "\n".join(l for l in s.splitlines() if not re.match(r"(?i)\.include|\.param\s+vdd\s*=", l))
    core = "" if "tia_core" in found else read("netlist/tia_core.spice")
    solver = ("* KLU: some 20 times faster than Sparse 1.3 on the extracted core (no .noise in this deck)\n.options klu"
              if klu else "* Sparse 1.3, ngspice's default solver: this deck runs .noise, which KLU breaks")
    return f"""* a whole-IP deck of a command bench
.include {header}
.include {cells_file}
.param code_c=8 code_f=8 test=0 ramp=0
{solver}
{strip(read("benches/fixtures/tia_fixture.inc"))}
{strip(read("benches/fixtures/pads_idle.inc"))}
{strip(core)}
{strip(read("netlist/tia_top.spice"))}
{lines}
.control
set num_threads=1
{control}
.endc
.end
"""


def cpu_seconds():
    """CPU seconds (user and system) of this process and of its finished ngspice runs."""
    return sum(getattr(resource.getrusage(who), field) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)
               for field in ("ru_utime", "ru_stime"))


def run_ngspice(folder, name, text):
    """Write the deck NAME.sp in folder, run ngspice on it and keep its output in NAME.log. A warning
    of a singular matrix that gmin stepping then clears is no failure; a non-zero exit, an error, an
    abort, or an operating point that fell back to a transient one is. Returns the output."""
    path = os.path.join(folder, f"{name}.sp")
    open(path, "w").write(text)
    done = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = done.stdout + done.stderr
    open(os.path.join(folder, f"{name}.log"), "w").write(log)
    if done.returncode != 0 or re.search(r"(?im)^\s*error|aborted|transient op", log):
        raise SystemExit(f"ngspice failed on {name}; see {os.path.join(folder, name)}.log")
    return log
