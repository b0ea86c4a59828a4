#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# propagated_full_swing.py  T_90 level and edge form past T_90
# ---------------------------------------------------------------------------

import argparse
import collections
import dataclasses
import random
import sys
from pathlib import Path

from wavestrike import conditions, proof, spice, tables
from wavestrike.measure import propagated, qcrit

SEED = 1
DRAWS = 10
NODE_EDGES = (40.0, 120.0)
EDGES = (40.0, 60.0, 80.0, 100.0, 120.0)
LEVELS = (0.5, 0.55, 0.6, 0.65)
MU = (1.2, 1.35, 1.6, 2.0, 3.0)
KNEE_EDGES = (60.0, 100.0)
OFFSETS = (0.0025, 0.005, 0.01, 0.02, 0.04, 0.07)     # T_IN / T_90 - 1 of the dense runs


def draws(count, seed):
    """(C_OUT, VDD, TEMP) inside the sample's grid."""
    generator = random.Random(seed)
    plan = conditions.SAMPLE
    return [(round(generator.uniform(plan.c_out[0], plan.c_out[-1]), 3),
             round(generator.uniform(plan.vdd[0], plan.vdd[-1]), 4),
             round(generator.uniform(plan.temp[0], plan.temp[-1]), 2)) for _ in range(count)]


def level_error(low, high, t_edge, level):
    """Relative error of a width at t_edge from the widths at the two node edges,
    interpolated as the area beyond level, linear in t_edge."""
    (low_edge, low_width), (high_edge, high_width) = low, high
    share = (t_edge[0] - low_edge) / (high_edge - low_edge)
    area = (tables.overdrive_area(low_width, low_edge, level) * (1 - share)
            + tables.overdrive_area(high_width, high_edge, level) * share)
    return tables.width_of_area(area, t_edge[0], level) / t_edge[1] - 1


def near(mu, nodes, share=1e-5):
    return any(abs(mu - node) <= share * node for node in nodes)


def edge_errors(row, dense):
    """Relative error of the full-swing edge that the table model reads at each
    dense run past T_90, with the row's own knee and without it.

    The model row holds only the runs that are not dense, as a table would,
    and runs within 0.1 % of the knee are not scored.
    """
    full, knee = row.full, row.knee
    standard = [node for node in row.nodes if not near(node.mu, dense)]
    mu_axis = tuple(node.mu for node in standard)
    with_knee = tables.PropagatedRow(tuple(node.t_out for node in standard),
                                     tuple(node.swing for node in standard),
                                     tuple(node.edge for node in standard), False,
                                     (full.mu, full.t_out, full.swing, full.edge),
                                     (knee.mu, knee.t_out, knee.swing, knee.edge))
    without = dataclasses.replace(with_knee, knee=None)
    errors = {"with knee": [], "without knee": []}
    for node in row.nodes:
        if not near(node.mu, dense) or node.lead is None or near(node.mu, [knee.mu], 1e-3):
            continue
        for name, model in (("with knee", with_knee), ("without knee", without)):
            errors[name].append(tables._full_edge(model.points(mu_axis), model, node.mu) / node.edge - 1)
    return errors


def summary(values):
    return "%+.2f to %+.2f %%, mean |%.2f| %%" % (100 * min(values), 100 * max(values),
                                                  100 * sum(abs(value) for value in values) / len(values))


def main(argv=None):
    parser = argparse.ArgumentParser(description="T_90 interpolated along t_edge at several area levels, "
                                                 "and the full-swing edge past T_90 with and without the knee, "
                                                 "against direct runs at seeded conditions")
    parser.add_argument("--build", default="build/bench/propagated_full_swing", help="run folder")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--seed", type=int, default=SEED)
    arguments = parser.parse_args(argv)

    build = Path(arguments.build)
    cells = list(conditions.SAMPLE.cells)
    functions, netlists = qcrit.prepare(cells, build)
    arcs = propagated.sensitise(cells, functions, netlists, build, arguments.jobs)
    print("# run at %s, seed %d, %d draws" % (proof.source_revision(), arguments.seed, DRAWS))

    # T_TH and T_90 at every edge
    planned = []
    for c_out, vdd, temp in draws(DRAWS, arguments.seed):
        for arc in arcs:
            plan = dataclasses.replace(conditions.SAMPLE.with_cells([arc.cell]), c_out=(c_out,), vdd=(vdd,),
                                       temp=(temp,), t_edge=EDGES)
            planned += [(deck, arc) for deck in propagated.arc_decks(arc, functions[arc.cell], netlists,
                                                                     plan, mu=MU)]
    records = spice.run_decks([deck for deck, _ in planned], build, arguments.jobs, label="levels")
    rows = collections.defaultdict(dict)
    for (deck, arc), deck_records in zip(planned, records):
        for row in propagated.interpret_deck(arc, deck_records, deck.points):
            if row.mark or row.full is None:
                raise SystemExit("%s at %s: no T_90 to study" % (arc.key, row.point))
            rows[(arc.key, row.c_out, row.vdd, row.temp)][row.t_edge] = row

    for name, width in (("T_TH", lambda row: row.t_th), ("T_90", lambda row: row.full.t_in)):
        for level in LEVELS:
            errors = [level_error(*[(edge, width(group[edge])) for edge in NODE_EDGES],
                                  (edge, width(group[edge])), level)
                      for group in rows.values() for edge in EDGES if edge not in NODE_EDGES]
            print("%s at area level %.2f, %d points: %s" % (name, level, len(errors), summary(errors)))

    # edge just past T_90, from dense runs around it
    planned = []
    for key, group in sorted(rows.items()):
        arc = next(arc for arc in arcs if arc.key == key[0])
        for t_edge in KNEE_EDGES:
            row = group[t_edge]
            mu_90 = row.full.mu
            dense = tuple(float("%g" % (mu_90 * (1 + offset))) for offset in OFFSETS)
            standard = tuple(node for node in conditions.MU if node > mu_90 * (1 + OFFSETS[-1]))[:2]
            plan = dataclasses.replace(conditions.SAMPLE.with_cells([arc.cell]), c_out=(row.c_out,),
                                       vdd=(row.vdd,), temp=(row.temp,), t_edge=(t_edge,))
            (deck,) = propagated.arc_decks(arc, functions[arc.cell], netlists, plan,
                                           mu=tuple(sorted((mu_90 * 0.99,) + dense + standard)))
            planned.append((deck, arc, dense))
    records = spice.run_decks([deck for deck, _, _ in planned], build, arguments.jobs, label="knee")
    errors = {"with knee": [], "without knee": []}
    for (deck, arc, dense), deck_records in zip(planned, records):
        (row,) = propagated.interpret_deck(arc, deck_records, deck.points)
        for name, values in edge_errors(row, dense).items():
            errors[name] += values
    for name, values in errors.items():
        print("full-swing edge %s, %d points from 1.0025 to 1.07 T_90: %s" % (name, len(values), summary(values)))
    return 0


if __name__ == "__main__":
    sys.exit(main())
