# Attempts on the ratio with slow cold transistors on the high rail

## 1 Case

Slow transistors at −40 °C on the 1.32 V rail, with vreg at 1.23 V, lie
inside the specification's ranges, but no locked corner holds them.
signoff/varbank.toml runs them as ss_cold_high, with fast passives, and
ss_cold_high_wcs, with slow passives. The ladder taps are fractions of the
rail, so on the high rail each tap sits 10 % above its nominal voltage, and
the slow cold threshold is the highest of the ranges. Both move each
unit's step of C up the tuning axis.

The bank of attempt 5 (doc/attempts/offset_columns.md), with U4 on the
0.72 V tap, put U4's step above 1.1 V there. `signoff sim
signoff/varbank.toml cv` at both corners on 2026-12-24 at 23:51, on the tree
of the commit "Breakdown fails on a unit without fingers instead of reading
its junctions as zero", read the figures below.

| Corner | ratio_1g | ratio_5g | C(0.1 V) (fF) | C(0.6 V) (fF) | C(1.1 V) (fF) | cmid_dev (%) |
|---|---|---|---|---|---|---|
| ss_cold_high | 1.891 | 1.902 | 382.2 | 537.1 | 722.5 | 11.97 |
| ss_cold_high_wcs | 1.928 | 1.937 | 385.9 | 551.1 | 744.1 | 9.66 |

Both miss the ratio rows, whose limit is at least 2.0. The unit model of
doc/sizing.md, section 14, predicts 1.851 and 1.884 for the same bank, 0.04
under the bench, in a run of wide_bank without held corners from the
scratch script of section 3, which gave attempt 5 again.

A change of the bank was to be kept only if it left the slope rows, missed
at 51.2 to 70.6 % over the locked corners, within a tenth of that figure,
at most 77.7 %.

## 2 Attempt 1, ratio held with the full spare

The sizing of doc/sizing.md, section 16, held the ratio at both crossings
and both high-rail corners, with the spare of 0.1 over the row that it kept
at the locked corners. `make wide` of 2026-12-24 23:54 to 2026-12-25 01:01,
and `make sizing` of 00:26 to 01:03, gave the same bank of three units:
32 fingers at L = 0.22 µm on the 0.12 V tap with 120 fF per finger, 32 at
0.26 µm on 0 V with 120 fF and 24 at 0.26 µm on 0.528 V with 120 fF. The
program predicts a worst slope deviation of 80.6 % over the locked
corners, 14 % above the 70.7 % it predicts for attempt 5, and an estimated
area of 18305 µm². The model predicts the slope of attempt 5 within
0.6 point, so this bank lies past the tenth allowed. It was left out and
not drawn.

## 3 Attempt 2, ratio held with a spare of 0.05

The model reads the ratio of attempt 5 0.04 to 0.065 under its extraction
at all five corners above and in doc/sizing.md, section 15. A spare of 0.1
on top of that bias held the drawn banks about 0.16 above the row. Attempt
2 takes a spare of 0.05 at every corner. `make sizing` of 2026-12-25 01:31
to 01:42 gave three units of 32 fingers, given in the table below. In
exploratory runs of wide_bank from a scratch script, which is not kept,
spares of 0.03 and 0.05 gave the same bank, and holding the high rail alone
gave it too. A spare of 0 gave a bank predicted at 71.4 % with a junction
figure of 0.295 V, too near the 0.3 V row to draw. A spare of 0.05 without
the held corners gave 70.2 %, so holding the high rail costs about two
points.

| Unit | Fingers | L (µm) | Tap (V) | Coupling per finger (fF) |
|---|---|---|---|---|
| U1 | 32 | 0.30 | 0 | 30 |
| U2 | 32 | 0.22 | 0.12 | 120 |
| U3 | 32 | 0.26 | 0.528 | 60 |

The bank was drawn as varbank_lin and read by `signoff sim
signoff/varbank.toml cv q junction ladder` of 2026-12-25 01:45 on the
working tree of the change "The ratio held with slow cold transistors on
the high rail". The table below gives its figures at every corner.

| Corner | ratio_1g | ratio_5g | slope_dev_1g (%) | slope_dev_5g (%) | C(0.6 V) (fF) | cmid_dev (%) | q_mid_5g | junction (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.188 | 2.204 | 70.65 | 72.31 | 612.1 | 0.0002 | 18.18 | 0.2531 |
| ss_hot | 2.114 | 2.127 | 58.00 | 57.47 | 613.6 | 0.247 | 16.89 | 0.2469 |
| ff_cold | 2.242 | 2.260 | 71.95 | 72.09 | 620.4 | 1.358 | 18.91 | 0.2564 |
| ss_cold_high | 2.088 | 2.104 | 96.60 | 96.65 | 559.0 | 8.677 | 17.04 | 0.2475 |
| ss_cold_high_wcs | 2.129 | 2.142 | 96.66 | 96.71 | 573.4 | 6.330 | 16.67 | 0.2503 |

The bank meets both ratio rows at both high-rail corners. Its worst slope
deviation over the locked corners is 72.3 %, slope_5g at tt, 2.4 % above
attempt 5 and within the tenth allowed, so it became varbank_lin. Every
other binding row holds at every corner, cmid_corner now at 8.68 % where
attempt 5 read 11.97 %, and the junction row at 0.2564 V where attempt 5
read 0.2800 V, both at Va = 0.35 V.

The test oscillator swings this bank's tank to 0.359 V at ff_cold and
0.1 V, against 0.348 V on attempt 5, so the junction benches now take
Va = 0.36 V, where the row reads at most 0.2637 V. The stretch row cl_noise
fell from 11.48 to 7.19 dB and still holds. doc/varbank_lin.md, section 6,
gives the sign-off figures.
