risquad output offset
.param sel0_level=0 sel1_level=0 sel2_level=0 en_level=1
.include fixture.inc

.control
op
let outp_ua = i(vout_p) * 1e6
let outn_ua = i(vout_n) * 1e6
print outp_ua outn_ua
.endc
