# rowiqtrim datasheet

rowiqtrim is a self-calibrating low-IF I/Q image-reject channel for a Bluetooth Low Energy receiver, built in IHP SG13G2 with sg13_lv devices. The mixer's I and Q outputs pass a complementary I/Q interpolator, which trims their amplitude and phase with two 5-bit codes, then a four-section RC-CR polyphase filter and a 12 dB output amplifier that drives the ADC. At start-up the front end applies a tone at the image frequency. A log detector reads the residual image, a hold-and-compare stage tells whether it fell since the last code step, and the calibration logic iqcal walks the codes to the minimum. In the transistor runs calibration took the image rejection from 27 to 29 dB to 55 dB or more at the 1 MHz IF and to 40.6 dB or more across the 0.5 to 2 MHz band.

## Block diagram

```
 I ──┐  ┌────────────────────────┐ Io ┌────────────┐ I' ┌─────────┐ outp/outn ──> ADC
     ├─>│ iqi: 2 x iqi_opamp     │───>│ ppf        │───>│ outamp  │──┬──>
 Q ──┘  │      iqi_dac (2 DACs)  │ Qo │ 4 sections │ Q' │ 12 dB   │  │
        └──────▲─────────────────┘───>│ 4 followers│──> unloaded  │  v
               │ a4..a0, p4..p0       └────────────┘    └─────────┘ logdet ──> det
        ┌──────┴──────┐   fell   ┌─────────┐                        │
        │ iqcal (SV)  │<─────────│ holdcmp │<───────────────────────┘
        └──────▲──────┘          └────▲────┘
               └──── clk 125 kHz ─────┘        ibias 10 uA into bias, mirrored to every block
```

The analog channel is the SPICE subcircuit `rowiqtrim` (circuits/rowiqtrim.spice). iqcal is SystemVerilog and sits beside it. It reads fell and drives the code pins through the kit's sg13g2_inv_1 inverters inside iqi.

## Ports

rowiqtrim, in the order of the subcircuit:

| Port | Direction | Use |
|---|---|---|
| ip, in | input | mixer I, common mode vdd/2, 100 mV peak differential |
| qp, qn | input | mixer Q, same levels |
| outp, outn | output | to the ADC, common mode vdd/2, 400 mV peak differential |
| ibias | input | 10 uA reference into an NMOS diode |
| clk | input | 125 kHz step clock of holdcmp, 50% duty |
| det | output | detector output, for test |
| fell | output | image fell at the last decision, latched at the falling clk edge, to iqcal |
| a0 to a4 | input | amplitude code from iqcal, a0 the LSB, logic levels |
| p0 to p4 | input | phase code from iqcal, p0 the LSB, logic levels |
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) and ground, shared with iqcal |

iqcal (rtl/iqcal.sv):

| Port | Direction | Use |
|---|---|---|
| clk | input | the same step clock |
| rst_n | input | low holds both codes at 16 (zero correction), rising starts the calibration |
| fell | input | from rowiqtrim |
| amp_code[4:0] | output | to a4..a0 |
| phase_code[4:0] | output | to p4..p0 |
| done | output | high once the codes are frozen |

By design the amplitude code spans -0.8 to +0.75 dB of I/Q ratio in 0.05 dB steps and the phase code -5.0 to +4.7 deg in 0.3125 deg steps.

## Operating conditions

The testbenches of the whole channel (calibration, supply current, start-up and noise) drive and load it as below.

| Condition | Value |
|---|---|
| Supply | 1.2 V, 1.08 to 1.32 V |
| Temperature | -20 to 85 C |
| Corners | tt (1.2 V, 27 C), slow_cold (ss, 1.08 V, -20 C, resistors, capacitors and HBT wcs), fast_hot (ff, 1.32 V, 85 C, bcs) |
| Input level | 100 mV peak differential per path, common mode vdd/2 |
| Source impedance | 2 kOhm rppd in series and 0.5 pF cap_cmim to vss on each input (mixer output model) |
| Load | 500 Ohm rppd in series with 1 pF cap_cmim to vss on each output (ADC input model), and logdet |
| Clock | 125 kHz, 50% duty, 2 ns edges |
| Bias current | 10 uA into ibias |
| Calibration stimulus | image tone at 1 MHz, with I/Q imbalance of +-3 deg and +-0.5 dB in all four sign combinations |
| Reset release | 30 us after the tone starts (calibration testbench) |

