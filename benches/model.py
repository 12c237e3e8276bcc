#!/usr/bin/env python3
"""Model bench: block simulations, the model's calibration and the transistors' own, compared."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import cal  # noqa: E402
import irr  # noqa: E402
import model  # noqa: E402
import model_blocks  # noqa: E402

IMBALANCE_DEG = 3.0
IMBALANCE_DB = 0.5


def transistor_calibration(folder: Path, header: str, netlist: str) -> tuple:
    """The calibration bench's search and .ac, at the model bench's imbalance."""
    library = ROOT / "build/logic/iqcal_cosim.so"
    if not library.is_file():
        raise cal.BenchError(f"{library} is missing; run make logic")
    common = cal.circuit(header, netlist)
    search = cal.search(folder, common, IMBALANCE_DB, IMBALANCE_DEG, library, float(cal.setting("VDD")))
    codes = (search["amp_code"], search["phase_code"])
    neighbours = [codes] + irr.neighbour_codes(codes, 2 ** cal.CODE_BITS - 1)
    irr_1mhz = ac_irr(folder, common, neighbours)
    return search, codes, irr_1mhz


def ac_irr(folder: Path, common: str, codes: list) -> dict:
    """IRR at 1 MHz of the transistors at each code pair, .ac of both sequences."""
    vdd = float(cal.setting("VDD"))
    wanted_i, wanted_q = irr.quadrature_phasors(IMBALANCE_DB, IMBALANCE_DEG, False)
    image_i, image_q = irr.quadrature_phasors(IMBALANCE_DB, IMBALANCE_DEG, True)
    control = ["set wr_singlescale", "set wr_vecnames"]
    for amp, phase in codes:
        control += cal.code_alters(amp, phase, vdd)
        for label, (i_phasor, q_phasor) in (("wanted", (wanted_i, wanted_q)), ("image", (image_i, image_q))):
            control += cal.sequence_alters(i_phasor, q_phasor)
            control.append(f"ac {cal.NEIGHBOUR_SWEEP}")
            control.append(f"wrdata model_ac_{amp}_{phase}_{label}.txt v(outp)-v(outn)")
    stimulus = cal.sources(IMBALANCE_DB, IMBALANCE_DEG, False, 0.0, cal.TONE_HZ, 0.0)
    netlist = common + stimulus + cal.logic_fixed(*codes[0]) + cal.OP_OPTIONS
    nodesets = cal.operating_point(folder, netlist, "model_ac_op")
    deck = folder / "model_ac.sp"
    deck.write_text(netlist + nodesets + ".control\n" + "\n".join(control) + "\n.endc\n.end\n")
    cal.ngspice(deck, folder)
    result = {}
    for amp, phase in codes:
        wanted = irr.read_ac(folder / f"model_ac_{amp}_{phase}_wanted.txt")[0]
        image = irr.read_ac(folder / f"model_ac_{amp}_{phase}_image.txt")[0]
        result[(amp, phase)] = irr.irr_at(wanted, image, cal.TONE_HZ)
    return result


def main() -> int:
    folder = Path(cal.setting("DIR"))
    header = Path(cal.setting("HEADER"))
    netlist = Path(cal.setting("NETLIST"))
    vdd = float(cal.setting("VDD"))
    model.check_build()
    cal.write_spiceinit(folder)

    # BLOCK SIMULATIONS
    stages = model_blocks.StageClock()
    _, parameters, _ = model_blocks.channel_parameters(folder, header, netlist)
    stages.lap("chain")
    law = model_blocks.logdet_parameters(folder, header, netlist)
    stages.lap("logdet")
    threshold = model_blocks.holdcmp_threshold(folder, header, netlist)
    stages.lap("holdcmp")
    blocks_cpu_s = cal.child_cpu_s()
    print(f"model: block simulations done, {blocks_cpu_s:.0f} s of CPU", file=sys.stderr, flush=True)

    # MODEL CALIBRATION
    # The transistor transient is noiseless, so the model's run here is too.
    runs = folder / "model"
    runs.mkdir(exist_ok=True)
    model.write_spiceinit(runs)
    wanted = irr.quadrature_phasors(IMBALANCE_DB, IMBALANCE_DEG, False)
    image = irr.quadrature_phasors(IMBALANCE_DB, IMBALANCE_DEG, True)
    (runs / "seed_0_cal.cir").write_text(
        model.calibration_netlist(0, parameters, law, vdd, image, 0.0, threshold))
    (runs / "seed_0_band.cir").write_text(model.band_netlist(0, parameters, vdd, wanted, image))
    log = model.run_control(runs, "model_cal", model.seed_control(0, "seed_0_cal.cir", "seed_0_band.cir", vdd))
    found = model.results(log).get("0")
    if not found or float(found[0].get("finished", 0)) < 0.5:
        raise model.ModelError("the model's calibration did not finish")
    model_codes = (int(float(found[0]["amp_code"])), int(float(found[0]["phase_code"])))
    model_irr = float(found[0]["irr_1mhz_db"])
    print(f"model: model calibrated to {model_codes}, {model_irr:.2f} dB", file=sys.stderr, flush=True)

    # TRANSISTOR CALIBRATION
    search, codes, transistor_irr = transistor_calibration(folder, str(header), str(netlist))
    print(f"model: transistors calibrated to {codes}, {transistor_irr[codes]:.2f} dB", file=sys.stderr, flush=True)

    # MODEL AT THE TRANSISTORS' CODES
    code_list = list(transistor_irr)
    log = model.run_control(runs, "model_codes", model.codes_control("codes", "seed_0_band.cir", code_list, vdd))
    at_codes = {}
    for values in model.results(log).get("codes", []):
        amp, phase = (int(number) for number in values["codes"].split())
        at_codes[(amp, phase)] = float(values["irr_1mhz_db"])
    if set(at_codes) != set(code_list):
        raise model.ModelError("the model did not report every code pair")
    gaps = {pair: abs(at_codes[pair] - transistor_irr[pair]) for pair in code_list}
    for amp, phase in code_list:
        print(f"model: codes {amp} {phase}: model {at_codes[(amp, phase)]:.2f} dB, transistors "
              f"{transistor_irr[(amp, phase)]:.2f} dB", file=sys.stderr)

    figures = {
        "irr_gap_db": abs(model_irr - transistor_irr[codes]),
        "model_irr_1mhz_db": model_irr,
        "transistor_irr_1mhz_db": transistor_irr[codes],
        "model_amp_code": model_codes[0],
        "model_phase_code": model_codes[1],
        "amp_code": codes[0],
        "phase_code": codes[1],
        "same_code_gap_db": gaps[codes],
        "nine_code_gap_db": max(gaps.values()),
        "steps": search["steps"],
        "blocks_cpu_s": blocks_cpu_s,
        "cpu_s": cal.child_cpu_s(),
    }
    figures.update(stages.figures())
    for name, number in figures.items():
        print(f"{name} = {number:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (cal.BenchError, irr.MeasurementError, model.ModelError, model_blocks.BlockError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
