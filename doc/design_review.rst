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

Fourth review
-------------

The landing with the model, the logic benches and the datasheet was read as a
review reads one: the Verilog-A, the yield bench and its decks, the pending
list, the noise bench with a summary per device, and runs outside the benches'
sets, among them the detector's law under the kit's mismatch and the 200-chip
deck rerun with the model changed one piece at a time. A reviewer then worked
the changed plan through with the specification beside it. The rows below are
those of the model. R4-4, R4-6, R4-8, R4-9 and R4-11 belong to the output noise,
which stays on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R4-1
     - The detector law in the model divides ``log()`` by ln 10, but
       Verilog-A's ``log()`` is already base 10, so the model's slope is 2.3
       times too small while its noise term is right (7.0 mV/dB against its
       card's 16.2 at tt), and every decision sees 2.3 times the noise it
       should.
     - blocking
     - the law is ``slope*20*log(effective)``; each Verilog-A block is tested
       alone in ngspice against its equation (R4-10)
     - tests/test_veriloga.py in ``make test``; ``model_band_yield``
     - the detector tests pass on the corrected law and all five fail on a
       copy with the old one (20 dB read 0.139 V against 0.32 V). In the CI
       run of commit d72d653 the first percentile is 39.4, 41.9 and 39.3 dB
       at tt, slow_cold and fast_hot with det noise (40.4, 42.6 and 40.9 dB
       without), and the model's agreement rows hold as before (0.02 to
       0.17 dB) (doc/notes/model-detector-law.md)
   * - R4-2
     - The yield bench drew each chip's detector floor from one limiter pair's
       offset placed at the channel output (floors 0.13 to 17 mV against the
       fitted 0.127 mV), but the detector is AC-coupled at its input and
       between stages, so no limiter offset reaches a rectifier.
     - serious
     - the law (slope, intercept, floor) fitted on 20 samples of the
       detector under the kit's mismatch at the bench's corner, one fit a
       sample; each chip draws its law from their covariance
     - ``mc`` (benches/logdet_law.sp); doc/notes/model-detector-law.md
     - at tt slope 14.88 to 17.25 mV/dB (sigma 0.58), floor 92 to 167 uV
       (sigma 22); mc's CPU 341 to 345 s against the 600 s row in the CI run
       of d72d653
   * - R4-3
     - det noise came from ``trrandom``, one value per step shared by the
       compare of one step and the hold of the next. Two of 600 noisy chips
       ended at other codes between two CI runs of the same decks.
     - serious
     - one seeded value at each hold and one at each compare, written by the
       bench as PWL sources from its own generator
     - ``mc``; test_det_noise_sigma_over_a_long_record and
       test_noise_pwl_holds_each_value_at_its_edge in tests/test_model.py
     - the mc deck of tt printed the same 400 result lines in the bench's run,
       in two reruns side by side and in two CI runs. Not closed: between the
       CI runs of d72d653 and 6b3280d two noisy chips at fast_hot ended at
       other codes, and outside CI chips without noise took other numbers of
       steps to the same codes, so another cause remains; the first
       percentiles did not change (doc/notes/model-repeatability.md)
   * - R4-5
     - logdet_tf under mismatch settles in 3.15 to 4.4 us over 4 samples at
       tt, while its row is judged at nominal only.
     - minor
     - settling under mismatch given in the datasheet beside the nominal
       figure
     - ``signoff sim signoff/rowiqtrim.toml logdet_tf --corner
       tt,slow_cold,fast_hot --samples 20``
     - 20 samples: tt 3.15 to 5.0 us (5 over 4 us), slow_cold 3.8 to 5.95 us
       (9 over), fast_hot 2.6 to 3.6 us, against 3.75, 3.85 and 3.4 us at
       nominal
   * - R4-7
     - Decision noise in dB follows 1/A, so a single sigma in det volts cannot
       stand for it through the search.
     - serious
     - in-phase and quadrature noise added to the residual before the
       detector's law, each with sigma N sqrt(2B) from .noise and logdet_tf
       at the corner
     - ``mc``; test_detector_noise_input in tests/test_veriloga.py
     - with a 10 mV residual, 1 mV of in-phase noise moves det by 0.828 dB
       times the slope in the compiled block; 195 uV rms an axis at tt; the
       noise costs 0.8 to 1.6 dB of the first percentile at the three
       corners (CI run of d72d653)
   * - R4-10
     - Tests of the detector at 2, 20 and 200 mV see a wrong slope but not a
       wrong floor or a noise scale off by sqrt 2 or 2, and 200 mV lies above
       the specified law.
     - serious
     - slope at 0.5, 5 and 50 mV; floor at A = 0 and A equal to the floor,
       3.01 dB times the slope apart; 1 mV of in-phase noise on a 10 mV
       residual, 0.83 dB times the slope; the generator's sigma over a long
       record
     - tests/test_veriloga.py and tests/test_model.py in ``make test``
     - 18 tests of the four compiled blocks and the generator's tests pass;
       on copies with a flipped split sign, a doubled bit step, swapped
       sequences, no half-LSB in the quantiser, one filter pole removed or
       the noise subtracted, the matching tests failed

