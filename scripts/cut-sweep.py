#!/usr/bin/env python3
"""Cut one arc of a sweep file to a few of its grid points, for the test cases under tests/cases.

usage: cut-sweep.py SWEEP.json ARC SLEWS LOADS OUT.json
SLEWS and LOADS are comma lists of the arc's grid values (ps, fF), two or more each, in increasing order.
The cut keeps every split's value at the chosen points, the centre runs at the centres of the cut grid
(taken from the grid points of the full grid that sit there), and gives each screened-out device the
+-6% value that the full fit fills in at each point, so that the cut fits exactly as the full sweep does
at those points.
"""

import json
import math
import sys


def index_of(axis, value):
    for k, found in enumerate(axis):
        if abs(found - value) <= 1e-9 * max(1.0, abs(axis[-1] - axis[0])):
            return k
    sys.exit(f"cut-sweep: {value} is not a point of the axis {axis}")


def nearest_screening(arc, s, l):
    slews, loads = arc["slews_ps"], arc["loads_ff"]
    u, v = s / (len(slews) - 1), l / (len(loads) - 1)
    best, best_distance = 0, None
    for k, (slew, load) in enumerate(arc["screening"]["points"]):
        place = (index_of(slews, slew) / (len(slews) - 1), index_of(loads, load) / (len(loads) - 1))
        distance = math.hypot(place[0] - u, place[1] - v)
        if best_distance is None or distance < best_distance:
            best, best_distance = k, distance
    return best


def cut_tables(tables, rows, columns):
    return {split: [[table[r][c] for c in columns] for r in rows] for split, table in tables.items()}


def find(axis, value):
    for k, found in enumerate(axis):
        if abs(found - value) <= 1e-9 * max(1.0, abs(axis[-1] - axis[0])):
            return k
    return None


def centre_value(arc, quantity, split, slew, load):
    """the run at a centre of the cut: a grid point of the full grid, or a centre of one of its cells"""
    slews, loads = arc["slews_ps"], arc["loads_ff"]
    s, l = find(slews, slew), find(loads, load)
    if s is not None and l is not None:
        return arc[quantity][split][s][l]
    centres_s = [(slews[k] + slews[k + 1]) / 2 for k in range(len(slews) - 1)]
    centres_l = [(loads[k] + loads[k + 1]) / 2 for k in range(len(loads) - 1)]
    s, l = find(centres_s, slew), find(centres_l, load)
    if s is None or l is None:
        sys.exit(f"cut-sweep: no run of {split} at the centre {slew} ps, {load} fF")
    return arc[f"centre_{quantity}"][split][s][l]


def main():
    if len(sys.argv) != 6:
        sys.exit(__doc__)
    source, name, slew_text, load_text, target = sys.argv[1:]
    sweep = json.load(open(source))
    arcs = [arc for arc in sweep["arcs"]
            if f'{arc["input"]}-{arc["output"]}/{"rise" if arc["output_rise"] else "fall"}' == name]
    if len(arcs) != 1:
        sys.exit(f"cut-sweep: the sweep has no arc {name}")
    arc = arcs[0]
    slews = [float(value) for value in slew_text.split(",")]
    loads = [float(value) for value in load_text.split(",")]
    rows = [index_of(arc["slews_ps"], value) for value in slews]
    columns = [index_of(arc["loads_ff"], value) for value in loads]

    cut = dict(arc)
    cut["slews_ps"], cut["loads_ff"] = [arc["slews_ps"][r] for r in rows], [arc["loads_ff"][c] for c in columns]
    cut["rounds"] = [f"cut by scripts/cut-sweep.py from {source} at {len(rows)} slews and {len(columns)} loads"]
    for quantity in ("delay", "transition"):
        cut[quantity] = cut_tables(arc[quantity], rows, columns)
        centres = {}
        for split in arc[f"centre_{quantity}"]:
            centres[split] = [[centre_value(arc, quantity, split, (slews[i] + slews[i + 1]) / 2, (loads[j] + loads[j + 1]) / 2)
                               for j in range(len(loads) - 1)] for i in range(len(slews) - 1)]
        cut[f"centre_{quantity}"] = centres

    points, values = [], {"delay": {}, "transition": {}}
    for r, s in enumerate(rows):
        for c, l in enumerate(columns):
            points.append([arc["slews_ps"][s], arc["loads_ff"][l]])
            nearest = nearest_screening(arc, s, l)
            for quantity in ("delay", "transition"):
                nominal = arc[quantity]["nominal"][s][l]
                for split, found in arc["screening"][quantity].items():
                    change = found[nearest] - arc["screening"][quantity]["nominal"][nearest]
                    device = split.rsplit("_", 1)[0]
                    if split == "nominal":
                        value = nominal
                    elif device in arc["stepped"]:
                        value = arc[quantity][split][s][l]
                    else:
                        value = nominal + change
                    values[quantity].setdefault(split, []).append(value)
    cut["screening"] = {"points": points, "delay": values["delay"], "transition": values["transition"]}

    sweep["arcs"] = [cut]
    sweep["generator"] = f"scripts/cut-sweep.py {name} {slew_text} {load_text}, from the sweep of ecmis sweep"
    with open(target, "w") as out:
        json.dump(sweep, out, indent=1)
        out.write("\n")


if __name__ == "__main__":
    main()
