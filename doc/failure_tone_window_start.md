# Tone window started at RUN

## Case

The frontend bench runs the calibration and the two-tone window in one transient at a 25 ps step cap. The LO and the two tones started at a fixed 660 ns, after the latest time at which the sequencer can raise RUN, and the transient ran to 791 ns. DONE rises 280 ns (fast), 300 ns (slow_cold), 430 ns (tt) and 585 ns (slow) after CAL_EN, so at most corners 150 to 300 ns of the transient only waited for the LO. The bench took 21 to 22 minutes a corner in the CI run on commit dcfe669, above the architecture's 20 minutes.

## Cause

A transient of this circuit cannot be paused at RUN and resumed (see the failure note on the paused transient), and pulse sources that run from time zero behind a gate would set time points through the whole calibration. The LO start was therefore fixed after the latest RUN.

## Fix

The LO is now made by XSPICE digital gates that stay still until the testbench's RUN (run_a, the buffered RUN) crosses VDD/2, so they add no event and no time point to the calibration. The mixer sees the waveform of the former pulse sources: four 25 % phases at 1 GHz, 30 ps edges, 245 ps from the start of a rise to the start of the fall, each through 25 ohm.

| Element | Delays | Role |
|---|---|---|
| adc_bridge on run_a | 10 ps | RUN into the digital domain |
| d_and of RUN and the feedback | 100 ps | gate of the ring, gives phase 0 |
| d_inverter, feedback | 145 ps fall, 655 ps rise | phase 0 high for 245 ps and low for 755 ps |
| three d_buffer | 250 ps | phases 90, 180 and 270 |
| dac_bridge | 30 ps rise and fall, out_undef 0 | each phase into its 0 V current source and 25 ohm |
| d_buffer and dac_bridge into an open node | 30 ps | a time point at the end of every edge |

The last row is needed because ngspice stops at the start of each dac_bridge edge but not always at its end, although the bridge asks for a breakpoint there. Without it one LO period of the tt run below held 166 time points and hit none of the eight ramp ends, where the former pulse sources' corners gave 186 and hit all sixteen corners. With it the period holds 192 points and all sixteen corners are hit. B-sources gated by v(run_a) were not used, because they set no breakpoints at all, so the 30 ps edges would be sampled only at the simulator's own time points under the 25 ps cap. gainloss still uses the pulse sources.

The calibration tone is multiplied by 1 - v(run_a)/VDD and the two tones by v(run_a)/VDD, clipped to 0 and 1, so the tones start with RUN. The measurement window and the power windows start SETTLE (30 ns) after RUN.

The testbench's sequencer has a new output, window_end, which rises 27 cycles (135 ns) after RUN, and the bench stops the transient on it (`stop when v(window_end) > VDD/2`). The window needs 130 ns after RUN, so the record extends about 5 ns past it. A search that never raises DONE is ended by the sequencer's time-out, which raises RUN in the same way, so its window is measured too. The transient's stop time, 800 ns, only bounds a run whose window_end does not rise. window_end is the last bit of the sequencer's output vector, so a deck that lists the former sixteen outputs still reads every other output at its place (ngspice then warns of mismatched output counts, 16/17).

The bench fails when the LO is above VDD/10 before RUN, when CAL_EN is still high at the LO's first edge, when the record ends before the end of the window, and when the bank's code at the start of the window differs from the code at the end.

## Runs

Each run is `signoff sim signoff/frontend.toml frontend --corner CORNER --samples 0 -j 1` from the worktree root (the former bench from a copy of commit 07d21e5), on a machine shared with other simulations at a load of about 5 on 8 cores. "No ramp-end points" is the fix without the last row of the table above.

| Run | Bench time | Transient | hrr3_db | conv_gain_db | power_mw | cal_code | cal_time_ns |
|---|---|---|---|---|---|---|---|
| tt, CI run on dcfe669 | | | 28.89 | 24.66 | 14.69 | 27 | 430 |
| tt, former bench | 21.4 min | 20.8 min | 28.888 | 24.657 | 14.694 | 27 | 430 |
| tt, no ramp-end points | 17.5 min | 17.0 min | 28.976 | 24.654 | 14.702 | 27 | 430 |
| tt, this bench | 18.0 min | 17.5 min | 28.952 | 24.654 | 14.702 | 27 | 430 |
| fast, CI run on dcfe669 | | | 28.12 | 25.20 | | 32 | 280 |
| fast, former bench | 18.1 min | 17.6 min | 28.125 | 25.197 | 17.652 | 32 | 280 |
| fast, no ramp-end points | 13.2 min | 12.6 min | 28.115 | 25.195 | 17.659 | 32 | 280 |
| fast, this bench | 15.7 min | 15.2 min | 28.137 | 25.195 | 17.659 | 32 | 280 |

At tt the calibration part of the transient is the same in the former bench and in this one. RUN rose at 472.688 ns in both, after 25,738 and 25,744 time points. The transient now stops at 607.7 ns instead of 791 ns. In the former bench the LO part held 183 time points per ns and in this one 190. The LO's half-swing crossings in both records are 245.00 ps apart within a pulse and 1 ns apart between pulses, and the phases are 250 ps apart. HRR3 moved by +0.06 dB at tt and +0.01 dB at fast, and by +0.09 dB at tt without the ramp-end points. The time points in the window differ between the benches (the tones' phase against the LO differs too), and HRR3 at the 25 ps cap is known to move by several tenths of a dB with the time points alone (see the failure note on the step cap), so these changes are read as the simulator's and not the circuit's. The conversion gain moved by 0.003 dB or less and the power by 0.008 mW or less.

The ramp-end points cost 0.5 minutes of transient at tt and 2.6 minutes at fast in these runs, on a machine whose load varied. The bench time now follows the calibration time. The slow and slow_cold corners were not run. At slow, RUN comes about 632 ns into the transient, so the transient ends only about 23 ns earlier than before while the LO runs 4 ns longer, and its time is expected to stay near the former one (21 to 22 minutes in the CI run).