Fifth review
------------

The landing of the repaired model was read again with its calibration
transient rerun from the deck that CI wrote, one setting at a time, and a
reviewer worked the changed plan for run time and drawn blocks through with the
specification beside it. The rows below are those of run time and
repeatability. R5-3 and R5-4 were cases held out and found sound; R5-8 and R5-9
belong to the drawn blocks and the output noise.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R5-1
     - CI took 62 to 75 minutes and 420 to 490 CPU-minutes on eight cores, so
       on a two-core machine it needs more than three hours against its 120
       minutes. Half of each calibration transient is ``chgtol=1e-16``, which
       a latch jump in holdcmp had called for.
     - blocking (two cores)
     - planned: the StrongARM resets once the output latch holds its
       decision, and the transient runs at the default charge tolerance;
       the .ac, the tones and the model's block simulations cut (the first
       withdrawn, see R5-7)
     - ``taskset -c 0,1 bash .ci/run`` on a clean clone;
       doc/notes/cal-runtime.md
     - not met, pending (ci_two_cores). The early reset was withdrawn.
       holdcmp now tracks on its decision (R6-1 to R6-4), and the transient
       runs at the default tolerance, 0.58 of the time at 1e-16 for the same
       device evaluation, with four of twenty searches in CI run again at
       1e-16 after stopping at a rising edge. A two-core run of dca92de was
       stopped after 38 minutes with one calibration bench done; the
       all-core CI run of aef2c44 is in the README
   * - R5-2
     - The model's run-to-run change comes from d_cosim comparing each output
       with storage it never initialised, so an output's first change can go
       undriven in one run and not in another.
     - serious
     - every ngspice run with d_cosim, the model's and the calibration
       bench's, runs with glibc's ``MALLOC_PERTURB_`` at one fixed value
     - the fast_hot mc deck rerun plain, with ``setarch -R``, with two fill
       values and from two folders (doc/notes/model-repeatability.md)
     - plain and ``setarch -R`` runs gave the bench's 400 lines; every run
       with a fill gave one line different from them (chip 120, same codes in
       29 steps instead of 27) and the same lines as each other, from two
       folders too. The calibration bench's search, which holds the same
       d_cosim logic, takes the same fill
   * - R5-5
     - A calibration bench cannot meet 450 s of CPU with its transient alone
       at 429 s, because the operating points and .ac took 40 to 90 s and the
       three tone runs 86 to 200 s.
     - blocking (budget)
     - the .ac session starts from the search's quiet operating point with
       KLU, the three tones run in one KLU session with 6 us of settling and a
       drift fit
     - ``cal.ac_cpu_s`` and ``cal.cpu_s``; doc/notes/cal-runtime.md
     - operating point and .ac 83 to 103 s down to 13 to 17 s, tones 199 to
       245 s down to 78 to 89 s at the three corners (one loaded machine),
       every .ac figure within 1e-5 dB and the tone gains within 0.004 dB.
       The tones miss their 40 s, and the transient at 1e-16 keeps the bench
       near 1000 s
   * - R5-6
     - The measured parts take 197 CPU-minutes and the rest 30, 114 minutes on
       two cores, and the filter fault's three mc corners add a tail of about
       17 minutes.
     - blocking (two cores)
     - mc's block simulations cut (samples in one run, KLU in the chain .ac,
       the quiet operating point without gmin stepping, holdcmp's threshold
       alone, noise from nodesets)
     - ``mc.cpu_s`` and ``model.blocks_cpu_s``; doc/notes/model-runtime.md
     - model block simulations 285 s down to 130 s; mc 741 to 747 s down to
       465 to 569 s on a loaded machine, with the same first percentiles and
       every chip at the same codes. mc misses its 250 s; the 20 detector
       laws (168 s) are the largest part
   * - R5-7
     - At slow_cold, -0.5 dB and -3 deg, the default charge tolerance ended
       at the same codes two steps earlier, so a decision changed with the
       tolerance alone.
     - serious
     - every compare written to cal_decisions.csv; the changed decision
       traced to a latch jump; an early StrongARM reset tried in three forms
       and withdrawn (doc/notes/holdcmp-strongarm-reset.md)
     - a CI run at the default tolerance against the same searches at
       1e-16, compared compare by compare (``tools/decisions.py``); rows
       cal_decisions_held and cal_decisions_held_mismatch
     - the changed decision at slow_cold was a latch jump (decided "fell",
       read "rose" 114 ns later). The early reset reversed decisions at
       fast_hot and was withdrawn. With holdcmp tracking on its decision no
       read differed from its decision in CI (``latch_changes`` 0 in all
       seventeen). Every search took the same decisions as the same search
       at 1e-16 (tt at +0.5 dB, -3 deg against the holdcmp before this
       change), except slow_cold at -0.5 dB, +3 deg, which parted on a tie
       (det +1.89 and +1.08 mV, -4.9 and +10.4 mV at the StrongARM) and ended
       at the same codes in as many steps; three of the seventeen ran at
       1e-16 after stopping (doc/notes/cal-runtime.md). The default is
       adopted

