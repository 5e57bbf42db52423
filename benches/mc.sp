* mc : unit mismatch of varpair at 0.6 V and 1 GHz
* ----------------------------------------------------------------------------

* The tank drives both gates; each unit's source-drain sits on its own
* source at the tuning voltage, so each source carries one unit's current.
xdut   tank sda sdb vdd 0 varpair
v_rail vdd  0    dc {vdd}
v_tank tank 0    dc {vreg} ac 1
v_sda  sda  0    dc 0.6
v_sdb  sdb  0    dc 0.6

.control
set filetype = ascii
ac lin 1 1e9 1e9
let b_a = imag(i(v_sda))
let b_b = imag(i(v_sdb))
write mc.raw b_a b_b
.endc
.end
