#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# t_edge_interpolant.py  T_TH interpolants in t_edge side by side
# ---------------------------------------------------------------------------

import argparse
import csv
import dataclasses
import sys
from pathlib import Path

from wavestrike import conditions, proof, spice, tables
from wavestrike.measure import propagated, qcrit

C_OUT = 4.5                    # fF, inside the sample's C_OUT interval
T_EDGE = 70.0                  # ps, inside the sample's t_edge interval
CORNERS = ((0.825, -7.5), (0.825, 75.0), (0.875, -7.5), (0.875, 75.0), (0.925, -7.5),
           (0.925, 75.0), (0.975, -7.5), (0.975, 75.0), (1.05, -7.5), (1.05, 75.0),
           (1.15, -7.5), (1.15, 75.0), (1.15, -10.0), (0.925, 60.0), (0.825, 100.0),
           (1.18, 118.0))
COLUMNS = ("interpolant", "points", "mean_pct", "worst_pct", "worst_at")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--library", default="build/sample", help="folder of CELL.set files")
    parser.add_argument("--cells", nargs="+", default=["sg13g2_inv_1", "sg13g2_nand2_1"])
    parser.add_argument("--build", default="build/bench/t_edge", help="run folder")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--out", default="doc/figures/t_edge_interpolant.csv")
    arguments = parser.parse_args(argv)

    build = Path(arguments.build)
    functions, netlists = qcrit.prepare(arguments.cells, build)
    arcs = propagated.sensitise(arguments.cells, functions, netlists, build, arguments.jobs)

    # direct T_TH at the off-grid load and edge, one deck an arc and corner
    planned = []
    for vdd, temp in CORNERS:
        plan = dataclasses.replace(conditions.SAMPLE, cells=tuple(arguments.cells), c_out=(C_OUT,),
                                   vdd=(vdd,), temp=(temp,), t_edge=(T_EDGE,), extra_sizes=())
        for arc in arcs:
            planned += [(deck, arc) for deck in propagated.arc_decks(arc, functions[arc.cell],
                                                                     netlists, plan, mu=(1.01,))]
    records = spice.run_decks([deck for deck, _ in planned], build, arguments.jobs, label="t_th")

    errors = {name: [] for name in tables.INTERPOLANTS}
    for (deck, arc), deck_records in zip(planned, records):
        direct = propagated.interpret_deck(arc, deck_records, deck.points)[0]
        if direct.mark:
            continue
        library = tables.read_library(Path(arguments.library) / ("%s.set" % arc.cell))
        for name in tables.INTERPOLANTS:
            library.interpolant = name
            value = library.lookup_pass_threshold(arc.pin, arc.side, arc.polarity, C_OUT,
                                                  direct.vdd, direct.temp, T_EDGE)
            where = "%s %s %s %s %gV %gC" % (arc.cell, arc.pin, arc.side, arc.polarity,
                                             direct.vdd, direct.temp)
            errors[name].append((100 * (value - direct.t_th) / direct.t_th, where))

    Path(arguments.out).parent.mkdir(parents=True, exist_ok=True)
    with open(arguments.out, "w", newline="") as handle:
        handle.write("# written by bench/t_edge_interpolant.py at %s\n" % proof.source_revision())
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for name, points in errors.items():
            worst = max(points, key=lambda item: abs(item[0]))
            mean = sum(abs(error) for error, _ in points) / len(points)
            writer.writerow((name, len(points), "%.2f" % mean, "%+.2f" % worst[0], worst[1]))
            print("%-8s %3d points  mean |error| %5.2f %%  worst %+6.2f %% at %s"
                  % (name, len(points), mean, worst[0], worst[1]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
