#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# propagated_rules.py  propagation query rules at seeded points
# ---------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import random
import sys
from pathlib import Path

from wavestrike import conditions, proof, spice, tables
from wavestrike.measure import propagated, qcrit

SEED = 20261222               # 20261221 chose area_cubic; this one was drawn fresh for area_aligned
DRAWS = 16
MU = (1.12, 1.15, 1.25, 1.3, 1.35, 1.6, 2.5)
NEAR_FULL = 0.03              # edges whose direct swing lies this close to 90 % are counted apart
SHARE = 0.05
FLOOR_PS = 2.0
COLUMNS = ("rule", "figure", "points", "mean_ratio", "worst_ratio", "misses", "worst_at")


def draws(count, seed=SEED):
    """Conditions inside the sample's grid, none on a node of C_OUT or t_edge."""
    generator = random.Random(seed)
    plan = conditions.SAMPLE
    points = []
    while len(points) < count:
        point = (round(generator.uniform(plan.c_out[0], plan.c_out[-1]), 3),
                 round(generator.uniform(plan.vdd[0], plan.vdd[-1]), 4),
                 round(generator.uniform(plan.temp[0], plan.temp[-1]), 2),
                 round(generator.uniform(plan.t_edge[0], plan.t_edge[-1]), 2))
        if point[0] in plan.c_out or point[3] in plan.t_edge:
            continue
        points.append(point)
    return points


def ratio(library_value, direct_value):
    return abs(library_value - direct_value) / max(SHARE * direct_value, FLOOR_PS)


def main(argv=None):
    parser = argparse.ArgumentParser(description="every propagation query rule of the sample's "
                                                 "tables against direct runs at seeded points")
    parser.add_argument("--library", default="build/sample", help="folder of CELL.set files")
    parser.add_argument("--cells", nargs="+", default=list(conditions.SAMPLE.cells))
    parser.add_argument("--build", default="build/bench/propagated_rules", help="run folder")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--out", default="doc/figures/propagated_rules.csv")
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)

    build = Path(arguments.build)
    functions, netlists = qcrit.prepare(arguments.cells, build)
    arcs = propagated.sensitise(arguments.cells, functions, netlists, build, arguments.jobs)
    planned = []
    for c_out, vdd, temp, t_edge in draws(DRAWS, arguments.seed):
        plan = dataclasses.replace(conditions.SAMPLE, cells=tuple(arguments.cells), c_out=(c_out,),
                                   vdd=(vdd,), temp=(temp,), t_edge=(t_edge,), extra_sizes=())
        for arc in arcs:
            planned += [(deck, arc) for deck in propagated.arc_decks(arc, functions[arc.cell],
                                                                     netlists, plan, mu=MU)]
    records = spice.run_decks([deck for deck, _ in planned], build, arguments.jobs, label="rules")

    libraries = {cell: tables.read_library(Path(arguments.library) / ("%s.set" % cell))
                 for cell in arguments.cells}
    figures = ("t_th", "t_out", "edge", "edge_near_full")
    scores = {(rule, figure): [] for rule in tables.INTERPOLANTS for figure in figures}
    in_band = {rule: 0 for rule in tables.INTERPOLANTS}
    for rule in tables.INTERPOLANTS:
        if tables.PROP_RULES[rule]["row"] == "aligned":
            scores[(rule, "t_90")] = []
    for (deck, arc), deck_records in zip(planned, records):
        row = propagated.interpret_deck(arc, deck_records, deck.points)[0]
        if row.mark:
            continue
        library = libraries[arc.cell]
        key = (arc.pin, arc.side, arc.polarity)
        point = (row.c_out, row.vdd, row.temp, row.t_edge)
        where = "%s %s %s %s c_out=%g vdd=%g temp=%g t_edge=%g" % ((arc.cell,) + key + point)
        for rule in tables.INTERPOLANTS:
            library.interpolant = rule
            if tables.PROP_RULES[rule]["row"] == "aligned" and row.full is not None:
                t_90 = tables.lookup_full_threshold(library, *key, *point)
                scores[(rule, "t_90")].append((ratio(t_90, row.full.t_in), where))
            t_th = library.lookup_pass_threshold(*key, *point)
            scores[(rule, "t_th")].append((ratio(t_th, row.t_th), where))
            for node in row.nodes:
                at = "%s mu=%.3f" % (where, node.mu)
                try:
                    value = library.lookup_propagated(*key, *point, node.t_in)
                except tables.BandLeftOut:
                    in_band[rule] += 1
                    continue
                if value == tables.FILTERED:
                    scores[(rule, "t_out")].append((10.0, at))
                    continue
                scores[(rule, "t_out")].append((ratio(value.t_out, node.t_out), at))

                # an edge whose swing lies next to 90 % jumps between its two rules
                near = abs(node.swing - conditions.FULL_SWING) <= NEAR_FULL
                scores[(rule, "edge_near_full" if near else "edge")].append(
                    (ratio(value.edge, node.edge), "%s swing=%.3f" % (at, node.swing)))

    # the revision before the file is opened, which would mark the tree as changed
    revision = proof.source_revision()
    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    with open(arguments.out, "w", newline="") as handle:
        handle.write("# written by bench/propagated_rules.py at %s, seed %d, %d draws; queries the "
                     "band refused: %s\n" % (revision, arguments.seed, DRAWS, ", ".join(
                         "%s %d" % item for item in in_band.items())))
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for (rule, figure), points in scores.items():
            if not points:
                raise SystemExit("no point scored %s by %s" % (figure, rule))
            worst = max(points)
            mean = sum(value for value, _ in points) / len(points)
            misses = sum(value > 1.0 for value, _ in points)
            writer.writerow((rule, figure, len(points), "%.3f" % mean, "%.3f" % worst[0], misses, worst[1]))
            print("%-12s %-14s %4d points  mean %.3f  worst %6.3f  misses %3d  at %s"
                  % (rule, figure, len(points), mean, worst[0], misses, worst[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
