* pushing : supply pushing of varbank_lin at 0.6 V and 1 GHz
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

.control
set filetype = ascii
let step = 0.01

* Vectors of the raw file
let c_mid = 0
let c_rail_low = 0
let c_rail_high = 0
let c_tune_low = 0
let c_tune_high = 0
let v_s1_low = 0
let v_s1_high = 0
let v_s2_low = 0
let v_s2_high = 0
let v_s3_low = 0
let v_s3_high = 0
let v_b1_low = 0
let v_b1_high = 0
let v_b2_low = 0
let v_b2_high = 0
let v_b3_low = 0
let v_b3_high = 0

ac lin 1 1e9 1e9
let const.c_mid = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

let volts = rail - step
alter v_rail dc = $&volts
op
let const.v_s1_low = v(xdut.s1)
let const.v_s2_low = v(xdut.s2)
let const.v_s3_low = v(xdut.s3)
let const.v_b1_low = v(xdut.b1)
let const.v_b2_low = v(xdut.b2)
let const.v_b3_low = v(xdut.b3)
destroy all
ac lin 1 1e9 1e9
let const.c_rail_low = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

let volts = rail + step
alter v_rail dc = $&volts
op
let const.v_s1_high = v(xdut.s1)
let const.v_s2_high = v(xdut.s2)
let const.v_s3_high = v(xdut.s3)
let const.v_b1_high = v(xdut.b1)
let const.v_b2_high = v(xdut.b2)
let const.v_b3_high = v(xdut.b3)
destroy all
ac lin 1 1e9 1e9
let const.c_rail_high = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

alter v_rail dc = $&rail

let volts = 0.6 - step
alter v_tune dc = $&volts
ac lin 1 1e9 1e9
let const.c_tune_low = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

let volts = 0.6 + step
alter v_tune dc = $&volts
ac lin 1 1e9 1e9
let const.c_tune_high = -imag(i(v_tank)) / (2 * pi * 1e9)
destroy all

setplot const
write pushing.raw step c_mid c_rail_low c_rail_high c_tune_low c_tune_high v_s1_low v_s1_high v_s2_low v_s2_high v_s3_low v_s3_high v_b1_low v_b1_high v_b2_low v_b2_high v_b3_low v_b3_high
.endc
.end
