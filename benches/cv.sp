* cv : C-V of varbank_lin at 1 and 5 GHz over the tuning grid
* ----------------------------------------------------------------------------

.include $ROOT/doc/varbank_lin.typ
.csparam typical = {c_typ}

* Extraction leaves out the island wells
.include $ROOT/cells/varbank_lin.wells.spice

* The tank drives the source-drain pin, whose couplers block its DC;
* the tuning line drives the gates.
xdut   tune tank vdd 0 varbank_lin
v_rail vdd  0    dc {vdd}
v_tank tank 0    dc {vreg} ac 1
v_tune tune 0    dc 0.1

.control
set filetype = ascii
let tune       = vector(21) * 0
let c_1g       = vector(21) * 0
let c_5g       = vector(21) * 0
let g_5g       = vector(21) * 0
let c_typical  = vector(21) * 0 + typical

foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let volts = 0.1 + 0.05 * $point
  alter v_tune dc = $&volts
  ac lin 1 1e9 1e9
  let const.c_1g[$point] = -imag(i(v_tank)) / (2 * pi * 1e9)
  ac lin 1 5e9 5e9
  let const.c_5g[$point] = -imag(i(v_tank)) / (2 * pi * 5e9)
  let const.g_5g[$point] = -real(i(v_tank))
  let const.tune[$point] = const.volts
  destroy all
end

setplot const
write cv.raw tune c_1g c_5g g_5g c_typical
.endc
.end
