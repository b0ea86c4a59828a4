#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# width_levers.py  sample generated width under each step setting
# ---------------------------------------------------------------------------

import argparse
import contextlib
import csv
import sys
import time
from pathlib import Path

from wavestrike import conditions, kit, spice, tables
from wavestrike.cli import children_cpu
from wavestrike.measure import generated, qcrit

# The reference takes 1 ps trapezoidal steps everywhere; each lever lets width
# runs whose stop estimate passes LONG_RUN take 10 ps Gear steps.
VARIANTS = (
    ("reference", {"LONG_RUN": 2e-9, "LONG_STEP": 1e-12, "LONG_METHOD": "trap"}),
    ("gear_10ps_past_2ns", {"LONG_RUN": 2e-9, "LONG_STEP": 10e-12, "LONG_METHOD": "gear"}),
    ("gear_10ps_past_3ns", {"LONG_RUN": 3e-9, "LONG_STEP": 10e-12, "LONG_METHOD": "gear"}),
    ("gear_10ps_past_5ns", {"LONG_RUN": 5e-9, "LONG_STEP": 10e-12, "LONG_METHOD": "gear"}),
)
QUARTER = 0.25

# Library rows whose weak restoring stack gives pulses of about 1.2 ns from a
# stop estimate just past 3 ns, where the sample has none; each is run at
# normalised LETs 3 to 9 in steps of 0.25 under every variant.
WEAK_ROWS = (
    ("sg13g2_a21oi_1", {"A1": 0, "A2": 1, "B1": 0}, 1, 4, 10.0, 0.8, -40.0),
    ("sg13g2_xnor2_1", {"A": 0, "B": 0}, 1, 4, 10.0, 0.8, -40.0),
    ("sg13g2_nand2_1", {"A": 1, "B": 1}, 1, 4, 10.0, 0.8, -40.0),
    ("sg13g2_a21oi_1", {"A1": 0, "A2": 1, "B1": 0}, 1, 4, 10.0, 0.8, 25.0),
)
WEAK_NU = tuple(3.0 + 0.25 * step for step in range(25))


def weak_rows(name, settings, build_root, jobs):
    """(row, nu) -> width of the weak rows under one variant."""
    with applied(settings):
        folder = Path(build_root) / ("weak-" + name)
        cells = sorted({row[0] for row in WEAK_ROWS})
        functions, netlists = qcrit.prepare(cells, folder)
        decks = [generated.threshold_deck(cell, functions[cell], netlists, vector, s_t, s_l,
                                          (cl,), (vdd,), (temp,))
                 for cell, vector, s_t, s_l, cl, vdd, temp in WEAK_ROWS]
        thresholds = []
        for row, records in zip(WEAK_ROWS, spice.run_decks(decks, folder, jobs, label="weak let_th")):
            state = records[0]["state"]
            result = generated.interpret_threshold(records[0], row[0], kit.vector_name(row[1]),
                                                   int(state), row[2], row[3])
            if result.mark:
                raise SystemExit("weak row %s has LET_TH %s" % (row[:2], result.mark))
            thresholds.append((result.let_th, int(state)))
        decks = []
        for (cell, vector, s_t, s_l, cl, vdd, temp), (threshold, _) in zip(WEAK_ROWS, thresholds):
            decks += generated.width_decks(cell, functions[cell], netlists, vector, s_t, s_l,
                                           [(cl, vdd, temp, [nu * threshold for nu in WEAK_NU])])
        widths = {}
        records = spice.run_decks(decks, folder, jobs, label="weak width")
        for row, (threshold, state), deck_records in zip(WEAK_ROWS, thresholds, records):
            for nu, record in zip(WEAK_NU, deck_records):
                name = kit.vector_name(row[1])
                widths[(row[0], name) + row[2:] + (nu,)] = generated.interpret_width(
                    record, row[0], name, state)[2]
    return widths


@contextlib.contextmanager
def applied(settings):
    """The study settings of a variant, restored afterwards."""
    saved = {key: getattr(conditions, key) for key in settings}
    for key, value in settings.items():
        setattr(conditions, key, value)
    try:
        yield
    finally:
        for key, value in saved.items():
            setattr(conditions, key, value)


def run_variant(name, settings, build_root, jobs):
    with applied(settings):
        cpu = children_cpu()
        start = time.monotonic()
        plan = conditions.SAMPLE
        folder = Path(build_root) / name
        functions, netlists = qcrit.prepare(plan.cells, folder)
        results = generated.measure(plan, functions, netlists, folder, jobs)
        wall = time.monotonic() - start
        cpu = children_cpu() - cpu
    libraries = tables.build([], conditions.generated_settings(), results, conditions.NU)
    return results, libraries, wall, cpu


