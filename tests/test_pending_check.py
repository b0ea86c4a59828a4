# ---------------------------------------------------------------------------
# test_pending_check.py  CI refuses an accuracy row on the pending list
# ---------------------------------------------------------------------------

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIMITS = sorted(str(path) for path in (ROOT / "signoff").glob("*.limits.toml"))

spec = importlib.util.spec_from_file_location("pending_check", ROOT / ".ci" / "pending_check.py")
pending_check = importlib.util.module_from_spec(spec)
spec.loader.exec_module(pending_check)

NAMES = sorted({name for name in pending_check.spec_names(LIMITS)})


def run(tmp_path, text, limits=LIMITS):
    path = tmp_path / "pending"
    path.write_text(text)
    return pending_check.main([str(path)] + list(limits))


def test_present_list_passes(capsys):
    assert pending_check.main([str(ROOT / "signoff" / "pending")] + LIMITS) == 0
    assert "none of them an accuracy row" in capsys.readouterr().out


def test_every_locked_row_is_read():
    assert set(NAMES) >= {"qcrit_error", "generated_width_error", "let_threshold_error",
                          "propagated_width_error", "pass_threshold_error", "output_edge_error"}


@pytest.mark.parametrize("name", NAMES)
def test_row_naming_a_spec_row_fails(tmp_path, capsys, name):
    text = (ROOT / "signoff" / "pending").read_text() + "models:spec:%s  missed by 3 %%\n" % name
    assert run(tmp_path, text) == 1
    assert name in capsys.readouterr().err
    assert run(tmp_path, "scope:%s  not built\n" % name) == 1


def test_spec_row_added_later_is_covered(tmp_path, capsys):
    limits = tmp_path / "later.limits.toml"
    limits.write_text('kind = "models"\n\n[[spec]]\nname = "glitch_energy_error"\nmax = 1.0\n')
    assert run(tmp_path, "lib:glitch_energy_error  missed\n", LIMITS + [str(limits)]) == 1
    assert run(tmp_path, "lib:glitch_energy_error  missed\n") == 0


@pytest.mark.parametrize("text, limits, message", [
    ("scope:paths\n", LIMITS, "row scope:paths gives no reason"),
    (None, LIMITS, "No such file"),
    ("scope:paths  not built\n", [], "no limits file given"),
    ("scope:paths  not built\n", ["missing.limits.toml"], "No such file"),
    ("scope:paths  not built\n", ["garbled"], "Expected ']]'"),
    ("scope:paths  not built\n", ["nameless"], "row 1 has no name"),
], ids=["no_reason", "missing_list", "no_limits", "missing_limits", "garbled_limits", "nameless_spec"])
def test_missing_or_garbled_input_fails(tmp_path, capsys, text, limits, message):
    (tmp_path / "garbled").write_text("[[spec]\nname = \n")
    (tmp_path / "nameless").write_text("[[spec]]\nmax = 1.0\n")
    limits = [str(tmp_path / name) if name in ("garbled", "nameless") else name for name in limits]
    path = tmp_path / "pending"
    if text is not None:
        path.write_text(text)
    assert pending_check.main([str(path)] + limits) == 1
    assert message in capsys.readouterr().err
