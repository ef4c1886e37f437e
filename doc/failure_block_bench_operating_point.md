# Block benches without an operating point at slow_cold

Case: in the CI run on commit 05494ad, notch and caltone at slow_cold stopped with "Transient op failed, timestep too small" on several codes of their 64-code search, so none of their rows had a figure at that corner. `signoff sim signoff/frontend.toml notch --corner slow_cold` repeated it. Both benches load the LNTA with the rebuilt detector, whose controls they hold low.

Cause: with DET_AZ, DET_PRESET and DET_RST low, the squarer and replica gates (AC-coupled) and the integrating capacitors have no DC path. Newton, both kinds of gmin stepping and source stepping then fail, and the transient operating point either fails or leaves the gates at arbitrary levels (0.71 V on GP and GN against 0.03 V on GR in one trial at slow_cold). The whole-circuit benches had already met this and carry 1 Tohm from every node to ground.

Fix: notch and caltone carry the same `.option rshunt=1e12`. Source stepping then converges, and the floating gates settle near 0.05 V, which does not change the detector's load on the LNTA output. The notch deck at slow_cold, run with ngspice alone from the failing run's folder, then gave code 25 and an HRR3 estimate of 26.54 dB (hrr3_ac_mix_db), the same estimate as the notch runs at slow_cold before the detector was rebuilt (26.54 dB).

`signoff sim signoff/frontend.toml caltone --corner slow_cold` then ran without an error and gave a 1 dB point of 165.4 mV (lnta_compression_tone_mv) and a least margin of 31.6 mV with the 150 mV tone (caltone_150_margin_mv).
