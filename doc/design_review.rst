Design review
=============

The plan was reviewed before design started, by reviewers who saw only the
specification and the plan and worked concrete cases through it. A second
reading of the plan added R2-1 and R2-2, which were found on paper and are
now cases of the logic bench. DR13 to DR16 came from reading the first loop's
netlists, benches and records and from short runs of its transistor deck,
DR17 to DR21 from a review of the changed plan, DR22 to DR26 from reading
the second landing with short DCO runs, DR27 to DR31 from a review of those
revisions, DR32 and DR33 from the typical loop bench run bare and with
junction areas side by side, and DR34 to DR42 from a review of the third
landing, with the model run alone on the records of its CI run and the loop
bench run with a 20 LSB step. DR37 to DR41 concern the controller's power and
the fractional-N mode that follows the release. The table keeps each failing case, how the design
answers it, and the test or run that covers it. "Pending" means the part
that carries the fix is not built yet, and the case stands in
``signoff/pending`` until it is. "Deferred" marks the cases of the fractional-N
mode, which is later work and not part of this release.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 28 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Band search on DIV edges in 32-cycle windows resolves 3.1 % against a
       0.85 % cap step, so most searches end more than one step off and the
       fine code pins.
     - high
     - swallow exposes ``cnt`` (P-counter state and a 2-bit DIV count) for a
       0.45 % count; nearest-of-two compare; fine preset from the residual;
       fine bank spans three cap steps.
     - ``band_count`` and the search in the RTL; the blocks bench runs
       start-ups at N = 14 to 18 from 16 divider start phases around this
       corner's model (``model_lock_us``), and the logic bench checks that
       each settled fine code lies within 16 to 48. Ties between two cap
       codes are settled as DR25 describes.
   * - DR2
     - After the search the DIV phase is arbitrary; with a short DIV pulse
       half the start phases slipped cycles, and lock took far longer than
       budgeted.
     - high
     - ALIGN restarts presc23 and swallow through ``sync`` on REFB; DIV near
       50 % duty so saturated TDC codes carry the right sign; a gear raises
       the gains in ACQUIRE.
     - ``sync`` and the DIV duty are in the divider bench; the settling run
       starts through ALIGN; ``model_lock_us`` and ``model_relock_us`` take
       16 and 4 divider start phases at every corner.
   * - DR3
     - Open-loop gain trim from an arbitrary phase sees a saturated TDC, reads
       g as 0 and runs the gain to its clamp.
     - high
     - Trim in closed loop after ACQUIRE, averaged over 64 cycles each way,
       rejected with too few unsaturated samples.
     - ``gain_trim`` in the RTL; the logic bench checks the loop gain after
       every start-up within 10 %, and the blocks bench reads bandwidth and
       peaking at the GAIN that the trim set (``bandwidth_low``,
       ``bandwidth_high``, ``peaking``).
   * - DR4
     - With every register on CKR nothing clocks while the DCO is stopped, so
       the PLL can't start and a dead DCO raises no flag.
     - high
     - Control on REFB, datapath on CKR, request and acknowledge across,
       watchdog to CALFAIL.
     - The logic bench's ``enable`` and ``stopped_dco`` cases (power-up with
       en low, en off and on in LOCKED, a ring that never starts and one that
       stops, each to CALFAIL with STATUS read over the bus), and the Icarus
       reset test with CKR still (``logic_reset_unknowns``).
   * - DR5
     - ``S = N - 14`` on three bits folds every 5-bit NDIV onto 14 to 21, so
       bad values lock at wrong frequencies with STATUS locked.
     - high
     - Register block accepts only 14 to 18 and flags anything else; a search
       pinned at an extreme code ends in CALFAIL.
     - The logic bench's ``bad_n`` case (NDIV 0, 13, 19, 21, 22, 31) and its
       ``out_of_band`` case (``logic_out_of_band_flagged``).
   * - DR6
     - Loss of lock on 16 saturated cycles fires during every acquisition.
     - high
     - Loss of lock is armed only in LOCKED.
     - The logic bench checks lol low through every start-up and relock, and
       its ``loss_of_lock`` case raises it after a 5 % step in LOCKED.
   * - DR7
     - The whole transistor loop from a phase error costs hours a corner, and
       a cap bank of repeated unit cells doubles the deck.
     - high
     - Two runs: a settling run with behavioural DCO and dividers fitted at
       the corner, and a transistor run started in lock. Cap bits are one
       fin-weighted cell per stage.
     - Both runs are in the signed-off loop bench at every corner, and CI's
       log shows each bench's CPU time and the transistor deck's device count
       (1,355 transistors). The full transistor lock at tt
       (``make lock-transistor``) locked 69 cycles after the first comparison
       and took 6,558 s of CPU (``doc/results/lock_transistor.md``).
   * - DR8
     - Scaling the gain by N alone after a channel change that crosses a leg
       misses the bandwidth.
     - high
     - Relock scales by the N ratio and the measured leg ratio.
     - The blocks bench reads bandwidth and peaking after all 20 channel
       changes at every corner (``bandwidth_low``, ``bandwidth_high``,
       ``peaking``).
   * - DR9
     - A 5 LSB phase step read from TDC codes is decided by quantisation, and
       the fallback compared the model with itself.
     - medium
     - The step is taken on the transistor run and measured from DIV and
       REFB edge times.
     - ``model.step.figures`` has a unit test on synthetic responses (12 %
       overshoot with 8-cycle settling, and twice the gain). The transistor
       run takes a positive step, now 20 LSB (DR34), and reads it from edge
       times, and the loop bench replays it in the model
       (``step_settle_err_pct``, ``step_overshoot_err_pct``). A negative
       step is not taken: at 12 LSB or more it puts REFB before the DIV
       edge that it is paired with.
   * - DR10
     - The DCO quantisation line of the jitter budget was 0.3 ps where a
       2 MHz fine LSB gives about 1.1 ps.
     - medium
     - Budget carried at 1.1 ps; dither of the kept fraction is the lever,
       and is not used, because the whole estimate is 1.5 ps against 3.5.
     - ``tests/test_model_noise.py`` reads the DCO quantisation term back at
       1.12 ps for a 2 MHz step with the nominal gains (1.09 ps within 10 %
       asked); the blocks bench prints ``model_jitter_ps`` at both slow corners
       with every source apart. In the signoff run of commit 2c506ac the DCO
       quantisation term is 0.93 ps of 1.47 at ss_0p665v_125c and 0.89 of
       1.27 at ss_0p665v_m40c (model, DCO noise estimated from ISF and
       .noise). With doubled wires (make signoff-2x on commit 07970dc) the
       total is 1.562 ps at ss_0p665v_125c and 1.375 ps at ss_0p665v_m40c.
   * - DR11
     - CKR sampled ``cnt`` on the PCLK edge that changes it.
     - medium
     - rtflop samples on the PCLK edge half a period away from the counter's
       changes.
     - The retiming bench prints the least margin between a ``cnt``
       transition and a CKR edge (``div_retime_margin_ps`` in the blocks
       bench).
   * - DR12
     - No single leg holds all five channels at every corner, so a relock may
       change leg.
     - medium
     - RELOCK predicts the band from the search's counts within the leg that
       LEGSEL measured for the new N, and verifies with a 3-bit search.
     - ``model_relock_us`` over the 20 ordered pairs and 4 start phases at
       every corner: 1.21 to 1.36 us in the signoff run of commit 5b872da,
       against 1.5 us.
   * - R2-1
     - After start-up at 0.665 V the supply rises to 0.735 V and the ring
       runs about 10 % faster. A channel change predicted from the start-up
       counts lands about 10 cap codes out, the 3-bit search ends at the edge
       of its window, the fine code saturates, and with loss of lock armed
       only in LOCKED the PLL waits forever, neither locked nor failed.
     - high
     - RELOCK counts the code in use for 16 cycles and predicts from that
       count; it times out at 492 cycles and retries once with the full
       sequence under its own 852-cycle timeout, and only then enters
       CALFAIL (cause lock timeout).
     - The logic bench's ``supply_step`` case: start-up on the typical table
       10 % slow, then every ordered channel change on it 10 % fast. Every
       change ends in LOCKED within 1.5 us in the signoff run of commit
       5b872da. Two start-ups on the slow table leave the fine code at 49
       and 50 (``logic_bench`` in ``signoff/pending`` at that commit).
   * - R2-2
     - After a preset start (no LEGSEL or SEARCH), a channel change has no
       search counts or leg ratio to predict from; a full search takes
       1.57 us, over the 1.5 us relock limit.
     - high
     - SLOPE and LEGRATIO0 to 2 are readable after calibration and loaded
       with BAND, FINE and GAIN in preset mode.
     - The logic bench's ``preset_change`` case, and half of the relocks
       behind ``model_relock_us`` start from a preset resume. All of them
       relock within 1.5 us in the signoff run of commit 5b872da.
   * - DR13
     - The transistor run never entered CI. With a maximum step above 2 ps
       the transistor deck stopped with "timestep too small" on REFB edges,
       and the run simulated the start-up three times (two calibration runs
       and the run itself), so one corner took about an hour of CPU.
     - high
     - The loop deck places the reference while it runs. It stops after the
       ALIGN release, reads the second DIV edge and the DCO period, and moves
       the reference so that the comparisons from the second REFB edge on
       land at the lock point from this corner's TDC bench, so the start-up
       is simulated once. The settling run and the transistor run go side by
       side after the preset. The convergence fault was a Newton runaway on
       the TDC's diffusion-only nodes when REFB turns sixteen tails on within
       one step. Those nodes first had 1 fF each; since every device carries
       junction areas (DR22, DR27) the junctions carry them and the
       capacitors are out. Both runs use a 5 ps maximum step. The TDC's threshold-offset run moved to a 2 ps step to
       keep its fast sweep within its bound. The same runaway later stopped
       the run at ff_0p735v_m40c on a stack node of the swallow counter's
       next-state gates; capacitors there were tried and taken out again
       (``doc/failures/loop-ff-cold-divider-stack-nodes.md``). With the run
       at rest it stopped at ff_0p735v_m40c as the TDC flops decided on the
       stepped edge, so the flops' NAND stack nodes carry a stated 0.24 fF
       each (``doc/failures/loop-ff-m40c-step-abort.md``).
     - The loop bench runs the transistor run at every corner and prints its
       CPU time and the deck's transistor count (``transistor_count``,
       ``transistor_correction``, ``lock_frequency``, ``ref_spur``).
   * - DR14
     - The transistor run started 6 fine codes from lock, because the DCO
       bench loaded and timed the ring differently from the loop deck, and
       the error drifted to +5 LSB before the step.
     - medium
     - The maximum step was the cause: trap at the bench's 5 ps step ran the
       ring about 0.2 % slower than at the loop deck's 2 ps. ``dco.preset``
       sets the fine code from runs at 2 ps, with en through a codebuf and
       divbuf driving the running divider. With the loop deck at 5 ps this
       holds lock at tt and ff_0p735v_125c, but at the two slow corners the
       deck's ring runs 0.12 to 0.16 % below the preset and the run drifts 3
       to 5 LSB before the step (``transistor_correction`` in
       ``signoff/pending`` at the time, ``doc/failures/loop-preset-drift.md``).
     - The transistor run fails when its first comparison reads more than
       1 LSB from code 8 (``tran_start_lsb``; 0 at every corner in the
       signoff run of commit 5b872da), and prints the largest error over its
       16 locked cycles (``tran_hold_error_max_lsb``).
   * - DR15
     - At ss_0p665v_125c the ring topped out at 4.31 GHz, so 4.5 GHz was out
       of reach; the range was 1.89:1 at tt.
     - high
     - The leg code is decoded into three thermometer legs with their
       switches at the rails, the ring uses slvt devices, and the fixed load
       of each node is an xnorcap held on, so it moves over the corners with
       the banks. The bands step by about 1.16 and the range is about 2:1 at
       tt.
     - ``range_low``, ``range_high`` and ``band_overlap`` at every corner
       (blocks bench), and the four crossings of ``make crossings``
       (``doc/results/crossings.md``), which all meet them.
   * - DR16
     - The TDC's threshold-offset run took 714 s a corner and ran outside CI.
     - medium
     - One transient a seed with DIV placed by a planned PWL edge list, at a
       step of 0.4 LSB. It checks that every sense core was precharged and
       decided in every cycle. No row reads it, and at its 2 ps step it
       costs about 12 CPU-minutes, so the blocks bench runs it at tt only; ``make tdc-mismatch CORNER=...``
       runs it at any corner.
     - ``tdc_mis_monotonic``, ``tdc_mis_dnl_max_lsb`` and the LSB spread over
       seeds 1 to 10, printed at tt in every signoff run. ``make
       tdc-mismatch`` on commit 07970dc (transmission-gate splitter) ran the
       other four corners: every seed monotonic with no bubble and a worst
       DNL of 0.62 LSB. Seed 7, which once had a code about 1 ps wide, is
       monotonic at every corner. CI runs tt alone, and the four other
       corners are a recorded make target (datasheet, TDC threshold
       offsets).
   * - DR17
     - LEGSEL counting only two of four legs leaves RELOCK scaling with a
       design leg ratio that is about 5 % off.
     - high
     - LEGSEL counts every leg for 32 cycles; a RELOCK that changes leg
       counts the predicted code and corrects the prediction.
     - ``model_relock_us`` at every corner, with leg-changing pairs among
       the 20; the logic bench's ``relock_pairs`` case prints each relock
       time.
   * - DR18
     - After a 10 % supply rise the fine code runs out while locked, and a
       RELOCK predicted from N times the reference misses by 9 to 12 codes.
     - high
     - RELOCK counts the code in use and predicts from that count; LOCKED
       steps the cap code when the fine code stays near an end.
     - The logic bench's ``drift`` case (10 % over 100 us while locked, then
       two channel changes) and ``supply_step``.
   * - DR19
     - RELOCK's full-search retry ran under a timeout shorter than the
       search, and a pinned relock search declared no band reaches N while
       the next leg reached it.
     - medium
     - Separate timeouts (492 and 852 cycles); only the full search may
       declare no band; a pinned relock search tries the adjacent leg.
     - The logic bench treats a flag on any in-band channel as a failure; only
       ``out_of_band`` may flag.
   * - DR20
     - Preset entry went through ALIGN and the geared ACQUIRE, so a run of
       16 + 32 cycles from preset answered the step with raised gains, and
       ALIGN could erase a phase error applied before it.
     - high
     - Preset resume (``resume`` beside ``preset``) goes from ALIGN into
       tracking with the loaded gain and the gear off. Both loop runs apply
       their phase error after the ALIGN release, through the deck's own
       placement.
     - The loop bench prints the settling run's first TDC error
       (``settle_first_lsb``) and, over the transistor run's 16 locked
       cycles, the cycles with the gear on (``tran_gear_cycles``, 0 when
       right) and the lock flag at the step (``tran_lock_flag``; the lock
       window is 64 cycles, so 0 is expected).
   * - DR21
     - An 8 + 25 cycle transistor run cut off responses that peak 20 to 54
       cycles after the step, and small overshoots made the 20 % model
       comparison fragile.
     - high
     - The run keeps 16 locked cycles and 32 after the step. KP 17 and KI 16
       give a 14 % overshoot that peaks at cycle 25 to 28 and 1.31 to
       1.38 dB of peaking over the corners on the z-domain loop
       (``doc/loop_filter.md``). The model starts from the run's own phase,
       codes and locked frequency.
     - The transistor run prints the step's overshoot and peak cycle once
       the response has come back from its peak (``tran_overshoot_pct``,
       ``tran_peak_cycle``) and its settling when it is inside the band at
       the end of the record (``tran_settle_cycles``). The model's replay
       gives ``step_overshoot_err_pct``, and ``step_settle_err_pct`` where
       both responses settled.
   * - DR22
     - No device carried junction areas, so BSIM-CMG put no junction
       capacitance on any diffusion. With areas from the fin counts the
       DCO's top fell to 4.27 GHz at ss_0p665v_125c and every band fell 6
       to 12 %.
     - high
     - Every transistor carries ``asej``, ``adej``, ``psej`` and ``pdej``
       from its fin count by one rule (``analog/diffusion.sp``). The ring is
       13 % larger with a 407-fin fixed load, so leg 3 reaches 4.85 GHz at
       ss_0p665v_125c and leg 0 starts at 3.25 GHz at ff_0p735v_m40c
       (``doc/failures/dco-junction-range.md``). The swallow counter's
       modulus-control gate is wider, so the divider counts at 1.10 times
       each corner's top (``doc/failures/divider-mc-late-junctions.md``).
     - ``range_low``, ``range_high``, ``band_overlap`` and ``power`` (blocks
       bench), ``div_count_ok`` at 1.15 times the corner's own top, and the
       four crossings (``doc/results/crossings.md``).
   * - DR23
     - The transistor run drifted 3 to 5 LSB over its locked cycles at the
       slow corners, because trap's truncation error moves the ring by
       about 0.5 % at a 5 ps step and the preset came from another deck.
     - high
     - The drift came from the preset's step and trtol, not from the deck.
       Over the two ALIGN cycles the loop deck holds the preset codes, and
       there its ring ran within 0.06 MHz of the DCO bench at the deck's
       5 ps step and trtol 1 at four corners, and within 0.72 MHz (0.55
       code) at ss_0p665v_m40c. The preset now runs at the deck's step, and
       the deck sets ``xtrtol`` 7, the bench's own trtol
       (``doc/failures/loop-preset-drift.md``).
     - ``transistor_at_rest`` (``tran_locked_err_lsb`` at most 1 LSB over
       the 8 locked cycles) and ``transistor_correction`` at every corner;
       the loop bench prints ``tran_preset_err_codes``, the deck's ring over
       the ALIGN hold against the preset.
   * - DR24
     - The step's overshoot is a fraction of an LSB at tt and the slow
       corners, below the TDC bench's threshold placement, and the
       reference level was taken over cycles still pulling in.
     - high
     - The run starts at rest (DR23, DR29). The step stayed 5 LSB until
       DR34 made it 20 LSB.
     - ``model_settling`` and ``model_overshoot`` at every corner.
   * - DR25
     - The search's nearest-of-two compare cannot separate two cap codes
       whose counts differ by about one count (one count 0.45 %, a cap step
       about 0.75 %), and the fine code settled at 49 to 52.
     - medium
     - A start-up tie (adjacent codes, distances within one count) is
       counted once more, both codes in one paired ``band_count`` command,
       and the 64-cycle sums choose the code and preset the fine code
       (start-up budget 632 cycles). RELOCK settles its tie from the mean of
       its search windows' estimates along the slope
       (``doc/failures/logic-search-tie.md``).
     - The logic bench's ``supply_step``, ``relock_pairs`` and ``drift``
       cases, and the model's ``model_lock`` and ``model_relock`` at every
       corner, check each settled fine code within 16 to 48 and the lock and
       relock times.
   * - DR26
     - CI took 81 minutes on 8 cores before the junctions, with the
       doubled-wire table, the flow and two faults still to come.
     - medium
     - Budgets restated as measured (loop bench 60 CPU-minutes a corner,
       transistor run 45, blocks bench 20, CI within 100 minutes on 8
       cores).
     - Every bench prints its CPU time by part in the CI log, and the
       README gives the whole CI time. On commit 2c506ac, with the flow
       bench added, CI took 105 minutes, over its 100 (``ci-time`` in
       ``signoff/pending`` at that commit), the loop bench 54 to 64 CPU-minutes a corner,
       the transistor run 32 to 41 and the blocks bench 25 to 50, still over
       its 20. On commit 4284432, with the flow on 8 threads and the 20 LSB
       step's longer record, CI took 77 minutes, within its 100; the loop
       bench took 48 to 57 CPU-minutes a corner, the transistor run 31 to
       39 and the blocks bench 21 to 40, still over its 20.
   * - DR27
     - A drain fin carries about 0.026 fF of junction, while 0.5 fF on the
       TDC's tail still diverged at ff_0p735v_m40c, so removing every
       stand-in capacitor could bring DR13's stop back.
     - high
     - With the junctions in, the reference network, refbuf, TDC and rtflop
       deck at a 5 ps step ran all 60 REFB edges at all five corners without
       the TDC's six stand-ins, so they are out. The junctions raised the
       LSB 20 to 26 %, so the chain has 3-fin stages at 21 nm, each loaded by
       two 2-fin spare inverters (``doc/failures/tdc-junction-lsb.md``).
     - ``scripts/fundax/refpath.py`` at all five corners on commit 8c58371
       (run outside CI); ``tdc_lsb_ps`` and the transistor run at every
       corner.
   * - DR28
     - A recount of a tie moved the trim's 1/g at N = 14 by 10.7 %, which
       would take the widest bandwidth past 10 MHz.
     - high
     - The error was the TDC's quantisation read at the same phases by a
       repeating limit cycle, not the CKR delay. The trim holds the filter,
       drives the phase with a relay of ±3 codes turning at ±5 LSB, and fits
       every unsaturated reading by least squares
       (``doc/failures/logic-trim-ckr-delay.md``).
     - ``model_trim`` in the blocks bench at every corner (16 start phases,
       every channel, the ring moved across a cap step in thirds, GAIN within
       5 % of the plant's 1/g), the loop-gain check of ``model_lock``, and
       the logic tests of the trim at 0.4 and 3.2 times the loop gain.
   * - DR29
     - The start at rest cannot be built as written, because FINE is loaded
       only in OFF and a fine code from static codes misses the deck's own
       breakpoints.
     - medium
     - The hold form was chosen, because it needs no restart. The step waits
       until 8 comparisons in a row have read within +-1 LSB, and comes
       after 24 comparisons at the latest. With the preset at the deck's
       own step and trtol (DR23) the 8 locked cycles are the first 8.
     - ``transistor_at_rest`` at every corner; the loop bench prints the
       comparisons before the step (``tran_hold_cycles``).
   * - DR30
     - A quarter-code bar on the DCO bench's step-halving error needs a
       0.9 ps step, 5.5 times the band sweep's cost.
     - medium
     - The DCO bench prints ``dco_step_err_codes``, how far halving its
       maximum step (a fiftieth of the period, trtol 7) moves the ring near
       4 GHz in fine codes, with its step and trtol beside it. No bar is set
       on it, because every code shares about one relative error and the
       search and the model use ratios. The loop preset runs at the loop
       deck's own step and trtol instead (DR33).
     - ``dco_step_err_codes`` in the blocks bench at every corner; measured
       outside CI on commit 9b1bf52 at +7.2 codes at tt_0p70v_25c and +6.3
       at ss_0p665v_125c.
   * - DR31
     - A model-row fault that reruns the blocks bench at five corners adds
       about 127 CPU-minutes, so CI passes 90 minutes.
     - high
     - Each fault runs a short command at one corner. The three planted
       faults do (``make logic-cases CASES=bad_n``, and ``make dco-channels``
       and ``make divider-model`` at ss_0p665v_125c). The divider hold fault
       runs the divider's own runs and then the model with the RTL, about 2.5
       CPU-minutes. The layout fault reruns the whole flow (about 90
       CPU-minutes), so it runs with ``--release`` only (``make release``).
       In the release run of commit 03a435a it was caught by
       ``flow_derate``, which read -5 %.
     - The faults' CPU times in the CI log: 7.4 minutes of wall time for
       the three on commit 2c506ac, 4.6 minutes on commit 4284432.
   * - DR32
     - The transistor run took 6,242 s of CPU at tt bare and 4,811 s with
       junction areas, not the 39 to 52 CPU-minutes recorded, with 77 ns of
       register writes before the ring starts.
     - high
     - Built: 8 locked cycles at rest (DR29), ``xtrtol`` 7 in the loop
       deck (DR33), and a deck that quits at its first abort instead of
       starting the transient again. In the signoff run of commit 2c506ac
       the transistor run took 1,912 to 2,465 s of CPU at the five corners
       and the whole loop bench 3,212 to 3,824 s. In the signoff run of
       commit 4284432 the transistor run took 1,873 to 2,357 s, of which 188
       to 217 s came before the ring starts and 453 to 532 s before ALIGN's
       release. In an Icarus trial of the logic alone (not kept) the ring's
       enable rose 53 ns into the run, once the settings crossing's two
       transfers had carried the writes and the enable, so the bench's
       write order cannot move it; it was not cut further.
     - The loop bench's CPU time by part in the CI log.
   * - DR33
     - ngspice runs any deck with an XSPICE device at trtol 1 and ignores
       ``.options trtol``, so the loop decks and the DCO bench ran the ring
       at different tolerances, 8 fine codes apart at 5 ps.
     - medium
     - The loop deck sets ``xtrtol`` 7 and runs at a 5 ps maximum step, the
       preset's DCO runs use the same step at the bench's trtol 7, and the
       model takes the run's own edges. The DCO bench prints its step and
       trtol with its table (DR30).
     - ``transistor_at_rest`` and ``tran_preset_err_codes`` at every
       corner.
   * - DR34
     - The 5 LSB phase step's 20 % settling band is one TDC LSB and its
       overshoot 0.1 to 1.4 LSB, so the TDC's dead zone and the fine bank's
       one-code limit cycle decide both figures. With every TDC threshold
       moved by the TDC bench's +-1 ps the model's own overshoot moved by
       +-13 % and its settling by +-46 % at tt, so no model could agree
       within 20 %.
     - high
     - A positive step of 20 LSB (REFB later) at every corner, the smallest
       of 8, 12, 16, 20 and 24 LSB that keeps the model's overshoot and
       settling within +-8 % with its TDC thresholds moved by -1 to +1 ps and
       its ring by -25 to +25 ppm, from the run's own start. The model's fine
       gain is the ring's over the 8 codes under the preset, from the
       preset's own DCO runs (``preset_kfine_step_mhz``).
     - The loop bench prints the conditioning table at its corner, the
       smallest conditioned step (``step_model_smallest_step_lsb``) and the
       spread at the run's step (``step_model_spread_overshoot_pct``,
       ``step_model_spread_settle_pct``) beside ``model_settling`` and
       ``model_overshoot`` at every corner. In the signoff run of commit
       4284432 the spreads at 20 LSB were 5.0 % at most (overshoot) and
       2.1 % at most (settling), 20 LSB was the smallest step within
       +-8 % at every corner, and both rows were met at every corner:
       overshoot 0.5 to 14.6 % apart, settling 1.7 to 4.2 % apart.
   * - DR35
     - ``step.figures`` took the record's largest value as the peak even on
       its last sample, so a record that ended before the peak gave too small
       an overshoot.
     - medium
     - A peak in the last 8 cycles of a record is no peak, and the measure
       fails. A model that peaks that late in the run's record is continued on
       ideal REFB edges at the locked period.
     - ``tests/test_model_step.py`` (a truncated response, and a model that
       peaks after the run's record).
   * - DR36
     - The start-up budget of 632 cycles left out the trim's 104 cycles with
       the filter held and the tie's 80-cycle recount; the logic bench
       measured 643 to 648 cycles.
     - low
     - The budget is 688 cycles (2.75 us) on the logic testbench's plant,
       with the model's 648 to 705 cycles beside it in the logic notes. A
       faster search is later work.
     - ``lock_time`` at every corner (model) and the logic bench's phases in
       the logic notes.
   * - DR37
     - The controller has 24,770 cells after synthesis, all SLVT, and the
       flow's own ``report_power`` at OpenSTA's default activity gives it 34.3
       mW at the slow Liberty corner against the analog blocks' 2.9 mW. With
       every data input held static it still reads 1.40 mW at the typical
       corner. The datasheet does not estimate the logic's power.
     - high
     - The controller's power is estimated from the logic bench's own
       gate-level activity: the start-up at N = 18 and 2 us of LOCKED run on
       the routed netlist in Icarus, and OpenROAD reads each window's VCD
       into the routed database with its parasitics at the TT Liberty corner.
       Ungated, it took 1.82 mW in LOCKED, 41 % of it in the clock tree and
       40 % in the flops. Pending: the slimmer controller. A first attempt
       put 15 kit clock gates with functional enables in front of 1,653 of
       the 1,908 flops. The routed controller of commit f250bd7 took 0.732
       mW in LOCKED and passed the logic bench, but its d_cosim build froze
       the fine code in the loop benches, so the gates were taken out again
       (failure note "Clock-gated controller froze the fine code in the loop
       benches"). ``controller-power`` stands in ``signoff/pending``.
     - ``make ctrl-power`` (notes "Controller power") and the datasheet's
       power table, each naming its run.
   * - DR38
     - In the planned fractional-N mode the DTC delayed REFB by the
       accumulator's residue, which doubles the error instead of cancelling
       it.
     - high
     - Deferred to the fractional-N mode, after the release: REFB is
       delayed by one minus the residue times the DCO period.
     - Not built yet.
   * - DR39
     - The planned DTC's range was set at the slow corner, so it falls short
       of a 3.5 GHz period at ff_0p735v_m40c.
     - high
     - Deferred to the fractional-N mode: range specified at
       ff_0p735v_m40c and LSB at ss_0p665v_125c, with 10 bits.
     - Not built yet.
   * - DR40
     - The swallow counter's S, changed every reference cycle in fractional
       mode, can land inside count 0 and take the old or the new value by
       corner.
     - high
     - Deferred to the fractional-N mode: S is latched on the PCLK edge that
       wraps the count.
     - Not built yet.
   * - DR41
     - A K_DTC error that leaves a sawtooth under one TDC LSB is invisible to
       a noiseless model but is a spur in a real loop.
     - medium
     - Deferred to the fractional-N mode: the spur and K_DTC rows are judged
       with seeded edge noise, and K_DTC must settle within 0.4 %.
     - Not built yet.
   * - DR42
     - The record after the step was sized from the model's peaks, but the
       transistor run's peak has come 9 cycles before and 4 after the
       model's, so a late transistor peak would fail the measure with the
       overshoot in agreement.
     - medium
     - The transistor run ends on its own TDC readings, 8 cycles after its
       error has come back by 1 LSB from its extreme after the step, and 56
       cycles after the step at most.
     - The loop bench's transistor peak cycle and recorded length at every
       corner (``tran_peak_cycle``, ``tran_back_cycle``,
       ``tran_recorded_cycles``), and ``tests/test_loop.py`` for the record's
       end. In the signoff run of commit 4284432 the runs came back by 1 LSB
       at cycles 34 to 39 and recorded 42 to 47 cycles after the step, with
       their peaks at cycles 26 to 33 against the model's 28 to 33.
   * - DR43
     - A temperature drift across the operating range while locked ran the
       cap code to 0 or 31 and set STATUS.lol in most edge-by-edge model
       runs.
     - medium
     - The datasheet bounds tracking to the calibrated leg's cap bank.
     - No test.
