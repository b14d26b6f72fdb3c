import os
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"


def kit_files():
    makefile = (ROOT / "Makefile").read_text()
    folder = re.search(r"^KIT\s*:=\s*(\S+)$", makefile, re.M)[1]
    return [f"{folder}/{name}" for name in re.search(r"^KIT_FILES\s*:=\s*(.+)$", makefile, re.M)[1].split()]


def check(pdk_root):
    env = {name: value for name, value in os.environ.items() if name != "PDK_ROOT"}
    if pdk_root is not None:
        env["PDK_ROOT"] = str(pdk_root)
    return subprocess.run(["make", "-s", "--no-print-directory", "kit"], cwd=ROOT, env=env, capture_output=True, text=True)


@pytest.mark.parametrize("pdk_root", [None, "", CASES / "pdk"])
def test_kit_check_fails_without_the_kit_and_names_pdk_root(pdk_root):
    done = check(pdk_root)
    assert done.returncode != 0
    assert "PDK_ROOT" in done.stderr


def test_kit_check_passes_on_a_whole_kit_and_names_a_missing_file(tmp_path):
    files = kit_files()
    assert len(files) >= 3
    for name in files:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text("* stand-in\n")
    assert check(tmp_path).returncode == 0
    (tmp_path / files[-1]).unlink()
    done = check(tmp_path)
    assert done.returncode != 0
    assert "PDK_ROOT" in done.stderr and Path(files[-1]).name in done.stderr
