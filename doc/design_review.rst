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
     - Logic bench case boundary: the even edge slicer 0.5 mV from a code boundary with 1 mV rms noise
       finishes calibration in 3.6 us with no step repeated.
   * - DR4
     - high
     - With the far end idle, edge residuals of opposite sign make every vote agree and the frequency register
       drifts away from the retained value.
     - Replaced by DR19. Idle is told by amplitude, and the phase keeps adding the held frequency.
     - Logic bench case idle_wake (far end idle while tracking, data back 10 us after the wake command), the
       same with the lane's ff h1 and 6 mV rms of slicer noise (wake_noise), the far end returning at ten
       phases up to the crossing (wake_phases), and the model bench's wake with the far end returning 10 us
       after the command at 1 to 10 mV rms (design notes).
   * - DR5
     - high
     - A gear shift hands the wide gear's limit cycle to the narrow gear, and wake settles in 3 to 9 us.
     - Load the 64-cycle mean frequency at the shift and step Kp down. Wake halves Kp every 8 cycles.
     - Model rows train and wake, logic bench cases shift_plus and shift_minus with the assertion on the
       votes after each shift. No case catches a shift that keeps the wide gear's frequency (design notes).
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
     - Logic bench case bursts: two 200 ns bursts repeat two steps, and calibration ends in 4.0 us.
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
     - Fixed, then changed by DR14. The logic sends Gray code, one code at each word clock edge, and the cell
       registers it as it is. pi_glitch reads 0 runts at tt, ss and ff (``signoff sim signoff/rx.toml
       pi_glitch``).
   * - R2
     - Trimmed edge slicers with small residuals of opposite sign and 1 mV of noise rarely give 16 unanimous
       words, so the idle hold never engages and the frequency register drifts by about 3000 ppm before data
       returns.
     - While words fully alternate, ignore the votes and keep the retained frequency, with no unanimity
       condition. Restart the Kp steps at the first word that does not alternate. The wake bench gets a case
       with late data.
     - Replaced by DR19, because the alternation rule froze the loop on D10.2 data. Idle is told by amplitude
       through the +h1 slicers. Logic bench cases idle_wake, d10_track and d10_cold.
   * - R3
     - The 16 kohm divider charges the two 10 nF coupling capacitors with a 72 us time constant, so
       calibration and training start before the input common mode has settled.
     - The termination precharges its centre tap through a low resistance while mute is high.
     - Fixed. A 6.5 ohm switched divider drives the centre tap while mute is high, and termination_precharge
       settles from discharged capacitors in 5.35 us at ss. The sequencer holds mute for 6 us (register
       precharge_us), and the logic bench's cold cases show mute held 6.2 us before calibration.
   * - R4
     - With the typical budget every h1 code from 0 to 80 mV is error-free in 2000 bits, so a search that
       keeps the first best score returns h1 = 0 with a third of the margin.
     - The search must reach errors on both sides of the clean range and take its middle, and the code found
       is checked against the model's h1 at each corner.
     - Fixed in the logic. The h1 search steps outward from code 0 to the first code with errors on each side
       and takes the middle. On the typical model set it finds -10 to 24 and takes 7 (model h1 46.6 mV, 7.8
       codes). The model bench prints the range beside the pulse run's h1 at each corner.
   * - R5
     - A far end that stays idle after calibration lets the sequencer train on all-zero bits, which a
       self-synchronising checker counts as error-free.
     - Start acquisition only after activity is detected, and count an all-zero word as errors. The logic
       bench gets a long-idle case.
     - Fixed. Logic bench case late_data: 50 us of idle after calibration, never trained, trained 44.6 us after
       data arrives.

Review of the first lane
------------------------

