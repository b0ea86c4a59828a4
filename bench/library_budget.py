#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# library_budget.py  CPU time of the library by metric and size pair
# ---------------------------------------------------------------------------
# Reads the costs that the cache kept for every deck of the library, so a
# library built over several runs is counted whole.  Decks not yet in the
# cache are run, unless --cached-only names them and stops.

import argparse
import csv
import sys

from wavestrike import conditions, proof, spice
from wavestrike.measure import generated, qcrit

COLUMNS = ("metric", "s_t", "s_l", "decks", "cpu_s", "decks_without_cost")
EIGHT_CORES = 8


def missing(decks, build):
    cache = spice.Cache(build + "/cache")
    return [deck.name for deck in decks if cache.get(deck) is None]


def pair_plan(pair):
    return conditions.Plan(cells=conditions.LIBRARY.cells, sizes=(pair,), cl=conditions.LIBRARY.cl,
                           vdd=conditions.LIBRARY.vdd, temp=conditions.LIBRARY.temp,
                           metrics=conditions.LIBRARY.metrics)


def summed(label_prefix, since):
    entries = [e for e in spice.LEDGER[since:] if e.label.split(" ")[0] == label_prefix]
    return len(entries), sum(e.cpu or 0.0 for e in entries), sum(e.cpu is None for e in entries)


def main(argv=None):
    parser = argparse.ArgumentParser(description="CPU time of the library by metric and size pair")
    parser.add_argument("--build", default="build")
    parser.add_argument("--sizes", nargs="+", default=None, help="S_TxS_L pairs (default: every pair)")
    parser.add_argument("--metrics", nargs="+", default=list(conditions.METRICS))
    parser.add_argument("--cached-only", action="store_true", help="refuse to run a deck")
    parser.add_argument("--out", default=None, help="CSV file")
    arguments = parser.parse_args(argv)

    pairs = conditions.LIBRARY.sizes
    if arguments.sizes:
        pairs = [tuple(int(x) for x in word.split("x")) for word in arguments.sizes]
    functions, netlists = qcrit.prepare(conditions.LIBRARY.cells, arguments.build)
    rows = []
    for pair in pairs:
        plan = pair_plan(pair)
        if "qcrit" in arguments.metrics:
            planned = qcrit.plan_decks(plan, functions, netlists)
            if arguments.cached_only and missing([job[0] for job in planned], arguments.build):
                sys.exit("critical charge at %dx%d is not all in the cache" % pair)
            since = len(spice.LEDGER)
            qcrit.run_jobs(planned, arguments.build, stream=sys.stderr)
            decks, cpu, unknown = summed("qcrit", since)
            rows.append({"metric": "qcrit", "s_t": pair[0], "s_l": pair[1], "decks": decks,
                         "cpu_s": "%.0f" % cpu, "decks_without_cost": unknown})
        if "generated" in arguments.metrics:
            planned = generated.threshold_jobs(plan, functions, netlists)
            if arguments.cached_only and missing([job[0] for job in planned], arguments.build):
                sys.exit("LET_TH at %dx%d is not all in the cache" % pair)
            since = len(spice.LEDGER)
            generated.measure(plan, functions, netlists, arguments.build, stream=sys.stderr)
            for label in ("let_th", "width"):
                decks, cpu, unknown = summed(label, since)
                rows.append({"metric": label, "s_t": pair[0], "s_l": pair[1], "decks": decks,
                             "cpu_s": "%.0f" % cpu, "decks_without_cost": unknown})

    total = sum(float(row["cpu_s"]) for row in rows)
    print("%-8s %4s %4s %7s %10s %8s" % ("metric", "s_t", "s_l", "decks", "CPU s", "no cost"))
    for row in rows:
        print("%-8s %4d %4d %7d %10s %8d" % (row["metric"], row["s_t"], row["s_l"], row["decks"],
                                            row["cpu_s"], row["decks_without_cost"]))
    print("total %.0f CPU-s, %.1f hours of %d cores at full use"
          % (total, total / EIGHT_CORES / 3600, EIGHT_CORES))
    if arguments.out:
        with open(arguments.out, "w", newline="") as handle:
            handle.write("# library CPU by metric and size pair, from the costs kept in the cache, "
                         "written by bench/library_budget.py at commit %s\n" % proof.source_revision())
            writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
            writer.writeheader()
            writer.writerows(rows)
    return 0


if __name__ == "__main__":
    sys.exit(main())