def ratios(reference, variant_library):
    """Each reference point against the variant's table at the same LET, as a share of its bound."""
    rows = []
    for result in reference:
        where = (result.cell, result.vector, result.s_t, result.s_l, result.cl, result.vdd, result.temp)
        other = variant_library[result.cell].lookup_threshold(result.vector, result.cl, result.vdd,
                                                              result.temp, result.s_t, result.s_l)
        if result.mark or isinstance(other, str):
            rows.append(where + ("let_th", 0.0, 0.0 if result.mark == other else float("inf")))
            continue
        floor = 0.1 / (conditions.CHARGE_PER_LET * conditions.COLLECTION_DEPTH)
        rows.append(where + ("let_th", 0.0, abs(other - result.let_th)
                             / max(0.02 * result.let_th, floor)))
        for nu, width in zip(conditions.NU, result.widths or ()):
            let = nu * result.let_th
            if let > conditions.LET_HIGH:
                break
            other_width = variant_library[result.cell].lookup_width(
                result.vector, result.cl, result.vdd, result.temp, let, result.s_t, result.s_l)
            if isinstance(width, str) or isinstance(other_width, str):
                ratio = 0.0 if width == other_width else float("inf")
            else:
                ratio = abs(other_width - width) / max(0.05 * width, 2.0)
            rows.append(where + ("width", nu, ratio))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="generated width of the CI sample under each step setting")
    parser.add_argument("--build", default="build/width_levers")
    parser.add_argument("--jobs", type=int, default=None)
    parser.add_argument("--out", default="doc/figures/width_levers.csv")
    parser.add_argument("--commit", required=True, help="commit the run was made at")
    arguments = parser.parse_args(argv)

    runs = []
    for name, settings in VARIANTS:
        results, libraries, wall, cpu = run_variant(name, settings, arguments.build, arguments.jobs)
        runs.append((name, settings, results, libraries, wall, cpu))
        print("%-16s %5d rows %7d transients %7.1f s wall %8.1f s CPU"
              % (name, len(results), sum(r.transients for r in results), wall, cpu))

    weak = [weak_rows(name, settings, arguments.build, arguments.jobs) for name, settings in VARIANTS]

    reference = runs[0][2]
    table = []
    for (name, settings, results, libraries, wall, cpu), weak_widths in zip(runs, weak):
        points = ratios(reference, libraries)
        for key, width in weak_widths.items():
            base = weak[0][key]
            points.append(key[:2] + key[2:4] + key[4:7] + ("weak_width", key[7],
                                                           abs(width - base) / max(0.05 * base, 2.0)))
        worst = max(points, key=lambda point: point[-1])
        for kind in ("let_th", "width", "weak_width"):
            of_kind = [point for point in points if point[7] == kind]
            worst_kind = max(of_kind, key=lambda point: point[-1])
            table.append({
                "variant": name,
                "long_run_ns": "%g" % (settings["LONG_RUN"] * 1e9),
                "long_step_ps": "%g" % (settings["LONG_STEP"] * 1e12),
                "long_method": settings["LONG_METHOD"],
                "rows": len(results),
                "transients": sum(r.transients for r in results),
                "wall_s": "%.0f" % wall,
                "cpu_s": "%.0f" % cpu,
                "figure": kind,
                "points": len(of_kind),
                "worst_bound_ratio": "%.3f" % worst_kind[-1],
                "worst_at": "%s %s st%d sl%d cl=%g vdd=%g temp=%g nu=%g"
                            % (worst_kind[:7] + (worst_kind[8],)),
            })
        print("%-16s worst %.3f of the bound at %s" % (name, worst[-1], worst[:7] + (worst[8],)))

    out = Path(arguments.out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with open(out, "w", newline="") as handle:
        handle.write("# generated by bench/width_levers.py on the CI sample, run at %s\n" % arguments.commit)
        writer = csv.DictWriter(handle, fieldnames=list(table[0]), lineterminator="\n")
        writer.writeheader()
        writer.writerows(table)
    print("wrote %s" % out)

    # a lever is taken only where every point stays within a quarter of its bound
    failed = sorted({row["variant"] for row in table if float(row["worst_bound_ratio"]) > QUARTER})
    if failed:
        print("beyond a quarter of the bound: %s" % ", ".join(failed))
    study = [name for name, settings in VARIANTS
             if all(getattr(conditions, key) == value for key, value in settings.items())]
    if len(study) != 1:
        print("no variant holds the study's own setting")
        return 1
    print("the study's setting is %s" % study[0])
    return 1 if study[0] in failed else 0


if __name__ == "__main__":
    sys.exit(main())
