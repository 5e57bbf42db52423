# Attempt 5: the offset-biased bank sized by column generation

## 1 Bank

Four units in arrangement O, sized by column generation and the
mixed-integer program over every legal whole unit of doc/sizing.md,
section 15, on the unit model refitted in section 14. The cell is drawn
with every coupler beside the others and the upper shelf over the feed
strings. The table below gives the units.

| Unit | Fingers | L (µm) | Tap (V) | Coupling per finger (fF) |
|---|---|---|---|---|
| U1 | 32 | 0.30 | 0 | 30 |
| U2 | 32 | 0.22 | 0.168 | 60 |
| U3 | 16 | 0.22 | 0.408 | 120 |
| U4 | 16 | 0.50 | 0.720 | 60 |

## 2 Run

The bank was drawn as varbank_lin and measured by `signoff sim
signoff/varbank.toml cv q junction charge ladder mc` on 2026-12-24 on the
tree of the commit "varbank_lin redrawn with its couplers off the feed
strings, and sized by column generation".

## 3 Figures

The table below gives its figures at each locked corner.

| Corner | ratio_1g | slope_dev_1g (%) | slope_dev_5g (%) | C at 0.6 V (fF) | q_mid_5g |
|---|---|---|---|---|---|
| tt | 2.209 | 69.3 | 70.6 | 610.1 | 18.38 |
| ss_hot | 2.168 | 51.2 | 52.4 | 619.3 | 17.03 |
| ff_cold | 2.192 | 70.0 | 69.4 | 614.6 | 19.00 |

Its worst figure over both frequencies and the three corners is 70.6 %,
against 78.0 % for the bank of attempt 4 as redrawn, so it became
varbank_lin.

## 4 Bound

No legal mix of offset-biased units comes under 43.8 % over the locked
corners at both frequencies, and the relaxed program over all 7284 kinds
of whole unit under the rows of the drawn bank reaches 54.6 %. The slope
rows stay out of reach.
