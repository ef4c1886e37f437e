# Cascode drain and source wiring coupled in the drawn LNTA

The first extraction of the drawn core gave far more wiring capacitance on the cascode nodes than the schematic's estimated loads (20 fF on XP and XN, 15 fF on OUTP and OUTN). Capacitance-only extraction (`make pex`) showed 769 fF on OUTP, 283 fF of it to XP, and 761 fF on XN, 243 fF of it to OUTN.

## Cause

Every source and drain strip rose on its own Metal2 riser to a Metal3 level over its row. Drain and source risers ran side by side 0.31 um apart, so each cascode unit bridged its drain to its source with about 2.6 fF. The input pair's drain risers ran the same way beside its source risers (XN and XP to VSS), and the loads' drain risers beside their source risers (OUTP to SLP). The gate risers stood 0.5 um from the drain risers (OUTP to VCAS and VPG). Each row kept all its levels above itself, so every row added a level for each output, and the output trunks ran the LNTA's full height to the sense resistors at the top.

## Drawing

The input pair, the cascode rows and the load rows are strapped. Each unit joins its drains on Metal2 near one end of its strips and its sources near the other end, and each group has one riser. Drains and sources leave a unit on opposite sides of the row, so no drain riser runs beside a source riser. The levels lie in bands between the rows, and two rows that face each other share a band.

| Band | Rows | Levels |
|---|---|---|
| under the input pair | input pair | VSS, GP, GN |
| input pair to cascode row 0 | pair drains, row 0 sources | XN, XP, VSS (body tie only), VCAS |
| cascode rows 0 to 1 | drains of both | OUTN, OUTP |
| cascode rows 1 to 2 | sources of both | VSS (body tie only), VCAS, XP, XN |
| over cascode row 2 | drains | OUTP, OUTN |
| under load row 0 | sources | VDD (body tie only), SLN, SLP, and the bias row's VPG |
| load rows 0 to 1 | drains of both | OUTN, OUTP |
| over load row 1 | sources | VDD (body tie only), VPG, SLP, SLN |

The levels of OUTP and OUTN, and those of XP and XN, stand 2.0 um apart and 1.0 um from a bias level. A riser leaves its strap left of the unit's middle going up and right of it going down, so that two rows sharing a band never put risers of different nets on one line. The dummies of strapped rows are wired straight to the body strip under their row, so no body level runs the row's length. The loads stand in the order M3P, M3N, M3N, M3P, so that only half the neighbours of a load belong to the other output (all of them before). The input pair uses the cascodes' column order, so each column of the pair and of cascode row 0 carries one side. Cascode rows 1 and 2 start with the same side, so that each output's level is the near one in one band. RSP and RSN stand right above the cascodes and under the loads, and the common-mode pair, the bias rows and the other resistors are placed above the loads, which makes the output trunks 68 um long (209 um before). The trunks of OUTP, OUTN, XP and XN keep 2.0 um from their neighbours.

A Magic extraction of one cascode unit alone (8 um and 0.13 um, nf 2) gives 1.14 fF from drain to source in the PCell's own Metal1 strips, so about 82 fF of the remaining OUTP to XP coupling belongs to the 72 units themselves. One load unit alone gives 0.63 fF from drain to source (28 fF of OUTP to SLP).

## Results

Capacitance-only extraction (`make pex`) before the change (commit b511af0) and after it (commit c9a98c9, the drawing merged into main), in fF. XN includes the bank's near plates and the branch route to them.

| Net or pair | Before | After |
|---|---|---|
| OUTP, total | 769 | 270 |
| OUTN, total | 735 | 270 |
| XP, total | 551 | 264 |
| XN, total | 761 | 495 |
| OUTP to XP | 283 | 89 |
| OUTN to XN | 243 | 90 |
| OUTP to OUTN | 58 | 53 |
| XP to XN | 28 | 28 |
| OUTP to VSS | 69 | 49 |
| OUTN to VSS | 79 | 50 |
| OUTP to VDD | 31 | 15 |
| OUTN to VDD | 47 | 16 |
| OUTP to SLP | 108 | 33 |
| OUTP to VCAS | 84 | 15 |
| XP to VSS | 130 | 85 |
| XN to VSS | 174 | 127 |
| XP to VCAS | 33 | 54 |

XP to VCAS grew because VCAS now shares the source bands. The branch routes' resistance (`make layout`) went from 0.129 ohm to 0.132 ohm, since the wider trunk gaps lengthen the XN route.

The core row at slow (`signoff sim signoff/core.toml core_row --corner slow --samples 0 -j 1 --out build/signoff/core_row_slow`) reads:

| Figure | Before | After |
|---|---|---|
| core_row_code | 19 | 19 |
| core_rejection_db | 16.204 | 16.137 |
| core_loss_ac_db | 1.228 | 1.158 |
| core_hrr3_ac_db | 24.475 | 24.479 |

The outputs sit at ac ground in this bench, so the rejection and the loss follow XP and XN alone. The whole core run (`signoff run signoff/core.toml`, commit c9a98c9) takes the row at every corner and passes with zero DRC errors and an LVS match. The figures before at slow_cold come from that run's slow_cold deck with the extraction of commit b511af0 in its place, and those at tt and fast from the same deck with the corner's model sections, temperature and supply.

| Corner | Code before | Code after | HRR3 before (dB) | HRR3 after (dB) | Loss before (dB) | Loss after (dB) |
|---|---|---|---|---|---|---|
| tt | 21 | 21 | 25.208 | 25.146 | 1.136 | 1.068 |
| slow | 19 | 19 | 24.475 | 24.479 | 1.228 | 1.158 |
| slow_cold | 19 | 19 | 24.504 | 24.454 | 0.998 | 0.938 |
| fast | 24 | 25 | 25.633 | 25.519 | 1.030 | 0.999 |

The loss falls at every corner, but the rejection falls a little more at tt, slow_cold and fast, so the row's figure (its lowest corner) goes from 24.475 dB at slow to 24.454 dB at slow_cold. The HRR3 estimate follows the coupling from XP to XN, which bridges the notch. An earlier drawing of this change with 48 fF from XP to XN read 24.402 dB at slow, and the column order of the input pair and cascode row 2 brought the coupling back to 28 fF. With the code held at 19 in the slow_cold deck, each 10 fF less between XP and XN raises the estimate by about 0.03 dB.