The first lane was reviewed by reading its netlists, benches and measurement code, by a CI run, by an AC probe
of the front end and by a short transient of the slicer path, all at tt. The changed plan was read once more
afterwards, and the lane was also run with an independently written channel of the same loss. The findings
and their state are below.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - DR11
     - high
     - The CTLE gave main 215 mV, h1 5 mV and h2 -10 mV at tt, so the DFE had nothing to cancel, swapped trim
       codes still gave 0 errors, and the eye used a fitted h1. The conditional eye's edges lay beyond the
       DAC's +-124 mV.
     - Degeneration 217 ohm with 7.3 pF, loads 151 ohm, trim reference 32 uA (about 8 mV a code). The lane's
       eye is the margin of the thresholds that the DACs apply, chosen by the decided previous bit.
     - The lane prints main_mv, h1_mv, eye_mv and eye_nodfe_mv at every corner. The test of the threshold eye
       with swapped thresholds sees the eye shrink from 240 to 0 mV.
   * - DR12
     - medium
     - The mute and precharge switches put 584 fF on each pad.
     - Precharge through the centre tap, a 40 um mute for calibration alone.
     - frontend_ac prints pad_cap_ff (80 to 85 fF) and return_loss_db (-27.1 dB at tt, -20.7 dB at ss).
       termination_precharge settles in 5.35 us at ss.
   * - DR13
     - high
     - The SR latch loaded the StrongARM outputs by its stored bit, a decision memory of -8.3 to +8.6 mV.
     - Two equal inverters on each StrongARM output inside the slicer.
     - slicer_memory prints 0.04, 0.04 and 0.12 mV at tt, ss and ff. The offset row.
   * - DR14
     - high
     - The Gray conversion ahead of the interpolator register could load code 0 on a 31 to 32 step.
     - Gray code from the logic, registered as it is.
     - pi_glitch, 0 runts at tt, ss and ff. Within 100 ps of the register's sampling instant, each direction
       of 15/16, 31/32, 47/48 and 63/0 steps at most 20.1 ps apart against the register edge of the code in
       force (edge_step_ps) and at most 22.0 ps apart against the nearest output edge
       (nearest_edge_step_ps), and the bench fails above 25 ps on either. A copy with the old conversion and
       bit 5 late counted 95 at tt on the 370.3 ns schedule (27 on the first bench).
   * - DR15
     - medium
     - The phase tables were measured with about half of the lane's clock load.
     - pi.sp loads each output with its real next stages.
     - pi rows. The data delay moved 12 ps at tt.
   * - DR16
     - medium
     - The edge check judged only samples between equal bits, so a misplaced edge clock passed.
     - Transition samples clear of 40 mV are judged by sign, and an edge clock more than a quarter UI from the
       middle of its two data instants counts every sample.
     - Row edge_alignment. Tests with the edge clock half a UI off either way fail.
   * - DR17
     - medium
     - Each lane deck held 4.6 GB and took over 20 CPU minutes.
     - ``.save`` of the read vectors. No change of tolerance or method left the figures in place.
     - The lane prints cpu_s_per_bit and peak_memory_mb. The memory fell to 3.56 GB, the CPU time did not.
   * - DR18
     - high
     - Inverters ahead of a NAND latch hold both inputs low through precharge and force both outputs high.
     - Two inverters a side, so the latch inputs rest high.
     - slicer_memory reads each decision after the precharge, slicer_path, and the lane rows.
   * - DR19
     - high
     - A hold on fully alternating words freezes the loop on D10.2, and a cold start on D10.2 never acquires.
     - Idle told by amplitude through the +h1 slicers, and the phase keeps adding the held frequency.
     - Logic bench cases d10_track and d10_cold. The logic fault brings back the old rule and is caught.
   * - DR20
     - medium
     - The CTLE's peaking range still held the tuning that removed h1.
     - Peaking chosen for the largest DFE-corrected eye with h1 left to the DFE, retuned with the refitted
       channel (217 ohm, 7.3 pF, 151 ohm loads).
     - The lane prints main_mv and h1_mv at every corner: h1 38.0, 46.6 and 29.0 mV at tt, ss and ff. At tt
       the eye without the DFE is 28.7% below the eye with it (187.9 against 263.4 mV).
   * - DR21
     - medium
     - A fixed 21-code h1 sweep cannot span the clean range, and a large LSB breaks the offset row.
     - Outward search to the first error on each side, LSB at most 10 mV.
     - The logic's h1 search on each corner's block runs, printed by the lane and model benches beside the
       pulse run's h1: errors first at -93.0 and 171.3 mV at tt, middle 31.3 mV (pulse h1 38.0), and at -93.2
       and 175.8 mV at ss, middle 30.6 mV (pulse h1 46.6), lane handover in the CI run of ef09119. The offset
       row holds at 10.51 mV at worst over the 30 samples of the same run.
   * - DR22
     - medium
     - A two-code Gray step can load a code outside the step.
     - One code at each word clock edge.
     - The model's code-step check on every run, and the logic's assertion.
   * - DR23
     - low
     - Calibration is 18 sequential steps, longer than the plan's 4 us.
     - Vote length chosen to end within the far end's idle.
     - Logic bench cold cases, calibration in 3.6 to 4.0 us.
   * - DR24
     - low
     - The common-mode time constant needs more than a 5 us precharge.
     - A 6 us precharge step.
     - termination_precharge at ss (5.35 us), the sequencer's 6 us.
   * - DR25
     - low
     - The channel's return loss is 10.4 to 15.6 dB from 0.1 to 1 GHz, so its own reflections add ISI.
     - Each shunt arm of the ladder is the dual of its series arm, so the ladder stays at 50 ohm with the delay
       taken out. Loss at 1 GHz 15.0 dB.
     - The channel bench prints return_loss_db, the worst from 0.1 to 2 GHz between matched ports: 31.3 dB at
       tt, and the pulse check 0.070%. pytest cases with resistive, inductive and capacitive ports check the
       measurement.

