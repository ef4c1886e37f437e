import sys

import numpy as np

from dolmen import measure, spice
from dolmen.bench import (CAL_AMPLITUDE, CAL_TONE, F_LO, STEP_CAP, THIRD, TONE_AMPLITUDE, WANTED, WINDOW, Corner,
                          bench_buffers, bond_wire, input_resistors, lo_gated, preamble, supplies, sweep, top)
from dolmen.cosim import logic_block

INDUCTANCE = 1.5e-9
START_OFFSET = 4
CLOCK = 5e-9
RESET_END = 7.5e-9
# The sequencer raises RUN 20 ns after DONE, or 620 ns after CAL_EN when DONE has not risen, so
# by 660 ns at the latest, and stops the transient with window_end 135 ns after RUN.
LATEST_RUN = 660e-9
WINDOW_END = 135e-9
SETTLE = 30e-9
PHASES = ("lo0", "lo90", "lo180", "lo270")
COLUMNS = ["vinp", "vinn", "voutip", "voutin", "ivdd", "iref", "d0", "d1", "d2", "d3", "d4", "d5", "done", "run",
           "cal_en"] + [name for phase in PHASES for name in (phase, f"i{phase}")]


def tia_response(corner):
    deck = preamble(corner, "* tia response at the two IFs") + supplies() + (
        "xbias vdd 0 iref vdd ib_lnta ib_i ib_q ib_det vcm vmid vrng bias\n"
        "xtia vdd 0 inp inn outp outn vcm ib_i tia\n"
        "iin inp inn dc 0 ac 1\n"
        "clp outp 0 1p\ncln outn 0 1p\n"
        f".control\nset num_threads=1\nac lin 3 {WANTED - F_LO:g} {THIRD - 3 * F_LO:g}\n"
        "wrdata tia.txt mag(v(outp)-v(outn))\n.endc\n.end\n")
    spice.run(deck, corner.folder, "tia")
    frequency, magnitude = spice.read_table(corner.folder / "tia.txt", 1)
    if len(frequency) != 3:
        raise spice.SimulationError("tia: expected three points")
    return magnitude[0, 0], magnitude[2, 0]


def stimulus():
    # the calibration tone until RUN, then the two tones
    running = "min(max(v(run_a)/v(vdd), 0), 1)"
    expression = (f"{CAL_AMPLITUDE / 2:g}*sin(2*pi*{CAL_TONE:g}*time)*(1-{running})"
                  f" + {TONE_AMPLITUDE / 2:g}*sin(2*pi*{WANTED:g}*time)*{running}"
                  f" + {TONE_AMPLITUDE / 2:g}*sin(2*pi*{THIRD:g}*time)*{running}")
    return (f"bsp sp 0 v = {expression}\n"
            f"bsn sn 0 v = -({expression})\n" + input_resistors())


def transient(corner, start_code):
    saved = ("v(inp) v(inn) v(outip) v(outin) i(vdd) i(vref) "
             "v(xfe.d0) v(xfe.d1) v(xfe.d2) v(xfe.d3) v(xfe.d4) v(xfe.d5) v(done_a) v(run_a) v(cal_en) "
             + " ".join(f"v({phase}_src) i(v{phase})" for phase in PHASES))
    # The stop needs window_end saved. It leaves the data up to the pause intact, although
    # ngspice prints "Too many iterations without convergence" there.
    deck = preamble(corner, "* whole front end: calibration, then two tones") + supplies() \
        + bond_wire(INDUCTANCE) + lo_gated("run_a") + stimulus() + top() + bench_buffers() \
        + logic_block(start_code, clock=CLOCK, reset_end=RESET_END) \
        + f".tran 5p {LATEST_RUN + WINDOW_END + CLOCK:g} 0 {STEP_CAP:g}\n" \
        + ".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" \
        + f"save {saved} v(window_end)\nstop when v(window_end) > {corner.vdd / 2:g}\nrun\n" \
        + f"wrdata run.txt {saved}\n.endc\n.end\n"
    spice.run(deck, corner.folder, "run")
    return spice.read_columns(corner.folder / "run.txt", COLUMNS)


def main():
    corner = Corner()
    fundamental, third = sweep(corner, INDUCTANCE)
    optimum = measure.least(third)
    best_hrr3 = measure.least(third / fundamental)
    start_code = min(63, optimum + START_OFFSET)
    tia_wanted, tia_third = tia_response(corner)

    time, column = transient(corner, start_code)
    half = corner.vdd / 2
    enabled = measure.first_rise(time, column["cal_en"], half)
    running = measure.first_rise(time, column["run"], half)
    lo_start = measure.first_rise(time, column["lo0"], half)
    if max(column[phase][time < running].max() for phase in PHASES) > 0.1 * corner.vdd:
        raise measure.MeasurementError("the LO ran before RUN")
    if column["cal_en"][time >= lo_start][0] > half:
        raise measure.MeasurementError("CAL_EN still high when the LO starts")

    # a search that never raises DONE is reported by cal_done and cal_time_ns, and the code
    # that it left is still measured
    done = column["done"][time < running].max() > half
    finished = measure.first_rise(time, column["done"], half) if done else running
    start = running + SETTLE
    if time[-1] < start + WINDOW:
        raise measure.MeasurementError(f"the transient stopped at {time[-1] * 1e9:.1f} ns, before the window's end")
    code = measure.code_from_bits([column[f"d{bit}"][-1] for bit in range(6)], corner.vdd)
    if measure.code_from_bits([column[f"d{bit}"][time >= start][0] for bit in range(6)], corner.vdd) != code:
        raise measure.MeasurementError("the bank's code changed during the window")

    v_in = column["vinp"] - column["vinn"]
    v_out = column["voutip"] - column["voutin"]
    wanted_in = measure.tone(time, v_in, WANTED, start, WINDOW, points=32768)
    wanted_out = measure.tone(time, v_out, WANTED - F_LO, start, WINDOW)
    third_out = measure.tone(time, v_out, THIRD - 3 * F_LO, start, WINDOW)
    source = TONE_AMPLITUDE

    hrr3 = measure.hrr3_db(wanted_out, third_out, source, source, tia_wanted, tia_third)
    gain = measure.conversion_gain_db(wanted_out, wanted_in)
    core_power = measure.average_power_mw(time, -column["ivdd"], corner.vdd, start, start + WINDOW)
    iref_power = measure.average_power_mw(time, -column["iref"], corner.vdd, start, start + WINDOW)
    lo_power = sum(measure.average_power_mw(time, -column[f"i{phase}"] * column[phase], 1.0, start, start + WINDOW)
                   for phase in PHASES)

    print(f"hrr3_db = {hrr3:.3f}")
    print(f"conv_gain_db = {gain:.3f}")
    print(f"power_mw = {core_power + iref_power:.3f}")
    print(f"iref_power_mw = {iref_power:.3f}")
    print(f"lo_power_mw = {lo_power:.3f}")
    print(f"cal_code = {code}")
    print(f"cal_miss_codes = {abs(code - optimum)}")
    print(f"cal_done = {int(done)}")
    print(f"cal_time_ns = {(finished - enabled) * 1e9:.1f}")
    print(f"swept_optimum = {optimum}")
    print(f"best_hrr3_code = {best_hrr3}")
    print(f"start_code = {start_code}")
    print(f"tia_if_ratio_db = {measure.db20(tia_wanted / tia_third):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
