# Sizing Study of the Varactor Banks

## 1 Method

The sizing code, tank/sizing.py, simulates sg13_lv_nmos in the form that
signoff extracts. Every device is one finger of 2 µm (ng = 1, rfmode=1,
pre_layout=0), and a bank is the sum of its fingers. `make sizing` runs the
study, rewrites design/varbank.toml and redraws the cells. The figures of
sections 2 to 6 come from the run named in section 8, and section 1 names
the runs that set the study's parasitics.

The study runs at the three locked corners and at two crossings of its own.
The crossings come before the crossings configuration of the sign-off and
are defined in the sizing code as follows.

| Corner | MOS | vdd (V) | vreg (V) | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| slow_cold | ss | 1.08 | 1.17 | −40 °C | bcs |
| fast_hot | ff | 1.08 | 1.17 | 125 °C | wcs |

Each unit C-V family holds one finger per ladder tap on its own tank source.
C is Im(I)/(2πfV) from .ac at 1 and 5 GHz on the 21-point tuning grid, and Q
is Im(Y)/Re(Y) at 5 GHz. Taps follow the corner's rail, and the tank DC
follows vreg. Each family carries the parasitics of its arrangement.

| Arrangement | Tank node and DC | Tuning line | Parasitics in the family |
|---|---|---|---|
| A | G at vreg | SD | 0.836 fF of tank wiring per finger |
| C | SD at vreg/2 | G | tank wiring, and the model's source-drain junctions on the tank |
| O | SD pin at vreg, through a cap_cmim | G | tank wiring, the cmim, a feed of 103 kΩ to the source-drain net and another to the body, the kit's dpwdnw island diode, 1.0 fF per finger on the source-drain net and 0.8 fF on the body |

The tank wiring per finger is the G net of the initial varbank_lin, 90.3 fF
over 108 fingers, read from `signoff run signoff/varbank.toml` on the initial
record at commit e63b3da on 2026-12-23. The source-drain and body wiring of
arrangement O come from a later `signoff run` on the same day, which
extracted the first drawn varbank_rival from the initial record in the sized
format, about 18 fF and 15 fF per 18-finger unit to nets at AC ground. That
run's tree was not committed, and its record is kept as
tests/cases/record_initial.toml.
The island diode takes each finger's share of a nine-finger half-unit island
of 5.10 × 9.02 µm.

## 2 Body effect

The Vth-shift test sweeps one finger at L = 0.22 µm with VSB from −0.3 to
1.3 V in 0.1 V steps and the drain 50 mV above the source. Vth is the gate
voltage at 100 nA per square. The code refuses a sweep point whose body is
more than 0.3 V forward, and it reports that refusal or a failed deck as a
failure of the Vth-shift test. A least-squares fit gives Vth0, γ and 2φF, and
the test passes when Vth rises at every step and the fit predicts every shift
from VSB = 0 within 5 mV. `make vth-shift` runs the test alone, and `make
test` runs it in CI.

The fit at each locked corner is given below.

| Corner | Vth0 (V) | γ (V^½) | 2φF (V) | Worst shift error (mV) | Shift from −0.3 to 1.2 V (mV) |
|---|---|---|---|---|---|
| tt | 0.3417 | 0.2556 | 0.794 | 0.10 | 181 |
| ss_hot | 0.3223 | 0.2607 | 0.679 | 0.17 | 197 |
| ff_cold | 0.3351 | 0.2500 | 0.861 | 0.07 | 172 |

γ lies at the upper end of the plan's scoping range, and the shift is slightly
larger than the 0.15 to 0.17 V that the plan expected.

## 3 Search

A candidate is a list of units, each with a finger count, an L and a tap, and
in arrangement O a cmim per finger. Every candidate holds the 108 fingers of
the initial bank, so that the banks stay comparable with varbank_conv. Its
score is the worst slope deviation over both frequencies and all five
corners, plus a steep penalty for each other binding row that it misses. The
rows judged are ratio_1g, ratio_5g, cmid_corner with C_typ at tt, junction,
q_mid without wiring resistance, and area from an estimate of the drawn
cell. Every candidate uses the record's ladder, whose current is simulated
at each corner and stays within the 20 µA limit (section 7).

