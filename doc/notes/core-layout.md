# Interpolator core layout

The interpolator core is drawn by `layout/core.py` (`make layout`). The script builds every distinct device once from the kit's KLayout PCells through the klayout module, places the copies with gdstk and draws the wiring itself. It writes build/gds/iqi_dac.gds and build/gds/iqi_opamp.gds. iqi places the op-amp twice and the DAC once. iqi itself, its 20 switch drivers and the wiring between the three cells are not drawn.

![The drawn core: iqi_dac on the left, iqi_opamp on the right](../iqi_core.png)

The picture is made by `klayout -zz -r layout/render.py` from the built GDS.

## Floorplan

| Cell | Size | Area (CELL.area_um2) |
|---|---|---|
| iqi_dac | 190.6 x 564.4 um | 107,569 um2 |
| iqi_opamp | 106.3 x 138.5 um | 14,726 um2 |
| core, DAC and two op-amps | | 137,021 um2 |

The figures are those of the rewired DAC (last section) with its switch-row ties beside the switches (Problems met); the first DAC took 184.2 x 528.6 um.

iqi_dac is a stack of rows. From the bottom: the amplitude DAC's lower switches, its resistor array and its upper switches, then the same three rows for the phase DAC, and on top the own-path and feedback resistors beside the four 0.8 pF capacitors. A routing channel runs below every row and above the last one.

iqi_opamp has three MOS rows and one row of passives, each symmetric about a vertical axis:

- NMOS sinks and bias: the tail MT on the axis, then MB0 (split in two), MBP and MBC, MCTA and MCTB, the start-up sinks, and MSP and MSN outermost.
- NMOS input row: MNR on the axis, the input pair split into halves in the order M1 M2 MNR M2 M1, the cascodes M3 and M4, and the CMFB pair as MCA MCB ... MCB MCA at the ends.
- PMOS row in one n-well: the cascode bias pair MPC1 and MPC2 on the axis, then MPB and MPR, the CMFB loads, the load cascodes M5 and M6, the loads ML1 and ML2, and the output devices MOP and MON outermost.
- Passives: XRDEG on the axis, the CMFB sense resistors, probe resistors, zero resistors, and the Miller capacitors XCCP and XCCN at the two ends.

The left device of each pair is the mirror image of the right one. The op-amp's devices are listed in the script as a table (model, size, nets) with a second table of rows, so a changed device is a one-line edit.

## Common-centroid arrays

Each DAC array holds four ladders, the two polarities of the I path and the two of the Q path (aip, ain, aqp and aqn for the amplitude, pqp, pqn, pip and pin for the phase). Unit k of every ladder sits in group k, in the order 0 1 2 3 for even k and 3 2 1 0 for odd k. With 18 groups every ladder has the centroid of the array, so a linear gradient along the array moves the I and Q ladders and both polarities alike. The units are taken in ladder order (A0, A1, L4A, L4B, S0, L3A, ...), so that no ladder net spans more than three groups. The two attenuator shunts sit side by side at the centre, one pitch apart, and two dummy units with both heads on vss close each end. The pitch is 2.38 um, the strip pitch of the 22/2 um switch, so a switch's drops never meet a resistor's.

Each 2R leg ends at the top or the bottom of the array, depending on the parity of its place in the ladder, and its two switches sit in the switch row on that side, within 15.5 um of the leg's column.

The own-path resistors, the feedback resistors and the feedback capacitors are each placed I Q Q I, and each resistor group has a dummy at both ends.

The dummies are not in the schematic, because the match drops shorted dummies. The CMFB sense resistors of the op-amp are drawn as four series segments of 49.15 um and XRDEG as two of 39.25 um, which the match merges. The CMFB pair (MCA, MCB) now has two 4 um fingers instead of one 8 um finger, so that each can be split in two halves. In these models the drain current per micron depends on finger width (see iqi-mirror-fingers.md), so the split had to be made in the schematic too.

## Wiring

Each device is drawn as its PCell with a Via1 pad on every source and drain strip and on each resistor head. The gates of a MOS device are joined by a poly strap beyond the channel, with one contact per finger and a Metal1 strap to a Via1 beside the device.

