import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import model  # noqa: E402

BUILD = model.BUILD
VALUE = re.compile(r"(?m)^(\S+) = (\S+)$")
VDD = 1.2


def simulate(folder: Path, block: str, netlist: str, control: list) -> dict:
    """One block alone in ngspice; every 'name = value' line the control section prints."""
    osdi = BUILD / f"{block}.osdi"
    assert osdi.is_file(), f"{osdi} is missing (make model)"
    (folder / ".spiceinit").write_text(f"set num_threads=1\nset ng_nomodcheck\nset norefvalue\nosdi {osdi}\n")
    deck = folder / f"{block}.sp"
    # echo gives six digits only, so the values come from print with numdgt raised.
    deck.write_text(f"* {block}\n{netlist}\n.control\nset numdgt=12\n" + "\n".join(control) + "\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0 and not model.failed(log), log[-2000:]
    return {name: float(value) for name, value in VALUE.findall(log)}


def read(values: dict, names: list) -> list:
    missing = [name for name in names if name not in values]
    assert not missing, f"not printed: {missing}"
    return [values[name] for name in names]


def pair(name: str, value: complex) -> str:
    return f"{name}_re={value.real:.12g} {name}_im={value.imag:.12g}"


def phasor_sources(index: int, i: complex, q: complex) -> str:
    values = {"ir": i.real, "ii": i.imag, "qr": q.real, "qi": q.imag}
    return "\n".join(f"V{name}{index} {name}{index} 0 {value:.12g}" for name, value in values.items())


# INTERPOLATOR
IQI = {"g": 0.9 - 0.2j, "a": 0.03 + 0.01j, "u": -0.05 + 0.02j, "v": 0.04 - 0.03j,
       "alpha0": 0.5, "alpha1": 0.02 - 0.01j, "alpha3": 0.08 + 0.03j,
       "mu0": 0.5, "nu0": -0.5, "mu2": -0.06 + 0.02j, "nu2": 0.03 - 0.05j}
HIGH_BITS = ("a1", "a3", "p2")   # bit 0 is low, so its large steps must not show


def interpolator(folder: Path, inputs: list) -> list:
    lines = [f"V{node} {node} 0 {VDD if node in HIGH_BITS else 0}" for node in
             [f"a{bit}" for bit in range(5)] + [f"p{bit}" for bit in range(5)]]
    codes = " ".join([f"a{bit}" for bit in range(5)] + [f"p{bit}" for bit in range(5)])
    for index, (i, q) in enumerate(inputs):
        lines.append(phasor_sources(index, i, q))
        lines.append(f"N{index} ir{index} ii{index} qr{index} qi{index} {codes} "
                     f"ior{index} ioi{index} qor{index} qoi{index} iqi")
    lines.append(f".model iqi iqi_phasor vdd={VDD} "
                 + " ".join(pair(name, complex(value)) for name, value in IQI.items()))
    names = [f"v({node}{index})" for index in range(len(inputs)) for node in ("ior", "ioi", "qor", "qoi")]
    values = read(simulate(folder, "iqi", "\n".join(lines), ["op", "print " + " ".join(names)]), names)
    return [(complex(values[4 * k], values[4 * k + 1]), complex(values[4 * k + 2], values[4 * k + 3]))
            for k in range(len(inputs))]


def coded_weights():
    a = IQI["a"] + IQI["alpha1"] + IQI["alpha3"]
    u = IQI["u"] + IQI["mu2"]
    v = IQI["v"] + IQI["nu2"]
    return IQI["g"], a, u, v


def test_interpolator_follows_its_equation(tmp_path):
    i, q = 0.7 + 0.2j, -0.3 + 0.5j
    [(io, qo)] = interpolator(tmp_path, [(i, q)])
    g, a, u, v = coded_weights()
    expected = g * np.array([[1 + a, u], [v, 1 - a]]) @ np.array([i, q])
    assert io == pytest.approx(expected[0], abs=1e-9)
    assert qo == pytest.approx(expected[1], abs=1e-9)


def test_interpolator_image_from_split_and_injections(tmp_path):
    # Q lagging I is the wanted sequence, as in ppf.va and irr.quadrature_phasors.
    (io_w, qo_w), (io_m, qo_m) = interpolator(tmp_path, [(1, -1j), (1, 1j)])
    g, a, u, v = coded_weights()
    assert (io_w + 1j * qo_w) / 2 == pytest.approx(g * (1 + 1j * (v - u) / 2), abs=1e-9)
    assert (io_w - 1j * qo_w) / 2 == pytest.approx(g * (a - 1j * (u + v) / 2), abs=1e-9)
    assert (io_m + 1j * qo_m) / 2 == pytest.approx(g * (a + 1j * (u + v) / 2), abs=1e-9)
    assert (io_m - 1j * qo_m) / 2 == pytest.approx(g * (1 + 1j * (u - v) / 2), abs=1e-9)


# POLYPHASE FILTER
def test_filter_tells_the_sequences_apart(tmp_path):
    hp, hm = -2.7 + 0.7j, 0.3 - 0.1j
    io = 0.6 - 0.3j
    drives = [(io, -1j * io), (io, 1j * io), (io, 0.2 + 0.4j)]
    lines = []
    for index, (i, q) in enumerate(drives):
        lines.append(phasor_sources(index, i, q))
        lines.append(f"N{index} ir{index} ii{index} qr{index} qi{index} or{index} oi{index} ppf")
    lines.append(f".model ppf ppf_phasor {pair('hp', hp)} {pair('hm', hm)}")
    names = [f"v({node}{index})" for index in range(len(drives)) for node in ("or", "oi")]
    values = read(simulate(tmp_path, "ppf", "\n".join(lines), ["op", "print " + " ".join(names)]), names)
    out = [complex(values[2 * k], values[2 * k + 1]) for k in range(len(drives))]

    assert out[0] == pytest.approx(hp * io, abs=1e-9)
    assert out[1] == pytest.approx(hm * io, abs=1e-9)
    i, q = drives[2]
    assert out[2] == pytest.approx(hp * (i + 1j * q) / 2 + hm * (i - 1j * q) / 2, abs=1e-9)


# QUANTISER
FULL = {"vmin": 0.0, "lsb": 1.2 / 65536, "high": 1.2}
OFFSET = {"vmin": -32.768e-3, "lsb": 1e-6, "high": 1.5}


@pytest.mark.parametrize("card, level, code", [
    (FULL, 1000 * 1.2 / 65536, 1000),
    (FULL, 1234.3 * 1.2 / 65536, 1234),
    (FULL, 1234.7 * 1.2 / 65536, 1235),
    (FULL, -0.05, 0),
    (FULL, 1.3, 65535),
    (OFFSET, 0.0, 32768),
    (OFFSET, 1e-3, 33768),
    (OFFSET, -32.768e-3 + 12.345e-3, 12345),
    (OFFSET, -40e-3, 0),
    (OFFSET, 40e-3, 65535),
])
def test_quantiser_code(tmp_path, card, level, code):
    bits = [f"b{bit}" for bit in range(16)]
    netlist = (f"Vin in 0 {level:.15g}\nNq in {' '.join(bits)} q\n"
               f".model q quantiser vmin={card['vmin']:.15g} lsb={card['lsb']:.15g} high={card['high']:.15g}")
    names = [f"v({node})" for node in bits]
    voltages = read(simulate(tmp_path, "quantiser", netlist, ["op", "print " + " ".join(names)]), names)

    for bit, voltage in enumerate(voltages):
        assert min(abs(voltage), abs(voltage - card["high"])) < 1e-9, f"bit {bit} at {voltage} V"
    assert sum(1 << bit for bit, voltage in enumerate(voltages) if voltage > card["high"] / 2) == code


# LOG DETECTOR
SLOPE = 0.016
DET_AT_1V = 1.3


def detector(folder: Path, drives: list, **law) -> list:
    """det at the operating point for each (out_re, out_im, noise_re, noise_im)."""
    law = {"det_at_1v": DET_AT_1V, "slope": SLOPE, "floor_v": 1e-9, "top_v": 1e6, "ripple": 0.0} | law
    lines = []
    for index, drive in enumerate(drives):
        nodes = [f"{name}{index}" for name in ("or", "oi", "nr", "ni")]
        lines += [f"V{node} {node} 0 {value:.12g}" for node, value in zip(nodes, drive)]
        lines.append(f"N{index} {' '.join(nodes)} det{index} det")
    lines.append(".model det logdet_phasor " + " ".join(f"{name}={value:.12g}" for name, value in law.items()))
    names = [f"v(det{index})" for index in range(len(drives))]
    return read(simulate(folder, "logdet", "\n".join(lines), ["op", "print " + " ".join(names)]), names)


def test_detector_slope(tmp_path):
    low, middle, high = detector(tmp_path, [(0.5e-3, 0, 0, 0), (5e-3, 0, 0, 0), (30e-3, 40e-3, 0, 0)])
    assert middle - low == pytest.approx(20 * SLOPE, rel=1e-6)
    assert high - middle == pytest.approx(20 * SLOPE, rel=1e-6)
    assert middle == pytest.approx(DET_AT_1V + SLOPE * 20 * math.log10(5e-3), abs=1e-8)


def test_detector_floor(tmp_path):
    floor_v = 1e-4
    drives = [(0, 0, 0, 0), (0.6 * floor_v, 0.8 * floor_v, 0, 0)]
    silent, at_floor = detector(tmp_path, drives, floor_v=floor_v, top_v=10)
    assert at_floor - silent == pytest.approx(SLOPE * 20 * math.log10(math.sqrt(2)), rel=1e-4)


def test_detector_noise_input(tmp_path):
    clean, in_phase, quadrature, opposed = detector(
        tmp_path, [(10e-3, 0, 0, 0), (10e-3, 0, 1e-3, 0), (10e-3, 0, 0, 1e-3), (10e-3, 0, -1e-3, 0)])
    assert in_phase - clean == pytest.approx(SLOPE * 20 * math.log10(1.1), rel=1e-6)
    assert quadrature - clean == pytest.approx(SLOPE * 20 * math.log10(math.sqrt(1.01)), rel=1e-6)
    assert opposed - clean == pytest.approx(SLOPE * 20 * math.log10(0.9), rel=1e-6)


def test_detector_ripple_turns_with_phase(tmp_path):
    ripple = 0.02
    angles = [0, 30, 90]
    drives = [(10e-3 * math.cos(math.radians(angle)), 10e-3 * math.sin(math.radians(angle)), 0, 0)
              for angle in angles]
    found = detector(tmp_path, drives, ripple=ripple)
    for angle, det in zip(angles, found):
        expected = DET_AT_1V + SLOPE * 20 * math.log10(10e-3) + ripple * math.cos(2 * math.radians(angle))
        assert det == pytest.approx(expected, abs=1e-8), f"{angle} deg"


def test_detector_filter_two_poles(tmp_path):
    tau = 0.5e-6
    netlist = ("Vr r 0 pulse(1m 100m 0 1p 1p 1 2)\nVz z 0 0\nN0 r z z z det det\n"
               f".model det logdet_phasor det_at_1v={DET_AT_1V} slope={SLOPE} floor_v=1e-9 top_v=1e6 tau={tau}")
    control = [f"tran 1n {3 * tau:.6g} 0 1n",
               f"meas tran det_one find v(det) at={tau:.6g}",
               f"meas tran det_three find v(det) at={3 * tau:.6g}",
               "print v(det)[0] det_one det_three"]
    start, one, three = read(simulate(tmp_path, "logdet", netlist, control), ["v(det)[0]", "det_one", "det_three"])

    before = DET_AT_1V + SLOPE * 20 * math.log10(1e-3)
    after = DET_AT_1V + SLOPE * 20 * math.log10(100e-3)
    assert start == pytest.approx(before, abs=1e-8)
    for steps, det in ((1, one), (3, three)):
        assert (det - before) / (after - before) == pytest.approx(1 - math.exp(-steps) * (1 + steps), rel=1e-2)