## Where the figures come from

All transistor figures come from the clean-clone CI sign-off run of commit 4df1636 (`.ci/run` with an empty HOME on 8 cores, 56 minutes). The interpolator core (iqi_opamp and iqi_dac) was simulated from its extracted layout (Magic, capacitance only, prepared by `tools/prepare_extracted.py`), and every other block from its schematic with junction areas and estimated wire loads. Limits marked "spec" are the specification's, and the rest are the project's own. The model and logic figures come from the same run.

## Supply current

With the detector, the comparator and the switch drivers running during calibration, the channel draws 1.02 mA at tt against the specification's 1.4 mA (idd testbench, core extracted). iqcal's own current is not in this figure, because the logic runs as a Verilator model in the testbench.

Each block's current comes from the start-up testbench, where every block has its own supply source. It is the mean from 145 to 150 us after the supply ramp, at mid-code with the clock stopped (core extracted, the other blocks schematic):

| Block | tt (uA) | slow_cold (uA) | fast_hot (uA) |
|---|---|---|---|
| bias | 34.3 | 31.5 | 37.4 |
| iqi_opamp, each of two | 213.6 | 181.9 | 242.2 |
| ppf | 64.0 | 57.3 | 69.7 |
| outamp | 239.3 | 210.5 | 265.2 |
| logdet | 195.1 | 143.6 | 263.8 |
| holdcmp | 48.9 | 46.6 | 51.0 |
| Sum | 1009 | 853 | 1172 |

## Area

Only the interpolator core is drawn. Its area is sign-off's CELL.area_um2 from `signoff run signoff/core.toml` in the clean-clone CI run of commit 4df1636 (SIGNOFF PASS for the drawn core).

