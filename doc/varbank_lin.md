# varbank_lin datasheet

## 1 Design

varbank_lin is a linearized MOS varactor bank for an LC tank on IHP SG13G2.
Its five units are isolated-body sg13_lv_nmos devices of 2 µm fingers with
their gates on the tank and their sources and drains on the tuning line. An
rppd ladder on the 1.2 V rail biases the units' bodies at three taps, which
steps their C-V curves along the tuning axis. The sizing study in
doc/sizing.md chose the units and taps, and design/varbank.toml records them.

The table below gives the units, U1 lowest.

| Unit | Fingers | L (µm) | Body tap (V) | Body net |
|---|---|---|---|---|
| U1 | 20 | 0.15 | 0.024 | B1 |
| U2 | 30 | 0.15 | 0.168 | B2 |
| U3 | 14 | 0.18 | 0.168 | B2 |
| U4 | 16 | 0.26 | 0.336 | B4 |
| U5 | 28 | 0.30 | 0.336 | B4 |

Two reference banks share the benches. varbank_conv holds the same row with
every body on VSS in the plain substrate. varbank_rival is the offset-biased
bank of the sizing study, with the tank on its source-drain pin through one
cap_cmim per unit and the tuning line on its gates.

## 2 Pins

The pins of varbank_lin are given below.

| Pin | Function |
|---|---|
| G | tank node, at the oscillator's regulated supply vreg in DC |
| SD | tuning line, 0.1 to 1.1 V |
| VDD | 1.2 V rail, which feeds the ladder, the NWell walls and the nBuLay plates |
| VSS | ground, the substrate ring and the ladder's lower end |

## 3 Operating conditions

The specification's three corners apply, tt, ss_hot and ff_cold, each with
its own rail, vreg and temperature. C is taken with the tank pin at vreg and
the tuning line on the 21-point grid from 0.1 to 1.1 V. The typical value
C_typ is the C at 0.6 V and 1 GHz at tt, held in doc/varbank_lin.typ, which
the cv bench reads. The table below gives it from `make typical` of
2026-12-23 on the tree committed as "Junction bench swings the tank,
varbank_lin resized for its bodies' share of the swing".

| Quantity | Value |
|---|---|
| C_typ | 645.06 fF |

## 4 Capacitance

### 4.1 Method

Every figure comes from the netlist that signoff extracts from the layout,
one device per finger with pre_layout=0. Extraction carries no island well,
so the C benches add one kit dpwdnw diode per island, sized from the drawn
p-well. The benches drive the tank pin with 1 V of AC and take
C = Im(I)/(2πfV) at 1 and 5 GHz. The signed-off form uses the kit's RF model
(rfmode=1) on every finger. For comparison, the same decks were run again on
the same netlists with rfmode=0 on every finger. These reruns are not part
of the sign-off.

### 4.2 C at three tuning voltages

The table below gives C at 1 GHz at both ends of the grid and at mid-tune
for every bank, corner and model form. The run is `make datasheet` of
2026-12-23 on the tree committed as "Junction bench swings the tank,
varbank_lin resized for its bodies' share of the swing".

