# Sizing Study of the Varactor Banks

## 1 Method

The sizing code, tank/sizing.py, simulates sg13_lv_nmos in the form that
signoff extracts. Every device is one finger of 2 µm (ng = 1, rfmode=1,
pre_layout=0), and a bank is the sum of its fingers. `make sizing` runs the
study, rewrites design/varbank.toml and redraws the cells. The figures of
sections 2 to 6 come from the run named in section 8, and section 1 names
the runs that set the study's parasitics.

Until the swap of 2026-12-24, varbank_lin held the body-biased bank of
attempt 2 and varbank_rival an offset-biased bank. Where a run of that time
is given, the banks are named by their attempt, and the cell that held each
is named beside it.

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

The tank wiring per finger is the G net of the initial varbank_lin, a
body-biased bank, 90.3 fF over 108 fingers, read from `signoff run
signoff/varbank.toml` on the initial record at commit e63b3da on 2026-12-23.
The source-drain and body wiring of arrangement O come from a later `signoff
run` on the same day. It extracted the first offset-biased bank drawn as
varbank_rival, from the initial record in the sized format, and read about
18 fF and 15 fF per 18-finger unit to nets at AC ground. That run's tree was
not committed, and its record is kept as tests/cases/record_initial.toml.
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

γ lies at the upper end of the scoping range of the architecture, section
1.2, and the shift is slightly larger than the 0.15 to 0.17 V given there.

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
junction bench on the first drawn body-biased bank (section 7). In arrangement C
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

The first three attempts of the architecture, section 7, were run. Each line
below gives the worst figure over the five corners. Attempt 4, the offset-biased
bank sized over whole units, is given in section 12.

| Attempt | Bank | ratio_1g | ratio_5g | slope_1g (%) | slope_5g (%) | cmid (%) | junction (V) | q_mid | Area (µm²) | Rows missed |
|---|---|---|---|---|---|---|---|---|---|---|
| 1, thesis recipe, A | 6 × 18 fingers at 0.22 µm, taps 0 to 0.336 V in steps of 48 to 72 mV | 2.55 | 2.55 | 261 | 261 | 11.7 | 0.297 | 28.6 | 3152 | slope_1g, slope_5g |
| 1, thesis recipe, C | 6 × 18 fingers at 0.22 µm, taps 0 to 0.552 V | 1.73 | 1.72 | 3446 | 3415 | 3.4 | 0.292 | 34.3 | 3152 | ratio_1g, ratio_5g, slope_1g, slope_5g |
| 2, optimised, A | see section 5 | 2.46 | 2.46 | 192 | 191 | 12.0 | 0.297 | 28.4 | 2807 | slope_1g, slope_5g |
| 2, optimised, C | 8 units of 4 to 20 fingers, L 0.15 to 0.30 µm, taps 0 to 0.552 V | 2.01 | 2.00 | 2727 | 2807 | 3.6 | 0.292 | 31.9 | 4016 | ratio_5g, slope_1g, slope_5g |
| 3, offset-biased, O | 5 units of 4 to 32 fingers, L 0.18 to 0.30 µm, taps 0 to 0.600 V, 120 fF per finger | 2.00 | 2.00 | 96 | 96 | 11.3 | 0.230 | 29.1 | 19542 | slope_1g, slope_5g |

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

The study isolated the island well of arrangement O as case 2 of the second
review asked. Six equal O units at tt read a ratio_1g of 1.36 with each body
on its own source-drain net and 1.90 with each body on its own feed.

## 5 Choice

The sizing record carries the choice that `make compare` made under the
architecture, section 1.9, and tank/sizing.py names it in CHOSEN. `make
compare` of 2026-12-24 03:24, on the tree of the commit "Merge branch
'benches'", ran every bench of varbank_lin on both linearized banks. At that
time the offset-biased bank was still drawn as varbank_rival. Both banks met
every other binding row at every corner, and the worst slope deviation over
both frequencies and the three corners was 77.8 % for the offset-biased bank
against 193.0 % for the body-biased bank. The rule of section 1.9 therefore
takes the offset-biased bank.

The same run reports the supply pushing and the ladder-noise share of both
banks at 0.6 V, figures that no row judges and that the rule does not weigh.
The table below gives them at tt, ss_hot and ff_cold.

| Figure | Offset-biased bank | Body-biased bank |
|---|---|---|
| Pushing, 100 (dC/dVDD)/C with vreg fixed (%/V) | −10.79, −8.963, −11.24 | 1.127, 1.729, 0.5535 |
| Pushing against tuning, (dC/dVDD)/(dC/dVtune) | −0.1192, −0.1231, −0.1235 | −0.01384, −0.01554, −0.01193 |
| Ladder noise at 1 MHz referred to the tuning line (nV/√Hz) | 12.78, 14.2, 12.7 | 1.01, 1.36, 0.7491 |

Against the body-biased bank, the offset-biased bank's pushing against
tuning is 8 to 10 times larger and its ladder noise 10 to 17 times larger.

At that choice varbank_lin was the offset-biased bank of the mixed-integer
program, attempt 4 (section 12), and varbank_rival the optimised body-biased
bank, attempt 2 in arrangement A. Both were resized later. Section 16 gives
varbank_lin as drawn now, and the datasheet, section 1.2, gives varbank_rival.

The varbank_lin of attempt 4 had the four units below, U1 lowest. Each unit
had its own cmim between the tank pin and its source-drain net S1 to S4.
Each source-drain net and each body B1 to B4 was fed from the unit's ladder
tap through its own string of ten rppd segments of about 103 kΩ.

| Unit | Fingers | L (µm) | Tap (V) | Coupling per finger (fF) | cmim side (µm) |
|---|---|---|---|---|---|
| U1 | 12 | 0.40 | 0 | 30 | 15.44 |
| U2 | 32 | 0.22 | 0.072 | 120 | 50.54 |
| U3 | 32 | 0.18 | 0.168 | 120 | 50.54 |
| U4 | 16 | 0.50 | 0.696 | 120 | 35.72 |

The varbank_rival of attempt 2 had the five units below, U1 lowest. U2 and
U3 shared a tap, as did U4 and U5, and units on one tap shared one body net.

| Unit | Fingers | L (µm) | Body tap (V) |
|---|---|---|---|
| U1 | 20 | 0.15 | 0.024 |
| U2 | 30 | 0.15 | 0.168 |
| U3 | 14 | 0.18 | 0.168 |
| U4 | 16 | 0.26 | 0.336 |
| U5 | 28 | 0.30 | 0.336 |

The predicted figures of attempt 4 at each corner are given below. The
ratio is the lower of the two frequencies and the slope deviation the higher.
q_mid includes 1.14 Ω of series wiring (section 12). The bank's C at tt,
1 GHz and 0.6 V was 637.1 fF, and the area estimate 13064 µm².

