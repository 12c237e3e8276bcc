import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import mc  # noqa: E402
import model  # noqa: E402
import model_blocks  # noqa: E402

HEADER = """* tt
.lib /kits/models/cornerMOSlv.lib mos_tt
.lib /kits/models/cornerMOShv.lib mos_tt
.lib /kits/models/cornerRES.lib res_typ
.lib /kits/models/cornerCAP.lib cap_typ
.lib /kits/models/cornerHBT.lib hbt_typ
.lib /kits/models/cornerDIO.lib dio_tt
.temp 27
"""


# CHAIN WEIGHTS
def responses_for(g, a, u, v, hp, hm, codes=(0, 0)):
    """Io, Qo and out for I alone and Q alone from the model's own equations."""
    io_i, qo_i = g * (1 + a), g * v
    io_q, qo_q = g * u, g * (1 - a)
    f_i, f_q = (hp + hm) / 2, 1j * (hp - hm) / 2
    return {codes + ("i",): (io_i, qo_i, f_i * io_i + f_q * qo_i),
            codes + ("q",): (io_q, qo_q, f_i * io_q + f_q * qo_q)}


def test_normalised_recovers_the_model_quantities():
    known = {"g": np.array([1.3 - 0.3j]), "a": np.array([0.02 + 0.001j]), "u": np.array([-0.03 + 0.002j]),
             "v": np.array([0.01 - 0.004j]), "hp": np.array([-2.7 + 0.7j]), "hm": np.array([0.006 - 0.002j])}
    found = model_blocks.normalised(responses_for(**known), (0, 0))
    for name, value in known.items():
        assert found[name] == pytest.approx(value, rel=1e-9), name


def test_weights_tell_the_sequences_apart():
    # A filter that passes only the wanted sequence (Q lagging I) leaves no image.
    found = model_blocks.weights(responses_for(np.array([1.0]), np.array([0.0]), np.array([0.0]),
                                               np.array([0.0]), np.array([4.0]), np.array([0.0])), (0, 0))
    assert found["hp"] == pytest.approx(np.array([4.0]))
    assert abs(found["hm"][0]) < 1e-12


def test_weights_fail_when_the_drives_do_not_separate():
    zero = np.array([0.0 + 0j])
    responses = {(0, 0, "i"): (zero, zero, zero), (0, 0, "q"): (zero, zero, zero)}
    with pytest.raises(model_blocks.BlockError):
        model_blocks.weights(responses, (0, 0))


# DETECTOR LAW
def test_law_fit_known_line():
    levels = [0.1, 0.3, 1, 3, 10, 30, 50, 100]
    det = [1e3 * (1.3 + 0.016 * 20 * math.log10(level * 1e-3)) for level in levels]
    law = model_blocks.law_fit(levels, det)
    assert law["slope"] == pytest.approx(0.016, rel=1e-6)
    assert law["det_at_1v"] == pytest.approx(1.3, rel=1e-6)
    assert law["floor_v"] < 1e-5


def test_law_fit_reads_the_floor():
    levels = [0.1, 0.3, 1, 3, 10, 30, 50, 100]
    floor = 0.2e-3
    det = [1e3 * (1.3 + 0.016 * 20 * math.log10(math.hypot(level * 1e-3, floor))) for level in levels]
    law = model_blocks.law_fit(levels, det)
    assert 0.1e-3 < law["floor_v"] < 0.4e-3


def test_law_fit_fails_on_a_falling_law_or_missing_levels():
    levels = [0.1, 0.3, 1, 3, 10, 30, 50, 100]
    falling = [1e3 * (0.2 - 0.016 * 20 * math.log10(level * 1e-3)) for level in levels]
    with pytest.raises(model_blocks.BlockError):
        model_blocks.law_fit(levels, falling)
    with pytest.raises(model_blocks.BlockError):
        model_blocks.law_fit(levels[:3], falling[:3])
    with pytest.raises(model_blocks.BlockError):
        model_blocks.law_fit(levels, [float("nan")] * len(levels))


def test_settle_tau_round_trip():
    tau = model_blocks.settle_tau(4e-6, 0.3)
    x = 4e-6 / tau
    assert 0.3 * math.exp(-x) * (1 + x) == pytest.approx(1e-3, rel=1e-6)
    # A larger step takes longer for the same tau, so it gives a shorter tau for the same time.
    assert model_blocks.settle_tau(4e-6, 0.6) < tau
    with pytest.raises(model_blocks.BlockError):
        model_blocks.settle_tau(0.0, 0.3)


# HEADERS
def test_mismatch_header_switches_sections_and_seed():
    text = model_blocks.mismatch_header(HEADER, 7)
    assert "mos_tt_mismatch" in text and "res_typ_mismatch" in text and "cap_typ_mismatch" in text
    assert "dio_tt_mismatch" not in text
    assert text.strip().endswith(".option seed=7")


def test_mismatch_header_fails_without_sections():
    with pytest.raises(model_blocks.BlockError):
        model_blocks.mismatch_header("* nothing\n.temp 27\n", 1)


# LADDER DRAWS
def test_ladder_is_binary():
    legs = model.ladder_legs(np.ones(18), 0.5)
    assert legs[:-1] / legs[1:] == pytest.approx(np.full(4, 2.0), rel=1e-12)


def test_bit_errors_vanish_without_mismatch_and_scale_with_it():
    rng = np.random.default_rng(1)
    assert np.max(np.abs(model.bit_errors(rng, 0.0, "amplitude", 2))) < 1e-12
    small = np.std([model.bit_errors(rng, 0.001, "phase", 1) for _ in range(400)], axis=0)
    large = np.std([model.bit_errors(rng, 0.002, "phase", 1) for _ in range(400)], axis=0)
    assert large / small == pytest.approx(np.full(5, 2.0), rel=0.25)


# RESULTS
def test_results_reads_every_field():
    log = ("seed 3: amp_code = 25 phase_code = 6 finished = 1 steps = 30 irr_1mhz_db = 58.9 irr_band_db = 41.5\n"
           "seed codes: codes = 24 7 irr_1mhz_db = 48.5 irr_band_db = 38.9\n")
    found = model.results(log)
    assert found["3"][0]["amp_code"] == "25" and found["3"][0]["irr_band_db"] == "41.5"
    assert found["codes"][0]["codes"] == "24 7"


def test_results_skips_a_garbled_line():
    assert model.results("seed three amp_code = 25\n") == {}


# PERCENTILE
def test_percentile_known_answer_in_any_order():
    values = np.arange(1.0, 201.0)
    assert mc.percentile(values, 0.01) == 2.0
    assert mc.percentile(values[::-1], 0.01) == 2.0
    assert mc.percentile([40.0, 30.0], 0.01) == 30.0
    assert mc.percentile([30.0, 40.0], 0.01) == 30.0


def test_percentile_fails_on_empty_or_nan():
    with pytest.raises(model.ModelError):
        mc.percentile([], 0.01)
    with pytest.raises(model.ModelError):
        mc.percentile([40.0, float("nan")], 0.01)
