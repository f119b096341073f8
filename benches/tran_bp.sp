risquad bandpass distortion
.param sel0_level=1 sel1_level=0 sel2_level=0 en_level=1
.include fixture.inc

.control
set wr_singlescale
set wr_vecnames

* find f0 of this run
ac dec 200 100k 40meg
let mag_p = mag(i(vout_p))
let slope = deriv(mag_p)
meas ac f_stimulus when slope=0 cross=1
print f_stimulus > stimulus.txt

* 10 uA peak at f0, recorded once settled
alter @iin[sin] = [ 0 10u $&f_stimulus ]
tran 1n 26u 20u
linearize i(vout_p)
let out_p = i(vout_p)
wrdata record.txt out_p
.endc
