#!/usr/bin/env python3
"""Calibration bench: the transistor trim search, then .ac at the frozen codes and their neighbours."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import decisions  # noqa: E402
import irr  # noqa: E402
import model  # noqa: E402

TONE_HZ = 1e6
STEP_S = 8e-6                 # 125 kHz step clock
RESET_RELEASE_S = 30e-6       # det within 0.5 mV of its level from 20 us at tt
MAX_STEPS = 82
INPUT_PEAK = 0.1              # per path, differential
TARGET_GAIN_DB = 12.0
BAND = (0.5e6, 2e6)
BAND_SWEEP = "lin 31 0.5e6 2e6"         # 50 kHz steps, 1 MHz on the grid
NEIGHBOUR_SWEEP = "lin 3 0.95e6 1.05e6"
CHECK_TONES_HZ = (0.5e6, 1e6, 2e6)
TONE_SETTLE_S = 6e-6          # the filter's slowest mode is near 2 us
TONE_PERIODS = 4
TONE_DRIFT_ORDER = 2          # the filter's settling offset, fitted out of the tone
TONE_STEP_S = 10e-9           # 0.5 MHz at 1/100 of its period stopped at slow_cold
GEAR_STEP_S = 2e-9
OFFSET_TOLERANCE_V = 1e-3
CODE_BITS = 5
MID_CODE = 16
OP_OPTIONS = "\n.options method=trap reltol=1e-3 itl4=100\n"
OP_RETRY = ".options rshunt=1e12\n"    # ngspice has found the ADC model's sample node singular
# ngspice's default charge tolerance first. Some searches stop on 'timestep too small' at a rising
# clock edge there; such a search is run again at chgtol=1e-16 with KLU, the setting of earlier CI
# runs (doc/notes/holdcmp-self-timed-track.md).
TRAN_TRIES = (".options method=trap reltol=1e-3", ".options method=trap reltol=1e-3 chgtol=1e-16 klu")
CODE_NODE = re.compile(r"^(xdut\.xiqi\.)?[ap][0-4][bt]?$")
SOURCE_NODES = ("sip", "sin", "sqp", "sqn")   # mixer sources, ahead of their port resistors


class BenchError(RuntimeError):
    pass


# ENVIRONMENT
def setting(name: str) -> str:
    value = os.environ.get(f"SIGNOFF_{name}")
    if value is None:
        raise BenchError(f"SIGNOFF_{name} is not set")
    return value


def write_spiceinit(folder: Path) -> None:
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    lines += [f"osdi {osdi / name}" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")


# NETLIST
def tone_phase_deg(imbalance_deg: float, imbalance_db: float) -> float:
    """Start phase of the tone against the clock, different for each sign combination.

    The residual image turns with the code, so detector ripple is not
    sampled at one phase in use; each imbalance run sees another phase."""
    index = 2 * (imbalance_deg < 0) + (imbalance_db < 0)
    return 67.5 * index


def circuit(header: str, netlist: str) -> str:
    """Instances shared by every deck, in one order, because the kit draws mismatch per instance."""
    bits = " ".join([f"a{i}" for i in range(CODE_BITS)] + [f"p{i}" for i in range(CODE_BITS)])
    return f"""* rowiqtrim calibration bench
.include {header}
.include {netlist}
.include {ROOT / 'circuits/iqi.spice'}
.include {ROOT / 'circuits/rowiqtrim.spice'}
.include {ROOT / 'benches/fixture.spice'}

* CHANNEL
XDUT ip in qp qn outp outn ibias clk det fell {bits} vdd vss rowiqtrim

* MIXER OUTPUT IMPEDANCE AND ADC INPUT
XMIP sip ip vss mixer_port
XMIN sin in vss mixer_port
XMQP sqp qp vss mixer_port
XMQN sqn qn vss mixer_port
XADP outp vss adc_port
XADN outn vss adc_port

