Design review findings
======================

The plan was reviewed by hand calculation before any circuit existed, and a second reading of the plan and the specification added five cases later. The table keeps each finding with its failing case, its severity, the fix that the design carries, and the run that covers it. A finding is covered now only where that run exists and is part of the continuous-integration run; the others are covered later and stand in the open-items list.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The integrator kept charging through the strobe and the copy, so the held value was 1.3 to 1.7 times the compared one and every new code won. The search climbed towards code 63.
     - high
     - cal_search drives DET_INT and the detector integrates only while it is high. Strobe and copy read the frozen V_INT, and the copy goes through a buffer.
     - detlatch bench (row detector_decisions: the optimum against two codes away, each order of held and trial) and frontend at every corner (rows calibration_transistors and calibration_time). Not covered yet: the detector that replaced the copy misses detector_decisions, which stands in the open-items list.
   * - DR2
     - The detector gain grows 3 to 6 times from slow to slow_cold or fast, so START and START + 1 clipped above 700 mV at slow_cold and the latch offset chose the code.
     - high
     - A ranging step presets C_HOLD to VRNG and picks a window of 1 to 4 cycles that keeps START between 350 and 700 mV.
     - detlatch bench (n_window, reading_start_mv, row detector_reading) and frontend at every corner. Ranging now picks a window of 1 to 8 cycles against VRNG at 13/30 of VDD, with two integrating capacitors. Covered at slow and tt by single detlatch runs, not yet by a whole run at every corner.
   * - DR3
     - The bond wire sits on one side of the branch, so the bank's switch midpoints swing. Gates held at AC ground by inverters cost 4 dB of notch depth and made a common-mode output above the differential residue.
     - high
     - Switch gates fed through rppd, the bank characterised in place behind the bond wire, and a detector that squares the differential voltage.
     - notch bench over all 64 codes (notch_rejection_db, notch_cm_db, row notch_hrr3_estimate), and frontend's own swept optimum from the same network. Covered now. The notch depth is 21.2 to 22.2 dB against the plan's 23 dB, because the bank measures about 1.9 ohm in place against 1.1 ohm alone. The common mode at 3 f_LO is about as large as the differential residue, so the detector's replica follows the input common mode.
   * - DR4
     - With G_m of 20 mS the noise figure came to 5.8 to 6.7 dB at tt and up to 8 dB at slow.
     - high
     - G_m of 26 mS, cascodes near 35 mS, branch R at most 3.5 ohm, degenerated PMOS loads, an OTA input pair of at least 15 mS, and a noise budget at slow.
     - lnta_noise bench with each device group's share (row lnta_noise, at most 4.39 dB for the LNTA's part of the budget). The model's nf_db at every corner is later.
   * - DR5
     - The typical conversion gain left out the TIA's own pole and met 20 dB by 0 to 0.4 dB.
     - medium
     - G_m of 26 mS and R_F of 2.2 kohm with C_F of 1.8 pF, with every loss in the gain budget.
     - frontend conv_gain_db at every corner. Covered now.
   * - DR6
     - 2/g_mc of 60 to 70 ohm gave more loss at the fundamental than the budget allowed.
     - medium
     - 2/g_mc of 55 to 60 ohm with the node capacitance, loss at most 2.2 dB at tt and 3.2 dB at slow on the schematic.
     - gainloss at every corner, and gmc_ms in the notch bench. Covered now on the schematic; the extracted core is later.
   * - DR7
     - At LO 1.5 GHz and cap_wcs the pad on BWN and a large code-0 capacitance pushed the bank out of range, and few bits on left the bank's R near 7.7 ohm.
     - medium
     - Code 0 at most 0.58 pF at typical, low bits' switches sized above binary.
     - capbank bench at every corner (rows bank_range_low, bank_range_high and bank_resistance_small). The model's hrr3_sweep_min_db is later.
   * - DR8
     - CAL_EN falling during a trial left the trial code in the bank, a rising CAL_EN resumed against a stale C_HOLD, and START = 63 ended at once or wrapped to 0.
     - medium
     - CODE is the best code whenever CAL_EN is low or DONE is high, every rising CAL_EN restarts from START, and from 63 the first step is down.
     - the directed logic test (CAL_EN pulsed low in each cycle of an evaluation, START at 0 and 63, the clock stopped). The self-checking bench and the reset test in Icarus are later.
   * - DR9
     - The first plan's benches and faults came to 35 to 48 minutes of wall time on 8 cores.
     - medium
     - A 200 MHz calibration clock, mismatch samples that rerun only the blocks whose matching matters, and faults aimed at short benches.
     - one timed whole continuous-integration run (about 25 minutes on 8 cores, with the frontend bench at 22 to 23 minutes a corner), times in the README. signoff's report gives no CPU time per bench, so the times are read from the run folders. The model and the faults are not in that run yet.