Every pin drops on Metal2 into the channel beside its row. There each net has one Metal3 track, and tracks are packed by first pin from the left. A net that uses several channels gets one Metal4 riser through them. Metal4 carries nothing else but the via stacks under the capacitor plates, which the risers avoid. The script stops if two drops in one channel come closer than 0.5 um or a net has a single pin. Ports are labelled on their Metal3 track, and so are opd and ond, which the loop bench probes.

The op-amp's resistors take their bottom head aside on Metal1, so that both pins drop into the channel above. The capacitor plates leave through a TopMetal1 tab with TopVia1 and a Metal5 tab, each onto a via stack down to Metal2.

A substrate tie runs along every NMOS row and switch row, tied to vss by drops between the devices. Each lies along its devices' edge, so that no part of their N+ active is more than 20 um from it (the kit's latch-up rule LU.b): a switch row's tie is 1.6 um off the switches' edge away from the pins, 12.6 um from their far end. The PMOS row has an n-well tie on vdd.

## Sign-off

All figures in this section come from the extracted layout of commit 4df1636, in the `signoff run signoff/core.toml -j 2` of its clean-clone CI run (SIGNOFF PASS), with capacitance extracted and no wire resistance. The first layout passed the same run on one core in 20.5 minutes.

| Check | iqi_dac | iqi_opamp |
|---|---|---|
| drc (kit's KLayout deck, no density) | no violation | no violation |
| lvs | 240 devices, 33 ports match | 40 devices, 8 ports match |
| pex, wiring capacitance | 4898 fF | 757 fF |
| area | 107,569 um2 | 14,726 um2 |

The kit's deck passes LU.b for an N+ region that comes within 20 um of a tie at any one point. On the GDS of 4df1636, N+ active outside the n-well less the substrate ties grown by 20 um leaves nothing in either cell, so every part of it lies within 20 um of a tie. That was a KLayout region script run by hand; CI does not run it. The kit's run_drc.py, run by hand in full without density, also reports no violation on either cell.

The configuration holds one row on each block. The op-amp's row is its loaded gain-bandwidth from benches/iqi_opamp.sp, an op-amp alone. The DAC's row is the amplitude step across the 15/16 carry from benches/iqi_dac_carry.sp, which runs the two 6 us windows of iqi_dac_mono around that carry and nothing else, because the whole iqi_dac_mono transient ran for more than 20 CPU minutes at slow_cold on the extracted core without finishing. The project configuration still runs iqi_dac_mono for its carry rows, now on the extracted core.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| iqi_opamp.gbw_mhz (row, at least 15) | 98.2 | 98.7 | 93.8 |
| iqi_opamp.a0_db | 70.4 | 71.7 | 68.7 |
| iqi_opamp.opamp_current_ua | 199.5 | 181.5 | 214.9 |
| iqi_opamp.swing_vpp_diff | 1.66 | 1.55 | 1.74 |
| iqi_dac_carry.amp_step_15_16_db (row, at least 0.025) | | 0.0464 | 0.0467 |

The schematic gave 97.0, 97.4 and 92.7 MHz and a 15/16 step of 0.0464 and 0.0465 dB; the first DAC layout gave 0.0471 and 0.0472 dB. The gain-bandwidth is a little higher because the extracted loads are smaller than the 10 fF estimates that were removed.

## Locked rows on the extracted core

The project configuration gives both blocks their layout, so every row of the channel simulates the extracted op-amps and DAC (the polyphase filter, the switch drivers and the other blocks stay schematics). The first DAC layout missed injection tracking on its extraction, so for a while only the op-amp was extracted there (Rewired DAC, below). On the DAC of 4df1636 the figures come from the clean-clone CI run of the README, except the tt column of the two carry steps, which CI does not run at tt and which come from `signoff sim signoff/rowiqtrim.toml iqi_dac_mono --corner tt`:

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| iqi_loop.pm_deg, I and Q (at least 55) | 73.8, 73.9 | 81.6, 81.7 | 66.2, 66.3 |
| iqi_loop.cm_pm_deg, I and Q (at least 45) | 66.3, 66.3 | 70.3, 70.3 | 60.9, 60.9 |
| iqi_dac_mono.inj_track_deg (at most 1) | 0.45 | 0.58 | 0.35 |
| iqi_dac_mono.amp_step_15_16_db (at least 0.025) | 0.0450 | 0.0481 | 0.0463 |
| iqi_dac_mono.phase_step_15_16_deg (at least 0.156) | 0.293 | 0.290 | 0.290 |

Runs on the first DAC layout gave common-mode margins of 68.8 deg at slow_cold and 58.7 deg at fast_hot, against 66.2 deg on the schematic at fast_hot. The calibration figures on the extracted core are those of the README.

## Planted faults

| Fault | Patch | Build | Caught by | Run |
|---|---|---|---|---|
| A DAC unit left unconnected | tests/faults/dac_unit_open.patch | make layout | lvs: 96 rppd in the layout against 100 | `signoff run signoff/core.toml -j 1` |
| Miller capacitors at a third, in the schematic and the layout script | tests/faults/miller_third.patch | make extracted | iqi_cm_phase_margin | the clean-clone CI run of the README; the fault's own run, below |

In the clean-clone CI run of the README, with both blocks extracted, the Miller fault was caught by iqi_cm_phase_margin at 2.86 deg (fast_hot). Before that, with the first DAC layout, it was run by `signoff run signoff/rowiqtrim.toml --only faults -j 1`. In the patched copy the extracted op-amp matched its schematic (both capacitors 16.33 um square) and iqi_cm_phase_margin failed. cm_pm_deg was 5.6 and 5.7 deg at tt and -23.4 and -23.6 deg at fast_hot, while pm_deg stayed at 68.9 to 69.3 and 60.7 to 61.1 deg. At slow_cold the transient operating point left both op-amps off their working point (loop gain -34 dB at 1 kHz), so the loop never crossed 0 dB and that run gave no value. The comparison run that the command starts next holds every row of the configuration, the calibration bench included, so it was stopped before it finished. The clean loop figures are those of the table above, and the whole sign-off run makes the comparison.

## Problems met

- The first DRC run of iqi_dac found off-grid shapes at the capacitor via stacks (placed at 0.3 and 0.7 of the plate) and Metal3 and Metal4 pads of those stacks under the 0.144 um2 minimum area, then one Metal3 track of a single drop below it. Every coordinate is now snapped to 5 nm, the stack pads are 0.4 um square and a track is at least 0.6 um long.
- The two top switch rows of iqi_dac had their ties 12.8 um past the switches' upper edge instead of beside it, which left the lower 3.5 um of each of the 40 switches more than 20 um from a tie (LU.b). The kit's deck tests LU.b by whether an N+ region comes within 20 um of a tie anywhere, so it passed them. The ties now sit 1.6 um off the edge, as in the bottom rows, and the DAC is 22.4 um shorter.
- The loop bench read the probe resistance from the device in place (`r_dc` of xrop). The extracted netlist renumbers devices, so that name is gone. The bench now reads it from a copy of the same rppd (1/1 um) at vcm. On a scratch deck both gave 299.96 Ohm at fast_hot and 353.73 Ohm at slow_cold.

## Rewired DAC

The first DAC layout lagged the injected path behind the own path: on its extraction injection_tracking read 2.70 deg at tt and 3.05 deg at slow_cold against 1 deg (0.57 and 0.72 on the schematic), from wiring capacitance on the 50 kOhm ladder nets. The ladder nets now run on short, spaced tracks beside the array, the I and Q paths are kept apart, and the own path's remaining lag is matched by a plate over a split own-path resistor. On the rewired DAC's extraction iqi_dac_mono gives 0.58 deg at slow_cold and 0.35 deg at fast_hot. The rewired DAC passes the kit's DRC deck (`signoff run signoff/core.toml --only drc`) and the LVS match (`signoff extract`), at 190.6 x 564.4 um and 107,569 um2 with its switch-row ties beside the switches. The unit-open fault still fails the match (96 rppd in the layout against 100).