| Corner | ratio | Slope deviation (%) | q_mid with wiring | Junction (V) |
|---|---|---|---|---|
| tt | 2.157 | 75.1 | 17.6 | 0.241 |
| ss_hot | 2.109 | 63.2 | 16.4 | 0.235 |
| ff_cold | 2.164 | 78.3 | 18.1 | 0.244 |
| slow_cold | 2.123 | 97.3 | 17.3 | 0.235 |
| fast_hot | 2.181 | 56.1 | 16.9 | 0.241 |

The predicted figures of attempt 2 at each corner are given below. The
wiring headroom is the tank wiring that may still be added before a ratio
falls to 2.0, and the series budget is the wiring resistance that takes
q_mid to 15. Both restate the wiring budget of the architecture, section
1.5, in the form that every bench uses.

| Corner | ratio_1g | slope_1g (%) | C(0.6 V) (fF) | cmid (%) | junction (V) | q_mid | Wiring headroom (fF) | Series budget (Ω) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.51 | 140 | 640.5 | 0 | 0.263 | 39.3 | 146 | 2.05 |
| ss_hot | 2.46 | 109 | 583.9 | 8.8 | 0.229 | 32.4 | 128 | 1.96 |
| ff_cold | 2.55 | 192 | 700.7 | 9.4 | 0.297 | 44.9 | 163 | 2.02 |
| slow_cold | 2.49 | 154 | 563.7 | 12.0 | 0.229 | 28.4 | 140 | 1.78 |
| fast_hot | 2.51 | 144 | 661.7 | 3.3 | 0.229 | 37.9 | 150 | 1.94 |

## 6 Faults

The study predicts the slope deviation of each linearized bank with each
slope fault. A tap short joins two neighbouring taps and stretches the
ladder's other steps. A halved unit keeps half its fingers, and in the
offset-biased bank it keeps its cmim, so that its coupling per finger
doubles. A tap is named by its first unit.

The table below gives the predictions for attempt 4 of varbank_lin, the
worst figure over the five corners at each frequency, and the shift of C at
tt, 1 GHz and 0.6 V from the clean bank. The study predicted 97.3 % for the
clean bank at its worst setting. The record, design/varbank.toml, holds the
predictions for the banks drawn now under [predicted.faults].

| Fault | slope_1g (%) | slope_5g (%) | C shift at tt (%) |
|---|---|---|---|
| tap_short U1-U2 | 120.6 | 122.8 | 4.49 |
| tap_short U2-U3 | 150.7 | 155.0 | 3.59 |
| tap_short U3-U4 | 98.2 | 98.0 | 3.48 |
| half_width U1 | 109.7 | 106.3 | 6.50 |
| half_width U2 | 143.8 | 140.3 | 16.61 |
| half_width U3 | 127.4 | 123.8 | 12.23 |
| half_width U4 | 96.8 | 97.5 | 4.02 |

The table below gives the predictions for attempt 2 of varbank_rival in the
same form, without the C shift. The study predicted 192 % for the clean
bank at its worst setting. Its tap_short U2-U4 joins the tap of U2 and U3 to the tap of
U4 and U5.

| Fault | slope_1g (%) | slope_5g (%) |
|---|---|---|
| tap_short U1-U2 | 194.8 | 196.8 |
| tap_short U2-U4 | 212.0 | 214.0 |
| half_width U1 | 206.5 | 205.2 |
| half_width U2 | 209.2 | 207.9 |
| half_width U3 | 196.9 | 195.6 |
| half_width U4 | 185.1 | 187.4 |
| half_width U5 | 187.3 | 188.9 |

The planted patches take one case each on varbank_lin. tap_short joins U2's
tap to U1's at the ladder's 0 V end, the case tap_short U1-U2. On attempt 4
the study predicted 120.6 % at 1 GHz and 122.8 % at 5 GHz, and C at tt
4.49 % off the clean bank. half_width halves U3 from 32 to 16 fingers and
keeps its cmim, the case half_width U3. On attempt 4 the study predicted
127.4 % and 123.8 %, and C at tt 12.23 % off the clean bank.

The slope row catches a fault only when it is met. Neither bank meets the
slope rows, so no fault of either kind would turn a passing slope row into a
failing one, and the entries varbank:faults:tap_short and
varbank:faults:half_width stay in signoff/pending with that reason. The
sign-off catches both faults on cmid_typical instead, through its
tap_short_cmid and half_width_cmid entries. In `signoff run
signoff/varbank.toml` of 2026-12-24 03:57 on the working tree of the swap,
tap_short_cmid read 4.44 % and half_width_cmid 10.53 % at tt against the
0.5 % of the row, and tap_short_lvs failed the LVS of varbank_lin.

## 7 Ladder and junction against the benches

The ladder is 50 rppd segments of 0.5 × 3.4 µm, 93.3 kΩ nominal. The study
simulates the same string at each corner, and the ladder bench of the
sign-off measures the extracted varbank_lin. The bench figures below come
from the sign-off run of section 8 on the swapped cells, and the ladder
bench read the same figures on the body-biased bank before the swap.

| Corner | Sizing (µA) | Ladder bench (µA) | Hand value (µA) |
|---|---|---|---|
| tt | 12.86 | 12.77 | |
| ss_hot | 10.46 | 10.38 | |
| ff_cold | 15.64 | 15.53 | 15.64 |

The hand value at ff_cold takes 234 Ω per square at bcs with the model's
temperature terms at −40 °C, over W + 12 nm, and 70 Ω per segment of head
resistance with its own temperature term.
tests/test_benches.py holds the ladder bench to it within 2 %.

The bench reads 0.7 % under the hand value. On the body-biased bank, drawn as
varbank_lin at the time, two reasons were found. The drawn ladder joins its
segments through 46 links of 30.3 Ω each, 1.39 kΩ in all, and the extracted
rppd carries postsim=1, which takes 9 Ω off each of its 100 heads. On a copy
of the bench's ff_cold deck, ngspice read 15.82 µA with the links set to
1 mΩ and 15.64 µA with postsim=0 as well, the hand value. That split has not
been repeated on the offset-biased bank.

The junction bench of the offset-biased bank swings the tank pin by 0.3 V at
5 GHz around vreg at every point of the tuning grid. Each point runs two
cycles from its operating point, and the post script moves the last cycle of
every fed net onto that point, since the feeds hold the means of the nets.
The figure is the most forward bias of any source-drain to body or body to
nBuLay junction. The sizing takes the same figure from a 3 ns transient of
each unit's finger at tuning voltages of 0.1, 0.6 and 1.1 V. The table below
gives both for varbank_lin.

| Corner | Sizing (V) | Junction bench (V) |
|---|---|---|
| tt | 0.241 | 0.2457 |
| ss_hot | 0.235 | 0.2421 |
| ff_cold | 0.244 | 0.2479 |

The bench reads 4.2 to 6.7 mV above the sizing's figures, and 52 mV at least
under the 0.3 V limit. `make compare` read the same figures on the bank
before the swap, through the junction bench then written for varbank_rival.

