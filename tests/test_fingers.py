import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "layout"))
import fingers  # noqa: E402


def merged_devices(text):
    return {line.split()[0]: line.split() for line in fingers.rewrite(text).splitlines()
            if line.startswith("X")}


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


@pytest.fixture
def plate():
    return merged_devices((CASES / "fingers_plate.spice").read_text())


def test_parallel_fingers_add_their_widths_and_count(plate):
    values = parameters(plate["X0"])
    assert fingers.number(values["w"]) == pytest.approx(1.5e-6)
    assert values["ng"] == "3"


def test_each_net_keeps_the_junction_of_every_finger_on_it(plate):
    # X1 is drawn the other way round: its as lies on D and its ad on S
    values = parameters(plate["X0"])
    assert fingers.number(values["ad"]) == pytest.approx((0.17 + 0.17 + 0.17) * 1e-12)
    assert fingers.number(values["as"]) == pytest.approx((0.2 + 0.3 + 0.2) * 1e-12)
    assert fingers.number(values["pd"]) == pytest.approx((1.68 * 3) * 1e-6)
    assert fingers.number(values["ps"]) == pytest.approx((2 + 3 + 2) * 1e-6)


def test_series_other_gate_and_other_length_stay_apart(plate):
    assert plate["X3"][1:4] == ["S", "G", "n1"]
    assert parameters(plate["X6"])["l"] == "5u"
    assert plate["X7"][2] == "n1"
    assert all(parameters(plate[name])["ng"] == "1" for name in ("X3", "X6", "X7"))


def test_dummies_merge_and_keep_their_whole_junction(plate):
    values = parameters(plate["X4"])
    assert values["ng"] == "2"
    total = fingers.number(values["ad"]) + fingers.number(values["as"])
    assert total == pytest.approx((0.17 + 6 + 0.17) * 1e-12)


def test_other_elements_pass_unchanged(plate):
    text = fingers.rewrite((CASES / "fingers_plate.spice").read_text())
    assert "X8 D G S VSS rhigh w=0.5u l=10u" in text
    assert "C0 D S 1.5f" in text
    assert len(plate) == 6


def test_a_finger_without_width_fails():
    with pytest.raises(fingers.NetlistError, match="no w"):
        fingers.rewrite((CASES / "fingers_garbled.spice").read_text())


@pytest.mark.parametrize("text, message", [
    (".subckt a D G S B\nX0 D G S B sg13_hv_nmos w=1u l=1u\n", "no .ends"),
    (".subckt a D G S B\nR0 D S 1k\n.ends a\n", "no MOS"),
    (".subckt a D G S B\nX0 D G S B sg13_hv_nmos w=wide l=1u\n.ends a\n", "not a number"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(fingers.NetlistError, match=message):
        fingers.rewrite(text)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/fingers.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()
