#!/usr/bin/env python3
"""Print the figures of one `signoff sim` run as one table, and the rows it judged.

    python3 benches/table.py build/table.log build/signoff/tia.sim.*/spec/table.md

The log holds lines `BENCH CORNER: name=value, name=value`, as `signoff sim` prints them.
A bench that printed no figures is listed as such; this script judges nothing.
"""
import re
import sys


def figures(log_text):
    found = {}
    for line in log_text.splitlines():
        match = re.match(r"^(\w+) (\w+): (\w+=.*)$", line)
        if not match or " mismatch" in line:
            continue
        bench, corner, rest = match.groups()
        for name, value in re.findall(r"(\w+)=([^,\s]+)", rest):
            found.setdefault((bench, corner), []).append((name, value))
    return found


def main(log_path, *tables):
    text = open(log_path).read()
    rows = figures(text)
    print("| Bench | Corner | Figure | Value |")
    print("|---|---|---|---|")
    for (bench, corner), pairs in rows.items():
        for name, value in pairs:
            print(f"| {bench} | {corner} | {name} | {value} |")
    for line in text.splitlines():
        if re.match(r"^\w+ \w+: ", line) and "=" not in line:
            print(f"| {line.split(':')[0]} | | (no figures) | {line.split(':', 1)[1].strip()} |")
    for path in tables:
        print()
        print(open(path).read().rstrip())
    if not rows:
        sys.exit("no figures were printed by the run")


if __name__ == "__main__":
    main(*sys.argv[1:])