The junction rule takes the tank at its trough with a 0.3 V single-ended
swing. In arrangement A the tank drives gates only, but each body hangs on a
ladder tap of about 20 kΩ and follows the tank through the gate and wiring
capacitance. The figure is therefore the highest body tap, raised by 0.09 of
the swing, less the lowest tuning voltage. That share comes from the
junction bench on the first drawn varbank_lin (section 7). In arrangement C
it is the highest body tap less vreg/2 less the swing. In arrangement O it
is the most forward instantaneous bias of any finger's source-drain to body
or body to nBuLay junction in a 3 ns transient with a 0.3 V sine on the
tank.

The search climbs by steepest descent over single steps, which move one tap
by one ladder node, one L to the next of 0.15, 0.18, 0.22, 0.26 and 0.30 µm,
two fingers from one unit to another, or the cmim to the next of 30, 60 and
120 fF per finger. It starts from equal units with even taps at each unit
count and restarts four times from seeded random steps away.

## 4 Attempts

The three attempts of the plan were run. Each line below gives the worst
figure over the five corners.

| Attempt | Bank | ratio_1g | ratio_5g | slope_1g (%) | slope_5g (%) | cmid (%) | junction (V) | q_mid | Area (µm²) | Rows missed |
|---|---|---|---|---|---|---|---|---|---|---|
| 1, thesis recipe, A | 6 × 18 fingers at 0.22 µm, taps 0 to 0.336 V in steps of 48 to 72 mV | 2.55 | 2.55 | 261 | 261 | 11.7 | 0.297 | 28.6 | 3152 | slope_1g, slope_5g |
| 1, thesis recipe, C | 6 × 18 fingers at 0.22 µm, taps 0 to 0.552 V | 1.73 | 1.72 | 3446 | 3415 | 3.4 | 0.292 | 34.3 | 3152 | ratio_1g, ratio_5g, slope_1g, slope_5g |
| 2, optimised, A | see section 5 | 2.46 | 2.46 | 192 | 191 | 12.0 | 0.297 | 28.4 | 2807 | slope_1g, slope_5g |
| 2, optimised, C | 8 units of 4 to 20 fingers, L 0.15 to 0.30 µm, taps 0 to 0.552 V | 2.01 | 2.00 | 2727 | 2807 | 3.6 | 0.292 | 31.9 | 4016 | ratio_5g, slope_1g, slope_5g |
| 3, offset-biased, O | see section 5 | 2.00 | 2.00 | 96 | 96 | 11.3 | 0.230 | 29.1 | 19542 | slope_1g, slope_5g |

No attempt reaches the 15 % slope rows. In arrangement A the body steps move
each unit's transition by only a few millivolts, since the gates sit on the
tank and the steps are compressed by n′/(1 + n′). Units of shorter L move
their transitions further than the taps do, which is why the optimised bank
mixes L from 0.15 to 0.30 µm. In arrangement C the transitions lie near
1.0 V at the top of the grid and the source-drain junctions load the tank,
so both ratio and slope fail. Arrangement O spreads the transitions by its
full taps, but no unit can start below a tune voltage of about 0.3 V, where
a 0 V tap puts its transition. The grid from 0.2 V therefore begins on a
flat stretch, and the best O bank still deviates by 96 %. Its cmim, feeds and
island well hold its ratio at the 2.0 limit.

The study isolated the island well of arrangement O as the plan's second
review asked. Six equal O units at tt read a ratio_1g of 1.36 with each body
on its own source-drain net and 1.90 with each body on its own feed.

## 5 Choice

varbank_lin stays the body-biased bank, attempt 2 in arrangement A. The
offset-biased bank misses the slope rows as well, so the condition for
moving it into varbank_lin does not hold. It becomes varbank_rival, attempt 3.

varbank_lin has the five units below, U1 lowest. U2 and U3 share a tap, as do
U4 and U5, and units on one tap share one body net.

