* charge : transient-ramp C of varbank_lin against its .ac C at 1 GHz
* ----------------------------------------------------------------------------

* Each source-drain and body net hangs on its ladder tap through a feed
* string of 102.96 kohm, the record's feed at 260 ohm/sq with its heads.
* With every other fed net held at AC ground, the nets read at tt
*
*   Nets        C (fF)         Time constant (ns)
*   S1 to S4    427 to 4175    44.0 to 429.9, slowest S2
*   B1 to B4    141 to 232     14.5 to 23.9,  fastest B1
*
* over the tuning range (python -m tank.settling prints the table). A ramp
* that is not far shorter lets the taps hold the nets, and the ramp then
* charges the couplers alone. Keep the ramp (20 ps) and the integration
* window (110 ps) under a hundredth of B1's time constant, 145 ps.

* Start the ramp at 0.1 ns. The RF model's non-quasi-static charges start
* off their operating point and draw over 0.1 % of the ramp's current from
* the tank for up to 100 ps. Their tail adds up to 0.64 % to the ramp C, at
* 0.95 V, but leaves the figure within 0.01 % of a ramp started at 0.5 ns.
.param low = {vreg - 0.01} high = {vreg + 0.01} onset = 0.1n rise = 20p
.csparam centre     = {vreg}
.csparam start      = {vreg - 0.01}
.csparam ramp_onset = {onset}

* Integrate with Gear, as the junction bench does. KLU reads the ramp C
* within 2 ppm of the default solver here, in a sixth of the time.
.option method = gear klu

* Extraction leaves out the island wells
.include $ROOT/cells/varbank_lin.wells.spice

* The tank drives the source-drain pin, whose couplers block its DC;
* the tuning line drives the gates.
xdut   tune tank vdd 0 varbank_lin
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
  tran 0.5p 0.2n 90p
  let current = -i(v_tank)
  write ramp_{$point}.raw current
  destroy all
end

setplot const
write charge.raw tune c_1g onset
.endc
.end