Sixth review
------------

holdcmp resumes tracking on the StrongARM's decision instead of after an RC
delay (doc/notes/holdcmp-self-timed-track.md). One reviewer worked the changed
plan (the calibration timing and the cause of the latch jump) through with the
specification beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R6-1
     - On a tie the StrongARM dwells with both outputs near its metastable
       level. Below the inverters' threshold rst and set are both high, und is
       low and tracking starts before the decision; above it tracking waits,
       and a comparator that never decided would leave the step untracked, so
       the next compare is made against det from two steps back.
     - serious
     - none in the circuit. Below the threshold the preamplifier's return
       settles the tie, which either decision may take. A bounded delay from
       the falling edge, as proposed, would cut the time left to near ties
       and bring back a delayed edge in the low half
     - holdcmp_tb (``unsettled_trials``, ``fell_unstable``, the threshold
       search to 16 uV); rows cal_decisions_held and
       cal_decisions_held_mismatch
     - no unsettled trial and no unsettled fell at any corner over 20 seeds;
       every calibration's decisions read as taken
   * - R6-2
     - The jump may not have come from the RC edge: trk rising (the
       preamplifier re-entering unity gain while the StrongARM holds) is
       still there a few gates after the decision, and the default tolerance
       is booked before it is shown.
     - serious
     - the slow_cold case rerun with the timing nodes written: the jump came
       3.5 ns before trk rose, while rcb rose through the first inverter of
       the delay. Every calibration compared decision by decision at both
       tolerances before the default is counted
     - ``tools/decisions.py`` on the CI run against the same searches at
       1e-16
     - see R5-7
   * - R6-3
     - The 40 s booked for the operating points and .ac does not follow from
       the quoted bench and transient ranges, which leave 166 to 185 s outside
       the transient.
     - minor
     - the .ac session already runs from the search's quiet operating point
       with KLU (R5-5); the remainder is the tones
     - ``cal.ac_cpu_s``
     - 13 to 17 s a bench (R5-5)
   * - R6-4
     - The StrongARM clock falls one gate after trkb rises, as does trk, so
       the reset kick can land while the NMOS half of the track switch is
       still partly on, and the stored kick would depend on the previous
       decision.
     - minor
     - none: the order of these edges is unchanged from the design before
       this change, and the kick lands on o, which carries 1 pF
     - holdcmp_tb decision error over both previous decisions (the step
       sequence alternates), doc/notes/holdcmp-latch-memory.md
     - decision error -0.30 to +0.39 mV (mean and 3 sigma of 20 seeds, three
       corners) against 1.5 mV

