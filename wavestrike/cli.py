# ---------------------------------------------------------------------------
# cli.py  wavestrike command line
# ---------------------------------------------------------------------------

import argparse
import dataclasses
import resource
import sys
import time
from pathlib import Path

from . import conditions, findings, kit, proof, spice, tables
from . import playback as playback_module
from . import report as report_module
from .measure import generated, propagated, qcrit
from .playback import generated as playback_generated
from .playback import propagated as playback_propagated
from .playback import qcrit as playback_qcrit
from .proof import generated as generated_proof
from .proof import qcrit as gridproof


def summary_lines(cells, results):
    """Least and greatest critical charge of each cell, marks ranked as bounds."""
    lines = ["%-16s %8s %10s %10s  %s" % ("cell", "points", "least", "greatest", "least at")]
    for cell in cells:
        cell_results = [r for r in results if r.cell == cell]
        least = qcrit.least_qcrit(cell_results)
        greatest = qcrit.greatest_qcrit(cell_results)
        if least is None:
            lines.append("%-16s %8d  no points" % (cell, 0))
            continue
        lines.append("%-16s %8d %10s %10s  %s %s cl=%g vdd=%g temp=%g"
                     % (cell, len(cell_results), qcrit.format_qcrit(least),
                        "-" if greatest is None else qcrit.format_qcrit(greatest),
                        least.vector, least.strike, least.cl, least.vdd, least.temp))
    return lines


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def generated_summary_lines(cells, results, nu_of=None):
    """Least LET_TH and widest pulse up to LET 80 of each cell."""
    lines = ["%-16s %8s %10s %12s  %s" % ("cell", "rows", "least LET", "widest ps", "widest at")]
    for cell in cells:
        cell_results = [r for r in results if r.cell == cell]
        least = generated.least_threshold(cell_results)
        if least is None:
            continue
        nu = (nu_of or {}).get(cell, conditions.NU)
        points = [((result, let), width) for result in cell_results
                  for let, width in generated.widths_up_to(result, conditions.LET_HIGH, nu)]
        widest = generated.widest_pulse(points)
        least_text = least.mark or "%.4f" % least.let_th
        if widest is None:
            lines.append("%-16s %8d %10s %12s" % (cell, len(cell_results), least_text, "-"))
            continue
        (result, let), width = widest
        lines.append("%-16s %8d %10s %12s  %s LET %.3g cl=%g vdd=%g temp=%g"
                     % (cell, len(cell_results), least_text,
                        width if isinstance(width, str) else "%.1f" % width,
                        result.vector, let, result.cl, result.vdd, result.temp))
    return lines


def propagated_summary_lines(cells, results):
    """Least T_TH and widest output pulse of each cell."""
    lines = ["%-16s %8s %10s %12s  %s" % ("cell", "rows", "least T_TH", "widest ps", "least T_TH at")]
    for cell in cells:
        cell_results = [r for r in results if r.arc.cell == cell]
        least = propagated.least_threshold(cell_results)
        widest = propagated.widest_output(cell_results)
        if least is None:
            lines.append("%-16s %8d %10s" % (cell, len(cell_results), "filtered"))
            continue
        lines.append("%-16s %8d %10.2f %12.1f  pin %s side %s %s c_out=%g vdd=%g temp=%g t_edge=%g"
                     % (cell, len(cell_results), least.t_th, widest[1].t_out, least.arc.pin,
                        least.arc.side, least.arc.polarity, least.c_out, least.vdd, least.temp,
                        least.t_edge))
    return lines


def _cost_line(label, points, transients, wall, cpu):
    return ("%s: %d points, %d transients, %.1f s wall, %.1f s CPU, %.2f points per CPU-second"
            % (label, points, transients, wall, cpu, points / cpu if cpu > 0 else float("nan")))


def ledger_line(label, prefixes, since=0):
    """CPU of the decks a part used, as run now or as the cache recorded it."""
    entries = [entry for entry in spice.LEDGER[since:] if entry.label.split(" ")[0] in prefixes]
    run = [entry for entry in entries if not entry.cached]
    kept = [entry for entry in entries if entry.cached and entry.cpu is not None]
    unknown = len(entries) - len(run) - len(kept)
    return ("%s decks: %d, %d run now (%.1f s CPU), %d cached (%.1f s CPU when run)%s"
            % (label, len(entries), len(run), sum(entry.cpu for entry in run), len(kept),
               sum(entry.cpu for entry in kept),
               ", %d cached without a recorded cost" % unknown if unknown else ""))


def read_earlier(cells, folder, kept_metrics):
    """Models of the cells as they stand, for the metrics that a run keeps."""
    earlier = {}
    if not kept_metrics:
        return earlier
    for cell in cells:
        path = folder / ("%s.set" % cell)
        if not path.exists():
            continue
        try:
            earlier[cell] = tables.read_library(path)
        except tables.TableError as error:
            raise tables.TableError("cannot keep the %s of %s: %s"
                                    % (" and ".join(tables.METRIC_NAMES[m] for m in kept_metrics),
                                       cell, error)) from None
    return earlier


