# varbank_lin datasheet

## 1 Design

### 1.1 Bank

varbank_lin is a linearized MOS varactor bank for an LC tank on IHP SG13G2.
It is the offset-biased bank sized by column generation over every legal
whole unit, drawn in arrangement O. Its three units are isolated-body
sg13_lv_nmos devices of 2 µm fingers. The tank reaches each unit's joined sources and drains through
a cap_cmim of its own, and the tuning line drives every gate. Each unit's
source-drain net S1 to S3 and body B1 to B3 are fed from one tap of an rppd
ladder on the 1.2 V rail, so each unit's whole C-V curve moves along the
tuning axis by its tap voltage. design/varbank.toml records the units, and
doc/sizing.md, sections 15 and 16, gives the program that sized them.

The table below gives the units, U1 lowest. The coupling per finger is the
sizing study's, and the cmim side is the record's.

| Unit | Fingers | L (µm) | Tap (V) | Coupling per finger (fF) | cmim side (µm) | Nets |
|---|---|---|---|---|---|---|
| U1 | 32 | 0.30 | 0 | 30 | 25.24 | S1, B1 |
| U2 | 32 | 0.22 | 0.120 | 120 | 50.54 | S2, B2 |
| U3 | 32 | 0.26 | 0.528 | 60 | 35.72 | S3, B3 |

The ladder is a string of 50 rppd segments of 0.5 by 3.4 µm from VDD to
VSS, and the taps are its nodes 0, 5 and 22. The tap voltages above hold
at a rail of 1.2 V and follow the rail in proportion at the other corners.
Each unit has two feed strings of ten rppd segments of 0.5 by 20 µm, about
103 kΩ each, one from its tap to its source-drain net and one from the same
tap to its body. Each body therefore sits at its own source-drain DC. U1's
strings start at the ladder's VSS end, so even the 0 V unit is fed through
its strings.

Each unit is split into two half-unit islands. Each island is a p-well over
a continuous nBuLay plate, walled by NWell on VDD. The islands stand in one
row in the order U1 U2 U3 U3 U2 U1, with a dummy half of U1's size on VSS
at each end. The couplers stand side by side on two shelves, U2 below the
row and U1 and U3 above the band of feed strings. No coupler
stands on another and none covers a feed string (doc/sizing.md, section 14). A ptap ring on VSS, the bank's
only substrate contact, and an NWell ring on VDD enclose the bank.

### 1.2 Reference banks

Two reference banks share the benches and the rows of comparison.
varbank_rival is the body-biased bank in arrangement A, which was
varbank_lin until the choice of section 7. Its tank node is G and its
tuning line SD, and the ladder biases its bodies. The sizing of 2026-12-24
at the tank amplitude of 0.35 V resized it. The table below gives its units.

| Unit | Fingers | L (µm) | Body tap (V) |
|---|---|---|---|
| U1 | 22 | 0.15 | 0.048 |
| U2 | 26 | 0.15 | 0.168 |
| U3 | 18 | 0.18 | 0.168 |
| U4 | 24 | 0.30 | 0.288 |
| U5 | 18 | 0.30 | 0.312 |

varbank_conv holds varbank_lin's three units in the plain substrate with
every body on VSS, without couplers or ladder, in one row with dummies and
the same rings. Its tank node is G and its tuning line SD. varpair holds two
units of 32 fingers at L = 0.30 µm, the size of U1, with separate
source-drain pins.

## 2 Pins

The pins of varbank_lin in arrangement O are given below.

| Pin | Function |
|---|---|
| G | tuning line, 0.1 to 1.1 V, on every gate |
| SD | tank node, on the couplers' plates that carry no feed. The couplers block DC, so the pin has no DC path within the bank, and the tank sets its DC at vreg |
| VDD | 1.2 V rail, which feeds the ladder, the NWell walls and ring and the nBuLay plates |
| VSS | ground, the ladder's lower end and the substrate ring |

## 3 Operating conditions

The specification's three corners apply, and the sign-off adds two corners
of slow cold transistors on the high rail, where every tap and the threshold
sit highest (doc/crossings.md, section 8). The table below gives each
corner's devices, rail, oscillator supply and temperature.

| Corner | MOS | Resistors and capacitors | Rail vdd (V) | vreg (V) | Temperature (°C) |
|---|---|---|---|---|---|
| tt | tt | typical | 1.20 | 1.20 | 27 |
| ss_hot | ss | wcs | 1.08 | 1.17 | 125 |
| ff_cold | ff | bcs | 1.32 | 1.23 | −40 |
| ss_cold_high | ss | bcs | 1.32 | 1.23 | −40 |
| ss_cold_high_wcs | ss | wcs | 1.32 | 1.23 | −40 |

The figures hold for a single-ended tank amplitude about vreg of at most
Va = 0.36 V, the swing of the junction bench (section 9.2). A larger swing
forward-biases the source-drain junctions further.

C is taken with the tank pin at vreg and the tuning line on the 21-point
grid from 0.1 to 1.1 V in 50 mV steps. Mid-tune is 0.6 V. The typical value
C_typ is the C at 0.6 V and 1 GHz at tt, held in doc/varbank_lin.typ, which
the cv bench reads. The table below gives it from `make typical` of
2026-12-25 01:44 on the high-rail tree (section 13).

| Quantity | Value |
|---|---|
| C_typ | 612.12 fF |

## 4 Capacitance

### 4.1 Method

Every figure comes from the netlist that signoff extracts from the layout
with wiring resistance, one device per finger with pre_layout=0. Extraction
carries no island well, so the C and Q benches add one kit dpwdnw diode per
island, sized from the drawn p-well. The cv bench of varbank_lin drives the
SD pin with 1 V of AC at vreg and sweeps G over the grid. The cvrival and
cvconv benches drive G and sweep SD. Each takes C = Im(I)/(2πfV) at 1 and
5 GHz. The signed-off form uses the kit's RF model (rfmode=1) on every
finger. For comparison, the same decks were run again on the same netlists
with rfmode=0 on every finger. These reruns are not part of the sign-off.

All tables of sections 4 and 5 come from one run of `make datasheet` of
2026-12-25 02:20 on the high-rail tree (section 13), at the three locked
corners and the two high-rail corners. The run wrote
build/datasheet/tables.md.

### 4.2 C at three tuning voltages

The figure doc/cv_tt.svg plots C at 1 GHz over the tuning grid for the
three banks at tt, from `python -m tank.plot` of 2026-12-25 02:41 on the
high-rail tree, which reran the cv, cvrival and cvconv benches at tt and
wrote the plot.

The table below gives C at 1 GHz at both ends of the grid and at mid-tune
for every bank, corner and model form. The C of varbank_lin rises with the
tuning voltage, and that of the two banks in arrangement A falls.

