risquad bandstop notch
.param sel0_level=1 sel1_level=0 sel2_level=0 en_level=1
.include fixture.inc

.control
set wr_singlescale
set wr_vecnames
let level = @vdd[dc]

* bandpass sweep for f0
ac dec 200 100k 40meg
let mag_p = mag(i(vout_p))
wrdata bandpass.txt mag_p

* bandstop, fine around f0 and at the passband reference
alter vsel1 dc = $&level
ac lin 3001 1meg 4meg
let mag_p = mag(i(vout_p))
wrdata bandstop.txt mag_p
ac dec 50 5k 20k
let mag_p = mag(i(vout_p))
wrdata passband.txt mag_p
.endc
