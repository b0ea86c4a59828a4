#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# session_vs_process.py  critical-charge throughput, one session against many
# ---------------------------------------------------------------------------

import argparse
import math
import os
import re
import resource
import statistics
import subprocess
import sys
import tempfile
import time
from pathlib import Path

from wavestrike import conditions, kit, spice
from wavestrike.measure import qcrit

CELL = "sg13g2_inv_1"
VECTOR = {"A": 0}
S_T = 1
S_L = 1
CL = 2.0                       # fF
TEMP = 25.0                    # C
VDD = (0.8, 1.0, 1.2)          # V
OP_CHARGE = "0.001"            # fC, as the session deck's operating point
TEMPLATE = Path(__file__).resolve().with_name("single_strike.sp")


# ---------------------------------------------------------------------------
# Measurement
# ---------------------------------------------------------------------------


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def measured(action, *arguments):
    """Result of an action, with the CPU seconds of its finished children and wall seconds."""
    cpu = children_cpu()
    wall = time.perf_counter()
    result = action(*arguments)
    return result, children_cpu() - cpu, time.perf_counter() - wall


def pin_one_core():
    cores = sorted(os.sched_getaffinity(0))
    os.sched_setaffinity(0, cores[:1])
    return len(os.sched_getaffinity(0))


# ---------------------------------------------------------------------------
# One ngspice process per analysis
# ---------------------------------------------------------------------------


def render(values):
    def substitute(match):
        name = match.group(1)
        if name not in values:
            raise spice.DeckError("template %s needs a value for {{%s}}" % (TEMPLATE.name, name))
        return str(values[name])

    return re.sub(r"\{\{\s*(\w+)\s*\}\}", substitute, TEMPLATE.read_text())


class SingleRunner:
    def __init__(self, function, netlists, files, folder):
        inputs, nodes = qcrit.fixture_lines(function, netlists[CELL], VECTOR)
        self.fixed = {
            "cell":      CELL,
            "vector":    kit.vector_name(VECTOR),
            "s_t":       S_T,
            "inputs":    inputs,
            "dut_nodes": nodes,
            "load":      qcrit.load_lines(S_L),
            "cl":        "%g" % CL,
            "temp":      "%g" % TEMP,
            "tau_rise":  "%g" % conditions.TAU_RISE,
            "tau_fall":  "%g" % conditions.TAU_FALL,
            "step":      "%g" % conditions.STRIKE_STEP,
            "stop":      "%g" % conditions.STRIKE_STOP,
        }
        self.files = files
        self.folder = Path(folder)
        self.ngspice = kit.tool("ngspice")
        self.runs = 0

    def run(self, **values):
        path = spice.prepare_folder(self.folder, render({**self.fixed, **values}), self.files)
        log_path = self.folder / "deck.log"
        with open(log_path, "w") as log:
            result = subprocess.run([self.ngspice, "-b", path.name], cwd=self.folder,
                                    stdout=log, stderr=subprocess.STDOUT,
                                    env=spice.ngspice_environment(), stdin=subprocess.DEVNULL)
        self.runs += 1
        if result.returncode != 0:
            raise spice.DeckError("ngspice exited with %d on %s (folder %s)"
                                  % (result.returncode, TEMPLATE.name, self.folder))
        return spice.parse_log(log_path.read_text(errors="replace"))[0]

    def operating_point(self, vdd):
        return self.run(vdd="%g" % vdd, q=OP_CHARGE, dir=1, state=0, transient=0)

    def upset(self, vdd, sign, state, charge):
        fields = self.run(vdd="%g" % vdd, q=charge, dir=sign, state=state, transient=1)
        return float(fields["upset"]) != 0


def process_records(runner, vdd_values):
    """Point records in the session deck's format, bisected in Python."""
    records = []
    for vdd in vdd_values:
        operating = runner.operating_point(vdd)
        state = int(operating["state"])
        for flip in (1, -1):
            sign = flip if state == 1 else -flip
            low = "%g" % conditions.Q_LOW_FC
            high = "%g" % conditions.Q_HIGH_FC
            upset_high = runner.upset(vdd, sign, state, high)

            # bisection
            if upset_high:
                for _ in range(conditions.BISECTION_STEPS):
                    # The midpoint is rounded to six digits, because the session
                    # deck keeps it in a string variable and the brackets must match.
                    middle = "%g" % math.sqrt(float(low) * float(high))
                    if runner.upset(vdd, sign, state, middle):
                        high = middle
                    else:
                        low = middle

            records.append({
                "cl": "%g" % CL, "vdd": "%g" % vdd, "temp": "%g" % TEMP,
                "flip": str(flip), "state": str(state), "vout": operating["vout"],
                "sign": str(sign), "upset_high": str(int(upset_high)),
                "q_lo": low, "q_hi": high,
            })
    return records


