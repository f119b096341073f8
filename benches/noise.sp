risquad output noise
.param sel0_level=1 sel1_level=0 sel2_level=0 en_level=1
.include fixture.inc

* OUTP current as a voltage
Hsense sense 0 vout_p 1
Rsense sense 0 1meg

.control
set wr_singlescale
set wr_vecnames
ac dec 200 100k 40meg
let mag_p = mag(i(vout_p))
wrdata bandpass.txt mag_p
noise v(sense) iin dec 50 10k 30meg
setplot noise1
let density = onoise_spectrum
wrdata noise.txt density
.endc
