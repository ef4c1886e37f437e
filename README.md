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

RESULTS_TABLE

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
| DRST, DINT, DHOLD, DPRESET, DSTROBE | in | detector and latch controls from cal_search |
| CMP | out | latch result to cal_search, 1 when V_INT is below V_HOLD |

Every logic input passes the kit's sg13g2_buf_2 inside the core. During calibration CAL_EN is high, the four LO phases are held low and a 3 f_LO tone of 100 mV peak differential is applied at the input. The calibration clock (200 MHz) must run while CAL_EN is high. cal_search leaves the best code on C0 to C5 when it raises DONE, and keeps it while CAL_EN is low. The search is described in doc/calibration_logic.md and the detector in doc/detector.md.

## Use

Two commands do all the set-up and checking. Both need the tools listed below on the PATH and the PDK under `PDK_ROOT`.

| Command | What it does |
|---|---|
| `make typ` | builds the netlists and the cosimulation library, then runs the whole-circuit bench at typical and prints HRR3 and conversion gain |
| `make test` | the continuous-integration check: the project's own tests, then `signoff run signoff/frontend.toml` whole, then the open-items list |
| `make corners` | the whole-circuit bench at tt, slow, slow_cold and fast |
| `make layout`, `make pex`, `make model`, `make mc`, `make cal`, `make datasheet` | not built yet; each stops with a message naming the open item |

`signoff` is a tool the project needs: it is the sign-off command of this machine (`signoff help`), and it judges every figure against the specification's limits in `signoff/frontend.limits.toml`. Only a last line of SIGNOFF PASS is signed off. Until then its verdict is SIGNOFF OPEN, with every unmet row, cell and fault in `signoff/pending`.

Other tools: ngspice 45 with XSPICE d_cosim, xschem, Verilator (through ngspice's vlnggen), Icarus Verilog, Python 3 with NumPy and pytest.

## Layout of the repository

| Folder | Contents |
|---|---|
| design/ | leaf cells as xschem schematics (lnta, capbank, mixer, ota, detector, strongarm, bias), tia.spice and frontend.spice above them |
| rtl/ | cal_search.sv and its d_cosim wrapper cal_cosim.sv |
| benches/ | ngspice decks and the Python benches frontend.py and gainloss.py |
| dolmen/ | measurement code used by the benches (tone bins, HRR3 at one IF, power, code readout) |
| tests/ | tests of the measurement code, the directed logic test and the cosimulation check |
| doc/ | design notes, the design review table and one note for each design failure |
| signoff/ | the sign-off configuration, the locked limits and the open-items list |