Smaller findings
----------------

.. list-table::
   :header-rows: 1
   :widths: 38 32 30

   * - Finding
     - Fix
     - Covered by
   * - One inverter in the bank's gate drive would turn a switch on at D[i] = 0 and mirror the code.
     - The switch is on when D[i] is 1.
     - capbank bench (C against code). Covered now.
   * - The mixer switch's worst Ron is at slow for a long device and at slow_cold for a short one.
     - The switch is sized at both corners.
     - mixer_ron bench at every corner (row mixer_on_resistance). Covered now.
   * - The swept optimum was undefined, and the detector minimum and the best-HRR3 code can differ where HRR3 is flat.
     - The calibration counts from the code of least detected output. The best-HRR3 code is printed beside it.
     - frontend (swept_optimum, best_hrr3_code). Covered now.

Findings of the second review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - LO 1 GHz, 1.2 nH, START 29 and an optimum of 33. One large switch per bit behind 20 kohm has a gate time constant above 10 ns, so on the step from 31 to 32 bit 5 is still off when integration starts one cycle later. Code 32 loses and the search ends two codes short.
     - high
     - Every bit's switch is split into 20 um fingers, each with its own 30 kohm gate resistor, so each gate settles in about 0.5 ns.
     - carry bench in both directions (rows bank_settling_up and bank_settling_down, at most 5 ns at every corner). Covered now.
   * - R2
     - A calibration whose code never leaves START (optimum + 4) still meets the HRR3 row by about 3 dB, and the calibration row reads only the model.
     - high
     - The project's row calibration_transistors holds frontend.cal_miss_codes to at most 1 at every corner, and the frontend bench fails when DONE is not high before the measurement window.
     - frontend at every corner. Covered now. The row is met at tt, slow_cold and fast and open at slow (five codes).
   * - R3
     - Gain loss and noise were budgeted at 1.5 nH. Tuned with 1.2 nH the branch reactance at f_LO is smaller and both figures grow.
     - medium
     - gainloss tunes and measures at 1.5 nH and at 1.2 nH and reports the worse as loss_db. At tt the loss is 2.34 dB at 1.5 nH and 3.21 dB at 1.2 nH, so the case held. The noise estimate at 1.2 nH belongs to the model.
     - gainloss at every corner. The noise part is later, with the model.
   * - R4
     - At the optimum each detector gate moves only 7.5 mV, and a replica of practical size mismatches by several times the rectified signal, so latch offset would decide the search near the optimum.
     - high
     - Open. The first-cut detector's signal path and offset handling are in doc/detector.md, with the mismatch samples run so far.
     - listed in the open-items list until a mismatch run of the calibration passes.
   * - R5
     - The clock may stop as CAL_EN falls. A synchronous edge detector then misses the next rising CAL_EN, and a search stopped midway resumes against a stale C_HOLD.
     - medium
     - Every search register is cleared asynchronously while CAL_EN is low, and the best code is kept.
     - the directed logic test, with the clock stopped as CAL_EN falls and restarted after it rises, after a search and in the middle of one. Covered now.

Findings of the review of the first circuit
-------------------------------------------