| Bank | Corner | rfmode | C(0.1 V) fF | C(0.6 V) fF | C(1.1 V) fF |
|---|---|---|---|---|---|
| varbank_lin | tt | 1 | 367.3 | 612.1 | 803.6 |
| varbank_lin | ss_hot | 1 | 379.3 | 613.6 | 801.8 |
| varbank_lin | ff_cold | 1 | 360.1 | 620.4 | 807.4 |
| varbank_lin | ss_cold_high | 1 | 363.9 | 559.0 | 760.0 |
| varbank_lin | ss_cold_high_wcs | 1 | 367.5 | 573.4 | 782.2 |
| varbank_lin | tt | 0 | 409.6 | 584.3 | 720.8 |
| varbank_lin | ss_hot | 0 | 422.4 | 589.1 | 723.2 |
| varbank_lin | ff_cold | 0 | 401.0 | 587.3 | 721.0 |
| varbank_lin | ss_cold_high | 0 | 406.1 | 546.0 | 688.2 |
| varbank_lin | ss_cold_high_wcs | 0 | 410.8 | 558.5 | 706.0 |
| varbank_rival | tt | 1 | 742.6 | 656.5 | 286.3 |
| varbank_rival | ss_hot | 1 | 706.4 | 598.7 | 278.2 |
| varbank_rival | ff_cold | 1 | 778.6 | 718.0 | 295.0 |
| varbank_rival | ss_cold_high | 1 | 728.6 | 638.4 | 282.0 |
| varbank_rival | ss_cold_high_wcs | 1 | 728.6 | 638.4 | 282.0 |
| varbank_rival | tt | 0 | 637.6 | 581.1 | 330.4 |
| varbank_rival | ss_hot | 0 | 612.3 | 541.8 | 323.9 |
| varbank_rival | ff_cold | 0 | 662.8 | 622.8 | 337.4 |
| varbank_rival | ss_cold_high | 0 | 627.5 | 568.8 | 327.1 |
| varbank_rival | ss_cold_high_wcs | 0 | 627.4 | 568.7 | 327.1 |
| varbank_conv | tt | 1 | 790.6 | 696.9 | 263.6 |
| varbank_conv | ss_hot | 1 | 750.6 | 634.4 | 256.1 |
| varbank_conv | ff_cold | 1 | 830.3 | 763.8 | 271.8 |
| varbank_conv | ss_cold_high | 1 | 775.0 | 674.8 | 259.3 |
| varbank_conv | ss_cold_high_wcs | 1 | 775.0 | 674.8 | 259.3 |
| varbank_conv | tt | 0 | 670.0 | 603.8 | 298.1 |
| varbank_conv | ss_hot | 0 | 641.0 | 559.1 | 292.0 |
| varbank_conv | ff_cold | 0 | 698.7 | 651.7 | 304.6 |
| varbank_conv | ss_cold_high | 0 | 658.5 | 588.0 | 294.8 |
| varbank_conv | ss_cold_high_wcs | 0 | 658.5 | 588.0 | 294.8 |

### 4.3 Ratio and slope deviation

The table below gives Cmax/Cmin over the grid and the slope deviation over
0.2 to 1.0 V at both frequencies.

| Bank | Corner | rfmode | ratio_1g | ratio_5g | slope_dev_1g % | slope_dev_5g % |
|---|---|---|---|---|---|---|
| varbank_lin | tt | 1 | 2.188 | 2.204 | 70.6 | 72.3 |
| varbank_lin | ss_hot | 1 | 2.114 | 2.127 | 58.0 | 57.5 |
| varbank_lin | ff_cold | 1 | 2.242 | 2.260 | 71.9 | 72.1 |
| varbank_lin | ss_cold_high | 1 | 2.088 | 2.104 | 96.6 | 96.6 |
| varbank_lin | ss_cold_high_wcs | 1 | 2.129 | 2.142 | 96.7 | 96.7 |
| varbank_lin | tt | 0 | 1.760 | 1.771 | 70.5 | 70.5 |
| varbank_lin | ss_hot | 0 | 1.712 | 1.721 | 57.1 | 57.2 |
| varbank_lin | ff_cold | 0 | 1.798 | 1.810 | 71.7 | 71.7 |
| varbank_lin | ss_cold_high | 0 | 1.695 | 1.705 | 96.2 | 96.2 |
| varbank_lin | ss_cold_high_wcs | 0 | 1.718 | 1.728 | 96.3 | 96.3 |
| varbank_rival | tt | 1 | 2.594 | 2.593 | 143.0 | 142.3 |
| varbank_rival | ss_hot | 1 | 2.539 | 2.538 | 110.8 | 112.0 |
| varbank_rival | ff_cold | 1 | 2.640 | 2.639 | 195.7 | 194.6 |
| varbank_rival | ss_cold_high | 1 | 2.584 | 2.583 | 166.7 | 166.5 |
| varbank_rival | ss_cold_high_wcs | 1 | 2.584 | 2.583 | 166.7 | 166.5 |
| varbank_rival | tt | 0 | 1.930 | 1.930 | 153.1 | 153.1 |
| varbank_rival | ss_hot | 0 | 1.891 | 1.891 | 114.5 | 114.5 |
| varbank_rival | ff_cold | 0 | 1.965 | 1.965 | 210.6 | 210.6 |
| varbank_rival | ss_cold_high | 0 | 1.918 | 1.919 | 177.8 | 177.8 |
| varbank_rival | ss_cold_high_wcs | 0 | 1.918 | 1.919 | 177.8 | 177.8 |
| varbank_conv | tt | 1 | 2.999 | 2.998 | 192.6 | 193.3 |
| varbank_conv | ss_hot | 1 | 2.931 | 2.929 | 152.1 | 151.1 |
| varbank_conv | ff_cold | 1 | 3.055 | 3.053 | 266.9 | 266.9 |
| varbank_conv | ss_cold_high | 1 | 2.988 | 2.987 | 225.3 | 227.0 |
| varbank_conv | ss_cold_high_wcs | 1 | 2.988 | 2.987 | 225.3 | 227.0 |
| varbank_conv | tt | 0 | 2.248 | 2.247 | 192.1 | 192.2 |
| varbank_conv | ss_hot | 0 | 2.195 | 2.195 | 152.0 | 152.0 |
| varbank_conv | ff_cold | 0 | 2.293 | 2.293 | 266.6 | 266.7 |
| varbank_conv | ss_cold_high | 0 | 2.234 | 2.233 | 224.6 | 224.6 |
| varbank_conv | ss_cold_high_wcs | 0 | 2.234 | 2.233 | 224.6 | 224.6 |

The two model forms differ by more than the corners do. varbank_lin reads a
ratio of 2.09 to 2.26 in the signed-off form and 1.70 to 1.81 with
rfmode=0, so it meets the ratio rows only in the RF model's reading. Its
slope deviation lies between 57 and 73 % at the locked corners and near
97 % on the high rail in both forms, against 111 to 211 % for
varbank_rival and 151 to 267 % for varbank_conv.

### 4.4 Slope spread

