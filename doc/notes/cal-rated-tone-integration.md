# Rated tones in the calibration bench

After calibration the bench runs the wanted sequence at 100 mV peak per path at 0.5, 1 and 2 MHz, so that a clipping output shows in `gain_error_db`. In the first CI run seven of eight such runs stopped with 'timestep too small', each naming the bias node, some within the first 0.3 us.

The cause is in logdet. A rated tone drives its six limiting stages far into limiting, and the last stages switch within a nanosecond or two. With a 10 to 40 ns step limit the Newton iterations then fail to converge, and the step is cut to nothing. Saving every node at the point of failure showed the limiter outputs of stages 3 to 5 moving by 120 to 190 mV within the last steps, while the bias node did not move at all. A 150 fF load on each limiter output cured it for the block alone, but not in every run of the whole channel.

The bench now tries each tone with trap, then gear, then gear with a 2 ns step limit, and fails only if all three fail. The circuit and the nodesets are the same in every try. In the failing case that we reran, gear at a 40 ns limit completed in 39 s and gave 12.41 dB at 0.5 MHz.
