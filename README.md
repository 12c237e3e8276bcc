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

Every figure below comes from the clean-clone CI run of commit 90a2e68 on two cores (`taskset -c 0,1 bash .ci/run` with an empty HOME, 160 minutes and 315 CPU-minutes, verdict SIGNOFF OPEN for the channel, with only the output_noise row open, and SIGNOFF PASS for the drawn core). The 8-core CI run of 4df1636, whose layout is the same, gave the same figures except the CPU times. The calibration rows hold four imbalance signs (+-3 deg, +-0.5 dB) at each corner, five mismatch seeds at tt and four mismatch samples at slow_cold with -0.5 dB and -3 deg. holdcmp holds its preamplifier closed through a feedback capacitor, so the compare follows det's settled step rather than its path through the high half (doc/notes/holdcmp-settled-compare.md). No compare of any calibration read a settled det step of 3 mV or more with the other sign. The model rows come from the model (Verilog-A, its parameters from block simulations of the extracted core at each corner).

| Row | Figure | Worst | Limit | Where | Netlist |
|---|---|---|---|---|---|
| function_typical | cal.irr_1mhz_db | 58.2 dB | at least 40 | tt, +0.5 dB -3 deg | core extracted |
| irr_1mhz | cal.irr_1mhz_db | 57.2 dB (57.2 to 60.2) | at least 40 | fast_hot, +0.5 dB -3 deg | core extracted |
| irr_band | cal.irr_band_db | 41.4 dB (41.4 to 44.8) | at least 36 | tt, -0.5 dB -3 deg | core extracted |
| irr_band_mismatch | cal.irr_band_db | 41.3 dB (41.3 to 42.3) | at least 36 | tt, seed 5 | core extracted |
| irr_1mhz_mismatch_slow_cold | cal.irr_1mhz_db | 57.1 dB (57.1 to 66.5) | at least 40 | slow_cold, -0.5 dB -3 deg, sample 4 | core extracted |
| irr_band_mismatch_slow_cold | cal.irr_band_db | 44.0 dB (44.0 to 44.7) | at least 36 | slow_cold, -0.5 dB -3 deg, sample 4 | core extracted |
| cal_settled_sign (and on both sets of mismatch samples) | cal.misread_compares | 0 | at most 0 | every calibration | core extracted |
| neighbour_gap | cal.neighbour_gap_db | -2.9 dB | at most 1 | tt | core extracted |
| gain | cal.gain_error_db | 0.78 dB | at most 1.5 | fast_hot, -0.5 dB | core extracted |
| supply_current | idd.idd_ma | 1.02 mA | at most 1.4 | tt | core extracted |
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
| holdcmp_decision_error | holdcmp_tb.decision_error_mv | -0.78 to +0.62 mV (mean and 3 sigma) | within 1.5 | every corner, 20 seeds | schematic |
| holdcmp_code_step | holdcmp_tb.code_step_wrong | 0 | at most 0 | every corner, 20 seeds | schematic |
| holdcmp_phase_margin | holdcmp_loop.pm_deg | 72.0 deg | at least 60 | slow_cold | schematic |
| holdcmp_hold_phase_margin | holdcmp_loop.hold_pm_deg | 103.8 deg | at least 60 | fast_hot | schematic |
| output_noise | noise.out_noise_nv | 292.8 nV/sqrt(Hz) | at most 120 | fast_hot | missed, pending |
| model_agreement | model.irr_gap_db | 0.17 dB (0.02 to 0.17) | at most 3 | slow_cold | model and core extracted |
| model_same_code | model.same_code_gap_db | 0.17 dB | at most 1 | slow_cold | model and core extracted |
| model_nine_codes | model.nine_code_gap_db | 0.17 dB (0.11 to 0.17) | at most 1 | slow_cold | model and core extracted |
| model_band_yield | mc.irr_band_p1_db | 38.9 dB (38.9 to 41.8) | at least 36 | fast_hot | model |
| model_band_yield_quiet | mc.quiet_irr_band_p1_db | 40.4 dB (40.4 to 42.1) | at least 36 | tt | model |
| mc_cpu_time | mc.cpu_s | 244 s (239 to 244) | at most 600 | fast_hot | model |
| logic_bench | rtl.failures | 0 | at most 0 | no corner | RTL, Icarus |
| logic_reset | reset.unknown_outputs | 0 | at most 0 | no corner | RTL, Icarus |
| logic_route | flow.route_violations | 0 | at most 0 | no corner | stock flow |
| logic_setup | flow.setup_slack_ns | 298.58 ns | at least 0 | slow | stock flow |
| logic_hold | flow.hold_slack_ns | 0.130 ns | at least 0 | fast | stock flow |

