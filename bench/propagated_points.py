#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# propagated_points.py  direct output pulse at given points
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import sys
from pathlib import Path

from wavestrike import conditions, proof, spice
from wavestrike.measure import propagated, qcrit

C_OUT = 4.5                    # fF, the locked load
T_EDGE = 70.0                  # ps, the locked edge


def point(text):
    """CELL:PIN:SIDE:POLARITY:VDD:TEMP:T_IN, T_IN in ps."""
    words = text.split(":")
    if len(words) != 7:
        raise argparse.ArgumentTypeError("%r is not CELL:PIN:SIDE:POLARITY:VDD:TEMP:T_IN" % text)
    try:
        return tuple(words[:4]) + tuple(float(word) for word in words[4:])
    except ValueError:
        raise argparse.ArgumentTypeError("%r holds an unreadable number" % text) from None


def main(argv=None):
    parser = argparse.ArgumentParser(description="T_TH, T_OUT, swing and edges at C_OUT 4.5 fF and "
                                                 "t_edge 70 ps by the characterisation deck")
    parser.add_argument("points", nargs="+", type=point)
    parser.add_argument("--build", default="build/bench/propagated_points", help="run folder")
    arguments = parser.parse_args(argv)

    build = Path(arguments.build)
    cells = sorted({item[0] for item in arguments.points})
    functions, netlists = qcrit.prepare(cells, build)
    arcs = {(arc.cell, arc.pin, arc.side, arc.polarity): arc
            for arc in propagated.sensitise(cells, functions, netlists, build, 1)}
    print("# run at %s" % proof.source_revision())
    for cell, pin, side, polarity, vdd, temp, t_in in arguments.points:
        arc = arcs.get((cell, pin, side, polarity))
        if arc is None:
            parser.error("%s has no sensitised arc %s %s %s" % (cell, pin, side, polarity))
        plan = dataclasses.replace(conditions.SAMPLE, cells=(cell,), c_out=(C_OUT,), vdd=(vdd,),
                                   temp=(temp,), t_edge=(T_EDGE,), extra_sizes=())

        # T_TH first, then the one node at t_in
        deck = propagated.arc_decks(arc, functions[cell], netlists, plan, mu=(1.01,))[0]
        row = propagated.interpret_deck(arc, spice.run_decks([deck], build, 1)[0], deck.points)[0]
        if row.mark or t_in < row.t_th:
            print("%s %s %s %s %g V %g C: T_TH %s, T_IN %g ps filtered"
                  % (cell, pin, side, polarity, vdd, temp, row.mark or "%.3f" % row.t_th, t_in))
            continue
        deck = propagated.arc_decks(arc, functions[cell], netlists, plan, mu=(t_in / row.t_th,))[0]
        node = propagated.interpret_deck(arc, spice.run_decks([deck], build, 1)[0], deck.points)[0].nodes[0]
        print("%s %s %s %s %g V %g C: T_TH %.3f ps, T_IN %.2f, T_OUT %.2f, swing %.4f, edge %.2f"
              % (cell, pin, side, polarity, vdd, temp, row.t_th, node.t_in, node.t_out, node.swing,
                 node.edge))
    return 0


if __name__ == "__main__":
    sys.exit(main())
