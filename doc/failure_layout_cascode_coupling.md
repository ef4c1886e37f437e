# Cascode drain and source wiring coupled in the drawn LNTA

The first extraction of the drawn core gives far more wiring capacitance on the cascode nodes than the schematic's estimated loads (20 fF on XP and XN, 15 fF on OUTP and OUTN). Capacitance-only extraction (`make pex`) shows these totals, coupling included:

| Net | Wiring capacitance | Largest coupling |
|---|---|---|
| XN | 761 fF | 243 fF to OUTN, 174 fF to VSS |
| XP (BWP) | 550 fF | 283 fF to OUTP, 130 fF to VSS |
| OUTP | 769 fF | 283 fF to XP |
| BWN | 235 fF | 91 fF to the bank's MA5 |

Most of the coupling sits in the cascode rows. Every source and drain strip rises on its own Metal2 riser to a Metal3 level over the row, so drain and source risers run side by side 0.31 um apart, and the drain risers cross the source levels. The coupling bridges each cascode from drain to source at 3 GHz (about 200 ohm for 250 fF).

The notch bench of the extracted core (`signoff sim signoff/core.toml core_notch --corner tt`) reads a rejection of 18.2 dB at code 21, a common-mode residue 3.1 dB above the differential one and an HRR3 estimate of 25.8 dB. The notch bench on the schematic (`signoff sim signoff/frontend.toml notch --corner tt`) reads 19.2 dB at code 29, -1.1 dB and 26.2 dB.

The intended fix is to strap each unit's drains and its sources on Metal2 across the strips, as in the bank's switches, with one riser a unit, and to place the source levels nearest the devices so that no drain riser crosses them. It is not drawn yet.
