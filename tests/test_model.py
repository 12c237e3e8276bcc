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


# DET NOISE
def test_det_noise_sigma_over_a_long_record():
    rng = np.random.default_rng(11)
    record = np.concatenate([model.det_noise(rng, 2e-4) for _ in range(200)], axis=1)
    assert np.std(record[0]) == pytest.approx(2e-4, rel=0.03)
    assert np.std(record[1]) == pytest.approx(2e-4, rel=0.03)
    assert abs(np.corrcoef(record[0], record[1])[0, 1]) < 0.03
    assert abs(np.corrcoef(record[0][1:], record[0][:-1])[0, 1]) < 0.03
    assert np.std(model.det_noise(np.random.default_rng(11), 4e-4)) == pytest.approx(
        2 * np.std(model.det_noise(np.random.default_rng(11), 2e-4)), rel=1e-12)


def pwl_points(text: str) -> np.ndarray:
    numbers = [float(number) for number in text.replace("pwl(", "").replace(")", "").replace("+", " ").split()]
    return np.array(numbers).reshape(-1, 2)


def test_noise_pwl_holds_each_value_at_its_edge():
    values = [1.0, -2.0, 3.0, -4.0]
    points = pwl_points(model.noise_pwl(values))
    assert np.all(np.diff(points[:, 0]) > 0)
    edges = np.arange(len(values)) * model.STEP_S / 2
    assert np.interp(edges, points[:, 0], points[:, 1]) == pytest.approx(values)
    # Each value has settled for all but the delay and ramp before its edge.
    before = edges[1:] - model.STEP_S / 2 + 2 * model.EDGE_S
    assert np.interp(before, points[:, 0], points[:, 1]) == pytest.approx(values[1:])


def test_calibration_netlist_takes_noise_of_the_right_shape_only():
    parameters = {name: np.ones(len(model.FREQUENCIES), complex) for name in model.COMPLEX_NAMES + ["hp", "hm"]}
    law = {"det_at_1v": 1.3, "slope": 0.016, "floor_v": 1e-4, "top_v": 1.0, "ripple": 0.0, "tau": 0.5e-6}
    image = (1 + 0j, 1j)
    quiet = model.calibration_netlist(0, parameters, law, 1.2, image, 0.0, 0.0)
    assert "Vnoise_re noise_re 0 0\n" in quiet and "Vnoise_im noise_im 0 0\n" in quiet
    noise = model.det_noise(np.random.default_rng(3), 1e-4)
    noisy = model.calibration_netlist(0, parameters, law, 1.2, image, 0.0, 0.0, noise)
    assert "Vnoise_re noise_re 0 pwl(" in noisy and "Vnoise_im noise_im 0 pwl(" in noisy
    with pytest.raises(model.ModelError):
        model.calibration_netlist(0, parameters, law, 1.2, image, 0.0, 0.0, noise[:, :-1])
    with pytest.raises(model.ModelError):
        model.calibration_netlist(0, parameters, law, 1.2, image, 0.0, 0.0, 0.0)


# DETECTOR LAW SPREAD
NOMINAL_LAW = {"det_at_1v": 1.3, "slope": 0.016, "floor_v": 1.2e-4, "top_v": 0.3, "ripple": 1e-4, "tau": 0.45e-6}


def test_draw_law_follows_the_samples_spread():
    samples = [dict(NOMINAL_LAW, slope=0.016 + 0.0004 * sign, floor_v=1.2e-4) for sign in (-1, 1, -1, 1)]
    rng = np.random.default_rng(5)
    slopes = [model.draw_law(rng, NOMINAL_LAW, samples)["slope"] for _ in range(4000)]
    assert np.mean(slopes) == pytest.approx(0.016, abs=2e-5)
    assert np.std(slopes) == pytest.approx(np.std([sample["slope"] for sample in samples], ddof=1), rel=0.05)
    drawn = model.draw_law(rng, NOMINAL_LAW, samples)
    assert drawn["floor_v"] == pytest.approx(1.2e-4) and drawn["tau"] == NOMINAL_LAW["tau"]


def test_draw_law_keeps_the_floor_positive_and_fails_on_one_sample():
    samples = [dict(NOMINAL_LAW, floor_v=floor) for floor in (1e-6, 5e-4)]
    rng = np.random.default_rng(9)
    floors = [model.draw_law(rng, NOMINAL_LAW, samples)["floor_v"] for _ in range(200)]
    assert min(floors) == model.FLOOR_MIN_V and max(floors) > 2e-4
    with pytest.raises(model.ModelError):
        model.draw_law(rng, NOMINAL_LAW, samples[:1])


def test_law_levels_reads_the_deck_and_fails_on_a_garbled_one():
    log = "level 0.1 mV: det 74.4 mV\nlevel 0.3 mV: det 171.0 mV\n"
    assert model_blocks.law_levels(log, "deck", (0.1, 0.3)) == ([0.1, 0.3], [74.4, 171.0])
    with pytest.raises(model_blocks.BlockError):
        model_blocks.law_levels(log, "deck", (0.1, 0.3, 1))
    with pytest.raises(model_blocks.BlockError):
        model_blocks.law_levels(log.replace("0.3 mV:", "0.3mV:"), "deck", (0.1, 0.3))


# NGSPICE LOG
def test_a_stop_at_done_is_no_failure_but_other_stops_are():
    stopped = ("  7 : condition met: stop  when v(done_late) > 1.08\ndoAnalyses: pause requested\n\n"
               "tran simulation interrupted\n")
    assert not model.failed("seed 1: amp_code = 3\n" + stopped + stopped)
    assert model.failed(stopped + "doAnalyses: TRAN:  Timestep too small\n")
    assert model.failed(stopped.replace("done_late", "det") + "seed 1: amp_code = 3\n")
    assert model.failed("Error: no such vector done\n")
    assert model.failed("tran simulation interrupted\n")


# SESSIONS
def test_session_logs_parts_the_log_by_circuit():
    log = "loading\ncircuit law_1\nlevel 1\ncircuit law_2\nlevel 2\nlevel 3\n"
    parts = model_blocks.session_logs(log, ["law_1", "law_2"])
    assert list(parts) == ["law_1", "law_2"]
    assert parts["law_1"].strip() == "level 1"
    assert parts["law_2"].split() == ["level", "2", "level", "3"]


def test_session_logs_fails_on_a_missing_or_reordered_circuit():
    log = "circuit law_2\nlevel 2\ncircuit law_1\nlevel 1\n"
    with pytest.raises(model_blocks.BlockError):
        model_blocks.session_logs(log, ["law_1", "law_2"])
    with pytest.raises(model_blocks.BlockError):
        model_blocks.session_logs("circuit law_1\nlevel 1\n", ["law_1", "law_2"])


def test_split_deck_keeps_circuit_and_control_apart():
    circuit, control = model_blocks.split_deck("title\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n")
    assert circuit == "title\nR1 a 0 1k\n.end\n"
    assert control == ["op", "print v(a)"]
    with pytest.raises(model_blocks.BlockError):
        model_blocks.split_deck("title\nR1 a 0 1k\n.end\n")
    with pytest.raises(model_blocks.BlockError):
        model_blocks.split_deck("title\nR1 a 0 1k\n.control\nop\n.end\n")


def test_every_d_cosim_run_gets_the_fixed_allocation_fill():
    assert model.environment()["MALLOC_PERTURB_"] == model.MALLOC_PERTURB
    assert 0 < int(model.MALLOC_PERTURB) < 256
