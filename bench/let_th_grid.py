#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# let_th_grid.py  LET_TH grids and interpolants side by side
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import itertools
import random
import resource
import sys
import time

import numpy
from scipy import interpolate

from wavestrike import conditions
from wavestrike.measure import generated, qcrit

SEED = 20261220
DIRECT_STEPS = 20              # bracket ratio 1.0000064
TEMPS_DRAWN = 6
VDDS_DRAWN = 5
CLS_DRAWN = 2


def thirds(grid):
    points = []
    for low, high in zip(grid[:-1], grid[1:]):
        points += [low, round(low + (high - low) / 3, 4), round(low + 2 * (high - low) / 3, 4)]
    return tuple(points + [grid[-1]])


GRIDS = {
    "library grid":        {},
    "temp thirds":         {"temp": thirds(conditions.TEMP.grid)},
    "temp and vdd thirds": {"temp": thirds(conditions.TEMP.grid), "vdd": thirds(conditions.VDD.grid)},
}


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
    if method == "pchip":
        return interpolate.PchipInterpolator(xs, ys)(x)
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
    """Interpolate along the last axis first, down to a scalar."""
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


def direct_thresholds(plan, functions, netlists, build, jobs):
    generator = random.Random(SEED)
    planned = []
    for cell in plan.cells:
        for vector, state in qcrit.kit.static_vectors(functions[cell]):
            for s_t, s_l in plan.sizes_of(cell):
                for cl, vdd, temp in drawn_points(plan, generator):
                    deck = generated.threshold_deck(cell, functions[cell], netlists, vector, s_t, s_l,
                                                    cl, vdd, (temp,))
                    planned.append((deck, cell, qcrit.kit.vector_name(vector), state, s_t, s_l))
    records = generated._run(planned, build, jobs, "direct", None)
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
    arguments = parser.parse_args(argv)

    plan = conditions.SAMPLE
    functions, netlists = qcrit.prepare(plan.cells, arguments.build)

    conditions.THRESHOLD_STEPS, steps = DIRECT_STEPS, conditions.THRESHOLD_STEPS
    direct = direct_thresholds(plan, functions, netlists, "%s/direct" % arguments.build, arguments.jobs)
    conditions.THRESHOLD_STEPS = steps

    for name, change in GRIDS.items():
        variant = dataclasses.replace(plan, **change)
        cpu, wall = children_cpu(), time.monotonic()
        rows = generated.measure_thresholds(variant, functions, netlists,
                                            "%s/%s" % (arguments.build, name.replace(" ", "_")),
                                            arguments.jobs)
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
            print("  %-10s %4d points  mean %.3f %%  p95 %.3f %%  worst %+.3f %% at %s %s %dx%d cl=%g vdd=%g temp=%g"
                  % (method, len(errors), 100 * absolute.mean(), 100 * numpy.percentile(absolute, 95),
                     100 * worst[0], worst[1].cell, worst[1].vector, worst[1].s_t, worst[1].s_l,
                     worst[1].cl, worst[1].vdd, worst[1].temp))
    return 0


if __name__ == "__main__":
    sys.exit(main())