* SUPPLY AND BIAS
Vdd vdd 0 {{vdd}}
Vss vss 0 0
Ibias vdd ibias 10u
"""


def side_phase_deg(phasor: complex, side: str) -> float:
    """Phase of one side of a differential source carrying the phasor; the n side is inverted."""
    return math.degrees(math.atan2(phasor.imag, phasor.real)) + (180 if side == "n" else 0)


def sources(imbalance_db: float, imbalance_deg: float, image: bool, amplitude: float,
            frequency: float, start_deg: float) -> str:
    """Mixer I and Q as sine and AC sources about vdd/2; the AC part is one volt differential on I."""
    i_phasor, q_phasor = irr.quadrature_phasors(imbalance_db, imbalance_deg, image)
    lines = ["* MIXER I AND Q"]
    for name, phasor in (("i", i_phasor), ("q", q_phasor)):
        magnitude = abs(phasor)
        for side in ("p", "n"):
            ac_phase = side_phase_deg(phasor, side)
            sine_phase = start_deg + ac_phase + 90
            lines.append(
                f"Vs{name}{side} s{name}{side} 0 dc {{vdd/2}} ac {magnitude / 2:.6g} {ac_phase:.6f} "
                f"sin({{vdd/2}} {amplitude * magnitude / 2:.6g} {frequency:.6g} 0 0 {sine_phase:.6f})")
    return "\n".join(lines) + "\n"


def logic_tran(library: Path) -> str:
    """Step clock, reset and the calibration logic; placed after every instance."""
    outputs = " ".join(["dn"] + [f"dp{i}" for i in reversed(range(CODE_BITS))]
                       + [f"da{i}" for i in reversed(range(CODE_BITS))])
    analog = " ".join(["done"] + [f"p{i}" for i in reversed(range(CODE_BITS))]
                      + [f"a{i}" for i in reversed(range(CODE_BITS))])
    return f"""* STEP CLOCK AND RESET
Vclk clk 0 pulse(0 {{vdd}} 0 2n 2n {STEP_S / 2 - 2e-9:.6g} {STEP_S:.6g})
Vrst rst_n 0 pwl(0 0 {RESET_RELEASE_S:.6g} 0 {RESET_RELEASE_S + 10e-9:.6g} {{vdd}})

* CALIBRATION LOGIC
* d_cosim lists ports MSB first; the bridges feed the kit inverters inside iqi.
Alogin [fell rst_n clk] [dfell drst dclk] logic_in
Acal [dfell drst dclk] [{outputs}] logic_core
Alogout [{outputs}] [{analog}] logic_out
.model logic_in adc_bridge(in_low={{vdd*0.3}} in_high={{vdd*0.7}})
.model logic_core d_cosim simulation="{library}"
.model logic_out dac_bridge(out_low=0 out_high={{vdd}} t_rise=1n t_fall=1n)

* SETTLED-FLAG DELAY
* The run stops 10 us after done, so the last step has settled for the offset window.
Rdone done done_late 1meg
Cdone done_late 0 14.4p
"""


def code_alters(amp: int, phase: int, vdd: float) -> list:
    """alter lines that move the frozen code sources to another code pair."""
    return [f"alter v{prefix}{bit} dc = {vdd if (code >> bit) & 1 else 0}"
            for prefix, code in (("a", amp), ("p", phase)) for bit in range(CODE_BITS)]


def sequence_alters(i_phasor: complex, q_phasor: complex) -> list:
    """alter lines that turn the mixer sources' AC phases to one sequence."""
    return [f"alter @vs{name}{side}[acphase] = {side_phase_deg(phasor, side):.6f}"
            for name, phasor in (("i", i_phasor), ("q", q_phasor)) for side in ("p", "n")]


def logic_fixed(amp: int, phase: int) -> str:
    lines = ["* FROZEN CODES", "Vclk clk 0 0"]
    for prefix, code in (("a", amp), ("p", phase)):
        for bit in range(CODE_BITS):
            level = "{vdd}" if (code >> bit) & 1 else "0"
            lines.append(f"V{prefix}{bit} {prefix}{bit} 0 {level}")
    return "\n".join(lines) + "\n"


# RUNS
def ngspice(deck: Path, folder: Path) -> str:
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True,
                            env=model.environment())
    log = result.stdout + result.stderr
    (folder / (deck.stem + ".log")).write_text(log)
    # A tran halted by its stop condition reports doAnalyses too; that one is expected.
    halted = "condition met: stop" in log
    failed = re.search(r"(?m)^Error|simulation\(s\) aborted", log) or ("doAnalyses:" in log and not halted)
    if result.returncode != 0 or failed:
        raise BenchError(f"ngspice failed on {deck.name}; see {deck.stem}.log\n{log[-1500:]}")
    return log


def child_cpu_s() -> float:
    """CPU time of every ngspice run so far, each on one thread."""
    times = os.times()
    return times.children_user + times.children_system


def value(log: str, name: str) -> float:
    found = re.findall(rf"(?m)^{name}\s*=\s*([-+0-9.eE]+)", log)
    if not found:
        raise BenchError(f"no value of {name} in the log")
    return float(found[-1])


