import math
import os
import re
from pathlib import Path

from dolmen import spice

# The trapezoidal rule moves an LC resonance with the square of the step, and at 25 ps the
# notch of the transient sat about two codes below the .ac sweep's, so the cap is 12.5 ps.
STEP_CAP = 12.5e-12
ROOT = Path(__file__).resolve().parent.parent
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

F_LO = 1e9
WANTED = F_LO + 20e6
THIRD = 3 * F_LO + 30e6
CAL_TONE = 3 * F_LO
# the LNTA stays within 1 dB to 173 mV at tt and keeps saturation to about 180 mV at slow (caltone bench)
CAL_AMPLITUDE = 0.15
TONE_AMPLITUDE = 2e-3
WINDOW = 100e-9


class Corner:
    def __init__(self):
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
                   if not os.environ.get(name)]
        if missing:
            raise SystemExit("not run by signoff: " + ", ".join(missing) + " unset")
        self.folder = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.vdd = float(os.environ["SIGNOFF_VDD"])


def preamble(corner, title, nodesets=""):
    return "\n".join([
        title,
        f".include {corner.header}",
        f".include {corner.netlist}",
        f".include {STDCELLS}",
        f".include {ROOT}/design/tia.spice",
        f".include {ROOT}/design/frontend.spice",
        # Trapezoidal integration, because gear damps the bond wire's resonance (Q near 15 at
        # 3 GHz) at any step that is a sizeable part of its period and so moves the notch.
        # Every node gets 1 Tohm to ground, without which both methods stopped on a timestep
        # too small at fast. From the simulator's own first guess no operating point of the
        # whole circuit converges without gmin or source stepping, so the direct attempt is
        # skipped (noopiter). A deck given the nodesets of a solved operating point keeps the
        # direct attempt, which then converges in a few iterations.
        ".option method=trap reltol=1e-3 rshunt=1e12" + ("" if nodesets else " noopiter"),
        f".param vdd={corner.vdd}",
        nodesets,
    ])


def nodesets(corner, circuit, name):
    """Node voltages of the circuit's operating point, found by stepping, as .nodeset lines."""
    deck = preamble(corner, f"* {name}: operating point") + circuit \
        + f".control\nset num_threads=1\nop\nset filetype=ascii\nwrite {name}.raw\n.endc\n.end\n"
    spice.run(deck, corner.folder, name)
    # internal nodes of the compact models (named with #) cannot take a nodeset
    voltages = {node: value for node, value in spice.read_operating_point(corner.folder / f"{name}.raw").items()
                if "#" not in node}
    if len(voltages) < 100:
        raise spice.SimulationError(f"{name}: only {len(voltages)} node voltages")
    return "".join(f".nodeset v({node})={value:.12g}\n" for node, value in voltages.items())


def plain_deck(corner, path):
    """Run a plain deck of the project from its circuit's operating point as written, found once
    by stepping and given to the deck as .nodeset lines, and return the figures it printed."""
    title, body = Path(path).read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    circuit, control = body.split(".control\n", 1)

    # the preamble includes the TIA and the top level itself
    included = {ROOT / "design/tia.spice", ROOT / "design/frontend.spice"}
    circuit = "".join(line for line in circuit.splitlines(keepends=True)
                      if not (line.lower().startswith(".include") and Path(line.split()[1]) in included))

    name = Path(path).stem
    guess = nodesets(corner, circuit, f"{name}_op")
    log = spice.run(preamble(corner, title, guess) + circuit + ".control\n" + control, corner.folder, name)

    # signoff voids a plain deck on these lines too
    bad = re.findall(r"^.*(?:Timestep too small|no such command|is not a valid .* line, ignored|"
                     r"Undefined parameter|Unable to open input file|parameters for subcircuit).*$", log, re.M | re.I)
    if bad:
        raise spice.SimulationError(f"{name}: " + "; ".join(bad[:5]))
    figures = re.findall(r"^([a-z]\w*) ?= ?(\S+)$", log, re.M)
    if not figures:
        raise spice.SimulationError(f"{name}: no figures printed")
    return [f"{figure} = {value}" for figure, value in figures]