A synthesizer loop sees the spread of KVCO over the tuning range. The table
below gives, for every bank, corner and model form, the smallest and the
largest |dC/dV| over 0.2 to 1.0 V at 1 GHz with the tuning voltage where
each lies, and their quotient, the spread, at 1 and 5 GHz. dC/dV is taken
by central differences on the 50 mV grid, as the slope rows take it.
tank/datasheet.py fails the run where dC/dV is zero or changes sign over
that span, since the spread then has no bound. No bank or corner did so.

| Bank | Corner | rfmode | smallest \|dC/dV\| fF/V | at (V) | largest \|dC/dV\| fF/V | at (V) | spread_1g | spread_5g |
|---|---|---|---|---|---|---|---|---|
| varbank_lin | tt | 1 | 150 | 0.20 | 762 | 0.45 | 5.08 | 5.41 |
| varbank_lin | ss_hot | 1 | 213 | 1.00 | 685 | 0.40 | 3.22 | 3.20 |
| varbank_lin | ff_cold | 1 | 139 | 0.75 | 842 | 0.90 | 6.06 | 6.05 |
| varbank_lin | ss_cold_high | 1 | 15 | 0.20 | 811 | 1.00 | 52.69 | 53.16 |
| varbank_lin | ss_cold_high_wcs | 1 | 16 | 0.20 | 841 | 1.00 | 53.12 | 53.59 |
| varbank_lin | tt | 0 | 107 | 0.20 | 537 | 0.45 | 5.01 | 5.00 |
| varbank_lin | ss_hot | 0 | 154 | 1.00 | 487 | 0.40 | 3.16 | 3.16 |
| varbank_lin | ff_cold | 0 | 100 | 0.75 | 597 | 0.90 | 5.97 | 5.98 |
| varbank_lin | ss_cold_high | 0 | 12 | 0.20 | 573 | 1.00 | 47.26 | 47.34 |
| varbank_lin | ss_cold_high_wcs | 0 | 13 | 0.20 | 595 | 1.00 | 47.50 | 47.57 |
| varbank_rival | tt | 1 | 40 | 1.00 | 1577 | 0.80 | 39.90 | 41.33 |
| varbank_rival | ss_hot | 1 | 47 | 1.00 | 1298 | 0.75 | 27.87 | 29.53 |
| varbank_rival | ff_cold | 1 | 61 | 0.20 | 1877 | 0.85 | 30.72 | 30.62 |
| varbank_rival | ss_cold_high | 1 | 17 | 1.00 | 1830 | 0.75 | 105.87 | 106.09 |
| varbank_rival | ss_cold_high_wcs | 1 | 17 | 1.00 | 1830 | 0.75 | 105.85 | 106.09 |
| varbank_rival | tt | 0 | 30 | 1.00 | 1097 | 0.80 | 36.60 | 36.59 |
| varbank_rival | ss_hot | 0 | 35 | 1.00 | 884 | 0.75 | 25.35 | 25.34 |
| varbank_rival | ff_cold | 0 | 41 | 0.20 | 1313 | 0.85 | 31.96 | 31.96 |
| varbank_rival | ss_cold_high | 0 | 14 | 1.00 | 1275 | 0.75 | 91.97 | 91.89 |
| varbank_rival | ss_cold_high_wcs | 0 | 14 | 1.00 | 1275 | 0.75 | 91.95 | 91.89 |
| varbank_conv | tt | 1 | 26 | 1.00 | 2250 | 0.75 | 85.21 | 87.41 |
| varbank_conv | ss_hot | 1 | 33 | 1.00 | 1832 | 0.75 | 55.46 | 57.31 |
| varbank_conv | ff_cold | 1 | 35 | 1.00 | 2788 | 0.80 | 79.64 | 82.49 |
| varbank_conv | ss_cold_high | 1 | 15 | 1.00 | 2636 | 0.70 | 180.07 | 181.39 |
| varbank_conv | ss_cold_high_wcs | 1 | 15 | 1.00 | 2636 | 0.70 | 180.07 | 181.39 |
| varbank_conv | tt | 0 | 20 | 1.00 | 1583 | 0.75 | 77.77 | 77.76 |
| varbank_conv | ss_hot | 0 | 25 | 1.00 | 1291 | 0.75 | 51.79 | 51.79 |
| varbank_conv | ff_cold | 0 | 27 | 1.00 | 1962 | 0.80 | 73.75 | 73.73 |
| varbank_conv | ss_cold_high | 0 | 12 | 1.00 | 1853 | 0.70 | 157.06 | 157.03 |
| varbank_conv | ss_cold_high_wcs | 0 | 12 | 1.00 | 1853 | 0.70 | 157.06 | 157.03 |

In the signed-off form the KVCO of varbank_lin spreads by 3.2 to 6.1 over
the span at the locked corners, against 27.9 to 41.3 for varbank_rival and
55.5 to 87.4 for varbank_conv. On the high rail with slow cold transistors
every unit's step sits highest, the bottom of the span lies on U1's flat
foot at 15 to 16 fF/V, and the spread reaches 52.7 to 53.6, against 106
for varbank_rival and 180 to 181 for varbank_conv.

## 5 Quality factor

### 5.1 Method

The q, qrival and qconv benches drive the tank pin of their bank with 1 V of
AC at 5 GHz at each point of the tuning grid and take Q = Im(Y)/Re(Y) at
that pin. They run on the same extracted netlists as the C benches, every
finger in the RF model, with the island well diodes added. In varbank_lin
the tank current reaches the tuning line through the couplers, the
source-drain nets, the fingers and the gate wiring. Each bench prints Q at
mid-tune, q_mid_5g, and the lowest Q over the grid with the tuning voltage
where it lies.

### 5.2 Results

The table below gives Q at 5 GHz for every bank and corner in the signed-off
form.

| Bank | Corner | q_mid_5g | lowest Q | at tuning voltage (V) |
|---|---|---|---|---|
| varbank_lin | tt | 18.18 | 16.61 | 0.90 |
| varbank_lin | ss_hot | 16.89 | 15.50 | 0.40 |
| varbank_lin | ff_cold | 18.91 | 16.88 | 0.95 |
| varbank_lin | ss_cold_high | 17.04 | 16.74 | 0.45 |
| varbank_lin | ss_cold_high_wcs | 16.67 | 16.36 | 0.45 |
| varbank_rival | tt | 27.25 | 18.49 | 0.80 |
| varbank_rival | ss_hot | 23.88 | 17.67 | 0.75 |
| varbank_rival | ff_cold | 29.30 | 17.46 | 0.85 |
| varbank_rival | ss_cold_high | 26.15 | 17.04 | 0.75 |
| varbank_rival | ss_cold_high_wcs | 26.16 | 17.05 | 0.75 |
| varbank_conv | tt | 21.85 | 14.74 | 0.75 |
| varbank_conv | ss_hot | 18.97 | 14.27 | 0.75 |
| varbank_conv | ff_cold | 23.85 | 13.67 | 0.80 |
| varbank_conv | ss_cold_high | 20.53 | 13.68 | 0.70 |
| varbank_conv | ss_cold_high_wcs | 20.53 | 13.68 | 0.70 |

