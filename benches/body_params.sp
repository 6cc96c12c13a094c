* Body model with its electrode impedance, body capacitance and mains source as parameters
* It reuses the electrode buffers of body_model.sp, which must be included first. The defaults
* are body_model.sp's values, so that body_sized and passive_sized with no parameters match
* body_model and passive_leg.

* Skin-electrode interface
.subckt electrode_sized SKIN LEAD relec=51k celec=47n
R1 SKIN LEAD {relec}
C1 SKIN LEAD {celec}
.ends electrode_sized

* Right-leg path from its driving point into the body
* Voffset is the right-leg electrode's half-cell offset against the arms' electrodes. A positive
* offset holds the body above the skin side of the electrode, so with the body at mid-rail RLD
* sits lower by the offset.
.subckt right_leg_sized DRIVE BODY relec=51k celec=47n offset=0
Rprotect DRIVE SKIN 200k
Voffset HALF SKIN dc {offset}
Xelectrode HALF BODY electrode_sized relec={relec} celec={celec}
.ends right_leg_sized

* Mains coupling, as an AC magnitude for .ac and a sine for the transient
* The sine starts at a zero crossing, so that it puts no voltage step through Cbody.
.subckt mains_sized BODY VSS cbody=200p ac_volts=5 peak_volts=0 frequency=50
Vmains SOURCE VSS dc 0 ac {ac_volts} sin(0 {peak_volts} {frequency})
Cbody SOURCE BODY {cbody}
.ends mains_sized

* Body with the driven right leg
.subckt body_sized VSS ELA ERA RLD BODY relec=51k celec=47n cbody=200p ac_volts=5
+ peak_volts=0 frequency=50 offset=0
Ccable RLD VSS 120p
Rcable RLD VSS 1meg
Xright RLD BODY right_leg_sized relec={relec} celec={celec} offset={offset}
Xleft_arm BODY LEAD_LA electrode_sized relec={relec} celec={celec}
Xright_arm BODY LEAD_RA electrode_sized relec={relec} celec={celec}
Xbuffer_la LEAD_LA ELA VSS electrode_buffer
Xbuffer_ra LEAD_RA ERA VSS electrode_buffer
Xmains BODY VSS mains_sized cbody={cbody} ac_volts={ac_volts} peak_volts={peak_volts}
+ frequency={frequency}
.ends body_sized

* Body with a passive right leg tied to VDD/2
.subckt passive_sized VDD VSS BODY relec=51k celec=47n cbody=200p ac_volts=5 peak_volts=0
+ frequency=50 offset=0
Emid MID VSS VDD VSS 0.5
Xright MID BODY right_leg_sized relec={relec} celec={celec} offset={offset}
Xmains BODY VSS mains_sized cbody={cbody} ac_volts={ac_volts} peak_volts={peak_volts}
+ frequency={frequency}
.ends passive_sized