| Unit | Fingers | L (µm) | Body tap (V) |
|---|---|---|---|
| U1 | 20 | 0.15 | 0.024 |
| U2 | 30 | 0.15 | 0.168 |
| U3 | 14 | 0.18 | 0.168 |
| U4 | 16 | 0.26 | 0.336 |
| U5 | 28 | 0.30 | 0.336 |

varbank_rival has the five units below, each with its own cmim of 120 fF per
finger and its body fed from its own source-drain tap.

| Unit | Fingers | L (µm) | Tap (V) | cmim side (µm) |
|---|---|---|---|---|
| U1 | 28 | 0.30 | 0 | 47.28 |
| U2 | 16 | 0.26 | 0.288 | 35.72 |
| U3 | 4 | 0.18 | 0.408 | 17.84 |
| U4 | 28 | 0.26 | 0.528 | 47.28 |
| U5 | 32 | 0.18 | 0.600 | 50.54 |

The predicted figures of varbank_lin at each corner are given below. The
wiring headroom is the tank wiring that may still be added before a ratio
falls to 2.0, and the series budget is the wiring resistance that takes
q_mid to 15. Both restate the plan's wiring budget in the form that every
bench uses.

| Corner | ratio_1g | slope_1g (%) | C(0.6 V) (fF) | cmid (%) | junction (V) | q_mid | Wiring headroom (fF) | Series budget (Ω) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.51 | 140 | 640.5 | 0 | 0.263 | 39.3 | 146 | 2.05 |
| ss_hot | 2.46 | 109 | 583.9 | 8.8 | 0.229 | 32.4 | 128 | 1.96 |
| ff_cold | 2.55 | 192 | 700.7 | 9.4 | 0.297 | 44.9 | 163 | 2.02 |
| slow_cold | 2.49 | 154 | 563.7 | 12.0 | 0.229 | 28.4 | 140 | 1.78 |
| fast_hot | 2.51 | 144 | 661.7 | 3.3 | 0.229 | 37.9 | 150 | 1.94 |

The predicted figures of varbank_rival at each corner are given below.

| Corner | ratio_1g | slope_1g (%) | C(0.6 V) (fF) | cmid (%) | junction (V) | q_mid | Wiring headroom (fF) | Series budget (Ω) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.07 | 72 | 660.0 | 0 | 0.226 | 35.1 | 32 | 1.84 |
| ss_hot | 2.00 | 49 | 677.6 | 2.7 | 0.220 | 29.1 | 1 | 1.52 |
| ff_cold | 2.12 | 94 | 656.5 | 0.5 | 0.230 | 40.0 | 57 | 2.02 |
| slow_cold | 2.04 | 96 | 630.8 | 4.4 | 0.223 | 37.9 | 18 | 2.03 |
| fast_hot | 2.08 | 52 | 734.4 | 11.3 | 0.228 | 29.9 | 40 | 1.45 |

The rival's ratio stands at its limit at ss_hot with less than 1 fF of
headroom. Any wiring beyond the sizing's estimate takes it under 2.0 there.

## 6 Faults

The study predicts the slope deviation of each linearized bank with each
slope fault. A tap short joins two neighbouring taps and stretches the
ladder's other steps, and a halved unit keeps half its fingers. The worst
slope deviation over the corners is given below.

| Fault | varbank_lin (%) | varbank_rival (%) |
|---|---|---|
| none | 192 | 96 |
| tap_short U1-U2 | 197 | 97 |
| tap_short U2-U3 | | 97 |
| tap_short U2-U4 | 214 | |
| tap_short U3-U4 | | 97 |
| tap_short U4-U5 | | 175 |
| half_width U1 | 207 | 153 |
| half_width U2 | 209 | 124 |
| half_width U3 | 197 | 96 |
| half_width U4 | 187 | 113 |
| half_width U5 | 189 | 97 |

In varbank_lin a tap is named by its first unit, so tap_short U2-U4 joins the
tap of U2 and U3 to the tap of U4 and U5.

The slope row catches a fault only when it is met. Since neither bank meets
the slope rows, no fault of either kind would turn a passing slope row into
a failing one, and the tap_short and half_width slope entries stay on
signoff/pending with that reason. The sign-off catches both faults on
cmid_typical instead, through its tap_short_cmid and half_width_cmid
entries.

