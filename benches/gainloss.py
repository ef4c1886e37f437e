import sys

from dolmen import measure, spice
from dolmen.bench import (F_LO, STEP_CAP, TONE_AMPLITUDE, WANTED, Corner, bond_wire, code_sources,
                          detector_controls, input_resistors, lo_drive, open_branch, preamble, supplies, sweep,
                          top)

# the gain at tt moves by 0.003 dB against a 30 ns settle
SETTLE = 20e-9
# one period of the 20 MHz IF, since only the wanted tone is measured here
WINDOW = 50e-9
INDUCTANCES = (1.5e-9, 1.2e-9)


def gain(corner, branch, code, name):
    stop = SETTLE + WINDOW
    deck = preamble(corner, f"* {name}: conversion gain at the fundamental") + supplies() + branch \
        + lo_drive(0) + code_sources(code) + detector_controls(False) \
        + f"vsp sp 0 sin(0 {TONE_AMPLITUDE / 2:g} {WANTED:g})\n" \
        + f"vsn sn 0 sin(0 {-TONE_AMPLITUDE / 2:g} {WANTED:g})\n" \
        + input_resistors() + top() \
        + f".tran 5p {stop:g} 0 {STEP_CAP:g}\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n" \
        + "save v(inp) v(inn) v(outip) v(outin)\nrun\n" \
        + f"wrdata {name}.txt v(inp) v(inn) v(outip) v(outin)\n.endc\n.end\n"
    spice.run(deck, corner.folder, name)
    time, column = spice.read_columns(corner.folder / f"{name}.txt", ["vinp", "vinn", "voutip", "voutin"])
    wanted_in = measure.tone(time, column["vinp"] - column["vinn"], WANTED, SETTLE, WINDOW, points=32768)
    wanted_out = measure.tone(time, column["voutip"] - column["voutin"], WANTED - F_LO, SETTLE, WINDOW)
    return measure.conversion_gain_db(wanted_out, wanted_in)


def main():
    corner = Corner()
    reference = gain(corner, open_branch(), 0, "open")
    losses = []
    for inductance in INDUCTANCES:
        label = f"{inductance * 1e10:.0f}"
        _, third = sweep(corner, inductance, name=f"sweep_{label}")
        optimum = measure.least(third)
        loss = reference - gain(corner, bond_wire(inductance), optimum, f"tuned_{label}")
        losses.append(loss)
        print(f"loss_{label}_db = {loss:.3f}")
        print(f"optimum_{label} = {optimum}")
    print(f"gain_open_db = {reference:.3f}")
    print(f"loss_db = {measure.worst(losses, 'max'):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
