* filter : loop-filter resistor of the vco bench
* ----------------------------------------------------------------------------

* The vco bench sources this circuit for its .noise run and runs at tt
* only, so the resistor takes the typical rppd section.
.lib cornerRES.lib res_typ
.temp 27

xr_filter   filter    reference 0 rppd w=1u l=38u
v_reference reference 0         dc 0 ac 1
.end