def restrict_sizes(plan, words):
    """The plan at some of its size pairs, for a library built a few pairs at a time."""
    wanted = []
    for word in words:
        pair = conditions.parse_pair(word)
        if pair in wanted:
            raise conditions.ConditionError("size pair %s given twice" % word)
        wanted.append(pair)
    every = set(plan.sizes) | {pair for _, pair in plan.extra_sizes}
    stray = [pair for pair in wanted if pair not in every]
    served = [pair for pair in stray if pair in plan.served]
    if served:
        raise conditions.ConditionError("; ".join(
            "size pair %dx%d is served by scaling from %dx%d, so give --sizes %dx%d"
            % (pair + 2 * conditions.serving_pair(pair, every)[0]) for pair in served))
    if stray:
        raise conditions.ConditionError("size pair %s is not in the plan, which holds %s"
                                        % (", ".join("%dx%d" % pair for pair in stray),
                                           " ".join("%dx%d" % pair for pair in sorted(every))))
    sizes = tuple(pair for pair in plan.sizes if pair in wanted)
    extra = tuple(item for item in plan.extra_sizes if item[1] in wanted)
    if not sizes:
        raise conditions.ConditionError("size pairs %s leave no pair common to every cell" % " ".join(words))
    served = tuple(pair for pair in plan.served if conditions.serving_pair(pair, sizes))
    return dataclasses.replace(plan, sizes=sizes, extra_sizes=extra, served=served)


def served_of(plan, cell):
    """(pair, held pair, k) of the pairs that a cell's tables serve by scaling."""
    return gridproof.served_pairs(plan.served, plan.sizes_of(cell))