## 7 Ladder and junction against the benches

The ladder is 50 rppd segments of 0.5 × 3.4 µm, 93.3 kΩ nominal. The study
simulates the same string at each corner, and the ladder bench of the
sign-off measures the extracted varbank_lin. The bench figures below come
from the bench run of section 8.

| Corner | Sizing (µA) | Ladder bench (µA) | Hand value (µA) |
|---|---|---|---|
| tt | 12.86 | 12.77 | |
| ss_hot | 10.46 | 10.38 | |
| ff_cold | 15.64 | 15.53 | 15.64 |

The hand value at ff_cold takes 234 Ω per square at bcs with the model's
temperature terms at −40 °C, over W + 12 nm, and 70 Ω per segment of head
resistance with its own temperature term.
tests/test_benches.py holds the ladder bench to it within 2 %.

The bench reads 0.7 % under the hand value for two reasons. The drawn ladder
joins its segments through 46 links of 30.3 Ω each, 1.39 kΩ in all, and the
extracted rppd carries postsim=1, which takes 9 Ω off each of its 100 heads.
On a copy of the bench's ff_cold deck, ngspice reads 15.82 µA with the
links set to 1 mΩ and 15.64 µA with postsim=0 as well, the hand value.

The junction bench reads every body net of the extracted varbank_lin, with
the island wells added, in two ways. A DC sweep of the tuning line holds the
tank at vreg less the 0.3 V swing. Three transients at tuning voltages of
0.1, 0.6 and 1.1 V swing the tank by 0.3 V at 1 GHz around vreg for 24 ns
and read the last 2 ns. The figure is the most forward bias of either. In
arrangement A the DC tank level moves no junction, since the tank drives
gates only, but each body hangs on its ladder tap and follows the swing.

The first drawn varbank_lin, with its top tap at 0.360 V, read 0.260, 0.224
and 0.296 V at tt, ss_hot and ff_cold in the DC sweep alone, equal to the
sizing's figures of that time. The transients read 0.2795, 0.2421 and
0.3164 V, a miss at ff_cold. There the top body swung 40 mV peak to peak at
0.1 V. A 5 GHz transient of 20 to 60 ns on the same netlist read 0.3166 to
0.3217 V under Gear, with the figure moving with the time step between 1
and 10 ps, and 0.3229 V under the trapezoidal rule. The 1 GHz figure held
within 0.2 mV from 2 to 10 ps. The bench takes
1 GHz for that reason. The sizing now raises each body of arrangement A by
0.09 of the swing, which covers the 5 GHz spread, and the resized bank tops
out at 0.336 V.

The table below gives the resized bank.

| Corner | Sizing (V) | Junction bench (V) |
|---|---|---|
| tt | 0.263 | 0.2556 |
| ss_hot | 0.229 | 0.2207 |
| ff_cold | 0.297 | 0.2902 |

The bench reads 7 to 8 mV under the sizing, whose share of the swing is
taken at its 5 GHz bound. At ff_cold the transient lifts the top body 20.6
mV over its DC tap.

The drawn areas differ from the estimate. varbank_lin measures 2972.6 µm²
against 2807 µm² estimated, 6 % over, and varbank_rival 16447 µm² against
19542 µm², 16 % under. The estimate was fitted before the Q bench step
redrew the gate and source-drain wiring and packed the rival's couplers on
two shelves over folded feed strings. tests/test_sizing.py compares the
estimate with both drawn banks and lists the rival as a miss.

## 8 Run

The sizing figures above come from one run of `make sizing` on 2026-12-23
on the tree of the commit "Junction bench swings the tank, varbank_lin
resized for its bodies' share of the swing", which wrote design/varbank.toml
with its predicted figures. Its tables are written to build/sizing/report.md.
The same run reproduced the earlier record exactly before the body's share
was added. The bench figures and drawn areas of section 7 come from `signoff
run signoff/varbank.toml` on that tree on the same day. The figures of the
first drawn varbank_lin come from `signoff sim signoff/varbank.toml
junction` on its cells, with the new bench, and from ngspice on copies of
that bench's ff_cold deck.

