# Crossing corners of the varactor banks

## 1 Crossings

The crossings pair the transistors with the opposite temperature and the
resistors and capacitors with the opposite process. ss_cold takes slow
transistors at −40 °C with fast passives. ff_hot takes fast transistors at
125 °C on the low rail with slow passives. CI runs the three locked corners
only, and the crossings are run once outside CI from
signoff/varbank_crossings.toml. That file includes the locked limits and the
cells and benches of signoff/varbank.cells.toml, which signoff/varbank.toml
also includes, and it holds no fault.

## 2 Corners

The table below gives the corners of the run. Both crossings take the slow
corner's rail and vreg. signoff also runs every locked corner, so the run
repeats tt, ss_hot and ff_cold.

| Corner | Process | vdd | vreg | Temperature | res and cap |
|---|---|---|---|---|---|
| ss_cold | ss | 1.08 V | 1.17 V | −40 °C | bcs |
| ff_hot | ff | 1.08 V | 1.17 V | 125 °C | wcs |
| tt | tt | 1.20 V | 1.20 V | 27 °C | typical |
| ss_hot | ss | 1.08 V | 1.17 V | 125 °C | wcs |
| ff_cold | ff | 1.32 V | 1.23 V | −40 °C | bcs |

## 3 Run

The figures come from `signoff run signoff/varbank_crossings.toml` of
2026-12-23 in a copy of the working tree that became the commit "Q benches on
resistance-extracted netlists, gate and source-drain wiring for Q, Q hand
check, crossing configuration", with C_typ at 638.02 fF. drc, lvs and pex
passed. The spec check failed on the misses of section 6, and the last line
read SIGNOFF FAIL, since the crossing file has no pending list of its own.
The values are those of the run's spec/values.csv.

## 4 Binding rows

The table below gives every binding row at every corner. A dash marks a
corner at which the row is not measured. The area is one figure for all
corners, 2802.6 µm² against at most 20000 µm².

| Row | Limit | ss_cold | ff_hot | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| ratio_1g | ≥ 2.0 | 2.525 | 2.545 | 2.538 | 2.486 | 2.582 |
| ratio_5g | ≥ 2.0 | 2.526 | 2.545 | 2.539 | 2.486 | 2.583 |
| slope_1g | ≤ 15 % | 153.82 missed | 144.25 missed | 139.41 missed | 109.45 missed | 191.03 missed |
| slope_5g | ≤ 15 % | 156.45 missed | 144.26 missed | 138.90 missed | 110.40 missed | 189.79 missed |
| q_mid | ≥ 15 | 23.33 | 28.16 | 29.10 | 25.92 | 30.92 |
| cmid_corner | ≤ 12 % | 12.066 missed | 3.326 | 0.0002 | 8.806 | 9.381 |
| cmid_typical | ≤ 0.5 %, tt | – | – | 0.0002 | – | – |
| ladder_current | ≤ 20 µA | 12.70 | 10.38 | 12.77 | 10.38 | 15.53 |
| junction | ≤ 0.3 V | 0.224 | 0.224 | 0.260 | 0.224 | 0.296 |
| charge_check | ≤ 5 %, tt | – | – | 0.466 | – | – |

## 5 Stretch rows

The stretch rows below gate nothing. mismatch and cl_noise are not measured,
since the mc and vco benches are not written yet.

| Row | Limit | ss_cold | ff_hot | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| conv_ratio_1g | ≥ 2.0 | 2.481 | 2.505 | 2.495 | 2.446 | 2.536 |
| conv_slope_1g | ≤ 15 % | 187.87 missed | 141.07 missed | 158.16 missed | 114.33 missed | 214.78 missed |
| conv_q_mid | ≥ 15 | 21.22 | 27.43 | 27.78 | 24.64 | 29.91 |
| rival_ratio_1g | ≥ 2.0 | 1.991 missed | 2.039 | 2.023 | 1.962 missed | 2.072 |
| rival_slope_1g | ≤ 15 % | 96.00 missed | 51.69 missed | 72.34 missed | 49.51 missed | 93.44 missed |
| rival_q_mid | ≥ 15 | 19.85 | 17.45 | 19.18 | 17.43 | 20.12 |

## 6 Misses

Three binding rows are missed at a crossing. slope_1g and slope_5g miss at
every corner and stay open in CI under their own pending rows. cmid_corner
misses at ss_cold only, where C at 0.6 V and 1 GHz falls 12.07 % under C_typ,
against 9.38 % at the worst CI corner. The three misses stay listed under the
pending row study:crossings with these figures.
