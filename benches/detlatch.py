import math
import re
import sys
from pathlib import Path

import numpy as np

from dolmen import measure, spice
from dolmen.bench import (CAL_AMPLITUDE, CAL_TONE, STEP_CAP, Corner, bond_wire, code_sources, input_resistors,
                          lo_held_low, nodesets, preamble, supplies, top)

INDUCTANCE = 1.5e-9
START_OFFSET = 4
CYCLE = 5e-9
SETTLE = 0.1e-9
EDGE = 30e-12
MAX_WINDOW = 8
AZ_CYCLES = 3
STEP = "10p"
MAX_STEP = f"{STEP_CAP * 1e12:g}p"
CONTROLS = ("clamp", "drst", "dint", "dsel", "dpreset", "daz", "dstrobe")
DETECTOR = "xfe.xdetector"


def static_deck(code, enabled=True):
    controls = f"vcal_en cal_en 0 {'{vdd}' if enabled else 0}\n" + "".join(f"v{pin} {pin} 0 0\n" for pin in CONTROLS)
    return supplies() + bond_wire(INDUCTANCE) + lo_held_low() + code_sources(code) + controls \
        + "vsp sp 0 dc 0 ac 0.5\nvsn sn 0 dc 0 ac 0.5 180\n" + input_resistors() + top() + "cl_cmp cmp 0 5f\n"


def sweep(corner, guess):
    """Third-harmonic output over all 64 codes, the preamplifier's gain at 3 GHz and the detector's supply current."""
    # the detector's own current is the difference with it powered down
    steps = ["op", "let supply_on = -vdd#branch", "echo \"supply_on = $&supply_on\"", "alter vcal_en dc = 0", "op",
             "let supply_off = -vdd#branch", "echo \"supply_off = $&supply_off\"",
             f"alter vcal_en dc = {corner.vdd:g}", "destroy all"]
    for code in range(64):
        steps += [f"alter vc{bit} dc = {corner.vdd if code >> bit & 1 else 0}" for bit in range(6)]
        steps += ["ac lin 1 3e9 3e9",
                  "wrdata sweep.txt mag(v(xfe.outp)-v(xfe.outn)) "
                  f"mag(v({DETECTOR}.ap)-v({DETECTOR}.an)) mag(v({DETECTOR}.gp)-v({DETECTOR}.gn))",
                  "destroy all"]
    deck = preamble(corner, "* sweep: LNTA, bond wire, bank and detector over the codes", guess) + static_deck(0) \
        + ".control\nset num_threads=1\nset appendwrite\n" + "\n".join(steps) + "\n.endc\n.end\n"
    (corner.folder / "sweep.txt").unlink(missing_ok=True)
    log = spice.run(deck, corner.folder, "sweep")
    _, table = spice.read_table(corner.folder / "sweep.txt", 3)
    if len(table) != 64:
        raise spice.SimulationError(f"sweep: {len(table)} of 64 codes")
    supply = {name: float(re.search(rf"^{name} = (\S+)", log, re.M)[1]) for name in ("supply_on", "supply_off")}
    return table[:, 0], table[:, 1] / table[:, 0], table[:, 2] / table[:, 0], supply


