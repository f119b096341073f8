* risquad current-mode biquad
.include cdta.spice

.subckt risquad vdd vss iin iref sel0 sel1 sel2 en outp outn

* select decoder
Xctrl vdd vss sel0 sel1 sel2 en c_p c_x c_x2 c_xn c_zn cb_p cb_x cb_x2 cb_xn cb_zn bias_en risquad_ctrl

* bias, CDTA, input mux, output mirrors
Xbias vdd vss bias_en iref ib_diff ib_gm ib_mux ib_out vref bias_cgm
Xcdta vdd vss bias_en p n z zc x vref ib_diff ib_gm cdta
Xmux vdd vss iin p x z c_p c_x c_x2 c_xn c_zn cb_p cb_x cb_x2 cb_xn cb_zn ib_mux in_mux
Xout vdd vss zc outp outn ib_out out_mirror

* R from X to the n terminal, 4 kOhm on the beta-multiplier's width
XR x n vss sky130_fd_pr__res_high_po W=1 L=11

* C1 at X and C2 at Z, 20 pF each as four 50 um squares
XC1a x vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC1b x vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC1c x vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC1d x vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2a z vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2b z vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2c z vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1
XC2d z vss sky130_fd_pr__cap_mim_m3_1 W=50 L=50 MF=1

* wire loads between blocks, 20 fF a net
Cwire_p p vss 20f
Cwire_n n vss 20f
Cwire_x x vss 20f
Cwire_z z vss 20f
Cwire_zc zc vss 20f
Cwire_vref vref vss 20f
Cwire_ib_diff ib_diff vss 20f
Cwire_ib_gm ib_gm vss 20f
Cwire_ib_mux ib_mux vss 20f
Cwire_ib_out ib_out vss 20f
Cwire_bias_en bias_en vss 20f
Cwire_c_p c_p vss 20f
Cwire_c_x c_x vss 20f
Cwire_c_x2 c_x2 vss 20f
Cwire_c_xn c_xn vss 20f
Cwire_c_zn c_zn vss 20f
Cwire_cb_p cb_p vss 20f
Cwire_cb_x cb_x vss 20f
Cwire_cb_x2 cb_x2 vss 20f
Cwire_cb_xn cb_xn vss 20f
Cwire_cb_zn cb_zn vss 20f

.ends risquad
