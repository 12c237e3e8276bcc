"""Channel model: Verilog-A blocks at the model frequencies, calibrated by the iqcal RTL in ngspice."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build/model"
MODULES = ("iqi", "ppf", "logdet", "quantiser")
LIBRARY = BUILD / "iqcal_model.so"

FREQUENCIES = np.linspace(0.5e6, 2e6, 16)
ONE_MHZ = 5
CODE_BITS = 5
MID_CODE = 16
INPUT_PEAK = 0.1              # per path, differential
STEP_S = 8e-6
RESET_RELEASE_S = 30e-6
MAX_STEPS = 82
STOP_S = RESET_RELEASE_S + MAX_STEPS * STEP_S
OFFSET_MIN = -32.768e-3       # offset and pedestal quantiser, 1 uV steps
OFFSET_LSB = 1e-6
DET_BITS = 16
COMPLEX_NAMES = ["g", "a", "u", "v"] + [f"{kind}{bit}" for bit in range(CODE_BITS) for kind in ("alpha", "mu", "nu")]
RESULT = re.compile(r"(?m)^seed (\w+): (.*)$")
# What ngspice prints when a search's transient stops at done, as it is meant to
STOPPED = re.compile(r"(?m)^ *\d+ *: condition met: stop +when v\(done_late\) > [0-9.]+\n"
                     r"doAnalyses: pause requested\n\ntran simulation interrupted\n")


# ngspice's d_cosim code model compares each new output with XSPICE's output storage, which it
# never initialises, so an output's first change could go undriven in some runs and not in others.
# With this set, glibc fills the memory it hands out and takes back with a fixed byte, so the same
# deck gives the same decisions in every run and folder.
MALLOC_PERTURB = "165"


class ModelError(RuntimeError):
    pass


def environment() -> dict:
    """The environment for every ngspice run with d_cosim (doc/notes/model-repeatability.md)."""
    return dict(os.environ, MALLOC_PERTURB_=MALLOC_PERTURB)


def check_build() -> None:
    missing = [str(path) for path in [BUILD / f"{name}.osdi" for name in MODULES] + [LIBRARY]
               if not path.is_file()]
    if missing:
        raise ModelError("model not built (make model): " + ", ".join(missing))


def write_spiceinit(folder: Path) -> None:
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {BUILD / name}.osdi" for name in MODULES]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# PARAMETERS
def complex_pair(name: str, value: complex) -> str:
    return f"{name}_re={value.real:.9g} {name}_im={value.imag:.9g}"


def model_cards(parameters: dict, vdd: float, indices) -> str:
    """One interpolator and one filter card for each model frequency."""
    lines = []
    for index in indices:
        iqi = " ".join(complex_pair(name, parameters[name][index]) for name in COMPLEX_NAMES)
        lines.append(f".model iqi{index} iqi_phasor vdd={vdd:.6g} {iqi}")
        lines.append(f".model ppf{index} ppf_phasor {complex_pair('hp', parameters['hp'][index])} "
                     f"{complex_pair('hm', parameters['hm'][index])}")
    return "\n".join(lines) + "\n"


def input_sources(prefix: str, i_phasor: complex, q_phasor: complex) -> str:
    values = {"ir": i_phasor.real, "ii": i_phasor.imag, "qr": q_phasor.real, "qi": q_phasor.imag}
    return "\n".join(f"V{prefix}{name} {prefix}{name} 0 {INPUT_PEAK * value:.9g}"
                     for name, value in values.items()) + "\n"


def chain(name: str, prefix: str, index: int, codes: str) -> str:
    """Interpolator and filter at one frequency, from the inputs named by prefix."""
    return (f"N{name}i {prefix}ir {prefix}ii {prefix}qr {prefix}qi {codes} "
            f"{name}ior {name}ioi {name}qor {name}qoi iqi{index}\n"
            f"N{name}f {name}ior {name}ioi {name}qor {name}qoi {name}r {name}i ppf{index}\n")


def code_nodes(amp: str, phase: str) -> str:
    return " ".join([f"{amp}{bit}" for bit in range(CODE_BITS)] + [f"{phase}{bit}" for bit in range(CODE_BITS)])


def quantiser_bits(prefix: str) -> list:
    return [f"{prefix}{bit}" for bit in range(DET_BITS)]


# DET NOISE
# Each value ramps in with the clock edge before its own, after the hold or compare there has taken
# the last one, and adds no breakpoint of its own. By its edge it has settled through the detector's
# filter for 4 us, about nine poles.
EDGE_S = 2e-9
NOISE_EDGES = math.ceil(STOP_S / (STEP_S / 2)) + 1


def det_noise(rng: np.random.Generator, sigma: float) -> np.ndarray:
    """In-phase and quadrature noise at the detector input, one value for each clock edge."""
    return sigma * rng.standard_normal((2, NOISE_EDGES))


def noise_pwl(values) -> str:
    """PWL that holds values[k] at the k-th clock edge."""
    points = [(0.0, values[0])]
    for edge in range(1, len(values)):
        change = (edge - 1) * STEP_S / 2 + EDGE_S
        points += [(change, values[edge - 1]), (change + EDGE_S, values[edge])]
    pairs = [f"{time:.9g} {value:.6g}" for time, value in points]
    rows = [" ".join(pairs[start:start + 8]) for start in range(0, len(pairs), 8)]
    return "pwl(" + "\n+ ".join(rows) + ")"


# DETECTOR LAW
LAW_NAMES = ("slope", "det_at_1v", "floor_v")
FLOOR_MIN_V = 1e-6            # the fit's own value for a law on its line at the lowest level


def draw_law(rng: np.random.Generator, nominal: dict, samples: list) -> dict:
    """One chip's detector law: the nominal law moved by a draw with the covariance of the
    laws fitted under mismatch."""
    if len(samples) < 2:
        raise ModelError("the detector law's spread needs two mismatch samples or more")
    weights = rng.standard_normal(len(samples)) / math.sqrt(len(samples) - 1)
    law = dict(nominal)
    for name in LAW_NAMES:
        values = np.array([sample[name] for sample in samples])
        law[name] = nominal[name] + float(weights @ (values - values.mean()))
    law["floor_v"] = max(law["floor_v"], FLOOR_MIN_V)
    if law["slope"] <= 0:
        raise ModelError(f"a drawn detector law falls with the input ({law['slope'] * 1e3:.3f} mV/dB)")
    return law


def calibration_netlist(seed: int, parameters: dict, law: dict, vdd: float, image: tuple,
                        offset: float, pedestal: float, noise=None) -> str:
    """The image tone at 1 MHz through the model, det into the RTL, codes back into the model.

    noise holds the in-phase and quadrature noise at the detector input for each clock edge."""
    for name, number in (("offset", offset), ("pedestal", pedestal)):
        if not OFFSET_MIN <= number < OFFSET_MIN + 65535 * OFFSET_LSB:
            raise ModelError(f"seed {seed}: {name} {number * 1e3:.3f} mV is outside the quantiser")
    det_bits = quantiser_bits("qd")
    offset_bits = quantiser_bits("qo")
    pedestal_bits = quantiser_bits("qp")
    logic_in = list(reversed(pedestal_bits)) + list(reversed(offset_bits)) + list(reversed(det_bits)) + ["rst_n", "clk"]
    logic_out = ["done"] + [f"cp{bit}" for bit in reversed(range(CODE_BITS))] + [
        f"ca{bit}" for bit in reversed(range(CODE_BITS))]
    if noise is None:
        noise_re = noise_im = "0"
    else:
        if np.shape(noise) != (2, NOISE_EDGES):
            raise ModelError(f"seed {seed}: det noise needs 2 x {NOISE_EDGES} values")
        noise_re, noise_im = noise_pwl(noise[0]), noise_pwl(noise[1])
    return f"""* model seed {seed}, calibration
{input_sources('m', *image)}{model_cards(parameters, vdd, [ONE_MHZ])}
* CHANNEL AT 1 MHZ
{chain('img', 'm', ONE_MHZ, code_nodes('ca', 'cp'))}
* DETECTOR, NOISE ADDED TO THE RESIDUAL
Vnoise_re noise_re 0 {noise_re}
Vnoise_im noise_im 0 {noise_im}
Ndet imgr imgi noise_re noise_im det logdet1
.model logdet1 logdet_phasor det_at_1v={law['det_at_1v']:.6g} slope={law['slope']:.6g} floor_v={law['floor_v']:.6g}
+ top_v={law['top_v']:.6g} ripple={law['ripple']:.6g} tau={law['tau']:.6g}

