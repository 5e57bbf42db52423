* qrival : Q of varbank_rival at 5 GHz over the tuning grid
* ----------------------------------------------------------------------------

* Extraction leaves out the island wells
.include $ROOT/cells/varbank_rival.wells.spice

xdut   tank tune vdd 0 varbank_rival
v_rail vdd  0    dc {vdd}
v_tank tank 0    dc {vreg} ac 1
v_tune tune 0    dc 0.1

.control
set filetype = ascii
let tune  = vector(21) * 0
let b_5g  = vector(21) * 0
let g_5g  = vector(21) * 0

foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let volts = 0.1 + 0.05 * $point
  alter v_tune dc = $&volts
  ac lin 1 5e9 5e9
  let const.b_5g[$point] = -imag(i(v_tank))
  let const.g_5g[$point] = -real(i(v_tank))
  let const.tune[$point] = const.volts
  destroy all
end

setplot const
write q.raw tune b_5g g_5g
.endc
.end