varbank_lin meets q_mid at every corner. Its lowest Q over the grid is 15.5
to 16.9, at 0.40 to 0.95 V. No row judges Q away from mid-tune, so the
oscillator designer should take the lowest Q from this table. varbank_rival
and varbank_conv meet their stretch Q rows at every corner.

## 6 Rows of the specification

### 6.1 Binding rows

The table below gives every binding row of varbank_lin from `signoff run
signoff/varbank.toml` of 2026-12-25 02:02 on the high-rail tree (section
13), at the three locked corners and the two high-rail corners. The run
ended SIGNOFF OPEN, with 10 of 12 spec items and 5 of 7 faults passed. Its
cv and q figures equal those of sections 4 and 5 at every corner. That run
swung the junction bench by Va = 0.35 V. The junction row below comes from
`signoff sim signoff/varbank.toml junction` of 02:34 on the same tree at
Va = 0.36 V (section 9.2).

| Row | Limit | tt | ss_hot | ff_cold | ss_cold_high | ss_cold_high_wcs | Worst | Status |
|---|---|---|---|---|---|---|---|---|
| ratio_1g | at least 2.0 | 2.188 | 2.114 | 2.242 | 2.088 | 2.129 | 2.088 at ss_cold_high | met |
| ratio_5g | at least 2.0 | 2.204 | 2.127 | 2.260 | 2.104 | 2.142 | 2.104 at ss_cold_high | met |
| slope_1g | at most 15 % | 70.65 % | 58.00 % | 71.95 % | 96.60 % | 96.66 % | 96.66 % at ss_cold_high_wcs | missed |
| slope_5g | at most 15 % | 72.31 % | 57.47 % | 72.09 % | 96.65 % | 96.71 % | 96.71 % at ss_cold_high_wcs | missed |
| q_mid | at least 15 | 18.18 | 16.89 | 18.91 | 17.04 | 16.67 | 16.67 at ss_cold_high_wcs | met |
| cmid_corner | at most 12 % | 0.0002 % | 0.247 % | 1.358 % | 8.677 % | 6.330 % | 8.677 % at ss_cold_high | met |
| cmid_typical | at most 0.5 %, tt only | 0.0002 % | | | | | 0.0002 % at tt | met |
| ladder_current | at most 20 µA | 12.77 µA | 10.38 µA | 15.53 µA | 15.53 µA | 12.93 µA | 15.53 µA at ff_cold | met |
| area | at most 20000 µm² | 11174 µm² | | | | | bounding box of the cell | met |
| junction | at most 0.3 V forward | 0.2603 V | 0.2538 V | 0.2637 V | 0.2545 V | 0.2574 V | 0.2637 V at ff_cold | met |
| charge_check | at most 5 %, tt only | 1.194 % | | | | | 1.194 % at tt | met |

### 6.2 Stretch rows

The table below gives the stretch rows from the same run. In these rows
the rival bank is the body-biased varbank_rival.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| mismatch | σ at most 1 % | 0.235 % | tt, 40 samples | met |
| cl_noise | at least 6 dB | 7.19 dB | tt | met |
| conv_ratio_1g | at least 2.0 | 2.931 | ss_hot | met |
| conv_slope_1g | at most 15 % | 266.94 % | ff_cold | missed |
| conv_q_mid | at least 15 | 18.97 | ss_hot | met |
| rival_ratio_1g | at least 2.0 | 2.539 | ss_hot | met |
| rival_slope_1g | at most 15 % | 195.68 % | ff_cold | missed |
| rival_q_mid | at least 15 | 23.88 | ss_hot | met |

### 6.3 Open items

The slope rows stay open in signoff/pending. The tap_short and half_width
faults target slope_1g and can catch nothing while it is missed, so their
entries stay open too. The other five faults passed. The tap_short_lvs
entry catches the shorted taps in LVS, and the tap_short_cmid and
half_width_cmid entries catch both faults on cmid_typical, since each moves
C(0.6 V) at tt off C_typ.

## 7 Choice of varbank_lin

The architecture, section 1.9, takes as varbank_lin the linearized bank
with the lower worst-corner slope deviation on the extracted netlists, among
the banks that meet every other binding row at every corner.

### 7.1 The bank that holds the ratio on the high rail

The bank of attempt 5, sized by column generation over every legal whole
unit (doc/sizing.md, section 15), read 70.6 % at its worst locked setting,
but missed both ratio rows with slow cold transistors on the high rail,
where its top unit's step sat above 1.1 V. The sizing now holds the ratio
there as well (doc/sizing.md, section 16). The bank it gave reads 72.3 % at
its worst locked setting, slope_5g at tt, within a tenth of attempt 5, and
meets every other binding row at every corner (section 6), so it became
varbank_lin, and C_typ, the fault predictions, the LEF and the Verilog-A
model followed it. varpair keeps the size of U1, which did not change.
doc/attempts/high_rail.md records both attempts. The table below gives
both banks, attempt 5 from `signoff sim signoff/varbank.toml cv` at the
high-rail corners of 2026-12-24 23:51 and from the sign-off run that its
datasheet named at the locked corners, and the bank drawn now from the run
of section 6.

| Row | Limit | Bank | tt | ss_hot | ff_cold | ss_cold_high | ss_cold_high_wcs | Meets |
|---|---|---|---|---|---|---|---|---|
| ratio_1g | at least 2.0 | drawn now | 2.188 | 2.114 | 2.242 | 2.088 | 2.129 | yes |
| ratio_1g | at least 2.0 | attempt 5 | 2.209 | 2.168 | 2.192 | 1.891 | 1.928 | no |
| slope_1g | at most 15 % | drawn now | 70.65 | 58.00 | 71.95 | 96.60 | 96.66 | no |
| slope_1g | at most 15 % | attempt 5 | 69.32 | 51.16 | 69.97 | 96.60 | 96.68 | no |
| slope_5g | at most 15 % | drawn now | 72.31 | 57.47 | 72.09 | 96.65 | 96.71 | no |
| slope_5g | at most 15 % | attempt 5 | 70.60 | 52.38 | 69.36 | 96.67 | 96.74 | no |
| C at 0.6 V (fF) | | drawn now | 612.1 | 613.6 | 620.4 | 559.0 | 573.4 | |
| C at 0.6 V (fF) | | attempt 5 | 610.1 | 619.3 | 614.6 | 537.1 | 551.1 | |

### 7.2 The offset-biased bank against the body-biased bank

`make compare`
of 2026-12-24 03:24 on the commit "Merge branch 'benches'" ran every bench
of varbank_lin on both banks, each in its own hookup. In that run the
offset-biased bank was still named varbank_rival and the body-biased bank
varbank_lin. The table below names them by kind.

