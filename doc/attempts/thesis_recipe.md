# Attempt 1: the thesis recipe

## 1 Bank

Six equal units of 18 fingers of 2 µm at L = 0.22 µm, with uniform body
steps over the usable body range. In arrangement A the gates sit on the tank
and the bodies on ladder taps from 0 to 0.336 V. In arrangement C the tank
drives the sources and drains and the taps run from 0 to 0.552 V. The recipe
follows the body-effect varactor thesis (Increasing the Linear Range of a
MOS Varactor Using the Body Effect), chapter 4, recomputed for the kit's
devices.

## 2 Run

The figures come from the sizing study, `make sizing` of 2026-12-23, on the
unit families of the extracted device form (doc/sizing.md, sections 4 and
8). Neither bank was drawn, so no sign-off bench measured them.

## 3 Figures

The table below gives the worst figure over the study's five corners.

| Arrangement | ratio_1g | ratio_5g | slope_1g (%) | slope_5g (%) | Rows missed |
|---|---|---|---|---|---|
| A | 2.55 | 2.55 | 261 | 261 | slope_1g, slope_5g |
| C | 1.73 | 1.72 | 3446 | 3415 | ratio_1g, ratio_5g, slope_1g, slope_5g |

## 4 Bound

The slope bound of arrangement A over the locked corners at both
frequencies is 113.8 %, and that of arrangement C is 594.2 %
(doc/sizing.md, section 11). Both lie far above the 15 % of the slope rows.
