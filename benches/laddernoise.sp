* laddernoise : tune-referred ladder noise of varbank_lin at 1 MHz
* ----------------------------------------------------------------------------

* Written by tank.compare from design/varbank.toml; edit tank/bias.py, not this deck.

* Extraction leaves out the island wells
.include $ROOT/cells/varbank_lin.wells.spice

.csparam rail = {vdd}

* The tank drives the source-drain pin through the couplers; the tuning line drives the gates.
xdut   tune tank vdd 0 varbank_lin
v_rail vdd  0    dc {vdd}
v_tank tank 0    dc {vreg} ac 1
v_tune tune 0    dc 0.6

* Hold each biased net at its DC through 10 H, which is open at both frequencies,
* and a resistor that alter switches between 1e15 and 0.001 ohm.
l_hold_s1 xdut.s1 lead_s1 10
l_hold_s2 xdut.s2 lead_s2 10
l_hold_s3 xdut.s3 lead_s3 10
l_hold_b1 xdut.b1 lead_b1 10
l_hold_b2 xdut.b2 lead_b2 10
l_hold_b3 xdut.b3 lead_b3 10
r_hold_s1 lead_s1 hold_s1 1e15
r_hold_s2 lead_s2 hold_s2 1e15
r_hold_s3 lead_s3 hold_s3 1e15
r_hold_b1 lead_b1 hold_b1 1e15
r_hold_b2 lead_b2 hold_b2 1e15
r_hold_b3 lead_b3 hold_b3 1e15
v_hold_s1 hold_s1 0       dc 0
v_hold_s2 hold_s2 0       dc 0
v_hold_s3 hold_s3 0       dc 0
v_hold_b1 hold_b1 0       dc 0
v_hold_b2 hold_b2 0       dc 0
v_hold_b3 hold_b3 0       dc 0

* Weighted sum of the nets' voltages; alter sets each gain
e_sum_s1 sum_s1 0      xdut.s1 0 0
e_sum_s2 sum_s2 sum_s1 xdut.s2 0 0
e_sum_s3 sum_s3 sum_s2 xdut.s3 0 0
e_sum_b1 sum_b1 sum_s3 xdut.b1 0 0
e_sum_b2 sum_b2 sum_b1 xdut.b2 0 0
e_sum_b3 sum_b3 sum_b2 xdut.b3 0 0

.control
set filetype = ascii
let step = 0.01
let middle = 0.6

* Vectors of the raw file
let c_mid = 0
let c_tune_low = 0
let c_tune_high = 0
let c_rail_low = 0
let c_rail_high = 0
let c_s1_low = 0
let c_s1_high = 0
let c_s2_low = 0
let c_s2_high = 0
let c_s3_low = 0
let c_s3_high = 0
let c_b1_low = 0
let c_b1_high = 0
let c_b2_low = 0
let c_b2_high = 0
let c_b3_low = 0
let c_b3_high = 0
let gain_s1 = 0
let gain_s2 = 0
let gain_s3 = 0
let gain_b1 = 0
let gain_b2 = 0
let gain_b3 = 0
let v_s1 = 0
let v_s2 = 0
let v_s3 = 0
let v_b1 = 0
let v_b2 = 0
let v_b3 = 0
let sum = 0

* Hold every net at its own operating point
op
let const.v_s1 = v(xdut.s1)
let const.v_s2 = v(xdut.s2)
let const.v_s3 = v(xdut.s3)
let const.v_b1 = v(xdut.b1)
let const.v_b2 = v(xdut.b2)
let const.v_b3 = v(xdut.b3)
destroy all
alter v_hold_s1 dc = $&v_s1
alter v_hold_s2 dc = $&v_s2
alter v_hold_s3 dc = $&v_s3
alter v_hold_b1 dc = $&v_b1
alter v_hold_b2 dc = $&v_b2
alter v_hold_b3 dc = $&v_b3
alter r_hold_s1 r = 0.001
alter r_hold_s2 r = 0.001
alter r_hold_s3 r = 0.001
alter r_hold_b1 r = 0.001
alter r_hold_b2 r = 0.001
alter r_hold_b3 r = 0.001

ac lin 1 1e9 1e9
let const.c_mid = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

let volts = middle - step
alter v_tune dc = $&volts
ac lin 1 1e9 1e9
let const.c_tune_low = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

let volts = middle + step
alter v_tune dc = $&volts
ac lin 1 1e9 1e9
let const.c_tune_high = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all
alter v_tune dc = $&middle