def bond_wire(inductance):
    # Q = 15 at 3 GHz, 30 fF across the wire, 100 fF pad on each end
    resistance = 2 * math.pi * 3e9 * inductance / 15
    return "\n".join([
        f"lbond bwp bw_mid {inductance:.4g}",
        f"rbond bw_mid bwn {resistance:.4g}",
        "cbond bwp bwn 30f",
        "cpad_bwp bwp 0 100f",
        "cpad_bwn bwn 0 100f",
        "",
    ])


def open_branch():
    # the wire lifted: pads stay, nothing between them
    return "\n".join(["cpad_bwp bwp 0 100f", "cpad_bwn bwn 0 100f", ""])


def supplies():
    return "\n".join([
        "vdd vdd 0 {vdd}",
        "vref vref 0 {vdd}",
        "iref vref iref 50u",
        "",
    ])


def lo_drive(start):
    # four 25 % phases through 25 ohm, 30 ps edges, crossing at half swing
    lines = []
    for index, name in enumerate(("lo0", "lo90", "lo180", "lo270")):
        delay = start + index * 0.25 / F_LO
        lines.append(f"v{name} {name}_src 0 pulse(0 {{vdd}} {delay:.6g} 30p 30p 215p {1 / F_LO:.6g})")
        lines.append(f"r{name} {name}_src {name} 25")
    return "\n".join(lines) + "\n"


def lo_gated(enable):
    """lo_drive's four phases, held low until the node enable crosses half the supply and started there.

    A ring gated by enable makes phase 0, high for 245 ps of every period as the pulse sources'
    30 ps rise and 215 ps top, and quarter-period delays make the other phases. Nothing in it
    switches before enable rises, so the LO sets no time points during the calibration.

    The simulator stops at the start of each dac_bridge edge but not always at its end,
    although the bridge asks for it, so a copy of each phase 30 ps late drives a bridge of its
    own into an open node. Its edges put a time point at every end of a ramp, as the pulse
    sources' corners do.
    """
    names = ("lo0", "lo90", "lo180", "lo270")
    period = 1 / F_LO
    high = 245e-12
    gate = 100e-12
    lines = [f"alo_enable [{enable}] [lo_enable] lo_sense",
             ".model lo_sense adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p",
             "alo_ring [lo_enable lo_back] lo0_d lo_and", "alo_back lo0_d lo_back lo_invert"]
    lines += [f"a{name} {previous}_d {name}_d lo_quarter" for previous, name in zip(names, names[1:])]
    lines += [
        f".model lo_and d_and rise_delay={gate:g} fall_delay={gate:g} input_load=1f",
        f".model lo_invert d_inverter rise_delay={period - high - gate:g} fall_delay={high - gate:g} input_load=1f",
        f".model lo_quarter d_buffer rise_delay={period / 4:g} fall_delay={period / 4:g} input_load=1f",
        "alo_out [" + " ".join(f"{name}_d" for name in names) + "] [" + " ".join(f"{name}_src" for name in names)
        + "] lo_bridge",
        ".model lo_bridge dac_bridge out_low=0 out_high={vdd} out_undef=0 t_rise=30p t_fall=30p input_load=1f",
    ]
    lines += [f"a{name}_corner {name}_d {name}_late lo_ramp" for name in names]
    lines += [
        ".model lo_ramp d_buffer rise_delay=30p fall_delay=30p input_load=1f",
        "alo_corner [" + " ".join(f"{name}_late" for name in names) + "] ["
        + " ".join(f"{name}_corner" for name in names) + "] lo_bridge",
    ]
    # a 0 V source carries each phase's current as i(v<phase>), with the sign of lo_drive's sources
    for name in names:
        lines.append(f"v{name} {name}_r {name}_src 0")
        lines.append(f"r{name} {name}_r {name} 25")
    return "\n".join(lines) + "\n"


