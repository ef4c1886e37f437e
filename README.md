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

The README's table of every row at every corner is written by tools/results_table.py from the run folders of one whole `signoff run`, as `.ci/run` calls it. The last whole run of the circuit as it now stands, on a clean clone of commit 05494ad, had not finished when these lines were written, so no such table stands here yet, and the table of the first circuit was removed because none of its blocks is the same. The figures below are from single-bench runs of this circuit, each named by its command, all from the schematic (transistor netlists from xschem, with junction areas and estimated wire loads) unless they say otherwise. Every unmet or unbuilt row stands in signoff/pending with its reason.

| Figure (row) | Limit | Value | Run |
|---|---|---|---|
| HRR3 after calibration (hrr3) | at least 24 dB | 26.6 dB at slow | `signoff sim signoff/frontend.toml frontend --corner slow` |
| HRR3, conversion gain, power and calibration at tt | | 28.15 dB, 24.52 dB, 14.70 mW, code 29 on the swept optimum (29) after 290 ns | the frontend runs of the whole CI run on commit 05494ad, read from its run folders |
| the same at slow_cold | | 27.46 dB, 25.26 dB, 11.41 mW, code 27 against 25 after 355 ns | same run |
| the same at fast | | 28.69 dB, 25.28 dB, 17.65 mW, code 31 against 32 after 260 ns | same run |
| conversion gain (conversion_gain) | at least 17 dB | 23.3 dB at slow | same run |
| power | at most 18 mW at tt | 12.07 mW at slow, IREF's 0.054 mW included | same run |
| calibration from START = optimum + 4 (calibration_transistors) | within 1 code | code 28 against 25, 3 codes away, at slow | same run |
| calibration time (calibration_time) | at most 600 ns | 400 ns at slow | same run |
| gain_loss, worse of 1.5 and 1.2 nH | at most 4 dB | 2.66 dB at slow (1.89 dB at 1.5 nH) | `signoff sim signoff/frontend.toml gainloss --corner slow` |
| extracted core's HRR3 estimate, core alone with its outputs at ac ground (core_hrr3_estimate) | at least 24 dB | 25.21 dB at tt, 24.48 dB at slow, 24.50 dB at slow_cold, extracted core | `signoff sim signoff/core.toml core_row --corner tt` and `--corner slow,slow_cold` |
| extracted core's HRR3 estimate, loaded by the mixer and detector | | 25.8 dB at tt, 26.1 dB at slow, extracted core | `signoff sim signoff/core.toml core_notch` at tt and slow |
| drawn core | zero DRC errors, LVS match | 0 errors, match | `signoff run signoff/core.toml` |

In the slow run the search measured START (29), lost at 30, won at 28, lost at 27 and left code 28, three codes from the swept optimum (25); DONE rose 400 ns after CAL_EN. The code over the calibration and the I output at tt are in doc/calibration.png, and the detected output over the codes at tt in doc/notch_sweep.png, both drawn by tools/plots.py from the frontend run at tt of the CI run on commit 05494ad. The short spike on the code at the 32 to 31 step is the skew of the six pin buffers, which the apply cycle absorbs (doc/calibration_logic.md). The detector's own figures are in doc/detector.md, the latch's in doc/latch.md, and the LNTA and bank figures at every corner in the block benches (notch, carry, caltone, capbank, lnta_noise, loops), whose rows are listed in signoff/frontend.toml.

### Whole circuit over mismatch at slow

`make frontend-mc` on commit d182f12 (the detector with the replica on the outputs' common mode, the settle cycle, and the NMOS-input latch that the PMOS-input latch replaced after this run), schematic, the nominal run and three fixed-seed mismatch samples. Each sample's swept optimum comes from its own sweep.

| Run | Swept optimum | Code left | Miss (codes) | DONE after CAL_EN | HRR3 | Conversion gain |
|---|---|---|---|---|---|---|
| nominal | 25 | 26 | 1 | 530 ns | 28.02 dB | 23.47 dB |
| sample 1 | 25 | 25 | 0 | 585 ns | 28.12 dB | 23.89 dB |
| sample 2 | 25 | 27 | 2 | 475 ns | 27.80 dB | 23.19 dB |
| sample 3 | 25 | 29 | 4 | 365 ns | 26.35 dB | 23.08 dB |

Two of the three samples miss the calibration row (within one code), and sample 3 keeps START. HRR3 stays above the specification's 24 dB in every sample.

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

The leaf schematics place every device on a grid and connect it by a net label on each pin, with the reason for its size in a text beside it. They were first laid out by short scripts that are not kept, and they are maintained as schematics. tools/ holds the generators of committed files: plots.py (the PNG plots in doc/), layout_png.py (doc/core_layout.png), results_table.py (the table above) and extblock.py, which adds the kit's resistor marker layer to the GDS that Magic writes.