In the model bench the model's search and the transistors' own ended at the same codes at every corner ((25, 6) at tt and fast_hot, (26, 6) at slow_cold). The 200 model chips give a first percentile of band-minimum IRR of 39.1, 41.8 and 38.9 dB at tt, slow_cold and fast_hot with det noise, and 40.4, 42.1 and 40.8 dB without it, so det noise at the present output noise costs 0.3 to 1.9 dB of the first percentile. The model's det noise is the noise within the detector's noise bandwidth alone. The wideband noise at the detector input, which raises the detector's floor, is left out, so this cost is a lower bound. Every chip finished its search, and one chip at slow_cold and one at fast_hot ended at a code end. The model's detector law had been 2.3 times too flat against its noise, and its floor was drawn from an offset that never reaches a rectifier (doc/notes/model-detector-law.md). det noise now comes from the bench's own seeded generator, and at tt the same deck gave the same result for every chip in five runs, but between two CI runs two noisy chips at fast_hot ended at other codes, with the same first percentiles (doc/notes/model-repeatability.md). The three planted faults were caught in that run: search_no_reverse by logic_bench (8656 failed checks), miller_third by iqi_cm_phase_margin (2.86 deg at fast_hot), and filter_capacitors by model_band_yield, whose first percentile fell to 23.8, 21.4 and 25.6 dB with noise and 23.8, 21.5 and 26.1 dB without, with 59 to 117 chips at a code end. The logic's self-checking testbench runs 2236 cases and 16217 checks.

The other project rows (DAC carries, op-amp gain and gain-bandwidth, output-amplifier gain-bandwidth, detector slope, linearity, ripple, DC rejection and overload, holdcmp decisions) passed in the same run. Every calibration ended within a code of the same pair for its signs (amplitude 25 or 26 for +0.5 dB and 5 or 6 for -0.5 dB, phase 6 or 7 for +3 deg and 25 or 26 for -3 deg), in 30 to 36 steps from mid-code.

The output noise (.noise estimate, 265 to 293 nV/sqrt(Hz) against 120) stays on the pending list, and is the one row that keeps the channel's sign-off open. The interpolator's operating point still needs source stepping, or ngspice's transient fallback at slow_cold (doc/notes/iqi-operating-point.md); the calibration transient starts from nodesets of the quiet channel.

Run time (doc/notes/cal-runtime.md): the calibration transient runs at ngspice's default charge tolerance with the default solver, and a search that stops on 'timestep too small' at a clock edge, as two of the twenty-one did in the CI runs of 4df1636 and 90a2e68, runs again at chgtol=1e-16 with KLU (`cal.tran_tries`). A quiet operating point that every stepping method misses, as at slow_cold, is solved again with 1 TOhm from every node to ground and serves only as nodesets. In the clean-clone CI run of eecf588 (8 cores, empty HOME, green) CI took 51 minutes and 300 CPU-minutes (17799 s user, 177 s system of every process). Its twenty-one calibration benches took 345 to 897 s of CPU each (`cal.cpu_s`; transient 304 to 497 s where it ran once and 660 to 832 s where it ran twice), 181 CPU-minutes in all, the model benches 443 to 790 s and the 200-seed benches 219 to 225 s. In the CI run of 4df1636 (56 minutes; the CPU time of the whole run was not taken) the calibration benches took 395 to 1062 s of CPU each (transient 344 to 509 s where it ran once and 943 to 1002 s where it ran twice), 190 CPU-minutes in all. On two cores (`taskset -c 0,1 bash .ci/run`, clean clone of 90a2e68, empty HOME, green) CI took 160 minutes and 315 CPU-minutes (18685 s user, 189 s system), and its calibration benches 341 to 1127 s of CPU each, 186 CPU-minutes in all. CI does not fit a two-core machine's 120 minutes (row ci_two_cores on the pending list); where the rest would come from is in doc/notes/cal-runtime.md.

Crossed corners (slow and fast transistors at the opposite temperature and supply, sf and fs, passives against transistors) are run outside CI by `make crossed`, which writes doc/crossed-corners.md. In its last run the filter's rejection (42.9 dB against 44, wcs passives at 85 C) and four detector rows (slope, log-linearity, settling and noise bandwidth) were missed at some of the crossings; they are listed in doc/notes/crossed-corner-misses.md and not mended. Every other row measured there was met.

![IRR and gain at tt before and after calibration](doc/irr_tt.png)

The plot is made by `tools/plot_irr.py` (needs matplotlib) from the .ac results of the tt calibration run with +3 deg and +0.5 dB in the first channel's CI sign-off run (all blocks schematic).