## 9 Limits of the study

The study takes a 0.3 V single-ended swing. The test core that bounds the
swing over the corners and crossings is not built yet, so the junction
figures of every arrangement rest on that value.

q_mid is predicted without wiring resistance. The series budget in section 5
is what the layout may add, and the Q benches measure the extracted bank.

The area of each candidate is an estimate, fitted within about 10 % to 91
trial records of 4 to 10 units drawn by tank.varbank before the Q bench
step. Those trial records are not kept in the repository. The present
layout code draws varbank_rival 16 % under its estimate (section 7). The
search held every O candidate's estimate under the 20000 µm² of the area
row, so it never scored the O banks whose estimate passed that limit but
whose drawn area would not. The sign-off measures the drawn area.

Extraction writes no p-well to nBuLay diode. The C benches of the sign-off
add one kit dpwdnw diode per drawn island from cells/varbank_lin.wells.spice
and cells/varbank_rival.wells.spice, sized to the island's p-well area and
perimeter. The study models the well less closely. Its arrangement A
families carry no well at all. Its arrangement O families give each finger
one ninth of an island through mf, and the kit's diode then subtracts its
3 µm perimeter allowance once per finger, so most of the sidewall drops out.
The cvrival bench of the bench run of section 8 reads a ratio_1g of 2.02 at
tt where the study predicted 2.07, and the cv bench reads 2.54 for
varbank_lin where it predicted 2.51.

## 10 Junction areas of the extracted netlists

The netlists that signoff extracts carry as=0 and ps=0 on every sg13_lv_nmos
finger. Each finger's source and drain lie on one net, and Magic then writes
one terminal's share of the strips beside the finger on ad and pd, which
over an island is half of the drawn junction. The kit's sg13_lv_nmos
subcircuit takes an as at or below 1e-50 as absent. It then computes both
sides from its own defaults, w·z1 = 0.68 µm² a side for a 2 µm finger, and
drops Magic's ad and pd. In arrangement O these junctions load the tank
through the source-drain nets, and in arrangement A they sit on the tuning
line. The sign-off keeps the netlists as signoff extracts them, and the
pending row tool:junction_areas holds the difference.

`make areas` runs tank/areas.py, the project's own check that stands in
while that row is open. It extracts varbank_rival and varbank_lin with
`signoff extract`, writes a copy of each netlist in which every finger's as
and ps equal its ad and pd, and compares the sum of ad and as with the drawn
diffusion, the Activ beside the gates in build/gds. The check fails when the
copy differs from the drawing by more than 1 %, the size tolerance of
signoff's LVS. It then runs the cvrival and qrival benches on varbank_rival
and the cv and q benches on varbank_lin, at tt, ss_hot and ff_cold, on both
netlists. Each run assembles the bench's deck, the corner's model libraries
and parameters and the netlist in the order of the run.sp that signoff
writes, runs the bench's post script, and uses one ngspice thread and a
folder of its own under build/areas.

Copying ad and pd to the source side restores the drawn area. A tiny nonzero
as would keep Magic's half alone. An even split of ad and pd between the two
sides keeps that half as well, and it also drops the STI edge of the inner
strips, since the kit's PSP junction model takes each side's ps less the
finger width as that edge. In the copy the two end fingers of an island
trade their end and inner shares, which leaves the total of each net as
drawn.

The table below gives the junction areas of both banks, dummy fingers
included.

| Cell | Fingers | Drawn (µm²) | ad as extracted (µm²) | Kit defaults as extracted (µm²) | Copy (µm²) | Copy against drawn |
|---|---|---|---|---|---|---|
| varbank_rival | 136 | 110.80 | 55.40 | 184.96 | 110.80 | 0.00 % |
| varbank_lin | 128 | 104.72 | 52.36 | 174.08 | 104.72 | 0.00 % |

The kit's defaults put 1.66 to 1.67 times the drawn area on each bank. The
table below gives the bench figures on the netlists as extracted and on the
copies.