* QUANTISERS
Nqdet det {' '.join(det_bits)} qdet
.model qdet quantiser vmin=0 lsb={1.2 / 65536:.9g} high={vdd:.6g}
Voffset offset 0 {offset:.9g}
Nqoffset offset {' '.join(offset_bits)} qsmall
Vpedestal pedestal 0 {pedestal:.9g}
Nqpedestal pedestal {' '.join(pedestal_bits)} qsmall
.model qsmall quantiser vmin={OFFSET_MIN:.9g} lsb={OFFSET_LSB:.9g} high={vdd:.6g}

* STEP CLOCK, RESET AND LOGIC
Vclk clk 0 pulse(0 {vdd:.6g} 0 {EDGE_S:.6g} {EDGE_S:.6g} {STEP_S / 2 - EDGE_S:.6g} {STEP_S:.6g})
Vrst rst_n 0 pwl(0 0 {RESET_RELEASE_S:.6g} 0 {RESET_RELEASE_S + 10e-9:.6g} {vdd:.6g})
Alogin [{' '.join(logic_in)}] [{' '.join('d' + node for node in logic_in)}] logic_in
Acal [{' '.join('d' + node for node in logic_in)}] [{' '.join('d' + node for node in logic_out)}] logic_core
Alogout [{' '.join('d' + node for node in logic_out)}] [{' '.join(logic_out)}] logic_out
.model logic_in adc_bridge(in_low={0.3 * vdd:.6g} in_high={0.7 * vdd:.6g})
.model logic_core d_cosim simulation="{LIBRARY}"
.model logic_out dac_bridge(out_low=0 out_high={vdd:.6g} t_rise=1n t_fall=1n)