The junction bench of the body-biased bank reads every body net of the
extracted bank, with the island wells added, in two ways. A DC sweep of the
tuning line holds the tank at vreg less the 0.3 V swing. Three transients at
tuning voltages of 0.1, 0.6 and 1.1 V swing the tank by 0.3 V at 1 GHz
around vreg for 24 ns and read the last 2 ns. The figure is the most forward
bias of either. In arrangement A the DC tank level moves no junction, since
the tank drives gates only, but each body hangs on its ladder tap and follows
the swing.

The first drawn body-biased bank, with its top tap at 0.360 V, read 0.260,
0.224 and 0.296 V at tt, ss_hot and ff_cold in the DC sweep alone, equal to
the sizing's figures of that time. The transients read 0.2795, 0.2421 and
0.3164 V, a miss at ff_cold. There the top body swung 40 mV peak to peak at
0.1 V. A 5 GHz transient of 20 to 60 ns on the same netlist read 0.3166 to
0.3217 V under Gear, with the figure moving with the time step between 1
and 10 ps, and 0.3229 V under the trapezoidal rule. The 1 GHz figure held
within 0.2 mV from 2 to 10 ps. The bench takes 1 GHz for that reason. The
sizing now raises each body of arrangement A by 0.09 of the swing, which
covers the 5 GHz spread, and the resized bank tops out at 0.336 V.

The table below gives the resized body-biased bank, now varbank_rival.

| Corner | Sizing (V) | Junction bench (V) |
|---|---|---|
| tt | 0.263 | 0.2556 |
| ss_hot | 0.229 | 0.2207 |
| ff_cold | 0.297 | 0.2902 |

The bench reads 7 to 8 mV under the sizing, whose share of the swing is
taken at its 5 GHz bound. At ff_cold the transient lifts the top body 20.6
mV over its DC tap. The sign-off no longer runs a junction bench on
varbank_rival, and `make compare` read the same three figures before the
swap.

The estimate of arrangement O was refitted when the couplers were set side
by side on two shelves with the upper one over the feed strings (section
14). It tries every split of the couplers over the two shelves and keeps
the least area. tests/test_sizing.py holds it within 10 % of the drawn
varbank_lin and varbank_rival and of the [local] bank of
design/calibration.toml, each drawn in the place of varbank_lin. In the run
of that refit, a scratch script drew the four offset-biased banks of that
day, and the estimate read 4.1 % over the drawn [pairs], 8.0 % under
[local], 7.5 % under [first] and 3.2 % under attempt 4 as redrawn. The
drawn varbank_lin of section 15 measures 11968 µm² against 11377 µm²
estimated, 4.9 % under.

## 8 Run

The figures of sections 2 to 6 come from the run of the sizing study that
wrote the swapped record, on 2026-12-24 on the working tree of the swap,
whose tables are in build/sizing/report.md. Its body-effect fits, attempts 1
to 3, body-biased bank and ladder currents equal those of `make sizing` of
2026-12-23 on the tree of the commit "Junction bench swings the tank,
varbank_lin resized for its bodies' share of the swing". Its offset-biased
bank and fault predictions equal those that the record held as varbank_rival
before the swap, from the run of section 12.

The ladder figures, the junction figures of varbank_lin, the fault catches of
section 6 and the drawn areas come from `signoff run signoff/varbank.toml` of
2026-12-24 03:57 on the working tree of the swap, with C_typ at 637.29 fF.
The junction figures of the resized body-biased bank come from `signoff run
signoff/varbank.toml` on the tree of the commit "Junction bench swings the
tank, varbank_lin resized for its bodies' share of the swing" on 2026-12-23.
The figures of the first drawn body-biased bank come from `signoff sim
signoff/varbank.toml junction` on its cells, with the bench of that time, and
from ngspice on copies of that bench's ff_cold deck. `make compare` is the
run of section 5.

## 9 Limits of the study

The study of sections 2 to 8 was run with a 0.3 V single-ended swing. The test oscillator of
doc/vco.md has since bounded the swing over the corners, the crossings and
the tuning range at 0.343 V, and the sizing code takes Va = 0.35 V. The
first run at that swing stopped in the slope bound of arrangement O, where
HiGHS ended with model status unknown on an infeasible step. Section 11
gives the mended program. `make sizing` of 2026-12-24 on the tree of the
commit "varbank_lin redrawn with its couplers off the feed strings, and
sized by column generation" sized both banks at 0.35 V, and the record
holds them. On the bank of section 16 the test oscillator reaches 0.359 V,
so the junction benches take 0.36 V. The sizing has not been run at that
swing, and the pending row study:sizing:amplitude holds it open.

q_mid of the body-biased bank is predicted without wiring resistance, and
the series budget in section 5 is what the layout may add. q_mid of the
offset-biased bank includes 1.14 Ω of series wiring. The Q benches measure
the extracted banks.

The area of each candidate is an estimate, fitted within about 10 % to 91
trial records of 4 to 10 units drawn by tank.varbank before the Q bench
step. Those trial records are not kept in the repository. The layout code
drew the offset-biased bank of attempt 3 16 % under its estimate (section
7). The search held every O candidate's estimate under the 20000 µm² of the
area row, so it never scored the O banks whose estimate passed that limit
but whose drawn area would not. The sign-off measures the drawn area.

Extraction writes no p-well to nBuLay diode. The C benches of the sign-off
add one kit dpwdnw diode per drawn island from cells/varbank_lin.wells.spice
and cells/varbank_rival.wells.spice, sized to the island's p-well area and
perimeter. The study models the well less closely. Its arrangement A
families carry no well at all. Its arrangement O families give each finger
one ninth of an island through mf, and the kit's diode then subtracts its
3 µm perimeter allowance once per finger, so most of the sidewall drops out.
In the sign-off run of 2026-12-23 named in section 8, the cvrival bench read
a ratio_1g of 2.02 at tt on the offset-biased bank of attempt 3, then
varbank_rival, where the study predicted 2.07. The cv bench read 2.54 on the
body-biased bank, then varbank_lin, where it predicted 2.51. The pending row
study:sizing:o_well_cap holds this. The unit model of section 13 takes up
what extraction adds to the offset-biased banks that it was fitted to.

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

The run below was made before the swap and before the mixed-integer bank was
drawn. Its varbank_rival is the offset-biased bank of attempt 3, and its
varbank_lin the body-biased bank of attempt 2, which is varbank_rival now.
No run of `make areas` on the swapped cells is given here. The table below
gives the junction areas of both banks, dummy fingers included.

| Bank | Fingers | Drawn (µm²) | ad as extracted (µm²) | Kit defaults as extracted (µm²) | Copy (µm²) | Copy against drawn |
|---|---|---|---|---|---|---|
| attempt 3, offset-biased | 136 | 110.80 | 55.40 | 184.96 | 110.80 | 0.00 % |
| attempt 2, body-biased | 128 | 104.72 | 52.36 | 174.08 | 104.72 | 0.00 % |