These findings came from a reading of the first circuit with short runs of its own netlists, and from a reading of the revised calibration, benches and layout.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR10
     - The integrating node was only its parasitics (about 31 fF at 85 kohm), so it settled within a cycle instead of integrating.
     - high
     - Two MIM integrating capacitors of about 0.5 pF, C_A and C_B, charged through PMOS steering cascodes.
     - detlatch (row detector_linearity, the reading after twice the window against twice the reading). Not covered yet: -8.9 % to -12.4 % over the corners against 2 % in the CI run on commit dcfe669, open.
   * - DR11
     - The squarer's own noise was about 12 mV rms per reading against an 11 mV signal at slow, which no transient shows.
     - high
     - A 150 mV calibration tone (caltone bench), a two-stage tailed preamplifier, and the detector's noise estimated from .noise over the window.
     - detlatch (row detector_noise, an estimate from .noise): 0.57, 1.05, 0.51 and 0.42 % of the optimum's reading at tt, slow, slow_cold and fast against 1.3 % in the CI run on commit dcfe669, with the replica's gates on the preamplifier's output common mode.
   * - DR12
     - The replica's mismatch error current (about 4.8 uA rms) was 37 times the signal and pinned the node at a rail.
     - high
     - Two capacitors compared directly, so the error integrates equally on both, and an auto-zero cell at the start of each search.
     - detlatch with 20 fixed-seed mismatch samples at slow (row detector_decisions_mismatch, run outside CI by make detlatch-mc, since each sample takes about ten minutes). Not covered yet: open.
   * - DR13
     - The copy onto C_HOLD left a pedestal of 1.1 to 5.2 mV against a 0.55 mV step.
     - high
     - No buffer and no copy. The held reading stays on its capacitor and the latch compares V_A with V_B.
     - frontend at every corner (rows calibration_transistors, calibration_done, calibration_time).
   * - DR14
     - The preamplifier's gain at 3 GHz was 0.68 at slow.
     - medium
     - A two-stage tailed preamplifier with the replica on a DC bias.
     - detlatch (row detector_preamp_gain, at least 2): 3.6 at slow and 5.6 at tt in single runs.
   * - DR15
     - The latch's 8 um / 0.5 um input pair gave about 2.8 mV rms of offset.
     - medium
     - A 64 um / 1 um input pair and 16 um / 0.5 um regenerative pairs.
     - latch bench with 20 fixed-seed mismatch samples at slow (row latch_offset, sigma). Not covered yet: 1.37 mV against 1 mV, open.
   * - DR16
     - The cascodes gave 22 mS at slow and gain_loss read 3.91 dB at slow against the 4 dB that the extracted core must meet.
     - medium
     - Cascodes of 576 um, 36 mS at slow (row cascode_gm), and schematic targets of 3.3 dB loss and 27 dB HRR3.
     - notch (row cascode_gm) and gainloss at every corner. The 27 dB target is missed at slow (26.5 dB in the notch bench), which stands in the open-items list.
   * - DR17
     - The LNTA's CMFB device left saturation at slow, and benches used stand-ins for the LNTA output and its loads.
     - medium
     - A level-shifted CMFB diode; the notch bench loaded by the real mixer and detector, detlatch driven by the whole top level with the controls through the kit's buffers.
     - notch (row lnta_saturation_margin) and caltone (row calibration_tone_headroom) at every corner.
   * - DR18
     - After the 31 to 32 carry, bit 5's switch lifts its midpoints about 0.1 V for about 0.2 us, so the trial's reading moves by more than a code.
     - high
     - NMOS clamps hold every bit's midpoints at VSS while CLAMP is high. cal_search raises CLAMP at every code change and drops it in the middle of a settle cycle, 2.5 ns before DET_INT rises, so each evaluation takes N + 3 cycles (see the failure note on the half-cycle clamp).
     - carry (rows bank_carry_resistance and bank_carry_capacitance, read over the first integration cycle) and detlatch (row detector_carry).
   * - DR19
     - A 16-cycle window made the calibration 885 ns long.
     - high
     - Windows of 1 to 8 cycles; 117 cycles (585 ns) from CAL_EN to DONE at N = 8 from START = optimum + 4, with the settle cycle of DR18 in every evaluation.
     - the directed logic test (both counts) and frontend at every corner (row calibration_time, at most 600 ns).
   * - DR20
     - The whole-circuit bench ran at 2.24 s per simulated nanosecond with its step capped at 5 ps.
     - high
     - Trapezoidal integration at a 25 ps cap, and the direct operating-point attempt skipped. The tone window starts at a fixed time after the latest end of the search, because pausing the transient at DONE and resuming it failed (see the failure note on the paused transient). The 64-code sweeps start every code from code 0's operating point (see the failure note on the bench times).
     - the timed whole continuous-integration run. The comparison against a 5 ps cap is in the failure note on the step cap.
   * - DR21
     - At 1.2 nH and at LO 0.9 GHz a code moves the reading by only 5 to 8 %, so a 2 mV error on 60 mV lands two codes away in 1 to 6 % of searches.
     - high
     - A comparison error of at most 1.3 % of the optimum's reading, with at least 150 mV at the optimum.
     - detlatch (rows detector_reading and detector_noise) and the model's calibration rows, which are not built yet. Not covered yet.
   * - DR22
     - Capacitance-only extraction hides the branch's resistance, about 2.4 dB of HRR3 per ohm.
     - medium
     - The core is drawn as one cell with the branch on TopMetal1 and TopMetal2; the drawing script prints the routes' resistance.
     - make layout (branch_route_ohm = 0.129 against 0.2). No row yet, because signoff judges a command bench only when it reads the netlist; listed as a tool row.

