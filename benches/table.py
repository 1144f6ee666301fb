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
    failed = [line for line in text.splitlines() if re.match(r"^\w+ \w+: ", line) and "=" not in line.split(":", 1)[1].split(";")[0]]
    for line in failed:
        bench, why = line.split(":", 1)
        print(f"| {bench} | | (no figures) | {why.strip()} |")
    for path in tables:
        print()
        print(open(path).read().rstrip())
    if not rows or failed:
        sys.exit("a bench printed no figures: its run failed (see above)" if failed else "no figures were printed by the run")


if __name__ == "__main__":
    main(*sys.argv[1:])
