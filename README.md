# dolmen-trap

dolmen-trap is a SAW-less receiver front end for IHP SG13G2 at 1.08 to 1.32 V and -40 to 85 C. A differential cascode LNTA drives a 25 % four-phase passive mixer and two RC-feedback TIAs. A series LC branch between the LNTA's cascode nodes shunts the signal current at three times the LO, so the third LO harmonic is rejected without the irrational weights of a harmonic-reject mixer. The inductor is the bond wire, known only to about 20 %, and the capacitor is a 6-bit bank on chip. A foreground calibration (square-law detector, integrator, StrongARM latch and a SystemVerilog stepping search) tunes the bank to the least detected third-harmonic output.

```
 INP,INN ─► lnta ─OUTP,OUTN─┬─► mixer (C_AC, 8 switches) ─► tia I ─► OUTIP,OUTIN
            XP│      │XN     │        ▲ LO0 LO90 LO180 LO270  └► tia Q ─► OUTQP,OUTQN
          BWP │      └─ capbank ◄─ CODE[5:0]
      bond wire ╎          │
          BWN ─────────────┘
                             └─► detector ─VA,VB─► strongarm ─CMP─► cal_search
 IREF ─► bias ─► every block       cal_search drives CODE, CLAMP, DET_RST, DET_INT, DET_SEL, DET_PRESET, DET_AZ, STROBE
```

## Results

The table holds every row at every corner from the whole CI run (`.ci/run`, which calls `make test`) on a clean clone of commit b795c40 with an empty HOME, which took 67.4 minutes on 8 cores. tools/results_table.py writes it from that run's folders. The whole-circuit rows (frontend, gainloss and detlatch: hrr3, gain_loss, power, conversion gain, the calibration and detector rows) are from the extracted core with the schematics of the other blocks, and the block benches' rows from the schematics (transistor netlists from xschem, with junction areas and estimated wire loads). An empty cell is a row that is not built yet. Every unmet or unbuilt row stands in signoff/pending with its reason. The latch rows show the worse of the two input common modes (0.2 V and 0.45 V), and latch_offset the sample standard deviation of its 20 mismatch samples at slow. The two CMFB rows of the TIA's OTA show the worse of two states, LO0 high and every LO phase held low.

