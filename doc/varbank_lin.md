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
| U1 | 22 | 0.15 | 0.024 | B1 |
| U2 | 26 | 0.15 | 0.168 | B2 |
| U3 | 16 | 0.18 | 0.168 | B2 |
| U4 | 22 | 0.26 | 0.36 | B4 |
| U5 | 22 | 0.30 | 0.36 | B4 |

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
2026-12-23.

| Quantity | Value |
|---|---|
| C_typ | 625.82 fF |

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
2026-12-23 on the cells of the committed sizing record.

| Bank | Corner | rfmode | C(0.1 V) fF | C(0.6 V) fF | C(1.1 V) fF |
|---|---|---|---|---|---|
| varbank_lin | tt | 1 | 709.3 | 625.8 | 272.5 |
| varbank_lin | ss_hot | 1 | 674.2 | 569.6 | 264.3 |
| varbank_lin | ff_cold | 1 | 744.4 | 685.7 | 281.3 |
| varbank_lin | tt | 0 | 608.2 | 553.8 | 316.5 |
| varbank_lin | ss_hot | 0 | 583.8 | 515.8 | 309.9 |
| varbank_lin | ff_cold | 0 | 632.6 | 594.0 | 323.6 |
| varbank_rival | tt | 1 | 519.8 | 706.6 | 1005.2 |
| varbank_rival | ss_hot | 1 | 538.3 | 727.4 | 1007.6 |
| varbank_rival | ff_cold | 1 | 508.1 | 700.4 | 1008.4 |
| varbank_rival | tt | 0 | 571.6 | 707.5 | 913.6 |
| varbank_rival | ss_hot | 0 | 591.3 | 728.2 | 920.9 |
| varbank_rival | ff_cold | 0 | 558.5 | 698.9 | 912.2 |
| varbank_conv | tt | 1 | 710.0 | 617.8 | 277.9 |
| varbank_conv | ss_hot | 1 | 674.6 | 559.3 | 269.2 |
| varbank_conv | ff_cold | 1 | 745.2 | 681.5 | 287.1 |
| varbank_conv | tt | 0 | 608.8 | 548.6 | 319.8 |
| varbank_conv | ss_hot | 0 | 584.2 | 509.0 | 312.9 |
| varbank_conv | ff_cold | 0 | 633.4 | 591.5 | 327.1 |

### 4.3 Ratio and slope deviation

The table below gives Cmax/Cmin over the grid and the slope deviation over
0.2 to 1.0 V at both frequencies, from the same run.

| Bank | Corner | rfmode | ratio_1g | ratio_5g | slope_dev_1g % | slope_dev_5g % |
|---|---|---|---|---|---|---|
| varbank_lin | tt | 1 | 2.603 | 2.608 | 139.4 | 139.1 |
| varbank_lin | ss_hot | 1 | 2.551 | 2.555 | 109.4 | 110.5 |
| varbank_lin | ff_cold | 1 | 2.646 | 2.652 | 191.1 | 189.9 |
| varbank_lin | tt | 0 | 1.922 | 1.923 | 149.1 | 149.1 |
| varbank_lin | ss_hot | 0 | 1.884 | 1.885 | 113.2 | 113.1 |
| varbank_lin | ff_cold | 0 | 1.955 | 1.956 | 205.4 | 205.3 |
| varbank_rival | tt | 1 | 1.934 | 1.991 | 72.4 | 73.0 |
| varbank_rival | ss_hot | 1 | 1.872 | 1.932 | 49.7 | 52.1 |
| varbank_rival | ff_cold | 1 | 1.985 | 2.039 | 93.5 | 94.5 |
| varbank_rival | tt | 0 | 1.598 | 1.611 | 67.7 | 67.8 |
| varbank_rival | ss_hot | 0 | 1.557 | 1.568 | 48.5 | 48.5 |
| varbank_rival | ff_cold | 0 | 1.633 | 1.648 | 94.7 | 94.6 |
| varbank_conv | tt | 1 | 2.555 | 2.555 | 158.2 | 158.9 |
| varbank_conv | ss_hot | 1 | 2.506 | 2.505 | 114.3 | 115.9 |
| varbank_conv | ff_cold | 1 | 2.596 | 2.596 | 214.8 | 215.1 |
| varbank_conv | tt | 0 | 1.904 | 1.904 | 161.9 | 161.9 |
| varbank_conv | ss_hot | 0 | 1.867 | 1.867 | 116.9 | 116.9 |
| varbank_conv | ff_cold | 0 | 1.936 | 1.936 | 221.1 | 221.1 |

The two model forms differ by more than the corners do. The RF model gives
each bank 90 to 100 fF more in strong inversion and 40 to 50 fF less in
depletion, so varbank_lin reads a ratio of 2.55 to 2.65 in the signed-off
form and 1.88 to 1.96 with rfmode=0. The slope deviation of varbank_lin stays between 109 and
205 % in both forms, close to the conventional bank's. The body steps of
arrangement A move each unit's transition by a few millivolts only, as
doc/sizing.md explains.

## 5 Rows of the specification

The table below gives the binding C rows of varbank_lin from `signoff run
signoff/varbank.toml` of 2026-12-23, worst corner first.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| ratio_1g | at least 2.0 | 2.551 | ss_hot | met |
| ratio_5g | at least 2.0 | 2.555 | ss_hot | met |
| slope_1g | at most 15 % | 191.05 % | ff_cold | missed |
| slope_5g | at most 15 % | 189.86 % | ff_cold | missed |
| cmid_corner | at most 12 % | 9.56 % | ff_cold | met |
| cmid_typical | at most 0.5 % | 0.0005 % | tt | met |
| charge_check | at most 5 % | 0.481 % | tt | met |

The slope rows stay open in signoff/pending. The tap_short and half_width
faults target slope_1g and can catch nothing while it is missed, so their
rows stay open too. The lvs entry of tap_short catches the shorted taps.

## 6 Checks of the measurement

The charge bench ramps the tank pin by 20 mV through its DC in 0.5 ns at
each grid point and divides the integrated current by the step. It runs at
tt with Gear integration, because under the trapezoidal rule the RF model's
non-quasi-static nodes ring and the charge then follows the time step. Its
largest difference from the .ac C at 1 GHz is the charge_check figure of
section 5. In the run of section 5 the ramp C lies 0.08 % above the .ac C in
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

## 7 Runs

`make typical` writes doc/varbank_lin.typ from `signoff sim
signoff/varbank.toml cv` at tt. `make datasheet` runs the cv, cvrival and
cvconv benches at every corner through `signoff sim`, reruns each corner's
deck with rfmode=0 under build/datasheet, and writes the tables of section 4
to build/datasheet/tables.md. The figures above come from those two
commands and one `signoff run signoff/varbank.toml`, all on 2026-12-23 with
the cells drawn from the committed sizing record.
