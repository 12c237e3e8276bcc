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

The interpolator core (iqi_opamp and iqi_dac) is drawn, and every row that uses it simulates its extracted netlist (Magic, capacitance only, prepared by `tools/prepare_extracted.py`). Every other block is a schematic. Corners are the kit's typical, slow_cold (ss, 1.08 V, -20 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). Only SIGNOFF PASS is signed off; the run ends SIGNOFF OPEN while rows stand on the pending list.

Every figure below comes from one clean-clone CI run of this version (`.ci/run` with an empty HOME on 8 cores, 71 minutes, verdict SIGNOFF OPEN for the channel and SIGNOFF PASS for the drawn core). The calibration rows hold four imbalance signs (+-3 deg, +-0.5 dB) at each corner and five mismatch seeds at tt.

| Row | Figure | Worst | Limit | Where | Netlist |
|---|---|---|---|---|---|
| function_typical | cal.irr_1mhz_db | 58.2 dB | at least 40 | tt, +0.5 dB -3 deg | core extracted |
| irr_1mhz | cal.irr_1mhz_db | 57.2 dB (57.2 to 60.2) | at least 40 | fast_hot, +0.5 dB -3 deg | core extracted |
| irr_band | cal.irr_band_db | 41.4 dB (41.4 to 44.8) | at least 36 | tt, -0.5 dB -3 deg | core extracted |
| irr_band_mismatch | cal.irr_band_db | 40.6 dB (40.6 to 43.4) | at least 36 | tt, seed 5 | core extracted |
| neighbour_gap | cal.neighbour_gap_db | -2.9 dB | at most 1 | tt | core extracted |
| gain | cal.gain_error_db | 0.78 dB | at most 1.5 | fast_hot, -0.5 dB | core extracted |
| supply_current | idd.idd_ma | 1.01 mA | at most 1.4 | tt | core extracted |
| iqi_phase_margin | iqi_loop.pm_deg | 66.2 deg | at least 55 | fast_hot | core extracted |
| iqi_cm_phase_margin | iqi_loop.cm_pm_deg | 60.9 deg | at least 45 | fast_hot | core extracted |
| injection_tracking | iqi_dac_mono.inj_track_deg | 0.58 deg | at most 1 | slow_cold | core extracted |
| startup | startup.settle_us | 18.4 us | at most 50 | slow_cold | core extracted |
| outamp_phase_margin | outamp_loop.pm_deg | 85.9 deg | at least 55 | fast_hot | schematic |
| outamp_cm_phase_margin | outamp_loop.cm_pm_deg | 68.6 deg | at least 45 | fast_hot | schematic |
| ppf_rejection | ppf_ac.ppf_rej_min_db | 45.0 dB | at least 44 | slow_cold | schematic |
| logdet_settling | logdet_tf.settle_us | 3.85 us | at most 4 | slow_cold | schematic |
| logdet_noise_bandwidth | logdet_tf.nbw_khz | 295.8 kHz | at most 300 | fast_hot | schematic |
| logdet_filter_phase_margin | logdet_loop.pm_deg | 98.1 deg | at least 55 | fast_hot | schematic |
| holdcmp_decision_error | holdcmp_tb.decision_error_mv | -0.25 to +0.26 mV (mean and 3 sigma) | within 1.5 | every corner, 20 seeds | schematic |
| holdcmp_phase_margin | holdcmp_loop.pm_deg | 78.6 deg | at least 60 | slow_cold | schematic |
| output_noise | noise.out_noise_nv | 292.8 nV/sqrt(Hz) | at most 120 | fast_hot | missed, pending |
| model_agreement, model_band_yield | model, mc | | | | not built, pending |
| logic_route, logic_setup, logic_hold | flow | | | | not built, pending |

The logic rows logic_bench and logic_reset were added after that run and are met in `signoff sim`. The self-checking testbench of iqcal (2236 cases, 16217 checks) gives `rtl.failures` = 0, and the Icarus reset test gives `reset.unknown_outputs` = 0. With the planted fault search_no_reverse, 8656 checks fail. The state FIRST_DOWN was folded into RUN after that run as well, and the tt calibration rerun with it gave the same codes, steps and figures for all four signs.