# ---------------------------------------------------------------------------
# Comparison
# ---------------------------------------------------------------------------


def results(records, state):
    found = {}
    for record in records:
        result = qcrit.interpret(record, CELL, kit.vector_name(VECTOR), state, S_T, S_L)
        found[(result.vdd, result.strike)] = result
    return found


def bracket_tolerance():
    ratio = conditions.Q_HIGH_FC / conditions.Q_LOW_FC
    return ratio ** (0.5 ** conditions.BISECTION_STEPS) - 1


def compare(session, process):
    """Rows of vdd, strike, both values and relative difference, and a flag for any mismatch."""
    rows = []
    mismatch = set(session) != set(process)
    for key in sorted(set(session) & set(process)):
        first, second = session[key], process[key]
        if first.qcrit is None or second.qcrit is None:
            difference = None
            mismatch |= first.mark != second.mark
        else:
            difference = second.qcrit / first.qcrit - 1
            mismatch |= abs(difference) > bracket_tolerance()
        rows.append((key[0], key[1], first, second, difference))
    return rows, mismatch


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------


def charge_text(result):
    if result.qcrit is None:
        return result.mark
    return "%.4f" % result.qcrit


def print_charges(rows):
    print("Critical charge of %s at %s, S_T=%d S_L=%d, C_L %g fF, %g C:"
          % (CELL, kit.vector_name(VECTOR), S_T, S_L, CL, TEMP))
    print("  %-6s %-12s %12s %12s %12s" % ("VDD V", "strike", "session fC", "process fC", "difference"))
    for vdd, strike, first, second, difference in rows:
        text = "-" if difference is None else "%+.2e" % difference
        print("  %-6g %-12s %12s %12s %12s"
              % (vdd, strike, charge_text(first), charge_text(second), text))
    print("  Brackets agree when the difference is within %.2e." % bracket_tolerance())


def print_throughput(points, runs, samples):
    print("Throughput, median over %d repeats:" % len(samples["session"]))
    print("  %-8s %7s %13s %8s %8s %17s"
          % ("side", "points", "ngspice runs", "CPU s", "wall s", "points per CPU-s"))
    rates = {}
    for side in ("session", "process"):
        cpu = statistics.median(sample[0] for sample in samples[side])
        wall = statistics.median(sample[1] for sample in samples[side])
        rates[side] = points / cpu
        print("  %-8s %7d %13d %8.2f %8.2f %17.3f"
              % (side, points, runs[side], cpu, wall, rates[side]))
    print("Ratio session/process of points per CPU-second: %.2f"
          % (rates["session"] / rates["process"]))


# ---------------------------------------------------------------------------
# Main
# ---------------------------------------------------------------------------


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Points per CPU-second of the one-session critical-charge deck "
                    "against one ngspice process per analysis.")
    parser.add_argument("--repeat", type=int, default=1, help="repeats, the median is reported")
    parser.add_argument("--vdd", type=float, nargs="+", default=VDD, help="supply values in V")
    args = parser.parse_args(argv)
    if args.repeat < 1:
        parser.error("--repeat must be at least 1")

    # fixture and deck
    cores = pin_one_core()
    function = kit.cell_functions([CELL])[CELL]
    netlists = {CELL: kit.subcircuit(CELL), kit.LOAD_SUBCIRCUIT: kit.load_netlist()}
    deck = qcrit.make_deck(CELL, function, netlists, VECTOR, S_T, S_L, (CL,), tuple(args.vdd), (TEMP,))
    state = function.evaluate(VECTOR)
    print(spice.ngspice_version())
    print("Cores used: %d" % cores)

    # repeats
    samples = {"session": [], "process": []}
    runs = {"session": 1}
    mismatch = False
    with tempfile.TemporaryDirectory(prefix="wavestrike-bench-") as root:
        for repeat in range(args.repeat):
            records, cpu, wall = measured(spice.run_deck, deck, Path(root) / "session")
            samples["session"].append((cpu, wall))
            session = results(records, state)

            runner = SingleRunner(function, netlists, deck.files, Path(root) / "process")
            records, cpu, wall = measured(process_records, runner, args.vdd)
            samples["process"].append((cpu, wall))
            runs["process"] = runner.runs
            process = results(records, state)

            rows, different = compare(session, process)
            mismatch |= different
            print("Repeat %d of %d: session %.2f CPU s, process %.2f CPU s"
                  % (repeat + 1, args.repeat, samples["session"][-1][0], cpu))

    print()
    print_charges(rows)
    print()
    print_throughput(deck.points, runs, samples)
    if mismatch:
        print("The two sides disagree beyond the bisection resolution.")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
