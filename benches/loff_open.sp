* Lead-off flag with the right-leg lead opening under 50 Hz mains
.include $ROOT/ip/rld_driver.sp
.include $ROOT/benches/body_model.sp
.include $ROOT/benches/body_params.sp

* Electrode buffer that saturates at its rails
.subckt clamped_buffer IN OUT VDD VSS
B1 DRIVE VSS v=max(0, min(v(VDD, VSS), v(IN, VSS)))
R1 DRIVE OUT 10k
.ends clamped_buffer

* Body with a switch in the right-leg lead
* Once the lead is off, the body floats on the mains source's 200 pF, which stands for its
* capacitance to earth. 1 GOhm to VSS, for the buffers' input leakage, sets its DC level with a
* time constant of 0.2 s, slow beside the run, so the body starts from the level the loop held.
.subckt body_lead_off VDD VSS ELA ERA RLD BODY LEAD_ON
Ccable RLD VSS 120p
Rcable RLD VSS 1meg
Slead RLD LEAD LEAD_ON VSS lead_switch
Xright LEAD BODY right_leg_sized
Xleft_arm BODY LEAD_LA electrode_sized
Xright_arm BODY LEAD_RA electrode_sized
Xbuffer_la LEAD_LA ELA VDD VSS clamped_buffer
Xbuffer_ra LEAD_RA ERA VDD VSS clamped_buffer
Xmains BODY VSS mains_sized ac_volts=0 peak_volts=5
Rleak BODY VSS 1g
.ends body_lead_off
.model lead_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* Supply
VDD vdd 0 pwl(0 0 20u {vdd})

* Power-down held low through its driver's impedance
Vpd pd_drive 0 0
Rpd pd_drive pd 1k

* Lead on for 10 ms, then off with a 5 ns edge
Vlead lead_on 0 pwl(0 1 10m 1 10.000005m 0)

* Driver with the body
Xdriver vdd 0 ela era rld vmid pd loff rld_driver
Xbody vdd 0 ela era rld body lead_on body_lead_off

* Next stage, a digital input and its wire
Cload_loff loff 0 10f

.control
save v(vdd) v(loff)
set wr_singlescale
set wr_vecnames
set numdgt=12
* the lead opens at 10 ms, then the first 20 ms and three more periods
tran 10u 90m 0 10u
wrdata loff_open.txt v(vdd) v(loff)
.endc
.end
