# ---------------------------------------------------------------------------
# test_cli.py  command-line refusals
# ---------------------------------------------------------------------------

from wavestrike import cli


def test_cell_outside_the_plan_is_refused(capsys):
    assert cli.main(["characterise", "--sample", "--cells", "sg13g2_nokit_1"]) == 2
    assert "sg13g2_nokit_1 not in the plan's cells" in capsys.readouterr().err


def test_report_without_playback_is_refused(tmp_path, capsys):
    assert cli.main(["report", "--signoff", str(tmp_path), "--out", str(tmp_path / "out")]) == 2
    assert "no qcrit_playback.csv" in capsys.readouterr().err