The kit's defaults put 1.66 to 1.67 times the drawn area on each bank. The
table below gives the bench figures on the netlists as extracted and on the
copies.

| Bank | Corner | ratio_1g as extracted | ratio_1g copy | slope_dev_1g as extracted (%) | slope_dev_1g copy (%) | q_mid_5g as extracted | q_mid_5g copy |
|---|---|---|---|---|---|---|---|
| attempt 3, cvrival and qrival | tt | 2.023 | 2.148 | 72.3 | 72.3 | 19.18 | 20.47 |
| attempt 3, cvrival and qrival | ss_hot | 1.962 | 2.095 | 49.5 | 48.9 | 17.43 | 18.81 |
| attempt 3, cvrival and qrival | ff_cold | 2.072 | 2.190 | 93.4 | 93.5 | 20.12 | 21.23 |
| attempt 2, cv and q | tt | 2.544 | 2.550 | 140.8 | 140.9 | 27.85 | 27.82 |
| attempt 2, cv and q | ss_hot | 2.491 | 2.497 | 109.8 | 109.8 | 24.77 | 24.74 |
| attempt 2, cv and q | ff_cold | 2.588 | 2.594 | 193.0 | 193.1 | 29.61 | 29.59 |

With the drawn areas, the offset-biased bank gains 0.12 to 0.13 in ratio_1g
and 1.1 to 1.4 in q_mid_5g, and cvrival reads 2.095 at ss_hot, above the 2.0
of rival_ratio_1g. Its slope deviation moves by 0.6 points at most. The
body-biased bank gains 0.006 in ratio_1g and loses 0.03 at most in
q_mid_5g, since its junctions sit on the tuning line. In arrangement O the
source-drain junctions sit on the tank side, as they do in varbank_lin since
the swap.

These are not sign-off figures. They come from one run of `make areas` on
2026-12-23 on a working tree whose tank/areas.py, cells and benches are
those of the commit "Slope bound by linear program, junction-area check".
On the netlists as extracted the run repeated the signed-off figures of
doc/varbank_lin.md of that time.

## 11 The slope bound

The slope bound is the least worst-corner slope deviation that any
non-negative mix of unit curves reaches with the ratio at 2.0 at both
frequencies. Since the summed C-V is linear in the finger counts, tank/program.py
finds it by 40 bisection steps on a linear program solved by HiGHS, and
the last infeasible step proves it to far below 0.1 point. `make bound`
builds the dictionaries and writes the bounds to build/sizing/bound.md.

Each bisection step solves a program for the least excess of any row, with
each row scaled to a largest coefficient of 1. A step is feasible when the
returned mix holds every row within 1e-7. It is infeasible when the row
duals give a positive weighted sum in every column. An undecided step goes
to the interior-point method of HiGHS, and the run stops when that one is
undecided too. The first form held a zero objective and left HiGHS to prove
infeasibility, which it failed to do on 7 of 418 programs of the 0.35 V
dictionary.

Each dictionary holds every legal unit of one finger in the form of the
study's families. L runs over 0.13, 0.15, 0.18, 0.22, 0.26, 0.30, 0.40, 0.50
and 1.00 µm. Taps run over the ladder's nodes, up to 1.08 V in arrangement O,
and follow each corner's rail. Arrangement O takes the cmim at 30, 60 and
120 fF per finger with both feeds, the island diode and the wiring. A unit is
legal when its junction figure of section 3 stays within 0.3 V at every
corner and crossing under the tank amplitude of 0.35 V. The reduced
dictionaries leave out one parasitic at a time at 120 fF per finger, with
the coupler replaced by 1 nF.

The table below gives the bounds.

| Arrangement | Left out | Couplings (fF) | Corners and crossings, 1 and 5 GHz (%) | Locked corners, 1 and 5 GHz (%) | Locked corners, 1 GHz (%) | Locked corners, 5 GHz (%) |
|---|---|---|---|---|---|---|
| A | nothing | | 114.6 | 114.6 | 110.0 | 114.6 |
| A | wiring | | 114.6 | 114.6 | | |
| C | nothing | | 1568.4 | 632.1 | 489.0 | 632.1 |
| O | nothing | 30, 60, 120 | 91.7 | 43.8 | 14.3 | 39.0 |
| O | nothing | 120 | 92.8 | 51.5 | | |
| O | coupler | 120 | 93.0 | 53.6 | | |
| O | well | 120 | 94.4 | 51.9 | | |
| O | wiring | 120 | 89.3 | 49.7 | | |

The full dictionary of arrangement O gives the bounds below on each locked
corner alone, beside the joint bound.

| Corners | 1 and 5 GHz (%) | 1 GHz (%) | 5 GHz (%) |
|---|---|---|---|
| tt | 35.9 | 9.8 | 32.4 |
| ss_hot | 16.4 | 1.4 | 15.6 |
| ff_cold | 37.7 | 11.9 | 32.8 |
| tt, ss_hot and ff_cold | 43.8 | 14.3 | 39.0 |

No arrangement reaches the 15 % of the slope rows at both frequencies. The
offset-biased bank comes closest, at 43.8 % over the locked corners, where
the slope rows are judged. The crossings of the study take it to 91.7 %, and
slow_cold alone sets that figure.

The 5 GHz curves cost most of the gap. A single corner at 5 GHz alone needs
32.4 to 32.8 %, while all three locked corners at 1 GHz reach 14.3 %, under
the row. From the worst single corner at 1 GHz (11.9 %) to the joint bound
(43.8 %), the 5 GHz dispersion takes 25.8 to 29.5 points and the corner
spread 2.4 to 6.1 points. The corner spread adds 6.1 points to the worst
single corner at both frequencies and 2.4 points at 1 GHz. At 1 GHz the
dictionary reaches 14.3 % with units of L = 0.13 to 0.22 µm spread over taps
from 0.26 to 0.53 V. Leaving out any one parasitic moves the bound by less
than 3 points. The body-biased bank cannot come under 110.0 %, since its body
steps move each transition by a few millivolts only.

At 0.35 V the dictionary of arrangement O loses 14 units of L = 0.4 to
1.0 µm at taps of 0.768 V and above, against the 0.3 V dictionary of the
first run of this section. Its figures move by less than 0.1 point.

The bounds come from one run of `python -m tank.sizing bound` on 2026-12-24
(46 min) on an uncommitted tree over the commit "Spectrum of the 10 us run
with the Verilog-A models, and the datasheet completed", which carried the
program and the settings of this section as committed in "varbank_lin
redrawn with its couplers off the feed strings, and sized by column
generation".

## 12 The bank to draw

This section gives the first two banks of the mixed-integer program, sized
over the kinds of unit near the relaxed mixes. Section 15 gives the third,
sized over every legal kind by column generation, which `make sizing` now
runs and which varbank_lin holds.

