#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# let_th_grid.py  LET_TH grids and interpolants side by side
# ---------------------------------------------------------------------------

import argparse
import csv
import random
import resource
import sys
import time

import numpy
from scipy import interpolate

from wavestrike import conditions, kit, proof, tables
from wavestrike.measure import generated, qcrit

SEED = 20261220
DIRECT_STEPS = 20              # bracket ratio 1.0000064
TEMPS_DRAWN = 6
VDDS_DRAWN = 5
CLS_DRAWN = 2


# LET_TH grids of the sample: (vdd, temp), each with the sample's C_L
GRIDS = {
    "width grid":          (conditions.VDD.grid, conditions.TEMP.grid),
    "temp thirds":         (conditions.VDD.grid, conditions.split_grid(conditions.TEMP.grid, 3)),
    "temp and vdd thirds": (conditions.split_grid(conditions.VDD.grid, 3),
                            conditions.split_grid(conditions.TEMP.grid, 3)),
}
COLUMNS = ("grid", "rows", "cpu_s", "method", "points", "mean_pct", "p95_pct", "worst_pct", "worst_at")


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# ---------------------------------------------------------------------------
# Interpolants
# ---------------------------------------------------------------------------


def along(method, xs, ys, x):
    xs, ys = numpy.asarray(xs), numpy.asarray(ys)
    if len(xs) == 1:
        return ys[0]
    if method == "linear" or len(xs) == 2:
        return numpy.interp(x, xs, ys)
    if method == "akima":
        if len(xs) < 3:
            return numpy.interp(x, xs, ys)
        return interpolate.Akima1DInterpolator(xs, ys, method="makima")(x)
    if method == "spline":
        return interpolate.CubicSpline(xs, ys, bc_type="natural")(x)
    if method == "log-linear":
        return numpy.exp(numpy.interp(x, xs, numpy.log(ys)))
    raise ValueError(method)


def tensor(method, axes, values, point):
    """Interpolate along the last axis first, down to a scalar; pchip is the table model's own."""
    if method == "pchip":
        held = {index: float(value) for index, value in numpy.ndenumerate(values)}
        return tables.pchip_interpolate(tuple(tuple(axis) for axis in axes), held, point)
    if not axes:
        return float(values)
    head = [tensor(method, axes[1:], values[i], point[1:]) for i in range(len(axes[0]))]
    return float(along(method, axes[0], head, point[0]))


METHODS = ("linear", "log-linear", "pchip", "akima", "spline")


# ---------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------


def drawn_points(plan, generator):
    points = []
    for _ in range(TEMPS_DRAWN):
        temp = round(generator.uniform(plan.temp[0], plan.temp[-1]), 2)
        vdd = sorted(round(generator.uniform(plan.vdd[0], plan.vdd[-1]), 4) for _ in range(VDDS_DRAWN))
        cl = sorted(round(generator.uniform(plan.cl[0], plan.cl[-1]), 3) for _ in range(CLS_DRAWN))
        points.append((tuple(cl), tuple(vdd), temp))
    return points


def thresholds(plan, functions, netlists, decks_of, build, jobs, label):
    """LET_TH rows of every vector and size pair of plan, decks_of giving (cl, vdd, temps) lists."""
    planned = []
    for cell in plan.cells:
        for vector, state in kit.static_vectors(functions[cell]):
            for s_t, s_l in plan.sizes_of(cell):
                for cl, vdd, temp in decks_of():
                    deck = generated.threshold_deck(cell, functions[cell], netlists, vector, s_t, s_l,
                                                    cl, vdd, (temp,))
                    planned.append((deck, cell, kit.vector_name(vector), state, s_t, s_l))
    records = generated._run(planned, build, jobs, label, None)
    rows = []
    for (deck, cell, vector, state, s_t, s_l), deck_records in zip(planned, records):
        rows += [generated.interpret_threshold(r, cell, vector, state, s_t, s_l) for r in deck_records]
    return rows


def tables_of(rows):
    by_key = {}
    for row in rows:
        by_key.setdefault(row.key, []).append(row)
    result = {}
    for key, key_rows in by_key.items():
        axes = [sorted({getattr(r, name) for r in key_rows}) for name in ("cl", "vdd", "temp")]
        values = numpy.full([len(a) for a in axes], numpy.nan)
        for r in key_rows:
            if r.mark:
                break
            values[axes[0].index(r.cl), axes[1].index(r.vdd), axes[2].index(r.temp)] = r.let_th
        else:
            result[key] = (axes, values)
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description="LET_TH grids and interpolants against direct runs")
    parser.add_argument("--build", default="build/let_th_grid")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--csv", default=None, help="write the summary here")
    arguments = parser.parse_args(argv)

    plan = conditions.SAMPLE
    functions, netlists = qcrit.prepare(plan.cells, arguments.build)

    # direct runs at seeded points off every grid, with a finer bisection
    generator = random.Random(SEED)
    conditions.THRESHOLD_STEPS, steps = DIRECT_STEPS, conditions.THRESHOLD_STEPS
    try:
        direct = thresholds(plan, functions, netlists, lambda: drawn_points(plan, generator),
                            "%s/direct" % arguments.build, arguments.jobs, "direct")
    finally:
        conditions.THRESHOLD_STEPS = steps

    summary = []
    for name, (vdd, temps) in GRIDS.items():
        cpu, wall = children_cpu(), time.monotonic()
        rows = thresholds(plan, functions, netlists, lambda: [(plan.cl, vdd, t) for t in temps],
                          "%s/%s" % (arguments.build, name.replace(" ", "_")), arguments.jobs, name)
        cpu, wall = children_cpu() - cpu, time.monotonic() - wall
        held = tables_of(rows)
        print("%s: %d rows, %.0f s CPU, %.0f s wall" % (name, len(rows), cpu, wall))
        for method in METHODS:
            errors = []
            for row in direct:
                if row.mark or row.key not in held:
                    continue
                axes, values = held[row.key]
                value = tensor(method, axes, values, (row.cl, row.vdd, row.temp))
                errors.append(((value - row.let_th) / row.let_th, row))
            worst = max(errors, key=lambda e: abs(e[0]))
            absolute = numpy.abs([e for e, _ in errors])
            at = "%s %s %dx%d cl=%g vdd=%g temp=%g" % (worst[1].cell, worst[1].vector, worst[1].s_t,
                                                       worst[1].s_l, worst[1].cl, worst[1].vdd, worst[1].temp)
            summary.append({"grid": name, "rows": len(rows), "cpu_s": "%.0f" % cpu, "method": method,
                            "points": len(errors), "mean_pct": "%.3f" % (100 * absolute.mean()),
                            "p95_pct": "%.3f" % (100 * numpy.percentile(absolute, 95)),
                            "worst_pct": "%+.3f" % (100 * worst[0]), "worst_at": at})
            print("  %-10s %4d points  mean %s %%  p95 %s %%  worst %s %% at %s"
                  % (method, len(errors), summary[-1]["mean_pct"], summary[-1]["p95_pct"],
                     summary[-1]["worst_pct"], at))

    if arguments.csv:
        with open(arguments.csv, "w", newline="") as handle:
            handle.write("# written by bench/let_th_grid.py at commit %s\n" % proof.source_revision())
            writer = csv.DictWriter(handle, fieldnames=COLUMNS, lineterminator="\n")
            writer.writeheader()
            writer.writerows(summary)
    return 0


if __name__ == "__main__":
    sys.exit(main())