def characterise(arguments):
    plan = conditions.SAMPLE if arguments.sample else conditions.LIBRARY
    if arguments.cells:
        unknown = sorted(set(arguments.cells) - set(plan.cells))
        if unknown:
            raise conditions.ConditionError("%s not in the plan's cells %s"
                                            % (", ".join(unknown), ", ".join(plan.cells)))
        plan = plan.with_cells(arguments.cells)
    if arguments.sizes:
        plan = restrict_sizes(plan, arguments.sizes)
    metrics = tuple(arguments.metrics or plan.metrics)
    unplanned = sorted(set(metrics) - set(plan.metrics + plan.optional_metrics))
    if unplanned:
        raise conditions.ConditionError("metric %s is not in the %s plan, which holds %s"
                                        % (", ".join(unplanned), "sample" if arguments.sample
                                           else "library",
                                           ", ".join(plan.metrics + plan.optional_metrics)))
    build_root = Path(arguments.build)
    out = build_root / ("sample" if arguments.sample else "lib")
    kept_metrics = [metric for metric in plan.metrics if metric not in metrics]
    earlier = read_earlier(plan.cells, out, kept_metrics)
    revision = proof.source_revision()
    ledger_start = len(spice.LEDGER)
    start = time.monotonic()
    cpu = children_cpu()
    functions, netlists = qcrit.prepare(plan.cells, build_root)
    costs = []

    # critical charge, with the grid proof on the library
    results, proofs, library_points = [], [], 0
    if "qcrit" in metrics:
        results = qcrit.run_jobs(qcrit.plan_decks(plan, functions, netlists), build_root,
                                 arguments.jobs)
        library_points = len(results)

        # The sample is not proved, to hold CI's time; the library always is.
        if not arguments.sample:
            results, proofs = gridproof.prove(plan, results, functions, netlists, build_root,
                                              arguments.jobs)
            for path in gridproof.write_reports(proofs, build_root / "proof", revision):
                print("wrote %s" % path)
        proof_points = sum(proof.checked for proof in proofs)
        costs.append(_cost_line("qcrit", len(results) + proof_points,
                                sum(r.transients for r in results),
                                time.monotonic() - start, children_cpu() - cpu))
    missed = {proof.cell for proof in proofs if proof.verdict != "proved"}

    # LET_TH and generated width, with the grid proof on the library
    generated_results, generated_proofs = [], []
    refined_cells = [cell for cell in plan.cells if cell not in missed and any(
        proof.cell == cell and proof.added for proof in proofs)]
    generated_plan = plan.with_cells([c for c in plan.cells if c not in refined_cells and c not in missed])
    for cell in refined_cells:
        print("generated width of %s not built: the critical-charge proof refined its grid, and "
              "generated width is measured on the plan's grid" % cell)
    if "generated" in metrics and generated_plan.cells:
        begun, cpu_begun = time.monotonic(), children_cpu()
        generated_results = generated.measure(generated_plan, functions, netlists, build_root,
                                              arguments.jobs)
        if not arguments.sample:
            # a split of the width grid adds critical-charge points beside it
            generated_results, refined, generated_proofs = generated_proof.prove(
                generated_plan, generated_results, functions, netlists, build_root, arguments.jobs,
                qcrit_results=[r for r in results if r.cell in generated_plan.cells]
                if "qcrit" in metrics else None)
            if "qcrit" in metrics:
                results = [r for r in results if r.cell not in generated_plan.cells] + refined
            for path in generated_proof.write_reports(generated_proofs, build_root / "proof", revision):
                print("wrote %s" % path)
        width_points = sum(len(r.widths or ()) for r in generated_results)
        proof_checks = sum(proof.checked for proof in generated_proofs)
        costs.append(_cost_line("generated", len(generated_results) + width_points + proof_checks,
                                sum(r.transients for r in generated_results),
                                time.monotonic() - begun, children_cpu() - cpu_begun))
    nu_of = {proof.cell: proof.nu for proof in generated_proofs}
    width_missed = {proof.cell for proof in generated_proofs if proof.verdict != "proved"}

    # pass threshold and propagated width, at S_T = 1 over C_OUT / S_T
    propagated_results = []
    if "propagated" in metrics:
        begun, cpu_begun = time.monotonic(), children_cpu()
        propagated_results = propagated.measure(plan, functions, netlists, build_root, arguments.jobs)
        nodes = sum(len(result.nodes) + (result.full is not None) + (result.knee is not None)
                    for result in propagated_results)
        costs.append(_cost_line("propagated", len(propagated_results) + nodes,
                                sum(result.transients for result in propagated_results),
                                time.monotonic() - begun, children_cpu() - cpu_begun))

    # one library a cell; a metric whose grid proof missed is left out, the other kept
    libraries = {}
    for cell in plan.cells:
        cell_results = [] if cell in missed else [r for r in results if r.cell == cell]
        cell_generated = [] if cell in width_missed else [r for r in generated_results if r.cell == cell]
        settings = conditions.generated_settings() if cell_generated else conditions.qcrit_settings()
        if cell_results or cell_generated:
            libraries.update(tables.build(cell_results, settings, cell_generated,
                                          nu_of.get(cell, conditions.NU)))

            # pairs served by scaling, whose checks the proofs ran with the held ones
            for pair, held, _ in served_of(plan, cell):
                if cell_results and proofs:
                    libraries[cell].served[("qcrit", pair)] = held
                if cell_generated and generated_proofs:
                    libraries[cell].served[("generated", pair)] = held

    for cell in plan.cells:
        cell_propagated = [r for r in propagated_results if r.arc.cell == cell]
        if cell_propagated:
            library = libraries.setdefault(cell, tables.SetLibrary(cell, ()))
            tables.add_propagation(library, cell_propagated, conditions.propagated_settings(),
                                   conditions.MU, plan.band, conditions.PROP_INTERPOLANT)

    # metrics of the plan left out of this run, kept from the earlier files
    for cell in plan.cells:
        if cell not in libraries and cell in earlier:
            libraries[cell] = tables.SetLibrary(cell, ())
        for metric in kept_metrics:
            if cell not in earlier:
                print("%s.set keeps no %s, because no earlier file was found"
                      % (cell, tables.METRIC_NAMES[metric]))
            elif not tables.keep_metric(libraries[cell], earlier[cell], metric):
                print("%s.set keeps no %s, because the earlier file held none"
                      % (cell, tables.METRIC_NAMES[metric]))

    for cell in plan.cells:
        path = out / ("%s.set" % cell)
        if cell in missed:
            print("left out the critical charge of %s: its grid proof missed" % cell)
        if cell in width_missed:
            print("left out the LET_TH and width of %s: their grid proof missed" % cell)
        if cell not in libraries or not libraries[cell].metrics:
            # an earlier file would hold tables that this run did not prove
            path.unlink(missing_ok=True)
            print("left out %s: this run keeps no metric of it" % cell)
            continue
        tables.write_library(libraries[cell], out)
        print("wrote %s" % path)

    if results:
        for line in summary_lines(plan.cells, results):
            print(line)
    if generated_results:
        for line in generated_summary_lines(plan.cells, generated_results, nu_of):
            print(line)
    for row in gridproof.summary_rows(proofs):
        print("grid proof %-16s %-7s %5d checks %2d splits worst %s at %s"
              % (row["cell"], row["verdict"], row["points_checked"], row["splits"],
                 row["worst_ratio"], row["worst_at"]))
    for row in generated_proof.summary_rows(generated_proofs):
        print("width proof %-16s %-7s %5d LET_TH and %5d width checks %2d splits worst %s and %s%s"
              % (row["cell"], row["verdict"], row["let_th_checks"], row["width_checks"], row["splits"],
                 row["worst_let_th_ratio"], row["worst_width_ratio"],
                 "" if row["reason"] == "-" else " (%s)" % row["reason"]))
    if propagated_results:
        for line in propagated_summary_lines(plan.cells, propagated_results):
            print(line)
    for line in costs:
        print(line)
    print(ledger_line("qcrit", ("qcrit", "proof", "refine"), ledger_start))
    print(ledger_line("generated", ("let_th", "width"), ledger_start))
    print(ledger_line("propagated", ("sense", "propagated"), ledger_start))
    if len(costs) > 1:
        print("whole run: %.1f s wall, %.1f s CPU" % (time.monotonic() - start, children_cpu() - cpu))
    if proofs:
        print("%d points on the library grid, %d added by splits, %d checked by the proof"
              % (library_points, len(results) - library_points,
                 sum(proof.checked for proof in proofs)))
    return 0