| Row | Limit | Bank | tt | ss_hot | ff_cold | Meets |
|---|---|---|---|---|---|---|
| ratio_1g | at least 2.0 | offset-biased (O) | 2.153 | 2.105 | 2.159 | yes |
| ratio_1g | at least 2.0 | body-biased (A) | 2.544 | 2.491 | 2.588 | yes |
| ratio_5g | at least 2.0 | offset-biased (O) | 2.161 | 2.113 | 2.161 | yes |
| ratio_5g | at least 2.0 | body-biased (A) | 2.544 | 2.491 | 2.589 | yes |
| slope_1g | at most 15 % | offset-biased (O) | 71.42 | 58.88 | 77.15 | no |
| slope_1g | at most 15 % | body-biased (A) | 140.8 | 109.8 | 193.0 | no |
| slope_5g | at most 15 % | offset-biased (O) | 74.20 | 61.83 | 77.75 | no |
| slope_5g | at most 15 % | body-biased (A) | 140.2 | 110.8 | 191.3 | no |
| q_mid | at least 15 | offset-biased (O) | 19.65 | 18.13 | 20.22 | yes |
| q_mid | at least 15 | body-biased (A) | 27.85 | 24.77 | 29.61 | yes |
| cmid_corner | at most 12 % | offset-biased (O) | 0 | 0.483 | 1.958 | yes |
| cmid_corner | at most 12 % | body-biased (A) | 0 | 8.784 | 9.356 | yes |
| cmid_typical | at most 0.5 % | offset-biased (O) | 0 | | | yes |
| cmid_typical | at most 0.5 % | body-biased (A) | 0 | | | yes |
| ladder_current (µA) | at most 20 | offset-biased (O) | 12.77 | 10.38 | 15.53 | yes |
| ladder_current (µA) | at most 20 | body-biased (A) | 12.77 | 10.38 | 15.53 | yes |
| area (µm²) | at most 20000 | offset-biased (O) | 13459 | | | yes |
| area (µm²) | at most 20000 | body-biased (A) | 2973 | | | yes |
| junction (V) | at most 0.3 | offset-biased (O) | 0.2457 | 0.2421 | 0.2479 | yes |
| junction (V) | at most 0.3 | body-biased (A) | 0.2556 | 0.2207 | 0.2902 | yes |
| charge_check (%) | at most 5 | offset-biased (O) | 1.157 | | | yes |
| charge_check (%) | at most 5 | body-biased (A) | 0.4483 | | | yes |

In that run each bank's cmid_corner was taken against its own C at 0.6 V
and tt, so both read zero at tt. Both banks meet every binding row other
than the slope rows at every corner, and both miss the slope rows. The
worst slope deviation over both frequencies and the three corners is 77.8 %
for the offset-biased bank, slope_5g at ff_cold, and 193.0 % for the
body-biased bank, slope_1g at ff_cold. The rule therefore takes the
offset-biased bank, which became varbank_lin by the swap. `make compare` of
2026-12-24 04:42 on the commit "Unit model record names the calibration
banks as its source", after the swap, read every figure of the table again
under the new names and kept varbank_lin in its place.

The offset-biased bank wins because the whole C-V curve of each of its
units moves by the unit's tap voltage, so its transitions stand apart along
the tuning axis. With the gates on the tank, the body steps of a
body-biased bank are compressed to a few millivolts (the architecture,
section 1.2, and the design review, finding 3), so its units' transitions
nearly coincide. The body-biased bank keeps a wider ratio, a higher Q and
about a fifth of the area, and none of these enters the rule.

The same run measured the supply pushing and the ladder noise of both
banks, which no row judges. These figures are of attempt 4 and of the
body-biased bank before the sizing of 2026-12-24 at 0.35 V, since `make
compare` was not run again on the banks drawn now. The table below gives them at 0.6 V and 1 GHz.
pushing_pct is 100 (dC/dVDD)/C with vreg fixed, pushing_ratio is
(dC/dVDD)/(dC/dVtune), and ladder_noise_nv is the density on the tuning
line at 1 MHz that moves C as much as the thermal noise of the bank's
resistors, ladder, feeds and wiring does.

| Figure | Bank | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| pushing_pct (%/V) | offset-biased (O) | −10.79 | −8.963 | −11.24 |
| pushing_pct (%/V) | body-biased (A) | 1.127 | 1.729 | 0.5535 |
| pushing_ratio (V/V) | offset-biased (O) | −0.1192 | −0.1231 | −0.1235 |
| pushing_ratio (V/V) | body-biased (A) | −0.01384 | −0.01554 | −0.01193 |
| ladder_noise_nv (nV/√Hz) | offset-biased (O) | 12.78 | 14.2 | 12.7 |
| ladder_noise_nv (nV/√Hz) | body-biased (A) | 1.01 | 1.36 | 0.7491 |

An offset-biased unit follows its tap one to one, where a body-biased unit
follows it only through dVth/dVSB. Referred to the tuning line, a change of
the rail therefore moves C 7.9 to 10.4 times as much in the offset-biased
bank as in the body-biased one, corner by corner. In percent of C per volt
of rail the factor is 5.2 to 20. The offset-biased bank's C falls as the
rail rises, and the body-biased bank's rises. The ladder noise referred to
the tuning line is 12.7 to 14.2 nV/√Hz against 0.75 to 1.36 nV/√Hz, which
is 22.0 dB more at tt, 20.4 dB at ss_hot and 24.6 dB at ff_cold. That
density equals the thermal noise of a loop-filter resistor of 9.7 to
12.2 kΩ at 300 K. A 10 kΩ resistor gives sqrt(4kTR) = 12.9 nV/√Hz at
300 K.

The rule chooses by the slope rows alone. The pushing and ladder-noise
figures of both banks are reported here for the oscillator designer.
Section 11 gives the ladder noise of the bank drawn now.

## 8 Junction areas

The extracted netlists leave each finger's junction areas to the kit's
defaults, as doc/sizing.md, section 10, explains. In varbank_lin these
junctions sit on the source-drain nets, which the couplers tie to the tank,
so the card's larger areas load the tank. `make areas` of 2026-12-25 02:34
on the high-rail tree extracted both linearized banks, compared their junction
areas with the drawn diffusion, and ran the C and Q benches on the netlists
as extracted and on copies whose fingers carry as and ps mirrored from ad
and pd. Its figures are not sign-off figures.

The table below gives the junction areas, dummy fingers included.

| Cell | Fingers | Drawn (µm²) | ad as extracted (µm²) | Kit defaults as extracted (µm²) | Mirrored (µm²) | Mirrored against drawn |
|---|---|---|---|---|---|---|
| varbank_rival | 130 | 106.24 | 53.12 | 176.80 | 106.24 | +0.00 % |
| varbank_lin | 128 | 102.24 | 51.12 | 174.08 | 102.24 | +0.00 % |

The kit's defaults put 1.66 to 1.70 times the drawn area on each bank. The
table below gives the bench figures of both netlists.

