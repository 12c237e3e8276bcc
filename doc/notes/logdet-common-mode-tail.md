# logdet: slow tail after an amplitude drop

In the `logdet_tf` run at tt, det took 7 us to settle after the 30 to 3 mV step. A slow tail of about 4 mV decayed with the 2.4 us time constant of the interstage coupling.

The cause was the common mode of the limiter outputs. When a pair switches hard, its source node rises on average, the short-channel tail then carries a little more current, and the output common mode drops by about 15 mV. That step passed through the coupling caps to the rectifier inputs. The reference device MR3 had its gate on the fixed vb, so the rectifier read the common-mode step as signal until the coupling network recovered.

We fixed it by returning the two bias resistors of each coupling network to a midpoint node cm, which is tied to vb through a 3 MOhm resistor. MR3 sits on cm and follows the input common mode. The residual is RBP/2 against RCM, about 10 %. The tail disappeared in the next run. Two side effects were a smaller 2 MHz ripple, from the phase spread of the 133 kHz interstage corners, and a separate reference vr for the op-amp, so that vb disturbances no longer reach det.

The midpoint node cm was later fed through sense resistors that carry no DC current, with a separate return to vb (see "logdet: slow start-up of det"). MR3 still sits on cm, and the residual is now zero rather than 10 %.
