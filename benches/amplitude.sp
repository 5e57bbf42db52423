* amplitude : tank amplitude of the varbank_lin oscillator over the tuning range
* ----------------------------------------------------------------------------

* Written by tank.vco from design/varbank.toml; edit tank/vco.py, not this deck.

* Inductor fixture: 1.5e-9 H per side with 3.9270 ohm in series, Q = 12 at 5e9 Hz.
* The kit has no inductor model, so L and R are the specification's test fixture.

.option klu

v_reg  vreg 0 dc {vreg}
v_rail vdd  0 dc {vdd}

* lin : varbank_lin on each tank node, arrangement O
xlin_p           tune_lin p_lin vdd 0   varbank_lin
xlin_n           tune_lin n_lin vdd 0   varbank_lin
l_lin_p          p_lin tap_lin_p        1.5e-9
r_lin_p          tap_lin_p vreg         3.9270
l_lin_n          n_lin tap_lin_n        1.5e-9
r_lin_n          tap_lin_n vreg         3.9270
xm_lin_p         p_lin n_lin tail_lin 0 sg13_lv_nmos w=80u l=0.13u ng=40
xm_lin_n         n_lin p_lin tail_lin 0 sg13_lv_nmos w=80u l=0.13u ng=40
xm_lin_tail      tail_lin bias_lin 0 0  sg13_lv_nmos w=40u l=0.5u ng=20
xm_lin_mirror    bias_lin bias_lin 0 0  sg13_lv_nmos w=10u l=0.5u ng=5
xr_lin_reference vreg bias_lin 0        rppd w=2u l=27u
Xwell_xlin_p_dummy_1 0       vdd dpwdnw aw=73.95p  pw=39.2u
Xwell_xlin_p_U1_1    xlin_p.b1 vdd dpwdnw aw=73.95p  pw=39.2u
Xwell_xlin_p_U2_1    xlin_p.b2 vdd dpwdnw aw=67.422p pw=36.64u
Xwell_xlin_p_U3_1    xlin_p.b3 vdd dpwdnw aw=70.686p pw=37.92u
Xwell_xlin_p_U3_2    xlin_p.b3 vdd dpwdnw aw=70.686p pw=37.92u
Xwell_xlin_p_U2_2    xlin_p.b2 vdd dpwdnw aw=67.422p pw=36.64u
Xwell_xlin_p_U1_2    xlin_p.b1 vdd dpwdnw aw=73.95p  pw=39.2u
Xwell_xlin_p_dummy_2 0       vdd dpwdnw aw=73.95p  pw=39.2u
.nodeset v(xlin_p.b1)={vdd*0/1.2}
.nodeset v(xlin_p.b2)={vdd*0.12/1.2}
.nodeset v(xlin_p.b3)={vdd*0.528/1.2}
Xwell_xlin_n_dummy_1 0       vdd dpwdnw aw=73.95p  pw=39.2u
Xwell_xlin_n_U1_1    xlin_n.b1 vdd dpwdnw aw=73.95p  pw=39.2u
Xwell_xlin_n_U2_1    xlin_n.b2 vdd dpwdnw aw=67.422p pw=36.64u
Xwell_xlin_n_U3_1    xlin_n.b3 vdd dpwdnw aw=70.686p pw=37.92u
Xwell_xlin_n_U3_2    xlin_n.b3 vdd dpwdnw aw=70.686p pw=37.92u
Xwell_xlin_n_U2_2    xlin_n.b2 vdd dpwdnw aw=67.422p pw=36.64u
Xwell_xlin_n_U1_2    xlin_n.b1 vdd dpwdnw aw=73.95p  pw=39.2u
Xwell_xlin_n_dummy_2 0       vdd dpwdnw aw=73.95p  pw=39.2u
.nodeset v(xlin_n.b1)={vdd*0/1.2}
.nodeset v(xlin_n.b2)={vdd*0.12/1.2}
.nodeset v(xlin_n.b3)={vdd*0.528/1.2}
v_tune_lin tune_lin 0 dc 0.6
i_kick_lin 0 p_lin    pulse(0 200u 0 10p 10p 100p 1)

.control
set filetype = ascii
save v(p_lin) v(n_lin)
alter v_tune_lin dc = 0.1
tran 1p 2e-8 1.7e-8 5e-12
write amplitude_0.raw v(p_lin) v(n_lin)
destroy all
alter v_tune_lin dc = 0.35
tran 1p 2e-8 1.7e-8 5e-12
write amplitude_1.raw v(p_lin) v(n_lin)
destroy all
alter v_tune_lin dc = 0.6
tran 1p 2e-8 1.7e-8 5e-12
write amplitude_2.raw v(p_lin) v(n_lin)
destroy all
alter v_tune_lin dc = 0.85
tran 1p 2e-8 1.7e-8 5e-12
write amplitude_3.raw v(p_lin) v(n_lin)
destroy all
alter v_tune_lin dc = 1.1
tran 1p 2e-8 1.7e-8 5e-12
write amplitude_4.raw v(p_lin) v(n_lin)
destroy all
.endc
.end
