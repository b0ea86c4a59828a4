#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# pending_check.py  no accuracy gate stands on the pending list
# ---------------------------------------------------------------------------

import sys
import tomllib
from pathlib import Path

# gates that no limits file of the project names yet
GATES = (":spec", "path_width", "reference", "arcs", "kit_median", "unseen", "timed_path")


class PendingError(ValueError):
    pass


def spec_names(paths):
    """Names of every [[spec]] row of the limits files."""
    if not paths:
        raise PendingError("no limits file given")
    names = []
    for path in paths:
        try:
            rows = tomllib.loads(Path(path).read_text()).get("spec", [])
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise PendingError("%s: %s" % (path, error)) from None
        for number, row in enumerate(rows, 1):
            name = row.get("name") if isinstance(row, dict) else None
            if not isinstance(name, str) or not name.strip():
                raise PendingError("%s: [[spec]] row %d has no name" % (path, number))
            names.append(name)
    return names


def pending_rows(path):
    """(key, reason) of each row of the pending list."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise PendingError(str(error)) from None
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        words = line.split(None, 1)
        if len(words) < 2:
            raise PendingError("%s line %d: row %s gives no reason" % (path, number, words[0]))
        rows.append((words[0], words[1]))
    return rows


def accuracy_rows(rows, names):
    gates = GATES + tuple(names)
    return [key for key, _ in rows if any(gate in key for gate in gates)]


def main(argv):
    if not argv:
        print("usage: pending_check.py PENDING LIMITS...", file=sys.stderr)
        return 2
    try:
        names = spec_names(argv[1:])
        rows = pending_rows(argv[0])
    except PendingError as error:
        print("CI: the pending check cannot run: %s" % error, file=sys.stderr)
        return 1
    accuracy = accuracy_rows(rows, names)
    if accuracy:
        print("CI: an accuracy row stands on the pending list: %s" % " ".join(accuracy), file=sys.stderr)
        return 1
    print("CI: %d rows pending, none of them an accuracy row (%s)"
          % (len(rows), ", ".join(sorted(set(names)))))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
