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
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -40 80 -40 {}
L 4 60 0 80 0 {}
L 4 60 40 80 40 {}
P 4 5 -60 -60 60 -60 60 60 -60 60 -60 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDD dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=ELA dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=ERA dir=in}
B 5 77.5 -42.5 82.5 -37.5 {name=RLD dir=out}
B 5 77.5 -2.5 82.5 2.5 {name=VMID dir=out}
B 5 -82.5 37.5 -77.5 42.5 {name=PD dir=in}
B 5 77.5 37.5 82.5 42.5 {name=LOFF dir=out}
T {@symname} -33 -6 0 0 0.25 0.25 {}
T {@name} 62 -78 0 0 0.2 0.2 {}
T {VDD} -9 -56 0 0 0.2 0.2 {}
T {VSS} -9 44 0 0 0.2 0.2 {}
T {ELA} -56 -46 0 0 0.2 0.2 {}
T {ERA} -56 -6 0 0 0.2 0.2 {}
T {PD} -56 34 0 0 0.2 0.2 {}
T {RLD} 56 -46 0 1 0.2 0.2 {}
T {VMID} 56 -6 0 1 0.2 0.2 {}
T {LOFF} 56 34 0 1 0.2 0.2 {}
