* ladderrival : DC current from the rail into the body-bias ladder of varbank_rival
* ----------------------------------------------------------------------------

xdut   tank tune vdd 0 varbank_rival
v_rail vdd  0    dc {vdd}
v_tank tank 0    dc {vreg}
v_tune tune 0    dc 0.6

.control
op
let i_ladder = -i(v_rail)*1e6
print i_ladder
.endc
.end
