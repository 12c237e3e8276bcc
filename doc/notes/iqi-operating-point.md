# Operating point of the interpolator benches

The first iqi_dac_mono run at slow_cold reported a phase LSB of 0.001 deg and 0.45 dB between the I and Q gains, while tt and fast_hot were correct.

The iqi operating point does not converge by plain Newton iteration at any corner, and at slow_cold gmin and source stepping fail too, so ngspice falls back to a transient operating point. That run takes every source at its transient value at time zero. The code pins had a DC value for the .ac runs and a stepping waveform for the transient, so at slow_cold every .ac run used the first transient window's codes instead of the ones set with `alter`.

Each code pin is now driven by a DC source in series with a stepping source that is at 0 V at time zero. Either kind of operating point then sees the codes set for the .ac runs, and the transient steps to its first window 1 ns after the start. The transient fallback itself gives the right state: the op-amps start from any node voltages, including both outputs at 0 V (iqi_startup).
