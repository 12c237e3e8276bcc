# Operating point of the interpolator

No operating point of the interpolator testbenches is found by plain Newton iteration. With both codes at 16, the circuit of the iqi_loop testbench gives the results below (scratch decks with `op` alone, ngspice-45, schematic, one thread):

| Corner | Plain Newton | Gmin stepping | Source stepping | Solved by | Time |
|---|---|---|---|---|---|
| tt | NaN on every node | fails | converges | source stepping | 11 s |
| slow_cold | NaN on every node | fails | fails | transient operating point | 8 s |
| fast_hot | NaN on every node | fails | converges | source stepping | 33 s |

The sign-off runs of iqi_loop, iqi_dac_mono and noise take the same paths, with every operating point at slow_cold from the transient fallback. There are two causes, and neither is a second operating state. Plain Newton fails because of the kit's transistor model. Gmin and source stepping fail because of a positive common-mode loop inside the op-amp. We left the circuit unchanged, for the reasons below.

## Plain Newton iteration

The kit's MOSFET model is PSP 103 compiled for OSDI, and its Verilog-A source calls no `$limit`. ngspice limits and seeds only the voltages that a compiled model marks with `$limit`, so it can neither limit a terminal voltage of these transistors between iterations nor start their junctions near threshold, as it does for its built-in MOS models. Every transistor is linearised at 0 V in the first iteration.

We traced the iteration on one op-amp in its inverting configuration (16 kOhm in, 25.4 kOhm feedback), with a reduced Newton on the op-amp's nodes and the Jacobian taken from ngspice .ac runs. The first step puts ib at 134 V and the nodes under the PMOS cascodes (l1p, l1n, xu, cdu, zc) at 16 to 22 V. Far beyond the supply, PSP's drain current falls as the gate voltage rises (a 10/1 um NMOS at Vds = 5 V carries 12 mA at Vgs = 5 V and 0.8 mA at 1000 V). Its junction current overflows near 10 kV of forward bias, and ngspice ends with NaN on every node.

This is not particular to the interpolator:

- A textbook seven-transistor Miller op-amp (NMOS pair with a mirror load, PMOS common-source output, the same 16 and 25.4 kOhm rppd feedback) fails plain Newton at tt and slow_cold and converges at fast_hot. Dynamic gmin stepping solves it at tt and slow_cold. With ngspice's built-in BSIM4 in place of PSP (a generic card, Vth 0.4 V), it converges by plain Newton with the output at 0.600 V.
- outamp_loop, ppf_ac and logdet_dc all need dynamic gmin stepping at tt.
- Started from nodesets of a nearby solution, the interpolator converges by plain Newton at every corner and code (see the last section). Nothing near the operating point stops the iteration.

We found no change to the circuit that makes plain Newton converge from 0 V with these models.

## Gmin and source stepping

The op-amp contains the common-mode loop described in "Loop gain of the interpolator op-amps" (First probe point). It runs from the output common mode through the feedback resistors to the summing-node common mode, the tail voltage, the tail current (through the output conductance of XMT), the first-stage common mode and back to the output. Its gain is positive and near 100. The whole common-mode loop still has 68 to 70 dB at the operating point (same note), but not along the path that gmin stepping takes.

With the load gates (x) driven by a swept source, the op-amp in its inverting configuration has three solutions over a window of the gate voltage. Both outputs are low below the window and both are high above it, and the intended operating point lies on the unstable middle branch. Gmin stepping follows the solution from a heavily loaded circuit, and we take the fold of this branch to be where it fails, because a stiffer tail removes the failure (below).

The windows below are those of one op-amp, and x at the operating point is the interpolator's.

| Corner | Window of x with three solutions | x at the operating point | x that the CMFB returns on the high branch |
|---|---|---|---|
| tt | 0.776 to 0.795 V | 0.784 V | 0.726 V |
| slow_cold | 0.594 to 0.626 V | 0.601 V | 0.550 V |
| fast_hot | 0.976 to 0.992 V | 0.983 V | 0.918 V |

On the high branch the CMFB returns a gate voltage 44 mV (slow_cold) to 58 mV (fast_hot) below the end of the window, and on the low branch it returns a voltage far above the window. The loop therefore crosses once at every corner, and the op-amp has one DC state.

XMT conducts 41, 45 and 36 uS at tt, slow_cold and fast_hot. As a scratch diagnostic we replaced XMT in both op-amps with an ideal 45 to 50 uA source and a parallel resistor. With 25 kOhm (40 uS) the interpolator fails the same way as the real circuit, including the transient fallback at slow_cold. With 50 kOhm (20 uS) it converges by dynamic gmin stepping in 4 to 5 s at slow_cold and fast_hot, and so it does with 100 kOhm to 1 MOhm at slow_cold and 300 kOhm at tt. Plain Newton still fails, even with an ideal tail.

