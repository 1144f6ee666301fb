"""Writer for the core's xschem leaves: kit symbols placed on a grid, every pin tied to a
lab_pin net label placed on the pin itself (no wires), ports as iopins in port order, and
each device's reason as a text line under it. Plain Python, standard library only.

Use: write_sch(path, ports, devices, title) where devices is a list of
(kind, name, {pin: net}, {attribute: value}, reason); kind is 'n' (sg13_lv_nmos),
'p' (sg13_lv_pmos), 'r' (rppd) or 'c' (cap_cmim)."""

# pin offsets from the symbol origin, rotation 0 (kit symbols of IHP SG13G2)
PIN = {
    'n': {'D': (20, -30), 'G': (-20, 0), 'S': (20, 30), 'B': (20, 0)},
    'p': {'D': (20, 30), 'G': (-20, 0), 'S': (20, -30), 'B': (20, 0)},
    'r': {'P': (0, -30), 'M': (0, 30)},
    'c': {'c0': (0, -30), 'c1': (0, 30)},
}
SYM = {'n': 'sg13g2_pr/sg13_lv_nmos.sym', 'p': 'sg13g2_pr/sg13_lv_pmos.sym',
       'r': 'sg13g2_pr/rppd.sym', 'c': 'sg13g2_pr/cap_cmim.sym'}


def attrs(kind, name, a):
    """The instance attribute string xschem netlists from."""
    if kind in 'np':
        model = 'sg13_lv_nmos' if kind == 'n' else 'sg13_lv_pmos'
        return (f"name={name} l={a['l']} w={a['w']} ng={a.get('ng', 1)} m={a.get('m', 1)} "
                f"model={model} spiceprefix=X")
    if kind == 'r':
        return (f"name={name} w={a['w']} l={a['l']} model=rppd body={a['body']} "
                f"spiceprefix=X b=0 m={a.get('m', 1)}")
    if kind == 'c':
        return f"name={name} w={a['w']} l={a['l']} m={a.get('m', 1)} model=cap_cmim spiceprefix=X"
    raise ValueError(kind)


def write_sch(path, ports, devices, title, per_row=6):
    out = ['v {xschem version=3.4.7 file_version=1.2}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    for i, line in enumerate(title):
        out.append(f'T {{{line}}} -400 {-400 + 25 * i} 0 0 0.3 0.3 {{}}')
    k = 0
    for i, (kind, name, pins, a, reason) in enumerate(devices):
        x = 400 * (i % per_row)
        y = 300 * (i // per_row)
        out.append(f'C {{{SYM[kind]}}} {x} {y} 0 0 {{{attrs(kind, name, a)}}}')
        for pin, (dx, dy) in PIN[kind].items():
            k += 1
            flip = 0 if pin == 'G' else 1
            out.append(f'C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} '
                       f'{{name=l{k} lab={pins[pin]}}}')
        for j, line in enumerate(reason.split('\n') if reason else []):
            out.append(f'T {{{line}}} {x - 60} {y + 50 + 14 * j} 0 0 0.15 0.15 {{}}')
    for j, p in enumerate(ports):
        out.append(f'C {{devices/iopin.sym}} -400 {-100 + 20 * j} 0 0 {{name=p{j + 1} lab={p}}}')
    with open(path, 'w') as f:
        f.write('\n'.join(out) + '\n')
