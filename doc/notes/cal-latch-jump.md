# Calibration bench: a latch jump and a failed first operating point at slow_cold

Two of the four calibrations at slow_cold failed in the clean-clone CI sign-off run of the channel with the offset-storage holdcmp and the retuned detector filter (extracted op-amp, DAC schematic). Both were failures of the simulation, not of the circuit.

## Wrong decisions with -0.5 dB and -3 deg

The run ended at codes 10 and 25 with 38.6 dB at 1 MHz and 35.3 dB across the band, and a neighbour 2.5 dB better. We reran its transient deck with det, fell, the codes and the nodes of holdcmp written out. Two decisions were wrong: the step from amplitude code 14 to 13 lowered det by 7.9 mV and the step from 10 to 9 by 40.8 mV, and both read as a rise, so each run stopped early.

At the falling clock edge of the second one (220.0 us) the StrongARM decided right: o2 fell and fell went high. 108 ns later, with nothing moving at its inputs, one time step of 2.1 ns, which followed a 20 ns step, moved o1 from 1.08 V to 0.08 V and o2 from 0 to 0.92 V, the other stable state. fell followed it. This is the latch jump of "holdcmp: latch jump and abort in the bench transient": the latched nodes carry a few fF, and with the default charge tolerance the truncation-error test does not see the jump. The channel's transient already runs with `trtol=1`, which ngspice sets for its XSPICE devices, but at `reltol=1e-3` and trap that was not enough.

Replayed on holdcmp alone, from the channel's det waveform between 180 and 226 us, the decisions were right with the bench's settings of holdcmp_tb and with those of the channel's transient. The jump needs the step pattern of the whole channel.

Fix: the calibration transient runs with `chgtol=1e-16`. The same case then ended at codes 6 and 26. The four calibrations at slow_cold took 759 to 981 s of transient CPU with it, on a machine running five to ten simulations, against 603 to 681 s in the CI run on eight loaded cores without it. With the extracted DAC as well, the clean-clone CI run that followed calibrated all twelve corner cases and five seeds (README).

## No first operating point with -0.5 dB and +3 deg

The transient stopped before its first point: "Transient op failed, timestep too small", with NaN on every node. ngspice takes each sine source at its value at time zero, so the four imbalances start from slightly different input voltages, and at slow_cold the first operating point of the channel needs ngspice's transient fallback (doc/notes/iqi-operating-point.md). Here the fallback failed too.

Fix: the bench first solves the quiet channel (tone amplitude zero, codes frozen at mid-code, which reset sets) and starts the calibration transient from nodesets of that solution, without nodesets on the code pins and switch drivers. The transient's first point then converges by plain Newton at every corner. The operating point of the quiet channel is the same for all four imbalances at a corner.

## Since then

An early StrongARM reset was tried and withdrawn (doc/notes/holdcmp-strongarm-reset.md). The jump came where the slow edge of the track delay crossed its inverter's threshold. holdcmp now resumes tracking on the decision and has no slow edge, and the calibration transient runs at the default charge tolerance again (doc/notes/holdcmp-self-timed-track.md).
