* chargerival : transient-ramp C of varbank_rival against its .ac C at 1 GHz
* ----------------------------------------------------------------------------

* Ramp the tank pin 20 mV through its DC in 0.5 ns. The body nets settle
* through the ladder in tens of ns, so the charge is taken 0.3 ns after the
* ramp, on the time scale that a 1 GHz .ac sees.
.param low = {vreg - 0.01} high = {vreg + 0.01} onset = 0.2n rise = 0.5n
.csparam centre     = {vreg}
.csparam start      = {vreg - 0.01}
.csparam ramp_onset = {onset}

* Integrate with Gear. The trapezoidal rule leaves the RF model's
* non-quasi-static nodes ringing, and the charge then follows the time step.
* Step at 1 ps, since at 2 ps one point of the bank sized for the swept
* junction stopped at its first step with the time step too small.
.option method = gear

* Extraction leaves out the island wells
.include $ROOT/cells/varbank_rival.wells.spice

xdut   tank tune vdd 0 varbank_rival
v_rail vdd  0    dc {vdd}
v_tank tank 0    dc {low} ac 1 pwl(0 {low} {onset} {low} {onset + rise} {high} 1n {high})
v_tune tune 0    dc 0.1

.control
set filetype = ascii
let tune  = vector(21) * 0
let c_1g  = vector(21) * 0
let onset = vector(21) * 0 + ramp_onset

foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let volts = 0.1 + 0.05 * $point
  alter v_tune dc = $&volts

  alter v_tank dc = $&centre
  ac lin 1 1e9 1e9
  let const.c_1g[$point] = -imag(i(v_tank)) / (2 * pi * 1e9)
  let const.tune[$point] = const.volts

  * The tran's operating point must sit at the ramp's start
  alter v_tank dc = $&start
  tran 1p 1n 0.1n
  let current = -i(v_tank)
  write ramp_{$point}.raw current
  destroy all
end

setplot const
write charge.raw tune c_1g onset
.endc
.end