| Bank | Corner | rfmode | C(0.1 V) fF | C(0.6 V) fF | C(1.1 V) fF |
|---|---|---|---|---|---|
| varbank_lin | tt | 1 | 729.4 | 645.1 | 286.7 |
| varbank_lin | ss_hot | 1 | 693.9 | 588.4 | 278.6 |
| varbank_lin | ff_cold | 1 | 764.7 | 705.4 | 295.5 |
| varbank_lin | tt | 0 | 627.1 | 572.1 | 330.9 |
| varbank_lin | ss_hot | 0 | 602.5 | 533.8 | 324.3 |
| varbank_lin | ff_cold | 0 | 651.8 | 612.8 | 337.9 |
| varbank_rival | tt | 1 | 484.4 | 675.0 | 979.8 |
| varbank_rival | ss_hot | 1 | 499.1 | 692.8 | 979.0 |
| varbank_rival | ff_cold | 1 | 475.7 | 671.4 | 985.7 |
| varbank_rival | tt | 0 | 536.3 | 675.1 | 885.7 |
| varbank_rival | ss_hot | 0 | 551.7 | 692.0 | 889.2 |
| varbank_rival | ff_cold | 0 | 526.5 | 669.5 | 887.2 |
| varbank_conv | tt | 1 | 729.0 | 636.3 | 291.7 |
| varbank_conv | ss_hot | 1 | 693.3 | 577.4 | 283.1 |
| varbank_conv | ff_cold | 1 | 764.5 | 700.4 | 300.9 |
| varbank_conv | tt | 0 | 626.8 | 566.1 | 333.6 |
| varbank_conv | ss_hot | 0 | 601.8 | 526.2 | 326.7 |
| varbank_conv | ff_cold | 0 | 651.5 | 609.4 | 340.9 |

### 4.3 Ratio and slope deviation

The table below gives Cmax/Cmin over the grid and the slope deviation over
0.2 to 1.0 V at both frequencies, from the same run of `make datasheet`.

| Bank | Corner | rfmode | ratio_1g | ratio_5g | slope_dev_1g % | slope_dev_5g % |
|---|---|---|---|---|---|---|
| varbank_lin | tt | 1 | 2.544 | 2.544 | 140.8 | 140.2 |
| varbank_lin | ss_hot | 1 | 2.491 | 2.491 | 109.8 | 110.8 |
| varbank_lin | ff_cold | 1 | 2.588 | 2.589 | 193.0 | 191.3 |
| varbank_lin | tt | 0 | 1.896 | 1.896 | 150.8 | 150.8 |
| varbank_lin | ss_hot | 0 | 1.858 | 1.858 | 113.6 | 113.6 |
| varbank_lin | ff_cold | 0 | 1.929 | 1.930 | 207.8 | 207.7 |
| varbank_rival | tt | 1 | 2.023 | 2.043 | 72.3 | 72.9 |
| varbank_rival | ss_hot | 1 | 1.962 | 1.979 | 49.5 | 52.5 |
| varbank_rival | ff_cold | 1 | 2.072 | 2.095 | 93.4 | 94.5 |
| varbank_rival | tt | 0 | 1.651 | 1.665 | 67.6 | 67.6 |
| varbank_rival | ss_hot | 0 | 1.612 | 1.623 | 48.3 | 48.3 |
| varbank_rival | ff_cold | 0 | 1.685 | 1.700 | 94.0 | 93.9 |
| varbank_conv | tt | 1 | 2.499 | 2.498 | 157.0 | 157.7 |
| varbank_conv | ss_hot | 1 | 2.449 | 2.447 | 112.3 | 114.1 |
| varbank_conv | ff_cold | 1 | 2.541 | 2.539 | 214.2 | 214.4 |
| varbank_conv | tt | 0 | 1.879 | 1.879 | 160.8 | 160.9 |
| varbank_conv | ss_hot | 0 | 1.842 | 1.842 | 117.3 | 117.4 |
| varbank_conv | ff_cold | 0 | 1.911 | 1.911 | 220.8 | 220.8 |

The two model forms differ by more than the corners do. The RF model gives
each bank 90 to 113 fF more in strong inversion and 40 to 53 fF less in
depletion, so varbank_lin reads a ratio of 2.49 to 2.59 in the signed-off
form and 1.86 to 1.93 with rfmode=0. The slope deviation of varbank_lin
stays between 110 and 208 % in both forms, close to the conventional bank's.
The body steps of arrangement A move each unit's transition by a few
millivolts only, as doc/sizing.md explains.

## 5 Quality factor

### 5.1 Method

