* one offset unit for the carrier tests, in the form of signoff's extracted netlists
.subckt varbank_lin G SD VDD VSS
X1 s1__label2xt3 G__label10xt7 s1__label2xt2 b1__label6xt1 sg13_lv_nmos ad=0.69p pd=4.69u as=0 ps=0 w=2u l=0.4u pre_layout=0 rfmode=1
X2 s1__label2xt5 G__label10xt7 s1__label2xt4 b1__label6xt3 sg13_lv_nmos ad=0.38p pd=2.38u as=0 ps=0 w=2u l=0.4u pre_layout=0 rfmode=1
X3 SD__label1xt0 s1__label2xt0 cap_cmim l=15.44u w=15.44u
C1 s2__label3xt1 VSS__label11xt0 1f
C2 VSS__label11xt0 VDD__label0xt0 1f
.ends
