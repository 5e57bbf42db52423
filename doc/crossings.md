# Crossing corners of the varactor banks

## 1 Crossings

The crossings pair the transistors with the opposite temperature and the
resistors and capacitors with the opposite process. ss_cold takes slow
transistors at −40 °C with fast passives. ff_hot takes fast transistors at
125 °C on the low rail with slow passives. CI runs the three locked corners
and the two high-rail corners of section 8, and the crossings are run once
outside CI from signoff/varbank_crossings.toml. That file includes the locked limits and the
cells and benches of signoff/varbank.cells.toml, which signoff/varbank.toml
also includes, and it holds no fault.

varbank_lin is the offset-biased bank of doc/sizing.md, section 5, and
varbank_rival the body-biased bank. varbank_conv follows varbank_lin's units
in the plain substrate.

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

The sizing study's crossings slow_cold and fast_hot are defined as ss_cold and
ff_hot are here.

## 3 Run

The figures come from `signoff run signoff/varbank_crossings.toml -j 2` of
2026-12-24, from 04:12 to 04:19, on the working tree of the change "varbank_lin
becomes the offset-biased bank, the body-biased bank becomes varbank_rival",
with C_typ at 637.29 fF. lock, drc, lvs and pex passed. The spec check
failed on the misses of section 6, and the last line read SIGNOFF FAIL, since
the crossing file has no pending list of its own. The values are those of the
run's spec/values.csv in build/signoff/varbank_crossings.

## 4 Binding rows

The table below gives every binding row at every corner. A dash marks a
corner at which the row is not measured. The area is one figure for all
corners, 13458.6 µm² against at most 20000 µm².

| Row | Limit | ss_cold | ff_hot | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| ratio_1g | ≥ 2.0 | 2.113 | 2.182 | 2.153 | 2.105 | 2.159 |
| ratio_5g | ≥ 2.0 | 2.124 | 2.204 | 2.161 | 2.113 | 2.161 |
| slope_1g | ≤ 15 % | 97.13 missed | 55.75 missed | 71.42 missed | 58.88 missed | 77.15 missed |
| slope_5g | ≤ 15 % | 96.85 missed | 47.99 missed | 74.20 missed | 61.83 missed | 77.75 missed |
| q_mid | ≥ 15 | 19.25 | 18.68 | 19.65 | 18.13 | 20.22 |
| cmid_corner | ≤ 12 % | 8.416 | 7.969 | 0.00007 | 0.483 | 1.959 |
| cmid_typical | ≤ 0.5 %, tt | – | – | 0.00007 | – | – |
| ladder_current | ≤ 20 µA | 12.70 | 10.38 | 12.77 | 10.38 | 15.53 |
| junction | ≤ 0.3 V | 0.2414 | 0.2476 | 0.2457 | 0.2421 | 0.2479 |
| charge_check | ≤ 5 %, tt | – | – | 1.157 | – | – |

The figures at tt, ss_hot and ff_cold equal those of `signoff run
signoff/varbank.toml` of 2026-12-24 03:57 on the same tree. The junction
row of this run swung the tank by 0.3 V. Since the test oscillator of
doc/vco.md set Va to 0.35 V, the bench reads 0.2817 to 0.2888 V at the
locked corners, and the crossings have not been run at that swing.

## 5 Stretch rows

The stretch rows below gate nothing. mismatch and cl_noise were not measured
in this run, which came before the mc and vco benches. doc/mismatch.md gives
the mismatch row and doc/vco.md the cl_noise row.

| Row | Limit | ss_cold | ff_hot | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| conv_ratio_1g | ≥ 2.0 | 3.042 | 3.068 | 3.065 | 2.990 | 3.126 |
| conv_slope_1g | ≤ 15 % | 168.05 missed | 170.48 missed | 160.62 missed | 125.84 missed | 221.54 missed |
| conv_q_mid | ≥ 15 | 12.22 missed | 14.44 missed | 15.64 | 12.36 missed | 18.46 |
| rival_ratio_1g | ≥ 2.0 | 2.530 | 2.550 | 2.544 | 2.491 | 2.588 |
| rival_slope_1g | ≤ 15 % | 153.99 missed | 145.04 missed | 140.85 missed | 109.75 missed | 193.03 missed |
| rival_q_mid | ≥ 15 | 22.42 | 26.90 | 27.85 | 24.77 | 29.61 |