def report(arguments):
    rows = report_module.read_playback(arguments.signoff)
    generated_rows = report_module.read_generated_playback(arguments.signoff)
    propagated_rows = report_module.read_propagated_playback(arguments.signoff)
    print(report_module.format_report(rows))
    written = report_module.write_histograms(rows, arguments.out)
    print()
    print(report_module.format_generated_report(generated_rows))
    written += report_module.write_generated_histograms(generated_rows, arguments.out)
    print()
    print(report_module.format_propagated_report(propagated_rows, arguments.signoff))
    written += report_module.write_propagated_histograms(propagated_rows, arguments.out)
    written.append(report_module.write_delivered_current(arguments.build, arguments.out))
    for path in written:
        print("wrote %s" % path)
    return 0


def playback(arguments):
    if arguments.metric == "propagated":
        if arguments.sizes:
            raise playback_module.PlaybackError("the propagated playback runs at S_T = 1 and takes no "
                                                "--sizes")
        return playback_propagated.main(arguments)
    if not arguments.sizes:
        raise playback_module.PlaybackError("the %s playback needs --sizes" % arguments.metric)
    if arguments.metric == "generated":
        return playback_generated.main(arguments)
    return playback_qcrit.main(arguments)


def job_count(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError("%r is not a whole number" % text) from None
    if value < 1:
        raise argparse.ArgumentTypeError("needs at least one job, not %d" % value)
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="wavestrike")
    commands = parser.add_subparsers(dest="command", required=True)

    run = commands.add_parser("characterise", help="simulate and write the table models")
    run.add_argument("--sample", action="store_true", help="the fixed CI sample only")
    run.add_argument("--cells", nargs="+", help="rebuild only these cells of the plan")
    run.add_argument("--sizes", nargs="+", metavar="S_TxS_L",
                     help="only these size pairs of the plan (default: every pair)")
    run.add_argument("--metrics", nargs="+", choices=conditions.METRICS,
                     help="only these metrics (default: every metric of the plan)")
    run.add_argument("--jobs", type=job_count, default=None,
                     help="parallel ngspice runs (default: one per usable core)")
    run.add_argument("--build", default="build", help="build folder")
    run.set_defaults(handler=characterise)

    back = commands.add_parser("playback", help="signoff bench: library against direct runs")
    back.add_argument("metric", choices=["qcrit", "generated", "propagated"])
    back.add_argument("--library", required=True, help="folder of CELL.set files")
    back.add_argument("--cells", nargs="+", required=True)
    back.add_argument("--sizes", nargs="+", help="size pairs S_TxS_L of every cell (1x1), or CELL:S_TxS_L of one; qcrit and generated only")
    back.set_defaults(handler=playback)

    ranking = commands.add_parser("findings", help="cell rankings, hardening worst cases and Q_CRIT trends")
    ranking.add_argument("--library", default="build/lib", help="folder of CELL.set files")
    ranking.add_argument("--cells", nargs="+", default=list(kit.CELL_SET))
    ranking.add_argument("--out", default="build/report", help="folder for the CSV files")
    ranking.set_defaults(handler=findings.main)

    summary = commands.add_parser("report", help="playback error histograms, delivered current")
    summary.add_argument("--signoff", default="build/signoff/sample", help="signoff output folder")
    summary.add_argument("--out", default="build/report", help="folder for the histograms")
    summary.add_argument("--build", default="build", help="build folder for the strike traces")
    summary.set_defaults(handler=report)

    arguments = parser.parse_args(argv)
    try:
        return arguments.handler(arguments)
    except (kit.KitError, spice.DeckError, spice.CacheError, tables.TableError,
            conditions.ConditionError, qcrit.MeasureError, playback_module.PlaybackError,
            gridproof.ProofError, generated_proof.ProofError, findings.FindingsError,
            report_module.ReportError) as error:
        print("wavestrike: %s" % error, file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
