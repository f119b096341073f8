risquad all-pass distortion at full input
.param sel0_level=0 sel1_level=0 sel2_level=1 en_level=1
.include fixture.inc

.control
set wr_singlescale
set wr_vecnames

* find where the all-pass phase passes -180 deg, just below f0
ac dec 200 100k 40meg
let phase_p = cph(i(vout_p))
meas ac f_stimulus when phase_p=-3.14159265 cross=1
print f_stimulus > stimulus.txt

* 15 uA peak there
alter @iin[sin] = [ 0 15u $&f_stimulus ]
tran 1n 26u 20u
linearize i(vout_p)
let out_p = i(vout_p)
wrdata record.txt out_p
.endc
