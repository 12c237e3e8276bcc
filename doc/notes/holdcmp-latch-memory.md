# holdcmp: decision following the previous one

After the kickback fix, the `holdcmp_tb` run at tt still repeated the previous decision for steps of -1 and -3 mV. The StrongARM outputs drove the NAND latch gates directly. The input capacitance of the top NMOS of a NAND stack depends on the state of the other input, so the two outputs carried different loads that depended on the stored value, and regeneration favoured the old result.

We fixed it by buffering o1 and o2 with equal inverters, which are in the same state at every decision, and by driving a NOR latch from them. The next run decided every step of 1 mV and above correctly at all three corners.
