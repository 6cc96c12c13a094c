* rld_core upper input limit, loop gain and core current on a ladder of input levels
.param cload=120p
.csparam supply={vdd}

* Supply and bias
* The bias has a supply of its own, so the 0 V source sees the core alone.
VDD vdd 0 {vdd}
Vcore vdd vdd_core 0
Xbias vdd 0 vbp vbn 0 rld_bias

* Amplifier with its loop broken at OUT, as in open_loop
Vsrc src 0 {vdd/2}
Rsrc src inp 10k
Xdut vdd_core 0 inp inn out vbp vbn 0 rld_core
Vinject inn out dc 0 ac 1
Cload out 0 {cload}
Rload out 0 1meg

* Each level gets an operating point and a loop gain, 10 mV apart from VDD/2 to the rail.
* The counters live in the const plot, so that every analysis's new plot still sees them.
.control
set wr_singlescale
set wr_vecnames
save v(out) v(inn) i(vcore)
echo "level idd" > ladder.txt

setplot const
let rung = 0
let rungs = floor(supply/2/10m)
let level = supply/2
while rung < rungs
  alter vsrc dc=$&level
  op
  let idd = i(vcore) - v(out)/1meg
  echo "$&level $&idd" >> ladder.txt
  ac dec 20 0.1 100meg
  let loop = -v(out)/v(inn)
  wrdata loop_{$&rung}.txt loop

  setplot const
  let rung = rung + 1
  let level = level + 10m
end
.endc
.end
