* laddernoiserival : tune-referred ladder noise of varbank_rival at 1 MHz
* ----------------------------------------------------------------------------

* Written by tank.compare from design/varbank.toml; edit tank/bias.py, not this deck.

* Extraction leaves out the island wells
.include $ROOT/cells/varbank_rival.wells.spice

.csparam rail = {vdd}

xdut   tank tune vdd 0 varbank_rival
v_rail vdd  0    dc {vdd}
v_tank tank 0    dc {vreg} ac 1
v_tune tune 0    dc 0.6

* Hold each biased net at its DC through 10 H, which is open at both frequencies,
* and a resistor that alter switches between 1e15 and 0.001 ohm.
l_hold_b1 xdut.b1 lead_b1 10
l_hold_b2 xdut.b2 lead_b2 10
l_hold_b4 xdut.b4 lead_b4 10
l_hold_b5 xdut.b5 lead_b5 10
r_hold_b1 lead_b1 hold_b1 1e15
r_hold_b2 lead_b2 hold_b2 1e15
r_hold_b4 lead_b4 hold_b4 1e15
r_hold_b5 lead_b5 hold_b5 1e15
v_hold_b1 hold_b1 0       dc 0
v_hold_b2 hold_b2 0       dc 0
v_hold_b4 hold_b4 0       dc 0
v_hold_b5 hold_b5 0       dc 0

* Weighted sum of the nets' voltages; alter sets each gain
e_sum_b1 sum_b1 0      xdut.b1 0 0
e_sum_b2 sum_b2 sum_b1 xdut.b2 0 0
e_sum_b4 sum_b4 sum_b2 xdut.b4 0 0
e_sum_b5 sum_b5 sum_b4 xdut.b5 0 0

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
let c_b1_low = 0
let c_b1_high = 0
let c_b2_low = 0
let c_b2_high = 0
let c_b4_low = 0
let c_b4_high = 0
let c_b5_low = 0
let c_b5_high = 0
let gain_b1 = 0
let gain_b2 = 0
let gain_b4 = 0
let gain_b5 = 0
let v_b1 = 0
let v_b2 = 0
let v_b4 = 0
let v_b5 = 0
let sum = 0

* Hold every net at its own operating point
op
let const.v_b1 = v(xdut.b1)
let const.v_b2 = v(xdut.b2)
let const.v_b4 = v(xdut.b4)
let const.v_b5 = v(xdut.b5)
destroy all
alter v_hold_b1 dc = $&v_b1
alter v_hold_b2 dc = $&v_b2
alter v_hold_b4 dc = $&v_b4
alter v_hold_b5 dc = $&v_b5
alter r_hold_b1 r = 0.001
alter r_hold_b2 r = 0.001
alter r_hold_b4 r = 0.001
alter r_hold_b5 r = 0.001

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

let volts = v_b4 - step
alter v_hold_b4 dc = $&volts
ac lin 1 1e9 1e9
let const.c_b4_low = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

let volts = v_b4 + step
alter v_hold_b4 dc = $&volts
ac lin 1 1e9 1e9
let const.c_b4_high = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all
alter v_hold_b4 dc = $&v_b4

let volts = v_b5 - step
alter v_hold_b5 dc = $&volts
ac lin 1 1e9 1e9
let const.c_b5_low = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

let volts = v_b5 + step
alter v_hold_b5 dc = $&volts
ac lin 1 1e9 1e9
let const.c_b5_high = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all
alter v_hold_b5 dc = $&v_b5

* Gains of the sum, then release the nets
let gain_b1 = (c_b1_high - c_b1_low) / (c_tune_high - c_tune_low)
let gain_b2 = (c_b2_high - c_b2_low) / (c_tune_high - c_tune_low)
let gain_b4 = (c_b4_high - c_b4_low) / (c_tune_high - c_tune_low)
let gain_b5 = (c_b5_high - c_b5_low) / (c_tune_high - c_tune_low)
alter e_sum_b1 gain = $&gain_b1
alter e_sum_b2 gain = $&gain_b2
alter e_sum_b4 gain = $&gain_b4
alter e_sum_b5 gain = $&gain_b5
alter r_hold_b1 r = 1e15
alter r_hold_b2 r = 1e15
alter r_hold_b4 r = 1e15
alter r_hold_b5 r = 1e15

* Read the sum at the operating point, which shows that every gain took effect
op
let const.sum = v(sum_b5)
destroy all

setplot const
write noise.raw step c_mid c_tune_low c_tune_high c_rail_low c_rail_high c_b1_low c_b1_high c_b2_low c_b2_high c_b4_low c_b4_high c_b5_low c_b5_high gain_b1 gain_b2 gain_b4 gain_b5 v_b1 v_b2 v_b4 v_b5 sum

* Two points, since ngspice keeps each device's share only with a summary
noise v(sum_b5) v_tank lin 2 1e6 1.001e6 1
setplot noise1
write spectrum.raw

* Loop-filter density at the offset, the reference of the ladder's share. Its
* circuit holds the typical rppd at 27 C whatever the corner, as in the vco bench.
source $ROOT/benches/filter.cir
noise v(filter) v_reference lin 1 1e6 1e6
write filter.raw onoise_spectrum
.endc
.end
