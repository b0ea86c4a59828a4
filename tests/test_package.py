# ---------------------------------------------------------------------------
# test_package.py  the wheel holds every package of the source tree
# ---------------------------------------------------------------------------

import shutil
import subprocess
import sys
import zipfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def source_packages():
    return sorted(".".join(path.parent.relative_to(ROOT).parts)
                  for path in (ROOT / "wavestrike").rglob("__init__.py"))


@pytest.mark.slow
def test_wheel_installs_a_working_command(tmp_path):
    # the editable install of the set-up hides a package left off the list; the wheel
    # is built as the set-up builds the editable one, with setuptools in its own venv
    # from a copy, as setuptools would write its own build/lib into the library's
    source = tmp_path / "source"
    source.mkdir()
    shutil.copy(ROOT / "pyproject.toml", source)
    shutil.copytree(ROOT / "wavestrike", source / "wavestrike",
                    ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run([sys.executable, "-m", "pip", "wheel", "--no-deps",
                    "--quiet", "--wheel-dir", str(tmp_path / "wheel"), str(source)],
                   check=True, cwd=tmp_path)
    wheel, = (tmp_path / "wheel").glob("wavestrike-*.whl")
    with zipfile.ZipFile(wheel) as archive:
        packed = sorted(name.rsplit("/", 1)[0].replace("/", ".")
                        for name in archive.namelist() if name.endswith("/__init__.py"))
    assert packed == source_packages()
    assert "wavestrike.proof" in packed

    # a fresh venv that sees the set-up's packages but not the source tree
    venv = tmp_path / "venv"
    subprocess.run([sys.executable, "-m", "venv", "--system-site-packages", str(venv)], check=True)
    subprocess.run([str(venv / "bin" / "python"), "-m", "pip", "install", "--no-deps", "--quiet",
                    "--no-index", str(wheel)], check=True, cwd=tmp_path)
    done = subprocess.run([str(venv / "bin" / "wavestrike"), "--help"], cwd=tmp_path,
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "characterise" in done.stdout
