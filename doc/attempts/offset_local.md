# Attempt 3: the offset-biased bank of the local search

## 1 Bank

Five units in arrangement O. The tank drives each unit's source-drain net
through its own cap_cmim, the tuning line drives the gates, and each unit's
source-drain net and body are fed from one ladder tap through strings of ten
rppd segments.

| Unit | Fingers | L (µm) | Tap (V) | cmim side (µm) |
|---|---|---|---|---|
| U1 | 28 | 0.30 | 0 | 47.28 |
| U2 | 16 | 0.26 | 0.288 | 35.72 |
| U3 | 4 | 0.18 | 0.408 | 17.84 |
| U4 | 28 | 0.26 | 0.528 | 47.28 |
| U5 | 32 | 0.18 | 0.600 | 50.54 |

## 2 Run

The bank was drawn as varbank_rival and measured by the cvrival bench. The
per-corner figures come from `make datasheet` of 2026-12-23 on the tree
committed as "Junction bench swings the tank, varbank_lin resized for its
bodies' share of the swing". `signoff run signoff/varbank.toml` of
2026-12-24 on the tree of the commit "Mends: extraction reads raw files
through measure, one bisection for both programs, test raw written by the
test, runs named for the sizing figures" read rival_slope_1g from 49.51 to
93.44 % on the same cells. design/calibration.toml keeps the bank as
[local], to which the unit model of the offset-biased banks is fitted.

## 3 Figures

The table below gives the figures at each locked corner.

| Corner | ratio_1g | slope_dev_1g (%) | slope_dev_5g (%) |
|---|---|---|---|
| tt | 2.023 | 72.3 | 72.9 |
| ss_hot | 1.962 | 49.5 | 52.5 |
| ff_cold | 2.072 | 93.4 | 94.5 |

The bank misses the ratio rows at ss_hot as well as the slope rows.

## 4 Bound

No legal mix of offset-biased units comes under 43.8 % over the locked
corners at both frequencies (doc/sizing.md, section 11).
