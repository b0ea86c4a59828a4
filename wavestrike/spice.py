# ---------------------------------------------------------------------------
# spice.py  deck rendering, ngspice runs, log parsing, cache
# ---------------------------------------------------------------------------

import concurrent.futures
import csv
import functools
import hashlib
import io
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from . import kit

PARSER_VERSION = "wavestrike-log-2"
DECK_FOLDER = kit.PROJECT_ROOT / "decks"
TAG = "@ws"

# Lines that void a whole deck, because a transient that stops early still
# leaves a plot that meas reads without complaint.
FAILURE_PATTERNS = ("aborted", "Timestep too small", "Error", "failed!")


class DeckError(RuntimeError):
    pass


class CacheError(RuntimeError):
    pass


# ---------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------


@dataclass
class Deck:
    name: str
    text: str
    files: dict = field(default_factory=dict)      # name in run folder -> text
    expected_failures: tuple = ()                  # measure names allowed to fail
    points: int = 0

    @property
    def key(self):
        digest = hashlib.sha256()
        for part in (PARSER_VERSION, ngspice_version(), self.text):
            digest.update(part.encode())
            digest.update(b"\0")
        for name in sorted(self.files):
            digest.update(name.encode() + b"\0" + self.files[name].encode() + b"\0")
        digest.update(model_digest().encode())
        return digest.hexdigest()


def digest(text):
    return hashlib.sha256(text.encode()).hexdigest()


def render(template_name, values):
    path = DECK_FOLDER / template_name
    if not path.is_file():
        raise DeckError("deck template %s not found in %s" % (template_name, DECK_FOLDER.name))
    text = path.read_text()
    unused = set(values)

    def substitute(match):
        name = match.group(1)
        if name not in values:
            raise DeckError("template %s needs a value for {{%s}}" % (template_name, name))
        unused.discard(name)
        return str(values[name])

    text = re.sub(r"\{\{\s*(\w+)\s*\}\}", substitute, text)
    if unused:
        raise DeckError("template %s has no place for %s" % (template_name, ", ".join(sorted(unused))))
    return text


