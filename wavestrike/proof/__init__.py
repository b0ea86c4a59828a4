# ---------------------------------------------------------------------------
# proof  library grids proved by direct runs, one module a metric
# ---------------------------------------------------------------------------

import subprocess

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
