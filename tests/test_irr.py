import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import irr  # noqa: E402


def ideal_receiver(imbalance_db, imbalance_deg, freq, gain=4.0):
    """An ideal image-reject combiner (I + jQ) behind the mixer's imbalance."""
    out = {}
    for image in (False, True):
        i, q = irr.quadrature_phasors(imbalance_db, imbalance_deg, image)
        out[image] = irr.Response(freq, np.full(freq.shape, gain * (i + 1j * q)))
    return out[False], out[True]


def write_ac(path, freq, *responses):
    lines = ["frequency " + " ".join("v v" for _ in responses)]
    for index, f in enumerate(freq):
        parts = [f"{f:.8e}"] + [f"{r[index].real:.8e} {r[index].imag:.8e}" for r in responses]
        lines.append(" ".join(parts))
    path.write_text("\n".join(lines) + "\n")


# KNOWN ANSWERS
def test_formula_matches_small_error_approximation():
    # 4/(e^2 + t^2) with e the amplitude error in neper-like units and t in radians
    e = 10 ** (0.5 / 20) - 1
    t = math.radians(3)
    approx = 10 * math.log10(4 / (e * e + t * t))
    assert irr.irr_formula_db(0.5, 3) == pytest.approx(approx, abs=0.15)
    assert irr.irr_formula_db(0.5, 3) == pytest.approx(28.1, abs=0.2)


def test_phasor_measurement_gives_formula():
    freq = np.logspace(5, 7, 41)
    for db, deg in ((0.5, 3.0), (-0.5, 3.0), (0.5, -3.0), (-0.5, -3.0), (0.1, 1.0)):
        wanted, image = ideal_receiver(db, deg, freq)
        measured = irr.irr_at(wanted, image, 1e6)
        assert measured == pytest.approx(irr.irr_formula_db(db, deg), abs=1e-6)


def test_half_the_error_is_six_db_better():
    # A factor of 2 in the error moves IRR by 6 dB, so a scaling slip shows.
    full = irr.irr_formula_db(0.5, 3)
    half = irr.irr_formula_db(0.25, 1.5)
    assert half - full == pytest.approx(6.0, abs=0.1)


def test_swapped_sequences_give_negative_irr():
    freq = np.logspace(5, 7, 41)
    wanted, image = ideal_receiver(0.5, 3, freq)
    assert irr.irr_at(image, wanted, 1e6) == pytest.approx(-irr.irr_formula_db(0.5, 3), abs=1e-6)


def test_band_minimum_picks_worst_in_either_order():
    freq = np.array([0.25e6, 0.5e6, 1e6, 2e6, 4e6])
    wanted = irr.Response(freq, np.full(5, 4.0 + 0j))
    low_worst = irr.Response(freq, np.array([1.0, 0.04, 0.01, 0.02, 1.0]) + 0j)
    high_worst = irr.Response(freq, np.array([1.0, 0.02, 0.01, 0.04, 1.0]) + 0j)
    expected = 20 * math.log10(4 / 0.04)
    assert irr.irr_band_min(wanted, low_worst, 0.5e6, 2e6) == pytest.approx(expected)
    assert irr.irr_band_min(wanted, high_worst, 0.5e6, 2e6) == pytest.approx(expected)


def test_gain_error_is_a_magnitude_in_either_direction():
    freq = np.array([0.5e6, 1e6, 2e6])
    low = 10 ** (10.0 / 20)
    high = 10 ** (13.0 / 20)
    target = 10 ** (12.0 / 20)
    up_then_down = irr.Response(freq, np.array([high, target, low]) + 0j)
    down_then_up = irr.Response(freq, np.array([low, target, high]) + 0j)
    assert irr.gain_error_db(up_then_down, 12, 0.5e6, 2e6) == pytest.approx(2.0)
    assert irr.gain_error_db(down_then_up, 12, 0.5e6, 2e6) == pytest.approx(2.0)


