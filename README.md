# dolmen-trap

dolmen-trap is a SAW-less receiver front end for IHP SG13G2 at 1.08 to 1.32 V and -40 to 85 C. A differential cascode LNTA drives a 25 % four-phase passive mixer and two RC-feedback TIAs. A series LC branch between the LNTA's cascode nodes shunts the signal current at three times the LO, so the third LO harmonic is rejected without the irrational weights of a harmonic-reject mixer. The inductor is the bond wire, known only to about 20 %, and the capacitor is a 6-bit bank on chip. A foreground calibration (square-law detector, integrator, StrongARM latch and a SystemVerilog stepping search) tunes the bank to the least detected third-harmonic output.

```
 INP,INN ─► lnta ─OUTP,OUTN─┬─► mixer (C_AC, 8 switches) ─► tia I ─► OUTIP,OUTIN
            XP│      │XN     │        ▲ LO0 LO90 LO180 LO270  └► tia Q ─► OUTQP,OUTQN
          BWP │      └─ capbank ◄─ CODE[5:0]
      bond wire ╎          │
          BWN ─────────────┘
                             └─► detector ─VINT,VHOLD─► strongarm ─CMP─► cal_search
 IREF ─► bias ─► every block       cal_search drives CODE, DET_RST, DET_INT, DET_HOLD, DET_PRESET, STROBE
```

## Results

Every figure below is from the schematic (transistor netlists from xschem, with junction areas and estimated wire loads), made by one whole `signoff run signoff/frontend.toml` as `.ci/run` calls it, on a clean clone of commit c7007cf on 2026-12-20 (SIGNOFF OPEN). No figure is from an extracted layout, since the core is not drawn yet, and none is from the model, which is not built yet. The table was written by tools/results_table.py from that run's folders. Rows that name one corner (power, conversion_gain_typical and the logic rows) are judged at tt only, and the other corners' figures are printed for reference. Empty cells are rows whose bench does not exist yet. Every unmet or unbuilt row stands in signoff/pending with its reason.

| Row | Limit | Unit | tt | slow | slow_cold | fast |
|---|---|---|---|---|---|---|
| hrr3 | at least 24 | dB | 30.3 | 26.76 | 30.1 | 29.52 |
| hrr3_mismatch | at least 22 | dB |  |  |  |  |
| calibration | at most 1 | codes |  |  |  |  |
| gain_loss | at most 4 | dB | 3.208 | 3.909 | 3.133 | 2.671 |
| noise_figure | at most 6 | dB |  |  |  |  |
| tia_phase_margin | at least 55 | deg | 64.62 | 65.38 | 65.79 | 64.03 |
| power | at most 18 | mW | 14.84 | 12.2 | 11.53 | 17.78 |
| hrr3_sweep (stretch) | at least 30 | dB |  |  |  |  |
| conversion_gain_typical | at least 20 | dB | 24.32 | 22.26 | 25.17 | 25.08 |
| conversion_gain | at least 17 | dB | 24.32 | 22.26 | 25.17 | 25.08 |
| cmfb1_phase_margin | at least 45 | deg | 132 | 132.1 | 127.5 | 133.6 |
| cmfb2_phase_margin | at least 45 | deg | 68.1 | 70.17 | 65.29 | 62.69 |
| lnta_cmfb_phase_margin | at least 45 | deg | 62.78 | 78.78 | 61.1 | 55.74 |
| model_agreement | at most 3 | dB |  |  |  |  |
| logic_bench | at most 0 | count |  |  |  |  |
| logic_reset | at most 0 | count |  |  |  |  |
| setup_slack | at least 0 | ns |  |  |  |  |
| hold_slack | at least 0 | ns |  |  |  |  |
| routing | at most 0 | count |  |  |  |  |
| calibration_transistors | at most 1 | codes | 1 | 5 | 1 | 0 |
| bank_range_low | at most 0.7 | pF | 0.5175 | 0.5416 | 0.5296 | 0.4965 |
| bank_range_high | at least 2.22 | pF | 3.364 | 3.685 | 3.677 | 3.04 |
| bank_resistance_small | at most 4 | ohm | 2.471 | 2.512 | 2.438 | 2.716 |
| bank_settling_up | at most 5 | ns | 2.973 | 3.223 | 3.183 | 2.732 |
| bank_settling_down | at most 5 | ns | 2.938 | 3.172 | 3.127 | 2.703 |
| notch_hrr3_estimate | at least 24 | dB | 28.22 | 27.16 | 27.5 | 28.65 |
| lnta_noise | at most 4.39 | dB | 3.805 | 4.162 | 3.33 | 3.533 |
| mixer_on_resistance | at most 50 | ohm | 16.91 | 29.05 | 30.47 | 11.08 |
| detector_copy | at most 1 | mV | 1.938 | 5.215 | 4.022 | 1.089 |
| detector_better | at least 1 | flag | 1 | 1 | 1 | 1 |
| detector_worse | at most 0 | flag | 0 | 1 | 1 | 0 |

