Design review
=============

The plan was reviewed before design started, by reviewers who saw only the
specification and the plan and worked concrete cases through it. A second
reading of the plan added R2-1 and R2-2, which were found on paper and have
not been simulated yet. The table keeps each failing case, how the design
answers it, and the test or run that covers it. "Pending" means the part
that carries the fix is not built yet, and the case stands in
``signoff/pending`` until it is.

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
     - Pending: band search and its model bench. ``cnt`` is built into
       swallow now.
   * - DR2
     - After the search the DIV phase is arbitrary; with a short DIV pulse
       half the start phases slipped cycles, and lock took far longer than
       budgeted.
     - high
     - ALIGN restarts presc23 and swallow through ``sync`` on REFB; DIV near
       50 % duty so saturated TDC codes carry the right sign; a gear raises
       the gains in ACQUIRE.
     - ``sync`` and the DIV duty are in the divider bench; the loop bench's
       settling run starts through ALIGN from preset codes. Lock-time rows
       over start phases are pending with the model.
   * - DR3
     - Open-loop gain trim from an arbitrary phase sees a saturated TDC, reads
       g as 0 and runs the gain to its clamp.
     - high
     - Trim in closed loop after ACQUIRE, averaged over 64 cycles each way,
       rejected with too few unsaturated samples.
     - Pending: gain trim and its model cases.
   * - DR4
     - With every register on CKR nothing clocks while the DCO is stopped, so
       the PLL can't start and a dead DCO raises no flag.
     - high
     - Control on REFB, datapath on CKR, request and acknowledge across,
       watchdog to CALFAIL.
     - The datapath and sequencer are split this way now. Watchdog and its
       cocotb cases are pending.
   * - DR5
     - ``S = N - 14`` on three bits folds every 5-bit NDIV onto 14 to 21, so
       bad values lock at wrong frequencies with STATUS locked.
     - high
     - Register block accepts only 14 to 18 and flags anything else; a search
       pinned at an extreme code ends in CALFAIL.
     - Pending: register block, search and the out-of-band cocotb case.
   * - DR6
     - Loss of lock on 16 saturated cycles fires during every acquisition.
     - high
     - Loss of lock is armed only in LOCKED.
     - Built into ``lock_detect``. The cocotb case is pending.
   * - DR7
     - The whole transistor loop from a phase error costs hours a corner, and
       a cap bank of repeated unit cells doubles the deck.
     - high
     - Two runs: a settling run with behavioural DCO and dividers fitted at
       the corner, and a transistor run started in lock. Cap bits are one
       fin-weighted cell per stage.
     - The settling run is in the signed-off loop bench at every corner; the
       transistor run (1,320 transistors) is ``make loop`` and runs outside CI
       for now, because at the 2 ps step that avoids timestep aborts it takes
       about an hour of CPU. CI's log shows each bench's CPU time and the
       transistor deck's device count. The full transistor lock at tt is
       ``make lock-transistor``, which has not been run yet.
   * - DR8
     - Scaling the gain by N alone after a channel change that crosses a leg
       misses the bandwidth.
     - high
     - Relock scales by the N ratio and the measured leg ratio.
     - Pending: relock and the model's bandwidth rows.
   * - DR9
     - A 5 LSB phase step read from TDC codes is decided by quantisation, and
       the fallback compared the model with itself.
     - medium
     - The step is taken on the transistor run and measured from DIV and
       REFB edge times.
     - ``step_response`` has a unit test on synthetic responses (12 %
       overshoot with 8-cycle settling, and twice the gain). The transistor
       run takes the +5 LSB step and reads it from edge times; the -5 LSB
       step and the model comparison are pending.
   * - DR10
     - The DCO quantisation line of the jitter budget was 0.3 ps where a
       2 MHz fine LSB gives about 1.1 ps.
     - medium
     - Budget carried at 1.1 ps; dither of the kept fraction is the lever.
     - Pending: the model's jitter terms and their unit test.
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
     - Pending: relock and its model cases.
   * - R2-1
     - After start-up at 0.665 V the supply rises to 0.735 V and the ring
       runs about 10 % faster. A channel change predicted from the start-up
       counts lands about 10 cap codes out, the 3-bit search ends at the edge
       of its window, the fine code saturates, and with loss of lock armed
       only in LOCKED the PLL waits forever, neither locked nor failed.
     - high
     - To be built with RELOCK: predict from the present locked code, whose
       frequency is known, and add a lock timeout that retries once with the
       full search and then enters CALFAIL with its own cause.
     - Pending (``relock-drift`` in ``signoff/pending``): a model case that
       starts up at 0.665 V, relocks at 0.735 V and must lock or flag.
   * - R2-2
     - After a preset start (no LEGSEL or SEARCH), a channel change has no
       search counts or leg ratio to predict from; a full search takes
       1.57 us, over the 1.5 us relock limit.
     - high
     - To be built with RELOCK and the register block: make the search
       counts and leg ratios readable after calibration and loadable with
       BAND, FINE and GAIN in preset mode.
     - Pending (``relock-after-preset`` in ``signoff/pending``): channel
       changes from a preset start in the relock bench.
