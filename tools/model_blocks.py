"""Block simulations on transistors that give the channel model its parameters at one corner."""

import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import cal  # noqa: E402
import irr  # noqa: E402

# Model frequencies: the band in 100 kHz steps, 1 MHz on the grid
FREQUENCIES = np.linspace(0.5e6, 2e6, 16)
ONE_MHZ = 5
CODE_BITS = cal.CODE_BITS
MISMATCH_SECTION = re.compile(r"^(\.lib\s+\S+\s+)(mos_[a-z]+|res_[a-z]+|cap_[a-z]+|hbt_[a-z]+)\s*$", re.I)
SETTINGS = [(0, 0)] + [(1 << bit, 0) for bit in range(CODE_BITS)] + [(0, 1 << bit) for bit in range(CODE_BITS)]
LAW_LEVELS_MV = (0.1, 0.3, 1, 3, 10, 30, 50, 100)
LAW_SAMPLE_LEVELS_MV = (0.1, 0.3, 1, 3, 10, 30, 50)
DRIVES = {"i": ("vsip", "vsin"), "q": ("vsqp", "vsqn")}


class BlockError(RuntimeError):
    pass


class StageClock:
    """CPU of the ngspice runs of each stage of a bench, from the children's times."""

    def __init__(self):
        self.start = cal.child_cpu_s()
        self.stages = {}

    def lap(self, name: str) -> float:
        now = cal.child_cpu_s()
        self.stages[name] = self.stages.get(name, 0.0) + now - self.start
        self.start = now
        return self.stages[name]

    def figures(self) -> dict:
        return {f"{name}_cpu_s": seconds for name, seconds in self.stages.items()}


# HEADERS
def mismatch_header(header: str, seed: int) -> str:
    """The corner's header with the kit's mismatch sections and a seed of its own."""
    lines = []
    changed = 0
    for line in header.splitlines():
        match = MISMATCH_SECTION.match(line.strip())
        if match and not match.group(2).lower().endswith("_mismatch"):
            line = f"{match.group(1)}{match.group(2)}_mismatch"
            changed += 1
        if line.strip().lower().startswith(".option seed"):
            continue
        lines.append(line)
    if changed < 4:
        raise BlockError(f"the header names {changed} model sections with mismatch variants, expected 4 or more")
    lines.append(f".option seed={seed}")
    return "\n".join(lines) + "\n"


def deck_with(header: Path, netlist: Path, deck: Path) -> str:
    """A plain bench deck of the project with the corner's header and netlists put in."""
    text = deck.read_text()
    title, _, body = text.partition("\n")
    body = re.sub(r"(?m)^\.include\s+(circuits|benches)/", rf".include {ROOT}/\1/", body)
    return f"{title}\n.include {header}\n.include {netlist}\n{body}"


def run(folder: Path, name: str, text: str) -> str:
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    try:
        return cal.ngspice(deck, folder)
    except cal.BenchError as error:
        raise BlockError(str(error)) from error


def run_session(folder: Path, name: str, circuits: list) -> str:
    """Several circuits in one ngspice run, each sourced in turn and run by its own control lines.

    circuits holds (name, netlist, control lines). Every run of ngspice loads the
    kit's OSDI models first, so samples share one run."""
    control = []
    for circuit_name, text, lines in circuits:
        (folder / f"{circuit_name}.cir").write_text(text)
        control += [f"source {circuit_name}.cir", f'echo "circuit {circuit_name}"'] + lines
        control += ["remcirc", "destroy all"]
    return run(folder, name, f"* {name}\n.control\n" + "\n".join(control) + "\n.endc\n.end\n")


def session_logs(log: str, names: list) -> dict:
    """The part of a session's log that belongs to each circuit, by name, in their order."""
    marks = list(re.finditer(r"(?m)^circuit (\S+)$", log))
    found = [mark.group(1) for mark in marks]
    if found != list(names):
        raise BlockError(f"the session reported circuits {found}, expected {list(names)}")
    ends = [mark.start() for mark in marks[1:]] + [len(log)]
    return {mark.group(1): log[mark.end():end] for mark, end in zip(marks, ends)}


