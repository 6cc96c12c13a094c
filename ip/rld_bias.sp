* Constant-gm beta multiplier with start-up for the right-leg driver amplifier

.subckt rld_bias VDD VSS VBP VBN PD

* Power-down switch
* Both branches of the multiplier take their supply through it, so they share its drop and
* their ratio is unchanged. Its gate is PD itself, which holds it at VSG = 0 at any supply,
* during a ramp as well, while the switches on PDB below work only once the supply is above
* about 1 V. W/L 8 keeps its drop to 2.4 mV at ss_1v60_m20c, where the bias has the least
* headroom; L 0.5 keeps it out of short-channel leakage.
xsw VDDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PMOS reference pair, 1:4
* Same device and current density as the input devices (W/L 109 for each uA), so their
* gm follows 1/R at every corner. L 2 keeps drain-induced lowering out of the ratio.
xpa G G VDDB VDD sky130_fd_pr__pfet_01v8_lvt w=109 l=2 nf=10 ad=15.8 as=17.4 pd=114.8 ps=126.3 $ diode, 0.5 uA
xpb_1 VBN G S VDD sky130_fd_pr__pfet_01v8_lvt w=109 l=2 nf=10 ad=15.8 as=17.4 pd=114.8 ps=126.3 $ four units set the ratio 4
xpb_2 VBN G S VDD sky130_fd_pr__pfet_01v8_lvt w=109 l=2 nf=10 ad=15.8 as=17.4 pd=114.8 ps=126.3
xpb_3 VBN G S VDD sky130_fd_pr__pfet_01v8_lvt w=109 l=2 nf=10 ad=15.8 as=17.4 pd=114.8 ps=126.3
xpb_4 VBN G S VDD sky130_fd_pr__pfet_01v8_lvt w=109 l=2 nf=10 ad=15.8 as=17.4 pd=114.8 ps=126.3

* Degeneration resistor
xr1 VDDB S VSS sky130_fd_pr__res_high_po w=0.35 l=126

* NMOS mirror
* Each device is four 2/4 um units, two in series in each of two strings, so it keeps the
* unit's W/L of 0.5 with four times its area. These devices and xpd set most of the supply
* current's spread with mismatch, because every branch of the core copies them.
xna_1 G VBN NA1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 0.5 uA
xna_2 NA1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna_3 G VBN NA2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna_4 NA2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb_1 VBN VBN NB1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode
xnb_2 NB1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb_3 VBN VBN NB2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb_4 NB2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Tail bias, units as in the mirror
xnc_1 VBP VBN NC1 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc_2 NC1 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc_3 VBP VBN NC2 VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnc_4 NC2 VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpd_1 SP1 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ W/L 5, half of the tail unit's, at 0.5 uA
xpd_2 VBP VBP SP1 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd_3 SP2 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xpd_4 VBP VBP SP2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Start-up
* The pull-up gate sits on VBN, so it starves once the core runs and the
* branch then draws only tens of nA.
xms4 NU PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ opens the pull-up in power-down; its drop is nothing beside xms2
xms2 NS VBN NU VDD sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up, high-Vt device
xms3 NS VBN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds NS low once the bias runs
xms1 G NS VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kick, pulls the PMOS gates down; a follower into VBN stalls below the NMOS threshold at ss and cold

* Power-down
* With VBN at VSS the start-up pull-up would fire the kick, so its source is opened and NS is
* held low. G is pulled up as well, so the reference pair sits at VSG = 0 rather than carry a
* multiple of the kick's leakage.
* Releasing PD gives back the zero-current state with NS free, which starts the bias
* through the kick.
xinvp PDB PD VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum inverter for two gates
xinvn PDB PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdp VBP PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 0.5 keeps it out of short-channel leakage
xpdg G PDB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdn VBN PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ outdrives the four xpb units' 2 uA when PD rises on a running bias
xpdns NS PD VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends rld_bias
