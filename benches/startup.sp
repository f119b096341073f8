risquad bias start-up

* bias block with the blocks it feeds, an ammeter on ib_gm
.subckt loaded supply en
Iref 0 iref 10u
Rref iref 0 10meg
Cref iref 0 1p
Xbias supply 0 en iref ib_diff ib_gm ib_mux ib_out vref bias_cgm
Vmeter_gm ib_gm ib_gm_in 0
Xgm supply 0 vref vref x ib_gm_in cdta_gm
Xdiff supply 0 en p n z zc ib_diff cdta_diff
Xmux supply 0 iin p x z 0 0 0 0 0 supply supply supply supply supply ib_mux in_mux
Xout supply 0 zc outp outn ib_out out_mirror
Rsource iin 0 1meg
Csource iin 0 2p
Rx x n 4k
Cx x 0 20p
Cz z 0 20p
Rload_p outp 0 20k
Rload_n outn 0 20k
.ends loaded

* fast ramp, slow ramp, EN edge with vdd settled
Vfast fast 0 pwl(0 0 1u {vdd})
Vslow slow 0 pwl(0 0 1m {vdd})
Vsteady steady 0 {vdd}
Ven en 0 pwl(0 0 10u 0 10.001u {vdd})
Xfast fast fast loaded
Xslow slow slow loaded
Xedge steady en loaded

.control
* 1 us ramp and EN edge at a step of 10 ns
tran 10n 40u 0 10n
meas tran i_fast find i(v.xfast.vmeter_gm) at=40u
meas tran i_edge find i(v.xedge.vmeter_gm) at=40u
set fast_current = $&i_fast
set edge_current = $&i_edge

* 1 ms ramp at a step of 1 us
tran 1u 1.1m 0 1u
meas tran i_slow find i(v.xslow.vmeter_gm) at=1.1m
let current_fast = $fast_current
let current_edge = $edge_current
let current_slow = i_slow
print current_fast current_slow current_edge > currents.txt
.endc
