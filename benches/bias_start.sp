* Bias start-up from its zero-current state with the supply already up
.csparam supply={vdd}

* Supply, current sensed at the bias
VDD vdd 0 {vdd}
Vidd vdd vdd_bias 0

Xbias vdd_bias 0 vbp vbn 0 rld_bias

* Core gate load
* VBP takes the full oxide capacitance of the core's 230 um2 of PMOS gates, which is more than
* they show in weak inversion, because a larger load slows the start.
Cload_vbp vbp vdd 2p
Cload_vbn vbn 0 0.1p

* Zero-current state
* The transient's initial operating point holds every named node of rld_bias here and lets go
* at the first step, because an internal PMOS gate at 0 V would start the bias by itself and
* a supply node at 0 V would kick VBP above VDD through its load. Nodes with no name, such as
* the joints of the drawn cell's resistor segments, take their voltages from that operating
* point. A uic start would put them at 0 V, which starts the bias through the resistor.
.ic v(vdd)={vdd} v(vdd_bias)={vdd} v(vbp)={vdd} v(vbn)=0
.ic v(xbias.vddb)={vdd} v(xbias.g)={vdd} v(xbias.s)={vdd} v(xbias.ns)=0 v(xbias.nu)={vdd} v(xbias.pdb)={vdd}
.ic v(xbias.sp1)={vdd} v(xbias.sp2)={vdd} v(xbias.na1)=0 v(xbias.na2)=0 v(xbias.nb1)=0
.ic v(xbias.nb2)=0 v(xbias.nc1)=0 v(xbias.nc2)=0

* Gear integration, because the trapezoidal rule leaves the supply current ringing
* between alternate time points for the whole run after the start.
.option method=gear

.control
save vidd#branch
op
let operating = vidd#branch
set operating = "$&operating"

tran 20n 200u 0 20n
let bias = vidd#branch
let reference = 0*time + $operating
set wr_singlescale
set wr_vecnames
set numdgt=12
wrdata bias_start.txt bias reference
.endc
.end
