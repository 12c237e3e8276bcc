Design review of the plan
=========================

The plan was broken by working concrete cases through it by hand, with only the
specification and the plan at hand. Each case below failed the plan as first
written. The plan now carries the fix, and the last columns name the run that
shows it and what that run gave. Figures come from schematic runs unless the
row says otherwise.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - DR1
     - Op-amp offsets reach the output DC-coupled (5 to 20 mV), more than the
       image, so a DC-reading detector stalls the search at mid-code.
     - blocking
     - logdet AC-coupled at its input, no DC carried along its limiting chain
     - ``logdet_dc`` (20 mV DC at the input), ``irr_band_mismatch``
     - logdet_dc: no change of det with 20 mV DC at any corner. irr_band_mismatch still missed on seed 3 (27.4 dB), from comparator offset rather than DC (pending)
   * - DR2
     - d_cosim ports are single bits, so det cannot reach a real-number wrapper.
     - blocking
     - continuous Verilog-A quantiser of 12 bits or more behind bridges
     - model and 200-seed benches
     - not built yet (pending)
   * - DR3
     - Voltage-mode R-2R ladders load the source differently at each code and
       make the amplitude DAC non-monotonic, so the search stops at a false
       minimum.
     - blocking
     - current-steering ladders between the two summing nodes of the receiving
       op-amp
     - ``iqi_dac_mono``, ``irr_1mhz``
     - amplitude steps 0.046 to 0.049 dB at every carry; irr_1mhz 57.4 dB worst
   * - DR4
     - Short switches at the 0.54 V summing node are off at slow_cold, which
       reverses the 15/16 carry.
     - blocking
     - NMOS switches with L of 2 um or more, Ron at most R/50 at slow_cold
     - ``iqi_dac_mono`` at slow_cold and fast_hot
     - 15/16 carry 0.290 deg and 0.0464 dB at slow_cold, monotonic at both corners
   * - DR5
     - Injection resistors near 460 kOhm put a 10 MHz pole in the injection
       path, 6 deg of lag at 1 MHz.
     - serious
     - no injection resistor above 100 kOhm, attenuator ahead of the ladder
     - ``iqi_dac_mono`` (``inj_track_deg``), ``irr_band``
     - inj_track_deg 0.72 deg worst (slow_cold); irr_band 41.2 dB worst
   * - DR6
     - A resistive outamp input loads the filter and tilts the channel by 1 to
       3.4 dB.
     - blocking for gain
     - four equal source followers after the filter
     - ``gain``, ``ppf_ac``
     - gain error 0.76 dB worst (fast_hot); filter with followers 45.0 dB band minimum
   * - DR7
     - Decision noise is not in the budget and cannot be seen in a transient.
     - serious (silicon)
     - low resistor levels, output noise at most 120 nV/sqrt(Hz) near 1 MHz,
       .noise estimate
     - ``noise``
     - missed: 265 to 293 nV/sqrt(Hz), resistors dominate (pending)
   * - DR8
     - An L = 0.5 um input pair cannot start with its outputs at 0 V at
       slow_cold.
     - serious
     - input pairs of L 2 um, CMFB on the first-stage loads, start-up pull
     - ``startup`` at every corner
     - startup 6.2 to 24.4 us at the three corners
   * - DR9
     - An .ac deck with other instances or another order is another chip under
       mismatch.
     - serious
     - .ac deck made from the transient deck, output offset compared
     - ``cal`` (fails when the two offsets differ by more than 1 mV)
     - offsets agree within 0.06 mV on nominal runs and within 0.51 mV on the five seeds, whose offsets are 3.4 to 22.8 mV
   * - DR10
     - Model agreement compares two sub-LSB residuals.
     - serious
     - model parameters from transistor .ac at the same corner
     - model bench
     - not built yet (pending)
   * - DR11
     - CPU time of the calibration runs was not budgeted.
     - serious
     - one ngspice run for the nine codes, run budget measured
     - ``cal`` prints ``cpu_s``
     - 470 to 840 s for the transient alone; over the plan, see the run-time note
   * - DR12
     - A one-unit capacitor fault in the filter is absorbed by calibration.
     - serious
     - plant the swapped Q-phase capacitors of sections 2 and 3 instead
     - fault entry
     - not built yet (pending)
   * - DR13
     - Long-channel thresholds were used for L = 0.5 um devices.
     - serious
     - thresholds per length, input pairs of L 2 um or more
     - ``startup``, headroom in the block notes
     - startup met at slow_cold; input pairs of L 2 um
   * - DR14
     - The filter load on the op-amps was overstated.
     - minor
     - corrected in the plan
     - ``iqi_loop``
     - pm_deg 66.1 deg worst, cm_pm_deg 66.2 deg worst (fast_hot)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R2-1
     - No bench passes a wanted tone at its rated level, so an output stage
       that clips at 250 mV peak passes the gain row.
     - serious
     - after calibration the ``cal`` bench runs the wanted sequence at 100 mV
       peak per path at 0.5, 1 and 2 MHz, and ``gain_error_db`` is the worse
       of the tone gain and the .ac gain
     - ``gain`` (``tone_gain_*`` figures), ``chain_tran``
     - rated-tone gain 11.29 to 12.16 dB at 1 MHz; gain error 0.76 dB worst
   * - R2-2
     - The residual image turns with the code, so 2 MHz ripple on det is
       sampled at a phase that moves, and the worse code can win.
     - serious
     - ripple on det held to about 2 mV peak by the detector's output filter;
       each imbalance run starts its tone at its own phase against the clock
     - ``logdet_tf`` (``ripple_mv``), ``neighbour_gap``
     - ripple_mv 1.79 mV worst (fast_hot); neighbour_gap -3.6 dB worst at tt
   * - R2-3
     - The yield model takes each path as one weight at 1 MHz and draws no
       op-amp gain or lag mismatch, so its first percentile is optimistic.
     - serious
     - fit each path's gain and lag at 0.5, 1 and 2 MHz and draw I/Q op-amp
       gain and lag mismatch with sigmas from transistor .ac runs
     - model and 200-seed benches
     - built: the model takes each path's gain and lag, and the I/Q split,
       at 16 frequencies from 0.5 to 2 MHz from transistor .ac of the
       extracted core, and each chip draws the mid-code chain's mismatch from
       six transistor .ac samples under the kit's mismatch (``mc``)

