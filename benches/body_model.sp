* Body, electrodes and electrode buffers around the right-leg driver

* Skin-electrode interface
.subckt electrode SKIN LEAD
R1 SKIN LEAD 51k
C1 SKIN LEAD 47n
.ends electrode

* Electrode buffer
* The buffers are another block of the chip, so an ideal unity-gain source stands in for each.
.subckt electrode_buffer IN OUT VSS
E1 DRIVE VSS IN VSS 1
R1 DRIVE OUT 10k
.ends electrode_buffer

* Right-leg path from its driving point into the body
.subckt right_leg_path DRIVE BODY
Rprotect DRIVE SKIN 200k
Xelectrode SKIN BODY electrode
.ends right_leg_path

* Mains coupling
* 5 V peak: a body that couples to 230 V rms wiring through about 3 pF, with about 200 pF to
* earth, sits near 4.8 V peak. Through 200 pF that is 0.31 uA peak, which the passive right leg
* turns into 73 mV peak on the body (cm_mains of make characterise), and the driver's output
* moves about as much, well inside its swing. The source carries only an AC magnitude because a 50 Hz sine in a 1.5 ms
* run would add a phase-dependent slice of the residual to figures that judge the DC level.
.subckt mains BODY VSS
Vmains SOURCE VSS dc 0 ac 5
Cbody SOURCE BODY 200p
.ends mains

* Body with the driven right leg
* RLD carries the cable and electrode load, 120 pF in parallel with 1 MOhm.
.subckt body_model VSS ELA ERA RLD BODY
Ccable RLD VSS 120p
Rcable RLD VSS 1meg
Xright RLD BODY right_leg_path
Xleft_arm BODY LEAD_LA electrode
Xright_arm BODY LEAD_RA electrode
Xbuffer_la LEAD_LA ELA VSS electrode_buffer
Xbuffer_ra LEAD_RA ERA VSS electrode_buffer
Xmains BODY VSS mains
.ends body_model

* Body with a passive right leg tied to VDD/2, the reference for rejection
.subckt passive_leg VDD VSS BODY
Emid MID VSS VDD VSS 0.5
Xright MID BODY right_leg_path
Xmains BODY VSS mains
.ends passive_leg