def calibrate(folder: Path, common: str, stimulus: str, library: Path, vdd: float, nodesets: str) -> dict:
    """The search in one transient, from the quiet operating point at mid-code.

    Every compare is written to cal_decisions.csv with det's step, the
    preamplifier's input and output and fell as decided and as read.

    The transient runs at ngspice's default charge tolerance, and once more at
    chgtol=1e-16 if that run stops (TRAN_TRIES)."""
    stop = RESET_RELEASE_S + MAX_STEPS * STEP_S
    logged = " ".join(decisions.saved_nodes("xdut.xcmp"))
    control = f"""
.control
set wr_singlescale
set wr_vecnames
set numdgt=15
save v(outp) v(outn) v(done) v(done_late) {logged}
stop when v(done_late) > {vdd / 2}
tran 20n {stop:.6g} 0 20n
rusage all
wrdata cal_decisions.txt {logged}
let last = length(time) - 1
let finished = v(done)[last] gt {vdd / 2}
let stop_time = time[last]
let amp = (v(a0)[last] gt {vdd / 2}) + 2*(v(a1)[last] gt {vdd / 2}) + 4*(v(a2)[last] gt {vdd / 2}) + 8*(v(a3)[last] gt {vdd / 2}) + 16*(v(a4)[last] gt {vdd / 2})
let phase = (v(p0)[last] gt {vdd / 2}) + 2*(v(p1)[last] gt {vdd / 2}) + 4*(v(p2)[last] gt {vdd / 2}) + 8*(v(p3)[last] gt {vdd / 2}) + 16*(v(p4)[last] gt {vdd / 2})
echo "finished = $&finished"
echo "stop_time = $&stop_time"
echo "amp_code = $&amp"
echo "phase_code = $&phase"
if finished
  meas tran done_time when v(done)={vdd / 2} rise=1
  let window_start = done_time + 2u
  let window_stop = done_time + 10u
  let out_diff = v(outp) - v(outn)
  meas tran offset avg out_diff from=$&window_start to=$&window_stop
  echo "done_time = $&done_time"
  echo "offset = $&offset"
end
.endc
.end
"""
    for attempt, options in enumerate(TRAN_TRIES):
        deck = folder / ("cal_tran.sp" if attempt == 0 else f"cal_tran_{attempt + 1}.sp")
        deck.write_text(common + stimulus + logic_tran(library) + nodesets + "\n" + options + control)
        try:
            log = ngspice(deck, folder)
            break
        except BenchError:
            stopped = "Timestep too small" in (folder / (deck.stem + ".log")).read_text()
            if not stopped or attempt == len(TRAN_TRIES) - 1:
                raise
    if value(log, "finished") < 0.5:
        raise BenchError("the calibration did not finish within the step budget")
    done_time = value(log, "done_time")
    try:
        rows = decisions.read(folder / "cal_decisions.txt", vdd, RESET_RELEASE_S)
    except (decisions.DecisionError, irr.MeasurementError) as error:
        raise BenchError(f"decisions of the search: {error}")
    decisions.write(folder / "cal_decisions.csv", rows)
    return {
        **decisions.summary(rows),
        "amp_code": int(round(value(log, "amp_code"))),
        "phase_code": int(round(value(log, "phase_code"))),
        "steps": int(round((done_time - RESET_RELEASE_S) / STEP_S)),
        "offset": value(log, "offset"),
        "tran_cpu_s": child_cpu_s(),
        "tran_tries": attempt + 1,
    }


def nodesets_from(path: Path) -> str:
    """.nodeset lines from the node voltages that 'print all' wrote.

    The code pins and the switch drivers get no nodeset, because at another
    code it would hold the switch gates at this code and send ngspice back to
    stepping."""
    lines = []
    for line in path.read_text().splitlines():
        name, equals, number = line.partition("=")
        name = name.strip()
        if not equals or "#" in name or name.endswith(".dt") or name in ("vdd", "vss"):
            continue
        if CODE_NODE.match(name):
            continue
        # KLU cannot add the matrix entry that a nodeset needs on a node that only
        # a source and the kit's rppd touch, and stops the run; the source holds these nodes anyway.
        if name in SOURCE_NODES:
            continue
        lines.append(f".nodeset v({name})={float(number):.6g}")
    if not lines:
        raise BenchError(f"{path.name} holds no node voltages")
    return "\n".join(lines) + "\n"