| Bank | Corner | ratio_1g as extracted | ratio_1g mirrored | slope_dev_1g as extracted (%) | slope_dev_1g mirrored (%) | q_mid_5g as extracted | q_mid_5g mirrored |
|---|---|---|---|---|---|---|---|
| varbank_rival | tt | 2.594 | 2.600 | 143.0 | 143.1 | 27.25 | 27.23 |
| varbank_rival | ss_hot | 2.539 | 2.545 | 110.8 | 110.8 | 23.88 | 23.86 |
| varbank_rival | ff_cold | 2.640 | 2.646 | 195.7 | 195.8 | 29.30 | 29.30 |
| varbank_lin | tt | 2.188 | 2.357 | 70.6 | 70.0 | 18.18 | 19.19 |
| varbank_lin | ss_hot | 2.114 | 2.292 | 58.0 | 58.3 | 16.89 | 18.05 |
| varbank_lin | ff_cold | 2.242 | 2.402 | 71.9 | 72.0 | 18.91 | 19.74 |

On the netlists as extracted the run repeats the signed-off figures of
sections 4 and 5. With the drawn areas varbank_lin gains 0.16 to 0.18 in
ratio_1g and 0.8 to 1.2 in q_mid_5g, and its slope deviation moves by
0.6 point at most, down at tt and up at ss_hot and ff_cold. The run covers
the locked corners only. The card's
default areas therefore cost varbank_lin ratio and Q margin, and they leave
its slope nearly unchanged. varbank_rival
moves by 0.006 in ratio_1g and 0.03 in q_mid_5g at most, since its
junctions sit on the tuning line. The rows of section 6 stand as signed off
on the netlists as extracted.

## 9 Checks of the measurement

### 9.1 Charge bench

The charge bench compares the .ac C at 1 GHz with the C of a transient ramp
at each grid point. It ramps the tank pin from 10 mV below to 10 mV above
vreg in 20 ps and integrates the current from 90 to 200 ps, a window of
110 ps, in steps of 0.5 ps with Gear integration. Each feed's time constant
at tt, from the feed table of `python -m tank.settling` of 2026-12-24 04:08
on the working tree of the same change, lies between 14.5 ns for B1 and
430 ns for S2. The ramp and the window stay under a hundredth of the
fastest one, 145 ps, so the taps cannot hold the fed nets during the ramp
and the ramp measures the whole bank behind the couplers. The largest
difference over the grid is the charge_check figure of section 6.

tests/test_charge.py holds the one-unit check. One offset-biased unit of
eight fingers at L = 0.22 µm behind a cmim, with its source-drain net and
body fed through ten rppd segments each, is ramped with the bench's own
ramp and window, read from benches/charge.sp, and must match its .ac C
within 5 % at 0.1, 0.6 and 1.1 V. The same unit ramped a hundred times more
slowly must read more than 20 % high, since the taps then hold its nets and
the coupler takes a larger share of the charge.

### 9.2 Junction bench

The junction bench swings the tank pin with a 5 GHz sine of Va about vreg
at each of the 21 tuning points and reads the peak forward bias of
every source-drain to body junction and every island to its nBuLay. The
feed time constants are far longer than any run at each point can last.
Each point therefore runs two cycles from its operating point in steps of
1 ps, and the post script moves the last cycle of every fed net onto that
net's operating point, on the premise that no feed carries DC once the
swing has settled. Section 9.3 compares this figure with a longer run, which
shows that premise to hold within about 1 to 2 mV.

Va is the test oscillator's largest single-ended amplitude over the
corners, crossings, high-rail corners and tuning range, rounded up. On the
bank drawn now the oscillator reads 0.359 V at ff_cold and 0.1 V (doc/vco.md,
section 3), so both junction benches take Va = 0.36 V. The sizing still
takes 0.35 V, the rounded amplitude of attempt 5, and the pending row
study:sizing:amplitude holds that open. The run of section 6.1 reads
0.2603 V at tt, 0.2538 V at ss_hot, 0.2637 V at ff_cold, 0.2545 V at
ss_cold_high and 0.2574 V at ss_cold_high_wcs, each at 0.1 V, against at
most 0.3 V. At Va = 0.35 V the sign-off run of section 6 read 0.2469 to
0.2564 V, so the last 10 mV of swing add 7.3 mV of forward bias at
ff_cold. The run of section 9.3 was made at 0.3 V on attempt 4.

### 9.3 Two-cycle run and settled run

The table below gives the junction figures of the two-cycle bench from the
`signoff run` of 2026-12-24 03:57 on the swap tree, with attempt 4 as
varbank_lin and Va at 0.3 V, with the tuning voltage where each peak lies.

| Corner | forward (V) | at tuning voltage (V) |
|---|---|---|
| tt | 0.2457 | 0.10 |
| ss_hot | 0.2421 | 0.10 |
| ff_cold | 0.2479 | 0.10 |

`python -m tank.settling --stop 5e-7` of 2026-12-24 04:42 on the commit
"Unit model record names the calibration banks as its source" ran the
bench's deck at tt and 0.1 V for 0.5 µs, 1.2 time constants of the slowest
feed, in 3189 s. `make settling` runs the same comparison for 2 µs, about
four times as long, and no such run has finished on this bank. The table
below gives the three figures of the 0.5 µs run.

| Figure | forward (V) |
|---|---|
| two cycles, recentred, the bench | 0.2457 |
| 0.5 µs, last cycle as simulated | 0.2471 |
| 0.5 µs, last cycle recentred | 0.2457 |

The run's last cycle reads 1.4 mV more forward bias than the bench. The
body nets, whose feeds settle in about 23 ns, hold their means 0.4 to
1.1 mV above their operating points, and the source-drain nets 0.6 to
1.2 mV below theirs, so the feeds carry a few nanoamperes of DC under the
swing. The slow source-drain nets S2 and S3 were still moving at the end of
the run, so the settled figure may lie a few millivolts above the bench's.
That stays far inside the junction row's 0.3 V, where the bench reads at
most 0.2479 V, and the pending row study:sizing:settling holds the check open.

### 9.4 Quality factor

tests/test_hand_q.py holds the Q hand check of the architecture, section 6,
on unit A of the extracted varpair, 32 fingers at L = 0.30 µm, the size of
varbank_lin's U1. The test biases the unit as U1 sits at the top of the
tuning grid, its gate 1.10 V above its source-drain and body on the 0 V
tap. At tt and 5 GHz the simulation reads Q = 23.52 with C = 285.91 fF. The
hand value, R = Rch/12 + RGO + RSHG·W/(12·L) per finger with the extracted
gate and source-drain wiring, gives Q = 23.92, 1.7 % above the simulation
and within the test's 20 %. The slip of taking the gate resistance RGO once
per unit instead of once per finger lands 37 % above the simulation, outside
the tolerance but inside twice it, and the test lists that case as a miss.
These figures come from `pytest tests/test_hand_q.py` of 2026-12-24 15:08 on
an uncommitted tree over the commit "Spectrum of the 10 us run with the
Verilog-A models, and the datasheet completed", with the varpair of the
record drawn now.

No grid point holds every unit of varbank_lin in strong inversion. At the
top of the grid U3, on its 0.528 V tap, has its gate only 0.57 V above its
source-drain, where the channel formula holds poorly. The hand check
therefore stands for U1's size and bias alone.