A mixed-integer program of tank/program.py sizes the offset-biased bank to
draw from whole units. Each kind of unit has one L, one tap, one coupling per
finger and 4, 8, 12, 16, 24 or 32 fingers, and the program counts the units
of each kind, at most 8 in the bank. The C-V of a unit comes from its
finger's family through the unit model of section 13, so each unit carries
its fixed inner wiring and its share of what extraction adds. The kinds come
from two relaxed programs over single fingers, one on the locked corners and
one on the corners and crossings. Each unit that either uses gives its L and
every tap within two ladder nodes, with any coupling.

The program fixes C at tt, 1 GHz and 0.6 V to 645 fF ± 2 %, the C of the
body-biased bank when the program was written, so that either bank fits one
tank. It holds the ratio at 2.1 at both frequencies, a margin of 0.1 over the
row for what the unit model may miss, and q_mid at 16.5, 1.1 times the row,
at every corner and crossing. The Q row is a bound on the summed
conductance. It takes 1.14 Ω of series wiring, what the offset-biased bank
of attempt 3 added as drawn in varbank_rival. Its qrival bench read 19.2 at
tt in the clean-clone run named below, where its families gave 35.1 without
wiring.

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
corners, where the slope rows are judged. It writes the bank with its
predicted figures to the table of design/varbank.toml that CHOSEN gives it,
[lin] since the swap. The first run wrote the first bank to a table of its
own, [offset], from which it later moved to [rival] to be drawn. The second
bank was written to [rival].

The program has sized two banks. It first sized the bank below on the unit
model fitted to two extracted banks (section 13). design/calibration.toml
keeps it as [first].

| Unit | Fingers | L (µm) | Tap (V) | Coupling per finger (fF) |
|---|---|---|---|---|
| U1 | 16 | 0.40 | 0 | 30 |
| U2 | 24 | 0.22 | 0.048 | 120 |
| U3 | 32 | 0.18 | 0.144 | 120 |
| U4 | 16 | 0.50 | 0.696 | 120 |

The program predicted the figures of the table below for the first bank. The
relaxed program reached 53.7 % on the same kinds, and the area estimate was
12539 µm².

| Corner | ratio | Slope deviation (%) | q_mid with wiring | Junction (V) |
|---|---|---|---|---|
| tt | 2.165 | 82.2 | 17.7 | 0.241 |
| ss_hot | 2.118 | 48.7 | 16.3 | 0.235 |
| ff_cold | 2.167 | 80.9 | 18.4 | 0.244 |
| slow_cold | 2.129 | 102.4 | 17.3 | 0.235 |
| fast_hot | 2.167 | 54.1 | 16.8 | 0.241 |

The first bank was drawn as varbank_rival and measured by the cvrival bench.
It read 46.3 to 82.6 % over both frequencies and the locked corners, against
82.2 % predicted at its worst setting. It was then added to the calibration
banks, and `make extraction` fitted the unit model once more on three banks
(section 13). `make sizing` then sized the bank once more on that model. The
result is the record's [lin] table, given in section 5 with its predicted
figures. The second bank takes four fingers off U1, adds eight fingers to U2
and moves the taps of U2 and U3 up by one ladder node each. It was drawn as
varbank_rival and measured by the cvrival bench, and the swap of section 5
moved it into varbank_lin.

The table below gives both banks' figures at the locked corners, predicted by
the program and extracted. The predicted ratio is the lower of the two
frequencies and the predicted slope deviation the higher. The extracted
ratio is ratio_1g, and the extracted slope deviation the higher of
slope_dev_1g and slope_dev_5g. For the second bank ratio_1g lies under
ratio_5g at every corner in the `make compare` run of section 5. For the
first bank ratio_5g was not read.

| Bank | Corner | ratio predicted | ratio extracted | Slope deviation predicted (%) | Slope deviation extracted (%) |
|---|---|---|---|---|---|
| first | tt | 2.165 | 2.176 | 82.2 | 82.6 |
| first | ss_hot | 2.118 | 2.130 | 48.7 | 48.7 |
| first | ff_cold | 2.167 | 2.178 | 80.9 | 81.6 |
| second | tt | 2.157 | 2.153 | 75.1 | 74.2 |
| second | ss_hot | 2.109 | 2.105 | 63.2 | 61.8 |
| second | ff_cold | 2.164 | 2.159 | 78.3 | 77.8 |

The second bank reads 77.8 % at its worst setting against 82.6 % for the
first. The bound of section 11 is 43.8 % on the locked corners and the
relaxed program reaches 53.7 %, so the second bank stands 34 points above
the bound, and 24 points above the relaxed program. The fixed parasitics of
its units cost most of that, since the relaxed program spreads them over
fractions of units. The offset-biased bank of attempt 3 read 49.5 to 94.5 %
over the locked corners in the cvrival bench of `bash .ci/run` on a fresh
clone of the commit "Sizing study names the bank that make bound sizes over
corners and crossings", so the second bank gains 17 points at its worst
corner.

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
model of section 13. The bank is kept as [pairs] in design/calibration.toml.

`make bound` also sizes the bank over the corners and crossings. On the unit
model of the first fit, that run moved U4 of the first bank to 0.72 V and
predicted 97.3 % at its worst setting, slow_cold, where the first bank's
prediction was 102.4 %, and 88.9 % at tt against 82.2 %. The record keeps
the bank of the locked corners. The `make bound` run was made on 2026-12-23
on the same tree as the first bank and took 39 min beside other runs.

The first bank and its predicted figures come from one run of `python -m
tank.sizing study` on 2026-12-23 on the tree of the commit "Offset bank sized
over whole units from a unit model fitted to extraction". The second bank and
its predicted figures come from `make sizing` of 2026-12-24 on the tree of
the commit "Mixed-integer bank drawn as varbank_rival, unit model fitted on
calibration banks, fault predictions of the drawn offset bank" with the
refit, which was committed as "Offset bank sized once more on a unit model
fitted to its own extraction, and redrawn". The study that wrote the swapped
record on 2026-12-24 repeats them (build/sizing/report.md). The extracted
figures of both banks come from `signoff sim signoff/varbank.toml cvrival`
on 2026-12-24, the first bank on the tree of the first of those commits and
the second on the tree of the second. The record of attempt 4 in doc/attempts
gives them per frequency.

## 13 Unit model from extraction

The families give each finger one eighteenth of a unit's island, feeds and
inner wiring. A scratch script, not kept, summed the capacitance on each
inner net of the extracted netlists of the two banks of the first fit below.
It found 31 to 74 fF per inner node, about 30 fF of it whatever the unit's
size, so the families read low on small units. The unit model puts a fixed C
on the inner node of each unit, less a share per finger, behind the unit's
coupler. A finger of the families is its coupler in series with its inner
node, so the model finds the inner node's C from the finger's C and the
coupler, adds the fixed part, and puts the coupler back in series. The loss
of the inner node is kept and seen through the new divider.

