import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import irr  # noqa: E402
import plot_irr  # noqa: E402
import plot_yield  # noqa: E402

HEADER = "seed,imb_db,imb_deg,amp_code,phase_code,steps,irr_1mhz_db,irr_band_db,quiet_irr_band_db\n"


def seeds_table(folder, band_values, header=HEADER):
    lines = [header]
    for seed, value in enumerate(band_values):
        lines.append(f"{seed},0.3000,-2.1000,24,7,31,55.000,{value},39.000\n")
    path = folder / "mc_seeds.csv"
    path.write_text("".join(lines))
    return path


# YIELD: KNOWN ANSWERS
def test_band_column_is_read(tmp_path):
    values = plot_yield.read_seeds(seeds_table(tmp_path, [41.2, 38.5, 44.0]))
    assert values.tolist() == [41.2, 38.5, 44.0]


def test_quiet_column_is_read(tmp_path):
    values = plot_yield.read_seeds(seeds_table(tmp_path, [41.2, 38.5]), "quiet_irr_band_db")
    assert values.tolist() == [39.0, 39.0]


def test_first_percentile_of_200_is_the_second_lowest():
    values = 30.0 + np.arange(200) * 0.1
    assert plot_yield.first_percentile(values) == pytest.approx(30.1)
    assert plot_yield.first_percentile(values[::-1]) == pytest.approx(30.1)
    shuffled = np.random.default_rng(3).permutation(values)
    assert plot_yield.first_percentile(shuffled) == pytest.approx(30.1)


def test_first_percentile_of_few_is_the_lowest():
    assert plot_yield.first_percentile([40.0, 37.0, 39.0]) == 37.0
    assert plot_yield.first_percentile([37.0, 40.0]) == 37.0


# YIELD: GARBLED AND MISSING INPUT
def test_missing_table_fails(tmp_path):
    with pytest.raises(plot_yield.YieldError):
        plot_yield.read_seeds(tmp_path / "mc_seeds.csv")
    assert plot_yield.main([str(tmp_path / "mc_seeds.csv"), "--out", str(tmp_path / "y.png")]) == 1


@pytest.mark.parametrize("values, header", [
    ([], HEADER),
    ([41.0, "nan"], HEADER),
    ([41.0, ""], HEADER),
    ([41.0, "41.x"], HEADER),
    ([41.0], HEADER.replace("irr_band_db", "irr_db")),
])
def test_garbled_table_fails(tmp_path, values, header):
    with pytest.raises(plot_yield.YieldError):
        plot_yield.read_seeds(seeds_table(tmp_path, values, header))


def test_short_and_repeated_rows_fail(tmp_path):
    path = seeds_table(tmp_path, [41.0])
    path.write_text(path.read_text() + "1,0.1,0.2,16,16\n")
    with pytest.raises(plot_yield.YieldError):
        plot_yield.read_seeds(path)
    path = seeds_table(tmp_path, [41.0])
    path.write_text(path.read_text() + path.read_text().splitlines()[1] + "\n")
    with pytest.raises(plot_yield.YieldError):
        plot_yield.read_seeds(path)


# CALIBRATED CODES OF A CAL RUN
def test_codes_are_read_from_the_bench_log(tmp_path):
    (tmp_path / "command.log").write_text("irr_1mhz_db = 58.8\namp_code = 25\nphase_code = 6\nsteps = 30\n")
    assert plot_irr.calibrated_codes(tmp_path) == (25, 6)


@pytest.mark.parametrize("log", [
    "amp_code = 25\n",
    "amp_code = 25\nphase_code = 6.5\n",
    "amp_code = 32\nphase_code = 6\n",
    "amp_code = 25\nphase_code = 6\namp_code = 24\n",
])
def test_garbled_codes_fail(tmp_path, log):
    (tmp_path / "command.log").write_text(log)
    with pytest.raises(irr.MeasurementError):
        plot_irr.calibrated_codes(tmp_path)


def test_missing_log_fails(tmp_path):
    with pytest.raises(irr.MeasurementError):
        plot_irr.calibrated_codes(tmp_path)