Findings of the review of the calibration timing
------------------------------------------------

The next trial's code applied in the compare cycle and the ranging without frozen strobe cycles (see the failure note on the calibration time) were read by a reviewer who had no part in them, with the specification, the architecture, the calibration logic and detector references, the RTL and its directed testbench, and Icarus benches of the reviewer's own.

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR23
     - The ranging strobe fired half a cycle into the cycle after a count while C_A still integrated, so it saw about c + 0.5 cycles. A START that reads 513 mV over three cycles at tt against VRNG at 520 mV got a window of 2, not 3. The testbench's detector integrated in whole-cycle steps and could not see it.
     - medium
     - The ranging strobe fires in the first half of the cycle, as the count ends, from a toggling rising-edge register and its falling-edge copy. The compare strobe keeps the second half.
     - the directed testbench checks that every strobe with DET_INT high falls in the first half cycle and every other one in the second (the first version fails it 388 times).
   * - DR24
     - The latch now fires onto C_A while it integrates during ranging, with a kick of 142 mV to 449 mV, and the compare cycle now loads a code and raises CLAMP as the integration stops. No detector run had seen either.
     - medium
     - None in the logic. The detector's bench follows the new schedule.
     - detlatch at every corner in the continuous-integration run (n_window, reading_start_mv and the decision rows).
   * - DR25
     - At codes 0 and 63 no further code was loaded, so that trial's compare cycle ran without the clamp while every other reading's did, and the held and trial readings differed in their tails. At LO 1.5 GHz the optimum lies near codes 1 to 3.
     - low
     - Every compare cycle loads a code, the same one again at 0 and 63.
     - the directed testbench checks the clamp at every compare strobe (the first version fails it at code 63).
   * - DR26
     - The calibration logic reference gave the ranging N + 1 cycles. It takes N + 2 when a count passes VRNG and 9 at N = 8.
     - low
     - The reference is corrected.
     - the directed testbench's calibration times.

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 8 30 8 30 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR27
     - The OTA's inputs floated with the LO held low, which gave the output CMFB loop 40 deg at fast.
     - low
     - 2 pF from each TIA input to a node 200 ohm from VSS.
     - loops, cmfb2_phase_margin in both LO states.
   * - DR28
     - The documents named the calibration tone without saying EMF and claimed latch decisions up to 0.55 V.
     - low
     - Both documents corrected.
     - none, a change to documents alone.