`make extraction` fits the model. It draws each bank of
design/calibration.toml in the place of the offset-biased cell in a copy of
the project under build/sizing/extraction, and runs signoff's extraction and
the bank's C bench on it with `signoff sim`. It then picks the fixed C and
the share per finger that leave the least squared C at 1 GHz over the grid
and the locked corners. The C that the fit leaves is shared over every unit
of every bank. The G is taken from the bank that left the most of it per
unit, so that the Q row errs on the safe side. The result goes to
design/offset_extraction.toml. Last, the run takes the same bench on the
record's own offset-biased bank as drawn in the project and compares it with
the model. These runs are not sign-off runs.

The first fit took two banks, the bank of the first form of the program,
now [pairs], and the offset-biased bank of attempt 3, then varbank_rival and
now [local]. It gave 26 fF less 1.05 fF per finger and left both banks within
7.3 fF of their extracted C over the grid and corners. The G that it left
was 220 to 235 µS on [pairs] and within 41 µS on [local]. Its check bank was
the first bank of section 12, which the fit had not seen. The table below
gives that check.

| Corner | ratio_1g | slope_dev_1g (%) | slope_dev_5g (%) | C at 0.6 V (fF) | q_mid_5g |
|---|---|---|---|---|---|
| tt, predicted | 2.165 | 76.2 | 82.2 | 633.8 | 17.5 |
| tt, extracted | 2.176 | 77.5 | 82.6 | 628.8 | 18.1 |
| ss_hot, predicted | 2.118 | 46.1 | 48.7 | 634.6 | 16.2 |
| ss_hot, extracted | 2.129 | 46.3 | 48.7 | 629.7 | 16.7 |
| ff_cold, predicted | 2.167 | 80.9 | 79.8 | 645.6 | 18.2 |
| ff_cold, extracted | 2.178 | 81.6 | 79.2 | 640.3 | 18.7 |

The first fit predicted that bank within 0.011 in ratio, 1.3 points in slope
deviation and 5.3 fF in C. Its Q read 0.5 to 0.6 under the extracted one, as
the safe-side G intends. These figures come from one run of `make
extraction` on 2026-12-23 on the tree of the commit "Offset bank sized over
whole units from a unit model fitted to extraction".

The second fit took three banks, [pairs], [local] and [first], 17 units in
all. It gives 27.5 fF less 1.15 fF per finger, which is the model of
design/offset_extraction.toml. The share per finger lies near the 1.0 fF of
source wiring that the families give each finger. The table below gives
what the fit leaves on each bank, as C at tuning voltages of 0.1, 0.6 and
1.1 V and as G at 0.6 V.

| Bank | Corner | C left at 0.1, 0.6 and 1.1 V (fF) | G left at 0.6 V (µS) |
|---|---|---|---|
| pairs | tt | −1.3, −1.5, +1.7 | +224.7 |
| pairs | ss_hot | −0.9, −0.2, +5.6 | +215.8 |
| pairs | ff_cold | −1.7, −3.0, −2.0 | +228.7 |
| local | tt | +5.4, +3.5, +1.2 | −10.5 |
| local | ss_hot | +5.1, +3.8, +1.9 | −36.0 |
| local | ff_cold | +5.7, +3.2, +0.3 | +12.1 |
| first | tt | −0.9, −2.3, −2.2 | +72.9 |
| first | ss_hot | −1.1, −1.7, −0.9 | +63.9 |
| first | ff_cold | −0.8, −3.1, −3.6 | +82.9 |

The fit leaves every bank within 5.7 fF of its extracted C at these points.
[pairs] leaves the most G per unit, about 28 µS at tt, and gives the model
its loss.

The check bank of that run was the record's offset-biased bank of the time,
the first bank, which is also [first]. The fit had seen it, so the table
below shows how closely the model follows a bank that it was fitted to, and
it is no independent check. It reads the extracted bank as the cvrival run
of section 12 does, except 2.129 against 2.130 in ratio_1g at ss_hot.

| Corner | ratio_1g | slope_dev_1g (%) | slope_dev_5g (%) | C at 0.6 V (fF) | q_mid_5g |
|---|---|---|---|---|---|
| tt, predicted | 2.173 | 76.5 | 82.3 | 631.0 | 17.5 |
| tt, extracted | 2.176 | 77.5 | 82.6 | 628.8 | 18.1 |
| ss_hot, predicted | 2.126 | 46.1 | 48.7 | 631.8 | 16.2 |
| ss_hot, extracted | 2.129 | 46.3 | 48.7 | 629.7 | 16.7 |
| ff_cold, predicted | 2.175 | 81.1 | 79.7 | 642.7 | 18.2 |
| ff_cold, extracted | 2.178 | 81.6 | 79.2 | 640.3 | 18.7 |

The independent check of the second fit is the second bank, which `make
sizing` sized on it and which no fit has seen. Its prediction and its own
extraction are given in section 12. The model reads 75.1, 63.2 and 78.3 % as
the worst slope deviation at tt, ss_hot and ff_cold against 74.2, 61.8 and
77.8 % extracted, and a ratio of 2.157, 2.109 and 2.164 against 2.153, 2.105
and 2.159. It predicts the bank 0.004 to 0.005 high in ratio and 0.5 to 1.4
points high in slope deviation. At tt it predicts C at 0.6 V at 637.1 fF
against 637.3 fF extracted. Its q_mid with wiring reads 17.6, 16.4 and 18.1
against 19.65, 18.13 and 20.22 in the qrival bench of the `make compare` run
of section 5, under the extracted figure as the safe-side G intends.

The model rests on three banks. It is not yet checked on units longer than
1.00 µm or on couplings other than 30 and 120 fF per finger. At the
crossings it takes the extracted parts of the locked corner of their
process. The crossing run of doc/crossings.md, section 7, reads the second
bank at ss_cold and ff_hot, which match the study's slow_cold and fast_hot,
within 0.010 in ratio and 0.4 points in slope deviation of the prediction.
That is the only check at the crossings so far. The loss that it leaves is
not explained. [pairs], with L = 0.50 and 1.00 µm units and 30 fF couplers,
carries most of it, [first] about two thirds as much per unit, and [local]
almost none.

The second fit comes from one run of `make extraction` on 2026-12-24 on the
tree of the commit "Mixed-integer bank drawn as varbank_rival, unit model
fitted on calibration banks, fault predictions of the drawn offset bank".

## 14 Carriers of the fixed C

`make breakdown` takes the extracted varbank_lin from signoff's resistance
extraction and breaks the C on each unit's inner node down by what carries
it. It reads Magic's flat .ext file. Each node's C to substrate is split over
the metals in proportion to their unshielded area and edge C from the kit's
extraction rules, and the Metal5 share is the coupler's lower plate. Each
coupling C goes to the carrier of the net at its far end. A node without a
label is a feed string or the ladder. The junctions of the extracted fingers
are compared with the families' fingers in an ngspice deck at tt with the
gate at 0.6 V. tank/breakdown.py writes build/breakdown/breakdown.md.