A real tail would therefore need half its present conductance at slow_cold, where it sits only 80 mV above its saturation voltage. A longer tail does not get there, since at the same current L = 3 um still gives 34 uS at slow_cold. A cascoded tail needs about 0.1 V more than the input common mode leaves. Because start-up and both loop margins are met and the DC state is unique, we kept the tail.

## Suspects checked

Each suspect below was checked on one op-amp in its inverting configuration and, where noted, in the full interpolator.

| Suspect | Check | Result |
|---|---|---|
| Second state of the CMFB loop | Load gates swept up and down at each corner, CMFB return compared | One crossing at every corner (table above) |
| Start-up sinks XMS1 and XMS2 | Removed | Plain Newton and gmin stepping fail as before |
| Node with no DC path | 1 GOhm from every internal node to vss | Plain Newton fails as before |
| Cascode bias that exists in one state only | CMFB diodes made plain or self-cascoded, vcp and vcn held by sources | Plain Newton fails as before |
| Positive DC loop | Ideal tail source, in the full interpolator | Dynamic gmin stepping converges at tt and slow_cold; plain Newton still fails |

## Nodesets in the calibration bench

The calibration bench solves one operating point at the calibrated codes and passes every node voltage to its .ac deck as a `.nodeset` (see "Operating points in the calibration bench"). Those nodesets include the ten code pins and the outputs of the 20 code inverters. At a neighbour code they hold the switch gates at the calibrated code, so the first Newton pass fails and ngspice falls back to stepping. Without the 30 nodesets on the code pins and the inverter outputs, every neighbour and both code ends converge by plain Newton.

The runs below are scratch copies of the bench's .ac deck at each corner, built with the bench's own functions, with the nodesets taken at codes 16/16. The times include loading the models, about 2 s.

| Codes (amplitude, phase) | tt, all nodesets | tt, no code nodesets | slow_cold, all | slow_cold, no code | fast_hot, all | fast_hot, no code |
|---|---|---|---|---|---|---|
| 17, 16 | source stepping, 18.2 s | direct, 3.2 s | direct, 2.4 s | direct, 3.3 s | source stepping, 21.6 s | direct, 2.8 s |
| 16, 15 | source stepping, 24.9 s | direct, 3.5 s | transient, 45.8 s | direct, 2.9 s | source stepping, 17.0 s | direct, 2.5 s |
| 15, 17 | source stepping, 24.7 s | direct, 2.9 s | transient, 37.8 s | direct, 3.2 s | source stepping, 19.2 s | direct, 3.3 s |
| 0, 0 | direct, 2.4 s | direct, 2.8 s | direct, 2.2 s | direct, 2.9 s | direct, 2.4 s | direct, 2.7 s |
| 31, 31 | source stepping, 25.6 s | direct, 2.7 s | transient, 31.6 s | direct, 2.2 s | gmin stepping, 10.2 s | direct, 3.0 s |

The calibration transient had no nodesets, so its first point went through the same stepping and, at slow_cold, the transient fallback, which in one CI run stopped on 'timestep too small' with NaN on every node (doc/notes/cal-latch-jump.md). The bench now solves the quiet channel at mid-code first and starts the transient from its nodesets, again without the code nodes.

The same holds for the interpolator alone: from nodesets at 16/16 without the code nodes, codes 17/16, 16/15, 0/0, 31/31 and 0/31 converge by plain Newton in 1 to 2 s at all three corners. The first operating point of the bench still needs source stepping or the transient fallback, so the nodesets stay, without the code nodes.

## Code pins in the .ac testbenches

The first iqi_dac_mono run at slow_cold reported a phase LSB of 0.001 deg and 0.45 dB between the I and Q gains, while tt and fast_hot were correct. ngspice's transient operating point takes every source at its transient value at time zero. The code pins had a DC value for the .ac runs and a stepping waveform for the transient, so at slow_cold every .ac run used the first transient window's codes instead of the ones set with `alter`.

Each code pin is now driven by a DC source in series with a stepping source that is at 0 V at time zero. Either kind of operating point then sees the codes set for the .ac runs, and the transient steps to its first window 1 ns after the start. The transient fallback reaches the same state as the other methods, because the op-amp has one DC state and starts from any node voltages, including both outputs at 0 V (iqi_startup).
