risquad terminal impedances
.param sel0_level=1 sel1_level=1 sel2_level=0 en_level=1
.include fixture.inc

* test currents into the CDTA terminals
Itest_p 0 xdut.p dc 0 ac 0
Itest_n 0 xdut.n dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
alter iin acmag = 0

* p terminal
alter itest_p acmag = 1
ac dec 50 1k 20meg
let z_mag = mag(v(xdut.p))
wrdata zp.txt z_mag

* n terminal
alter itest_p acmag = 0
alter itest_n acmag = 1
ac dec 50 1k 20meg
let z_mag = mag(v(xdut.n))
wrdata zn.txt z_mag

* input pin with the source attached
alter itest_n acmag = 0
alter iin acmag = 1
ac dec 50 1k 20meg
let v_re = real(v(iin))
let v_im = imag(v(iin))
wrdata iin.txt v_re v_im
.endc
