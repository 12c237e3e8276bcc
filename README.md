# rowiqtrim

rowiqtrim is a self-calibrating low-IF I/Q image-reject channel for the Bluetooth Low Energy receiver of a wrist-worn health monitor. It is built in IHP SG13G2 with sg13_lv devices and runs from 1.2 V (1.08 to 1.32 V, -20 to 85 C). The mixer's I and Q outputs pass a complementary I/Q interpolator, which trims their amplitude and phase with two 5-bit codes, then a four-section RC-CR polyphase filter and a 12 dB output amplifier that drives the ADC. At start-up the front end applies a tone at the image frequency. A log detector reads the residual image, a hold-and-compare stage tells whether it fell since the last code step, and the calibration logic walks the codes to the minimum.

```
 I ──┐  ┌────────────────────────┐ Io ┌────────────┐ I' ┌─────────┐ outp/outn ──> ADC
     ├─>│ iqi: 2 x iqi_opamp     │───>│ ppf        │───>│ outamp  │──┬──>
 Q ──┘  │      iqi_dac (2 DACs)  │ Qo │ 4 sections │ Q' │ 12 dB   │  │
        └──────▲─────────────────┘───>│ 4 followers│──> unloaded  │  v
               │ amp_code, phase_code └────────────┘    └─────────┘ logdet ──> det
        ┌──────┴──────┐   fell   ┌─────────┐                        │
        │ iqcal (SV)  │<─────────│ holdcmp │<───────────────────────┘
        └─────────────┘          └─────────┘   clk 125 kHz and ibias 10 uA from outside
```

## Results

All figures come from schematic netlists (no block is drawn yet) in the sign-off run `signoff run signoff/rowiqtrim.toml` of CI, with the kit's typical, slow_cold (ss, 1.08 V, -20 C) and fast_hot (ff, 1.32 V, 85 C) corners. The calibration rows run the transistor calibration with the logic for all four signs of the bench imbalance (3 deg, 0.5 dB), and the worst of those runs is given. Only SIGNOFF PASS is signed off; the run ends SIGNOFF OPEN while rows stand on the pending list.

| Row | Figure | Value | Limit | Corner | Status |
|---|---|---|---|---|---|
| function_typical | cal.irr_1mhz_db | 58.4 dB | at least 40 | tt | met |
| irr_1mhz | cal.irr_1mhz_db | 57.4 dB | at least 40 | fast_hot | met on the schematic, extraction not done |
| irr_1mhz_stretch | cal.irr_1mhz_db | 57.4 dB | at least 45 | fast_hot | met on the schematic (stretch) |
| irr_band | cal.irr_band_db | 41.2 dB | at least 36 | tt | met |
| irr_band_mismatch | cal.irr_band_db | 27.4 dB (seed 3), 40.7 to 41.6 dB (seeds 1, 2, 4, 5) | at least 36 | tt, five seeds | missed, pending |
| neighbour_gap | cal.neighbour_gap_db | -3.6 dB | at most 1 | tt | met |
| gain | cal.gain_error_db | 0.76 dB | at most 1.5 | fast_hot | met |
| supply_current | idd.idd_ma | 0.99 mA | at most 1.4 | tt | met |
| iqi_phase_margin | iqi_loop.pm_deg | 66.1 deg | at least 55 | fast_hot | met |
| iqi_cm_phase_margin | iqi_loop.cm_pm_deg | 66.2 deg | at least 45 | fast_hot | met |
| outamp_phase_margin | outamp_loop.pm_deg | 85.9 deg | at least 55 | fast_hot | met |
| outamp_cm_phase_margin | outamp_loop.cm_pm_deg | 68.6 deg | at least 45 | fast_hot | met |
| startup | startup.settle_us | 24.4 us | at most 50 | slow_cold | met |
| model_agreement, model_band_yield | model, mc | | | | not built, pending |
| logic_bench, logic_reset, logic_route, logic_setup, logic_hold | rtl, reset, flow | | | | not built, pending |

Calibration, from the same run:

| Corner | Imbalance | Codes (amp, phase) | Steps | IRR at 1 MHz before | IRR at 1 MHz after | Band minimum after | Gain at 1 MHz (rated tone) |
|---|---|---|---|---|---|---|---|
| tt | +3 deg, +0.5 dB | 25, 6 | 34 | 28.5 dB | 58.4 dB | 41.2 dB | 12.00 dB |
| tt | -3 deg, +0.5 dB | 25, 26 | 32 | 28.6 dB | 58.7 dB | 41.3 dB | 12.00 dB |
| tt | +3 deg, -0.5 dB | 5, 6 | 36 | 27.8 dB | 59.9 dB | 41.4 dB | 11.50 dB |
| tt | -3 deg, -0.5 dB | 5, 26 | 34 | 27.9 dB | 59.2 dB | 41.5 dB | 11.50 dB |
| slow_cold | +3 deg, +0.5 dB | 26, 6 | 35 | 28.1 dB | 59.4 dB | 44.6 dB | 12.15 dB |
| slow_cold | -3 deg, +0.5 dB | 26, 26 | 33 | 28.2 dB | 60.3 dB | 44.7 dB | 12.16 dB |
| slow_cold | +3 deg, -0.5 dB | 6, 6 | 35 | 28.2 dB | 60.3 dB | 44.9 dB | 11.66 dB |
| slow_cold | -3 deg, -0.5 dB | 6, 26 | 33 | 28.3 dB | 59.6 dB | 44.6 dB | 11.66 dB |
| fast_hot | +3 deg, +0.5 dB | 25, 6 | 34 | 28.5 dB | 57.4 dB | 41.4 dB | 11.79 dB |
| fast_hot | -3 deg, +0.5 dB | 25, 26 | 32 | 28.5 dB | 57.6 dB | 41.5 dB | 11.79 dB |
| fast_hot | +3 deg, -0.5 dB | 5, 6 | 36 | 27.9 dB | 59.1 dB | 41.6 dB | 11.29 dB |
| fast_hot | -3 deg, -0.5 dB | 5, 26 | 34 | 27.9 dB | 58.7 dB | 41.7 dB | 11.29 dB |

Project rows of the same run that are missed and stand on the pending list: the detector settles in 4.6 us at slow_cold (at most 4), its noise bandwidth is 347 kHz at fast_hot (at most 300), and the .noise estimate of the output noise at 1 MHz is 265 to 293 nV/sqrt(Hz) (at most 120). The interpolator's operating point converges only through ngspice's transient fallback in the iqi_loop, iqi_dac_mono and noise benches, which the run reports as a note. One calibration transient takes 470 to 840 s of CPU on one thread (see doc/notes/cal-runtime.md), and the whole CI run took about 40 minutes on 8 cores.

![IRR and gain at tt before and after calibration](doc/irr_tt.png)

The plot is made by `tools/plot_irr.py` (needs matplotlib) from the .ac results of the tt calibration run with +3 deg and +0.5 dB in the CI sign-off run above. The interpolator core is drawn (doc/notes/core-layout.md): iqi_dac takes 97,341 um2 and each iqi_opamp 14,726 um2 (CELL.area_um2 of `signoff run signoff/core.toml`). The rest of the channel is not drawn, so no total area is given.

## Using it

Two commands on a fresh machine with the tools below. The first installs the Python packages, then runs the calibration at typical for all four imbalance signs and prints the codes and figures (about 15 minutes on four cores). The second passes the tests and the whole sign-off run that CI makes (about 40 minutes on 8 cores).

```
make setup cal
make check
```

The project needs these tools, all of which `.ci/run` checks for:

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE and OSDI | every simulation, d_cosim for the logic |
| Verilator | the calibration logic inside ngspice (`ngspice vlnggen`) |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and the sg13g2_inv_1 standard cell |
| `signoff` | the project's sign-off. Its last line is the verdict, and only SIGNOFF PASS is signed off |
| Python 3 with NumPy and pytest | the calibration bench, the measurements and their tests |

## Ports

| Port | Dir | Description |
|---|---|---|
| vdd, vss | supply | 1.2 V (1.08 to 1.32 V) |
| ip, in, qp, qn | in | mixer I and Q, common mode vdd/2, 100 mV peak differential per path |
| outp, outn | out | to the ADC, common mode vdd/2, 400 mV peak differential |
| ibias | in | 10 uA into an NMOS diode |
| clk | in | 125 kHz step clock, 50% duty |
| a4..a0, p4..p0 | in | amplitude and phase codes from iqcal, logic levels |
| fell | out | image fell at the last decision, to iqcal |
| det | out | detector output, for test |

The analog top level is the SPICE subcircuit `rowiqtrim` in `circuits/rowiqtrim.spice`. The calibration logic `iqcal` (`rtl/iqcal.sv`) sits beside it and has the ports clk, rst_n, fell, amp_code[4:0], phase_code[4:0] and done. Low rst_n holds both codes at 16, which is zero correction. In simulation the logic runs under Verilator through ngspice's d_cosim, and its outputs reach the DAC switches through the kit's sg13g2_inv_1 inverters inside `iqi`.

## Calibration

From mid-code the logic trims amplitude, then phase, then both once more. On each axis it steps +1. If the image rose, it returns and steps -1. It keeps stepping while the image falls, steps back to the minimum after the first rise, and stops at a code end.

| Time in step | Action |
|---|---|
| rising clk | hold keeps det of the last step, logic reads `fell` and sets the next code |
| high half, 4 us | channel and detector settle |
| falling clk | StrongARM compares live det with held det, latch keeps `fell` |
| falling clk + 100 ns | hold tracks det until the next rising edge |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the levels `iqi` and `rowiqtrim` |
| rtl/ | the calibration logic and its d_cosim wrapper |
| benches/ | ngspice decks and the calibration bench `cal.py` |
| tools/ | gm/ID table generator and the IRR measurement |
| tables/ | gm/ID tables (generated by `tools/gmid.py`) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design notes and the IRR plot |
| tests/ | tests of the measurement code |