* DONE, DELAYED
* The run stops once this is high, by which time the last code has settled.
Rdone done done_late 1k
Cdone done_late 0 10p
.end
"""


def band_netlist(seed: int, parameters: dict, vdd: float, wanted: tuple, image: tuple) -> str:
    """Wanted and image sequences through the model at every frequency, codes from sources."""
    lines = [f"* model seed {seed}, band", input_sources("w", *wanted) + input_sources("m", *image),
             model_cards(parameters, vdd, range(len(FREQUENCIES)))]
    for prefix in ("ca", "cp"):
        for bit in range(CODE_BITS):
            lines.append(f"V{prefix}{bit} {prefix}{bit} 0 0")
    codes = code_nodes("ca", "cp")
    for index in range(len(FREQUENCIES)):
        lines.append(chain(f"w{index}", "w", index, codes) + chain(f"m{index}", "m", index, codes))
    return "\n".join(lines) + ".end\n"


# CONTROL
def code_bits_control(vdd: float) -> list:
    lines = []
    for prefix in ("ca", "cp"):
        for bit in range(CODE_BITS):
            lines.append(f"let {prefix}{bit}_level = {vdd:.6g}*(v({prefix}{bit})[last] gt {vdd / 2:.6g})")
            lines.append(f'set {prefix}{bit}_level = "$&{prefix}{bit}_level"')
    return lines


def band_control(tag: str) -> list:
    lines = ["op"]
    for index in range(len(FREQUENCIES)):
        lines.append(f"let irr{index} = db(sqrt((v(w{index}r)^2 + v(w{index}i)^2)/(v(m{index}r)^2 + v(m{index}i)^2)))")
    lines.append(f"let irr_all = vector({len(FREQUENCIES)})")
    for index in range(len(FREQUENCIES)):
        lines.append(f"let irr_all[{index}] = irr{index}")
    lines.append("let irr_min = vecmin(irr_all)")
    lines.append(f'echo "{tag} irr_1mhz_db = $&irr{ONE_MHZ} irr_band_db = $&irr_min"')
    return lines


def seed_control(seed: int, cal_file: str, band_file: str, vdd: float, tag: str = "") -> list:
    half = vdd / 2
    amp = " + ".join(f"{1 << bit}*(v(ca{bit})[last] gt {half:.6g})" for bit in range(CODE_BITS))
    phase = " + ".join(f"{1 << bit}*(v(cp{bit})[last] gt {half:.6g})" for bit in range(CODE_BITS))
    lines = [f"source {cal_file}", f"stop when v(done_late) > {0.9 * vdd:.6g}",
             f"tran 100n {STOP_S:.6g} 0 500n", "delete all",
             "let last = length(time) - 1", f"let amp = {amp}", f"let phase = {phase}",
             f"let finished = v(done)[last] gt {half:.6g}",
             "let steps = 0",
             # A search still running at the stop has no done edge to measure.
             "if finished",
             f"meas tran done_time when v(done)={half:.6g} rise=1",
             f"let steps = floor((done_time - {RESET_RELEASE_S:.6g})/{STEP_S:.6g} + 0.5)",
             "end"]
    lines += code_bits_control(vdd)
    # Vectors go with the plot, so the search's results are kept as variables.
    lines += [f'set {name}_value = "$&{name}"' for name in ("amp", "phase", "finished", "steps")]
    lines += ["remcirc", f"source {band_file}"]
    lines += [f"alter v{prefix}{bit} dc = ${prefix}{bit}_level" for prefix in ("ca", "cp") for bit in range(CODE_BITS)]
    lines += band_control(f"seed {tag}{seed}: amp_code = $amp_value phase_code = $phase_value "
                          f"finished = $finished_value steps = $steps_value")
    lines += ["remcirc", "destroy all"]
    return lines


def codes_control(tag: str, band_file: str, codes: list, vdd: float) -> list:
    """The model's IRR at given codes, one operating point each."""
    lines = [f"source {band_file}"]
    for amp, phase in codes:
        for prefix, code in (("ca", amp), ("cp", phase)):
            for bit in range(CODE_BITS):
                lines.append(f"alter v{prefix}{bit} dc = {vdd if (code >> bit) & 1 else 0}")
        lines += band_control(f"seed {tag}: codes = {amp} {phase}")
    return lines + ["remcirc", "destroy all"]


