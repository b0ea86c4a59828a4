# ---------------------------------------------------------------------------
# test_propagated_band.py  band points scored with the band removed
# ---------------------------------------------------------------------------

import csv
import importlib.util

import pytest

from wavestrike import kit, tables

SPEC = importlib.util.spec_from_file_location("propagated_band", kit.PROJECT_ROOT / "bench" / "propagated_band.py")
band = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(band)

COLUMNS = ("corner", "cell", "pin", "side", "polarity", "output", "c_out_ff", "edge_ps", "vdd", "temp",
           "kind", "mu", "t_in_ps", "library", "direct", "ratio", "scored")


class Library:
    """Answers T_OUT = T_IN - 10 ps and an edge of 50 ps, filtered below 20 ps."""
    band = 1.1

    def lookup_propagated(self, pin, side, polarity, c_out, vdd, temp, t_edge, t_in):
        assert self.band is None
        if t_in < 20.0:
            return tables.FILTERED
        return tables.Propagated(t_in - 10.0, 0.7, 50.0)


def playback(tmp_path, corners):
    for corner, rows in corners.items():
        folder = tmp_path / corner
        folder.mkdir(parents=True)
        with open(folder / "propagated_playback.csv", "w", newline="") as handle:
            writer = csv.writer(handle)
            writer.writerow(COLUMNS)
            for kind, mu, t_in, direct, scored in rows:
                writer.writerow((corner, "sg13g2_inv_1", "A", "-", "positive", "negative", 4.5, 70, 0.9, 25,
                                 kind, mu, t_in, "band", direct, "", scored))
    return tmp_path


@pytest.fixture
def library(monkeypatch):
    monkeypatch.setattr(band.tables, "read_library", lambda path: Library())


def scores(capsys):
    lines = capsys.readouterr().out.splitlines()[1:]
    return {tuple(line.split()[:4]): line.split()[4:] for line in lines}


def test_worst_corner_is_picked_in_both_orders(tmp_path, library, capsys):
    # T_OUT 90 against 100 (ratio 2) at one corner and 92 (ratio 0.43) at the other
    first = playback(tmp_path / "first", {"a": [("t_out", "1.03", 100.0, 100.0, "band")],
                                          "b": [("t_out", "1.03", 100.0, 92.0, "band")]})
    second = playback(tmp_path / "second", {"a": [("t_out", "1.03", 100.0, 92.0, "band")],
                                            "b": [("t_out", "1.03", 100.0, 100.0, "band")]})
    band.main([str(first)])
    assert scores(capsys)[("sg13g2_inv_1", "t_out", "mu", "1.03")] == ["2", "1", "2.00", "a"]
    band.main([str(second)])
    assert scores(capsys)[("sg13g2_inv_1", "t_out", "mu", "1.03")] == ["2", "1", "2.00", "b"]


def test_miss_starts_just_past_the_bound(tmp_path, library, capsys):
    # edge 50 ps against 47.6 and 47.7 ps: 2.4 and 2.3 ps over a 2.385 ps bound
    folder = playback(tmp_path, {"a": [("edge", "1.08", 100.0, 47.6, "band"),
                                       ("edge", "1.08", 100.0, 47.62, "band")]})
    band.main([str(folder)])
    assert scores(capsys)[("sg13g2_inv_1", "edge", "mu", "1.08")][:2] == ["2", "1"]


def test_scored_points_and_filtered_answers(tmp_path, library, capsys):
    folder = playback(tmp_path, {"a": [("t_out", "1.03", 15.0, "filtered", "band"),
                                       ("t_out", "1.08", 15.0, 12.0, "band"),
                                       ("t_out", "1.3", 100.0, 50.0, "yes")]})
    band.main([str(folder)])
    table = scores(capsys)
    assert table[("sg13g2_inv_1", "t_out", "mu", "1.03")] == ["1", "0", "0.00", "a"]
    assert table[("sg13g2_inv_1", "t_out", "mu", "1.08")] == ["1", "1", "10.00", "a"]
    assert ("sg13g2_inv_1", "t_out", "mu", "1.3") not in table


def test_missing_playback_fails(tmp_path, library):
    with pytest.raises(SystemExit):
        band.main([str(tmp_path / "none")])


def test_garbled_playback_fails(tmp_path, library):
    (tmp_path / "a").mkdir()
    (tmp_path / "a" / "propagated_playback.csv").write_text("corner,cell\na,sg13g2_inv_1\n")
    with pytest.raises(SystemExit):
        band.main([str(tmp_path)])