Review of the drawn pair, the logic and the run cost
----------------------------------------------------

The landed project was reviewed by reading its netlists, layout script, logic and benches, by a CI run of the
landed head on a clean clone, and by single blocks and the model run in private copies: the drawn pair and its
slicer path at ss on the extraction, the logic at offsets, seeds and patterns that no bench used, a synthesis
preview, the circuits outside the pair at ss and ff, and the cost of every bench from the CI run's own logs. A
held-out model run added DR41.

.. list-table::
   :header-rows: 1
   :widths: 6 10 34 25 25

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covering test or run
   * - DR26
     - critical
     - On the extracted pair at ss the odd select latch misses its window and the output changes a whole period
       late (select 1005.6 ps). Captured in time, select to out is still 374 to 427 ps extracted.
     - Select latch with its keeper driven from its own inverted output through a clocked inverter, a stronger
       pass gate, and the calibration override at the latch input.
     - slicer_path, which now prints select_setup_ps and fails a late capture. The redesigned latch gave
       285.0 ps of select and 468.1 ps of setup margin at ss on the schematic and 350.12 and 119.0 ps on a
       hand-drawn extraction (724bc6d), but it is not in the tree: its device count moved the offset
       samples' mismatch draws and one ff sample failed (design notes, Offset samples with the new select
       latch). Open as select-to-out and offset-draws in signoff/pending.
   * - DR27
     - high
     - The trim DAC's five steering nodes a side hang on the integration nodes for the whole evaluation. Without
       them the StrongARM decides 100 ps sooner at ss.
     - One summing node a side, joined to the integration node through a single switch beside the input pair.
     - Trip decks at tt, ss and ff on two single-switch forms, neither kept: charge sharing with steps of
       1.5 to 16.7 mV and 4.3 mV of memory, then a current DAC with a 1.8 mV step (design notes, Trim DAC
       behind one summing node, first cut, and Trim DAC as a current DAC). The steering-switch DAC stays, with
       its old drawing. Open as trim-dac-summing-node in signoff/pending.
   * - DR28
     - high
     - Without wiring the StrongARM decides 20 mV in 208 to 231 ps at ss, and a following 400 mV bit adds 70 ps
       on the extraction.
     - Wider tail, smaller first buffer stage, compact StrongARM nodes.
     - slicer_path on the schematic: tail 5.25 um, 1 um latch pfets and 2 um second buffer nfets took resolve
       at ss from 531.8 to 481.0 ps, but the offset row then failed at ss and ff (13.28 and 12.65 mV in the
       CI run of 856dbc4), so the sizes were returned (design notes, Slicer resized for resolve). The
       extraction's resolve stays pending as slicer_pair:spec:resolve_ss.
   * - DR29
     - high
     - The layout script has grown into a channel router and a device generator, whose channels load the select
       latch nets with 11 to 12 fF and the steering nodes with 21 to 23 um columns.
     - A short script for this block alone, placed by hand as one compact column a slicer.
     - A hand-placed script (803 lines, no router or generator) was DRC clean and LVS matched with 531.9 fF of
       wiring against 1006.4 and 774.38 ps at best at ss (design notes, Hand-placed layout), but it draws the
       new select latch and is not in the tree. layout-slicer-pair stays in signoff/pending.
   * - DR30
     - medium
     - slicer_path loads the pair's output with less than the next stage and its route, and a capture a
       period late prints as a 1 ns delay instead of failing.
     - The bench loads out with the next stage and the route's estimate, and fails a late capture.
     - slicer_path: a late capture now prints 1e6 ps and the select latch's setup margin is printed. The
       route's load stays in the mux's own estimate, which the extraction does not carry (slicer-path-route
       in signoff/pending).
   * - DR31
     - high
     - With the far end stopped for 20 us while tracking and no idle command, trained returns while the loop
       is unlocked, with 19 to 23 bit errors while trained.
     - After any hold in track, trained stays low until the filter is settled and locked again, with no
       time-out.
     - Logic bench case track_hold (far end back at the wake cases' ten phase offsets): 0 errors in 20130 bits
       while trained, against 10143 errors in 20124 bits on the landed logic.
   * - DR32
     - high
     - The 2:1 step loaded the pair 2.5 ns before the logic clock's edge, and the votes and loop arithmetic
       followed it through 44 cell levels (-11.3 ns of setup slack at tt in a synthesis preview).
     - The pair is registered on the logic clock before any logic, and the code target crosses into the word
       domain on the falling edge where the logic clock is low.
     - Logic bench check clock_crossings in every case (the landed logic put 6028 of 11694 code steps out of
       place in cold_plus, the present logic none). Train and wake on the model with the added latency:
       54.43 and 0.077 us on the tt block runs. The flow's slack rows are not run yet.
   * - DR33
     - medium
     - Calibration kept the largest code that still decides 1, so every residual lay between -1 LSB and 0.
     - One more vote at the code above the result, keeping the code whose share of ones is nearer one half.
     - Logic bench case calibration_trips: -2.0, 0.0, 2.5, -3.5, -0.5, 1.5 mV against -2.0, -6.0, -3.5, -3.5,
       -0.5, -4.5 mV on the landed logic. A 160-sample vote cannot always separate two codes near half an LSB,
       so the bench's trim check accepts the nearest code or a neighbour it cannot tell from it (design notes,
       Calibration that kept the code below the trip).
   * - DR34
     - medium
     - An h1 search that ended on the DAC's reach flagged nothing and trained on a wrong h1.
     - A side that ends on reach is flagged in status, and a fault when neither side saw errors.
     - Logic bench cases h1_reach (upper side flagged) and h1_unbounded (fault 9, both sides flagged).
   * - DR35
     - high
     - The 6-bit DAC cannot reach both edges of the +h1 eye at the crossed corners, and its step at -16 to -15
       is 22.96 mV at tt.
     - A reference that tracks the slicer's gain, or a seventh bit, with the upper bits built from matched
       unit devices.
     - One-DAC trip decks at nine corners with a reference from a replica of the input pair: the step's
       spread fell from 1.62 to 1.39 times against 1.17 needed, and it was not kept (design notes, DAC
       reference that follows the slicer's gain). Measured on one slicer, the landed DAC's step from 15 to 16
       is 16.6 to 18.7 mV at ff, and the model's table had mixed two slicers; three matched-unit DACs cut it to
       about 12 mV at ff and were not kept (design notes, The DAC table's largest step, measured on one slicer).
       trim-dac-reach-crossed and trim-dac-largest-step stay in signoff/pending.
   * - DR36
     - medium
     - slicer_memory runs away from the lane's common mode and source resistance, and at the lane's point a
       stir of the CTLE's largest output gives 7.8 mV of memory at tt.
     - The bench drives the slicers as the lane does, and the node that keeps the history is reset in the
       precharge phase.
     - slicer_memory now runs from the real bias block and a copy of the CTLE at each corner, with stirs to
       270 mV (design notes, Memory bench at the lane's operating point). It ran only on the single-switch DAC
       that was not kept, so slicer-memory-crossed and slicer-memory-full-scale stay in signoff/pending.
   * - DR37
     - medium
     - The pi benches load each interpolator output with 9.3 fF a trim DAC clock pin, while the pin draws 22.9
       to 24.7 fF of charge over an edge.
     - Real trim DACs with tied codes, or their measured charge, on every interpolator output.
     - pi and pi_glitch load every interpolator output with real slicer pairs and edge slicers; deser_check
       meters the deserialiser's stand-ins against its real pins (design notes, Interpolator loads from the
       real cells).
   * - DR38
     - medium
     - The precharge divider drew 62 mA at tt and 81 mA at ff through the whole of calibration.
     - The termination's precharge has its own port, driven by the sequencer for the precharge step alone.
     - Logic bench check precharge_step in every cold case. termination_precharge: 61.8 mA while precharging
       and 0.114 mA with mute alone at tt (0.146 mA at ff), settled in 4.43 us within the step.
   * - DR39
     - high
     - The sign-off run took about 100 minutes on 8 cores and over 3 hours on 2, and the lane and model benches
       copied each other's block runs through a shared store.
     - The store goes, and each deck's time step, solver and length are chosen for the figure it gives.
     - CI's printed wall time and CPU seconds, and the README's cost table per deck (CI run of 2fc0054). The
       store is gone, the model is built once, slicer_path steps at 2 ps at most, and the lane driver and the
       offset sample were cut (design notes, Sign-off run cost). The interpolator sweep and the trip decks kept
       their cost, so the run stays above 12000 CPU s and run-cost stands in signoff/pending.
   * - DR40
     - low
     - The benches' own .spiceinit hid signoff's, so ngspice printed a reference value at every time point.
     - ``set norefvalue`` beside ``set ngbehavior=hsa``.
     - Every .spiceinit that a bench script writes (block runs, offset bench, channel plot). The offset
       sample's log fell from 117 kB to 52 kB.
   * - DR41
     - critical
     - A cold start at 0 ppm never left the wait for activity at 2 of 10 far-end phases, because the forced +h1
       slicers sampled at one fixed instant near the crossings.
     - While waiting for activity the edge slicers are parked at the +h1 threshold too, so the far end is seen
       at two instants half a UI apart.
     - Logic bench cases cold_phases_zero, cold_phases_plus50 and cold_phases_minus50: all 30 starts trained in
       54.4 to 56.6 us, where the landed logic stayed waiting at -250 and -200 ps at 0 ppm. The model's
       handover at tt with the clock phase moved by +300 and +800 ps trained at both.
   * - DR42
     - high
     - A search walking clean to +31 marked +32, held as -32, and ended in fault 7.
     - Steps stop at +-31; a side is marked where it ends.
     - Logic bench cases h1_dac_end and h1_dac_end_trims.
   * - DR43
     - high
     - Trip runs clocked the slicers from ideal pulses; on the lane's clock code 31 reached 142 mV, below the
       +h1 eye.
     - Trip runs through the interpolators' output stages; last stage tripled.
     - Row h1_sides_on_errors at tt, ss and ff.
