# Calibration logic

cal_search steps the notch bank to the code of least detected third-harmonic output. It runs from a 200 MHz clock while CAL_EN is high, drives the detector's controls and the latch strobe, and reads the latch result on CMP. The clock must run while CAL_EN is high.

## Ports

| Port | Direction | Function |
|---|---|---|
| clk | in | 200 MHz calibration clock |
| rst_n | in | asynchronous reset, active low |
| cal_en | in | calibration enable, each rising edge starts a search |
| start_code[5:0] | in | START, the first code measured |
| cmp | in | latch result, 1 when V_INT was below V_HOLD at the strobe |
| code[5:0] | out | bank code |
| det_rst | out | clears C_INT |
| det_int | out | integrates the detector current on C_INT |
| det_hold | out | copies V_INT onto C_HOLD |
| det_preset | out | loads C_HOLD with VRNG |
| strobe | out | fires the latch on its rising edge |
| done | out | search finished, code is the best code |

## Sequence

The enable passes a two-stage synchroniser, and the search then waits 16 cycles (80 ns) for the detector, which CAL_EN powers up, to settle. START becomes the best code when the search begins, so a CAL_EN pulse shorter than that leaves the previous best code in the bank. C_HOLD is preset to VRNG while C_INT is cleared, then START is integrated one cycle at a time with a strobe after each. The window N is the last count for which the latch still found V_INT below VRNG, at least 1 and at most 4.

Every evaluation then takes N + 3 cycles.

| Cycle | Outputs high | Action |
|---|---|---|
| 1 | det_rst | the trial code is applied and C_INT is cleared |
| 2 to N + 1 | det_int | integration |
| N + 2 | strobe (second half) | the latch compares the frozen V_INT with V_HOLD |
| N + 3 | det_hold, when the trial won | V_INT is copied onto C_HOLD |

STROBE is high only in the second half of its cycle, so the buffered V_INT has 2.5 ns to settle after the integration stops and the latch has released before the copy. CMP is sampled at the clock edge that ends the strobe cycle. The first evaluation, of START, is always held.

The search then steps up from START while each code beats the held one. If the first step up loses, it steps down from START instead. From START = 63 it steps down first, and from 0 it steps up only. It stops at the first loss or at code 0 or 63, keeps the best code and raises DONE. A winning trial becomes the best code at the edge that ends its strobe cycle.

## Enable, clock and reset

CODE is the best code whenever CAL_EN is low or DONE is high, so a trial code never stays in the bank. Every search register is cleared asynchronously while CAL_EN is low, and DONE and all detector controls go low at once. The best code is kept. Because nothing waits for a clock edge, a clock that stops when CAL_EN falls and restarts only after CAL_EN rises again still starts a fresh search from START with a new preset of C_HOLD.

While RST_N is low CODE follows START_CODE, and it keeps following it until the first search begins.

## Cosimulation

In ngspice the logic runs through d_cosim inside cal_cosim, which has one input and one output vector because vlnggen reorders the ports of the top module. The bit order is listed in the wrapper. `make cosim` builds build/cosim/cal_cosim.so. Each output enters the analog through a dac_bridge and the PDK's sg13g2_buf_2, and CMP returns through an adc_bridge (see the deck benches/cosim_check.sp).

## Verification

tests/logic/tb_cal_search.sv is a directed testbench with a detector model that integrates once per clock cycle while det_int is high. It covers searches from either side of the optimum, every window length, START at 0 and 63, CAL_EN pulsed low in every cycle of a search, the clock stopped during an integration, the clock stopped as CAL_EN falls (after a search and in the middle of one), and reset, and it counts unknown outputs at every clock edge. tests/test_logic.py runs it in Icarus, and tests/test_cosim.py runs the cosimulation deck and checks its final code.
