#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# propagated_axes.py  propagated-width error by interpolation axis
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import sys
from pathlib import Path

from wavestrike import conditions, proof, spice, tables
from wavestrike.measure import propagated, qcrit

# (C_OUT fF, t_edge ps): both on the grid, one axis off it, both off it
POINTS = ((3.0, 40.0), (6.0, 40.0), (3.0, 120.0), (4.5, 40.0), (3.0, 70.0), (4.5, 70.0))


def main(argv=None):
    parser = argparse.ArgumentParser(description="T_TH and T_OUT of one arc against direct runs, "
                                                 "on and off the C_OUT and t_edge nodes")
    parser.add_argument("cell")
    parser.add_argument("pin")
    parser.add_argument("side", help='side vector, "B=1", or "-" for none')
    parser.add_argument("polarity", choices=sorted(propagated.POLARITIES))
    parser.add_argument("vdd", type=float)
    parser.add_argument("temp", type=float)
    parser.add_argument("mu", type=float, help="T_IN over the direct T_TH")
    parser.add_argument("--library", default="build/sample", help="folder of CELL.set files")
    parser.add_argument("--build", default="build/bench/propagated_axes", help="run folder")
    parser.add_argument("--jobs", type=int, default=None)
    arguments = parser.parse_args(argv)

    build = Path(arguments.build)
    functions, netlists = qcrit.prepare([arguments.cell], build)
    wanted = (arguments.pin, arguments.side, arguments.polarity)
    arcs = [arc for arc in propagated.sensitise([arguments.cell], functions, netlists, build,
                                                arguments.jobs)
            if (arc.pin, arc.side, arc.polarity) == wanted]
    if not arcs:
        parser.error("%s has no sensitised arc %s" % (arguments.cell, " ".join(wanted)))
    arc = arcs[0]
    library = tables.read_library(Path(arguments.library) / ("%s.set" % arguments.cell))

    # T_TH first, then T_OUT at mu of that T_TH, in one deck a point
    planned = []
    for c_out, t_edge in POINTS:
        plan = dataclasses.replace(conditions.SAMPLE, cells=(arc.cell,), c_out=(c_out,),
                                   vdd=(arguments.vdd,), temp=(arguments.temp,), t_edge=(t_edge,),
                                   extra_sizes=())
        planned += propagated.arc_decks(arc, functions[arc.cell], netlists, plan, mu=(arguments.mu,))
    records = spice.run_decks(planned, build, arguments.jobs, label="axes")

    print("# %s %s, run at %s" % (arc.cell, " ".join(wanted), proof.source_revision()))
    print("%6s %7s %9s %9s %8s %9s %9s %8s" % ("c_out", "t_edge", "T_TH dir", "T_TH lib", "error",
                                                "T_OUT dir", "T_OUT lib", "error"))
    for (c_out, t_edge), deck, deck_records in zip(POINTS, planned, records):
        row = propagated.interpret_deck(arc, deck_records, deck.points)[0]
        node = row.nodes[0]
        t_th = library.lookup_pass_threshold(arc.pin, arc.side, arc.polarity, c_out, arguments.vdd,
                                             arguments.temp, t_edge)
        value = library.lookup_propagated(arc.pin, arc.side, arc.polarity, c_out, arguments.vdd,
                                          arguments.temp, t_edge, node.t_in)
        print("%6.1f %7.0f %9.2f %9.2f %+7.2f%% %9.2f %9.2f %+7.2f%%"
              % (c_out, t_edge, row.t_th, t_th, 100 * (t_th - row.t_th) / row.t_th, node.t_out,
                 value.t_out, 100 * (value.t_out - node.t_out) / node.t_out))
    return 0


if __name__ == "__main__":
    sys.exit(main())
