# holdcmp: latch jump and abort in the bench transient

Two numerical failures met the first runs of the reworked `holdcmp_tb` with the offset-storage preamplifier. Both were in the simulator, not in the circuit.

## Latch jump

On the nominal slow_cold run, one trial of the threshold search at 0.9 V read fell low 100 ns after the falling edge and high 300 ns after it. The StrongARM had decided within 3 ns and was latched, with every internal node at a rail. After about 90 ns without activity the step had grown to the 20 ns limit, and at 4.6005 us a single 1.9 ns step moved o1 from 0 to 0.98 V and o2 from 1.08 V to 0.05 V, the other stable state. The nodes carry only a few fF, so with the default charge tolerance the truncation-error test does not see such a jump. The same trial with a 5 ns step limit, with `chgtol=1e-16` or with `trtol=1` kept the latch where it was.

## Abort on ib

Mismatch seed 2 at tt stopped with 'timestep too small' on node ib, 1 ns into the rising clk edge at 112.5 us, as seed 13 of the earlier circuit had done at 8 us. Saving every node showed nothing moving except clk and the first inverter. Any small change of the integration let that run finish, which marks it as a chaotic Newton failure rather than a circuit fault.

## Fix

The bench runs with `trtol=1`, the value that ngspice already uses in the channel benches, which hold XSPICE devices. Its Newton iterations in the failing trial rose from 2166 to 2772, the cheapest of the three cures. holdcmp also decouples ib to vdd with 0.5 pF (XCIB), as the bias block does with its PMOS reference line, which also let the ib case finish. The 60 mismatch runs of `holdcmp_tb` in the note "holdcmp: offset storage" finished without an abort or a latch jump.
