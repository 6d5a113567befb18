#!/usr/bin/env python3
"""Write the pending rows of the own checks' misses from a build, in the wording of ecmis gate and ecmis pair-gate.

usage: pending-rows.py BUILD PENDING
Every row keyed ecmis:CHECK:KIT/CORNER/CELL/ARC of a check file found under BUILD/checks is dropped from PENDING,
and one row is written for each arc or pair table that misses there, with its worst row: the one farthest past
its allowance, the first of equals, as the gates pick it. Rows of checks and cells that the build does not hold
are kept as they are. The gates judge the result; this only spares retyping the figures.
"""

import glob
import json
import math
import os
import sys

CHECKS = {
    "unseen": "the fit misses the unseen-split check;",
    "differences": "the fitted sensitivity misses the central difference at +-1%;",
    "direction": "the NAND direction of ICCAD 2009, slide 12, does not hold here;",
    "playback": "the skew model misses playback against the golden split netlists,",
    "pair_differences": "the pair sensitivity misses the central difference at +-1%,",
}
PAIR_CHECKS = ("playback", "pair_differences")


def number(value, digits):
    if math.isinf(value):
        return "inf"
    return f"{value:.{digits}g}"


def excess(row):
    off = abs(row["model"] - row["measured"])
    if row["allowed"] > 0:
        return off / row["allowed"]
    return math.inf if off > 0 else 0


def error_pct(row):
    if row["measured"] == 0:
        return 0 if row["model"] == 0 else math.inf
    return abs(row["model"] - row["measured"]) / abs(row["measured"]) * 100


def worst_text(check, row):
    head = f'worst {number(error_pct(row), 3)}% ({row["kind"]} {row["item"]}'
    figures = (f'load {number(row["load_ff"], 4)} fF: model {number(row["model"], 4)}, measured {number(row["measured"], 4)}, '
               f'allowed {number(row["allowed"], 4)}')
    if check in PAIR_CHECKS:
        return f'{head} {row["table"]} at skew {number(row["slew_ps"], 4)} ps, {figures}, {number(excess(row), 3)} times its allowance)'
    return f'{head} at slew {number(row["slew_ps"], 4)} ps, {figures})'


def misses(path):
    data = json.load(open(path))
    check = data["check"]
    worst = {}
    for row in data["rows"]:
        if row["pass"]:
            continue
        if row["arc"] not in worst or excess(row) > excess(worst[row["arc"]]):
            worst[row["arc"]] = row
    prefix = f'ecmis:{check}:{data["kit"]}/{data["corner"]}/{data["cell"]}/'
    rows = [f"{prefix}{arc}    {CHECKS[check]} {worst_text(check, row)}" for arc, row in sorted(worst.items())]
    return prefix, rows


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    build, pending = sys.argv[1:]
    found = {}
    for path in sorted(glob.glob(os.path.join(build, "checks", "*", "*", "*", "*.json"))):
        if os.path.basename(path)[:-5] in CHECKS:
            prefix, rows = misses(path)
            found[prefix] = rows
    if not found:
        sys.exit(f"pending-rows: no check file under {build}/checks")

    lines = open(pending).read().split("\n")
    kept = [line for line in lines if not any(line.startswith(prefix) for prefix in found)]
    for title, pair in (("# arcs whose fit misses", False), ("# pair tables whose model misses", True)):
        new = [row for prefix in sorted(found) for row in found[prefix] if (prefix.split(":")[1] in PAIR_CHECKS) == pair]
        anchor = next((k for k, line in enumerate(kept) if line.startswith(title)), None)
        if anchor is None:
            sys.exit(f"pending-rows: the pending list has no section '{title}'")
        while anchor < len(kept) and kept[anchor].startswith("#"):
            anchor += 1
        kept[anchor:anchor] = new
    open(pending, "w").write("\n".join(kept))
    print(f"pending-rows: {sum(len(rows) for rows in found.values())} rows of {len(found)} check files")


if __name__ == "__main__":
    main()
