#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# propagated_band.py  library error inside the band it leaves out
# ---------------------------------------------------------------------------

import argparse
import collections
import csv
import sys
from pathlib import Path

from wavestrike import tables
from wavestrike.playback.propagated import error_ratio

COLUMNS = ("corner", "cell", "pin", "side", "polarity", "c_out_ff", "edge_ps", "vdd", "temp", "kind",
           "mu", "t_in_ps", "direct", "scored")


def main(argv=None):
    parser = argparse.ArgumentParser(description="score the band points of a propagated playback "
                                                 "against the library read with its band removed")
    parser.add_argument("playback", help="folder holding the corners' propagated_playback.csv")
    parser.add_argument("--library", default="build/sample", help="folder of CELL.set files")
    arguments = parser.parse_args(argv)

    files = sorted(Path(arguments.playback).glob("*/propagated_playback.csv"))
    if not files:
        parser.error("no propagated_playback.csv under %s" % arguments.playback)
    libraries = {}
    scores = collections.defaultdict(list)
    for path in files:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            missing = sorted(set(COLUMNS) - set(reader.fieldnames or ()))
            if missing:
                parser.error("%s lacks the columns %s" % (path, ", ".join(missing)))
            for row in reader:
                if row["scored"] != "band":
                    continue
                library = libraries.get(row["cell"])
                if library is None:
                    library = libraries[row["cell"]] = tables.read_library(
                        Path(arguments.library) / ("%s.set" % row["cell"]))
                    library.band = None
                key = (row["pin"], row["side"], row["polarity"])
                point = tuple(float(row[name]) for name in ("c_out_ff", "vdd", "temp", "edge_ps"))
                value = library.lookup_propagated(*key, *point, float(row["t_in_ps"]))
                if value != tables.FILTERED:
                    value = value.t_out if row["kind"] == "t_out" else value.edge
                direct = row["direct"] if row["direct"] == tables.FILTERED else float(row["direct"])
                score = error_ratio(value, direct)
                point_name = "mu %s" % row["mu"] if row["mu"] else "T_IN %s ps" % row["t_in_ps"]
                scores[(row["cell"], row["kind"], point_name)].append((score, row["corner"]))

    print("%-16s %-6s %-16s %6s %6s %7s  %s" % ("cell", "figure", "point", "points", "misses", "worst",
                                               "worst at"))
    for (cell, kind, point_name), values in sorted(scores.items()):
        worst = max(values)
        print("%-16s %-6s %-16s %6d %6d %7.2f  %s" % (cell, kind, point_name, len(values),
                                                     sum(value > 1.0 for value, _ in values), *worst))
    return 0


if __name__ == "__main__":
    sys.exit(main())
