# Run time of the calibration bench

One calibration run takes 560 to 630 s of CPU for the transient at tt and 515 to 590 s at slow_cold (33 to 35 steps), then 2 to 4 minutes for the .ac and tone runs that follow, on one thread. A slow_cold run of the full 80 steps would take about 20 minutes, against the 8 minutes planned. The transient time of every CI run is printed as `cal.cpu_s`.

What dominates:

- The channel is 2671 equations: about 350 PSP transistors (80 DAC switches and 40 inverters among them), 228 rppd resistors in the r3_cmc model, whose internal nodes count too, and 242 wire-load capacitors.
- Device evaluation is three quarters of the time (matrix load 13.4 s of 17.8 s in a 4 us sample run with `rusage all`). Factor and solve are small.
- The transient takes about 100 accepted time points a microsecond, twice the 20 ns step limit. Clock edges, comparator decisions and the DAC switching set the rest. Each point needs about 4.3 Newton iterations.
- trap needs about 25% less time than gear at the same tolerance (13.3 s against 18.0 s for 8 us), so the calibration transient uses trap at reltol 1e-3. A 40 ns step limit saved nothing, because the events set the step.
- A typical calibration is 34 to 36 steps, which with 46 us of start-up makes 330 us of transient at about 1.7 s a microsecond.

The .ac part was cut from over 7 minutes to about 2 minutes by starting every operating point from nodesets (see cal-bench-operating-point.md) and by sweeping the eight neighbours over three points around 1 MHz only.

The whole CI run (17 calibration runs and every other bench at three corners, 8 cores) took about 40 minutes (spec group 2331 s and 2449 s in two runs).
