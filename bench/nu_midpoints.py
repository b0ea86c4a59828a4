#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# nu_midpoints.py  width between nu nodes against direct runs
# ---------------------------------------------------------------------------

import argparse
import sys

from wavestrike import conditions, spice, tables
from wavestrike.measure import generated, qcrit

# Both pulse polarities of the sample's cells, at supply and temperature ends
# and one interior point each
CASES = (
    ("sg13g2_inv_1", {"A": 1}, 2, 4), ("sg13g2_inv_1", {"A": 1}, 1, 1),
    ("sg13g2_inv_1", {"A": 0}, 2, 4), ("sg13g2_inv_1", {"A": 0}, 1, 1),
    ("sg13g2_nand2_1", {"A": 1, "B": 1}, 1, 1), ("sg13g2_nand2_1", {"A": 0, "B": 0}, 1, 1),
)
CONDITIONS = ((2.0, 0.8, -40.0), (2.0, 1.0, 25.0), (5.0, 1.2, 125.0), (5.0, 0.9, 125.0),
              (2.0, 1.1, -40.0))
TOP = 20.0                    # highest nu node checked


def bound(width):
    return max(0.05 * width, 2.0)


def main(argv=None):
    parser = argparse.ArgumentParser(description="width at nu midpoints against direct runs")
    parser.add_argument("--library", default="build/sample")
    parser.add_argument("--build", default="build/nu_midpoints")
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)

    nodes = [nu for nu in conditions.NU if nu <= TOP]
    midpoints = [(1.0 + nodes[0]) / 2] + [(a + b) / 2 for a, b in zip(nodes[:-1], nodes[1:])]
    functions, netlists = qcrit.prepare(sorted({case[0] for case in CASES}), arguments.build)

    # nodes and midpoints of each row at the LET_TH of the library
    decks, owners = [], []
    for cell, vector, s_t, s_l in CASES:
        library = tables.read_library("%s/%s.set" % (arguments.library, cell))
        name = " ".join("%s=%d" % item for item in vector.items())
        rows = []
        for cl, vdd, temp in CONDITIONS:
            threshold = library.lookup_threshold(name, cl, vdd, temp, s_t, s_l)
            rows.append((cl, vdd, temp, [threshold * nu for nu in nodes + midpoints]))
        for deck in generated.width_decks(cell, functions[cell], netlists, vector, s_t, s_l, rows):
            decks.append(deck)
            owners.append((cell, name, s_t, s_l, library))
    records = spice.run_decks(decks, arguments.build, arguments.jobs)

    measured = {}
    for (cell, name, s_t, s_l, library), deck_records in zip(owners, records):
        state = library.threshold_table(name, s_t, s_l).state
        for record in deck_records:
            point, let, width = generated.interpret_width(record, cell, name, state)
            threshold = library.lookup_threshold(name, *point, s_t, s_l)
            measured.setdefault((cell, name, s_t, s_l) + point, {})[round(let / threshold, 6)] = width

    # each midpoint from its row's nodes against its direct run
    worst = (0.0, None)
    for key, widths in sorted(measured.items()):
        row = [widths[round(nu, 6)] for nu in nodes]
        for nu in midpoints:
            direct = widths[round(nu, 6)]
            ratio = abs(tables.row_width(nodes, row, nu) - direct) / bound(direct)
            if ratio > worst[0]:
                worst = (ratio, key + (nu,))
    print("%d rows, %d midpoints, worst %.3f of the bound at %s"
          % (len(measured), len(measured) * len(midpoints), worst[0], worst[1]))
    return 1 if worst[0] > 0.5 else 0


if __name__ == "__main__":
    sys.exit(main())
