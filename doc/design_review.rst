Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. They worked concrete cases through
the plan by reading and arithmetic and ran no circuit simulation. The plan was then fixed, and no requirement was
eased. The table keeps each finding with the test or run that covers it. "Not yet run" marks a finding whose part
comes later.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - DR1
     - high
     - The even mux select changes to the next odd bit about 800 ps (ff) to 950 ps (tt) after the even sampling
       edge, before the even output is captured at 1000 ps, so bits are lost where the two speculative slicers
       disagree.
     - A D-latch on each mux select, transparent while the mux's own sampling clock is high.
     - The lane's PRBS rows at tt, ss and ff, and row select_hold_ff on the slicer_path bench.
   * - DR2
     - high
     - Codes read from a training at 1000 ppm are right only at the instant they are read, so a 0 ppm deck
       samples the crossings.
     - The lane takes its codes at 0 ppm, aligned to the deck's own launch time, clock phase and channel delay.
     - The lane bench prints its codes and sampling delay. Until the logic exists the codes come from the
       first-cut calculation in the lane bench. Row model_agreement not yet run.
   * - DR3
     - high
     - Calibration judged activity on the slicer under search, whose own noise toggles it near its trip point,
       so calibration restarted forever on many seeds.
     - Edge slicers are trimmed first, and one is parked 8 LSB from its trip point as the activity watch.
     - Logic bench case with a slicer within 1 mV of a code boundary. Not yet run (no logic yet).
   * - DR4
     - high
     - With the far end idle, edge residuals of opposite sign make every vote agree and the frequency register
       drifts away from the retained value.
     - Hold both CDR registers while the words fully alternate. See also review case 2 below.
     - Model wake bench and logic bench idle case. Not yet run.
   * - DR5
     - high
     - A gear shift hands the wide gear's limit cycle to the narrow gear, and wake settles in 3 to 9 us.
     - Load the 64-cycle mean frequency at the shift and step Kp down. Wake halves Kp every 8 cycles.
     - Model rows train and wake, logic bench gear-shift case. Not yet run.
   * - DR6
     - medium
     - Half-period retiming from the edge clocks never lands on theta, so edge samples slip a period.
     - The even edge latch is captured by theta, the odd edge latch by theta+180 and then theta.
     - Row edge_alignment (lane edge_errors) at tt, ss and ff.
   * - DR7
     - medium
     - A sending far end reaches about 70 mV at the CTLE output through the mute, and out-of-band gaps are
       shorter than calibration.
     - Calibration needs 5 us of far-end idle, watched by the parked slicer. A disturbed step is repeated.
     - Logic bench case with far-end bursts during calibration. Not yet run.
   * - DR8
     - medium
     - INL of both interpolators adds, and two interpolators that each meet 15 degrees can cost 50 mV of eye.
     - Interpolators are designed to 5 degrees of INL, and the budget carries INL, wander and skew.
     - pi rows at every corner, eye_ss, budget script (not yet written).
   * - DR9
     - low
     - The CPU time of the benches did not add up.
     - Interpolator tables come from one transient that steps the code. Faults aim at short benches.
     - CI prints its run time.
   * - DR10
     - low
     - Untrimmed res_high_po moves the termination +17% at ss and -15% at ff, not 10%.
     - The plan gives the true spread.
     - Lane rows at ss and ff, which carry the PRBS with the untrimmed termination.

Second review
-------------

A second reading of the plan and the specification gave five more cases. They were found by reading and
arithmetic. Each is kept here with its state.

.. list-table::
   :header-rows: 1
   :widths: 6 34 30 30

   * - Case
     - Failing case
     - Fix
     - State
   * - R1
     - Binary interpolator codes change several bits at once (31 to 32 changes all six). An unretimed decoder
       can then show code 0 for a moment, and the output gets a runt or an extra edge.
     - The code is registered inside the interpolator on its own output clock, so the mixer sees one clean
       code step.
     - Fixed. The code is converted to Gray code and registered on the interpolator's own output, so a
       one-code step changes one register bit. The pi_glitch bench steps the code by one and two codes
       through 15/16, 31/32, 47/48 and the wrap, with each step's bits spread over 200 ps, and counts 0 runts
       or extra edges at tt, ss and ff (``signoff sim signoff/rx.toml pi_glitch``). No row reads it, so the
       sign-off run does not run it. A copy of the cell without the register counted 7 at tt.
   * - R2
     - Trimmed edge slicers with small residuals of opposite sign and 1 mV of noise rarely give 16 unanimous
       words, so the idle hold never engages and the frequency register drifts by about 3000 ppm before data
       returns.
     - While words fully alternate, ignore the votes and keep the retained frequency, with no unanimity
       condition. Restart the Kp steps at the first word that does not alternate. The wake bench gets a case
       with late data.
     - Not built yet (logic). Listed in the pending list.
   * - R3
     - The 16 kohm divider charges the two 10 nF coupling capacitors with a 72 us time constant, so
       calibration and training start before the input common mode has settled.
     - The termination precharges its centre tap through a low resistance while mute is high.
     - Fixed in part. An 18 ohm switched divider precharges the coupling capacitors while mute is high. The
       termination_precharge bench starts from discharged capacitors and settles within 10 mV in 4.5 us at
       ss. The bench's own 50 ohm per side keeps even an ideal precharge above 1.77 us, so the sequencer must
       hold mute for 4.5 us before calibration. That rule waits for the logic and is in the pending list.
   * - R4
     - With the typical budget every h1 code from 0 to 80 mV is error-free in 2000 bits, so a search that
       keeps the first best score returns h1 = 0 with a third of the margin.
     - The search must reach errors on both sides of the clean range and take its middle, and the code found
       is checked against the model's h1 at each corner.
     - Not built yet (logic and model). Listed in the pending list.
   * - R5
     - A far end that stays idle after calibration lets the sequencer train on all-zero bits, which a
       self-synchronising checker counts as error-free.
     - Start acquisition only after activity is detected, and count an all-zero word as errors. The logic
       bench gets a long-idle case.
     - Not built yet (logic). Listed in the pending list.