| Row | Limit | Unit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|---|
| hrr3 | at least 24 | dB | 28.42 | 29.08 | 28.92 | 27.86 |
| hrr3_mismatch (every sample) | at least 22 | dB |  |  |  |  |
| calibration | at most 1 | codes |  |  |  |  |
| gain_loss | at most 4 | dB | 2.165 | 2.485 | 2.034 | 1.861 |
| noise_figure | at most 6 | dB |  |  |  |  |
| tia_phase_margin | at least 55 | deg | 64.52 | 65.27 | 65.66 | 63.95 |
| power | at most 18 | mW | 14.7 | 12.08 | 11.42 | 17.66 |
| hrr3_sweep (stretch) | at least 30 | dB |  |  |  |  |
| conversion_gain_typical | at least 20 | dB | 23.47 | 22.36 | 24.3 | 24.11 |
| conversion_gain | at least 17 | dB | 23.47 | 22.36 | 24.3 | 24.11 |
| cmfb1_phase_margin | at least 45 | deg | 131.5 | 131.6 | 127.1 | 132.9 |
| cmfb2_phase_margin | at least 45 | deg | 59.16 | 61.35 | 55.68 | 53.53 |
| lnta_cmfb_phase_margin | at least 45 | deg | 57.98 | 62.31 | 55.12 | 51.8 |
| model_agreement | at most 3 | dB |  |  |  |  |
| logic_bench | at most 0 | count |  |  |  |  |
| logic_reset | at most 0 | count |  |  |  |  |
| setup_slack | at least 0 | ns |  |  |  |  |
| hold_slack | at least 0 | ns |  |  |  |  |
| routing | at most 0 | count |  |  |  |  |
| calibration_transistors | at most 1 | codes | 1 | 0 | 0 | 0 |
| calibration_done | at least 1 | flag | 1 | 1 | 1 | 1 |
| calibration_time | at most 600 | ns | 535 | 525.1 | 525.1 | 370 |
| bank_range_low | at most 0.7 | pF | 0.529 | 0.5536 | 0.5412 | 0.5075 |
| bank_range_high | at least 2.22 | pF | 3.37 | 3.691 | 3.683 | 3.046 |
| bank_resistance_small | at most 4 | ohm | 2.513 | 2.533 | 2.469 | 2.771 |
| bank_settling_up | at most 5 | ns | 3.212 | 3.413 | 3.377 | 3.022 |
| bank_settling_down | at most 5 | ns | 3.183 | 3.368 | 3.328 | 2.998 |
| notch_hrr3_estimate | at least 24 | dB | 27.05 | 26.49 | 26.53 | 27.24 |
| cascode_gm | at least 35 | mS | 39.15 | 35.65 | 41.83 | 44.14 |
| lnta_saturation_margin | at least 20 | mV | 130.5 | 69.73 | 41.98 | 96.88 |
| calibration_tone_compression | at least 150 | mV | 172.2 | 185 | 165.4 | 165.9 |
| calibration_tone_headroom | at least 0 | mV | 152.4 | 24.87 | 31.59 | 118.3 |
| bank_carry_resistance | at most 1 | % | 0.03003 | 0.07553 | 0.07811 | 0.01118 |
| bank_clamp_release | at most 1 | % | 0.287 | 0.482 | 0.6912 | 0.105 |
| bank_carry_capacitance | at most 0.3 | % | 0.0005066 | 0.00118 | 0.0007969 | 0.0002711 |
| lnta_noise | at most 4.39 | dB | 3.412 | 3.599 | 3.008 | 3.253 |
| mixer_on_resistance | at most 50 | ohm | 16.91 | 29.05 | 30.47 | 11.08 |
| detector_preamp_gain | at least 2 | V/V | 4.702 | 3.264 | 3.779 | 5.16 |
| detector_reading | at least 150 | mV | 377.1 | 157.7 | 305.5 | 459.8 |
| detector_noise | at most 1.3 | % | 0.864 | 1.702 | 0.805 | 0.636 |
| detector_linearity | at least -2 | % | -0.703 | 1.854 | -1.356 | -2.358 |
| detector_decisions | at most 0 | count | 0 | 0 | 0 | 0 |
| latch_offset (sigma) | at most 1 | mV |  | 1.711 |  |  |
| latch_offset_nominal | at most 0.2 | mV | 0.01271 | 0.01276 | 0.01273 | 0.01269 |
| latch_decision | at most 2.4 | ns | 1.078 | 1.817 | 2.066 | 0.6793 |
| latch_glitches | at most 0 | count | 0 | 0 | 0 | 0 |
| detector_carry | at most 1 | % | 0.94 | 2.755 | 1.419 | 0.238 |

