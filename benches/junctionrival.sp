* junctionrival : forward bias of every junction of varbank_rival over the tuning range
* ----------------------------------------------------------------------------

* Extraction leaves out the island wells
.include $ROOT/cells/varbank_rival.wells.spice
.include $ROOT/cells/varbank_rival.probes.spice
.save v(tune) v(vdd)

* The DC sweep holds the tank at its trough. The bodies hang on ladder taps
* of about 20 kohm and follow the tank through gate and wiring capacitance,
* which no DC sweep shows, so each transient swings the tank by the same
* amount around vreg and reads the settled last 2 ns. The swing is Va, the
* test oscillator's largest amplitude, rounded up.
.param swing = 0.36

xdut   tank tune vdd 0 varbank_rival
v_rail vdd  0    dc {vdd}
v_tank tank 0    dc {vreg - swing} sin({vreg} {swing} 1e9)
v_tune tune 0    dc 0.1

* Gear, since the RF model's non-quasi-static nodes ring under the trapezoidal rule
.option method = gear

.control
set filetype = ascii
dc v_tune 0.1 1.1 0.05
write junction.raw

foreach point 0 1 2
  let volts = 0.1 + 0.5 * $point
  alter v_tune dc = $&volts
  tran 10p 24n 22n
  write swing_{$point}.raw
end
.endc
.end
