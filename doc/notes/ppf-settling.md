# Filter settling in the chain transient

The first chain_tran runs measured four periods after 3 us and showed a 100 mV differential offset at the outamp output at slow_cold, with the transient gain 0.1 to 0.2 dB below the .ac gain.

The operating point is solved with the I inputs at the peak of the cosine, so the filter starts with 160 mV of differential DC on I'. That DC decays through the resistor ladder with a time constant near 2 us, much longer than any single section's RC, because the four sections load each other. At 3 us about 35 mV was still on the follower outputs, which is 140 mV at the output and leaks into the fundamental.

Each tone now runs 12 us before its four measured periods. The residue is then under 1 mV at the followers, and the transient and .ac gains agree within 0.02 dB at every corner. Any bench that starts a tone on the filter from its operating point needs the same allowance.

The calibration bench now lets each tone settle for 6 us and fits a constant, linear and quadratic term in time besides the tone, which keeps the decaying offset out of the gain to within 0.003 dB of the 12 us run (doc/notes/cal-runtime.md).
