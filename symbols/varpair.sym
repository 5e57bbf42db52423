v {xschem version=3.4.7 file_version=1.2 Written by tank.views from signoff/varbank.cells.toml. Rerun python -m tank.views rather than edit.}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path varpair.sym]]/../cells/varpair.spice])"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 60 -30 60 30 {}
L 4 60 30 -60 30 {}
L 4 -60 30 -60 -30 {}
L 4 -80 0 -60 0 {}
L 4 80 -10 60 -10 {}
L 4 80 10 60 10 {}
L 4 0 -50 0 -30 {}
L 4 0 50 0 30 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=inout}
B 5 77.5 -12.5 82.5 -7.5 {name=SDA dir=inout}
B 5 77.5 7.5 82.5 12.5 {name=SDB dir=inout}
B 5 -2.5 -52.5 2.5 -47.5 {name=VDD dir=inout}
B 5 -2.5 47.5 2.5 52.5 {name=VSS dir=inout}
T {G} -55 -7.5 0 0 0.25 0.25 {}
T {SDA} 55 -17.5 0 1 0.25 0.25 {}
T {SDB} 55 2.5 0 1 0.25 0.25 {}
T {VDD} 0 -27.5 0 0 0.25 0.25 {hcenter=true}
T {VSS} 0 15 0 0 0.25 0.25 {hcenter=true}
T {@symname} 5 -47.5 0 0 0.25 0.25 {}
T {@name} 5 35 0 0 0.25 0.25 {}
