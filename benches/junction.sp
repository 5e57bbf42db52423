* junction : forward bias of every junction of varbank_lin under the tank swing
* ----------------------------------------------------------------------------

* Extraction leaves out the island wells. Save only the bodies, their
* source-drains, the tuning line and the rail. At tt and 0.1, 0.5 and 1.1 V
* the labelled nets read at most 0.74 mV more forward bias than the fingers'
* own terminals.
.include $ROOT/cells/varbank_lin.wells.spice
.include $ROOT/cells/varbank_lin.probes.spice
.save v(tune) v(vdd)

* Swing the tank pin by Va = 0.36 V single-ended about vreg, the test
* oscillator's largest amplitude over corners, crossings, the high rail and
* the tuning range, 0.359 V at ff_cold and 0.1 V, rounded up.
*
* Run the sine at 5 GHz, the tank's band. Far above the feed corners, which
* lie at 11 MHz and below, the couplers divide the swing by capacitance
* alone, so the figure moves with frequency only through the units' own
* dispersion. With a 0.3 V swing at tt it read 0.3 mV lower at 1 GHz with
* the tuning line at 0.1 V, 1.8 mV lower at 1.1 V and at most 4.0 mV lower,
* at 0.8 V.
.param swing = 0.36 frequency = 5e9
.csparam period = {1 / frequency}

* Each source-drain and body net sits on its tap through a feed string of
* 103 kohm, with time constants from 14 ns (B1) to 430 ns (S2), far longer
* than a run at each grid point can last. Each point therefore runs two
* cycles from its operating point, and the post script moves the last cycle
* of every fed net onto that point. Under the swing the feeds carry a few nA
* of DC, so after 0.5 us at tt and 0.1 V the nets' means sat up to 1.2 mV
* off their operating points and the figure read 1.4 mV higher.

* The tank drives the source-drain pin, whose couplers block its DC;
* the tuning line drives the gates.
xdut   tune tank vdd 0 varbank_lin
v_rail vdd  0    dc {vdd}
v_tank tank 0    dc {vreg} sin({vreg} {swing} {frequency})
v_tune tune 0    dc 0.1

* Gear, since the RF model's non-quasi-static nodes ring under the
* trapezoidal rule. Steps of 1 ps read each point's figure within 0.033 mV
* of 0.5 ps. KLU reads the same waveforms as the default solver within
* 0.2 uV and runs six times faster.
.option method = gear klu

.control
set filetype = ascii
let tune  = vector(21) * 0
let cycle = vector(21) * 0 + period
let stop  = 2 * period
let start = 0.9 * period

foreach point 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20
  let volts = 0.1 + 0.05 * $point
  alter v_tune dc = $&volts
  op
  write level_{$point}.raw
  tran 1p $&stop $&start 1p
  write swing_{$point}.raw
  let const.tune[$point] = const.volts
  destroy all
end

setplot const
write cycle.raw tune cycle
.endc
.end