The table below gives the carriers in fF for the bank as it was drawn before
this section, with U2 and U3 stacked on the upper shelf and U2's plate over
the feed strings.

| Carrier | U1 (12 fingers) | U2 (32 fingers) | U3 (32 fingers) | U4 (16 fingers) |
|---|---|---|---|---|
| coupler plate | 2.1 | 11.6 | 15.1 | 7.9 |
| wiring to substrate | 8.0 | 9.5 | 15.1 | 8.4 |
| wiring to the tuning line | 5.5 | 10.7 | 11.2 | 7.2 |
| wiring to the supplies | 0.6 | 0.8 | 0.8 | 0.9 |
| own body net | 1.5 | 1.8 | 2.0 | 2.3 |
| other units | 4.8 | 15.9 | 17.5 | 6.8 |
| feed strings and ladder | 0.2 | 11.7 | 2.8 | 0.5 |
| junctions beyond the families | 0.0 | 0.0 | 0.0 | 0.0 |
| sum on the inner node | 22.6 | 62.1 | 64.6 | 33.9 |

The families already give each finger 1.0 fF of source-drain wiring, so the
extraction adds about 10 fF to U1 and 30 fF to each 32-finger unit. The kit
card sets its own junctions for a finger in its RF form whatever areas the
extraction writes, so the junctions add nothing. The largest parts were the
coupling between U2 and U3 (14.2 fF), whose stacked drop ran under U2's
plate, U2's plate over the feed strings (11.7 fF), the plates' own C to
substrate and the wiring to the tuning line. A coupling between two inner
nodes loads a unit far less than a C to ground, since both nodes follow the
tank through their couplers.

The layout was changed so that no coupler stands on another and the upper
shelf stands above the feed strings. The planner now sets couplers side by
side on each shelf, and the drops of the upper shelf hold their lanes while
the strings are placed. The cell grew from 70.8 × 190.2 µm to
111.0 × 159.9 µm, 13459 to 17753 µm², within the area row. The table below
gives the carriers of the same bank as redrawn.

| Carrier | U1 (12 fingers) | U2 (32 fingers) | U3 (32 fingers) | U4 (16 fingers) |
|---|---|---|---|---|
| coupler plate | 2.1 | 14.8 | 14.8 | 7.2 |
| wiring to substrate | 9.4 | 13.8 | 13.5 | 8.8 |
| wiring to the tuning line | 7.7 | 9.6 | 9.3 | 8.8 |
| wiring to the supplies | 0.4 | 1.0 | 1.1 | 0.6 |
| own body net | 0.9 | 1.7 | 1.8 | 1.1 |
| other units | 6.2 | 13.8 | 11.6 | 5.9 |
| feed strings and ladder | 2.2 | 0.4 | 0.2 | 3.1 |
| junctions beyond the families | 0.0 | 0.0 | 0.0 | 0.0 |
| sum on the inner node | 28.9 | 55.2 | 52.2 | 35.4 |

The change took U2's feed-string load from 11.7 to 0.4 fF and the coupling
of U2 to U3 from 14.2 to 7.8 fF, now across the 1 µm gap of two plates side
by side. It cut the C to ground of U2 and U3 by about 5 fF each. U1 and U4
gained 2 to 5 fF, since their drops now pass through the strings. The cv
bench read the redrawn bank at 59.4 to 77.1 % at 1 GHz and 62.6 to 78.0 % at
5 GHz, against 58.9 to 77.2 % and 61.8 to 77.8 % before, so the change
leaves the slope rows where they were. `make extraction` on the redrawn
calibration banks fits 27.5 fF less 1.10 fF per finger, against 27.5 fF
less 1.15 fF before. The fixed part stays, since it is mostly plate, wiring
to substrate and wiring to the tuning line, which the change does not
touch. The plates' C to substrate scales with the coupling, and the wiring
to the tuning line comes from the source-drain columns crossing the gate bus
and lines, which NECK already narrows.

The first table comes from `python -m tank.breakdown --out
build/signoff/varbank.sim.vco`, on the extraction of `signoff sim
signoff/varbank.toml vco` of 2026-12-24 on the tree of the commit "Spectrum
of the 10 us run with the Verilog-A models, and the datasheet completed".
The second table, the cv figures of the redrawn bank and the refit come from
`make breakdown` and `make extraction` of 2026-12-24 on the tree of the
commit "varbank_lin redrawn with its couplers off the feed strings, and
sized by column generation", before the record's bank was sized again.

## 15 Column generation over every whole unit

The mixed-integer program of section 12 saw only the kinds of unit near the
relaxed mixes, 906 of them. `make sizing` now sizes the offset-biased bank
over every legal kind, by column generation in tank/program.py. A kind is
one L of the bound's dictionary, one legal tap, one coupling and one size
of SIZES, 7284 kinds in all, each through the unit model of section 13
with the limits of section 12.

For a given deviation, a restricted linear program holds every row of the
relaxed program with a slack of its own and minimises the summed slack over
a working set of kinds. The row duals of its optimum price every kind of
the dictionary, and the 16 kinds of most negative reduced cost join the
working set, until no kind prices negative. The restricted optimum is then
the optimum over the whole dictionary, and a zero slack means that the
deviation is feasible. The deviation is bisected as in section 11, with one
working set across all steps. Every answer of HiGHS is checked against its
rows, its duals and its duality gap, and an undecided answer goes to the
interior-point method before the run stops. The mixed-integer rounds of
section 12 then run over the kinds that column generation brought in,
each with its neighbours of the same L within two ladder nodes at any
coupling and size. Each round stops at 20000 nodes.

The table below gives the figures of this sizing on the unit model of
section 14, with the goals that it was held to.

| Figure | Value | Goal |
|---|---|---|
| bound over single fingers, locked corners | 43.8 % | |
| relaxed program over all 7284 kinds | 54.6 % | within 5 points of the bound |
| kinds brought in by column generation | 164, in 54 pricing passes | |
| kinds of the mixed-integer program | 904 | |
| relaxed program over those kinds | 54.6 % | |
| drawn bank, predicted | 70.7 % | within 10 points of the relaxed program |
| drawn bank, extracted | 70.6 % | |

Neither goal is reached. The relaxed figure stands 10.8 points above the
bound, 5.8 points past its goal. The relaxed program holds the Q row as a
bound on the summed loss and the 1.14 Ω of series wiring, which the bound
does not. In exploratory runs on the unit model of section 13, the relaxed
figure fell to 43.8 % without the loss rows, to 45.7 % with the Q spare of
1.1 taken as 1.0 and to 44.4 % without the series wiring, so the Q row
costs the whole gap. No limit was eased for the sizing.

The drawn bank stands 16.1 points above the relaxed program of its kinds,
6.1 points past its goal. Both mixed-integer rounds ended with a gap of
zero, and the second round's zero excess proves the bank the best over the
904 kinds. The cause is integrality. The relaxed bank spreads about 3.3
units of 32 fingers over 14 kinds, while about four whole units fill the
645 fF target. Widening once more around the bank's own kinds, to 1041
kinds, gave the same bank. No integer program over all 7284 kinds was run,
so the bank is not proven best over the whole dictionary.