| Bank | Corner | ratio_1g as extracted | ratio_1g copy | slope_dev_1g as extracted (%) | slope_dev_1g copy (%) | q_mid_5g as extracted | q_mid_5g copy |
|---|---|---|---|---|---|---|---|
| varbank_rival | tt | 2.023 | 2.148 | 72.3 | 72.3 | 19.18 | 20.47 |
| varbank_rival | ss_hot | 1.962 | 2.095 | 49.5 | 48.9 | 17.43 | 18.81 |
| varbank_rival | ff_cold | 2.072 | 2.190 | 93.4 | 93.5 | 20.12 | 21.23 |
| varbank_lin | tt | 2.544 | 2.550 | 140.8 | 140.9 | 27.85 | 27.82 |
| varbank_lin | ss_hot | 2.491 | 2.497 | 109.8 | 109.8 | 24.77 | 24.74 |
| varbank_lin | ff_cold | 2.588 | 2.594 | 193.0 | 193.1 | 29.61 | 29.59 |

With the drawn areas, varbank_rival gains 0.12 to 0.13 in ratio_1g and 1.1
to 1.4 in q_mid_5g, and cvrival reads 2.095 at ss_hot, above the 2.0 of
rival_ratio_1g. Its slope deviation moves by 0.6 points at most.
varbank_lin gains 0.006 in ratio_1g and loses 0.03 at most in q_mid_5g,
since its junctions sit on the tuning line.

These are not sign-off figures. They come from one run of `make areas` on
2026-12-23 on a working tree whose tank/areas.py, cells and benches are
those of the commit "Slope bound by linear program, junction-area check".
On the netlists as extracted the run repeats the signed-off figures of
doc/varbank_lin.md.

## 11 The slope bound

The slope bound is the least worst-corner slope deviation that any
non-negative mix of unit curves reaches with the ratio at 2.0 at both
frequencies. Since the summed C-V is linear in the finger counts, tank/program.py
finds it by 40 bisection steps on a linear program solved by HiGHS, and
the last infeasible step proves it to far below 0.1 point. `make bound`
builds the dictionaries and writes the bounds to build/sizing/bound.md.

Each dictionary holds every legal unit of one finger in the form of the
study's families. L runs over 0.13, 0.15, 0.18, 0.22, 0.26, 0.30, 0.40, 0.50
and 1.00 µm. Taps run over the ladder's nodes, up to 1.08 V in arrangement O,
and follow each corner's rail. Arrangement O takes the cmim at 30, 60 and
120 fF per finger with both feeds, the island diode and the wiring. A unit is
legal when its junction figure of section 3 stays within 0.3 V at every
corner and crossing. The reduced dictionaries leave out one parasitic at a
time at 120 fF per finger, with the coupler replaced by 1 nF.

The table below gives the bounds.

| Arrangement | Left out | Couplings (fF) | Corners and crossings, 1 and 5 GHz (%) | Locked corners, 1 and 5 GHz (%) | Locked corners, 1 GHz (%) |
|---|---|---|---|---|---|
| A | nothing | | 113.8 | 113.8 | 109.8 |
| A | wiring | | 113.8 | 113.8 | |
| C | nothing | | 1455.2 | 594.2 | 451.1 |
| O | nothing | 30, 60, 120 | 91.7 | 43.8 | 14.3 |
| O | nothing | 120 | 92.8 | 51.5 | |
| O | coupler | 120 | 93.0 | 53.6 | |
| O | well | 120 | 94.3 | 51.9 | |
| O | wiring | 120 | 89.3 | 49.7 | |

No arrangement reaches the 15 % of the slope rows at both frequencies. The
offset-biased bank comes closest, at 43.8 % over the locked corners, where
the slope rows are judged. The crossings of the study take it to 91.7 %.
The 5 GHz curves cost most of the rest, since at 1 GHz alone the same
dictionary reaches 14.3 % on the locked corners with units of L = 0.13 to
0.22 µm spread over taps from 0.26 to 0.53 V. With both frequencies the mix
of the locked corners puts 71 % of the fingers on L = 0.13 µm units at 0.648
and 0.672 V and most of the rest on L = 0.50 and 1.00 µm units.
Leaving out any one parasitic moves the bound by less than 3 points. The
body-biased bank cannot come under 109.8 %, since its body steps move each
transition by a few millivolts only.