Third review
------------

The first whole channel was read as a review reads one (netlists, benches,
pending list, the logs of a clean-clone CI run and calibration runs outside the
bench's set), and the changed plan was worked through by a reviewer who had only
the specification and the plan. Results name the run that gave them; schematic
unless the row says extracted.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R3-1
     - Mismatch seed 3 ends at mid-code (27.4 dB): the StrongARM's offset
       (about 7.6 mV sigma) exceeds the decision budget, and the old error
       figure measured only the hold path.
     - blocking
     - preamplifier ahead of the StrongARM, closed in unity gain through the
       hold capacitor while the hold tracks, so its offset is stored and the
       comparator's is divided by about 85; the testbench searches the det step
       at which the whole hold-and-compare changes its decision
     - ``holdcmp_decision_error``, ``holdcmp_wrong_decisions``,
       ``holdcmp_fell_stable``, ``holdcmp_phase_margin`` (20 seeds, every
       corner), ``irr_band_mismatch``
     - decision threshold mean plus or minus three sigma within -0.25 to
       +0.26 mV at every corner; no wrong decision; loop margin 78.6 deg worst
       (holdcmp_tb and holdcmp_loop, ``signoff sim`` with 20 samples).
       irr_band_mismatch met on all five seeds, 40.9 to 42.1 dB (``signoff
       sim ... cal --samples 5`` at tt, op-amp extracted, before the detector
       filter retune); 40.8 to 42.0 dB with the retuned filter (same run
       repeated, read from its .ac results). In the CI sign-off run that
       followed, two decisions at slow_cold (-0.5 dB, -3 deg) read wrong and
       the run ended at 38.6 dB: the latched StrongARM jumped state in one
       time step after its decision, a failure of the integration
       (doc/notes/cal-latch-jump.md). The calibration transient now runs with
       chgtol=1e-16, and the same case calibrated to 60.2 dB on the extracted
       core (``signoff sim ... cal --corner slow_cold,fast_hot``)
   * - R3-2
     - The interpolator's operating point needs source stepping or the
       transient fallback, and each neighbour code in the calibration bench took
       about 20 s.
     - serious
     - cause traced (doc/notes/iqi-operating-point.md): plain Newton fails
       because the kit's PSP model has no voltage limiting, and gmin and source
       stepping fail on a positive common-mode loop through the tail's output
       conductance; the circuit has one DC state and starts from any state, so
       it was not changed. The calibration bench no longer sets nodesets on the
       code pins and switch drivers
     - ``cal`` (neighbour operating points), iqi benches
     - not mended in the circuit: the fallback note stays at slow_cold. From
       the filtered nodesets every neighbour code and both code ends converge by
       plain Newton in 2 to 3 s at every corner (scratch copies of the .ac deck).
       In a later CI run the calibration transient's first point failed at
       slow_cold (+3 deg, -0.5 dB) with NaN on every node, through the same
       fallback. The transient now starts from nodesets of the quiet channel
       at mid-code, and its first point converged by plain Newton in all
       thirteen calibration runs at slow_cold, fast_hot and tt that followed
   * - R3-3
     - The detector filter's settling and noise bandwidth cannot both be met by
       scaling an RC filter whose time constant spreads over the corners.
     - serious
     - long limiter tails (no common-mode step on the coupling caps), a
       190 kHz interstage corner, and the filter retuned against the current
       that the rectifiers deliver, which brings the product to about 910 us x
       kHz at tt; a stability row for the filter op-amp
       (doc/notes/logdet-design.md)
     - ``logdet_settling``, ``logdet_noise_bandwidth``,
       ``logdet_filter_phase_margin``
     - settling 3.85 us worst (slow_cold), noise bandwidth 295.8 kHz worst
       (fast_hot), filter loop margin 98 deg or more at every corner
       (logdet_tf and logdet_loop, ``signoff sim`` at each corner). The
       margins are 0.15 us and 4 kHz; a time constant that tracks the corners
       would widen them
   * - R3-4
     - Output noise 265 to 293 nV/sqrt(Hz) against 120, and no written
       decision-noise budget.
     - serious
     - budget written (doc/notes/decision-budget.md): at the end of the first
       amplitude pass det moves by 2.8 mV rms at tt, three times its share; the
       phase pass tolerates a first pass up to four codes off
     - ``output_noise``, the note
     - output_noise still missed and pending, with the budget as its reason
   * - R3-5
     - The calibration bench took 19 minutes of CPU at tt, and CI 41 minutes.
     - serious
     - time measured (doc/notes/cal-runtime.md); neighbour operating points
       without code nodesets, reset released at 30 us, drawn core simulated
       from a prepared extraction (fingers folded, rppd bodies held by 1 GOhm
       instead of 1e15 Ohm)
     - ``cal.cpu_s``, CI time
     - not met: cal.cpu_s 840 to 1010 s on a loaded machine against the 600 s
       aim before the DAC extraction went in. With the extracted DAC, chgtol
       against the latch jump (R3-1) and the tones at finer steps
       (doc/notes/cal-runtime.md), two clean-clone CI runs took 71 and 57
       minutes and 490 and 406 CPU minutes on 8 cores, against the 60-minute
       aim, and cal.cpu_s was 1077 to 1604 s and 865 to 1215 s (tones 72 to
       200 s, down from 59 to 396 s). With the model and logic benches the
       CI run of commit ce45488 took 79 minutes and 545 CPU minutes, cal.cpu_s
       994 to 1304 s. By CPU time CI fits its 120-minute limit on 5 cores; not
       tried
   * - R3-6
     - Agreement judged on the model's own codes passes a model whose search
       stops a code off, or whose compare sign is inverted.
     - serious
     - the ``model`` bench runs its own transistor calibration at each corner
       and compares calibrated IRR with calibrated IRR, and prints both pairs
       of codes; the model's IRR at the transistors' codes and their eight
       neighbours is held within 1 dB of the transistors' .ac
     - ``model_agreement``, ``model_same_code``, ``model_nine_codes``
     - at every corner both searches ended at the same codes ((25, 6) at tt
       and fast_hot, (26, 6) at slow_cold); calibrated IRR gaps 0.07, 0.17 and
       0.02 dB, the nine codes within 0.17 dB (CI runs of commits ce45488
       and 743f2cc, model against the core extracted)
   * - R3-9
     - 200 seeds at 2 s each overrun the bench's budget, a per-seed comparator
       offset cannot be a Verilator parameter, and the filter fault reaches the
       yield row only if mc simulates the patched filter itself.
     - serious
     - one ngspice session runs the 200 chips, each a sourced netlist with its
       own parameters; offset and pedestal reach the wrapper as quantised
       inputs; mc makes its own block simulations on the netlists it is given
     - ``mc_cpu_time``, ``model_band_yield``, fault ``filter_capacitors``
     - in the CI run of commit 743f2cc mc took 354 to 384 s of CPU a corner,
       each chip calibrated with and without det noise, 237 to 261 s of it block
       simulations; the yield row is missed (27.0 to 28.5 dB with noise, 39.5
       to 41.4 dB without, doc/notes/model-yield-noise.md). In the fault copy
       the first percentile fell to 18.7 to 20.3 dB with noise and 21.7 to
       26.0 dB without, and the fault was caught by model_band_yield_quiet
   * - R3-7
     - Once the op-amp is drawn, a fault patch on the schematic alone only
       changes the LVS reference.
     - serious
     - ``miller_third`` patches the schematic and the layout script, and its
       build remakes the layout and the prepared extraction
     - fault ``miller_third``
     - in the patched copy lvs matches and cm_pm_deg falls to 5.6 deg at tt and
       -23.4 deg at fast_hot on the extracted op-amp (``signoff run --only
       faults``)
   * - R3-8
     - The 3 mV decision budget was booked twice, and judging 20 seeds by their
       largest error lets a 4 mV comparator pass.
     - serious
     - offset, pedestal and droop 1.5 mV, noise 2.5 mV at 3 sigma
       (doc/notes/decision-budget.md); holdcmp's threshold judged by mean plus
       three sigma over 20 seeds at every corner
     - ``holdcmp_decision_error``
     - -0.25 to +0.26 mV against 1.5 mV (see R3-1)
   * - R3-10
     - The start-up row measured when nodes stop moving, so a dead op-amp held
       at the input common mode passed.
     - serious
     - each block on its own supply source in the testbench; its current after
       start-up must lie within 20% of its operating point, which must lie within
       50% of the design current; settling is printed only when every block holds
     - ``startup``
     - all blocks within 7% at every corner. On a copy with the I op-amp's bias
       mirror (bias XMP1) disconnected the I op-amp drew 0.05 uA and the row
       printed no settling. Copies without the op-amp start-up sinks or logdet's
       start-up kick still started from the ramp at tt and slow_cold