The rows from hrr3 to routing are the specification's. The specification holds hrr3 and gain_loss on the extracted core, so their schematic figures sign nothing off until the core is drawn. The rows from calibration_transistors down are the project's own checks of the blocks and of the calibration on transistors. At tt the calibration starts at code 33, four codes above the swept optimum (29), and leaves code 28 (doc/calibration.png). It lands within one code at tt, slow_cold and fast, but five codes away at slow, where the detector's 5 % step is smaller than its copy pedestal. The detected output over the codes at tt is in doc/notch_sweep.png. Both pictures were drawn by tools/plots.py from the same run.

| Bench | Runs | Time per corner in that run |
|---|---|---|
| frontend | 64-code .ac sweep for the swept optimum, the TIA's own .ac response at 20 and 30 MHz, then a 590 ns transient of the whole circuit with cal_search in d_cosim: calibration from START = optimum + 4, then the 1.02 GHz and 3.03 GHz tones and a 100 ns window | 22 to 23 min |
| gainloss | open branch, then sweep and tuned transient at 1.5 nH and at 1.2 nH; loss_db is the worse | 17 to 19 min |
| loops | TIA, both OTA CMFB loops and the LNTA CMFB loop, with the LNTA, notch and mixer at the TIA input | under 10 s |
| detlatch | detector and latch: ranging, six evaluations and a latch sweep | under 2 min |
| notch, capbank, carry, lnta_noise, mixer_ron | block checks of the review findings | under 1 min |

The whole continuous-integration run took about 25 minutes on 8 cores. The times are wall-clock times of single-threaded runs, eight at a time, taken from the run folders.

Since that run the notch bench loads the LNTA with the mixer (LO held low) and the detector, the carry bench reads the bank at 3 GHz after each carry with the midpoint clamp, and the caltone bench steps the calibration tone to find the LNTA's 1 dB point. Single runs of these at slow, on a machine shared with other simulations, took about 4, 9 and 18 minutes.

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
| DRST, DINT, DSEL, DPRESET, DAZ, DSTROBE | in | detector and latch controls from cal_search; DRST also clamps the bank's switch midpoints |
| CMP | out | latch result to cal_search, 1 when V_A is below V_B |

Every logic input passes the kit's sg13g2_buf_2 inside the core. During calibration CAL_EN is high, the four LO phases are held low and a 3 f_LO tone of 150 mV peak differential is applied at the input. The calibration clock (200 MHz) must run while CAL_EN is high. cal_search leaves the best code on C0 to C5 when it raises DONE, and keeps it while CAL_EN is low. The search and its timing are described in doc/calibration_logic.md, the detector in doc/detector.md and the latch in doc/latch.md.

## Use

Every command needs the tools listed below on the PATH and the PDK under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make typ` | builds the netlists and the cosimulation libraries, then runs the whole-circuit bench at typical and prints HRR3 and conversion gain |
| `make corners` | the whole-circuit bench at tt, slow, slow_cold and fast |
| `make test` | the continuous-integration check: the project's own tests, then `signoff run` on signoff/core.toml and signoff/frontend.toml, then the open-items list |
| `make layout` | draws the core (LNTA, bank and branch) with layout/core.tcl into build/layout/core.gds and prints the branch routes' resistance |
| `make pex` | extracts the drawn core (capacitance only) through `signoff extract` |
| `make layout-png` | writes doc/core_layout.png from the drawn core |
| `make frontend-mc` | outside CI: the whole-circuit bench at slow over three fixed-seed mismatch samples |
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

The leaf schematics place every device on a grid and connect it by a net label on each pin, with the reason for its size in a text beside it. They were first laid out by short scripts that are not kept, and they are maintained as schematics. tools/ holds the generators of committed files: plots.py (the PNG plots in doc/), layout_png.py (doc/core_layout.png), results_table.py (the table above) and extblock.py, which adds the kit's resistor marker layer to the GDS that Magic writes.