def lo_held_low():
    lines = []
    for name in ("lo0", "lo90", "lo180", "lo270"):
        lines.append(f"v{name} {name}_src 0 0")
        lines.append(f"r{name} {name}_src {name} 25")
    return "\n".join(lines) + "\n"


def top(codes="c0 c1 c2 c3 c4 c5", control="clamp drst dint dsel dpreset daz dstrobe", cmp="cmp"):
    return (f"xfe vdd 0 inp inn bwp bwn lo0 lo90 lo180 lo270 iref outip outin outqp outqn cal_en "
            f"{codes} {control} {cmp} dolmen_trap\n"
            "cl_ip outip 0 1p\ncl_in outin 0 1p\ncl_qp outqp 0 1p\ncl_qn outqn 0 1p\n")


def bench_buffers(driven=True):
    """The testbench's own buffers of DONE and RUN, placed after the top level in every deck
    of a bench, because ngspice draws mismatch in the order of the instances."""
    ties = "" if driven else "vdone_d done_d 0 0\nvrun_d run_d 0 0\n"
    return ties + "xdone done_a done_d vdd 0 sg13g2_buf_2\nxrun run_a run_d vdd 0 sg13g2_buf_2\n"


def bit_sources(prefix, node, code, suffix=""):
    """Six DC sources that put a code on nodes {node}0{suffix} to {node}5{suffix}, least significant first."""
    return "".join(f"v{prefix}{bit} {node}{bit}{suffix} 0 {{{'vdd' if code >> bit & 1 else 0}}}\n"
                   for bit in range(6))


def code_sources(code):
    return bit_sources("c", "c", code)


def input_resistors():
    # 50 ohm each side, 100 ohm differential
    return "rsp sp inp 50\nrsn sn inn 50\n"


def detector_controls(enabled):
    return f"vcal_en cal_en 0 {'{vdd}' if enabled else 0}\n" + \
        "".join(f"v{pin} {pin} 0 0\n" for pin in ("clamp", "drst", "dint", "dsel", "dpreset", "daz", "dstrobe"))


def sweep(corner, inductance, name="sweep"):
    """Detected differential output at f_LO and 3 f_LO for every code, mixer open as in calibration."""
    vdd = corner.vdd
    circuit = supplies() + bond_wire(inductance) + lo_held_low() + code_sources(0) + detector_controls(True) \
        + "vsp sp 0 dc 0 ac 0.5\nvsn sn 0 dc 0 ac 0.5 180\n" + input_resistors() \
        + top() + bench_buffers(driven=False)

    # Every code's operating point starts from code 0's, so each takes about a dozen Newton
    # iterations where stepping from scratch took hundreds.
    guess = nodesets(corner, circuit, f"{name}_op")
    steps = []
    for code in range(64):
        steps += [f"alter vc{bit} dc = {vdd if code >> bit & 1 else 0}" for bit in range(6)]
        steps += ["ac lin 3 1e9 3e9", f"wrdata {name}.txt mag(v(xfe.outp)-v(xfe.outn))", "destroy all"]
    deck = preamble(corner, f"* {name}: LNTA, bond wire and bank over the codes", guess) + circuit \
        + ".control\nset num_threads=1\nset appendwrite\n" + "\n".join(steps) + "\n.endc\n.end\n"
    (corner.folder / f"{name}.txt").unlink(missing_ok=True)
    spice.run(deck, corner.folder, name)
    frequency, magnitude = spice.read_table(corner.folder / f"{name}.txt", 1)
    if len(frequency) != 192:
        raise spice.SimulationError(f"{name}: {len(frequency)} of 192 points")
    fundamental = magnitude[0::3, 0]
    third = magnitude[2::3, 0]
    return fundamental, third
