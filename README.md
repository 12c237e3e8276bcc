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

The interpolator op-amp is drawn and every row that uses it simulates its extracted netlist (Magic, capacitance only, prepared by `tools/prepare_extracted.py`). The DAC is drawn and clean in DRC and LVS, but its extraction misses injection tracking, so the channel still simulates the DAC schematic (see Drawn core below). Every other block is a schematic. Corners are the kit's typical, slow_cold (ss, 1.08 V, -20 C, wcs passives) and fast_hot (ff, 1.32 V, 85 C, bcs passives). Only SIGNOFF PASS is signed off; the run ends SIGNOFF OPEN while rows stand on the pending list.

The figures below come from `signoff sim` runs of this version on 8 loaded cores, named in the last column: `seeds` is the calibration at tt with +3 deg and +0.5 dB and its five mismatch seeds, `holdcmp` the 20-seed holdcmp runs at each corner, `startup` and `logdet` the start-up and detector benches at the three corners with the retuned detector, `loop` the iqi_loop bench, and `CI-1` the CI sign-off run of the first channel (all blocks schematic), for rows whose blocks did not change since. The whole CI sign-off run was not repeated on this version.

| Row | Figure | Value | Limit | Corner | Netlist | Run |
|---|---|---|---|---|---|---|
| function_typical | cal.irr_1mhz_db | 58.5 dB | at least 40 | tt | op-amp extracted | seeds |
| irr_1mhz | cal.irr_1mhz_db | 58.5 dB (tt) | at least 40 | tt | op-amp extracted | seeds |
| irr_band | cal.irr_band_db | 41.2 dB | at least 36 | tt | op-amp extracted | seeds |
| irr_band_mismatch | cal.irr_band_db | 40.9 to 42.1 dB, five seeds | at least 36 | tt | op-amp extracted | seeds |
| neighbour_gap | cal.neighbour_gap_db | -3.7 dB | at most 1 | tt | op-amp extracted | seeds |
| gain | cal.gain_error_db | 0.43 dB | at most 1.5 | tt | op-amp extracted | seeds |
| iqi_phase_margin | iqi_loop.pm_deg | 65.7 deg | at least 55 | fast_hot | op-amp extracted | loop |
| iqi_cm_phase_margin | iqi_loop.cm_pm_deg | 60.9 deg | at least 45 | fast_hot | op-amp extracted | loop |
| startup | startup.settle_us | 18.5 us | at most 50 | slow_cold | op-amp extracted | startup |
| logdet_settling | logdet_tf.settle_us | 3.85 us | at most 4 | slow_cold | schematic | logdet |
| logdet_noise_bandwidth | logdet_tf.nbw_khz | 295.8 kHz | at most 300 | fast_hot | schematic | logdet |
| logdet_filter_phase_margin | logdet_loop.pm_deg | 98.1 deg | at least 55 | fast_hot | schematic | logdet |
| holdcmp_decision_error | holdcmp_tb.decision_error_mv | -0.25 to +0.26 mV (mean and 3 sigma) | within 1.5 | every corner, 20 seeds | schematic | holdcmp |
| holdcmp_phase_margin | holdcmp_loop.pm_deg | 78.6 deg | at least 60 | slow_cold | schematic | holdcmp |
| supply_current | idd.idd_ma | 1.01 mA | at most 1.4 | tt | schematic | holdcmp |
| outamp_phase_margin | outamp_loop.pm_deg | 85.9 deg | at least 55 | fast_hot | schematic | CI-1 |
| outamp_cm_phase_margin | outamp_loop.cm_pm_deg | 68.6 deg | at least 45 | fast_hot | schematic | CI-1 |
| model_agreement, model_band_yield | model, mc | | | | | not built, pending |
| logic_bench, logic_reset, logic_route, logic_setup, logic_hold | rtl, reset, flow | | | | | not built, pending |

The `seeds` run was made before the detector's output filter was retuned (doc/notes/logdet-design.md). With the retuned filter the same tt run and its five seeds calibrated to codes 25 and 6 or 7 again, with 58.5 dB at 1 MHz and 41.2 dB across the band at the nominal point and 40.8 to 42.0 dB across the band on the seeds (read by tools/irr.py from the .ac results of that run, whose tone runs had not finished when these figures were taken), and the calibration at fast_hot (+3 deg, +0.5 dB, op-amp extracted) gave 57.4 dB at 1 MHz, 41.4 dB across the band, a neighbour gap of -3.2 dB and a gain error of 0.37 dB in 32 steps (`signoff sim ... cal --corner fast_hot`). The calibration at tt took 32 steps to codes 25 and 6, and 29 to 31 steps on the five seeds. The calibration bench took 839 to 984 s of CPU (`cal.cpu_s`, of which 690 to 841 s of transient and 38 to 42 s of operating point and .ac) on one thread of a machine running eight simulations, against 1145 s for the same run of the first channel. The aim of 600 s is not met yet (doc/notes/cal-runtime.md). The first channel's CI took about 40 minutes on 8 cores; this version's CI was not timed in full.

The output noise (.noise estimate, 265 to 293 nV/sqrt(Hz) against 120) stays on the pending list; doc/notes/decision-budget.md gives the decision budget behind it. The interpolator's operating point still needs source stepping, or ngspice's transient fallback at slow_cold (doc/notes/iqi-operating-point.md).

Crossed corners (slow and fast transistors at the opposite temperature and supply, sf and fs, passives against transistors) are run outside CI by `make crossed`, which writes doc/crossed-corners.md.

![IRR and gain at tt before and after calibration](doc/irr_tt.png)

The plot is made by `tools/plot_irr.py` (needs matplotlib) from the .ac results of the tt calibration run with +3 deg and +0.5 dB in the first channel's CI sign-off run.

### Drawn core

![The drawn interpolator core](doc/iqi_core.png)

iqi_dac and iqi_opamp are drawn by `layout/core.py` from the kit's PCells (doc/notes/core-layout.md). The first layout passed the whole `signoff run signoff/core.toml`. The DAC was then rewired to meet injection tracking, and the rewired DAC passed `signoff run signoff/core.toml --only drc` and the LVS match of `signoff extract`; the whole core run on it is left to CI. iqi_dac takes 111,838 um2 and each iqi_opamp 14,726 um2 (CELL.area_um2 of that match); the rest of the channel is not drawn, so no total area is given.

## Using it

Two commands on a fresh machine with the tools below. The first installs the Python packages, draws the interpolator core, then runs the calibration at typical for all four imbalance signs and prints the codes and figures (about 20 minutes on four cores, with nothing printed until the runs end; each run's logs are under build/signoff/rowiqtrim.sim.cal). The second passes the tests and the whole sign-off run that CI makes, the channel and the drawn core side by side (the first channel's took about 40 minutes on 8 cores; this version's has not been timed).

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
| signoff/ | the sign-off configurations (channel and drawn core), the locked limits and the pending list |
| layout/ | the layout script of the interpolator core |
| crossed/ | the crossed-corner configuration, outside CI |
| doc/ | design review, design notes and the IRR plot |
| tests/ | tests of the measurement code |
