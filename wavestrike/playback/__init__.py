# ---------------------------------------------------------------------------
# playback  signoff benches, table models against direct runs
# ---------------------------------------------------------------------------

from .common import PlaybackError
