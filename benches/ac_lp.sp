risquad lowpass gain
.param sel0_level=0 sel1_level=0 sel2_level=0 en_level=1
.include fixture.inc

.control
set wr_singlescale
set wr_vecnames
ac dec 50 1k 100k
let mag_p = mag(i(vout_p))
wrdata lowpass.txt mag_p
.endc
