v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [file normalize [file dirname [abs_sym_path rld_driver.sym]]/../ip/rld_driver.sp])"
}
V {}
S {}
E {}
L 4 0 -80 0 -60 {}
L 4 0 60 0 80 {}
L 4 -80 -20 -60 -20 {}
L 4 -80 20 -60 20 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ELA dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=ERA dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=RLD dir=out}
B 5 77.5 17.5 82.5 22.5 {name=VMID dir=out}
T {@symname} -33 -6 0 0 0.25 0.25 {}
T {@name} 62 -78 0 0 0.2 0.2 {}
T {VDD} -9 -56 0 0 0.2 0.2 {}
T {VSS} -9 44 0 0 0.2 0.2 {}
T {ELA} -56 -26 0 0 0.2 0.2 {}
T {ERA} -56 14 0 0 0.2 0.2 {}
T {RLD} 56 -26 0 1 0.2 0.2 {}
T {VMID} 56 14 0 1 0.2 0.2 {}