### 9.5 Island diode

tests/test_benches.py holds one island's well diode, U2's first island of
varbank_rival, at 1.032 V reverse, to the value worked from the kit's model
card within 1 %. The same deck, run on 2026-12-24 04:19 into
build/datasheet on the swap tree, read 52.055 fF against 52.06 fF from the
card. varbank_rival has not changed since.

### 9.6 Supply pushing and ladder noise

tests/test_bias.py holds the second methods of both bias figures. The
ladder-noise bench must match the hand density of one unit fed through
100 kΩ within 10 %. At tt, each extracted bank's pushing_ratio must match
the sum over its fed nets of each net's noise gain times the share of the
rail that the net follows, plus the rail's own gain with every net held,
within 25 %.

### 9.7 Stand-in capacitor and measurement code

tests/test_benches.py runs the cv, cvrival, cvconv, charge and chargerival
decks on a stand-in capacitor of 0.5 pF + 0.4 pF/V across the tank and
tuning pins in each bank's hookup. It checks C at both ends and at
mid-tune, the ratio, the zero slope deviation and cmid_dev against their
hand values, and the ramp C against the stand-in's. The junction deck runs
on two linear offset-biased units and must give the hand forward bias
within 0.5 mV. tests/test_measure.py checks the measurement code on
synthetic curves just either side of each limit. tests/test_datasheet.py
checks the slope spread on hand cases, fails it where dC/dV is zero or
changes sign or where the data are garbled, and reruns signoff's cv deck at
tt in the rfmode=1 form by the path that gives the rfmode=0 tables, which
must repeat signoff's own figures.

## 10 Mismatch

Two units of varbank_lin's U1 size, drawn side by side as varpair, differ by
σ = 0.235 % in C at 0.6 V and 1 GHz over the 40 fixed seeds of the mc bench,
against at most 1 % in the stretch row mismatch. The hand value from the
kit's mismatch card is 0.212 %, and 200 samples read 0.212 %. doc/mismatch.md
gives the bench, the hand value and the spread of the bank's own figures.

The table below gives the figures under mismatch at ff_cold, the corner of
the highest junction figure and of the worst slope deviation, over 40
samples each, of attempt 4, which was varbank_lin before the sizing of
2026-12-24 at 0.35 V. `make mismatch` has not been run on the bank drawn
now.

| Figure | Nominal | Mean | σ | Least | Greatest | Limit |
|---|---|---|---|---|---|---|
| junction forward | 0.2479 V | 0.2478 V | 0.05 mV | 0.2478 V | 0.2479 V | at most 0.3 V |
| ratio_1g | 2.159 | 2.158 | 0.0036 | 2.151 | 2.166 | at least 2.0 |
| ratio_5g | 2.161 | 2.161 | 0.0042 | 2.152 | 2.170 | at least 2.0 |
| slope_dev_1g | 77.15 % | 77.16 % | 0.37 % | 76.84 % | 79.29 % | at most 15 % |
| slope_dev_5g | 77.75 % | 77.83 % | 0.69 % | 77.23 % | 80.91 % | at most 15 % |
| C at 0.6 V | 649.8 fF | 649.6 fF | 0.91 fF | 647.3 fF | 652.0 fF | |
| cmid_dev | 1.959 % | 1.930 % | 0.144 % | 1.574 % | 2.303 % | at most 12 % |
| ladder current | 15.53 µA | 15.45 µA | 0.029 µA | 15.40 µA | 15.52 µA | at most 20 µA |

No sample breaks a binding row that the nominal bank meets, and the slope
rows are missed by every sample as by the nominal bank. The junction figure
follows the ladder's taps, which are ratios of wide rppd segments, so it
moves by well under a millivolt, and the ratio moves by a few thousandths.

## 11 Control-line noise

In the test oscillator of doc/vco.md, with the tuning line carrying the
density of a 10 kΩ loop-filter resistor, 12.77 nV/√Hz, varbank_lin gives
less phase noise at 1 MHz than the conventional bank. Each bank is measured
at the tuning voltage that centres its own range. The table below gives the
figures of the vco bench in the sign-off run of section 6.

| Figure | varbank_lin | varbank_conv |
|---|---|---|
| centre tuning voltage | 0.4760 V | 0.7563 V |
| frequency | 4.871 GHz | 5.145 GHz |
| KVCO | −2102 MHz/V | 5054 MHz/V |
| L(1 MHz), measured | −93.56 dBc/Hz | −86.37 dBc/Hz |
| L(1 MHz), hand value | −94.44 dBc/Hz | −86.82 dBc/Hz |

cl_noise_reduction reads 7.19 dB against at least 6 dB in the stretch
row cl_noise, which is met, and the hand values give 8.38 dB. The gain of
varbank_lin at its centre is still high, because its C still changes by a
factor of two over a 1 V tuning line, and its centre lies near the steepest
part of its curve, at 0.45 V at tt (section 4.4). It is 2.4 times lower than
the conventional bank's at its own centre. Attempt 5 read
11.48 dB at a KVCO of −1573 MHz/V against 6866 MHz/V in the sign-off run of
2026-12-24 15:02, so holding the ratio on the high rail cost 4.3 dB of this
stretch row. varbank_lin's gain at its centre rose by 2.5 dB, and
varbank_conv, which holds varbank_lin's units, lost 2.7 dB of gain at its
own.

A 10 µs run of the same oscillator with the Verilog-A models of attempt 4,
in two runs of `python -m tank.spectrum` of 2026-12-24 10:45 and 10:53,
gives the spectrum at 1 MHz directly. It has not been run with the models of
the bank drawn now. The table below sets its L(1 MHz) in
dBc/Hz beside the CI form above.

| Run | Band | varbank_lin | varbank_conv | cl_noise_reduction |
|---|---|---|---|---|
| 10:45 | 0.7 to 1.4 MHz | −94.82 | −82.49 | 12.33 dB |
| 10:53 | 0.7 to 1.4 MHz | −93.54 | −86.62 | 6.92 dB |
| 10:45 | 3 to 10 MHz | −94.52 | −85.70 | 8.82 dB |
| 10:53 | 3 to 10 MHz | −94.06 | −84.89 | 9.18 dB |

trnoise did not repeat between the two runs, and a 10 µs record leaves the
0.7 to 1.4 MHz band about 1.7 dB uncertain, so the 3 to 10 MHz band, 8.8
and 9.2 dB, is the one that agreed with the CI form's 9.31 dB of that bank. doc/vco.md,
section 7, gives the method.

The ladder of varbank_lin adds control-line noise of its own, which the vco
bench does not inject. The 12.78 nV/√Hz that the laddernoise bench read at
tt on attempt 4 does not hold for the bank drawn now. The laddernoise bench
refers the thermal noise of the ladder, feeds and wiring to the tuning line
at 0.6 V and 1 MHz. The table below gives its run of 2026-12-25 04:35 on the
bank drawn now (section 13) beside the loop filter's density.

