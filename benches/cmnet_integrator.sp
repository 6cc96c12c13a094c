* Common-mode network alone: the integrator's time constant R_eq (Cf + Cs), SUM held by a bench amplifier
vmid mid 0 {vdd/2}

* Both electrodes driven together, so the two strings act in parallel
vin ela mid dc 0 ac 1
vera era ela 0

* Bench amplifier, inverting about mid-rail, with CF tied to SUM as rld_freeze holds it in the loop
eamp rld mid mid sum 1e6
vcf cf sum 0

xnet ela era sum cf rld 0 rld_cmnet

.control
save v(rld)
ac lin 1 10 10
* At 10 Hz Rz's zero and the amplifier's gain move |RLD/ELA| by less than 0.1%.
let tau_us = 1e6/(2*pi*10*mag(v(rld)))
print tau_us
.endc

.end
