# Calibration bench: KLU and the operating points at slow_cold

## Failure

With ngspice's KLU solver in every run of the calibration bench (transient, operating points, .ac and tones), the first clean-clone CI run failed at slow_cold. The calibration transient at -3 deg and -0.5 dB ended at the same codes after the same 33 steps as before, but the operating point at its frozen codes did not converge: dynamic and true gmin stepping failed, source stepping failed, and the transient fallback stopped on 'timestep too small' at xdut.ib_holdcmp. The model bench and the 200-seed bench stopped the same way in the quiet operating point of the chain at mid-code, which their block simulations share with the calibration bench. The other 16 calibrations gave the same codes, steps and figures as the CI run of 743f2cc to the printed digit.

## Cause

The interpolator's operating point converges only by source stepping or the transient fallback at slow_cold (doc/notes/iqi-operating-point.md). With KLU both failed on these two decks, which converge with ngspice's default sparse solver. Rerun from the CI run's folders with the default solver, both operating points converged.

## Fix

KLU serves the calibration transient alone. The transient starts from nodesets of the quiet operating point, so it never needs the fallback. The four mixer source nodes get no nodeset, because KLU refuses one on a node that only a voltage source and a kit resistor touch. The operating points, .ac and tones use the default solver again. In the next two clean-clone CI runs every calibration at every corner gave the same codes, steps and figures as before.