| Corner | Ladder noise on the tuning line (nV/√Hz) | Above the loop filter (dB) |
|---|---|---|
| tt | 16.13 | 2.03 |
| ss_hot | 18.36 | 3.16 |
| ff_cold | 14.96 | 1.38 |
| ss_cold_high | 15.09 | 1.45 |
| ss_cold_high_wcs | 12.46 | −0.21 |

Summed in power from the tt row of that run, the ladder and the loop filter
together put 4.1 dB more noise on the tuning line than the loop filter alone. The bench holds the tuning line
at 0.6 V rather than at varbank_lin's centre of 0.4760 V, and no run has
measured what the ladder's noise takes off the reduction above. The stretch
row cl_noise is defined with the loop filter's noise alone.

## 12 Views

The bank comes with an xschem symbol, a LEF abstract and a Verilog-A C(V)
model. The table below gives each view, its source and its check.

| View | File | Written by | Check |
|---|---|---|---|
| xschem symbol | symbols/varbank_lin.sym, and those of varbank_rival, varbank_conv and varpair | `python -m tank.views`, from the cells' port tables | tests/test_views.py netlists schematics/tank_test.sch with xschem in batch mode and holds varbank_lin's instance line to the order G, SD, VDD, VSS |
| LEF | lef/varbank_lin.lef and those of the other cells | `python -m tank.lef`, Magic's `lef write -hide` on the GDS | signoff's lef check, and its rebuilt check against build/lef |
| Verilog-A C(V) | models/varbank_lin.va, models/varbank_conv.va | `python -m tank.vamodel fit`, from the extracted tt runs | tests/test_vamodel.py, C within 3 % over the grid and Q within 10 % at 0.6 V |

The symbols place the pins in port order, G on the left, SD on the right,
VDD above and VSS below, and include cells/{cell}.spice for ngspice. The
LEF writes each pin on its own metal and covers the rest of the drawn metal
with obstructions, on the layers that the cell draws. The upper metals
that a cell does not draw stay open to a router.

The Verilog-A model is a charge-based C(V) of V(G) − V(SD), a base C plus
tanh steps, with a series R for Q. In varbank_lin each step's centre moves
with V(VDD), since the taps are fractions of the rail. The fit of
2026-12-25 02:05 to the extracted tt runs of 02:02 to 02:04 (`signoff sim
signoff/varbank.toml cv`, cvconv, q and qconv at tt) and to the cv runs at
the 1.08 and 1.32 V rails of 01:56 takes three steps for each bank. It
reads a worst C error of 0.41 % over the grid at 1 GHz and 1.72 % in Q at
0.6 V for varbank_lin, and 0.32 % and 1.33 % for varbank_conv. The model holds no dispersion,
which puts its C 2 to 4 % above the extraction at 5 GHz, no ladder noise
and no feed time constants. In varbank_lin it reads V(SD) as the tank's
DC, so a vreg corner moves its curve where the coupled bank does not move.

## 13 Runs

The table below gives every run that this datasheet quotes. "High-rail
tree" is the working tree of the change "The ratio held with slow cold
transistors on the high rail, and varbank_lin resized", whose commit
carries those runs' sources. "Column tree" is the tree of the commit
"varbank_lin redrawn with its couplers off the feed strings, and sized by
column generation". "Swap tree" is the working
tree of the change "varbank_lin becomes the offset-biased bank, the
body-biased bank becomes varbank_rival", made on top of the commit "Merge
branch 'benches'". Runs on the swap tree and up to the views commit
describe attempt 4, the varbank_lin before the column tree.

| Run | Date | Tree | Sections |
|---|---|---|---|
| `signoff run signoff/varbank.toml` | 2026-12-25 02:02 | high-rail tree | 6, 10, 11 |
| `signoff sim signoff/varbank.toml junction`, Va = 0.36 V | 2026-12-25 02:34 | high-rail tree | 6, 9.2 |
| `signoff sim signoff/varbank.toml cv` at ss_cold_high and ss_cold_high_wcs, attempt 5 | 2026-12-24 23:51 | commit "Breakdown fails on a unit without fingers instead of reading its junctions as zero" | 7.1 |
| `signoff run signoff/varbank.toml`, attempt 5 | 2026-12-24 15:02 | column tree | 7.1, 11 |
| `make typical` | 2026-12-25 01:44 | high-rail tree | 3 |
| `make datasheet` | 2026-12-25 02:20 | high-rail tree | 4, 5 |
| `python -m tank.plot` | 2026-12-25 02:41 | high-rail tree | 4.2 |
| `make -o layouts areas` | 2026-12-25 02:34 | high-rail tree | 8 |
| `signoff sim signoff/varbank.toml` cv, cvconv, q and qconv at tt, the cv rail runs, then `python -m tank.vamodel fit` | 2026-12-25 01:56 to 02:05 | high-rail tree | 12 |
| `pytest tests/test_hand_q.py` | 2026-12-24 15:08 | column tree, with the varpair drawn now | 9.4 |
| island diode deck of tests/test_benches.py | 2026-12-24 04:19 | swap tree | 9.5 |
| `make compare` | 2026-12-24 03:24 | commit "Merge branch 'benches'" | 7.2 |
| `make compare` | 2026-12-24 04:42 | commit "Unit model record names the calibration banks as its source" | 7.2 |
| `signoff run signoff/varbank.toml` | 2026-12-24 03:57 | swap tree | 9.1, 9.3 |
| `python -m tank.settling`, feed table | 2026-12-24 04:08 | swap tree | 9.1 |
| `python -m tank.settling --stop 5e-7` | 2026-12-24 04:42 | commit "Unit model record names the calibration banks as its source" | 9.3 |
| `make -o layouts mismatch` | 2026-12-24 07:36 | commit "Monte Carlo mismatch of the units, and the banks under mismatch" | 10 |
| `signoff sim signoff/varbank.toml vco --corner tt` | 2026-12-24 09:48 | commit "Test LC oscillator, tank amplitude over corners, and control-line noise" | 11 |
| `signoff sim signoff/varbank.toml laddernoise` | 2026-12-24 09:19 | the same commit's working tree | 11 |
| `signoff sim signoff/varbank.toml laddernoise` | 2026-12-25 04:35 | fresh clone of the commit "Exploratory sizing figures name their scratch runs, and the crossing prediction of the record" | 11 |
| `python -m tank.spectrum`, two runs | 2026-12-24 10:45 and 10:53 | commit "Views: xschem symbols, LEF abstracts, Verilog-A models and the C-V plot" | 11 |

`make typical` writes doc/varbank_lin.typ from `signoff sim
signoff/varbank.toml cv` at tt. `make datasheet` runs the cv, cvrival,
cvconv, q, qrival and qconv benches at every corner through one `signoff
sim` with -j 2, reruns each C deck with rfmode=0 under build/datasheet, and
writes the tables of sections 4 and 5 to build/datasheet/tables.md. `make
areas` extracts varbank_lin and varbank_rival and reruns their C and Q
benches with the drawn junction areas, outside the sign-off, into
build/areas.
