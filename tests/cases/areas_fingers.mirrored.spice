* areas_fingers : a two-finger half-unit as Magic extracts it
.subckt pair G SD VDD VSS
X0 sd__a G__a sd__b b1 sg13_lv_nmos ad=0.69p pd=4.69u as=0.69p ps=4.69u w=2u l=0.3u pre_layout=0 rfmode=1
X1 sd__c G__b sd__b b1 sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.3u pre_layout=0 rfmode=1
X2 b1 tap VSS rppd l=20u w=0.5u b=0 postsim=1
C0 G SD 1.5f
Rw0 SD sd__a 0.15
.ends pair
