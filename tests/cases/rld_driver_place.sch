v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rld_driver on a top level, each port named after the pin it sits on} -160 -160 0 0 0.3 0.3 {}
C {rld_driver.sym} 0 0 0 0 {name=xrld}
C {iopin.sym} 0 -80 3 0 {name=p1 lab=net_vdd}
C {iopin.sym} 0 80 1 0 {name=p2 lab=net_vss}
C {ipin.sym} -80 -40 0 0 {name=p3 lab=net_ela}
C {ipin.sym} -80 0 0 0 {name=p4 lab=net_era}
C {opin.sym} 80 -40 0 0 {name=p5 lab=net_rld}
C {opin.sym} 80 0 0 0 {name=p6 lab=net_vmid}
C {ipin.sym} -80 40 0 0 {name=p7 lab=net_pd}
C {opin.sym} 80 40 0 0 {name=p8 lab=net_loff}
