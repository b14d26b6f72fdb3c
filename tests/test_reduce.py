import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "layout"))
import reduce  # noqa: E402


def merged_devices(text):
    return {line.split()[0]: line.split() for line in reduce.rewrite(text).splitlines()
            if line[:1] in ("X", "C", "R")}


def parameters(words):
    return dict(word.split("=") for word in words if "=" in word)


@pytest.fixture
def plate():
    return merged_devices((CASES / "reduce_plate.spice").read_text())


def test_parallel_fingers_add_their_widths_and_count(plate):
    values = parameters(plate["X0"])
    assert reduce.number(values["w"]) == pytest.approx(1.5e-6)
    assert values["ng"] == "3"


def test_each_net_keeps_the_junction_of_every_finger_on_it(plate):
    # X1 is drawn the other way round: its as lies on D and its ad on S
    values = parameters(plate["X0"])
    assert reduce.number(values["ad"]) == pytest.approx((0.17 + 0.17 + 0.17) * 1e-12)
    assert reduce.number(values["as"]) == pytest.approx((0.2 + 0.3 + 0.2) * 1e-12)
    assert reduce.number(values["pd"]) == pytest.approx((1.68 * 3) * 1e-6)
    assert reduce.number(values["ps"]) == pytest.approx((2 + 3 + 2) * 1e-6)


def test_series_other_gate_and_other_length_stay_apart(plate):
    assert plate["X3"][1:4] == ["S", "G", "n1"]
    assert parameters(plate["X6"])["l"] == "5u"
    assert plate["X7"][2] == "n1"
    assert all(parameters(plate[name])["ng"] == "1" for name in ("X3", "X6", "X7"))


def test_dummies_merge_and_keep_their_whole_junction(plate):
    values = parameters(plate["X4"])
    assert values["ng"] == "2"
    total = reduce.number(values["ad"]) + reduce.number(values["as"])
    assert total == pytest.approx((0.17 + 6 + 0.17) * 1e-12)


def test_other_elements_pass_unchanged(plate):
    text = reduce.rewrite((CASES / "reduce_plate.spice").read_text())
    assert "X8 D S VSS rhigh l=10u w=0.5u" in text
    assert "C0 D S 1.5e-15" in text
    assert len(plate) == 7


def test_a_finger_without_width_fails():
    with pytest.raises(reduce.NetlistError, match="no w"):
        reduce.rewrite((CASES / "reduce_garbled.spice").read_text())


@pytest.mark.parametrize("text, message", [
    (".subckt a D G S B\nX0 D G S B sg13_hv_nmos w=1u l=1u\n", "no .ends"),
    (".subckt a D G S B\nR0 D S 1k\n.ends a\n", "no MOS"),
    (".subckt a D G S B\nX0 D G S B sg13_hv_nmos w=wide l=1u\n.ends a\n", "not a number"),
])
def test_garbled_netlists_fail(text, message):
    with pytest.raises(reduce.NetlistError, match=message):
        reduce.rewrite(text)


def test_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "layout/reduce.py"), str(tmp_path / "none.spice"),
                             str(tmp_path / "out.spice")], capture_output=True, text=True)
    assert result.returncode == 1
    assert not (tmp_path / "out.spice").exists()


# SERIES UNITS

@pytest.fixture
def chain():
    return merged_devices((CASES / "reduce_chain.spice").read_text())


def test_units_in_series_merge_up_to_a_port(chain):
    assert chain["X0"][1:6] == ["A", "TAP", "VSS", "rhigh", "l=30u"]
    assert "X1" not in chain and "X2" not in chain


def test_a_shorted_unit_goes(chain):
    assert "X7" not in chain


def test_units_of_another_width_stay_apart(chain):
    assert chain["X3"][1:3] == ["TAP", "n3"]
    assert chain["X4"][1:3] == ["n3", "B"]
    assert parameters(chain["X4"])["l"] == "20u"


def test_inner_node_capacitors_move_to_the_nearer_end(chain):
    # n1 lies one unit from A and two from TAP, n2 the other way round; the 0.5 fF between them then joins
    # A and TAP, and the 3 fF and 1 fF between A and VSS add up with C0
    lines = reduce.rewrite((CASES / "reduce_chain.spice").read_text()).splitlines()
    caps = {tuple(sorted(line.split()[1:3])): float(line.split()[3]) for line in lines if line.startswith("C")}
    assert caps[("A", "VSS")] == pytest.approx(5e-15)
    assert caps[("TAP", "VSS")] == pytest.approx(2e-15)
    assert caps[("A", "TAP")] == pytest.approx(0.5e-15)


def test_floating_pieces_and_other_elements_stay(chain):
    text = reduce.rewrite((CASES / "reduce_chain.spice").read_text())
    # the body piece touches only capacitors, so 1 GOhm holds it; the substrate piece has its 1 mOhm
    assert "Rfloat0 body1 0 1e+09" in text
    assert "Rfloat1 sub 0 1e15" in text and "Rsubstrate sub 0 1m" in text
    caps = {tuple(sorted(line.split()[1:3])) for line in text.splitlines() if line.startswith("C")}
    assert ("VSS", "body1") in caps and ("A", "sub") in caps
    assert "X6 A VSS cap_cmim l=10u w=10u" in text