The drawn core, in the same run (`signoff run signoff/core.toml`): zero DRC errors, an LVS match, and core_hrr3_estimate (the extracted core alone behind the 1.5 nH bond wire, outputs at ac ground, at least 24 dB) of 25.15, 24.48, 24.45 and 25.52 dB at tt, slow, slow_cold and fast. The whole-circuit benches (frontend, gainloss and detlatch) simulate the extracted core, from Magic's netlist with its parallel fingers and MIM units merged (`make pex-merged`), with the schematics of the other blocks, while the block benches keep the schematics and the mismatch runs (`make frontend-mc`, `make detlatch-mc`) the core's schematic (see the failure note on the extracted core's run time).

The code over the calibration and the I output at tt are in doc/calibration.png, and the detected output over the codes at tt in doc/notch_sweep.png, both drawn by tools/plots.py from the frontend run at tt of the same CI run. The detector's own figures are in doc/detector.md, the latch's in doc/latch.md, and the block benches' runs at the crossings of the operating ranges in doc/crossings.md.

### Whole circuit over mismatch at slow

`make frontend-mc` on commit d3c0701 (`signoff sim benches/frontend_mc.toml frontend --schematic --corner slow --samples 3 -j 4`), with the core's schematic, the nominal run and three fixed-seed mismatch samples. Each sample's swept optimum comes from its own sweep. The four runs took 24 minutes, four at a time.

| Run | Swept optimum | Code left | Miss (codes) | DONE after CAL_EN | HRR3 | Conversion gain |
|---|---|---|---|---|---|---|
| nominal | 26 | 25 | 1 | 575.1 ns | 28.54 dB | 23.58 dB |
| sample 1 | 26 | 25 | 1 | 575.1 ns | 28.16 dB | 23.91 dB |
| sample 2 | 26 | 25 | 1 | 575.1 ns | 28.76 dB | 23.37 dB |
| sample 3 | 26 | 25 | 1 | 575.1 ns | 28.89 dB | 23.45 dB |

Every run took the same path from START (30): 31, then 29 down to 24, with 25 judged better than 26, and raised DONE within the 600 ns of calibration_time. The code left is within one code of the swept optimum in every run, so calibration_transistors_mismatch is met, and HRR3 stays above the specification's 24 dB. On commit b511af0, whose evaluations each had their own apply cycle, the same four runs took the same path but had not raised DONE when the testbench's sequencer ended the calibration at 620 ns (see the failure note on the calibration time).

### Detector over mismatch at slow

`make detlatch-mc` on commit e202356 (`signoff sim benches/detlatch_mc.toml detlatch --schematic --corner slow --samples 20 -j 7`), with the core's schematic and the present schedule, the nominal run and 20 fixed-seed mismatch samples, took 33 minutes seven at a time.

| Figure | Nominal | 20 samples |
|---|---|---|
| decision_errors | 0 | 0 in every sample |
| smallest margin of the decisions that want CMP = 0 (dv_opt_held_m2_trial_mv, dv_m2_held_opt_trial_mv) | 7.71 mV | 1.83 mV |
| smallest margin of the decisions that want CMP = 1 (dv_opt_held_p2_trial_mv, dv_p2_held_opt_trial_mv) | 39.5 mV | 10.7 mV |
| reading_opt_mv | 246.3 | 136.9 to 312.3 |
| n_window | 8 | 8 |
| preamp_gain | 3.26 | 2.49 to 3.44 |
| dv_same_code_mv (the optimum on C_A against C_B) | -0.49 | -2.65 to 1.96 |

detector_decisions_mismatch is met. The same run on commit b511af0, with a separate apply cycle in every evaluation and the ranging with frozen strobe cycles, also made every decision right, with 1.77 mV the smallest margin.

## Pins of dolmen_trap

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | in | RF input, driven from 100 ohm differential |
| BWP, BWN | inout | ends of the bond wire; BWP is the cascode node XP, BWN is the bank's far plate |
| LO0, LO90, LO180, LO270 | in | 25 % LO phases, rail to rail, held low during calibration |
| IREF | in | 50 uA reference current, sunk by the core |
| OUTIP, OUTIN, OUTQP, OUTQN | out | baseband outputs of the I and Q TIAs |
| CAL_EN | in | calibration enable, powers the detector |
| C0 to C5 | in | bank code from cal_search, switch on at 1 |
| CLAMP | in | from cal_search, holds the bank's switch midpoints at VSS while high; low during normal operation |
| DRST, DINT, DSEL, DPRESET, DAZ, DSTROBE | in | detector and latch controls from cal_search |
| CMP | out | latch result to cal_search, 1 when V_A is below V_B |

Every logic input passes the kit's sg13g2_buf_2 inside the core. During calibration CAL_EN is high, the four LO phases are held low and a 3 f_LO tone of 150 mV peak differential EMF is applied from the 100 ohm source. With 150 mV at the pins the latch does not decide at slow_cold and the calibration fails. The calibration clock (200 MHz) must run while CAL_EN is high. cal_search leaves the best code on C0 to C5 when it raises DONE, and keeps it while CAL_EN is low. The search and its timing are described in doc/calibration_logic.md, the detector in doc/detector.md and the latch in doc/latch.md.

## Use

Every command needs the tools listed below on the PATH and the PDK under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make typ` | builds the netlists and the cosimulation libraries, then runs the whole-circuit bench at typical and prints HRR3 and conversion gain |
| `make corners` | the whole-circuit bench at tt, slow, slow_cold and fast |
| `make test` | the continuous-integration check: the project's own tests, then `signoff run` on signoff/core.toml and signoff/frontend.toml, then the open-items list |
| `make layout` | draws the core (LNTA, bank and branch) with layout/core.tcl into build/layout/core.gds and prints the branch routes' resistance |
| `make pex` | extracts the drawn core (capacitance only) through `signoff extract` |
| `make pex-merged` | extracts the core afresh and writes build/extracted/core_merged.spice, the netlist that the whole-circuit benches simulate |
| `make layout-png` | writes doc/core_layout.png from the drawn core |
| `make frontend-mc` | outside CI: the whole-circuit bench at slow over three fixed-seed mismatch samples |
| `make detlatch-mc` | outside CI: the detector's decisions at slow over 20 fixed-seed mismatch samples |
| `make crossings` | outside CI: the block benches at fast and hot at 1.08 V, and with the passives against the transistors |
| `make model`, `make mc`, `make cal`, `make datasheet` | not built yet; each stops with a message naming the open item |

`signoff` is a tool the project needs: it is the sign-off command of this machine (`signoff help`), and it judges every figure against the specification's limits in `signoff/frontend.limits.toml`, and the drawn core's DRC, LVS and extraction in `signoff/core.toml`. Only a last line of SIGNOFF PASS is signed off. Until then its verdict is SIGNOFF OPEN, with every unmet row, cell and fault in `signoff/pending`.

Other tools: ngspice 45 with XSPICE d_cosim, xschem, Magic with the kit's technology, KLayout's Python module (for the layout's marker layer and picture), Verilator (through ngspice's vlnggen), Icarus Verilog, Python 3 with NumPy and pytest, and matplotlib for tools/plots.py only.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | leaf cells as xschem schematics (lnta, capbank, mixer, ota, detector, strongarm, bias), and tia.spice, core.spice and frontend.spice above them |
| layout/ | core.tcl, the Magic script that draws the core |
| rtl/ | cal_search.sv and its d_cosim wrapper cal_cosim.sv |
| benches/ | ngspice decks, the Python benches (frontend, gainloss, detlatch), the testbench's sequencer frontend_cosim.sv, and the configurations run outside CI |
| dolmen/ | measurement code used by the benches (tone bins, HRR3 at one IF, power, code readout, first crossing) |
| tests/ | tests of the measurement code, the directed logic test, the cosimulation checks (tests/cases) and the planted faults (tests/faults) |
| doc/ | design notes, the design review table, the layout picture and one note for each design failure (index in doc/failures.md) |
| signoff/ | the two sign-off configurations, the locked limits and the open-items list |

The leaf schematics place every device on a grid and connect it by a net label on each pin, with the reason for its size in a text beside it. They were first laid out by short scripts that are not kept, and they are maintained as schematics. tools/ holds the generators of committed files: plots.py (the PNG plots in doc/), layout_png.py (doc/core_layout.png), results_table.py (the table above) and extblock.py, which adds the kit's resistor marker layer to the GDS that Magic writes. merge_parallel.py writes the merged netlist of the extracted core into build/.
