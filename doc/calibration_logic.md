# Calibration logic

cal_search steps the notch bank to the code of least detected third-harmonic output. It runs from a 200 MHz clock while CAL_EN is high, drives the detector's controls, the bank's midpoint clamp and the latch strobe, and reads the latch result on CMP. The detector integrates each reading on one of two equal capacitors, C_A and C_B, and the capacitor that holds the best reading so far is left alone while the next trial is integrated on the other. The clock must run while CAL_EN is high.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 200 MHz calibration clock |
| rst_n | in | asynchronous reset, active low |
| cal_en | in | calibration enable, each rising edge starts a search |
| start_code[5:0] | in | START, the first code measured |
| cmp | in | latch result, 1 when V_A was below V_B at the strobe |
| code[5:0] | out | bank code |
| clamp | out | clamps the bank's switch midpoints to VSS while the code changes, and mutes the detector's squarer |
| det_rst | out | resets the selected capacitor |
| det_int | out | integrates the detector current on the selected capacitor |
| det_sel | out | selects C_A (0) or C_B (1) |
| det_preset | out | loads the capacitor that is not selected with VRNG |
| det_az | out | auto-zeroes squarer and replica |
| strobe | out | fires the latch on its rising edge |
| done | out | search finished, code is the best code |

| Parameter | Default | Function |
|---|---|---|
| WARMUP | 1 | cycles after the synchroniser before the auto-zero |
| AZ_CYCLES | 20 | cycles with det_az high, which the detector needs from EN to settle and sample |

## Reading a comparison

The selected capacitor always holds the reading being made and the other one the reading it is compared with. CMP is 1 when V_A is below V_B, so the selected reading is the lower one, and the trial is better, when cmp XOR det_sel is 1. The same test tells during ranging whether the selected capacitor is still below VRNG.

## Sequence

CAL_EN passes a two-stage synchroniser, and the search then waits WARMUP cycles before the auto-zero, during which the detector, which CAL_EN powers up, settles. START is applied to the bank and becomes the best code when the search begins, at the end of the warm-up. A CAL_EN pulse shorter than that leaves the previous best code in the bank.

| Phase | Cycles | Outputs high | Action |
|---|---|---|---|
| auto-zero | AZ_CYCLES | det_az, det_preset in all but the last cycle, clamp in the first one and a half | the detector stores its error current and C_B is loaded with VRNG; the squarer's gates are held at their bias while both are high, so the cell samples once more with the gates free |
| preset | 1 | det_preset, det_rst | C_B is loaded with VRNG again, C_A is reset, nothing integrates |
| ranging | N + 2, at most 9 | det_int, strobe in the first half of every cycle from the second | START is integrated on C_A without a break, and each strobe compares the count that has just ended with VRNG |
| evaluation | N + 2 or N + 3 | see below | one code is read and compared with the held reading |

The strobe at the start of ranging cycle c + 1 tests count c, as count c ends, and CMP is read at the end of that cycle. Ranging stops at the first count that passes VRNG or when count 8 has been tested, so it takes N + 2 cycles, or 9 at N = 8. The window N is the last count that stayed below VRNG, at least 1 and at most 8. Note that C_A integrates while the latch fires, so the latch's kick reaches it during ranging, which it never does in an evaluation.

| Cycle | Outputs high | Action |
|---|---|---|
| apply | clamp | the trial code is applied while the bank's midpoints are held at VSS |
| settle | clamp in the first half, det_rst in the second half | the clamps open and the trial's capacitor is reset |
| N cycles | det_int | integration on the trial's capacitor |
| compare | strobe, second half only, and clamp | the latch compares V_A and V_B, frozen since the integration stopped, while the next trial's code is applied (the same code again at 0 and 63) |