def operating_point(folder: Path, netlist: str, name: str) -> str:
    """Nodesets from one operating point, so that later runs need no source stepping.

    The interpolator's operating point needs source stepping or the transient
    fallback, 10 to 45 s a time, and the fallback has stopped on 'timestep too
    small' at slow_cold when the tone sources start away from mid-rail.  Started
    from these nodesets every code and the transient's first point converge by
    plain Newton in a few seconds.

    Where every stepping method fails, the operating point is solved again
    with 1 TOhm from every node to ground (OP_RETRY). It serves only as
    nodesets, and the decks without the shunts converge from them."""
    nodes = f"{name}_nodes.txt"
    control = f".control\nop\nprint all > {nodes}\n.endc\n.end\n"
    for options in ("", OP_RETRY):
        deck = folder / (f"{name}.sp" if not options else f"{name}_rshunt.sp")
        deck.write_text(netlist + options + control)
        try:
            ngspice(deck, folder)
            break
        except BenchError:
            if options:
                raise
    return nodesets_from(folder / nodes)


def tone_tries(frequency: float) -> list:
    """Integration method and step limit for one tone, in the order they are tried.

    The first limit is TONE_STEP_S or 1/100 of the period, whichever is shorter.
    Every try at one index has the same method, so the tones of a session share it."""
    step = min(TONE_STEP_S, 1 / frequency / 100)
    return [("trap", step), ("trap", step / 2), ("gear", GEAR_STEP_S)]


def tone_control(frequency: float, step: float, tone_sources: list, vdd: float) -> list:
    """Control lines of one wanted tone at rated level, between markers that the log is split on."""
    stop = tone_stop_s(frequency)
    lines = [f'echo "tone {int(frequency)} begin"']
    for source, magnitude, phase in tone_sources:
        lines.append(f"alter @{source}[sin] = [ {vdd / 2} {INPUT_PEAK * magnitude / 2:.6g} {frequency:.6g} 0 0 "
                     f"{phase:.6f} ]")
    lines += [f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
              f"wrdata tone_{int(frequency)}.txt v(outp)-v(outn)",
              "destroy all",
              f'echo "tone {int(frequency)} end"']
    return lines


def tone_section(log: str, frequency: float) -> str:
    """The part of a session's log between one tone's markers, or nothing if the tone never ended."""
    begin = f"tone {int(frequency)} begin"
    end = f"tone {int(frequency)} end"
    if begin not in log or end not in log:
        return ""
    return log[log.index(begin):log.index(end)]


def tone_failures(log: str, frequencies: list) -> dict:
    """The tones of one session that did not finish, with the first line that says why."""
    failures = {}
    for frequency in frequencies:
        section = tone_section(log, frequency)
        if not section:
            failures[frequency] = "the run stopped before this tone ended"
            continue
        found = re.search(r"(?m)^.*(Timestep too small|simulation\(s\) aborted|doAnalyses:|^Error).*$", section)
        if found:
            failures[frequency] = found.group(0).strip()
    return failures


def tone_stop_s(frequency: float) -> float:
    return TONE_SETTLE_S + TONE_PERIODS / frequency


def tone_short(path: Path, frequency: float) -> str:
    """Why a tone's written waveform falls short of its stop time, or '' if it does not.

    ngspice prints a stopped transient's error on stderr, which reaches the log
    after every marker, so the waveform itself tells whether the tone ran."""
    try:
        time_axis, _ = irr.read_tran(path)
    except irr.MeasurementError as error:
        return str(error)
    stop = tone_stop_s(frequency)
    if time_axis[-1] < stop * (1 - 1e-6):
        return f"its waveform ends at {time_axis[-1] * 1e6:.4g} us, before {stop * 1e6:.4g} us"
    return ""


