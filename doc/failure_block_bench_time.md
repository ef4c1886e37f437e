# Block bench times

## Case

In the whole CI run, caltone took 21 to 23 minutes a corner and notch 16 to 26 minutes, with eight simulations sharing the 8 cores. Both benches begin with the same 64-code search for the calibration code (an `ac` at 3 GHz for every code), and notch repeats it with the outputs at ac ground. Caltone then runs a 240 ns transient of six tone levels at the code found.

## Cause

Every code of the search started its operating point from the simulator's own first guess. The direct Newton attempt fails there because of the detector's floating squarer gates (see the failure note on the whole-circuit bench times), and at tt and slow_cold both kinds of gmin stepping failed as well, so every code ended in source stepping after about 11 s (135 of the 136 operating points of notch at slow_cold). In the old decks the search also set the code with `alterparam` and `reset`, and the reset reparses the whole deck, about 1 s a code even once the operating point converges at once.

The transient of caltone is a separate cost. Its `tran 5p 240n` caps the step at 5 ps, and the simulator stays at that cap (a 40 ns part at tt took 8,008 points with 2.7 iterations each, 86 % of the time in the device models). At the machine's load during these runs that is 9 to 10 minutes a corner.

## Fix

Notch and caltone stay plain decks and are run by a command bench (plain_deck.py). It solves the deck's circuit as written (code 0, calibration) once with the usual stepping and runs the whole deck with the node voltages as .nodeset lines and without noopiter, as the frontend's sweeps do (dolmen.bench.nodesets and preamble). The preamble already includes the TIA, so the deck's own include of it is left out. Each code then converges by direct Newton in a few iterations. The search loops set the six code sources with `alter` in place of `alterparam code` and `reset`, and notch resets once before its search at ac ground so that the changed ground and wire parameters apply. The figures keep their names, and a deck whose log holds a line that signoff would count as an error (a timestep too small, an undefined parameter, a line ignored) fails the bench.

The transient keeps its 5 ps cap. Caltone at tt was run in a scratch copy with the cap raised (`tran 5p 240n 0 10p` and `0 20p`, through the same command bench and the tt corner's header).

| Cap | Whole bench at tt | lnta_compression_tone_mv | caltone_150_compression_db | Largest change of a figure |
|---|---|---|---|---|
| 5 ps (the bench) | 599 s | 172.213 | 0.77122 | |
| 10 ps | 343 s, of which about 64 s the search with `reset` | 172.609 | 0.76784 | 0.44 % |
| 20 ps | 184 s | 175.653 | 0.74127 | 5.4 % |

At 10 ps the 1 dB point moves by 0.23 % and the compression figures by up to 0.0034 dB at tt. The same 10 ps copy at slow_cold, with the present search, took 335 s and moved caltone_300_compression_db from -0.30812 to -0.27322 dB and the margins at 200 and 300 mV by 0.19 %, while the 1 dB point moved by 0.015 %. The cap therefore stays at 5 ps, and caltone stays above 4 minutes a corner.

## Runs

Every run is `signoff sim signoff/frontend.toml BENCH --corner CORNER --samples 0 -j 1`, from the worktree's root, on a machine with a load of 4 to 6 on its 8 cores. The runs before the change are on commit 07d21e5, where both benches were decks, and those after it on commit 90c3585.

| Bench, corner | Before | After |
|---|---|---|
| notch, slow_cold | 25.0 min | 40 s |
| notch, tt | 15.9 min | 42 s |
| caltone, slow_cold | 22.7 min (search 12.7 min) | 9.7 min (search 22 s) |
| caltone, tt | 21.0 min (search 11.5 min) | 10.0 min (search 30 s) |

Notch gave the same codes at both corners (notch_code 25 and notch_gnd_code 25 at slow_cold, 29 and 28 at tt). At tt every figure is the same to the six digits printed. At slow_cold the operating point found from the nodesets differs from the one found by source stepping within the simulator's tolerance, which moves lnta_outcm_error_mv from -17.6625 to -17.6827 mV (0.02 mV) and every other figure by at most 0.03 %.

| Figure | slow_cold before | slow_cold after | tt before | tt after |
|---|---|---|---|---|
| notch_code | 25 | 25 | 29 | 29 |
| hrr3_ac_mix_db | 26.5364 | 26.5364 | 27.0625 | 27.0625 |
| cascode_gm_ms | 41.831 | 41.8296 | 39.152 | 39.152 |
| lnta_saturation_margin_mv | 41.9733 | 41.976 | 130.489 | 130.489 |
| lnta_outcm_error_mv | -17.6625 | -17.6827 | 0.195758 | 0.195759 |
| notch_cm_gnd_db | -1.51187 | -1.51143 | -0.750838 | -0.750838 |
| gmc_ms | 48.5969 | 48.5931 | 46.5309 | 46.5309 |

Caltone gave the same code at both corners, and no figure moved by more than 0.006 % (caltone_300_compression_db at slow_cold, -0.308123 against -0.30814 dB).

| Figure | slow_cold before | slow_cold after | tt before | tt after |
|---|---|---|---|---|
| caltone_code | 25 | 25 | 29 | 29 |
| lnta_compression_tone_mv | 165.38 | 165.379 | 172.213 | 172.213 |
| caltone_150_margin_mv | 31.5865 | 31.5865 | 152.379 | 152.379 |
| caltone_150_compression_db | 0.8333 | 0.833302 | 0.77122 | 0.771222 |
| caltone_200_margin_mv | -4.77737 | -4.77754 | 134.714 | 134.714 |
