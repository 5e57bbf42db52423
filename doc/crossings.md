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
2026-12-23 on the tree committed as "Junction bench swings the tank,
varbank_lin resized for its bodies' share of the swing", with C_typ at
645.06 fF. drc, lvs and pex passed. The spec check failed on the misses of
section 6, and the last line read SIGNOFF FAIL, since the crossing file has
no pending list of its own. The values are those of the run's
spec/values.csv.

## 4 Binding rows

The table below gives every binding row at every corner. A dash marks a
corner at which the row is not measured. The area is one figure for all
corners, 2972.6 µm² against at most 20000 µm².

| Row | Limit | ss_cold | ff_hot | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| ratio_1g | ≥ 2.0 | 2.530 | 2.550 | 2.544 | 2.491 | 2.588 |
| ratio_5g | ≥ 2.0 | 2.531 | 2.551 | 2.544 | 2.491 | 2.589 |
| slope_1g | ≤ 15 % | 153.99 missed | 145.04 missed | 140.85 missed | 109.75 missed | 193.03 missed |
| slope_5g | ≤ 15 % | 156.87 missed | 145.04 missed | 140.24 missed | 110.79 missed | 191.30 missed |
| q_mid | ≥ 15 | 22.42 | 26.90 | 27.85 | 24.77 | 29.61 |
| cmid_corner | ≤ 12 % | 12.026 missed | 3.320 | 0.00001 | 8.784 | 9.356 |
| cmid_typical | ≤ 0.5 %, tt | – | – | 0.00001 | – | – |
| ladder_current | ≤ 20 µA | 12.70 | 10.38 | 12.77 | 10.38 | 15.53 |
| junction | ≤ 0.3 V | 0.2224 | 0.2214 | 0.2556 | 0.2207 | 0.2902 |
| charge_check | ≤ 5 %, tt | – | – | 0.448 | – | – |

## 5 Stretch rows

The stretch rows below gate nothing. mismatch and cl_noise are not measured,
since the mc and vco benches are not written yet.

| Row | Limit | ss_cold | ff_hot | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| conv_ratio_1g | ≥ 2.0 | 2.484 | 2.509 | 2.499 | 2.449 | 2.541 |
| conv_slope_1g | ≤ 15 % | 186.04 missed | 139.80 missed | 156.98 missed | 112.34 missed | 214.18 missed |
| conv_q_mid | ≥ 15 | 20.56 | 26.28 | 26.70 | 23.65 | 28.73 |
| rival_ratio_1g | ≥ 2.0 | 1.991 missed | 2.039 | 2.023 | 1.962 missed | 2.072 |
| rival_slope_1g | ≤ 15 % | 96.00 missed | 51.69 missed | 72.34 missed | 49.51 missed | 93.44 missed |
| rival_q_mid | ≥ 15 | 19.85 | 17.45 | 19.18 | 17.43 | 20.12 |

## 6 Misses

Three binding rows are missed, and no other binding row is missed at any
corner. slope_1g misses at every corner, from 109.75 % at ss_hot to
193.03 % at ff_cold, and slope_5g from 110.79 % at ss_hot to 191.30 % at
ff_cold. Both stay open in CI under their own pending rows. cmid_corner
misses at ss_cold only, where C at 0.6 V and 1 GHz is 567.49 fF, 12.026 %
under C_typ, against 9.356 % at ff_cold, the worst CI corner. The three
misses stay listed under the pending row study:crossings with these
figures.