The compare cycle loads the code that the next trial takes if this one wins (one step further in the search's direction, START + 1 after START), so that trial needs no apply cycle of its own and an evaluation takes N + 2 cycles. Only START's evaluation, which follows the ranging, and the first step down after the step up lost have an apply cycle, and take N + 3. CMP is sampled at the clock edge that ends the compare cycle. When the trial wins, its capacitor becomes the held one and det_sel flips at that edge, so the next trial goes to the other capacitor and nothing is copied. When it loses, det_sel stays and the loaded code is dropped again. The first evaluation measures START on C_A and always holds it.

The search steps up from START while each code beats the held one. If the first step up loses, it steps down from START instead. From START = 63 it steps down first, and from 0 it steps up only. It stops at the first loss or at code 0 or 63, keeps the best code and raises DONE. A winning trial becomes the best code at the edge that ends its compare cycle.

## Timing exceptions

In a compare cycle STROBE is the AND of a control registered on the rising edge and its copy on the falling edge, so it is high only in the second half. The latch thus fires 2.5 ns after the integration stopped and has released when the next cycle begins. While ranging it is the XOR of a rising-edge register that toggles in every strobe cycle and its copy on the falling edge, which makes a pulse in the first half of each of the consecutive cycles.

CLAMP rises on every edge that loads a new code into the bank and falls at the middle of the following cycle, 7.5 ns later. A code loaded in the cycle after another (a dropped trial code followed by the first step down, or by the best code at DONE) keeps it high until 7.5 ns after the second load. The bank's finger gates take 3.4 ns at slow and 3.0 ns at fast to come within 5 % of their level after a carry, and the charge they inject onto the midpoints would otherwise drain through the bias resistors with a time constant near 0.2 us. A clamp that opened at the middle of the apply cycle let the gates inject after it had opened, and one that opened with DET_INT left the first integration cycle reading a partly clamped bank. CLAMP falls 2.5 ns before DET_INT rises, which leaves the clamps' gate resistors time to turn them off. CLAMP is also raised when a search loads START (at the start of the auto-zero) and when it returns the best code at DONE, so the bank settles there too. It is the AND of a rising-edge register and the inverse of a falling-edge one, so it is free of glitches.

The trial's reset is gated to the second half of the settle cycle, so det_sel, which changes at the start of the settle cycle (or of the apply cycle), has had 2.5 ns to reach the detector. In the preset cycle det_sel does not change and det_rst is high for the whole cycle.

## Calibration time

A search from START = optimum + 4 makes seven evaluations (START, START + 1, then START - 1 down to optimum - 1), two of them with an apply cycle. When the detector's least reading lies one code below the optimum, the search takes that code too and makes eight. With the synchroniser, warm-up and auto-zero (23 cycles), the preset (1), the ranging and the evaluations, the directed testbench counts these cycles from the rise of CAL_EN to DONE.

| N | Evaluations | Cycles | Time at 200 MHz |
|---|---|---|---|
| 1 | 7 | 50 | 250 ns |
| 8 | 7 | 105 | 525 ns |
| 8 | 8 | 115 | 575 ns |

The counts are printed by the directed testbench (`python3 -m pytest -q tests/test_logic.py`, or Icarus on tests/logic/tb_cal_search.sv), which also checks them against the 600 ns of the project's calibration_time row. Before the next code was loaded in the compare cycle and the ranging ran without a break, the same searches took 280, 585 and about 640 ns, and the last one missed the row (see the failure note on the calibration time).

## Enable, clock and reset

CODE is the best code whenever CAL_EN is low or DONE is high, so a trial code never stays in the bank. Every search register is cleared asynchronously while CAL_EN is low, and DONE and all detector controls go low at once (det_sel to 0). The best code is kept. Because nothing waits for a clock edge, a clock that stops when CAL_EN falls and restarts only after CAL_EN rises again still starts a fresh search from START with a new auto-zero and preset.

While RST_N is low CODE follows START_CODE, and it keeps following it until the first search begins.

## Code register

While a search runs, CODE comes from one register (code_q) that is loaded on the clock edge that starts each apply cycle, so all six bits change on one edge. The earlier logic selected the trial or the best code with a multiplexer behind separate registers, and at the 31 to 32 carry the bits reached the bank with different delays, which showed as a sub-nanosecond glitch on CODE one cycle before the integration started. The multiplexer that returns the best code now switches only when a search starts or when CAL_EN falls. The six pin buffers of the top level still have their own delays and loads, so the bank can see a short mix of two codes at the start of the apply cycle. That skew falls inside the clamp pulse, and the integration starts two cycles later.

## Cosimulation

In ngspice the logic runs through d_cosim inside cal_cosim, which has one input and one output vector because vlnggen reorders the ports of the top module. `make cosim` builds build/cosim/cal_cosim.so. Each output enters the analog through a dac_bridge and the PDK's sg13g2_buf_2, and CMP returns through an adc_bridge.

| din bit | Signal | dout bit | Signal |
|---|---|---|---|
| | | 13 | clamp |
| 9 | cmp | 12 | done |
| 8 to 3 | start_code | 11 | strobe |
| 2 | cal_en | 10 | det_az |
| 1 | rst_n | 9 | det_preset |
| 0 | clk | 8 | det_sel |
| | | 7 | det_int |
| | | 6 | det_rst |
| | | 5 to 0 | code |

The whole-circuit testbench uses a second wrapper, benches/frontend_cosim.sv (build/cosim/frontend_cosim.so), which contains cal_search and its own sequencer. It raises CAL_EN CAL_START cycles after reset (parameter, 4) and drops it exactly DONE_DELAY cycles (parameter, 4) after DONE rises, and it raises RUN on that same edge. A search that has not raised DONE TIMEOUT cycles (parameter, 120, which is 600 ns) after CAL_EN rose is ended the same way. A third output, WINDOW_END, rises WINDOW_CYCLES cycles (parameter, 27) after RUN. The testbench starts the LO and the tones on RUN, so the tone window starts a fixed delay after DONE, and it stops the transient on WINDOW_END. Note that DONE falls with CAL_EN, so the testbench reads the end of the calibration from RUN. `logic_block` in dolmen/cosim.py writes its deck lines.

| din bit | Signal | dout bit | Signal |
|---|---|---|---|
| 8 | cmp | 15 | run |
| 7 to 2 | start_code | 14 | cal_en |
| 1 | rst_n | 13 to 0 | as bits 13 to 0 of cal_cosim |
| 0 | clk | | |

## Verification

tests/logic/tb_cal_search.sv is a directed testbench with a detector model of two capacitors. The selected one integrates while det_int is high and resets on det_rst, det_preset loads the other with VRNG, and the comparator reads V_A < V_B at the strobe. The testbench covers searches from either side of the optimum, every window length from 1 to 8, the calibration time at N = 1 and N = 8, START at 0 and 63 and optima at the ends of the bank, CAL_EN pulsed low in every cycle of a search, the clock stopped during an integration, the clock stopped as CAL_EN falls (after a search and in the middle of one), and reset. It checks the window against the ranging of START, that det_sel flips after every win and never while det_rst is high, that clamp is high for exactly 7.5 ns over every code change of a search (nine pulses in a search from START = optimum + 4), never with det_rst and never later than 2.5 ns before det_int rises, and it counts unknown outputs at every clock edge. tests/test_logic.py runs it in Icarus.

tests/test_cosim.py runs benches/cosim_check.sp, where cal_cosim drives a behavioural stand-in for the detector and latch, and checks that it ends at the optimum with DONE high. It also runs tests/cases/frontend_cosim_check.sp with the same stand-in around frontend_cosim, and checks the final code, that RUN rises 20 ns (four cycles) after DONE and that CAL_EN falls on the same edge. Both cases count nine CLAMP pulses through the pin buffers, and the second also checks that CLAMP was low 2 ns before every moment at which DINT is high.
