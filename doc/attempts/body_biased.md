# Attempt 2: the optimised body-biased bank

## 1 Bank

Five units in arrangement A, gates on the tank and sources and drains on the
tuning line, each body on an rppd ladder tap. The local search of the
sizing study chose the unit count, the widths, the taps and an L per unit.

| Unit | Fingers | L (µm) | Body tap (V) |
|---|---|---|---|
| U1 | 20 | 0.15 | 0.024 |
| U2 | 30 | 0.15 | 0.168 |
| U3 | 14 | 0.18 | 0.168 |
| U4 | 16 | 0.26 | 0.336 |
| U5 | 28 | 0.30 | 0.336 |

## 2 Run

The bank was drawn as varbank_lin and measured by the cv bench in `signoff
run signoff/varbank.toml` of 2026-12-24 on the tree of the commit "Mends:
extraction reads raw files through measure, one bisection for both programs,
test raw written by the test, runs named for the sizing figures". The
per-corner figures come from `make datasheet` of 2026-12-23 on the tree
committed as "Junction bench swings the tank, varbank_lin resized for its
bodies' share of the swing", whose cells are the same.

## 3 Figures

The table below gives the slope deviation at each locked corner.

| Corner | ratio_1g | slope_dev_1g (%) | slope_dev_5g (%) |
|---|---|---|---|
| tt | 2.544 | 140.8 | 140.2 |
| ss_hot | 2.491 | 109.8 | 110.8 |
| ff_cold | 2.588 | 193.0 | 191.3 |

The sign-off run of 2026-12-24 read slope_1g from 109.75 to 193.03 % and
slope_5g from 110.79 to 191.30 % over the three corners.

## 4 Bound

No mix of body-biased units in arrangement A comes under 113.8 % over the
locked corners at both frequencies (doc/sizing.md, section 11). The body
steps move each transition by a few millivolts only, since the gates on the
tank compress them by n′/(1 + n′).
