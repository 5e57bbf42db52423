# Attempt 4: the globally sized offset-biased bank

## 1 Bank

Four units in arrangement O, sized by the mixed-integer program over whole
units of doc/sizing.md, section 12, with the unit model of section 13. Each
unit's cap_cmim couples the tank to its source-drain net, the tuning line
drives the gates, and the unit's source-drain net and body are fed from one
ladder tap through strings of ten rppd segments.

The program first sized the bank below on the unit model fitted to two
extracted banks. design/calibration.toml keeps it as [first].

| Unit | Fingers | L (µm) | Tap (V) | Coupling per finger (fF) |
|---|---|---|---|---|
| U1 | 16 | 0.40 | 0 | 30 |
| U2 | 24 | 0.22 | 0.048 | 120 |
| U3 | 32 | 0.18 | 0.144 | 120 |
| U4 | 16 | 0.50 | 0.696 | 120 |

`make extraction` then fitted the model to three drawn banks, this one
among them, and `make sizing` sized the bank once more. The record holds the
second bank, given below.

| Unit | Fingers | L (µm) | Tap (V) | Coupling per finger (fF) |
|---|---|---|---|---|
| U1 | 12 | 0.40 | 0 | 30 |
| U2 | 32 | 0.22 | 0.072 | 120 |
| U3 | 32 | 0.18 | 0.168 | 120 |
| U4 | 16 | 0.50 | 0.696 | 120 |

## 2 Run

Both banks were drawn in the place of varbank_rival and measured by the
cvrival bench with `signoff sim signoff/varbank.toml cvrival` on
2026-12-24, the first on the tree of the commit "Mixed-integer bank drawn as
varbank_rival, unit model fitted on calibration banks, fault predictions of
the drawn offset bank" and the second on the tree of the commit "Offset bank
sized once more on a unit model fitted to its own extraction, and redrawn".

## 3 Figures

The table below gives the figures of both banks at each locked corner.

| Bank | Corner | ratio_1g | slope_dev_1g (%) | slope_dev_5g (%) | C at 0.6 V (fF) |
|---|---|---|---|---|---|
| first | tt | 2.176 | 77.5 | 82.6 | 628.8 |
| first | ss_hot | 2.130 | 46.3 | 48.7 | 629.7 |
| first | ff_cold | 2.178 | 81.6 | 79.2 | 640.3 |
| second | tt | 2.153 | 71.4 | 74.2 | 637.3 |
| second | ss_hot | 2.105 | 58.9 | 61.8 | 640.4 |
| second | ff_cold | 2.159 | 77.2 | 77.8 | 649.8 |

The second bank's worst figure over both frequencies and the three corners
is 77.8 %, against 82.6 % for the first.

## 4 Bound

No legal mix of offset-biased units comes under 43.8 % over the locked
corners at both frequencies, and the relaxed program over the kinds of unit
near its mix reaches 53.7 % (doc/sizing.md, sections 11 and 12).
