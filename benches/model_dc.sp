* Output swing and follower offset of the right-leg driver amplifier for the model

vdd vdd 0 {vdd}
xbias vdd 0 vbp vbn 0 rld_bias

* Follower at VDD/2
vsrc src 0 {vdd/2}
rsrc src inp 10k
xfollow vdd 0 inp fout fout vbp vbn 0 rld_core
cfollow fout 0 120p
rfollow fout 0 1meg

* Open loop with the inputs 50 mV apart about VDD/2, once each way
vmid mid 0 {vdd/2}
vup up 0 {vdd/2+0.05}
vdown down 0 {vdd/2-0.05}

rhighp up highp 10k
rhighn mid highn 10k
xhigh vdd 0 highp highn hout vbp vbn 0 rld_core
chigh hout 0 120p
rhigh hout 0 1meg

rlowp down lowp 10k
rlown mid lown 10k
xlow vdd 0 lowp lown lout vbp vbn 0 rld_core
clow lout 0 120p
rlow lout 0 1meg

.control
set num_threads=1
save v(inp) v(fout) v(hout) v(lout)
op
let offset_v = v(fout) - v(inp)
let swing_high_v = v(hout)
let swing_low_v = v(lout)
echo "offset_v = $&offset_v"
echo "swing_high_v = $&swing_high_v"
echo "swing_low_v = $&swing_low_v"
.endc

.end
