risquad supply current
.param sel0_level=1 sel1_level=0 sel2_level=0 en_level=1
.include fixture.inc

.control
tran 10n 20u
meas tran idd_avg avg i(vdd) from=15u to=20u
let idd_ma = -idd_avg * 1000
print idd_ma
.endc