def split_deck(text: str) -> tuple:
    """A deck's circuit and its control lines."""
    circuit, found, rest = text.partition("\n.control\n")
    control, ended, _ = rest.partition("\n.endc\n")
    if not found or not ended:
        raise BlockError("the deck has no .control section to take apart")
    return circuit + "\n.end\n", control.splitlines()


def figure(log: str, name: str) -> float:
    try:
        return cal.value(log, name)
    except cal.BenchError as error:
        raise BlockError(str(error)) from error


# CHAIN: INTERPOLATOR, FILTER AND OUTPUT AMPLIFIER
def chain_netlist(header: Path, netlist: Path, codes: tuple) -> str:
    quiet = cal.sources(0.0, 0.0, True, 0.0, cal.TONE_HZ, 0.0)
    return cal.circuit(str(header), str(netlist)) + quiet + cal.logic_fixed(*codes) + cal.OP_OPTIONS


# KLU serves the .ac decks alone, which start from nodesets: the operating point that gives them
# needs source stepping, which failed with KLU at slow_cold (doc/notes/cal-klu-operating-point.md).
AC_OPTIONS = "\n.options klu\n"


# Both gmin stepping methods fail on the quiet chain at every corner before source stepping or
# the transient fallback finds it, so they are skipped: the same nodesets in a sixth of the time.
STEPPING_OPTIONS = "\n.options gminsteps=0\n"


def chain_control(settings: list, name: str) -> list:
    """.ac from I alone and from Q alone at each code setting, written to one file each."""
    vdd = float(cal.setting("VDD"))
    sweep = f"lin {len(FREQUENCIES)} {FREQUENCIES[0]:.6g} {FREQUENCIES[-1]:.6g}"
    control = ["set wr_singlescale", "set wr_vecnames"]
    for amp, phase in settings:
        control += cal.code_alters(amp, phase, vdd)
        for drive in DRIVES:
            for other, (other_p, other_n) in DRIVES.items():
                magnitude = 0.5 if other == drive else 0.0
                control += [f"alter @{other_p}[acmag] = {magnitude}", f"alter @{other_p}[acphase] = 0",
                            f"alter @{other_n}[acmag] = {magnitude}", f"alter @{other_n}[acphase] = 180"]
            control.append(f"ac {sweep}")
            control.append(f"wrdata {name}_{amp}_{phase}_{drive}.txt v(xdut.iop)-v(xdut.ion) "
                           "v(xdut.qop)-v(xdut.qon) v(outp)-v(outn)")
    return control


def chain_responses(folder: Path, settings: list, name: str) -> dict:
    """Responses of Io, Qo and the output to one volt differential at the mixer source."""
    responses = {}
    for amp, phase in settings:
        for drive in DRIVES:
            io, qo, out = irr.read_ac(folder / f"{name}_{amp}_{phase}_{drive}.txt", 3)
            if len(io.freq) != len(FREQUENCIES) or np.max(np.abs(io.freq - FREQUENCIES)) > 1:
                raise BlockError(f"{name}: the .ac grid is not the model's")
            responses[(amp, phase, drive)] = (io.value, qo.value, out.value)
    return responses


