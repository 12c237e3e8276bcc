#!/usr/bin/env python3
"""Yield bench: 200 model chips, each calibrated from mid-code at its own imbalance."""

import math
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import cal  # noqa: E402
import irr  # noqa: E402
import model  # noqa: E402
import model_blocks  # noqa: E402

SEEDS = 200
DRAW_SEED = 8072              # fixed draw of chips and imbalances, the same at every corner
NOISE_SEED = 5211             # det noise of each chip, drawn apart from the chips themselves
MISMATCH_SAMPLES = 6          # transistor .ac samples of the chain under the kit's mismatch
LAW_SAMPLES = 20              # detector laws fitted under the kit's mismatch
IMBALANCE_DB = 0.7            # drawn evenly within +-, beyond the bench's 0.5 dB, inside the DAC's 0.75
IMBALANCE_DEG = 4.5           # likewise beyond 3 deg, inside the DAC's 4.7
# The offsets of the StrongARM and of the preamplifier both stand at o and reach the decision
# divided by the hold's gain from det to o, 29 to 31 mV/mV at the three corners; the least is
# used. Only the two input pairs are drawn; the mirrors and the cross-coupled devices are not.
PREAMP_GAIN = 29.0
STRONGARM_PAIR = ("8u", "1u", 10e-6)
PREAMP_PAIR = ("8u", "2u", 5e-6)


def percentile(values, fraction: float) -> float:
    """Nearest-rank percentile; fails on an empty or non-finite set."""
    values = np.sort(np.asarray(values, float))
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise model.ModelError("no finite values to take a percentile of")
    rank = max(1, math.ceil(fraction * values.size))
    return float(values[rank - 1])