def failed(log: str) -> bool:
    """An error, an abort or a stop other than a search's at done."""
    return bool(re.search(r"(?m)^Error|simulation\(s\) aborted|doAnalyses:|interrupted", STOPPED.sub("", log)))


def run_control(folder: Path, name: str, control: list) -> str:
    deck = folder / f"{name}.sp"
    deck.write_text(f"* {name}\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                            env=environment())
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or failed(log):
        raise ModelError(f"ngspice failed on {deck.name}; see {name}.log\n{log[-1500:]}")
    return log


def results(log: str) -> dict:
    """Every 'seed N: name = value ...' line, by seed."""
    found = {}
    for seed, fields in RESULT.findall(log):
        values = dict(re.findall(r"(\w+) = ([-+0-9.eE]+|inf|nan)", fields))
        if "codes" in fields:
            codes = re.search(r"codes = (\d+) (\d+)", fields)
            values["codes"] = f"{codes.group(1)} {codes.group(2)}"
        found.setdefault(seed, []).append(values)
    return found


# MISMATCH DRAWS
LADDERS = {"alpha": ("amplitude", 2), "mu": ("phase", 1), "nu": ("phase", 1)}
SHUNT_UNITS = {"amplitude": 50.6 / 50.0, "phase": 46.2 / 50.0}   # attenuator shunt across the pair, in units
CHAIN_NAMES = ("g", "a", "u", "v", "hp", "hm")


def ladder_legs(units: np.ndarray, shunt: float) -> np.ndarray:
    """Leg currents of one side of an R-2R ladder fed with 1 V, in order of bit 4 down to bit 0.

    units holds 18 unit resistors: two in the series arm, four series units, then
    two for each of the five legs and two for the termination.  shunt is half the
    attenuator shunt, to the virtual middle of the pair."""
    arm = units[0] + units[1]
    series = units[2:6]
    legs = units[6:16:2] + units[7:16:2]
    termination = units[16] + units[17]
    conductance = np.zeros((5, 5))
    drive = np.zeros(5)
    conductance[0, 0] += 1 / arm + 1 / shunt
    drive[0] += 1 / arm
    for node in range(5):
        conductance[node, node] += 1 / legs[node]
    for node in range(4):
        g = 1 / series[node]
        conductance[node, node] += g
        conductance[node + 1, node + 1] += g
        conductance[node, node + 1] -= g
        conductance[node + 1, node] -= g
    conductance[4, 4] += 1 / termination
    voltages = np.linalg.solve(conductance, drive)
    return voltages / legs


def bit_errors(rng: np.random.Generator, unit_sigma: float, dac: str, ladders: int) -> np.ndarray:
    """Relative error of each bit's step, bit 0 first, every unit of each ladder side drawn.

    The amplitude split takes its steps from two ladders (into I and into Q),
    each injection from one; every ladder has two sides."""
    shunt = SHUNT_UNITS[dac] / 2
    nominal = ladder_legs(np.ones(18), shunt)
    sides = [ladder_legs(1 + unit_sigma * rng.standard_normal(18), shunt * (1 + unit_sigma * rng.standard_normal()))
             for _ in range(2 * ladders)]
    return (np.mean(sides, axis=0) / nominal - 1)[::-1]


def draw_seed(rng: np.random.Generator, nominal: dict, deviations: list, unit_sigma: float) -> dict:
    """One chip: ladder units at the kit's sigma, and the mid-code mismatch of the chain drawn
    from the covariance of the transistor mismatch samples."""
    parameters = {name: np.array(value, copy=True) for name, value in nominal.items()}
    for kind, (dac, ladders) in LADDERS.items():
        errors = bit_errors(rng, unit_sigma, dac, ladders)
        base = {"alpha": "a", "mu": "u", "nu": "v"}[kind]
        top = parameters[f"{kind}4"].copy()
        for bit in range(CODE_BITS):
            parameters[f"{kind}{bit}"] = parameters[f"{kind}{bit}"] * (1 + errors[bit])
        # Mid-code keeps its value here; its mismatch comes from the samples below.
        parameters[base] = parameters[base] + top - parameters[f"{kind}4"]
    if len(deviations) > 1:
        mean = {name: np.mean([d[name] for d in deviations], axis=0) for name in CHAIN_NAMES}
        weights = rng.standard_normal(len(deviations)) / math.sqrt(len(deviations) - 1)
        for weight, deviation in zip(weights, deviations):
            for name in CHAIN_NAMES:
                parameters[name] = parameters[name] + weight * (deviation[name] - mean[name])
    return parameters
