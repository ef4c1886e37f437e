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
     - detlatch bench (row detector_copy, at most 1 mV), the directed logic test, and frontend at every corner (row calibration_transistors). Covered now. The copy still misses by 0.1 to 4.2 mV, and that row is open.
   * - DR2
     - The detector gain grows 3 to 6 times from slow to slow_cold or fast, so START and START + 1 clipped above 700 mV at slow_cold and the latch offset chose the code.
     - high
     - A ranging step presets C_HOLD to VRNG and picks a window of 1 to 4 cycles that keeps START between 350 and 700 mV.
     - detlatch bench at every corner (vint_start_mv, vint_opt_mv, rows detector_better and detector_worse) and frontend at every corner. Covered now with a stand-in source for the LNTA output in detlatch. V_INT at START stays below 350 mV at every corner, because the integrator's range at 1.08 V is narrower than the plan's, and detector_worse is open at slow and slow_cold.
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