def test_tone_amplitude_known_answer():
    time = np.linspace(0, 10e-6, 4001)
    signal = 0.6 + 0.2 * np.sin(2 * math.pi * 1e6 * time + 0.7) + 0.01 * np.sin(2 * math.pi * 3e6 * time)
    assert irr.tone_amplitude(time, signal, 1e6, 4e-6, 4) == pytest.approx(0.2, rel=1e-3)


def test_tone_amplitude_with_drift_keeps_the_known_answer():
    time = np.linspace(0, 10e-6, 4001)
    signal = 0.6 + 0.2 * np.sin(2 * math.pi * 1e6 * time + 0.7) + 0.01 * np.sin(2 * math.pi * 3e6 * time)
    for order in (1, 2):
        assert irr.tone_amplitude(time, signal, 1e6, 4e-6, 4, order) == pytest.approx(0.2, rel=1e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_drift_keeps_a_settling_offset_out_of_the_tone(sign):
    time = np.linspace(0, 10e-6, 4001)
    signal = 0.6 + sign * (0.2 * np.sin(2 * math.pi * 1e6 * time + 0.7) + 0.05 * np.exp(-time / 2e-6))
    plain = irr.tone_amplitude(time, signal, 1e6, 4e-6, 4)
    fitted = irr.tone_amplitude(time, signal, 1e6, 4e-6, 4, 2)
    assert abs(plain / 0.2 - 1) > 1e-3
    assert fitted == pytest.approx(0.2, rel=2e-4)


def test_unknown_drift_order_fails():
    time = np.linspace(0, 10e-6, 4001)
    with pytest.raises(irr.MeasurementError):
        irr.tone_amplitude(time, np.sin(2 * math.pi * 1e6 * time), 1e6, 4e-6, 4, 3)


# FILES
def test_read_ac_round_trip(tmp_path):
    freq = np.logspace(5, 7, 21)
    wanted, image = ideal_receiver(0.5, 3, freq)
    path = tmp_path / "ac.txt"
    write_ac(path, freq, wanted.value, image.value)
    read_wanted, read_image = irr.read_ac(path, 2)
    assert irr.irr_at(read_wanted, read_image, 1e6) == pytest.approx(irr.irr_formula_db(0.5, 3), abs=1e-4)


def test_missing_file_fails(tmp_path):
    with pytest.raises(irr.MeasurementError):
        irr.read_ac(tmp_path / "absent.txt")


def test_garbled_row_fails(tmp_path):
    freq = np.logspace(5, 7, 5)
    path = tmp_path / "ac.txt"
    write_ac(path, freq, np.ones(5, complex))
    text = path.read_text().splitlines()
    text[3] = text[3].replace("e", "x", 1)
    path.write_text("\n".join(text))
    with pytest.raises(irr.MeasurementError):
        irr.read_ac(path)


def test_truncated_row_fails(tmp_path):
    freq = np.logspace(5, 7, 5)
    path = tmp_path / "ac.txt"
    write_ac(path, freq, np.ones(5, complex), np.ones(5, complex))
    text = path.read_text().splitlines()
    text[2] = " ".join(text[2].split()[:3])
    path.write_text("\n".join(text))
    with pytest.raises(irr.MeasurementError):
        irr.read_ac(path, 2)


def test_nan_fails(tmp_path):
    path = tmp_path / "tran.txt"
    rows = ["time v"] + [f"{t * 1e-7:.6e} {0.1:.6e}" for t in range(40)]
    rows[10] = "1.000000e-06 nan"
    path.write_text("\n".join(rows))
    with pytest.raises(irr.MeasurementError):
        irr.read_tran(path)


def test_short_tone_fails():
    time = np.linspace(0, 2e-6, 100)
    with pytest.raises(irr.MeasurementError):
        irr.tone_amplitude(time, np.sin(2 * math.pi * 1e6 * time), 1e6, 1e-6, 4)


def test_zero_image_fails():
    freq = np.array([0.5e6, 1e6, 2e6])
    wanted = irr.Response(freq, np.ones(3, complex))
    with pytest.raises(irr.MeasurementError):
        irr.irr_band_min(wanted, irr.Response(freq, np.zeros(3, complex)), 0.5e6, 2e6)


# CALIBRATION FIGURES
def flat(freq, value):
    return irr.Response(freq, np.full(freq.shape, complex(value)))


def code_responses(best_irr_db, neighbour_irr_db, neighbour_best, gain_db=12.0):
    """Wanted at the given gain, image set for the IRR wanted at each code pair around (16, 16)."""
    freq = np.array([0.5e6, 1e6, 2e6])
    wanted_level = 10 ** (gain_db / 20)
    responses = {}
    for da in (-1, 0, 1):
        for dp in (-1, 0, 1):
            level = best_irr_db if (da, dp) == (0, 0) else neighbour_irr_db
            if (16 + da, 16 + dp) == neighbour_best:
                level = neighbour_irr_db + 3
            responses[(16 + da, 16 + dp)] = (flat(freq, wanted_level), flat(freq, wanted_level / 10 ** (level / 20)))
    responses[(10, 10)] = (flat(freq, wanted_level), flat(freq, wanted_level / 10 ** (28 / 20)))
    return responses


def test_neighbour_gap_known_answer_in_either_position():
    for best in ((15, 15), (17, 17)):
        responses = code_responses(50.0, 40.0, best)
        figures = irr.calibration_figures(responses, (16, 16), (10, 10), {1e6: 12.0}, 1e6, (0.5e6, 2e6), 12.0)
        assert figures["neighbour_gap_db"] == pytest.approx(43.0 - 50.0)
        assert figures["irr_1mhz_db"] == pytest.approx(50.0)
        assert figures["irr_uncal_1mhz_db"] == pytest.approx(28.0)


def test_neighbour_better_than_calibrated_gives_positive_gap():
    responses = code_responses(40.0, 38.0, (16, 17))
    figures = irr.calibration_figures(responses, (16, 16), (10, 10), {1e6: 12.0}, 1e6, (0.5e6, 2e6), 12.0)
    assert figures["neighbour_gap_db"] == pytest.approx(1.0)


def test_gain_error_takes_the_worse_of_tone_and_ac():
    responses = code_responses(50.0, 40.0, (15, 15), gain_db=11.0)
    low_tone = {0.5e6: 12.0, 1e6: 9.5, 2e6: 12.0}
    high_tone = {0.5e6: 12.5, 1e6: 12.0, 2e6: 12.0}
    worse_tone = irr.calibration_figures(responses, (16, 16), (10, 10), low_tone, 1e6, (0.5e6, 2e6), 12.0)
    worse_ac = irr.calibration_figures(responses, (16, 16), (10, 10), high_tone, 1e6, (0.5e6, 2e6), 12.0)
    assert worse_tone["gain_error_db"] == pytest.approx(2.5)
    assert worse_ac["gain_error_db"] == pytest.approx(1.0)


def test_missing_neighbour_fails():
    responses = code_responses(50.0, 40.0, (15, 15))
    del responses[(17, 15)]
    with pytest.raises(irr.MeasurementError):
        irr.calibration_figures(responses, (16, 16), (10, 10), {1e6: 12.0}, 1e6, (0.5e6, 2e6), 12.0)


def test_code_end_has_fewer_neighbours():
    responses = code_responses(50.0, 40.0, (17, 17))
    shifted = {(a - 16, p - 16): value for (a, p), value in responses.items() if a >= 16 and p >= 16}
    shifted[(10, 10)] = responses[(10, 10)]
    figures = irr.calibration_figures(shifted, (0, 0), (10, 10), {1e6: 12.0}, 1e6, (0.5e6, 2e6), 12.0)
    assert figures["irr_1mhz_db"] == pytest.approx(50.0)
    assert figures["neighbour_gap_db"] == pytest.approx(-7.0)