### Calibration logic in the stock flow

`make flow` (the bench `flow`) takes iqcal through the kit's stock OpenROAD-flow-scripts flow in `$FLOW_HOME`, with the configuration and SDC in flow/. The flow repairs against the slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty corners together. OpenSTA then times the routed netlist with the flow's SPEF in one session for each corner, with only that corner's Liberty loaded and a 5% derate (late paths x1.05, early paths x0.95). The run writes into build/flow, or into the bench's folder under signoff.

| Row | Figure | Worst | Limit | Where |
|---|---|---|---|---|
| logic_route | flow.route_violations | 0 | at most 0 | detailed-routing DRC and antenna check |
| logic_setup | flow.setup_slack_ns | 298.58 ns | at least 0 | slow, code outputs |
| logic_hold | flow.hold_slack_ns | 0.130 ns | at least 0 | fast, register to register |

The SDC gives the outside 300 ns at each port. The codes must settle within 300 ns of the rising edge, so the setup figure is nearly the whole output budget. fell changes on the falling edge and has 300 ns from it. The logic takes 3,630 um2 of cells (25 registers) in a 143 by 143 um die at 30% utilisation. The figures are those of the CI run above. Alone, `signoff sim signoff/rowiqtrim.toml flow --corner tt` took 130 s of wall time and 155 s of CPU time with the flow held to two threads.

### Drawn core

![The drawn interpolator core](doc/iqi_core.png)

iqi_dac and iqi_opamp are drawn by `layout/core.py` from the kit's PCells (doc/notes/core-layout.md). In the CI run above, `signoff run signoff/core.toml` passed DRC (the kit's KLayout deck, no density or antenna rules), LVS, extraction, its two rows and its planted fault. Every part of the core's N+ active outside the n-well lies within 20 um of a substrate tie (the kit's latch-up rule LU.b, which the kit's deck passes as long as an N+ region comes that near at one point); that was checked on the GDS of 4df1636 by a KLayout region script run by hand, not in CI. iqi_dac takes 107,569 um2 and each iqi_opamp 14,726 um2 (CELL.area_um2), 137,021 um2 for the core; the rest of the channel is not drawn, so no total area is given.

## Using it

