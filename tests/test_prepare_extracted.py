import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import prepare_extracted as prep  # noqa: E402

CASE = Path(__file__).parent / "cases" / "extracted_pair.spice"


def devices(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words and words[0].startswith("X") and "sg13_lv" in line:
            found[words[0]] = (words[1:5], dict(word.split("=") for word in words[6:]))
    return found


# KNOWN ANSWERS
def test_fingers_fold_with_swapped_drain():
    lines, _, _ = prep.prepare(CASE.read_text())
    folded = devices(lines)
    nodes, parameters = folded["X0"]
    assert nodes == ["a", "g", "b", "vss"]
    assert parameters["ng"] == "2"
    assert prep.number(parameters["w"]) == pytest.approx(10e-6)
    # X1 runs the other way round, so its source area belongs to the drain of X0.
    assert prep.number(parameters["ad"]) == pytest.approx(1e-12 + 4e-12)
    assert prep.number(parameters["as"]) == pytest.approx(2e-12 + 3e-12)
    assert prep.number(parameters["pd"]) == pytest.approx(6e-6 + 12e-6)
    assert prep.number(parameters["ps"]) == pytest.approx(8e-6 + 10e-6)


def test_other_gate_is_not_folded():
    lines, _, _ = prep.prepare(CASE.read_text())
    folded = devices(lines)
    assert set(folded) == {"X0", "X2"}
    assert folded["X2"][1]["ng"] == "1"


def test_capacitors_summed_in_either_order_and_noise_dropped():
    lines, kept, dropped = prep.prepare(CASE.read_text())
    caps = [line.split() for line in lines if line.startswith("Cw")]
    to_vss = [float(words[3]) for words in caps if set(words[1:3]) == {"a", "vss"}]
    assert to_vss == [pytest.approx(3e-15)]
    assert not [words for words in caps if set(words[1:3]) == {"a", "b"}]
    assert kept == pytest.approx(6e-15)
    assert dropped == pytest.approx(5e-19)


def test_floating_net_kept_with_lower_holder():
    lines, _, _ = prep.prepare(CASE.read_text())
    holders = [line.split() for line in lines if line.startswith("Rfloat")]
    assert holders == [["Rfloat0", "net_1_2", "0", "1e+09"]]
    assert any(line.split()[1:3] == ["net_1_2", "vss"] for line in lines if line.startswith("Cw"))


def test_resistor_passes_unchanged():
    lines, _, _ = prep.prepare(CASE.read_text())
    assert "X3 a b vss rppd l=10u w=0.5u b=0" in lines


# GARBLED INPUT
def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        prep.main(tmp_path / "none.spice", tmp_path / "out.spice")


def test_no_subcircuit_fails():
    with pytest.raises(prep.NetlistError):
        prep.prepare("X0 a g b vss sg13_lv_nmos w=1u l=1u ad=0 as=0 pd=0 ps=0\n")


def test_unparsed_parameter_fails():
    text = CASE.read_text().replace("pre_layout=0", "pre_layout", 1)
    with pytest.raises(prep.NetlistError):
        prep.prepare(text)


def test_unknown_element_fails():
    text = CASE.read_text().replace("Cw0 a vss 2e-15", "L0 a vss 1n")
    with pytest.raises(prep.NetlistError):
        prep.prepare(text)


def test_finger_without_junctions_fails():
    text = CASE.read_text().replace("ad=1p pd=6u as=2p ps=8u ", "")
    with pytest.raises(prep.NetlistError):
        prep.prepare(text)
