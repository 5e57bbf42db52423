* junction : forward bias of every junction of varbank_lin over the tuning range
* ----------------------------------------------------------------------------

* Tank node at its trough: the DC from vreg less the single-ended swing
.param swing = 0.3

xdut   tank tune vdd 0 varbank_lin
v_rail vdd  0    dc {vdd}
v_tank tank 0    dc {vreg - swing}
v_tune tune 0    dc 0.1

.control
set filetype = ascii
dc v_tune 0.1 1.1 0.05
write junction.raw
.endc
.end