Seventh review
--------------

holdcmp's preamplifier is closed through a feedback capacitor in the hold, so
the compare follows det's settled step instead of its path through the high
half (doc/notes/holdcmp-settled-compare.md). One reviewer worked the changed
plan through with the specification beside it.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 16 16

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result
   * - R7-1
     - The hold's settling lag is in no budget. A carry peaking at 15 mV and
       decaying to 3 mV below the held level leaves 1.9 mV of lag at 85 C
       with the planned 0.42 to 0.60 us time constant.
     - serious
     - preamplifier current doubled and half of CO switched off in the hold:
       0.31 to 0.33 us
     - holdcmp_loop (``hold_ugf_mhz``), holdcmp_code_step
     - hold loop crossing 0.49 to 0.52 MHz; no code-step path misread
   * - R7-2
     - The planned code-step paths jump from the peak to the settled level,
       so a hold three times too slow still passes them.
     - serious
     - paths with a 0.5 us exponential tail, 15 and 40 mV, both signs
     - holdcmp_code_step, 20 seeds, three corners
     - the open-loop preamplifier misread all four; the new one none
   * - R7-3
     - The count of misread compares cannot fail where the model decides,
       because the model's wrapper compares det at the two edges.
     - serious
     - none: the count is made on the transistor calibrations of the cal
       bench, and the wrapper now does what the circuit does
     - cal_settled_sign, cal_settled_sign_mismatch,
       cal_settled_sign_mismatch_slow_cold
     - no misread compare in any of the 21 calibrations
   * - R7-4
     - Two mismatch samples need not include a chip that shows the fault.
     - minor
     - four samples at slow_cold, of which the fourth misread two compares
       with the open-loop preamplifier. The other imbalance signs are not run
       under mismatch at slow_cold, for CI time
     - irr_1mhz_mismatch_slow_cold, irr_band_mismatch_slow_cold
     - 55.4 to 76.2 dB at 1 MHz, 43.0 to 44.9 dB across the band
   * - R7-5
     - The hold is a new feedback loop with no stability row.
     - minor
     - holdcmp_loop measures the hold loop too
     - holdcmp_hold_phase_margin, at least 60 deg
     - 103.8 to 110.4 deg
   * - R7-6
     - Clipping of o and its recovery are untested.
     - minor
     - the 40 mV code-step paths drive o to a rail at slow_cold
     - holdcmp_code_step
     - read right at every corner and seed
   * - R7-7
     - x sees CS at full value once RISO has settled, not CS in series with
       CDET, so CD (0.444 pF) leaves the switch charge 10 % unbalanced.
     - minor
     - CD equals CS
     - holdcmp_decision_error
     - -0.78 to +0.62 mV, mean and 3 sigma of 20 seeds, three corners