def run_tones(folder: Path, netlist: str, nodesets: str, tone_sources: list, vdd: float) -> None:
    """Wanted tones at rated level, all in one ngspice session for each setting.

    logdet's limiters switch within a nanosecond or two under a rated tone, and
    trap or gear alone sometimes stop on 'timestep too small' there, so a tone
    that fails moves on to a shorter step and then to gear.  Every try starts
    from the same nodesets; only the integration changes.  The tones run with
    KLU first and, if a tone fails every setting there, again with the default
    solver, because KLU has failed operating points at slow_cold
    (doc/notes/cal-runtime.md)."""
    pending = list(CHECK_TONES_HZ)
    failures = {frequency: [] for frequency in pending}
    for solver in ("klu", "sparse"):
        options = " klu" if solver == "klu" else ""
        for attempt in range(3):
            if not pending:
                return
            control = ["set wr_singlescale", "set wr_vecnames"]
            for frequency in pending:
                method, step = tone_tries(frequency)[attempt]
                control += tone_control(frequency, step, tone_sources, vdd)
                (folder / f"tone_{int(frequency)}.txt").unlink(missing_ok=True)
            deck = folder / f"cal_tones_{solver}_{attempt + 1}.sp"
            deck.write_text(netlist + f"\n.options method={method} reltol=1e-3 itl4=100{options}\n" + nodesets
                            + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
            result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
            log = result.stdout + result.stderr
            (folder / (deck.stem + ".log")).write_text(log)
            failed = tone_failures(log, pending)
            for frequency in pending:
                short = tone_short(folder / f"tone_{int(frequency)}.txt", frequency)
                if short and frequency not in failed:
                    failed[frequency] = short
            if result.returncode != 0:
                failed.update({frequency: f"ngspice exit status {result.returncode}" for frequency in pending})
            for frequency, reason in failed.items():
                method, step = tone_tries(frequency)[attempt]
                failures[frequency].append(f"{solver} {method} {step * 1e9:g} ns: {reason}")
            # A solver whose operating point fails for every tone fails the same way at any step.
            started = any("Initial Transient Solution" in tone_section(log, frequency) for frequency in pending)
            pending = [frequency for frequency in pending if frequency in failed]
            if pending and not started:
                break
    if pending:
        raise BenchError("; ".join(f"the {frequency / 1e6:g} MHz tone failed with every setting: "
                                   + ", ".join(failures[frequency]) for frequency in pending))


def measure_ac(folder: Path, common: str, stimulus_w: str, codes: list, calibrated: tuple,
               imbalance: tuple, start: str = "") -> dict:
    """.ac of both sequences at each code pair, then wanted tones at the calibrated codes.

    start holds nodesets of another operating point of the same circuit, such
    as the quiet one at mid-code.  Without them the frozen codes first get an
    operating point of their own, by source stepping."""
    imbalance_db, imbalance_deg = imbalance
    wanted_i, wanted_q = irr.quadrature_phasors(imbalance_db, imbalance_deg, False)
    image_i, image_q = irr.quadrature_phasors(imbalance_db, imbalance_deg, True)
    vdd = float(os.environ["SIGNOFF_VDD"])
    nodes = "cal_op_nodes.txt"
    control = ["set wr_singlescale", "set wr_vecnames"]
    control += code_alters(*calibrated, vdd)
    control += ["op", f"print all > {nodes}", "let offset = v(outp) - v(outn)", 'echo "offset = $&offset"']
    for amp, phase in codes:
        control += code_alters(amp, phase, vdd)
        # Neighbours are judged at 1 MHz alone, so they get a short sweep around it.
        sweep = BAND_SWEEP if (amp, phase) in (calibrated, (MID_CODE, MID_CODE)) else NEIGHBOUR_SWEEP
        for label, (i_phasor, q_phasor) in (("wanted", (wanted_i, wanted_q)), ("image", (image_i, image_q))):
            control += sequence_alters(i_phasor, q_phasor)
            control.append(f"ac {sweep}")
            control.append(f"wrdata ac_{amp}_{phase}_{label}.txt v(outp)-v(outn)")
    netlist = common + stimulus_w + logic_fixed(*calibrated)
    if not start:
        start = operating_point(folder, netlist + OP_OPTIONS, "cal_op_cold")

    # Each operating point of the .ac deck spends most of its time on the nodesets
    # with the default solver, and a few tenths of a second with KLU.
    errors = []
    for options in (" klu", ""):
        deck = folder / f"cal_ac{options.replace(' ', '_')}.sp"
        deck.write_text(netlist + OP_OPTIONS.rstrip("\n") + options + "\n" + start
                        + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
        try:
            log = ngspice(deck, folder)
            break
        except BenchError as error:
            errors.append(str(error).splitlines()[0])
    else:
        raise BenchError("the .ac deck failed with KLU and with the default solver: " + "; ".join(errors))
    ac_cpu_s = child_cpu_s()

    # Wanted tones at rated level, so a clipping output shows in the gain.
    tone_sources = []
    for name, phasor in (("i", wanted_i), ("q", wanted_q)):
        for side in ("p", "n"):
            tone_sources.append((f"vs{name}{side}", abs(phasor), side_phase_deg(phasor, side) + 90))
    run_tones(folder, netlist, nodesets_from(folder / nodes), tone_sources, vdd)

    responses = {}
    for amp, phase in codes:
        wanted = irr.read_ac(folder / f"ac_{amp}_{phase}_wanted.txt")[0]
        image = irr.read_ac(folder / f"ac_{amp}_{phase}_image.txt")[0]
        responses[(amp, phase)] = (wanted, image)
    tones = {}
    for frequency in CHECK_TONES_HZ:
        time_axis, (signal,) = irr.read_tran(folder / f"tone_{int(frequency)}.txt")
        amplitude = irr.tone_amplitude(time_axis, signal, frequency, TONE_SETTLE_S, TONE_PERIODS, TONE_DRIFT_ORDER)
        tones[frequency] = 20 * math.log10(amplitude / INPUT_PEAK)
    return {"offset": value(log, "offset"), "responses": responses, "tones": tones, "ac_cpu_s": ac_cpu_s}


def search(folder: Path, common: str, imbalance_db: float, imbalance_deg: float, library: Path,
           vdd: float) -> dict:
    """The trim search at one imbalance, from the quiet operating point at the codes that reset sets."""
    quiet = sources(imbalance_db, imbalance_deg, True, 0.0, TONE_HZ, 0.0)
    start = operating_point(folder, common + quiet + logic_fixed(MID_CODE, MID_CODE) + OP_OPTIONS, "cal_start")
    image_tone = sources(imbalance_db, imbalance_deg, True, INPUT_PEAK, TONE_HZ,
                         tone_phase_deg(imbalance_deg, imbalance_db))
    return calibrate(folder, common, image_tone, library, vdd, start)


def main() -> int:
    folder = Path(setting("DIR"))
    imbalance_deg = float(setting("IMB_DEG"))
    imbalance_db = float(setting("IMB_DB"))
    library = ROOT / "build/logic/iqcal_cosim.so"
    if not library.is_file():
        raise BenchError(f"{library} is missing; run make logic")
    write_spiceinit(folder)
    common = circuit(setting("HEADER"), setting("NETLIST"))
    cal = search(folder, common, imbalance_db, imbalance_deg, library, float(setting("VDD")))
    calibrated = (cal["amp_code"], cal["phase_code"])

    codes = [calibrated] + irr.neighbour_codes(calibrated, 2 ** CODE_BITS - 1)
    if (MID_CODE, MID_CODE) not in codes:
        codes.append((MID_CODE, MID_CODE))
    # The sine amplitude starts at zero, so every operating point of the .ac deck is the quiet one.
    wanted_tone = sources(imbalance_db, imbalance_deg, False, 0.0, TONE_HZ, 0.0)
    # The search's quiet operating point at mid-code starts the frozen codes by plain Newton.
    quiet_nodes = folder / "cal_start_nodes.txt"
    start = nodesets_from(quiet_nodes) if quiet_nodes.is_file() else ""
    ac = measure_ac(folder, common, wanted_tone, codes, calibrated, (imbalance_db, imbalance_deg), start)

    if abs(ac["offset"] - cal["offset"]) > OFFSET_TOLERANCE_V:
        raise BenchError(f"output offset {cal['offset'] * 1e3:.3f} mV in the transient but "
                         f"{ac['offset'] * 1e3:.3f} mV in the .ac deck: the decks are not the same circuit")

    figures = irr.calibration_figures(ac["responses"], calibrated, (MID_CODE, MID_CODE), ac["tones"],
                                      TONE_HZ, BAND, TARGET_GAIN_DB, 2 ** CODE_BITS - 1)
    figures.update({
        "amp_code": cal["amp_code"],
        "phase_code": cal["phase_code"],
        "steps": cal["steps"],
        "decisions": cal["decisions"],
        "latch_changes": cal["latch_changes"],
        "misread_compares": cal["misread_compares"],
        "closest_step_mv": cal["closest_step_mv"],
        "tran_tries": cal["tran_tries"],
        "offset_tran_mv": cal["offset"] * 1e3,
        "offset_ac_mv": ac["offset"] * 1e3,
        "tran_cpu_s": cal["tran_cpu_s"],
        "ac_cpu_s": ac["ac_cpu_s"] - cal["tran_cpu_s"],
        "cpu_s": child_cpu_s(),
    })
    for frequency, gain in ac["tones"].items():
        figures[f"tone_gain_{frequency / 1e6:g}mhz_db".replace(".", "p")] = gain
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (BenchError, irr.MeasurementError) as error:
        print(f"cal: {error}", file=sys.stderr)
        sys.exit(1)
