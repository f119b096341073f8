* risquad testbench fixture
.include ../spice/risquad.spice

* device under test
Xdut vdd vss iin iref sel0 sel1 sel2 en outp outn risquad

* supplies
Vdd vdd 0 {vdd}
Vss vss 0 0
Vmid mid 0 {vdd/2}

* sensor current, Norton source with 1 MOhm and 2 pF
Iin 0 iin dc 0 ac 1 sin(0 0 2meg)
Rsource iin 0 1meg
Csource iin 0 2p

* bench reference current, 10 MOhm and 1 pF
Iref 0 iref dc 10u
Rref iref 0 10meg
Cref iref 0 1p

* select and enable from PWL sources through kit buffers
Vsel0 sel0_drive 0 dc {vdd*sel0_level} pwl(0 0 1n {vdd*sel0_level})
Vsel1 sel1_drive 0 dc {vdd*sel1_level} pwl(0 0 1n {vdd*sel1_level})
Vsel2 sel2_drive 0 dc {vdd*sel2_level} pwl(0 0 1n {vdd*sel2_level})
Ven en_drive 0 dc {vdd*en_level} pwl(0 0 1n {vdd*en_level})
Xbuf_sel0 sel0_drive vss vss vdd vdd sel0 sky130_fd_sc_hd__buf_2
Xbuf_sel1 sel1_drive vss vss vdd vdd sel1 sky130_fd_sc_hd__buf_2
Xbuf_sel2 sel2_drive vss vss vdd vdd sel2 sky130_fd_sc_hd__buf_2
Xbuf_en en_drive vss vss vdd vdd en sky130_fd_sc_hd__buf_2

* output loads, ammeter then 2 kOhm of res_high_po to mid-supply and 1 pF
Vout_p outp outp_load 0
XRload_p outp_load mid vss sky130_fd_pr__res_high_po W=1 L=5
Cload_p outp_load 0 1p
Vout_n outn outn_load 0
XRload_n outn_load mid vss sky130_fd_pr__res_high_po W=1 L=5
Cload_n outn_load 0 1p
