risquad bandpass response
.param sel0_level=1 sel1_level=0 sel2_level=0 en_level=1
.include fixture.inc

.control
set wr_singlescale
set wr_vecnames
ac dec 200 100k 40meg
let mag_p = mag(i(vout_p))
wrdata bandpass.txt mag_p
.endc
