import sys

import numpy as np

from dolmen import measure, spice
from dolmen.bench import (CAL_AMPLITUDE, CAL_TONE, F_LO, THIRD, TONE_AMPLITUDE, WANTED, WINDOW, Corner,
                          bond_wire, input_resistors, lo_drive, preamble, supplies, sweep, top)
from dolmen.cosim import logic_block

INDUCTANCE = 1.5e-9
START_OFFSET = 4
CLOCK = 5e-9
RESET_END = 7.5e-9
CAL_START = 10e-9
CAL_END = 460e-9
SETTLE = 30e-9
COLUMNS = ["vinp", "vinn", "voutip", "voutin", "ivdd", "d0", "d1", "d2", "d3", "d4", "d5", "done",
           "lo0", "ilo0", "lo90", "ilo90", "lo180", "ilo180", "lo270", "ilo270"]


def tia_response(corner):
    deck = preamble(corner, "* tia response at the two IFs") + supplies() + (
        "xbias vdd 0 iref vdd ib_lnta ib_i ib_q ib_det vcm vmid vrng bias\n"
        "xtia vdd 0 inp inn outp outn vcm ib_i tia\n"
        "iin inp inn dc 0 ac 1\n"
        "clp outp 0 1p\ncln outn 0 1p\n"
        ".control\nset num_threads=1\nac lin 3 20e6 30e6\n"
        "wrdata tia.txt mag(v(outp)-v(outn))\n.endc\n.end\n")
    spice.run(deck, corner.folder, "tia")
    frequency, magnitude = spice.read_table(corner.folder / "tia.txt", 1)
    if len(frequency) != 3:
        raise spice.SimulationError("tia: expected three points")
    return magnitude[0, 0], magnitude[2, 0]


def stimulus():
    # calibration tone alone until CAL_END, then the two tones; every switch lands on a zero crossing
    gate_cal = f"(time < {CAL_END:g})"
    gate_run = f"(time >= {CAL_END:g})"
    expression = (f"{CAL_AMPLITUDE / 2:g}*sin(2*pi*{CAL_TONE:g}*time)*{gate_cal}"
                  f" + {TONE_AMPLITUDE / 2:g}*sin(2*pi*{WANTED:g}*(time-{CAL_END:g}))*{gate_run}"
                  f" + {TONE_AMPLITUDE / 2:g}*sin(2*pi*{THIRD:g}*(time-{CAL_END:g}))*{gate_run}")
    return (f"bsp sp 0 v = {expression}\n"
            f"bsn sn 0 v = -({expression})\n" + input_resistors())


def logic(start_code):
    return logic_block(start_code, clock=CLOCK, reset_end=RESET_END, cal_start=CAL_START, cal_end=CAL_END)


def transient(corner, start_code):
    stop = CAL_END + SETTLE + WINDOW
    saved = ("v(inp) v(inn) v(outip) v(outin) i(vdd) "
             "v(xfe.d0) v(xfe.d1) v(xfe.d2) v(xfe.d3) v(xfe.d4) v(xfe.d5) v(done_a) "
             "v(lo0_src) i(vlo0) v(lo90_src) i(vlo90) v(lo180_src) i(vlo180) v(lo270_src) i(vlo270)")
    deck = preamble(corner, "* whole front end: calibration, then two tones") + supplies() \
        + bond_wire(INDUCTANCE) + lo_drive(CAL_END) + stimulus() + logic(start_code) + top() \
        + f".tran 5p {stop:g}\n" \
        + f".control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\nsave {saved}\nrun\n" \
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
    start = CAL_END + SETTLE
    at_end = np.searchsorted(time, CAL_END) - 1
    if column["done"][at_end] < 0.8 * corner.vdd:
        print(f"calibration did not finish by {CAL_END * 1e9:g} ns (DONE low)", file=sys.stderr)
        return 1
    code = measure.code_from_bits([column[f"d{bit}"][-1] for bit in range(6)], corner.vdd)

    v_in = column["vinp"] - column["vinn"]
    v_out = column["voutip"] - column["voutin"]
    wanted_in = measure.tone(time, v_in, WANTED, start, WINDOW, points=32768)
    wanted_out = measure.tone(time, v_out, WANTED - F_LO, start, WINDOW)
    third_out = measure.tone(time, v_out, THIRD - 3 * F_LO, start, WINDOW)
    source = TONE_AMPLITUDE

    hrr3 = measure.hrr3_db(wanted_out, third_out, source, source, tia_wanted, tia_third)
    gain = measure.conversion_gain_db(wanted_out, wanted_in)
    power = measure.average_power_mw(time, -column["ivdd"], corner.vdd, start, start + WINDOW)
    lo_power = sum(measure.average_power_mw(time, -column[f"i{phase}"] * column[phase], 1.0, start, start + WINDOW)
                   for phase in ("lo0", "lo90", "lo180", "lo270"))

    print(f"hrr3_db = {hrr3:.3f}")
    print(f"conv_gain_db = {gain:.3f}")
    print(f"power_mw = {power:.3f}")
    print(f"lo_power_mw = {lo_power:.3f}")
    print(f"cal_code = {code}")
    print(f"cal_miss_codes = {abs(code - optimum)}")
    print(f"swept_optimum = {optimum}")
    print(f"best_hrr3_code = {best_hrr3}")
    print(f"start_code = {start_code}")
    print(f"tia_if_ratio_db = {measure.db20(tia_wanted / tia_third):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