def chain_ac(folder: Path, header: Path, netlist: Path, settings: list, name: str, nodesets: str | None = None):
    """.ac of the channel from I alone and from Q alone at each code setting.

    Returns the nodesets used and, for each setting and drive, the responses of
    Io, Qo and the output to one volt differential at the mixer source."""
    netlist_text = chain_netlist(header, netlist, settings[0])
    if nodesets is None:
        nodesets = cal.operating_point(folder, netlist_text + STEPPING_OPTIONS, f"{name}_op")
    control = chain_control(settings, name)
    run(folder, name, netlist_text + nodesets + AC_OPTIONS + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return nodesets, chain_responses(folder, settings, name)


def weights(responses: dict, codes: tuple) -> dict:
    """Interpolator matrix and filter sequence responses at one code setting, per frequency.

    Io = Wii I + Wiq Q and Qo = Wqq Q + Wqi I; out = Fi Io + Fq Qo, solved from
    the two drives, then H+ = Fi - j Fq and H- = Fi + j Fq."""
    io_i, qo_i, out_i = responses[codes + ("i",)]
    io_q, qo_q, out_q = responses[codes + ("q",)]
    determinant = io_i * qo_q - qo_i * io_q
    if np.min(np.abs(determinant)) < 1e-9:
        raise BlockError("the interpolator outputs do not separate the two drives")
    f_i = (out_i * qo_q - out_q * qo_i) / determinant
    f_q = (io_i * out_q - io_q * out_i) / determinant
    return {"wii": io_i, "wqi": qo_i, "wiq": io_q, "wqq": qo_q, "hp": f_i - 1j * f_q, "hm": f_i + 1j * f_q}


def normalised(responses: dict, codes: tuple) -> dict:
    """The interpolator in the model's form at one code setting, per frequency.

    Io = g[(1 + a) I + u Q] and Qo = g[(1 - a) Q + v I].  The path gain g turns
    with the code by up to a degree, alike in both paths, which neither the IRR
    nor the detector sees, so the model keeps g at mid-code."""
    measured = weights(responses, codes)
    ratio = measured["wii"] / measured["wqq"]
    split = (ratio - 1) / (ratio + 1)
    return {"g": measured["wqq"] / (1 - split), "a": split,
            "u": measured["wiq"] / measured["wqq"] * (1 - split),
            "v": measured["wqi"] / measured["wqq"] * (1 - split),
            "hp": measured["hp"], "hm": measured["hm"]}


def chain_parameters(responses: dict) -> dict:
    """Splits and injections at code 0, the step that each code bit adds, and the
    mid-code path gain and filter responses, per frequency."""
    base = normalised(responses, (0, 0))
    mid = normalised(responses, (cal.MID_CODE, cal.MID_CODE))
    parameters = {"g": mid["g"], "a": base["a"], "u": base["u"], "v": base["v"], "hp": mid["hp"], "hm": mid["hm"]}
    for bit in range(CODE_BITS):
        amp = normalised(responses, (1 << bit, 0))
        phase = normalised(responses, (0, 1 << bit))
        parameters[f"alpha{bit}"] = amp["a"] - base["a"]
        parameters[f"mu{bit}"] = phase["u"] - base["u"]
        parameters[f"nu{bit}"] = phase["v"] - base["v"]
    return parameters


def mid_code_deviation(nominal: dict, sample: dict) -> dict:
    """Change of every mid-code quantity of the model under one mismatch sample."""
    return {name: sample[name] - nominal[name] for name in nominal}


# DETECTOR
def law_fit(levels_mv, det_mv) -> dict:
    """det = det_at_1v + slope dB(A) with a floor and a top, fitted on 0.3 to 50 mV.

    The floor is the input at which the lowest level reads on the line, and the top
    likewise from the highest; where a level reads on the line or beyond it, the
    floor stays at 1 uV and the top at 10 V, out of the way."""
    levels = np.asarray(levels_mv, float) * 1e-3
    det = np.asarray(det_mv, float) * 1e-3
    if levels.shape != det.shape or levels.size < 4 or not np.all(np.isfinite(det)):
        raise BlockError("the detector law needs four finite levels or more")
    inside = (levels >= 0.3e-3 - 1e-12) & (levels <= 50e-3 + 1e-12)
    x = 20 * np.log10(levels[inside])
    slope, intercept = np.polyfit(x, det[inside], 1)
    if slope <= 0:
        raise BlockError(f"the detector law falls with the input ({slope * 1e3:.3f} mV/dB)")
    floor_v = 1e-6
    lowest = np.argmin(levels)
    reads_db = (det[lowest] - intercept) / slope
    reads_v = 10 ** (reads_db / 20)
    if reads_v > levels[lowest]:
        floor_v = math.sqrt(reads_v ** 2 - levels[lowest] ** 2)
    top_v = 10.0
    highest = np.argmax(levels)
    reads_v = 10 ** ((det[highest] - intercept) / slope / 20)
    if reads_v < levels[highest]:
        top_v = 1 / (1 / reads_v - 1 / levels[highest])
    return {"det_at_1v": intercept, "slope": slope, "floor_v": floor_v, "top_v": top_v}


def settle_tau(settle_s: float, step_v: float, band_v: float = 1e-3) -> float:
    """Pole time constant of a two-pole filter that settles a step to the band in settle_s."""
    if settle_s <= 0 or step_v <= band_v:
        raise BlockError("settling needs a positive time and a step larger than its band")
    x = 1.0
    for _ in range(60):
        # e^-x (1 + x) = band/step, Newton on x
        error = math.exp(-x) * (1 + x) - band_v / step_v
        x += error / (x * math.exp(-x))
    return settle_s / x


def law_levels(log: str, name: str, expected: tuple) -> tuple:
    """Input levels and det, both in mV, as a detector deck prints them."""
    found = re.findall(r"(?m)^level ([-+0-9.eE]+) mV: det ([-+0-9.eE]+) mV", log)
    levels = tuple(float(level) for level, _ in found)
    if len(levels) != len(expected) or not np.allclose(levels, expected):
        raise BlockError(f"{name}: detector levels {levels} printed, expected {expected}")
    return list(levels), [float(value) for _, value in found]


def logdet_parameters(folder: Path, header: Path, netlist: Path, name: str = "model_logdet") -> dict:
    log = run(folder, name, deck_with(header, netlist, ROOT / "benches/logdet_tf.sp"))
    levels, det = law_levels(log, name, LAW_LEVELS_MV)
    law = law_fit(levels, det)
    slope_mv_db = law["slope"] * 1e3
    law["ripple"] = figure(log, "ripple_mv") * 1e-3
    law["tau"] = settle_tau(figure(log, "settle_us") * 1e-6, 20 * slope_mv_db * 1e-3)
    law["nbw_hz"] = figure(log, "nbw_khz") * 1e3
    law["levels_mv"] = levels
    law["det_mv"] = det
    return law


def logdet_mismatch_laws(folder: Path, header: Path, netlist: Path, samples: int) -> list:
    """The detector law fitted on each of samples mismatch seeds (logdet_law.sp)."""
    circuits = []
    for seed in range(1, samples + 1):
        name = f"model_law_{seed}"
        sample_header = folder / f"{name}.spice"
        sample_header.write_text(mismatch_header(header.read_text(), seed))
        circuits.append((name,) + split_deck(deck_with(sample_header, netlist, ROOT / "benches/logdet_law.sp")))
    logs = session_logs(run_session(folder, "model_law", circuits), [name for name, _, _ in circuits])
    return [law_fit(*law_levels(log, name, LAW_SAMPLE_LEVELS_MV)) for name, log in logs.items()]


# HOLD AND COMPARE
def holdcmp_threshold(folder: Path, header: Path, netlist: Path, name: str = "model_holdcmp") -> float:
    """det step at which holdcmp's decision changes, offset and pedestal together, in volts."""
    deck = deck_with(header, netlist, ROOT / "benches/holdcmp_tb.sp")
    # The step sequence checks the decisions for holdcmp's own bench; the model needs the threshold alone.
    start, end = "\n* STEP SEQUENCE\n", "\n* DECISION THRESHOLD\n"
    if deck.count(start) != 1 or deck.count(end) != 1 or deck.index(start) > deck.index(end):
        raise BlockError(f"{name}: holdcmp_tb.sp has no step sequence ahead of its threshold search")
    log = run(folder, name, deck[:deck.index(start)] + deck[deck.index(end):])
    return figure(log, "decision_error_mv") * 1e-3


# NOISE
def output_noise(folder: Path, header: Path, netlist: Path, nodesets: str = "", name: str = "model_noise") -> float:
    """Output noise density at 1 MHz, mid-code, V/sqrt(Hz) (.noise estimate).

    nodesets of the chain's quiet operating point spare the source stepping."""
    circuit, control = split_deck(deck_with(header, netlist, ROOT / "benches/noise.sp"))
    circuit = circuit.removesuffix("\n.end\n") + nodesets
    log = run(folder, name, circuit + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    return figure(log, "out_noise_nv") * 1e-9


# DAC UNIT RESISTOR
def unit_sigma(folder: Path, header: Path, count: int = 64, name: str = "model_unit") -> float:
    """Relative sigma of one ladder unit (rppd 0.5/98.2 um) from the kit's mismatch model.

    count units, each fed 1 uA, in one operating point with mismatch on."""
    lines = [f"* ladder unit resistors under the kit's mismatch\n.include {header}"]
    for index in range(count):
        lines.append(f"XR{index} u{index} 0 0 rppd w=0.5u l=98.20u")
        lines.append(f"I{index} 0 u{index} 1u")
    lines += [".control", "op"]
    for index in range(count):
        lines += [f"let unit{index} = v(u{index})", f'echo "unit{index} = $&unit{index}"']
    lines += [".endc", ".end"]
    log = run(folder, name, "\n".join(lines) + "\n")
    values = np.array([figure(log, f"unit{index}") for index in range(count)])
    if np.any(values <= 0):
        raise BlockError(f"{name}: a unit resistor read zero or negative")
    return float(np.std(values, ddof=1) / np.mean(values))


def pair_sigma(folder: Path, header: Path, width: str, length: str, current: float, count: int = 32,
               name: str = "model_pair") -> float:
    """Offset sigma of an NMOS pair from the kit's mismatch model: diode pairs at one current."""
    lines = [f"* NMOS pairs under the kit's mismatch\n.include {header}", "Vdd vdd 0 1.2"]
    for index in range(count):
        for side in ("a", "b"):
            lines.append(f"XM{side}{index} g{side}{index} g{side}{index} 0 0 sg13_lv_nmos w={width} l={length} ng=1")
            lines.append(f"I{side}{index} vdd g{side}{index} {current:.6g}")
    lines += [".control", "op"]
    for index in range(count):
        lines += [f"let pair{index} = v(ga{index}) - v(gb{index})", f'echo "pair{index} = $&pair{index}"']
    lines += [".endc", ".end"]
    log = run(folder, name, "\n".join(lines) + "\n")
    values = np.array([figure(log, f"pair{index}") for index in range(count)])
    return float(np.sqrt(np.mean(values ** 2)))


def channel_parameters(folder: Path, header: Path, netlist: Path, name: str = "model_chain") -> tuple:
    """Weights of every code bit and the filter's sequence responses, nominal, with the mid-code weights."""
    settings = SETTINGS + [(cal.MID_CODE, cal.MID_CODE)]
    nodesets, responses = chain_ac(folder, header, netlist, settings, name)
    return nodesets, chain_parameters(responses), normalised(responses, (cal.MID_CODE, cal.MID_CODE))


def mismatch_deviations(folder: Path, header: Path, netlist: Path, nodesets: str, mid: dict,
                        samples: int) -> list:
    """Mid-code deviations of the chain under the kit's mismatch, one per sample seed."""
    mid_code = [(cal.MID_CODE, cal.MID_CODE)]
    circuits = []
    for seed in range(1, samples + 1):
        name = f"model_mismatch_{seed}"
        sample_header = folder / f"{name}.spice"
        sample_header.write_text(mismatch_header(header.read_text(), seed))
        text = chain_netlist(sample_header, netlist, mid_code[0]) + nodesets + AC_OPTIONS + ".end\n"
        circuits.append((name, text, chain_control(mid_code, name)))
    session_logs(run_session(folder, "model_mismatch", circuits), [name for name, _, _ in circuits])
    return [mid_code_deviation(mid, normalised(chain_responses(folder, mid_code, name), mid_code[0]))
            for name, _, _ in circuits]
