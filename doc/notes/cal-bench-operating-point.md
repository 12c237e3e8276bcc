# Operating points in the calibration bench

Three faults were met while building the calibration bench.

- The first .ac deck put the wanted tone on the sine part of the same sources that carry the AC stimulus. ngspice solves the operating point with each sine at its value at t = 0, so the channel sat at 0.5 V of differential output offset during every .ac run, and the printed offset disagreed with the transient by the same amount. The .ac deck now starts its sines at zero amplitude and sets the tones with `alter` just before the tone transients.
- The interpolator's operating point converges only by source stepping, about 12 s each time at tt. Twenty .ac runs and three tone transients made the .ac run last over 7 minutes. The bench now solves one operating point first and passes every node voltage as a `.nodeset` to the .ac deck. Each later operating point then takes a fraction of a second. The circuit and the instance order are unchanged.
- Control-language vectors made with `let` belong to the plot that was current then. After the first analysis `$&vdd` expanded to nothing, so every code after the first was set to zero. The bench now writes supply levels into the deck as numbers. Likewise `>` inside `let` is a redirection in ngspice, so comparisons use `gt`.
