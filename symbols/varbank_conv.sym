v {xschem version=3.4.7 file_version=1.2 Written by tank.views from signoff/varbank.cells.toml. Rerun python -m tank.views rather than edit.}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path varbank_conv.sym]]/../cells/varbank_conv.spice])"
}
V {}
S {}
E {}
L 4 -60 -20 60 -20 {}
L 4 60 -20 60 20 {}
L 4 60 20 -60 20 {}
L 4 -60 20 -60 -20 {}
L 4 -80 0 -60 0 {}
L 4 80 0 60 0 {}
L 4 0 -40 0 -20 {}
L 4 0 40 0 20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=G dir=inout}
B 5 77.5 -2.5 82.5 2.5 {name=SD dir=inout}
B 5 -2.5 -42.5 2.5 -37.5 {name=VDD dir=inout}
B 5 -2.5 37.5 2.5 42.5 {name=VSS dir=inout}
T {G} -55 -7.5 0 0 0.25 0.25 {}
T {SD} 55 -7.5 0 1 0.25 0.25 {}
T {VDD} 0 -17.5 0 0 0.25 0.25 {hcenter=true}
T {VSS} 0 5 0 0 0.25 0.25 {hcenter=true}
T {@symname} 5 -37.5 0 0 0.25 0.25 {}
T {@name} 5 25 0 0 0.25 0.25 {}