@functools.lru_cache(maxsize=None)
def ngspice_version():
    result = subprocess.run([kit.tool("ngspice"), "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip(" *")
    raise DeckError("ngspice -v printed no version line")


@functools.lru_cache(maxsize=None)
def model_digest(kit_name=kit.KIT):
    digest = hashlib.sha256()
    for path in kit.model_files(kit_name):
        digest.update(path.name.encode() + b"\0")
        digest.update(path.read_bytes())
    return digest.hexdigest()


# ---------------------------------------------------------------------------
# Running one deck
# ---------------------------------------------------------------------------


def prepare_folder(folder, deck_text, files=None, kit_name=kit.KIT):
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    init = kit.spiceinit(kit_name).read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    for name, text in (files or {}).items():
        (folder / name).write_text(text)
    (folder / "deck.sp").write_text(deck_text)
    return folder / "deck.sp"


def ngspice_environment(kit_name=kit.KIT):
    env = dict(os.environ)
    env["PDK"] = kit_name
    env["OMP_NUM_THREADS"] = "1"
    return env


def run_deck(deck, folder):
    """Run one deck in its folder and return its parsed point records."""
    path = prepare_folder(folder, deck.text, deck.files)
    log_path = Path(folder) / "deck.log"
    with open(log_path, "w") as log:
        result = subprocess.run([kit.tool("ngspice"), "-b", path.name], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT,
                                env=ngspice_environment(), stdin=subprocess.DEVNULL)
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise DeckError("ngspice exited with %d on deck %s (folder %s)"
                        % (result.returncode, deck.name, folder))
    try:
        return parse_log(text, deck.expected_failures)
    except DeckError as error:
        raise DeckError("deck %s (folder %s): %s" % (deck.name, folder, error)) from None


# ---------------------------------------------------------------------------
# Log parsing
# ---------------------------------------------------------------------------


def _number(text):
    try:
        return float(text)
    except ValueError:
        return None


def parse_tagged(line):
    words = line.split()
    if len(words) < 2 or words[0] != TAG:
        raise DeckError("unreadable tagged line %r" % line)
    fields = {}
    for word in words[2:]:
        key, sign, value = word.partition("=")
        if not sign or not key or not value or key in fields:
            raise DeckError("unreadable field %r in line %r" % (word, line))
        fields[key] = value
    return words[1], fields


def crossed(fields):
    """True where a transient's last value lies at or past its named stop level.

    A deck that stops at the first crossing (ngspice's stop when) names the level
    as stop_below or stop_above; only then may a transient end before its stop time.
    The echoed value is rounded to six digits, so a crossing by less than that
    prints as the level itself.
    """
    end = _number(fields.get("vend", ""))
    below = _number(fields.get("stop_below", ""))
    above = _number(fields.get("stop_above", ""))
    if end is None or (below is None) == (above is None):
        return False
    return end <= below if below is not None else end >= above


def parse_log(text, expected_failures=()):
    """Points of a deck log; any sign of a failed run voids the whole deck."""
    points = []
    ended = False
    transients = 0
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if any(pattern in stripped for pattern in FAILURE_PATTERNS):
            if not ("failed!" in stripped
                    and any(re.search(r"\b%s\b" % re.escape(name), stripped)
                            for name in expected_failures)):
                raise DeckError("line %d reports a failure: %s" % (number, stripped))
            continue
        if not stripped.startswith(TAG):
            continue
        if ended:
            raise DeckError("line %d follows the end mark: %s" % (number, stripped))
        tag, fields = parse_tagged(stripped)
        if tag == "tran":
            reached = _number(fields.get("tend", ""))
            stop = _number(fields.get("tstop", ""))
            if reached is None or stop is None:
                raise DeckError("line %d: transient end time unreadable: %s" % (number, stripped))
            if reached < stop * (1 - 1e-6) and not crossed(fields):
                raise DeckError("line %d: transient stopped at %g s of %g s, short of a crossing"
                                % (number, reached, stop))
            transients += 1
        elif tag == "point":
            if "transients" in fields:
                raise DeckError("line %d: a point may not set its own transient count" % number)
            fields["transients"] = str(transients)
            transients = 0
            points.append(fields)
        elif tag == "unrecovered":
            raise DeckError("line %d: the struck node did not recover within its stop time, "
                            "nor at twice it: %s" % (number, stripped))
        elif tag == "end":
            count = _number(fields.get("points", ""))
            if count is None or int(count) != len(points):
                raise DeckError("end mark counts %s points, the log holds %d"
                                % (fields.get("points"), len(points)))
            ended = True
        else:
            raise DeckError("line %d has unknown tag %r" % (number, tag))
    if not ended:
        raise DeckError("log has no end mark, so ngspice stopped early")
    return points


# ---------------------------------------------------------------------------
# Cache
# ---------------------------------------------------------------------------

END_MARK = "# end of results, rows="


def write_results(path, records):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = sorted({key for record in records for key in record})
    buffer = io.StringIO()
    writer = csv.DictWriter(buffer, fieldnames=columns, lineterminator="\n")
    writer.writeheader()
    for record in records:
        writer.writerow(record)
    buffer.write("%s%d\n" % (END_MARK, len(records)))
    temporary = path.with_name(path.name + ".tmp%d" % os.getpid())
    temporary.write_text(buffer.getvalue())
    os.replace(temporary, path)


def read_results(path):
    text = Path(path).read_text()
    lines = text.splitlines()
    if not lines or not lines[-1].startswith(END_MARK):
        raise CacheError("results file %s is truncated (no end mark)" % path)
    try:
        expected = int(lines[-1][len(END_MARK):])
    except ValueError:
        raise CacheError("results file %s has a garbled end mark" % path) from None
    rows = list(csv.DictReader(io.StringIO("\n".join(lines[:-1]) + "\n")))
    if len(rows) != expected:
        raise CacheError("results file %s holds %d rows, its end mark says %d"
                         % (path, len(rows), expected))
    for row in rows:
        if None in row or any(value is None for value in row.values()):
            raise CacheError("results file %s has a short or long row" % path)
    return rows


COST_COLUMNS = "cpu_s,wall_s"


class Cache:
    def __init__(self, root):
        self.root = Path(root)

    def path(self, key):
        return self.root / key / "results.csv"

    def get(self, deck):
        path = self.path(deck.key)
        if not path.exists():
            return None
        return read_results(path)

    def put(self, deck, records, cost=None):
        write_results(self.path(deck.key), records)
        if cost is not None:
            path = self.path(deck.key).with_name("cost.csv")
            temporary = path.with_name(path.name + ".tmp%d" % os.getpid())
            temporary.write_text("%s\n%.3f,%.3f\n" % ((COST_COLUMNS,) + tuple(cost)))
            os.replace(temporary, path)

    def cost(self, deck):
        """(CPU s, wall s) of the run that filled a deck's entry; None where none was kept."""
        path = self.path(deck.key).with_name("cost.csv")
        if not path.exists():
            return None
        lines = path.read_text().split("\n")
        try:
            if lines[0] != COST_COLUMNS or lines[2:] != [""]:
                raise ValueError
            cpu, wall = (float(word) for word in lines[1].split(","))
        except ValueError:
            raise CacheError("cost file %s is garbled" % path) from None
        if not (cpu >= 0 and wall >= 0):
            raise CacheError("cost file %s holds a negative or nan time" % path)
        return cpu, wall


# ---------------------------------------------------------------------------
# Pool
# ---------------------------------------------------------------------------


def _children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def _worker(deck, folder):
    # a pool process runs one ngspice at a time, so its children's CPU is the deck's
    cpu, wall = _children_cpu(), time.monotonic()
    records = run_deck(deck, folder)
    cost = (_children_cpu() - cpu, time.monotonic() - wall)
    shutil.rmtree(folder, ignore_errors=True)
    return records, cost


@dataclass(frozen=True)
class DeckCost:
    label: str
    name: str
    cpu: float             # s, None where the cache kept no cost
    wall: float
    cached: bool


# every deck that run_decks has returned in this process, run or cached
LEDGER = []


class Progress:
    def __init__(self, total, label, stream=sys.stderr):
        self.total = total
        self.label = label
        self.done = 0
        self.cached = 0
        self.stream = stream
        self.start = time.monotonic()

    def step(self, cached=False):
        self.done += 1
        self.cached += int(cached)
        width = 30
        filled = int(width * self.done / max(self.total, 1))
        elapsed = time.monotonic() - self.start
        self.stream.write("%s [%s%s] %d/%d decks, %d cached, %.0f s\n"
                          % (self.label, "#" * filled, "." * (width - filled),
                             self.done, self.total, self.cached, elapsed))
        self.stream.flush()


def usable_cores():
    return len(os.sched_getaffinity(0)) if hasattr(os, "sched_getaffinity") else os.cpu_count() or 1


def run_decks(decks, build_root, jobs=None, label="ngspice", stream=sys.stderr):
    """Records of every deck, in order; cached decks are not run again."""
    if jobs is None:
        jobs = usable_cores()
    elif not isinstance(jobs, int) or jobs < 1:
        raise DeckError("needs at least one parallel job, not %r" % (jobs,))
    build_root = Path(build_root)
    cache = Cache(build_root / "cache")
    results = [None] * len(decks)
    progress = Progress(len(decks), label, stream)
    pending = []
    costs = [None] * len(decks)
    for index, deck in enumerate(decks):
        records = cache.get(deck)
        if records is None:
            pending.append(index)
        else:
            results[index] = records
            kept = cache.cost(deck)
            costs[index] = DeckCost(label, deck.name, *(kept or (None, None)), cached=True)
            progress.step(cached=True)

    failures = []
    if pending:
        with concurrent.futures.ProcessPoolExecutor(max_workers=jobs) as pool:
            futures = {}
            for index in pending:
                deck = decks[index]
                folder = build_root / "runs" / ("%s-%s" % (deck.name, deck.key[:12]))
                shutil.rmtree(folder, ignore_errors=True)
                futures[pool.submit(_worker, deck, folder)] = index
            for future in concurrent.futures.as_completed(futures):
                index = futures[future]
                try:
                    records, cost = future.result()
                except Exception as error:       # every failed deck is reported
                    failures.append(str(error))
                    progress.step()
                    continue
                cache.put(decks[index], records, cost)
                results[index] = records
                costs[index] = DeckCost(label, decks[index].name, *cost, cached=False)
                progress.step()
    if failures:
        raise DeckError("%d of %d decks failed:\n  %s"
                        % (len(failures), len(decks), "\n  ".join(failures)))
    LEDGER.extend(costs)
    return results
