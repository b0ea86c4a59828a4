# ---------------------------------------------------------------------------
# proof  library grids proved by direct runs, one module a metric
# ---------------------------------------------------------------------------

import csv
import subprocess
from pathlib import Path

from .. import kit


def source_revision():
    """Commit of the checkout, marked dirty when it holds changes; unknown outside git."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=kit.PROJECT_ROOT,
                                capture_output=True, text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=kit.PROJECT_ROOT, capture_output=True, text=True,
                                 check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return commit + ("-dirty" if changes else "")


def write_tables(folder, stem, title, summary_columns, summary, check_columns, checks):
    """A proof's summary (STEM.csv, under a title line) and its checks (STEM_points.csv)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = (folder / ("%s.csv" % stem), folder / ("%s_points.csv" % stem))
    for path, columns, rows, heading in ((paths[0], summary_columns, summary, title),
                                         (paths[1], check_columns, checks, None)):
        with open(path, "w", newline="") as handle:
            if heading:
                handle.write("# %s\n" % heading)
            writer = csv.DictWriter(handle, fieldnames=columns, lineterminator="\n")
            writer.writeheader()
            writer.writerows(rows)
    return paths
