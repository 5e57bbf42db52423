* ladder : DC current from the rail into the ladder of varbank_lin
* ----------------------------------------------------------------------------

* The tank drives the source-drain pin, whose couplers block its DC;
* the tuning line drives the gates.
xdut   tune tank vdd 0 varbank_lin
v_rail vdd  0    dc {vdd}
v_tank tank 0    dc {vreg}
v_tune tune 0    dc 0.6

.control
op
let i_ladder = -i(v_rail)*1e6
print i_ladder
.endc
.end