The other project rows (DAC carries, op-amp gain and gain-bandwidth, output-amplifier gain-bandwidth, detector slope, linearity, ripple, DC rejection and overload, holdcmp decisions) passed in the same run. Every calibration ended within a code of the same pair for its signs (amplitude 25 or 26 for +0.5 dB and 5 or 6 for -0.5 dB, phase 6 or 7 for +3 deg and 26 for -3 deg), in 26 to 36 steps from mid-code.

The output noise (.noise estimate, 265 to 293 nV/sqrt(Hz) against 120) stays on the pending list; doc/notes/decision-budget.md gives the decision budget behind it. The interpolator's operating point still needs source stepping, or ngspice's transient fallback at slow_cold (doc/notes/iqi-operating-point.md); the calibration transient starts from nodesets of the quiet channel.

Run time (doc/notes/cal-runtime.md): in that CI run each calibration bench took 1077 to 1604 s of CPU on one thread (`cal.cpu_s`; 928 to 1365 s of transient, 36 to 84 s of operating point and .ac, 86 to 185 s of tones), and the whole CI took 71 minutes and 490 CPU minutes on 8 cores. A second clean-clone CI run of the same circuits and benches, on the commit after the crossed-corner table, gave the same figures in 57 minutes and 406 CPU minutes, with `cal.cpu_s` at 865 to 1215 s. The aim of 600 s a calibration bench is missed; the aim of 60 minutes for CI was met in one of the two runs. By CPU time alone CI fits its 120-minute limit on 4 to 5 cores; no run with fewer cores was made.

Crossed corners (slow and fast transistors at the opposite temperature and supply, sf and fs, passives against transistors) are run outside CI by `make crossed`, which writes doc/crossed-corners.md. In its last run the filter's rejection (42.9 dB against 44, wcs passives at 85 C) and four detector rows (slope, log-linearity, settling and noise bandwidth) were missed at some of the crossings; they are listed in doc/notes/crossed-corner-misses.md and not mended. Every other row measured there was met.

![IRR and gain at tt before and after calibration](doc/irr_tt.png)

The plot is made by `tools/plot_irr.py` (needs matplotlib) from the .ac results of the tt calibration run with +3 deg and +0.5 dB in the first channel's CI sign-off run (all blocks schematic).

### Drawn core

![The drawn interpolator core](doc/iqi_core.png)

iqi_dac and iqi_opamp are drawn by `layout/core.py` from the kit's PCells (doc/notes/core-layout.md). In the CI run above, `signoff run signoff/core.toml` passed DRC (the kit's KLayout deck, no density or antenna rules), LVS, extraction, its two rows and its planted fault. iqi_dac takes 111,838 um2 and each iqi_opamp 14,726 um2 (CELL.area_um2), 141,290 um2 for the core; the rest of the channel is not drawn, so no total area is given.

## Using it

Two commands on a fresh machine with the tools below. The first installs the Python packages, draws the interpolator core, then runs the calibration at typical for all four imbalance signs and prints the codes and figures (about 20 to 30 minutes on four cores, with nothing printed until the runs end; each run's logs are under build/signoff/rowiqtrim.sim.cal). The second passes the tests and the whole sign-off run that CI makes, the channel and the drawn core side by side (57 and 71 minutes on 8 cores in the two CI runs above).

```
make setup cal
make check
```

The logic benches take a few seconds each and run alone with `make rtl` and `make reset`. Their tests in `make test` run them too.

The project needs these tools, all of which `.ci/run` checks for:

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE and OSDI | every simulation, d_cosim for the logic |
| Verilator | the calibration logic inside ngspice (`ngspice vlnggen`) |
| Icarus Verilog (`iverilog -g2012`, `vvp`) | the logic testbench and reset test |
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
| benches/ | ngspice decks, the calibration bench `cal.py`, and the Icarus testbenches of iqcal with their scripts `rtl.py` and `reset.py` |
| tools/ | gm/ID table generator, the IRR measurement and the Icarus Verilog runner of the logic benches |
| tables/ | gm/ID tables (generated by `tools/gmid.py`) |
| signoff/ | the sign-off configurations (channel and drawn core), the locked limits and the pending list |
| layout/ | the layout script of the interpolator core |
| crossed/ | the crossed-corner configuration, outside CI |
| doc/ | design review, design notes and the IRR plot |
| tests/ | tests of the measurement code |