Two commands on a fresh machine with the tools below. The first installs the Python packages, draws the interpolator core, then runs the calibration at typical for all four imbalance signs and prints the codes and figures (about 20 to 30 minutes on four cores, with nothing printed until the runs end; each run's logs are under build/signoff/rowiqtrim.sim.cal). The second passes the tests and the whole sign-off run that CI makes, the channel and the drawn core side by side.

```
make setup cal
make check
```

Both commands print nothing while the simulations run, and `make check` runs the longest. With the model benches, which add one transistor calibration and one 200-seed model run at each corner, CI took 56 minutes on 8 cores (clean clone of 4df1636) and 160 minutes on two (clean clone of 90a2e68).

Progress can be followed in the folders that signoff writes as each bench starts: build/signoff/rowiqtrim/spec/BENCH/CORNER/ for `make check` (the calibration bench adds the imbalance to the corner's folder name, as in tt_imb_db_0.5_imb_deg_3) and build/signoff/rowiqtrim.sim.cal/spec/cal/ for `make cal`. Deck benches write run.log and command benches command.log, where the model benches report each stage. A calibration bench writes cal_tran.log when its transient ends, and cal_decisions.csv with every compare of its search: det's step between hold and compare, the StrongARM's input, and `fell` as decided and as read by the logic. `python3 tools/decisions.py FIRST SECOND` names the first compare at which two such logs differ.

```
ls build/signoff/rowiqtrim/spec/*/
ls -lt build/signoff/rowiqtrim/spec/cal/*/ | head
tail -f build/signoff/rowiqtrim/spec/model/tt/command.log
```

doc/datasheet.md gathers the results by corner, with the operating conditions, supply current and area.

The logic benches take a few seconds each and run alone with `make rtl` and `make reset`. Their tests in `make test` run them too.

The project needs these tools, all of which `.ci/run` checks for:

| Tool | Use |
|---|---|
| ngspice 45 with XSPICE and OSDI | every simulation, d_cosim for the logic |
| Verilator | the calibration logic inside ngspice (`ngspice vlnggen`) |
| Icarus Verilog (`iverilog -g2012`, `vvp`) | the logic testbench and reset test |
| IHP SG13G2 kit under `$PDK_ROOT` | device models and the sg13g2_inv_1 standard cell |
| OpenROAD-flow-scripts under `$FLOW_HOME`, with OpenROAD, Yosys and OpenSTA | the calibration logic through the stock flow |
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
| StrongARM decided, a few gates later | hold tracks det until the next rising edge |

## Channel model

The model carries calibration over mismatch and imbalance, where transistor runs would take too long. Its Verilog-A blocks (model/, compiled by OpenVAF) work on the complex amplitudes of the 1 MHz image tone and of the band's frequencies, 0.5 to 2 MHz in 100 kHz steps:

- `iqi_phasor`: Io = g[(1 + a) I + u Q] and Qo = g[(1 - a) Q + v I], where the split a and the injections u and v are their values at code 0 plus the complex step of each code bit, and g is the path gain at mid-code (doc/notes/model-bit-superposition.md);
- `ppf_phasor`: the filter and output amplifier as responses H+ and H- to the wanted and image sequences;
- `logdet_phasor`: det = det_at_1v + slope dB(A) with a floor and a top, ripple at twice the tone turned by the image's phase, and two output-filter poles, where A is the residual with in-phase and quadrature noise added before the law;
- `quantiser`: 16 bits of det, offset and pedestal, written as continuous functions for d_cosim.

det, offset and pedestal reach `iqcal_model` (rtl/iqcal_model.sv) through d_cosim. The wrapper holds det at the rising edge, compares it with det at the falling edge, offset and pedestal included, and drives the same iqcal RTL as the transistor runs.

Every parameter comes from simulations that the bench makes at its corner on the netlists it is given, with the core extracted (tools/model_blocks.py): the channel's .ac from I alone and from Q alone at code 0, at each single code bit and at mid-code; the detector's law, ripple, settling and noise bandwidth from the `logdet_tf` deck; holdcmp's decision threshold from the `holdcmp_tb` deck; the output noise from the `noise` deck. The yield bench adds mismatch: six transistor .ac samples of the chain at mid-code under the kit's mismatch, whose covariance each chip draws from; the detector's law fitted on 20 samples of the detector under the kit's mismatch (`benches/logdet_law.sp`), whose covariance each chip's slope, intercept and floor are drawn from; every unit resistor of the DAC ladders at the kit's sigma (one operating point of 64 units); and the comparator's offset from the kit's sigma of the StrongARM's and the preamplifier's input pairs, over the hold's gain from det to o. Det noise is in-phase and quadrature noise at the detector input, each with a sigma of the output noise density (.noise) times the square root of twice the detector's noise bandwidth, an estimate. The bench draws one value of each for every clock edge from a generator seeded by the chip's number and writes them as PWL sources, so each hold and each compare sees its own value and the same deck gives the same decisions.

- `model` runs the model's calibration and the transistors' own at the bench's +3 deg and +0.5 dB, and compares their calibrated IRR at 1 MHz (`model.irr_gap_db`), with both pairs of codes. It then holds the model's IRR at the transistors' codes and their eight neighbours to the transistors' .ac.
- `mc` calibrates 200 model chips in one ngspice session, each from mid-code at its own imbalance (within 0.7 dB and 4.5 deg) with its own mismatch and noise, and prints the first percentile of band-minimum IRR at the calibrated codes and the number of chips whose search ended at a code end. Each chip is calibrated a second time without det noise, which parts the noise's cost from the rest. It writes each chip to mc_seeds.csv; `tools/plot_yield.py` draws them.

![Band-minimum IRR of the 200 model chips at fast_hot](doc/yield_fast_hot.png)

The histogram is drawn by `tools/plot_yield.py` (needs matplotlib) from mc_seeds.csv of the mc bench at fast_hot in the CI run of d72d653.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block, and the levels `iqi` and `rowiqtrim` |
| rtl/ | the calibration logic, its d_cosim wrapper, and the model's real-number hold and compare around it |
| model/ | Verilog-A of the channel model |
| flow/ | the logic's flow configuration, SDC and timing script |
| benches/ | ngspice decks, the calibration bench `cal.py`, the model benches `model.py` and `mc.py`, and the Icarus testbenches of iqcal with their scripts `rtl.py` and `reset.py` |
| tools/ | gm/ID table generator, the IRR measurement, the model's deck writer and block simulations, the plots, the device-area sum and the flow script of the logic and the Icarus Verilog runner of the logic benches |
| tables/ | gm/ID tables (generated by `tools/gmid.py`) |
| signoff/ | the sign-off configurations (channel and drawn core), the locked limits and the pending list |
| layout/ | the layout script of the interpolator core |
| crossed/ | the crossed-corner configuration, outside CI |
| doc/ | datasheet, design review, design notes and the plots |
| tests/ | tests of the measurement code, the model's deck writer and its Verilog-A blocks run alone in ngspice, and the planted faults |
