"""Runs in the loops testbench's folder, beside its run.sp and cells.spice."""

import re
import subprocess
import sys
from pathlib import Path

# loop name, sense-side net, gate-side net, drains whose gates are opened
LOOPS = [
    ("cmfb1", "CMC1", "CMC1G", {"X1P", "X1N"}),
    ("cmfb2", "CMC2", "CMC2G", {"OUTP", "OUTN"}),
]

# state name, level of lo0; the other phases stay low in both
STATES = [
    ("lo0_high", None),
    ("lo_low", "0"),
]

CONTROL = """.control
set num_threads=1
option method=gear
save {saves}
{runs}
.endc
"""

RUN = """
alter vz_{net} acmag=1
ac dec 40 10k 10g
let tv = -v({sense})/v({gate})
alter vz_{net} acmag=0
alter iz_{net} acmag=1
ac dec 40 10k 10g
let iy = -i(vz_{net})
let ti = -iy/(iy + 1)
let loop = ({plot}.tv*ti - 1)/({plot}.tv + ti + 2)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
let dc_db = loop_db[0]
echo {name}_{state}_dc_db = $&dc_db
meas ac ugf when loop_db=0 fall=1
meas ac phase_ugf find loop_phase at=ugf
if ugf > 0
  let pm = 180 + phase_ugf
  echo {name}_{state}_pm_deg = $&pm
  let ugf_mhz = ugf/1e6
  echo {name}_{state}_ugf_mhz = $&ugf_mhz
else
  echo {name} has no crossing with {state}
end
alter iz_{net} acmag=0
"""


def cut_ota(cells):
    match = re.search(r"^\.subckt\s+ota\s+(.*?)$(.*?)^\.ends", cells, re.M | re.S | re.I)
    if not match:
        sys.exit("cmfb_loops: no ota subcircuit in cells.spice")
    ports, body = match.group(1).split(), match.group(2)
    lines, opened = [], {name: 0 for name, *_ in LOOPS}
    for line in body.splitlines():
        fields = line.split()
        if len(fields) > 5 and fields[0].upper().startswith("XM"):
            for name, sense, gate, drains in LOOPS:
                if fields[2].upper() == sense and fields[1].upper() in drains:
                    fields[2] = gate
                    opened[name] += 1
            line = " ".join(fields)
        lines.append(line)
    for name, count in opened.items():
        if count != 2:
            sys.exit(f"cmfb_loops: {name} opened at {count} gates, expected 2")
    extra = " ".join(f"{sense} {gate}" for _, sense, gate, _ in LOOPS)
    return f".subckt ota_cut {' '.join(ports)} {extra}\n" + "\n".join(lines) + "\n.ends\n"


def hold_lo0(head, level):
    line = re.compile(r"^(vlo0\s+\S+\s+\S+)\s+.*$", re.M | re.I)
    if not line.search(head):
        sys.exit("cmfb_loops: no vlo0 source in run.sp")
    return line.sub(lambda m: f"{m.group(1)} {level}", head)


def worst(figures):
    result = {}
    for name, *_ in LOOPS:
        margins = [(figures[f"{name}_{state}_pm_deg"], state) for state, _ in STATES]
        result[name] = min(margins)
    return result


def main():
    deck = Path("run.sp").read_text()
    cells = Path("cells.spice").read_text()

    head = deck[: deck.index(".control")]
    tail = deck[deck.index(".endc") + len(".endc"):]
    instance = re.compile(r"^(xotai\s.*?)\s+ota\s*$", re.M | re.I)
    if not instance.search(head):
        sys.exit("cmfb_loops: no xotai instance in run.sp")
    nets = " ".join(f"{sense.lower()} {gate.lower()}" for _, sense, gate, _ in LOOPS)
    head = instance.sub(lambda m: f"{m.group(1)} {nets} ota_cut", head)

    breaks, saves = [], []
    for name, sense, gate, _ in LOOPS:
        net = sense.lower()
        breaks.append(f"vz_{net} {gate.lower()} {net} dc 0 ac 0")
        breaks.append(f"iz_{net} 0 {gate.lower()} dc 0 ac 0")
        saves += [f"v({net})", f"v({gate.lower()})", f"i(vz_{net})"]
    ota_cut = cut_ota(cells)

    figures = {}
    for state, level in STATES:
        runs = "".join(
            RUN.format(name=name, state=state, net=sense.lower(), sense=sense.lower(), gate=gate.lower(), plot=f"ac{2 * index + 1}")
            for index, (name, sense, gate, _) in enumerate(LOOPS)
        )
        state_head = head if level is None else hold_lo0(head, level)
        text = state_head + "\n".join(breaks) + "\n" + ota_cut + CONTROL.format(saves=" ".join(saves), runs=runs) + tail
        Path(f"cmfb_{state}.sp").write_text(text)

        result = subprocess.run(["ngspice", "-b", f"cmfb_{state}.sp"], capture_output=True, text=True)
        Path(f"cmfb_{state}.log").write_text(result.stdout + result.stderr)
        found = dict(re.findall(r"^(cmfb\d_\w+) = (\S+)", result.stdout, re.M))
        margins = [key for key in found if key.endswith("_pm_deg")]
        if result.returncode != 0 or len(margins) != len(LOOPS):
            print(f"cmfb_loops: simulation with {state} failed, see cmfb_{state}.log", flush=True)
            sys.exit(1)
        for key, value in found.items():
            print(f"{key} = {value}", flush=True)
            figures[key] = float(value)

    # the locked rows hold the worse of the two states
    for name, (margin, state) in worst(figures).items():
        print(f"{name}_pm_deg = {margin:.6g}", flush=True)


if __name__ == "__main__":
    main()
