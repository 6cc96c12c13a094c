* rld_core saturation margin of every MOSFET, follower at VDD/2 and at the 100 mV step's ends
.param cload=120p
.csparam supply={vdd}

* Supply and bias
VDD vdd 0 {vdd}
Xbias vdd 0 vbp vbn 0 rld_bias

* Follower under test
Vsrc src 0 {vdd/2}
Rsrc src inp 10k
Xdut vdd 0 inp out out vbp vbn 0 rld_core
Cload out 0 {cload}
Rload out 0 1meg

* The table lists devices by name only, so it reads an extracted core as well as the
* schematic. altshow prints one device a block with its whole name.
.control
set altshow
foreach offset 0 -0.05 0.05
  let level = supply/2 + $offset
  alter vsrc dc=$&level
  op
  echo "show table begin at an input of $&level V"
  show m : vds vgs vdsat
  echo "show table end"
end
.endc
.end
