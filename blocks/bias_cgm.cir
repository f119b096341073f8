* constant-gm bias
.subckt bias_cgm vdd vss en iref ib_diff ib_gm ib_mux ib_out vref

* enable inverter
xinvp enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 $ logic inverter
xinvn enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 $ logic inverter

* beta multiplier nfets
xm1 n1 nb vss vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=2 nf=1 $ unit, same density and L as the gm pair
xnc1 nb ncb n1 vss sky130_fd_pr__nfet_01v8_lvt W=10.5 L=1 nf=2 $ cascode, fixes Vds of the unit
xm2a n2 nb rs vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=2 nf=1 $ K=4 unit
xm2b n2 nb rs vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=2 nf=1 $ K=4 unit
xm2c n2 nb rs vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=2 nf=1 $ K=4 unit
xm2d n2 nb rs vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=2 nf=1 $ K=4 unit
xnc2 pg ncb n2 vss sky130_fd_pr__nfet_01v8_lvt W=42 L=1 nf=8 $ cascode, holds K against vdd
xrb rs vss vss sky130_fd_pr__res_high_po W=1 L=30.2 $ sets gm of the unit

* beta multiplier pfets
xp1 pg pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 nf=4 $ mirror diode at 10 uA
xp2 a2 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 nf=4 $ mirror unit at 10 uA
xpc2 nb pcb a2 vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=4 $ cascode

* cascode bias
xp5 ncb pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=2 $ half unit, 5 uA
xncb ncb ncb vss vss sky130_fd_pr__nfet_01v8_lvt W=0.44 L=2 nf=1 $ dense diode sets cascode gate
xp6 a6 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=2 $ half unit, 5 uA
xpc6 nl pcb a6 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.5 nf=2 $ cascode
xnl nl nl vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 $ sparse diode for a low-Vdsat sink
xpcr pcr1 pcr1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=2 $ mirror replica, half size
xpcb pcb pcb pcr1 vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=0.5 nf=2 $ cascode replica, half size
xmcb pcb nl vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 $ equal copy, 5 uA

* constant-gm outputs
xp3 a3 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 nf=4 $ mirror unit
xpc3 ib_diff pcb a3 vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=4 $ cascode
xp4 a4 pg vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 nf=4 $ mirror unit
xpc4 ib_gm pcb a4 vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=4 $ cascode

* start-up
* Keep the kick level-sensitive on enb and nb so it also acts on an EN edge with vdd settled.
xsup su enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 $ weak pull-up
xsense su nb vss vss sky130_fd_pr__nfet_01v8_lvt W=3.5 L=2 nf=1 $ releases kick once nb rises
xsoff su enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ holds kick off when disabled
xkick1 pg su vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 $ weak kick on mirror gate
xkick2 pcb su vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=2 nf=1 $ weak kick on cascode gate

* power-down
xoffp pg en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 $ mirror gate to vdd
xoffc pcb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 $ cascode gate to vdd, stacks the off leakage
xoffn nb enb vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 nf=1 $ nfet gate to vss

* output shunts
* Ground each output pin when disabled, because the lvt mirror leaks about 150 nA at ff and 125 C even with its gate at vdd.
xsh1 ib_diff enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ takes lvt pfet leakage when off
xsh2 ib_gm enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ takes lvt pfet leakage when off
xsh3 ib_mux enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ takes lvt pfet leakage when off
xsh4 ib_out enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 $ takes lvt pfet leakage when off

* reference input
xr0 iref iref vss vss sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 $ low density, long L for the copies
xr1 r1 iref vss vss sky130_fd_pr__nfet_01v8_lvt W=80 L=4 nf=8 $ copy to pfet diode
xrs1 pr en r1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 $ enable switch
xr2 r2 iref vss vss sky130_fd_pr__nfet_01v8_lvt W=40 L=4 nf=4 $ half copy for cascode bias
xrs2 pcr en r2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 $ enable switch

* reference pfets
xq0 pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=8 $ mirror diode at 10 uA, wide for headroom
xqcr pcr2 pcr2 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 nf=4 $ mirror replica, half size
xqcb pcr pcr pcr2 vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=4 $ cascode replica, half size
xroff pr en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 $ mirror gate to vdd
xroffc pcr en vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.5 nf=1 $ cascode gate to vdd

* reference outputs
xq1 b1 pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=8 $ mirror unit
xqc1 ib_mux pcr b1 vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.5 nf=8 $ cascode
xq2 b2 pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=8 $ mirror unit
xqc2 ib_out pcr b2 vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.5 nf=8 $ cascode

* vref generator
* Build vref from half resistor drop and half nfet Vgs, which halves the res_high_po process spread at the pin.
xq3 vref pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 nf=8 $ no cascode, vref leaves too little room
xrv1 vref rv1 vss sky130_fd_pr__res_high_po W=1 L=56 $ resistor half of vref
xrv2 rv1 rv2 vss sky130_fd_pr__res_high_po W=1 L=56 $ series segment
xdv rv2 rv2 vss vss sky130_fd_pr__nfet_01v8_lvt W=5.4 L=2 nf=1 $ Vgs half of vref
xcv vref vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 $ filters resistor noise

.ends bias_cgm