The bounds come from one run of `python -m tank.sizing bound` on 2026-12-23
on the tree of the commit "Slope bound by linear program, junction-area
check", with the families of the study's cache and the new ones that it
simulated.

## 12 The bank to draw

A mixed-integer program of tank/program.py sizes the offset-biased bank to
draw from whole units. Each kind of unit has one L, one tap, one coupling per
finger and 4, 8, 12, 16, 24 or 32 fingers, and the program counts the units
of each kind, at most 8 in the bank. The C-V of a unit comes from its
finger's family through the unit model of section 13, so each unit carries
its fixed inner wiring and its share of what extraction adds. The kinds come
from two relaxed programs over single fingers, one on the locked corners and
one on the corners and crossings. Each unit that either uses gives its L and
every tap within two ladder nodes, with any coupling.

The program fixes C at tt, 1 GHz and 0.6 V to 645 fF ± 2 %, the C of
varbank_lin, so that either bank fits one tank. It holds the ratio at 2.1 at
both frequencies, a margin of 0.1 over the row for what the unit model may
miss, and q_mid at 16.5, 1.1 times the row, at every corner and crossing. The
Q row is a bound on the summed conductance. It takes 1.14 Ω of series wiring,
what the drawn varbank_rival adds. Its qrival bench reads 19.2 at tt, in the
clean-clone run that gives its cvrival figures below, where its families
give 35.1 (section 5).

The worst slope deviation over the settings is a ratio of linear forms in
the unit counts. Each round therefore solves one mixed-integer program for
the least excess of any central difference over the last round's deviation
times its setting's slope, counted in the last bank's slopes. A bank with a
negative excess beats the last one, and the rounds stop when none does, or
after 8 rounds. Each program stops after 20000 branch-and-bound nodes, and
its bank is checked against every row before it is taken. The first round
starts from the relaxed program, whose unit counts may be fractions, so no
drawn bank can come under the relaxed figure.

`make sizing` runs the bound of arrangement O and this program on the locked
corners, where the slope rows are judged, and writes the bank to the
[offset] table of design/varbank.toml with its predicted figures. The table
below gives the bank.

| Unit | Fingers | L (µm) | Tap (V) | Coupling per finger (fF) |
|---|---|---|---|---|
| U1 | 16 | 0.40 | 0 | 30 |
| U2 | 24 | 0.22 | 0.048 | 120 |
| U3 | 32 | 0.18 | 0.144 | 120 |
| U4 | 16 | 0.50 | 0.696 | 120 |

The program predicts the figures of the table below. The relaxed program
reaches 53.7 % on the same kinds, and the area estimate is 12539 µm².

| Corner | ratio | Slope deviation (%) | q_mid with wiring | Junction (V) |
|---|---|---|---|---|
| tt | 2.165 | 82.2 | 17.7 | 0.241 |
| ss_hot | 2.118 | 48.7 | 16.3 | 0.235 |
| ff_cold | 2.167 | 80.9 | 18.4 | 0.244 |
| slow_cold | 2.129 | 102.4 | 17.3 | 0.235 |
| fast_hot | 2.167 | 54.1 | 16.8 | 0.241 |

The bank is not drawn as a cell yet. It stands 38 points above the bound of
section 11 on the locked corners, and the fixed parasitics of its units cost
most of that. The relaxed program spreads them over fractions of units, and
with them it reaches 53.7 % against the bound's 43.8 %. The drawn
varbank_rival reads 49.5 to 94.5 % over the locked corners in the cvrival
bench of `bash .ci/run` on a fresh clone of the commit "Sizing
study names the bank that make bound sizes over corners and crossings", so
the bank gains 12 points at its worst corner.

The first form of the program counted finger pairs of single-finger curves
near the bound's mix and bisected on feasibility programs. It found 358 % and
935 % in the run of section 11, since the bound's mix leans on L = 0.5 and
1.0 µm units that the Q row forbids, and a program that ran out of nodes
counted as infeasible. Searched near the relaxed mix with a single program,
it found 48.8 % on the locked corners in a run of 2026-12-23 on an
uncommitted working tree. That bank of 94 fingers in eight units read a
ratio_1g of 1.90 to 1.92 against 2.10 to 2.13 predicted, in `signoff sim
signoff/varbank.toml cvrival qrival` on the same day on a copy of the
project with that bank in the place of varbank_rival. This led to the unit
model of section 13. The bank is kept in design/calibration.toml.