Every other block is an estimate from its devices. `tools/device_area.py` sums W x L of every rppd, rhigh, cap_cmim and MOS device in circuits/*.spice, and takes the switch drivers' size from the kit's standard-cell LEF. We then add an allowance for spacing and wiring, taken from the drawn core:

- MIM capacitors count 1.2 times their W x L. The kit's cap_cmim cell with its via tabs takes 937.5 um2 for the 800 um2 Miller capacitor of the drawn op-amp.
- Resistors, transistors and standard cells count 8.6 times their W x L. That is the ratio of the drawn core once its capacitors are counted at 1.2. It is 7.9 for the DAC alone and 13.9 for the op-amp alone, so a block of many small transistors (outamp, logdet) can come out larger than its estimate.

```
python3 tools/device_area.py circuits/*.spice --lef $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef \
    --allowance 8.6 --capacitor-allowance 1.2 --cell bias --cell ppf --cell outamp --cell logdet --cell holdcmp
```

| Block | Device area (um2) | Area (um2) | Source |
|---|---|---|---|
| iqi_dac | 15,470 | 107,569 | drawn, 190.6 x 564.4 um |
| iqi_opamp, two | 5,043 | 29,452 | drawn, 106.3 x 138.5 um each |
| switch drivers, 20 sg13g2_inv_1 | 109 | 936 | estimate |
| bias | 1,913 | 3,643 | estimate |
| ppf | 64,249 | 153,153 | estimate |
| outamp | 4,692 | 38,899 | estimate |
| logdet | 38,383 | 113,613 | estimate |
| holdcmp | 4,953 | 7,159 | estimate |
| iqcal | 3,630 of cells | 20,449 | flow die, 143 x 143 um at 30% utilisation |
| Total | | 474,873 | 137,021 drawn, the rest estimated |

The total leaves out the routes between blocks. The filter's devices alone take 0.064 mm2, so the 0.08 mm2 that the architecture gives the filter (rowiqtrim architecture, Blocks) holds only if its resistors and capacitors are placed at no more than 1.25 times their area. The estimate is about twice that budget.

## Results

### Image rejection and calibration

Each calibration run starts from mid-code (16, 16) and runs the transistor trim search in one transient, with iqcal under Verilator through ngspice's d_cosim. The testbench then runs .ac at mid-code, at the frozen codes and at their eight neighbours. IRR before calibration is the .ac at mid-code. The calibration time is the number of steps from rst_n rising to done, times the 8 us step.

| Corner | Imbalance | IRR before, 1 MHz (dB) | Before, band min (dB) | Codes (amp, phase) | Steps | Calibration time (us) | IRR after, 1 MHz (dB) | After, band min (dB) | Gain error (dB) | Tone gain, 1 MHz (dB) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | +3 deg, +0.5 dB | 28.5 | 27.2 | 25, 6 | 32 | 256 | 58.9 | 41.5 | 0.42 | 12.00 |
| tt | -3 deg, +0.5 dB | 28.6 | 27.3 | 25, 26 | 30 | 240 | 58.2 | 41.4 | 0.42 | 12.00 |
| tt | +3 deg, -0.5 dB | 27.8 | 27.8 | 5, 6 | 36 | 288 | 58.7 | 41.4 | 0.52 | 11.49 |
| tt | -3 deg, -0.5 dB | 27.9 | 27.8 | 5, 26 | 34 | 272 | 59.2 | 41.4 | 0.52 | 11.49 |
| slow_cold | +3 deg, +0.5 dB | 28.1 | 27.2 | 26, 6 | 33 | 264 | 59.3 | 44.5 | 0.43 | 12.15 |
| slow_cold | -3 deg, +0.5 dB | 28.2 | 27.3 | 26, 26 | 31 | 248 | 59.6 | 44.7 | 0.43 | 12.15 |
| slow_cold | +3 deg, -0.5 dB | 28.2 | 27.3 | 6, 6 | 35 | 280 | 58.7 | 44.6 | 0.36 | 11.65 |
| slow_cold | -3 deg, -0.5 dB | 28.3 | 27.4 | 6, 26 | 33 | 264 | 60.2 | 44.8 | 0.36 | 11.65 |
| fast_hot | +3 deg, +0.5 dB | 28.5 | 27.2 | 25, 6 | 34 | 272 | 57.9 | 41.7 | 0.36 | 11.78 |
| fast_hot | -3 deg, +0.5 dB | 28.5 | 27.3 | 25, 26 | 30 | 240 | 57.2 | 41.6 | 0.36 | 11.78 |
| fast_hot | +3 deg, -0.5 dB | 27.9 | 27.8 | 5, 6 | 36 | 288 | 58.1 | 41.6 | 0.78 | 11.28 |
| fast_hot | -3 deg, -0.5 dB | 27.9 | 27.8 | 5, 26 | 34 | 272 | 58.5 | 41.6 | 0.78 | 11.28 |

The image-rejection formula gives 28.2 dB for 3 deg and 0.5 dB, which the mid-code figures at 1 MHz match within 0.6 dB. The search ended within a code of the same pair for each sign at every corner, in 30 to 36 steps (240 to 288 us). No compare of any calibration, nominal or under mismatch, read a settled det step of 3 mV or more with the other sign (cal_settled_sign and its two mismatch rows), and every read equalled its decision (cal_decisions_held). Gain error is the larger departure from 12 dB of the .ac gain across the band and of the gain for a wanted tone at the rated level at 0.5, 1 and 2 MHz.

Five fixed mismatch seeds at tt, each calibrated from mid-code at +3 deg and +0.5 dB and judged at its own codes:

| Seed | IRR before, 1 MHz (dB) | Before, band min (dB) | Codes (amp, phase) | Steps | Calibration time (us) | IRR after, 1 MHz (dB) | After, band min (dB) |
|---|---|---|---|---|---|---|---|
| 1 | 28.6 | 27.2 | 25, 6 | 32 | 256 | 58.0 | 41.5 |
| 2 | 28.7 | 27.4 | 25, 7 | 31 | 248 | 62.3 | 42.0 |
| 3 | 28.8 | 27.5 | 25, 7 | 31 | 248 | 62.4 | 42.3 |
| 4 | 28.6 | 27.2 | 25, 6 | 32 | 256 | 62.9 | 42.3 |
| 5 | 28.6 | 27.4 | 25, 7 | 31 | 248 | 59.4 | 41.3 |

Four fixed mismatch samples at slow_cold, where det settles slowest after a code step, each calibrated from mid-code at -3 deg and -0.5 dB:

| Sample | IRR before, 1 MHz (dB) | Before, band min (dB) | Codes (amp, phase) | Steps | Calibration time (us) | IRR after, 1 MHz (dB) | After, band min (dB) | Gain error (dB) |
|---|---|---|---|---|---|---|---|---|
| 1 | 28.2 | 27.3 | 6, 26 | 33 | 264 | 64.4 | 44.7 | 0.37 |
| 2 | 28.0 | 27.0 | 6, 26 | 33 | 264 | 66.5 | 44.3 | 0.35 |
| 3 | 28.0 | 27.0 | 6, 26 | 33 | 264 | 63.2 | 44.1 | 0.37 |
| 4 | 28.2 | 27.4 | 6, 25 | 32 | 256 | 57.1 | 44.0 | 0.39 |

| Row | Figure | Worst (range) | Limit | Where |
|---|---|---|---|---|
| function_typical | cal.irr_1mhz_db | 58.2 dB | at least 40 (spec) | tt, -3 deg, +0.5 dB |
| irr_1mhz | cal.irr_1mhz_db | 57.2 dB (57.2 to 60.2) | at least 40 (spec) | fast_hot, -3 deg, +0.5 dB |
| irr_1mhz_stretch | cal.irr_1mhz_db | 57.2 dB | at least 45 (spec, stretch) | fast_hot, -3 deg, +0.5 dB |
| irr_band | cal.irr_band_db | 41.4 dB (41.4 to 44.8) | at least 36 (spec) | tt, -3 deg, -0.5 dB |
| irr_band_mismatch | cal.irr_band_db | 41.3 dB (41.3 to 42.3) | at least 36 (spec) | tt, seed 5 |
| irr_1mhz_mismatch_slow_cold | cal.irr_1mhz_db | 57.1 dB (57.1 to 66.5) | at least 40 | slow_cold, -3 deg, -0.5 dB, sample 4 |
| irr_band_mismatch_slow_cold | cal.irr_band_db | 44.0 dB (44.0 to 44.7) | at least 36 | slow_cold, -3 deg, -0.5 dB, sample 4 |
| neighbour_gap | cal.neighbour_gap_db | -2.9 dB (-4.1 to -2.9) | at most 1 (spec) | tt, -3 deg, +0.5 dB |
| gain | cal.gain_error_db | 0.78 dB (0.36 to 0.78) | at most 1.5 (spec) | fast_hot, +3 deg, -0.5 dB |
| cal_settled_sign, cal_settled_sign_mismatch, cal_settled_sign_mismatch_slow_cold | cal.misread_compares | 0 | at most 0 | every calibration |
| cal_decisions_held, cal_decisions_held_mismatch | cal.latch_changes | 0 | at most 0 | the twelve nominal calibrations and the five tt seeds; the slow_cold samples, which no row of it judges, also read 0 |

neighbour_gap is held at tt for the nominal runs only. On the five seeds the calibrated code's IRR at 1 MHz was 2.3 to 9.1 dB above that of its best neighbour, and on the four slow_cold samples 1.0 to 14.5 dB.

![IRR and gain before and after calibration at the three corners](irr_corners.png)

The plot shows the .ac results at mid-code (dashed) and at the calibrated codes (solid) of the twelve nominal calibration runs, from the build folder of the CI run of commit 1a07366, core extracted. The dotted and dash-dotted lines are the 36 and 40 dB limits, and the grey band is 12 dB within 1.5 dB. It is made by `tools/plot_irr.py` (needs matplotlib):

```
cal=build/signoff/rowiqtrim/spec/cal
python3 tools/plot_irr.py --out doc/irr_corners.png \
    --corner tt $cal/tt_imb_db_{0.5,-0.5}_imb_deg_{3,-3} \
    --corner slow_cold $cal/slow_cold_imb_db_{0.5,-0.5}_imb_deg_{3,-3} \
    --corner fast_hot $cal/fast_hot_imb_db_{0.5,-0.5}_imb_deg_{3,-3}
```

### Stability and start-up

| Row | Figure | tt | slow_cold | fast_hot | Limit | Netlist |
|---|---|---|---|---|---|---|
| iqi_phase_margin | iqi_loop.pm_deg, I and Q | 73.8, 73.9 | 81.6, 81.7 | 66.2, 66.3 | at least 55 deg (spec) | core extracted |
| iqi_cm_phase_margin | iqi_loop.cm_pm_deg, I and Q | 66.3, 66.3 | 70.3, 70.3 | 60.9, 60.9 | at least 45 deg (spec) | core extracted |
| outamp_phase_margin | outamp_loop.pm_deg | 88.3 | 90.7 | 85.9 | at least 55 deg (spec) | schematic |
| outamp_cm_phase_margin | outamp_loop.cm_pm_deg | 70.5 | 72.6 | 68.6 | at least 45 deg (spec) | schematic |
| logdet_filter_phase_margin | logdet_loop.pm_deg, least of three det levels | 100.2 | 100.9 | 98.1 | at least 55 deg | schematic |
| holdcmp_phase_margin | holdcmp_loop.pm_deg, tracking | 74.2 | 72.0 | 76.9 | at least 60 deg | schematic |
| holdcmp_hold_phase_margin | holdcmp_loop.hold_pm_deg, closed through CF | 105.4 | 110.4 | 103.8 | at least 60 deg | schematic |
| startup | startup.settle_us | 16.6 | 18.4 | 13.1 | at most 50 us (spec) | core extracted |

In the start-up testbench the supply rises from 0 V over 1 to 6 us with every node at 0 V. The figure is the time after which the outputs of the interpolator, the filter and the output amplifier, det and vcm stay within 5 mV of their final values. It is printed only when every block's current ends within 20% of its operating point.

### Block figures

| Row | Figure | Worst | Limit | Where | Netlist |
|---|---|---|---|---|---|
| iqi_opamp_gain | iqi_opamp.a0_db | 68.7 dB | at least 60 | fast_hot | op-amp extracted |
| iqi_opamp_gbw | iqi_opamp.gbw_mhz | 98.0 MHz | at least 15 | fast_hot | op-amp extracted |
| dac_amp_carry_7_8, 15_16, 23_24 | iqi_dac_mono.amp_step_*_db | 0.046 dB | at least 0.025 | slow_cold, fast_hot | core extracted |
| dac_phase_carry_7_8, 15_16, 23_24 | iqi_dac_mono.phase_step_*_deg | 0.290 deg | at least 0.156 | slow_cold, fast_hot | core extracted |
| injection_tracking | iqi_dac_mono.inj_track_deg | 0.58 deg | at most 1 | slow_cold | core extracted |
| ppf_rejection | ppf_ac.ppf_rej_min_db | 45.0 dB | at least 44 | slow_cold | schematic |
| outamp_gbw | outamp_loop.gbw_mhz | 81.6 MHz | at least 40 | fast_hot | schematic |
| logdet_slope | logdet_tf.slope_mv_db | 15.8 mV/dB | at least 15 | fast_hot | schematic |
| logdet_linearity | logdet_tf.lin_err_db | 0.82 dB | at most 1 | slow_cold | schematic |
| logdet_ripple | logdet_tf.ripple_mv | 0.96 mV | at most 2 | fast_hot | schematic |
| logdet_settling | logdet_tf.settle_us | 3.85 us | at most 4 | slow_cold | schematic |
| logdet_noise_bandwidth | logdet_tf.nbw_khz | 295.8 kHz | at most 300 | fast_hot | schematic |
| logdet_dc_rejection | logdet_dc.dc_shift_db | 0 dB | at most 0.1 | every corner | schematic |
| logdet_overload | logdet_overload.overload_ok | 1 | at least 1 | every corner | schematic |
| holdcmp_decision_error | holdcmp_tb.decision_error_mv | -0.78 to +0.62 mV | within 1.5 | mean and 3 sigma of 20 seeds, every corner | schematic |
| holdcmp_wrong_decisions | holdcmp_tb.wrong_decisions | 0 | at most 0 | 20 seeds, every corner | schematic |
| holdcmp_fell_stable | holdcmp_tb.fell_unstable | 0 | at most 0 | 20 seeds, every corner | schematic |
| holdcmp_code_step | holdcmp_tb.code_step_wrong | 0 | at most 0 | 20 seeds, every corner | schematic |

The detector's settling row is judged at nominal. Under the kit's mismatch it spreads as below, over 20 samples at each corner (`signoff sim signoff/rowiqtrim.toml logdet_tf --corner tt,slow_cold,fast_hot --samples 20`, schematic, run outside CI on the circuits of this datasheet). Settling is the time for det to come within 1 mV of its final level after a 3 to 30 mV or 30 to 3 mV step.

| Corner | Nominal | Median of 20 samples | Range of 20 samples | Samples over 4 us |
|---|---|---|---|---|
| tt | 3.75 us | 3.78 us | 3.15 to 5.0 us | 5 |
| slow_cold | 3.85 us | 3.95 us | 3.8 to 5.95 us | 9 |
| fast_hot | 3.4 us | 3.3 us | 2.6 to 3.6 us | 0 |

The calibration compares det 4 us after each code step with the level held from the step before, which had 8 us to settle. The slowest sample behaves as two poles of 0.75 us, so at the compare det has covered 97% of the step, in its own direction, and the decision loses 3% of the step it judges.

The drawn core's own configuration passed DRC (the kit's KLayout deck, without density and antenna rules), LVS and extraction in the same CI run, with the op-amp's loaded gain-bandwidth at 93.8 MHz or more and the amplitude DAC's 15/16 carry at 0.0464 dB or more.

### Missed and estimated

- **Output noise is missed.** The .noise estimate at 1 MHz and mid-code is 278.6, 265.3 and 292.8 nV/sqrt(Hz) at tt, slow_cold and fast_hot (core extracted) against 120. The row stands on the pending list. Three attempts with lower resistor levels reached 208 nV/sqrt(Hz) at best, and the interpolator op-amps' own noise must come down as well (Output noise of the filter and amplifier, section Three attempts on the whole channel).
- **Noise is an estimate.** ngspice has no periodic noise analysis and its devices are silent in a transient, so the calibration runs above see no noise. At the present output noise the noise on det at the end of the first amplitude pass is about three times its share of the decision budget at tt. The phase pass tolerates a first pass up to four codes off (Decision budget of the trim search). The model's seeds carry det noise sized from .noise. The model's det noise is the noise within the detector's noise bandwidth alone. The wideband noise at the detector input, which raises the detector's floor, is left out, so the cost of det noise in the model's yield is a lower bound.
- **Area is an estimate** for every block but the drawn core (above).
- **Supply current** leaves out iqcal's own current.
- **Operating point.** The interpolator's operating point converges only by source stepping or ngspice's transient fallback at slow_cold. Sign-off noted the fallback in the iqi_loop, startup, iqi_dac_mono and noise testbenches. The calibration transient starts from nodesets of the quiet channel.
- **Crossed corners** are outside CI. In their last run the filter's rejection (42.9 dB against 44, wcs passives at 85 C) and four detector rows were missed at some crossings (Crossed corners, and Rows missed at the crossed corners).

### Model figures

The model figures come from the clean-clone CI run of commit 4df1636 (8 cores), the run of the transistor figures above. The model is Verilog-A with its parameters from block simulations of the extracted core at the same corner. The model bench compares the model's calibration with a transistor calibration of its own at +3 deg and +0.5 dB. The yield bench calibrates 200 model chips at each corner, each at its own imbalance within 0.7 dB and 4.5 deg, with mismatch, with its detector law drawn from 20 fits of the detector under the kit's mismatch, and with det noise sized from .noise (an estimate).

| Row | Figure | Worst | Limit | Where | Source |
|---|---|---|---|---|---|
| model_agreement | model.irr_gap_db | 0.17 dB (0.02 to 0.17) | at most 3 dB (spec) | slow_cold | model against core extracted |
| model_same_code | model.same_code_gap_db | 0.17 dB | at most 1 dB | slow_cold | model against core extracted |
| model_nine_codes | model.nine_code_gap_db | 0.17 dB (0.11 to 0.17) | at most 1 dB | slow_cold | model against core extracted |
| model_band_yield | mc.irr_band_p1_db | 38.9 dB (38.9 to 41.8) | at least 36 dB (spec) | fast_hot | model |
| model_band_yield_quiet | mc.quiet_irr_band_p1_db | 40.4 dB (40.4 to 42.1) | at least 36 dB | tt | model |
| mc_cpu_time | mc.cpu_s | 294 s (265 to 294) | at most 600 s | slow_cold | model |

| Corner | Model codes | Transistor codes | Model IRR at 1 MHz | Transistor IRR at 1 MHz |
|---|---|---|---|---|
| tt | 25, 6 | 25, 6 | 58.94 dB | 58.87 dB |
| slow_cold | 26, 6 | 26, 6 | 59.45 dB | 59.28 dB |
| fast_hot | 25, 6 | 25, 6 | 57.92 dB | 57.91 dB |

| Corner | First percentile with noise | Median with noise | First percentile without noise | Chips at a code end |
|---|---|---|---|---|
| tt | 39.1 dB | 42.0 dB | 40.4 dB | 0 |
| slow_cold | 41.8 dB | 43.8 dB | 42.1 dB | 1 |
| fast_hot | 38.9 dB | 42.6 dB | 40.8 dB | 1 |

The yield row is met at every corner. Det noise at the present output noise (279 nV/sqrt(Hz) at tt, 195 uV rms in phase and as much in quadrature at the detector input) costs 0.3 to 1.9 dB of the first percentile. The model's det noise is the noise within the detector's noise bandwidth alone. The wideband noise at the detector input, which raises the detector's floor, is left out, so this cost is a lower bound. Every chip finished its search. The model takes holdcmp's threshold from the holdcmp_tb deck and the comparator's sigma (93 to 94 uV) from the StrongARM's and the preamplifier's input pairs over the hold's gain of 29. The first percentile is taken by nearest rank, the second lowest of 200 chips. At tt the bench's deck printed the same result for every chip in three runs and in two CI runs. Between those CI runs two noisy chips at fast_hot ended at other codes, both above 41 dB, and the first percentiles did not change (Model: a chip that decides differently from run to run). The detector's law under mismatch, which each chip draws from, spreads at tt from 14.9 to 17.3 mV/dB in slope and from 92 to 167 uV in floor over 20 samples (Model: detector law and its spread).

![Band-minimum IRR of the 200 model chips at fast_hot, with and without det noise](yield_fast_hot.png)

The histogram is drawn by `tools/plot_yield.py` (needs matplotlib) from mc_seeds.csv of the mc bench at fast_hot in the CI run of d72d653:

```
python3 tools/plot_yield.py build/signoff/rowiqtrim/spec/mc/fast_hot/mc_seeds.csv --out doc/yield_fast_hot.png \
    --title "200 model chips at fast_hot"
```

### Calibration logic in the stock flow

iqcal goes through the kit's stock OpenROAD-flow-scripts flow (`make flow`). OpenSTA times the routed netlist with the flow's SPEF at the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners, each in its own session, with a 5% derate. These figures come from the CI run of commit eecf588, and equal those of the runs of d72d653 and 743f2cc.

| Row | Figure | Worst | Limit | Where |
|---|---|---|---|---|
| logic_route | flow.route_violations | 0 | at most 0 (spec) | detailed-routing DRC and antenna check |
| logic_setup | flow.setup_slack_ns | 298.58 ns | at least 0 (spec) | slow, code outputs |
| logic_hold | flow.hold_slack_ns | 0.130 ns | at least 0 (spec) | fast, register to register |

The SDC gives the outside 300 ns at each port, so the setup figure is nearly the whole output budget. The logic takes 3,630 um2 of cells (25 registers) in a 143 by 143 um die at 30% utilisation. In the same run the self-checking logic bench (2236 cases, 16217 checks) printed no failure, and the Icarus reset test found no unknown output after reset.

## Drawn core

![The drawn interpolator core: iqi_dac on the left, iqi_opamp on the right](iqi_core.png)

iqi_dac and iqi_opamp are drawn by `layout/core.py` from the kit's PCells, with common-centroid R-2R arrays (Interpolator core layout). The picture is made by `klayout -zz -r layout/render.py` from the built GDS. Every part of the core's N+ active outside the n-well lies within 20 um of a substrate tie (the kit's latch-up rule LU.b), as a KLayout region script run by hand on the GDS of 4df1636 found; CI runs the kit's deck, which tests LU.b only by whether an N+ region comes that near at one point.