let volts = rail - step
alter v_rail dc = $&volts
ac lin 1 1e9 1e9
let const.c_rail_low = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

let volts = rail + step
alter v_rail dc = $&volts
ac lin 1 1e9 1e9
let const.c_rail_high = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all
alter v_rail dc = $&rail

let volts = v_s1 - step
alter v_hold_s1 dc = $&volts
ac lin 1 1e9 1e9
let const.c_s1_low = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

let volts = v_s1 + step
alter v_hold_s1 dc = $&volts
ac lin 1 1e9 1e9
let const.c_s1_high = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all
alter v_hold_s1 dc = $&v_s1

let volts = v_s2 - step
alter v_hold_s2 dc = $&volts
ac lin 1 1e9 1e9
let const.c_s2_low = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

let volts = v_s2 + step
alter v_hold_s2 dc = $&volts
ac lin 1 1e9 1e9
let const.c_s2_high = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all
alter v_hold_s2 dc = $&v_s2

let volts = v_s3 - step
alter v_hold_s3 dc = $&volts
ac lin 1 1e9 1e9
let const.c_s3_low = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

let volts = v_s3 + step
alter v_hold_s3 dc = $&volts
ac lin 1 1e9 1e9
let const.c_s3_high = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all
alter v_hold_s3 dc = $&v_s3

let volts = v_b1 - step
alter v_hold_b1 dc = $&volts
ac lin 1 1e9 1e9
let const.c_b1_low = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

let volts = v_b1 + step
alter v_hold_b1 dc = $&volts
ac lin 1 1e9 1e9
let const.c_b1_high = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all
alter v_hold_b1 dc = $&v_b1

let volts = v_b2 - step
alter v_hold_b2 dc = $&volts
ac lin 1 1e9 1e9
let const.c_b2_low = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

let volts = v_b2 + step
alter v_hold_b2 dc = $&volts
ac lin 1 1e9 1e9
let const.c_b2_high = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all
alter v_hold_b2 dc = $&v_b2

let volts = v_b3 - step
alter v_hold_b3 dc = $&volts
ac lin 1 1e9 1e9
let const.c_b3_low = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

let volts = v_b3 + step
alter v_hold_b3 dc = $&volts
ac lin 1 1e9 1e9
let const.c_b3_high = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all
alter v_hold_b3 dc = $&v_b3

* Gains of the sum, then release the nets
let gain_s1 = (c_s1_high - c_s1_low) / (c_tune_high - c_tune_low)
let gain_s2 = (c_s2_high - c_s2_low) / (c_tune_high - c_tune_low)
let gain_s3 = (c_s3_high - c_s3_low) / (c_tune_high - c_tune_low)
let gain_b1 = (c_b1_high - c_b1_low) / (c_tune_high - c_tune_low)
let gain_b2 = (c_b2_high - c_b2_low) / (c_tune_high - c_tune_low)
let gain_b3 = (c_b3_high - c_b3_low) / (c_tune_high - c_tune_low)
alter e_sum_s1 gain = $&gain_s1
alter e_sum_s2 gain = $&gain_s2
alter e_sum_s3 gain = $&gain_s3
alter e_sum_b1 gain = $&gain_b1
alter e_sum_b2 gain = $&gain_b2
alter e_sum_b3 gain = $&gain_b3
alter r_hold_s1 r = 1e15
alter r_hold_s2 r = 1e15
alter r_hold_s3 r = 1e15
alter r_hold_b1 r = 1e15
alter r_hold_b2 r = 1e15
alter r_hold_b3 r = 1e15

* Read the sum at the operating point, which shows that every gain took effect
op
let const.sum = v(sum_b3)
destroy all

setplot const
write noise.raw step c_mid c_tune_low c_tune_high c_rail_low c_rail_high c_s1_low c_s1_high c_s2_low c_s2_high c_s3_low c_s3_high c_b1_low c_b1_high c_b2_low c_b2_high c_b3_low c_b3_high gain_s1 gain_s2 gain_s3 gain_b1 gain_b2 gain_b3 v_s1 v_s2 v_s3 v_b1 v_b2 v_b3 sum

* Two points, since ngspice keeps each device's share only with a summary
noise v(sum_b3) v_tank lin 2 1e6 1.001e6 1
setplot noise1
write spectrum.raw

* Loop-filter density at the offset, the reference of the ladder's share. Its
* circuit holds the typical rppd at 27 C whatever the corner, as in the vco bench.
source $ROOT/benches/filter.cir
noise v(filter) v_reference lin 1 1e6 1e6
write filter.raw onoise_spectrum
.endc
.end