The rival rows measure the body-biased bank. They repeat to the printed
digits the figures that the same bank read as varbank_lin in the crossing run
of 2026-12-23 on the tree committed as "Junction bench swings the tank,
varbank_lin resized for its bodies' share of the swing". In that run the
body-biased bank also missed cmid_corner at ss_cold with 12.026 %. The new
run prints no cmid figure of varbank_rival.

## 6 Misses

Two binding rows are missed, slope_1g and slope_5g, and each is missed at
every corner. At the crossings slope_1g reads 97.13 % at ss_cold and
55.75 % at ff_hot, and slope_5g 96.85 % and 47.99 %. ss_cold is the worst
corner of the run for both rows, 19 to 20 points above ff_cold, the worst CI
corner, at 77.15 % and 77.75 %. In CI both rows stay open under their own
pending rows. The misses at the crossings, slope_1g and slope_5g at ss_cold
and ff_hot, belong to the pending row study:crossings.

No other binding row is missed at any corner. cmid_corner reads 8.416 % at
ss_cold and 7.969 % at ff_hot against 12 %. The cmid_corner miss at ss_cold
of the run of 2026-12-23 belonged to the body-biased bank (section 5).

## 7 Sizing at the crossings

The sizing study predicts varbank_lin at slow_cold and fast_hot, which match
ss_cold and ff_hot (doc/sizing.md, section 5). The table below compares those
predictions with the run. The ratio is the lower of ratio_1g and ratio_5g and
the slope deviation the higher of slope_1g and slope_5g.

| Corner | ratio predicted | ratio extracted | Slope deviation predicted (%) | Slope deviation extracted (%) | q_mid predicted | q_mid extracted | Junction predicted (V) | Junction extracted (V) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 2.123 | 2.113 | 97.3 | 97.13 | 17.3 | 19.25 | 0.235 | 0.2414 |
| ff_hot | 2.181 | 2.182 | 56.1 | 55.75 | 16.9 | 18.68 | 0.241 | 0.2476 |

The unit model carries the extracted parasitics of the locked corner of each
crossing's process. It predicts the ratio within 0.010 and the slope
deviation within 0.4 points at both crossings.

## 8 Slow cold transistors on the high rail

No locked corner and no crossing pairs slow transistors with the 1.32 V
rail, although the specification's ranges allow it. There every ladder tap
sits 10 % above its nominal voltage and the threshold is at its highest,
so each unit's step of C sits furthest up the tuning axis.
signoff/varbank_high_rail.toml defines two corners for this case, and
signoff/varbank.toml and signoff/amplitude.toml include it. CI runs both
corners on every landing beside the locked ones, and every binding row and
every stretch row is judged there. The table below gives the corners.

| Corner | Process | vdd | vreg | Temperature | res and cap |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.32 V | 1.23 V | −40 °C | bcs |
| ss_cold_high_wcs | ss | 1.32 V | 1.23 V | −40 °C | wcs |

The sizing holds the ratio rows at both corners (doc/sizing.md, section
16). The table below gives the binding rows of varbank_lin there, from the
sign-off run of doc/varbank_lin.md, section 6, with the junction row at
Va = 0.36 V from the junction run that section names.

| Row | Limit | ss_cold_high | ss_cold_high_wcs |
|---|---|---|---|
| ratio_1g | ≥ 2.0 | 2.088 | 2.129 |
| ratio_5g | ≥ 2.0 | 2.104 | 2.142 |
| slope_1g | ≤ 15 % | 96.60 missed | 96.66 missed |
| slope_5g | ≤ 15 % | 96.65 missed | 96.71 missed |
| q_mid | ≥ 15 | 17.04 | 16.67 |
| cmid_corner | ≤ 12 % | 8.677 | 6.330 |
| ladder_current | ≤ 20 µA | 15.53 | 12.93 |
| junction | ≤ 0.3 V | 0.2545 | 0.2574 |

The slope rows are missed there as at every corner, and they stay open
under their pending rows. The bank drawn now has not been run at the
crossings ss_cold and ff_hot, whose figures in sections 3 to 7 belong to
attempt 4.

