#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# served_direct.py  served size pairs against direct runs
# ---------------------------------------------------------------------------
# Measures sg13g2_inv_1 at 1x1 on two loads, serves 2x2 and 4x4 from those
# tables, and runs each served query directly at the real multiplier. The
# queries land on held nodes, so the difference holds no interpolation error.

import argparse
import csv
import sys

from wavestrike import conditions, kit, proof, spice, tables
from wavestrike.measure import generated, qcrit

CELL = "sg13g2_inv_1"
VDD, TEMP = 0.85, -40.0
HELD_LOADS = (1.0, 2.5)                                   # fF at 1x1
QUERIES = (((2, 2), 2.0), ((2, 2), 5.0), ((4, 4), 4.0), ((4, 4), 10.0))
NUS = (1.5, 3.2)
SERVED = {(2, 2): (1, 1), (4, 4): (1, 1)}
COLUMNS = ("metric", "vector", "pair", "cl_ff", "let", "served", "direct", "difference_pct")


# ---------------------------------------------------------------------------
# Direct runs
# ---------------------------------------------------------------------------

def charges(build, functions, netlists, pair, loads):
    planned = []
    for vector, state in kit.static_vectors(functions[CELL]):
        planned += qcrit.grid_decks(CELL, functions[CELL], netlists, vector, state, pair[0], pair[1],
                                    loads, (VDD,), (TEMP,))
    return qcrit.run_jobs(planned, build, jobs=1)


def thresholds(build, functions, netlists, pair, loads, vector, state):
    deck = generated.threshold_deck(CELL, functions[CELL], netlists, vector, pair[0], pair[1], loads,
                                    (VDD,), (TEMP,))
    (records,) = spice.run_decks([deck], build, jobs=1, label="let_th")
    return [generated.interpret_threshold(record, CELL, kit.vector_name(vector), state, *pair)
            for record in records]


def widths(build, functions, netlists, pair, rows, vector, state):
    found = []
    for records in spice.run_decks(generated.width_decks(CELL, functions[CELL], netlists, vector,
                                                         pair[0], pair[1], rows), build, jobs=1, label="width"):
        found += [generated.interpret_width(record, CELL, kit.vector_name(vector), state)[2]
                  for record in records]
    return found


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------

def row(metric, vector, pair, load, let, served, direct):
    if isinstance(served, str) or isinstance(direct, str):
        difference = "" if served == direct else "mark"
    else:
        difference = "%+.4f" % (100.0 * (served - direct) / direct)
    text = lambda value: value if isinstance(value, str) else "%.6g" % value
    return {"metric": metric, "vector": vector, "pair": "%dx%d" % pair, "cl_ff": "%g" % load,
            "let": "" if let is None else "%.6g" % let, "served": text(served), "direct": text(direct),
            "difference_pct": difference}


def compare_charge(build, functions, netlists):
    held = charges(build, functions, netlists, (1, 1), HELD_LOADS)
    library = tables.build(held, conditions.qcrit_settings())[CELL]
    library.served = {("qcrit", pair): base for pair, base in SERVED.items()}
    rows = []
    for pair, load in QUERIES:
        for result in charges(build, functions, netlists, pair, (load,)):
            served = library.lookup(result.vector, result.strike, load, VDD, TEMP, *pair)
            rows.append(row("qcrit " + result.strike, result.vector, pair, load, None, served,
                            result.mark or result.qcrit))
    return rows


def compare_generated(build, functions, netlists):
    rows = []
    for vector, state in kit.static_vectors(functions[CELL]):
        name = kit.vector_name(vector)
        held = thresholds(build, functions, netlists, (1, 1), HELD_LOADS, vector, state)
        if any(result.mark for result in held):
            raise SystemExit("%s %s: a held LET_TH is a mark, so no width row is held" % (CELL, name))
        threshold = tables.ThresholdTable(name, state, held[0].drain, 1, 1,
                                          {(i, 0, 0): result.let_th for i, result in enumerate(held)})
        lets = [(result.cl, VDD, TEMP, [nu * result.let_th for nu in NUS]) for result in held]
        measured = widths(build, functions, netlists, (1, 1), lets, vector, state)
        width = tables.WidthTable(name, state, held[0].drain, 1, 1,
                                  {(i, 0, 0): tuple(measured[len(NUS) * i:len(NUS) * (i + 1)])
                                   for i in range(len(held))})
        grid = (HELD_LOADS, (VDD,), (TEMP,))
        library = tables.SetLibrary(CELL, grid, [], dict(conditions.generated_settings()), NUS,
                                    [threshold], [width], grid,
                                    {("generated", pair): base for pair, base in SERVED.items()})

        for pair, load in QUERIES:
            (direct,) = thresholds(build, functions, netlists, pair, (load,), vector, state)
            served = library.lookup_threshold(name, load, VDD, TEMP, *pair)
            rows.append(row("let_th", name, pair, load, None, served, direct.mark or direct.let_th))
            if isinstance(served, str):
                continue

            # each LET on a nu node of the held row
            lets = [nu * served for nu in NUS]
            direct_widths = widths(build, functions, netlists, pair, [(load, VDD, TEMP, lets)], vector, state)
            for let, direct_width in zip(lets, direct_widths):
                rows.append(row("width", name, pair, load, let,
                                library.lookup_width(name, load, VDD, TEMP, let, *pair), direct_width))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="served size pairs of sg13g2_inv_1 against direct runs")
    parser.add_argument("--build", default="build/served_direct", help="build folder with its own cache")
    parser.add_argument("--csv", default=None, help="CSV file of every comparison")
    arguments = parser.parse_args(argv)

    functions, netlists = qcrit.prepare((CELL,), arguments.build)
    rows = compare_charge(arguments.build, functions, netlists)
    rows += compare_generated(arguments.build, functions, netlists)

    # worst of each metric
    for metric in sorted({r["metric"] for r in rows}):
        chosen = [r for r in rows if r["metric"] == metric]
        numbers = [r for r in chosen if r["difference_pct"] not in ("", "mark")]
        marks = [r for r in chosen if r["difference_pct"] == ""]
        disagree = [r for r in chosen if r["difference_pct"] == "mark"]
        worst = max(numbers, key=lambda r: abs(float(r["difference_pct"])), default=None)
        print("%-18s %2d served points, %d equal marks, %d mark disagreements%s"
              % (metric, len(chosen), len(marks), len(disagree),
                 "" if worst is None else ", worst %s%% (%s %s at %s fF%s)"
                 % (worst["difference_pct"], worst["vector"], worst["pair"], worst["cl_ff"],
                    ", LET " + worst["let"] if worst["let"] else "")))

    if arguments.csv:
        with open(arguments.csv, "w", newline="") as handle:
            handle.write("# written by bench/served_direct.py at commit %s\n" % proof.source_revision())
            writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
            writer.writeheader()
            writer.writerows(rows)
    return 1 if any(r["difference_pct"] == "mark" for r in rows) else 0


if __name__ == "__main__":
    sys.exit(main())
