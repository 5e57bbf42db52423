v {xschem version=3.4.7 file_version=1.2 tank_test.sch : varbank_lin in a test tank}
G {}
K {}
V {}
S {}
E {}
T {varbank_lin in arrangement O, with G on the tuning line and SD on the tank} -240 -200 0 0 0.4 0.4 {}
T {Inductor fixture of the test oscillator, 1.5 nH with 3.927 ohm in series for a Q of 12 at 5 GHz} -240 -170 0 0 0.3 0.3 {}
N -200 0 -140 0 {lab=tune}
N -140 0 -80 0 {lab=tune}
N 80 0 120 0 {lab=tank}
N 120 0 160 0 {lab=tank}
N 0 -40 0 -100 {lab=vdd}
N 0 -100 -80 -100 {lab=vdd}
C {varbank_lin.sym} 0 0 0 0 {name=X1}
C {vsource.sym} -200 30 0 0 {name=Vtune value="dc 0.6" savecurrent=false}
C {vsource.sym} -80 -70 0 0 {name=Vdd value="dc 1.2" savecurrent=false}
C {ind.sym} 160 30 0 0 {name=L1 m=1 value=1.5n footprint=1206 device=inductor}
C {res.sym} 160 90 0 0 {name=R1 value=3.927 footprint=1206 device=resistor m=1}
C {vsource.sym} 160 150 0 0 {name=Vreg value="dc 1.2" savecurrent=false}
C {gnd.sym} -200 60 0 0 {name=l1 lab=0}
C {gnd.sym} -80 -40 0 0 {name=l2 lab=0}
C {gnd.sym} 0 40 0 0 {name=l3 lab=0}
C {gnd.sym} 160 180 0 0 {name=l4 lab=0}
C {lab_wire.sym} -140 0 0 0 {name=p1 sig_type=std_logic lab=tune}
C {lab_wire.sym} 120 0 0 0 {name=p2 sig_type=std_logic lab=tank}
C {lab_pin.sym} 0 -100 0 1 {name=p3 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 160 60 0 1 {name=p4 sig_type=std_logic lab=tap}
C {lab_pin.sym} 160 120 0 1 {name=p5 sig_type=std_logic lab=vreg}
C {code_shown.sym} -240 240 0 0 {name=bench only_toplevel=false value="
.lib cornerMOSlv.lib mos_tt
.lib cornerRES.lib res_typ
.lib cornerCAP.lib cap_typ
.lib cornerDIO.lib dio_tt
.control
op
let s1 = v(x1.s1)
print v(tank) v(tune) v(vdd) s1
echo finished = 1
.endc
"}