The q, qrival and qconv benches drive the tank pin with 1 V of AC at 5 GHz
at each point of the tuning grid and take Q = Im(Y)/Re(Y) at that pin. They
run on the netlist that signoff extracts with wiring resistance
(parasitics = "rc"), every finger in the RF model, and they add the island
well diodes as the C benches do. Each bench prints Q at mid-tune, q_mid_5g,
and the lowest Q over the grid with the tuning voltage where it lies.

### 5.2 Wiring for Q

The gate and source-drain wiring carries the tank current, so it sets most
of the loss beside the devices' own gate resistance. Each half-unit's gate
ring takes one Metal2 pad along its whole top bar, with a via1 cut every
0.41 µm, and the pad rises as a strap of the same width into a 3 µm gate bus
of Metal2 and Metal3 joined by a via2 array. The G pin sits at the middle of
the bus. In varbank_lin and varbank_conv the source-drain trunk runs on
Metal4 over the drains, doubled on Metal5 through a via4 array, with its pin
at the middle.

The earlier wiring, two 0.3 µm stubs per half-unit on single via1 cuts and a
1 µm Metal3 bus fed from its end, read q_mid_5g 11.3 at tt in `signoff sim
signoff/varbank.toml q --corner tt` on 2026-12-23. Reruns of that deck with
the extracted resistors of one net set to 1 mΩ read 29.6 with the gate net
shorted and 12.4 with the source-drain net shorted, so the gate wiring held
most of the loss. The reruns were made with a scratch script that is not
part of the project.

### 5.3 Results

The table below gives Q at 5 GHz for every bank and corner in the signed-off
form, from the same run of `make datasheet` of 2026-12-23 on the tree
committed as "Junction bench swings the tank, varbank_lin resized for its
bodies' share of the swing".

| Bank | Corner | q_mid_5g | lowest Q | at tuning voltage (V) |
|---|---|---|---|---|
| varbank_lin | tt | 27.85 | 19.64 | 0.80 |
| varbank_lin | ss_hot | 24.77 | 18.84 | 0.75 |
| varbank_lin | ff_cold | 29.61 | 18.44 | 0.85 |
| varbank_rival | tt | 19.18 | 17.40 | 0.90 |
| varbank_rival | ss_hot | 17.43 | 16.30 | 0.85 |
| varbank_rival | ff_cold | 20.12 | 17.60 | 0.95 |
| varbank_conv | tt | 26.70 | 19.40 | 0.75 |
| varbank_conv | ss_hot | 23.65 | 19.20 | 0.75 |
| varbank_conv | ff_cold | 28.73 | 18.07 | 0.80 |

varbank_lin meets q_mid at every corner, and varbank_rival and
varbank_conv meet their stretch Q rows. The lowest Q over the grid lies
between 0.75 and 0.95 V, where the units pass through their transitions.
No row judges it.

## 6 Rows of the specification

The table below gives the binding C and Q rows of varbank_lin from `signoff
run signoff/varbank.toml` of 2026-12-23 on the tree committed as "Junction
bench swings the tank, varbank_lin resized for its bodies' share of the
swing", worst corner first. The run ended SIGNOFF OPEN, with 10 of 12 spec
items and 5 of 7 faults passed.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| ratio_1g | at least 2.0 | 2.491 | ss_hot | met |
| ratio_5g | at least 2.0 | 2.491 | ss_hot | met |
| slope_1g | at most 15 % | 193.03 % | ff_cold | missed |
| slope_5g | at most 15 % | 191.30 % | ff_cold | missed |
| cmid_corner | at most 12 % | 9.36 % | ff_cold | met |
| q_mid | at least 15 | 24.77 | ss_hot | met |
| cmid_typical | at most 0.5 % | 0.00001 % | tt | met |
| charge_check | at most 5 % | 0.448 % | tt | met |

The slope rows stay open in signoff/pending. The tap_short and half_width
faults target slope_1g and can catch nothing while it is missed, so their
rows stay open too. The lvs entry of tap_short catches the shorted taps,
and the tap_short_cmid and half_width_cmid entries catch both faults on
cmid_typical, since each moves C(0.6 V) at tt off C_typ.