`make bound` also sizes the bank over the corners and crossings. That run
moves U4 to 0.72 V and reads 97.3 % at its worst setting, slow_cold, where
the record's bank reads 102.4 %, and 88.9 % at tt against 82.2 %. The record
keeps the bank of the locked corners. The `make bound` run was made on
2026-12-23 on the same tree and took 39 min beside other runs.

The bank and its figures come from one run of `python -m tank.sizing study`
on 2026-12-23 on the tree of the commit "Offset bank sized over whole units
from a unit model fitted to extraction", with the unit model of section 13.
The same run rewrote the lin and rival tables unchanged.

## 13 Unit model from extraction

The families give each finger one eighteenth of a unit's island, feeds and
inner wiring. A scratch script, not kept, summed the capacitance on each
inner net of the extracted netlists of both banks of the `make extraction`
run below. It found 31 to 74 fF per inner node, about 30 fF of it whatever
the unit's size, so the families read low on small units. The unit model puts a fixed C on the inner node of each unit, less a
share per finger, behind the unit's coupler. A finger of the families is its
coupler in series with its inner node, so the model finds the inner node's C
from the finger's C and the coupler, adds the fixed part, and puts the
coupler back in series. The loss of the inner node is kept and seen through
the new divider.

`make extraction` fits the model. It draws each bank of
design/calibration.toml in the place of varbank_rival in a copy of the
project under build/sizing/extraction, and runs signoff's extraction and
cvrival bench on it and on the committed varbank_rival with `signoff sim`.
It then picks the fixed C and the share per finger that leave the least
squared C at 1 GHz over the grid and the locked corners. The C that the fit
leaves is shared over every unit of both banks. The G is taken from the bank
that left more of it per unit, so that the Q row errs on the safe side. The
result goes to design/offset_extraction.toml. These runs are not sign-off
runs.

The fit gives 26 fF less 1.05 fF per finger. The share per finger matches the
1.0 fF of source wiring that the families give each finger. The fit leaves
both banks within 7.3 fF of their extracted C over the grid and corners. The
G that it leaves is 220 to 235 µS on the bank of design/calibration.toml and
within 41 µS on varbank_rival.

`make extraction` then draws the [offset] bank of the record in the same way
and compares it with the model, which never saw it. The table below gives
both sets of figures.

| Corner | ratio_1g | slope_dev_1g (%) | slope_dev_5g (%) | C at 0.6 V (fF) | q_mid_5g |
|---|---|---|---|---|---|
| tt, predicted | 2.165 | 76.2 | 82.2 | 633.8 | 17.5 |
| tt, extracted | 2.176 | 77.5 | 82.6 | 628.8 | 18.1 |
| ss_hot, predicted | 2.118 | 46.1 | 48.7 | 634.6 | 16.2 |
| ss_hot, extracted | 2.129 | 46.3 | 48.7 | 629.7 | 16.7 |
| ff_cold, predicted | 2.167 | 80.9 | 79.8 | 645.6 | 18.2 |
| ff_cold, extracted | 2.178 | 81.6 | 79.2 | 640.3 | 18.7 |

The model predicts the extracted bank within 0.011 in ratio, 1.3 points in
slope deviation and 5.3 fF in C. Its Q reads 0.5 to 0.6 under the extracted
one, as the safe-side G intends.

The model rests on two banks. It is not yet checked on units longer than
1.00 µm, on couplings other than 30 and 120 fF per finger, or at the
crossings, which take the locked corner of their process. The loss that it
leaves is not explained. The bank of design/calibration.toml, with L = 0.50
and 1.00 µm units and 30 fF couplers, carries it, and varbank_rival does not.

These figures come from one run of `make extraction` on 2026-12-23 on the
tree of the commit "Offset bank sized over whole units from a unit model
fitted to extraction".
