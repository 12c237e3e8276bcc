"""Image rejection, gain and tone amplitude from ngspice results."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class MeasurementError(ValueError):
    """A waveform or table that cannot give a trustworthy figure."""


# IMAGE-REJECTION FORMULA
def irr_formula_db(gain_error_db: float, phase_error_deg: float) -> float:
    """IRR of a receiver whose Q path has the given gain and phase error."""
    g = 10 ** (gain_error_db / 20)
    phi = math.radians(phase_error_deg)
    wanted = 1 + 2 * g * math.cos(phi) + g * g
    image = 1 - 2 * g * math.cos(phi) + g * g
    if image <= 0:
        return math.inf
    return 10 * math.log10(wanted / image)


def quadrature_phasors(imbalance_db: float, imbalance_deg: float, image: bool):
    """I and Q phasors of the mixer for a wanted or an image tone.

    The wanted tone has Q lagging I by 90 degrees.  The imbalance sits in
    the LO, so the image tone sees the conjugate Q phasor."""
    g = 10 ** (imbalance_db / 20)
    angle = math.radians(90 - imbalance_deg)
    q = g * complex(math.cos(angle), math.sin(angle) if image else -math.sin(angle))
    return 1 + 0j, q


# TABLES
@dataclass
class Response:
    freq: np.ndarray
    value: np.ndarray


def _read_table(path: Path, width: int) -> np.ndarray:
    """Rows of numbers written by wrdata with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path}: no such result")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            if number == 1:
                continue
            raise MeasurementError(f"{path}:{number}: not a row of numbers: {line[:60]!r}")
        if len(values) != width:
            raise MeasurementError(f"{path}:{number}: {len(values)} columns, expected {width}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasurementError(f"{path}: {len(rows)} rows")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasurementError(f"{path}: values that are not finite")
    if np.any(np.diff(table[:, 0]) <= 0):
        raise MeasurementError(f"{path}: the scale does not rise")
    return table


def read_ac(path: Path, columns: int = 1) -> list[Response]:
    """Complex responses of .ac: frequency, then the real and imaginary part of each."""
    table = _read_table(path, 1 + 2 * columns)
    return [Response(table[:, 0], table[:, 1 + 2 * index] + 1j * table[:, 2 + 2 * index])
            for index in range(columns)]


def read_tran(path: Path, columns: int = 1):
    """Time and the columns' values of .tran."""
    table = _read_table(path, 1 + columns)
    if len(table) < 16:
        raise MeasurementError(f"{path}: {len(table)} rows, too short for a tone")
    return table[:, 0], [table[:, 1 + index] for index in range(columns)]


# FIGURES
def irr_db(wanted: np.ndarray, image: np.ndarray) -> np.ndarray:
    wanted = np.abs(np.asarray(wanted))
    image = np.abs(np.asarray(image))
    if np.any(image <= 0) or np.any(wanted <= 0):
        raise MeasurementError("a zero response has no image rejection")
    return 20 * np.log10(wanted / image)


def band(freq: np.ndarray, low: float, high: float) -> np.ndarray:
    inside = (freq >= low * (1 - 1e-9)) & (freq <= high * (1 + 1e-9))
    if inside.sum() < 2:
        raise MeasurementError(f"fewer than two points from {low:g} to {high:g} Hz")
    return inside


def at_frequency(response: Response, frequency: float) -> complex:
    """Value at one frequency, interpolated in log frequency."""
    freq = response.freq
    if frequency < freq[0] * (1 - 1e-9) or frequency > freq[-1] * (1 + 1e-9):
        raise MeasurementError(f"{frequency:g} Hz lies outside the sweep")
    x = np.log(freq)
    real = np.interp(math.log(frequency), x, response.value.real)
    imag = np.interp(math.log(frequency), x, response.value.imag)
    return complex(real, imag)


def irr_at(wanted: Response, image: Response, frequency: float) -> float:
    _check_same_grid(wanted, image)
    return float(irr_db(at_frequency(wanted, frequency), at_frequency(image, frequency)))


def irr_band_min(wanted: Response, image: Response, low: float, high: float) -> float:
    _check_same_grid(wanted, image)
    inside = band(wanted.freq, low, high)
    return float(np.min(irr_db(wanted.value[inside], image.value[inside])))


def gain_error_db(wanted: Response, target_db: float, low: float, high: float,
                  input_amplitude: float = 1.0) -> float:
    """Largest departure of the gain from its target in the band, as a magnitude."""
    inside = band(wanted.freq, low, high)
    gain = 20 * np.log10(np.abs(wanted.value[inside]) / input_amplitude)
    return float(np.max(np.abs(gain - target_db)))


def tone_amplitude(time: np.ndarray, signal: np.ndarray, frequency: float,
                   start: float, periods: int, drift_order: int = 0) -> float:
    """Peak amplitude of the tone at a known frequency, by least squares over whole periods.

    drift_order adds powers of time up to that order to the constant term, so
    that an offset still settling in the window does not leak into the tone."""
    stop = start + periods / frequency
    if periods < 1 or time[0] > start or time[-1] < stop * (1 - 1e-9):
        raise MeasurementError(f"the waveform does not cover {periods} periods from {start:g} s")
    if drift_order not in (0, 1, 2):
        raise MeasurementError(f"drift order {drift_order} is not 0, 1 or 2")
    grid = np.linspace(start, stop, 64 * periods, endpoint=False)
    samples = np.interp(grid, time, signal)
    omega = 2 * math.pi * frequency
    position = (grid - start) / (stop - start) - 0.5
    basis = np.column_stack([np.cos(omega * grid), np.sin(omega * grid)]
                            + [position ** power for power in range(drift_order + 1)])
    coefficients, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return float(math.hypot(coefficients[0], coefficients[1]))


def _check_same_grid(first: Response, second: Response) -> None:
    if first.freq.shape != second.freq.shape or not np.allclose(first.freq, second.freq):
        raise MeasurementError("wanted and image responses are on different frequency grids")


# CALIBRATION FIGURES
def neighbour_codes(codes: tuple, top_code: int = 31) -> list:
    """The up to eight code pairs around a pair, inside the code range."""
    amp, phase = codes
    return [(amp + da, phase + dp) for da in (-1, 0, 1) for dp in (-1, 0, 1)
            if (da or dp) and 0 <= amp + da <= top_code and 0 <= phase + dp <= top_code]


def calibration_figures(responses: dict, calibrated: tuple, uncalibrated: tuple, tone_gains_db: dict,
                        frequency: float, band_edges: tuple, target_gain_db: float, top_code: int = 31) -> dict:
    """Figures of one calibration run from the .ac responses at each code pair and the tone gains.

    responses maps (amp_code, phase_code) to (wanted, image).  Every neighbour
    of the calibrated pair inside the code range must be present."""
    if calibrated not in responses or uncalibrated not in responses:
        raise MeasurementError("the calibrated or the uncalibrated codes have no response")
    if not tone_gains_db:
        raise MeasurementError("no tone gains")
    neighbours = neighbour_codes(calibrated, top_code)
    missing = [code for code in neighbours if code not in responses]
    if missing:
        raise MeasurementError(f"no response at the neighbouring codes {missing}")

    wanted, image = responses[calibrated]
    at_code = irr_at(wanted, image, frequency)
    best_neighbour = max(irr_at(*responses[code], frequency) for code in neighbours)
    gain_ac = gain_error_db(wanted, target_gain_db, *band_edges)
    gain_tone = max(abs(gain - target_gain_db) for gain in tone_gains_db.values())
    uncal_wanted, uncal_image = responses[uncalibrated]
    return {
        "irr_1mhz_db": at_code,
        "irr_band_db": irr_band_min(wanted, image, *band_edges),
        "neighbour_gap_db": best_neighbour - at_code,
        "gain_error_db": max(gain_ac, gain_tone),
        "gain_error_ac_db": gain_ac,
        "gain_error_tone_db": gain_tone,
        "irr_uncal_1mhz_db": irr_at(uncal_wanted, uncal_image, frequency),
        "irr_uncal_band_db": irr_band_min(uncal_wanted, uncal_image, *band_edges),
    }