The bank has four units, given in the table below.

| Unit | Fingers | L (µm) | Tap (V) | Coupling per finger (fF) |
|---|---|---|---|---|
| U1 | 32 | 0.30 | 0 | 30 |
| U2 | 32 | 0.22 | 0.168 | 60 |
| U3 | 16 | 0.22 | 0.408 | 120 |
| U4 | 16 | 0.50 | 0.720 | 60 |

The table below gives its figures at the locked corners, predicted by the
program and read by the cv and q benches of sign-off. The predicted ratio
is the lower of the two frequencies and the predicted slope deviation the
higher. The extracted slope deviation is the higher of slope_dev_1g and
slope_dev_5g.

| Corner | ratio predicted | ratio_1g extracted | Slope deviation predicted (%) | Slope deviation extracted (%) | C at 0.6 V predicted (fF) | C at 0.6 V extracted (fF) | q_mid predicted | q_mid_5g extracted |
|---|---|---|---|---|---|---|---|---|
| tt | 2.145 | 2.209 | 70.7 | 70.6 | 636.1 | 610.1 | 17.9 | 18.38 |
| ss_hot | 2.108 | 2.168 | 52.5 | 52.4 | 645.7 | 619.3 | 16.5 | 17.03 |
| ff_cold | 2.127 | 2.192 | 70.6 | 70.0 | 640.2 | 614.6 | 18.6 | 19.00 |

The model predicts the slope deviation within 0.6 point, but reads C 26 fF
high and the ratio 0.06 low. This bank uses 60 fF couplers, which no
calibration bank carried, and its extracted C is 4 % under the 645 fF that
the program held. The bank is not yet among the calibration banks of
design/calibration.toml.

The bank reads 70.6 % at its worst setting against 78.0 % for the bank of
section 12 as redrawn in section 14, so it is 7.4 points flatter at its
worst corner. It meets every other binding row (doc/varbank_lin.md,
section 6), and by the architecture, section 1.9, it became varbank_lin.
doc/attempts records it as attempt 5.

The figures of this section come from `make sizing` (12 min) and `make
wide` (8 min) of 2026-12-24 on the tree of the commit "varbank_lin redrawn
with its couplers off the feed strings, and sized by column generation",
before its record was written, and from `signoff sim signoff/varbank.toml cv
q junction charge ladder mc` on the same tree after it. The exploratory
runs without the loss rows were made the same day by scratch scripts on an
uncommitted tree over the commit "Spectrum of the 10 us run with the
Verilog-A models, and the datasheet completed", and are not kept.

## 16 Ratio held beyond the locked corners

The taps follow the rail, so on the 1.32 V rail each tap sits 10 % above
its nominal voltage. With slow transistors at −40 °C the threshold is also
at its highest, and a unit's step of C moves up the tuning axis. The
sizing code defines that case at both passive corners, beside its
crossings, as the table below gives.

| Corner | MOS | vdd (V) | vreg (V) | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| slow_cold_high | ss | 1.32 | 1.23 | −40 °C | bcs |
| slow_cold_high_wcs | ss | 1.32 | 1.23 | −40 °C | wcs |

The sign-off runs the same two cases as ss_cold_high and ss_cold_high_wcs
(doc/crossings.md, section 8).

Column generation and the mixed-integer program judge the slope at the
locked corners alone, as in section 15. At the two crossings and on the
high rail they hold the ratio at both frequencies, the loss budget and the
junction limit, and leave the slope free. tank/program.py takes these
settings after the judged ones, and Limits.sloped counts the judged ones.
Each unit at those corners carries the extracted rest of the locked corner
of its process, ss_hot. The spare over the ratio row is 0.05 at every
corner, since the unit model reads the ratio 0.04 to 0.065 under the
extracted bank.

The table below gives the figures of the sizing with these rows, beside
those of section 15.

| Figure | Section 15 | Ratio held beyond the locked corners |
|---|---|---|
| relaxed program over all 7284 kinds | 54.6 % | 58.9 % |
| kinds of the mixed-integer program | 904 | 756 |
| drawn bank, predicted | 70.7 % | 72.2 % |
| drawn bank, extracted | 70.6 % | 72.3 % |
| estimated area | 11377 µm² | 11446 µm² |

The ratio rows beyond the locked corners cost the relaxed program 4.3
points. The crossings do not bind. Holding the high rail alone gave the
same bank in an exploratory run of wide_bank from a scratch script, which
is not kept (doc/attempts/high_rail.md, section 3). The bank has three
units, given in the table below.

| Unit | Fingers | L (µm) | Tap (V) | Coupling per finger (fF) |
|---|---|---|---|---|
| U1 | 32 | 0.30 | 0 | 30 |
| U2 | 32 | 0.22 | 0.12 | 120 |
| U3 | 32 | 0.26 | 0.528 | 60 |

The table below gives its figures at every corner of the sizing, predicted
by the program and read by the cv and q benches of sign-off. The ratio and
slope deviation are taken as in section 15, and both junction columns at
Va = 0.35 V. The crossings were not run on the extracted bank.

| Corner | ratio predicted | ratio_1g extracted | Slope deviation predicted (%) | Slope deviation extracted (%) | q_mid predicted | q_mid_5g extracted | Junction predicted (V) | Junction extracted (V) |
|---|---|---|---|---|---|---|---|---|
| tt | 2.147 | 2.188 | 72.1 | 72.3 | 18.3 | 18.18 | 0.256 | 0.2531 |
| ss_hot | 2.076 | 2.114 | 57.6 | 58.0 | 16.9 | 16.89 | 0.248 | 0.2469 |
| ff_cold | 2.199 | 2.242 | 72.2 | 72.1 | 19.1 | 18.91 | 0.260 | 0.2564 |
| slow_cold | 2.106 | | 97.4 | | 17.5 | | 0.250 | |
| fast_hot | 2.122 | | 72.2 | | 16.8 | | 0.257 | |
| slow_cold_high | 2.055 | 2.088 | 97.1 | 96.6 | 17.4 | 17.04 | 0.252 | 0.2475 |
| slow_cold_high_wcs | 2.090 | 2.129 | 97.1 | 96.7 | 17.1 | 16.67 | 0.255 | 0.2503 |

The model reads the ratio 0.033 to 0.043 under the extracted bank and the
slope deviation within 0.5 point. The bank stands 1.7 points above the
bank of section 15 at its worst locked setting, and 13.3 points above the
relaxed program of its kinds. doc/attempts/high_rail.md records it and the
attempt before it.

The predicted figures come from `make sizing` of 2026-12-25 01:31 to 01:42
and the extracted ones from `signoff sim signoff/varbank.toml cv q junction
ladder` of 01:45, both on the working tree of the change "The ratio held
with slow cold transistors on the high rail, and varbank_lin resized".