class Schedule:
    """Control levels cycle by cycle, as cal_search makes them, and the cycles where each evaluation is read."""

    def __init__(self, start_code, ranging=True):
        self.cycles = []
        self.evaluations = []
        self.counts = []
        for index in range(AZ_CYCLES):
            # the gate bias is released one cycle before the auto-zero cell
            self.add(code=start_code, daz=1, dpreset=int(index < AZ_CYCLES - 1))
        if ranging:
            self.add(code=start_code, drst=1, dpreset=1)
            self.reset_end = len(self.cycles)
            # START integrates without a break, and the strobe at the start of the cycle after a count tests it
            self.add(code=start_code, dint=1)
            for _ in range(MAX_WINDOW):
                self.add(code=start_code, dint=1, dstrobe=1, early=1)
                self.counts.append(len(self.cycles) - 1)
        self.ranging_end = len(self.cycles)

    def add(self, code, **levels):
        self.cycles.append(dict(code=code, **levels))

    def evaluate(self, name, code, capacitor, window, middle=False):
        select = int(capacitor == "b")
        # the bank is clamped from the code change to the middle of the settle cycle, the trial reset after that;
        # after an evaluation the code changes in its compare cycle, as cal_search applies the next trial there
        if self.cycles and self.cycles[-1].get("compare"):
            self.cycles[-1].update(code=code, clamp=1)
        else:
            self.add(code=code, dsel=select, clamp=1)
        self.add(code=code, clamp=1, drst=1, dsel=select, settle=1)
        start = len(self.cycles)
        for _ in range(window):
            self.add(code=code, dint=1, dsel=select)
        self.add(code=code, dstrobe=1, dsel=select, compare=1)
        self.evaluations.append(dict(name=name, code=code, capacitor=capacitor, start=start,
                                     middle=start + window // 2 if middle else None, strobe=len(self.cycles) - 1))

    def level(self, pin, index):
        cycle = self.cycles[min(index, len(self.cycles) - 1)]
        if pin.startswith("c") and pin[1:].isdigit():
            return cycle["code"] >> int(pin[1:]) & 1
        return cycle.get(pin, 0)

    def pwl(self, pin):
        # levels change just after the rising clock edge; STROBE is high only in the cycle's second half,
        # or in its first half while ranging
        points = [(0.0, self.level(pin, 0))]
        for index in range(len(self.cycles) + 1):
            edge = index * CYCLE + SETTLE
            settle = index < len(self.cycles) and self.cycles[index].get("settle")
            early = index < len(self.cycles) and self.cycles[index].get("early")
            if pin == "dstrobe" and early:
                changes = [(edge, 1), (index * CYCLE + CYCLE / 2 + SETTLE, 0)]
            elif pin == "dstrobe" or (pin == "drst" and settle):
                high = self.level(pin, index) if index < len(self.cycles) else 0
                changes = [(edge, 0), (index * CYCLE + CYCLE / 2 + SETTLE, high)]
            elif pin == "clamp" and settle:
                changes = [(edge, self.level(pin, index)), (index * CYCLE + CYCLE / 2 + SETTLE, 0)]
            else:
                changes = [(edge, self.level(pin, index) if index < len(self.cycles) else self.level(pin, index - 1))]
            for time, level in changes:
                if level != points[-1][1]:
                    points += [(time, points[-1][1]), (time + EDGE, level)]
        return " ".join(f"{time:.6g} {level * 1.0:g}" if not level else f"{time:.6g} {{vdd}}" for time, level in points)

    @property
    def stop(self):
        return len(self.cycles) * CYCLE


def pins():
    return list(CONTROLS) + [f"c{bit}" for bit in range(6)]


def transient_preamble(corner, title, guess):
    # gear damps the bond wire's resonance at this step and moves the notch by about two codes against .ac,
    # while trapezoidal integration follows .ac within a few percent
    return preamble(corner, title, guess).replace("method=gear", "method=trap")


def transient_deck(corner, guess, schedules, saved, name):
    """One transient: ranging with the schedule of window 1, then the evaluations of the window that ranging picks."""
    first = schedules[min(schedules)]
    sources = f"vcal_en cal_en 0 {{vdd}}\n" \
        + "".join(f"v{pin} {pin} 0 pwl({first.pwl(pin)})\n" for pin in pins())
    tone = f"vsp sp 0 sin(0 {CAL_AMPLITUDE / 2:g} {CAL_TONE:g})\nvsn sn 0 sin(0 {-CAL_AMPLITUDE / 2:g} {CAL_TONE:g})\n"
    body = supplies() + bond_wire(INDUCTANCE) + lo_held_low() + sources + tone + input_resistors() + top() \
        + "cl_cmp cmp 0 5f\n"
    stop = max(schedule.stop for schedule in schedules.values())
    lines = [f"save {saved}"]
    if len(schedules) == 1:
        lines += [f"tran {STEP} {stop:.6g} 0 {MAX_STEP}", "let window = %d" % next(iter(schedules)),
                  'echo "n_window = $&window"', "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {saved}"]
        return transient_preamble(corner, f"* {name}: detector and latch in place", guess) + body \
            + ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"
    lines += [f"stop when time = {first.ranging_end * CYCLE:.6g}", f"tran {STEP} {stop:.6g} 0 {MAX_STEP}"]
    # the window: the last ranging count that still reads below VRNG, at least one
    lines += ["let window = 1", "let below = 1", "let count = 1", f"let supply = {corner.vdd}",
              "let strobes = vector(%d)" % MAX_WINDOW]
    lines += [f"let strobes[{index}] = {(cycle + 1) * CYCLE:g} - 0.2n" for index, cycle in enumerate(first.counts)]
    lines += ["while count le %d" % MAX_WINDOW,
              "  let tcmp = strobes[count - 1]",
              "  meas tran cmp_count find v(cmp) at=$&tcmp",
              "  if below eq 1", "    if cmp_count gt supply / 2", "      let window = count",
              "    else", "      let below = 0", "    end", "  end",
              "  let count = count + 1", "end",
              'echo "n_window = $&window"']
    for window, schedule in schedules.items():
        lines.append(f"if window eq {window}")
        lines += [f"  alter @v{pin}[pwl] = [ {schedule.pwl(pin).replace('{vdd}', f'{corner.vdd:g}')} ]"
                  for pin in pins()]
        lines.append("end")
    lines += ["resume", "set wr_singlescale", "set wr_vecnames", f"wrdata {name}.txt {saved}"]
    return transient_preamble(corner, f"* {name}: detector and latch in place, calibration sequence", guess) + body \
        + ".control\nset num_threads=1\n" + "\n".join(lines) + "\n.endc\n.end\n"


def run_transient(corner, guess, schedules, name):
    saved = "v(xfe.va) v(xfe.vb) v(cmp)"
    deck = transient_deck(corner, guess, schedules, saved, name)
    log = spice.run(deck, corner.folder, name)
    found = re.search(r"^n_window = (\S+)", log, re.M)
    if not found:
        raise spice.SimulationError(f"{name}: ranging printed no window")
    window = int(float(found[1]))
    time, column = spice.read_columns(corner.folder / f"{name}.txt", ["va", "vb", "cmp"])
    if time[-1] < schedules[window].stop - CYCLE:
        raise spice.SimulationError(f"{name}: transient ended at {time[-1]:g} s")
    return window, time, column


def value(time, trace, at):
    if not time[0] <= at <= time[-1]:
        raise measure.MeasurementError(f"{at:g} s lies outside the record")
    return float(np.interp(at, time, trace))


class Readings:
    def __init__(self, schedule, time, column, vdd):
        self.schedule, self.time, self.column, self.vdd = schedule, time, column, vdd

    def level(self, capacitor, cycle):
        # just before the strobe rises, after the integration has stopped
        return value(self.time, self.column["v" + capacitor], cycle * CYCLE + CYCLE / 2)

    def reading(self, evaluation, cycle=None):
        reset = value(self.time, self.column["v" + evaluation["capacitor"]], evaluation["start"] * CYCLE - 0.2e-9)
        if cycle is None:
            return self.level(evaluation["capacitor"], evaluation["strobe"]) - reset
        return value(self.time, self.column["v" + evaluation["capacitor"]], cycle * CYCLE) - reset

    def cmp(self, evaluation):
        level = value(self.time, self.column["cmp"], (evaluation["strobe"] + 1) * CYCLE - 0.2e-9)
        if 0.2 * self.vdd < level < 0.8 * self.vdd:
            raise measure.MeasurementError(f"CMP undecided at {level:.3f} V after {evaluation['name']}")
        return int(level > self.vdd / 2)

    def difference(self, evaluation):
        strobe = evaluation["strobe"]
        return self.level("a", strobe) - self.level("b", strobe)


def schedules_for(start_code, optimum, sample):
    plans = {}
    for window in range(1, MAX_WINDOW + 1):
        schedule = Schedule(start_code)
        # held on one capacitor, trial on the other; the held code's capacitor is never touched
        schedule.evaluate("p2", optimum + 2, "b", window)
        schedule.evaluate("opt", optimum, "a", window)
        schedule.evaluate("p2_again", optimum + 2, "b", window)
        schedule.evaluate("same", optimum, "b", window)
        schedule.evaluate("m2", optimum - 2, "a", window)
        schedule.evaluate("opt_again", optimum, "b", window)
        if not sample:
            schedule.evaluate("p1", optimum + 1, "a", window)
            schedule.evaluate("m1", optimum - 1, "a", window)
            schedule.evaluate("twice", optimum, "a", 2 * window, middle=True)
        plans[window] = schedule
    return plans


DECISIONS = (
    # name, held evaluation, trial evaluation, the answer cal_search needs (CMP is 1 when V_A < V_B)
    ("opt_held_p2_trial", "opt", "p2_again", 1),
    ("p2_held_opt_trial", "p2", "opt", 1),
    ("opt_held_m2_trial", "same", "m2", 0),
    ("m2_held_opt_trial", "m2", "opt_again", 0),
)


def carry(corner, guess_for, code, window):
    """A trial reached over a carry against the same code read after the bank settled at it."""
    schedule = Schedule(code, ranging=False)
    schedule.evaluate("settled", code, "a", window)
    schedule.evaluate("below", code - 1, "b", window)
    schedule.evaluate("carried", code, "a", window)
    name = f"carry_{code}"
    _, time, column = run_transient(corner, guess_for(code), {window: schedule}, name)
    readings = Readings(schedule, time, column, corner.vdd)
    settled, carried = (readings.reading(next(e for e in schedule.evaluations if e["name"] == label))
                        for label in ("settled", "carried"))
    return 100 * (carried - settled) / settled


def detector_copy(corner):
    """The detector's netlist with its sampled nodes brought out, so .noise can hold them at their sampled levels."""
    text = Path(corner.netlist).read_text()
    found = re.search(r"^\.subckt detector (.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not found:
        raise spice.SimulationError("the netlist holds no detector")
    return f".subckt detector_held {found[1]} GP GN GR SK\n{found[2]}.ends\n"


def noise(corner, window, gate_gain, lnta_amplitude):
    """Current noise into C_A while integrating, and the differential noise at the squarer gates near 3 GHz."""
    deck = preamble(corner, "* detector noise while integrating on C_A") + detector_copy(corner) + supplies() + (
        "xbias vdd 0 iref vdd ib_lnta ib_i ib_q ib_det vcm vmid vrng bias\n"
        "vcal en 0 {vdd}\nvrst det_rst 0 0\nvint det_int 0 0\nvsel det_sel 0 0\n"
        "vpre det_preset 0 {vdd}\nvaz det_az 0 {vdd}\nvclamp det_clamp 0 0\n"
        "vsp inp vmid dc 0 ac 0.5\nvsn inn vmid dc 0 ac -0.5\n"
        "xdet vdd 0 inp inn en det_rst det_int det_sel det_preset det_az vrng va vb ib_det det_clamp gp gn gr sk "
        "detector_held\n"
        "xlatch vdd 0 va vb strobe cmp strongarm\nvstrobe strobe 0 0\ncl_cmp cmp 0 5f\n"
        "xw_va va 0 cparasitic c=10f\nxw_vb vb 0 cparasitic c=10f\n"
        # the sampled nodes are held through 1 Gohm, whose noise is counted with the rest
        "rgp gp hgp 1g\nrgn gn hgn 1g\nrgr gr hgr 1g\nrsk sk hsk 1g\n"
        "vgp hgp 0 0.5\nvgn hgn 0 0.5\nvgr hgr 0 0.5\nvsk hsk 0 0.5\n"
        "vprobe va vread 0\nvread vread 0 0.2\nhprobe nprobe 0 vprobe 1\n")
    held = ("gp", "gn", "gr", "sk")
    # ngspice alters a source only with a number, so each sampled level goes through a variable
    steps = ["op"] + [f"let level_{node} = v({node})" for node in held] \
        + [f"alter v{node} dc = $&level_{node}" for node in held] \
        + ["alter vpre dc = 0", "alter vaz dc = 0", f"alter vint dc = {corner.vdd:g}",
           "noise v(nprobe) vsp dec 40 1e5 2e9", "setplot noise1", "wrdata noise_read.txt onoise_spectrum",
           "noise v(gp,gn) vsp lin 21 2.9e9 3.1e9", "setplot noise3", "wrdata noise_gates.txt onoise_spectrum",
           "alter vread ac = 1", "ac lin 1 1e7 1e7", "let c_total = mag(i(vprobe)) / (2 * pi * 1e7)",
           'echo "c_total = $&c_total"']
    deck += ".control\nset num_threads=1\n" + "\n".join(steps) + "\n.endc\n.end\n"
    log = spice.run(deck, corner.folder, "noise")
    found = re.search(r"^c_total = (\S+)", log, re.M)
    if not found:
        raise spice.SimulationError("noise: no capacitance printed")
    capacitance = float(found[1])
    frequency, density = spice.read_table(corner.folder / "noise_read.txt", 1)
    _, gates = spice.read_table(corner.folder / "noise_gates.txt", 1)
    duration = window * CYCLE
    spacing = (window + 2) * CYCLE
    # per-reading share of a comparison between two readings one evaluation apart
    weight = (duration / capacitance * np.sinc(frequency * duration)) ** 2 * 2 * np.sin(np.pi * frequency * spacing) ** 2
    variance = float(np.trapezoid(density[:, 0] ** 2 * weight, frequency))
    gate_density = float(np.mean(gates[:, 0] ** 2))
    gate_amplitude = gate_gain * lnta_amplitude
    return variance, gate_density, gate_amplitude, capacitance


def main():
    corner = Corner()
    sample = "_mismatch" in Path(corner.header).read_text()

    guess = nodesets(corner, static_deck(0), "guess")
    third, preamp_gain, gate_gain, supply = sweep(corner, guess)
    optimum = measure.least(third)
    start_code = min(63, optimum + START_OFFSET)
    if not 2 <= optimum <= 61:
        raise measure.MeasurementError(f"optimum {optimum} leaves no two codes on each side")

    plans = schedules_for(start_code, optimum, sample)
    window, time, column = run_transient(corner, guess, plans, "calibration")
    schedule = plans[window]
    readings = Readings(schedule, time, column, corner.vdd)
    named = {evaluation["name"]: evaluation for evaluation in schedule.evaluations}

    # START integrated over the window during ranging, read as the strobe cycle that tests it begins
    reset = value(time, column["va"], schedule.reset_end * CYCLE - 0.2e-9)
    reading_start = value(time, column["va"], schedule.counts[window - 1] * CYCLE) - reset
    reading = {name: readings.reading(evaluation) for name, evaluation in named.items()}

    errors = 0
    differences = {}
    for name, held, trial, wanted in DECISIONS:
        evaluation = named[trial]
        differences[name] = readings.difference(evaluation)
        errors += readings.cmp(evaluation) != wanted
    same_code = readings.difference(named["same"])

    print(f"swept_optimum = {optimum}")
    print(f"start_code = {start_code}")
    print(f"n_window = {window}")
    print(f"preamp_gain = {preamp_gain[optimum]:.3f}")
    print(f"reading_start_mv = {1e3 * reading_start:.2f}")
    print(f"reading_opt_mv = {1e3 * reading['opt']:.2f}")
    print(f"reading_p2_mv = {1e3 * reading['p2']:.2f}")
    print(f"reading_m2_mv = {1e3 * reading['m2']:.2f}")
    print(f"decision_errors = {errors}")
    for name, difference in differences.items():
        print(f"dv_{name}_mv = {1e3 * difference:.3f}")
    print(f"dv_same_code_mv = {1e3 * same_code:.3f}")
    print(f"det_ma = {1e3 * (supply['supply_on'] - supply['supply_off']):.3f}")
    if sample:
        return 0

    print(f"reading_p1_mv = {1e3 * reading['p1']:.2f}")
    print(f"reading_m1_mv = {1e3 * reading['m1']:.2f}")
    twice = named["twice"]
    half = readings.reading(twice, twice["middle"])
    print(f"linearity_pct = {100 * (reading['twice'] / (2 * half) - 1):.3f}")

    # the part of a reading that grows with detected power, from START and the optimum against the sweep
    power = (CAL_AMPLITUDE * third) ** 2
    slope = (reading_start - reading["opt"]) / (power[start_code] - power[optimum])
    signal_opt = slope * power[optimum]
    variance, gate_density, gate_amplitude, capacitance = noise(
        corner, window, gate_gain[optimum], CAL_AMPLITUDE * third[optimum])
    # preamplifier noise near 3 GHz beats with the tone in the squarer
    mixed = signal_opt * 2 * math.sqrt(gate_density / (window * CYCLE)) / gate_amplitude
    estimate = math.sqrt(variance + mixed ** 2)
    print(f"signal_opt_mv = {1e3 * signal_opt:.2f}")
    print(f"noise_squarer_mv = {1e3 * math.sqrt(variance):.3f}")
    print(f"noise_mixed_mv = {1e3 * mixed:.3f}")
    print(f"noise_estimate_mv = {1e3 * estimate:.3f}")
    print(f"comparison_noise_pct = {math.sqrt(2) * estimate / reading['opt'] * 100:.3f}")
    print(f"integrator_pf = {1e12 * capacitance:.3f}")

    def guess_for(code):
        return nodesets(corner, static_deck(code), f"guess_{code}")

    power_start = power[start_code]
    carries = []
    for code in (32, 16):
        carry_window = max(1, min(window, int(window * power_start / power[code])))
        carries.append(carry(corner, guess_for, code, carry_window))
        print(f"carry_{code}_pct = {carries[-1]:.3f}")
    print(f"carry_error_pct = {max(abs(value) for value in carries):.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"detlatch: {error}", file=sys.stderr)
        sys.exit(1)