The extracted netlists leave each finger's junction areas to the kit's
defaults, 1.66 times the drawn ones on varbank_lin, as doc/sizing.md
section 10 explains. The table below gives the C and Q figures of
varbank_lin on the netlist as extracted and on a copy whose fingers carry
their drawn areas. They come from `make areas` of 2026-12-23 on a working
tree whose tank/areas.py, cells and benches are those of the commit "Slope
bound by linear program, junction-area check", and they are not sign-off
figures.

| Corner | ratio_1g as extracted | ratio_1g drawn areas | slope_dev_1g as extracted % | slope_dev_1g drawn areas % | q_mid_5g as extracted | q_mid_5g drawn areas |
|---|---|---|---|---|---|---|
| tt | 2.544 | 2.550 | 140.8 | 140.9 | 27.85 | 27.82 |
| ss_hot | 2.491 | 2.497 | 109.8 | 109.8 | 24.77 | 24.74 |
| ff_cold | 2.588 | 2.594 | 193.0 | 193.1 | 29.61 | 29.59 |

The drawn areas move ratio_1g by 0.006 and q_mid_5g by 0.03 at most, since
the junctions of varbank_lin sit on the tuning line. The rows above stand as
signed off.

## 7 Checks of the measurement

The charge bench ramps the tank pin by 20 mV through its DC in 0.5 ns at
each grid point and divides the integrated current by the step. It runs at
tt with Gear integration, because under the trapezoidal rule the RF model's
non-quasi-static nodes ring and the charge then follows the time step. It
steps at 1 ps, since at 2 ps one point of the resized bank stopped at its
first step with the time step too small. Its largest difference from the .ac
C at 1 GHz is the charge_check figure of section 6. In an earlier run of
2026-12-23, on the first wiring, the ramp C lay 0.08 % above the .ac C in
strong inversion and 0.45 to 0.48 % above it from 0.9 V up, where the units
deplete.

tests/test_benches.py runs the cv, cvrival, cvconv and charge decks on a
stand-in capacitor of 0.5 pF + 0.4 pF/V and checks C at both ends and at
mid-tune, the ratio and the zero slope deviation against their hand values.
tests/test_measure.py checks the measurement code on synthetic curves just
either side of each limit and on a cubic curve whose slope deviation is
worked out in the test. tests/test_benches.py also holds one island's well
diode, 47.5 fF at 1.032 V reverse, to the value worked from the kit's model
card within 1 %. tests/test_datasheet.py reruns signoff's cv deck at tt in
the rfmode=1 form by the path that gives the rfmode=0 tables, and requires
signoff's own figures from it.

tests/test_measure.py checks the Q code on a series RC whose Q is worked by
its formula, on Q of 14.9 and 15.1 at mid-tune and on the lowest Q at either
end of the grid. tests/test_hand_q.py compares Q of one 30-finger unit of
the extracted varpair at the strong-inversion end, 50.4 at tt, with the hand
value from the channel, the card's gate resistance and the extracted wiring,
55.7, and allows 20 %.

## 8 Runs

`make typical` writes doc/varbank_lin.typ from `signoff sim
signoff/varbank.toml cv` at tt. `make datasheet` runs the cv, cvrival,
cvconv, q, qrival and qconv benches at every corner through `signoff sim`,
reruns each C deck with rfmode=0 under build/datasheet, and writes the
tables of sections 4 and 5 to build/datasheet/tables.md. The tables above
come from those two commands and one `signoff run signoff/varbank.toml`, all
of 2026-12-23 on the tree committed as "Junction bench swings the tank,
varbank_lin resized for its bodies' share of the swing".

`make areas` reruns the C and Q benches of varbank_lin and varbank_rival on
the extracted netlists and on copies with the drawn junction areas, outside
the sign-off, for the last table of section 6.
