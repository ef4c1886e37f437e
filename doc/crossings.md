# Crossings of the operating ranges

The four corners of the specification pair slow transistors with the low supply and worst-case passives, and fast transistors with the high supply, cold and best-case passives. The specification's ranges also allow the crossings below, which each block's shortest bench was run at once, outside CI. benches/crossings.toml defines them on top of the project's configuration.

| Crossing | Transistors | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| fast_hot_low | ff | 1.08 V | 85 C | bcs |
| slow_passives_low | ss | 1.08 V | 85 C | bcs |
| fast_passives_high | ff | 1.32 V | -40 C | wcs |

Slow and cold at 1.08 V is the locked corner slow_cold, so it is not repeated here.

## Runs

All from the schematic, on commit eb8884e:

```
signoff sim benches/crossings.toml capbank lnta_noise loops carry --samples 0 -j 2 \
    --corner fast_hot_low,slow_passives_low,fast_passives_high
signoff sim benches/crossings.toml mixer_ron latch --samples 0 -j 1 \
    --corner fast_hot_low,slow_passives_low,fast_passives_high
signoff sim benches/crossings.toml notch --samples 0 -j 1 \
    --corner fast_hot_low,slow_passives_low,fast_passives_high
```

`make crossings` runs the block benches in one call.

| Row | Limit | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| notch_hrr3_estimate | at least 24 dB | 26.98 | 26.72 | 26.99 |
| cascode_gm | at least 35 mS | 36.3 | 35.5 | 44.3 |
| lnta_saturation_margin | at least 20 mV | 43.1 | 91.0 | 62.6 |
| tia_phase_margin | at least 55 deg | 62.4 | 59.5 | 69.8 |
| lnta_cmfb_phase_margin | at least 45 deg | 63.2 | 62.1 | 53.8 |
| cmfb1_phase_margin | at least 45 deg | 140.6 | 139.2 | 124.4 |
| cmfb2_phase_margin | at least 45 deg | 68.7 | 68.0 | 62.8 |
| bank_range_low (C0) | at most 0.7 pF | 0.517 | 0.535 | 0.525 |
| bank_range_high (C63) | at least 2.22 pF | 3.05 | 3.07 | 3.67 |
| bank_resistance_small (R5) | at most 4 ohm | 2.99 | 2.80 | 2.31 |
| bank_settling_up | at most 5 ns | 3.09 | 3.11 | 3.38 |
| bank_settling_down | at most 5 ns | 3.06 | 3.06 | 3.36 |
| bank_carry_resistance | at most 1 % | 0.35 | 0.35 | 0.48 |
| bank_carry_capacitance | at most 0.3 % | 0.005 | 0.007 | 0.006 |
| lnta_noise | at most 4.39 dB | 3.87 | 3.80 | 3.10 |
| mixer_on_resistance | at most 50 ohm | 19.4 | 29.1 | 11.1 |
| latch_offset_nominal | at most 0.2 mV | 0.013 | 0.013 | 0.013 |
| latch_decision | at most 2.4 ns | 1.33 | 1.95 | 0.76 |
| latch_glitches | 0 | 0 | 0 | 0 |

Every row that these benches carry is met at the three crossings. The notch's HRR3 estimate stays under the 27 dB that the schematic keeps for extraction, as it does at slow (open item notch_margin). The carry rows compare against a bank given the same clamp pulse, so the clamp's release (carry31_up_release_r_pct, 30 to 46 %) is not in them; it is an open item of its own.

## Calibration tone

caltone ran at the three crossings on commit b511af0, from the schematic:

```
signoff sim benches/crossings.toml caltone --samples 0 -j 3 \
    --corner fast_hot_low,slow_passives_low,fast_passives_high
```

| Row | Limit | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| calibration_tone_compression | at least 150 mV | 194.9 | 205.3 | 162.6 |
| calibration_tone_headroom | at least 0 mV | 62.7 | 53.9 | 89.1 |
| caltone_code | | 32 | 32 | 26 |

Both rows are met. At fast_passives_high the LNTA's output current reaches 1 dB of compression at 162.6 mV, the closest of all the corners and crossings to the 150 mV tone.

## Detector

detlatch ran at the three crossings on commit b511af0, with the core's schematic:

```
signoff sim benches/crossings.toml detlatch --schematic --samples 0 -j 3 \
    --corner fast_hot_low,slow_passives_low,fast_passives_high
```

| Row | Limit | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| detector_preamp_gain | at least 2 | 2.74 | 2.83 | 2.74 |
| detector_reading | at least 150 mV | 313.0 | 210.4 | 334.7 |
| detector_noise | at most 1.3 % | 1.19 | 1.43 | 0.91 |
| detector_linearity | within 2 % | -0.02 | 2.31 | -0.03 |
| detector_decisions | 0 wrong | 0 | 0 | 0 |
| detector_carry | at most 1 % | 1.19 | 2.20 | 2.97 |
| smallest decision margin (dv) | | 12.8 mV | 8.7 mV | 20.7 mV |
| n_window | | 8 | 8 | 5 |

Every decision is right at the three crossings. The noise estimate and the linearity miss at slow_passives_low, and the carry misses at all three. The same rows miss at some of the locked corners (open item frontend:spec:detector_* in signoff/pending).

## Whole circuit

frontend ran at the three crossings on commit d3c0701, on the extracted core, with the search's present schedule (the next trial's code in the compare cycle):

```
signoff sim benches/crossings.toml frontend --samples 0 -j 3 \
    --corner fast_hot_low,slow_passives_low,fast_passives_high
```

| Row | Limit | fast_hot_low | slow_passives_low | fast_passives_high |
|---|---|---|---|---|
| hrr3 | at least 24 dB | 28.54 | 28.93 | 28.01 |
| conversion_gain | at least 17 dB | 21.38 | 20.83 | 25.73 |
| power | at most 18 mW | 13.43 | 12.08 | 17.63 |
| calibration_transistors (miss) | at most 1 code | 0 | 1 | 0 |
| calibration_done | 1 | 1 | 1 | 1 |
| calibration_time | at most 600 ns | 525.0 | 575.1 | 525.0 |
| swept optimum, code left | | 25, 25 | 25, 24 | 19, 19 |

Every row is met. At fast_passives_high the power is 0.37 mW under its limit.

## Not run at the crossings

gainloss has not run at the crossings, and detlatch has not run there with the present schedule.