def main() -> int:
    folder = Path(cal.setting("DIR"))
    header = Path(cal.setting("HEADER"))
    netlist = Path(cal.setting("NETLIST"))
    vdd = float(cal.setting("VDD"))
    model.check_build()
    cal.write_spiceinit(folder)

    # BLOCK SIMULATIONS
    stages = model_blocks.StageClock()
    nodesets, nominal, mid = model_blocks.channel_parameters(folder, header, netlist)
    stages.lap("chain")
    deviations = model_blocks.mismatch_deviations(folder, header, netlist, nodesets, mid, MISMATCH_SAMPLES)
    stages.lap("chain_mismatch")
    law = model_blocks.logdet_parameters(folder, header, netlist)
    stages.lap("logdet")
    laws = model_blocks.logdet_mismatch_laws(folder, header, netlist, LAW_SAMPLES)
    stages.lap("law_mismatch")
    threshold = model_blocks.holdcmp_threshold(folder, header, netlist)
    stages.lap("holdcmp")
    noise_density = model_blocks.output_noise(folder, header, netlist, nodesets)
    stages.lap("noise")
    mismatch = folder / "model_mismatch_units.spice"
    mismatch.write_text(model_blocks.mismatch_header(header.read_text(), 1))
    unit_sigma = model_blocks.unit_sigma(folder, mismatch)
    comparator_sigma = math.hypot(
        model_blocks.pair_sigma(folder, mismatch, *STRONGARM_PAIR, name="model_strongarm"),
        model_blocks.pair_sigma(folder, mismatch, *PREAMP_PAIR, name="model_preamp")) / PREAMP_GAIN
    stages.lap("sigma")
    # In-phase and quadrature noise at the detector input over its noise bandwidth (.noise estimate)
    noise_rms = noise_density * math.sqrt(2 * law["nbw_hz"])
    blocks_cpu_s = cal.child_cpu_s()
    print(f"mc: block simulations done, {blocks_cpu_s:.0f} s of CPU", file=sys.stderr, flush=True)

    # CHIPS
    runs = folder / "model"
    runs.mkdir(exist_ok=True)
    model.write_spiceinit(runs)
    rng = np.random.default_rng(DRAW_SEED)
    control = []
    imbalances = []
    for seed in range(SEEDS):
        parameters = model.draw_seed(rng, nominal, deviations, unit_sigma)
        imbalance = (rng.uniform(-IMBALANCE_DB, IMBALANCE_DB), rng.uniform(-IMBALANCE_DEG, IMBALANCE_DEG))
        imbalances.append(imbalance)
        offset = comparator_sigma * rng.standard_normal()
        seed_law = model.draw_law(rng, law, laws)
        noise = model.det_noise(np.random.default_rng([NOISE_SEED, seed]), noise_rms)
        wanted = irr.quadrature_phasors(*imbalance, False)
        image = irr.quadrature_phasors(*imbalance, True)
        (runs / f"seed_{seed}_cal.cir").write_text(
            model.calibration_netlist(seed, parameters, seed_law, vdd, image, offset, threshold, noise))
        (runs / f"quiet_{seed}_cal.cir").write_text(
            model.calibration_netlist(seed, parameters, seed_law, vdd, image, offset, threshold))
        (runs / f"seed_{seed}_band.cir").write_text(model.band_netlist(seed, parameters, vdd, wanted, image))
        control += model.seed_control(seed, f"seed_{seed}_cal.cir", f"seed_{seed}_band.cir", vdd)
        # The same chip without det noise, which parts the noise's cost from the rest
        control += model.seed_control(seed, f"quiet_{seed}_cal.cir", f"seed_{seed}_band.cir", vdd, "quiet")
    log = model.run_control(runs, "mc", control)
    stages.lap("searches")

    found = model.results(log)
    missing = [seed for seed in range(SEEDS) for tag in ("", "quiet") if f"{tag}{seed}" not in found]
    if missing:
        raise model.ModelError(f"{len(missing)} runs reported nothing, the first of chip {missing[0]}")
    band, one_mhz, quiet_band, ends, unfinished = [], [], [], 0, 0
    top = 2 ** model.CODE_BITS - 1
    with open(folder / "mc_seeds.csv", "w") as table:
        table.write("seed,imb_db,imb_deg,amp_code,phase_code,steps,irr_1mhz_db,irr_band_db,quiet_irr_band_db\n")
        for seed in range(SEEDS):
            values = found[str(seed)][0]
            amp, phase = int(float(values["amp_code"])), int(float(values["phase_code"]))
            unfinished += float(values["finished"]) < 0.5
            ends += amp in (0, top) or phase in (0, top)
            band.append(float(values["irr_band_db"]))
            one_mhz.append(float(values["irr_1mhz_db"]))
            quiet_band.append(float(found[f"quiet{seed}"][0]["irr_band_db"]))
            table.write(f"{seed},{imbalances[seed][0]:.4f},{imbalances[seed][1]:.4f},{amp},{phase},"
                        f"{values['steps']},{one_mhz[-1]:.3f},{band[-1]:.3f},{quiet_band[-1]:.3f}\n")

    figures = {
        "irr_band_p1_db": percentile(band, 0.01),
        "irr_band_median_db": float(np.median(band)),
        "irr_1mhz_p1_db": percentile(one_mhz, 0.01),
        "quiet_irr_band_p1_db": percentile(quiet_band, 0.01),
        "code_end_seeds": ends,
        "unfinished_seeds": unfinished,
        "seeds": SEEDS,
        "noise_rms_uv": noise_rms * 1e6,
        "law_slope_mv_db": law["slope"] * 1e3,
        "law_slope_sigma_mv_db": float(np.std([sample["slope"] for sample in laws], ddof=1)) * 1e3,
        "law_floor_uv": law["floor_v"] * 1e6,
        "law_floor_min_uv": min(sample["floor_v"] for sample in laws) * 1e6,
        "law_floor_max_uv": max(sample["floor_v"] for sample in laws) * 1e6,
        "comparator_sigma_uv": comparator_sigma * 1e6,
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
        print(f"mc: {error}", file=sys.stderr)
        sys.exit(1)
