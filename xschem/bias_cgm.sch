v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {constant-gm bias} -400 -560 0 0 0.6 0.6 {}
C {iopin.sym} -400 -300 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -220 0 0 {name=p_en lab=en}
C {iopin.sym} -400 -180 0 0 {name=p_iref lab=iref}
C {iopin.sym} -400 -140 0 0 {name=p_ib_diff lab=ib_diff}
C {iopin.sym} -400 -100 0 0 {name=p_ib_gm lab=ib_gm}
C {iopin.sym} -400 -60 0 0 {name=p_ib_mux lab=ib_mux}
C {iopin.sym} -400 -20 0 0 {name=p_ib_out lab=ib_out}
C {iopin.sym} -400 20 0 0 {name=p_vref lab=vref}
T {enable inverter} 0 -440 0 0 0.4 0.4 {}
N 20 -300 120 -300 {lab=vdd}
C {lab_pin.sym} 20 -300 0 0 {name=l1 lab=vdd}
N 20 400 120 400 {lab=vss}
C {lab_pin.sym} 20 400 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=invp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {logic inverter} 130 -34 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 60 0 0 {name=invn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {logic inverter} 130 86 0 0 0.2 0.2 {}
N 120 -60 120 -90 {lab=vdd}
N 120 -90 120 -300 {lab=vdd}
N 120 60 120 90 {lab=vss}
N 120 90 120 400 {lab=vss}
N 120 -30 120 0 {lab=enb}
N 120 0 120 30 {lab=enb}
N 120 0 200 0 {lab=enb}
C {lab_pin.sym} 200 0 0 1 {name=l3 lab=enb}
N 80 -60 80 0 {lab=en}
N 80 0 80 60 {lab=en}
N 20 0 80 0 {lab=en}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=en}
T {power-down} 400 -440 0 0 0.4 0.4 {}
N 400 -300 480 -300 {lab=vdd}
N 480 -300 780 -300 {lab=vdd}
C {lab_pin.sym} 400 -300 0 0 {name=l5 lab=vdd}
N 400 400 480 400 {lab=vss}
C {lab_pin.sym} 400 400 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 460 -200 0 0 {name=offp W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mirror gate to vdd} 510 -174 0 0 0.2 0.2 {}
N 480 -200 480 -230 {lab=vdd}
N 480 -230 480 -300 {lab=vdd}
C {lab_pin.sym} 440 -200 0 0 {name=l7 lab=en}
N 480 -170 480 -130 {lab=pg}
C {lab_pin.sym} 480 -130 0 1 {name=l8 lab=pg}
C {sky130_fd_pr/pfet_01v8.sym} 760 -200 0 0 {name=offc W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {cascode gate to vdd,
stacks the off leakage} 810 -174 0 0 0.2 0.2 {}
N 780 -200 780 -230 {lab=vdd}
N 780 -230 780 -300 {lab=vdd}
C {lab_pin.sym} 740 -200 0 0 {name=l9 lab=en}
N 780 -170 780 -130 {lab=pcb}
C {lab_pin.sym} 780 -130 0 1 {name=l10 lab=pcb}
C {sky130_fd_pr/nfet_01v8.sym} 460 200 0 0 {name=offn W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {nfet gate to vss} 510 226 0 0 0.2 0.2 {}
N 480 200 480 230 {lab=vss}
N 480 230 480 400 {lab=vss}
C {lab_pin.sym} 440 200 0 0 {name=l11 lab=enb}
N 480 130 480 170 {lab=nb}
C {lab_pin.sym} 480 130 0 1 {name=l12 lab=nb}
T {start-up} 1040 -480 0 0 0.4 0.4 {}
T {Keep the kick level-sensitive on enb and nb so it also acts on an EN edge with vdd settled.} 1040 -420 0 0 0.25 0.25 {}
N 1040 -300 1120 -300 {lab=vdd}
C {lab_pin.sym} 1040 -300 0 0 {name=l13 lab=vdd}
N 1040 400 1120 400 {lab=vss}
N 1120 400 1380 400 {lab=vss}
N 1380 400 1640 400 {lab=vss}
N 1640 400 1900 400 {lab=vss}
C {lab_pin.sym} 1040 400 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=sup W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {weak pull-up} 1150 -174 0 0 0.2 0.2 {}
N 1120 -200 1120 -230 {lab=vdd}
N 1120 -230 1120 -300 {lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l15 lab=enb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=sense W=3.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {releases kick once nb rises} 1150 226 0 0 0.2 0.2 {}
N 1120 200 1120 230 {lab=vss}
N 1120 230 1120 400 {lab=vss}
C {lab_pin.sym} 1080 200 0 0 {name=l16 lab=nb}
C {sky130_fd_pr/nfet_01v8.sym} 1360 200 0 0 {name=soff W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {holds kick off when disabled} 1410 226 0 0 0.2 0.2 {}
N 1380 200 1380 230 {lab=vss}
N 1380 230 1380 400 {lab=vss}
C {lab_pin.sym} 1340 200 0 0 {name=l17 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 1620 200 0 0 {name=kick1 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak kick on mirror gate} 1670 226 0 0 0.2 0.2 {}
N 1640 200 1640 230 {lab=vss}
N 1640 230 1640 400 {lab=vss}
N 1640 170 1640 150 {lab=pg}
N 1640 150 1700 150 {lab=pg}
C {lab_pin.sym} 1700 150 0 1 {name=l18 lab=pg}
C {sky130_fd_pr/nfet_01v8.sym} 1880 200 0 0 {name=kick2 W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {weak kick on cascode gate} 1930 226 0 0 0.2 0.2 {}
N 1900 200 1900 230 {lab=vss}
N 1900 230 1900 400 {lab=vss}
N 1900 170 1900 150 {lab=pcb}
N 1900 150 1960 150 {lab=pcb}
C {lab_pin.sym} 1960 150 0 1 {name=l19 lab=pcb}
N 1120 -170 1120 120 {lab=su}
N 1120 120 1120 170 {lab=su}
N 1120 120 1380 120 {lab=su}
N 1380 120 1600 120 {lab=su}
N 1600 120 1860 120 {lab=su}
N 1380 120 1380 170 {lab=su}
N 1600 120 1600 200 {lab=su}
N 1860 120 1860 200 {lab=su}
C {lab_wire.sym} 1250 120 0 0 {name=l20 lab=su}
T {beta multiplier pfets} 2420 -440 0 0 0.4 0.4 {}
T {beta multiplier nfets} 2820 -10 0 0 0.4 0.4 {}
N 2420 -300 2480 -300 {lab=vdd}
N 2480 -300 2780 -300 {lab=vdd}
C {lab_pin.sym} 2420 -300 0 0 {name=l21 lab=vdd}
N 2420 400 2480 400 {lab=vss}
N 2480 400 3260 400 {lab=vss}
C {lab_pin.sym} 2420 400 0 0 {name=l22 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -200 0 1 {name=p2 W=24 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror unit at 10 uA} 2470 -174 0 1 0.2 0.2 {}
N 2480 -200 2480 -230 {lab=vdd}
N 2480 -230 2480 -300 {lab=vdd}
N 2480 -170 2480 -110 {lab=a2}
C {lab_wire.sym} 2480 -140 0 0 {name=l23 lab=a2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 -80 0 1 {name=pc2 W=24 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 2470 -54 0 1 0.2 0.2 {}
C {lab_pin.sym} 2480 -80 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 2520 -80 0 1 {name=l25 lab=pcb}
N 2480 -50 2480 -20 {lab=nb}
N 2480 -20 2480 50 {lab=nb}
N 2480 -20 2600 -20 {lab=nb}
N 2600 -20 2600 200 {lab=nb}
C {lab_wire.sym} 2560 -20 0 0 {name=l26 lab=nb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 80 0 1 {name=nc1 W=10.5 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, fixes Vds of the unit} 2470 106 0 1 0.2 0.2 {}
C {lab_pin.sym} 2480 80 0 0 {name=l27 lab=vss}
C {lab_pin.sym} 2520 80 0 1 {name=l28 lab=ncb}
N 2480 110 2480 170 {lab=n1}
C {lab_wire.sym} 2480 140 0 0 {name=l29 lab=n1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 200 0 1 {name=m1 W=3.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit, same density and L
as the gm pair} 2470 226 0 1 0.2 0.2 {}
N 2480 200 2480 230 {lab=vss}
N 2480 230 2480 400 {lab=vss}
N 2520 200 2600 200 {lab=nb}
N 2600 200 2740 200 {lab=nb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2760 -200 0 0 {name=p1 W=24 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror diode at 10 uA} 2790 -174 0 0 0.2 0.2 {}
N 2780 -200 2780 -230 {lab=vdd}
N 2780 -230 2780 -300 {lab=vdd}
N 2780 -170 2780 -140 {lab=pg}
N 2780 -140 2780 50 {lab=pg}
N 2780 -140 2700 -140 {lab=pg}
N 2700 -140 2700 -200 {lab=pg}
N 2520 -200 2700 -200 {lab=pg}
N 2700 -200 2740 -200 {lab=pg}
C {lab_wire.sym} 2620 -200 0 0 {name=l30 lab=pg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 80 0 0 {name=nc2 W=42 L=1 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, holds K against vdd} 2790 106 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 80 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2740 80 0 0 {name=l32 lab=ncb}
N 2780 110 2780 140 {lab=n2}
N 2780 140 2780 170 {lab=n2}
N 2780 140 2940 140 {lab=n2}
N 2940 140 3100 140 {lab=n2}
N 3100 140 3260 140 {lab=n2}
N 2940 140 2940 170 {lab=n2}
N 3100 140 3100 170 {lab=n2}
N 3260 140 3260 170 {lab=n2}
C {lab_wire.sym} 2860 140 0 0 {name=l33 lab=n2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2760 200 0 0 {name=m2a W=3.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {K=4 unit} 2790 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 200 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 200 0 0 {name=m2b W=3.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {K=4 unit} 2950 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 2940 200 0 1 {name=l35 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3080 200 0 0 {name=m2c W=3.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {K=4 unit} 3110 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 3100 200 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3240 200 0 0 {name=m2d W=3.5 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {K=4 unit} 3270 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 3260 200 0 1 {name=l37 lab=vss}
N 2740 200 2740 270 {lab=nb}
N 2740 270 2900 270 {lab=nb}
N 2900 270 3060 270 {lab=nb}
N 3060 270 3220 270 {lab=nb}
N 2900 200 2900 270 {lab=nb}
N 3060 200 3060 270 {lab=nb}
N 3220 200 3220 270 {lab=nb}
N 2780 230 2780 250 {lab=rs}
N 2940 230 2940 250 {lab=rs}
N 3100 230 3100 250 {lab=rs}
N 3260 230 3260 250 {lab=rs}
N 2780 250 2940 250 {lab=rs}
N 2940 250 3100 250 {lab=rs}
N 3100 250 3260 250 {lab=rs}
N 3260 250 3260 280 {lab=rs}
C {lab_wire.sym} 2840 250 0 0 {name=l38 lab=rs}
C {sky130_fd_pr/res_high_po.sym} 3260 310 0 0 {name=rb W=1 L=30.2 model=res_high_po spiceprefix=X mult=1}
T {sets gm of the unit} 3275 336 0 0 0.2 0.2 {}
C {lab_pin.sym} 3240 310 0 0 {name=l39 lab=vss}
N 3260 340 3260 400 {lab=vss}
T {cascode bias} 3440 -440 0 0 0.4 0.4 {}
N 3440 -300 3520 -300 {lab=vdd}
N 3520 -300 3940 -300 {lab=vdd}
N 3940 -300 4260 -300 {lab=vdd}
C {lab_pin.sym} 3440 -300 0 0 {name=l40 lab=vdd}
N 3440 400 3520 400 {lab=vss}
N 3520 400 3940 400 {lab=vss}
N 3940 400 4260 400 {lab=vss}
C {lab_pin.sym} 3440 400 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 -200 0 0 {name=p5 W=12 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {half unit, 5 uA} 3530 -174 0 0 0.2 0.2 {}
N 3520 -200 3520 -230 {lab=vdd}
N 3520 -230 3520 -300 {lab=vdd}
C {lab_pin.sym} 3480 -200 0 0 {name=l42 lab=pg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 200 0 0 {name=ncb W=0.44 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {dense diode sets cascode gate} 3530 226 0 0 0.2 0.2 {}
N 3520 200 3520 230 {lab=vss}
N 3520 230 3520 400 {lab=vss}
N 3520 -170 3520 120 {lab=ncb}
N 3520 120 3520 170 {lab=ncb}
N 3520 120 3460 120 {lab=ncb}
N 3460 120 3460 200 {lab=ncb}
N 3460 200 3480 200 {lab=ncb}
C {lab_wire.sym} 3520 0 0 0 {name=l43 lab=ncb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3960 -200 0 1 {name=p6 W=12 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {half unit, 5 uA} 3930 -174 0 1 0.2 0.2 {}
N 3940 -200 3940 -230 {lab=vdd}
N 3940 -230 3940 -300 {lab=vdd}
C {lab_pin.sym} 3980 -200 0 1 {name=l44 lab=pg}
N 3940 -170 3940 -110 {lab=a6}
C {lab_wire.sym} 3940 -140 0 0 {name=l45 lab=a6}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3960 -80 0 1 {name=pc6 W=12 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 3930 -54 0 1 0.2 0.2 {}
C {lab_pin.sym} 3940 -80 0 0 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3960 200 0 1 {name=nl W=16 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {sparse diode for a
low-Vdsat sink} 3930 226 0 1 0.2 0.2 {}
N 3940 200 3940 230 {lab=vss}
N 3940 230 3940 400 {lab=vss}
N 3940 -50 3940 120 {lab=nl}
N 3940 120 3940 170 {lab=nl}
N 3940 120 4020 120 {lab=nl}
N 4020 120 4020 200 {lab=nl}
N 3980 200 4020 200 {lab=nl}
N 4020 200 4220 200 {lab=nl}
C {lab_wire.sym} 3940 40 0 0 {name=l47 lab=nl}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4240 -200 0 0 {name=pcr W=12 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror replica, half size} 4290 -174 0 0 0.2 0.2 {}
N 4260 -200 4260 -230 {lab=vdd}
N 4260 -230 4260 -300 {lab=vdd}
N 4260 -170 4260 -140 {lab=pcr1}
N 4260 -140 4260 -110 {lab=pcr1}
N 4260 -140 4180 -140 {lab=pcr1}
N 4180 -140 4180 -200 {lab=pcr1}
N 4180 -200 4220 -200 {lab=pcr1}
C {lab_wire.sym} 4230 -140 0 0 {name=l48 lab=pcr1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4240 -80 0 0 {name=pcb W=12 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode replica, half size} 4290 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 4260 -80 0 1 {name=l49 lab=vdd}
N 4260 -50 4260 -20 {lab=pcb}
N 4260 -20 4260 170 {lab=pcb}
N 4260 -20 4160 -20 {lab=pcb}
N 4160 -20 4160 -80 {lab=pcb}
N 3980 -80 4160 -80 {lab=pcb}
N 4160 -80 4220 -80 {lab=pcb}
C {lab_wire.sym} 4060 -80 0 0 {name=l50 lab=pcb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4240 200 0 0 {name=mcb W=16 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {equal copy, 5 uA} 4290 226 0 0 0.2 0.2 {}
N 4260 200 4260 230 {lab=vss}
N 4260 230 4260 400 {lab=vss}
T {constant-gm outputs} 4640 -440 0 0 0.4 0.4 {}
N 4640 -300 4720 -300 {lab=vdd}
N 4720 -300 5040 -300 {lab=vdd}
C {lab_pin.sym} 4640 -300 0 0 {name=l51 lab=vdd}
N 4640 400 4720 400 {lab=vss}
N 4720 400 5040 400 {lab=vss}
C {lab_pin.sym} 4640 400 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 -200 0 0 {name=p3 W=24 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror unit} 4750 -174 0 0 0.2 0.2 {}
N 4720 -200 4720 -230 {lab=vdd}
N 4720 -230 4720 -300 {lab=vdd}
C {lab_pin.sym} 4680 -200 0 0 {name=l53 lab=pgf}
N 4720 -170 4720 -110 {lab=a3}
C {lab_wire.sym} 4720 -140 0 0 {name=l54 lab=a3}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4700 -80 0 0 {name=pc3 W=24 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 4750 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 4680 -80 0 0 {name=l55 lab=pcbf}
C {lab_pin.sym} 4720 -80 0 1 {name=l56 lab=vdd}
N 4720 -50 4720 60 {lab=ib_diff}
N 4720 60 4720 170 {lab=ib_diff}
N 4720 60 4820 60 {lab=ib_diff}
C {lab_pin.sym} 4820 60 0 1 {name=l57 lab=ib_diff}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5020 -200 0 0 {name=p4 W=24 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror unit} 5070 -174 0 0 0.2 0.2 {}
N 5040 -200 5040 -230 {lab=vdd}
N 5040 -230 5040 -300 {lab=vdd}
C {lab_pin.sym} 5000 -200 0 0 {name=l58 lab=pgf}
N 5040 -170 5040 -110 {lab=a4}
C {lab_wire.sym} 5040 -140 0 0 {name=l59 lab=a4}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5020 -80 0 0 {name=pc4 W=24 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 5070 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 5000 -80 0 0 {name=l60 lab=pcbf}
C {lab_pin.sym} 5040 -80 0 1 {name=l61 lab=vdd}
N 5040 -50 5040 60 {lab=ib_gm}
N 5040 60 5040 170 {lab=ib_gm}
N 5040 60 5140 60 {lab=ib_gm}
C {lab_pin.sym} 5140 60 0 1 {name=l62 lab=ib_gm}
T {output shunts} 4760 100 0 0 0.4 0.4 {}
T {Ground each output pin when disabled, because the lvt mirror
leaks about 150 nA at ff and 125 C even with its gate at vdd.} 4640 440 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4700 200 0 0 {name=sh1 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {takes lvt pfet leakage
when off} 4750 226 0 0 0.2 0.2 {}
N 4720 200 4720 230 {lab=vss}
N 4720 230 4720 400 {lab=vss}
C {lab_pin.sym} 4680 200 0 0 {name=l63 lab=enb}
C {sky130_fd_pr/nfet_01v8.sym} 5020 200 0 0 {name=sh2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {takes lvt pfet leakage
when off} 5070 226 0 0 0.2 0.2 {}
N 5040 200 5040 230 {lab=vss}
N 5040 230 5040 400 {lab=vss}
C {lab_pin.sym} 5000 200 0 0 {name=l64 lab=enb}
T {reference pfets} 100 560 0 0 0.4 0.4 {}
T {reference input} 40 1000 0 0 0.4 0.4 {}
N 200 700 380 700 {lab=vdd}
N 380 700 620 700 {lab=vdd}
N 620 700 940 700 {lab=vdd}
N 940 700 1260 700 {lab=vdd}
N 1260 700 1580 700 {lab=vdd}
N 1580 700 1900 700 {lab=vdd}
N 1900 700 2220 700 {lab=vdd}
C {lab_pin.sym} 200 700 0 0 {name=l65 lab=vdd}
N 200 1400 280 1400 {lab=vss}
N 280 1400 620 1400 {lab=vss}
N 620 1400 940 1400 {lab=vss}
N 940 1400 1580 1400 {lab=vss}
N 1580 1400 1900 1400 {lab=vss}
N 1900 1400 2220 1400 {lab=vss}
N 2220 1400 2460 1400 {lab=vss}
C {lab_pin.sym} 200 1400 0 0 {name=l66 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 1200 0 1 {name=r0 W=80 L=4 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {low density, long L
for the copies} 270 1226 0 1 0.2 0.2 {}
N 280 1200 280 1230 {lab=vss}
N 280 1230 280 1400 {lab=vss}
N 280 1170 280 1140 {lab=iref}
N 280 1140 200 1140 {lab=iref}
C {lab_pin.sym} 200 1140 0 0 {name=l67 lab=iref}
N 280 1140 360 1140 {lab=iref}
N 360 1140 360 1200 {lab=iref}
N 320 1200 360 1200 {lab=iref}
N 360 1200 360 1290 {lab=iref}
N 360 1290 460 1290 {lab=iref}
C {sky130_fd_pr/res_high_po.sym} 460 1320 0 0 {name=rif W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
T {with the copy gates,
corner near 200 kHz} 475 1300 0 0 0.2 0.2 {}
C {lab_pin.sym} 440 1320 0 0 {name=l130 lab=vss}
N 460 1350 560 1350 {lab=irf}
N 560 1350 880 1350 {lab=irf}
N 560 1350 560 1200 {lab=irf}
N 560 1200 580 1200 {lab=irf}
N 880 1350 880 1200 {lab=irf}
N 880 1200 900 1200 {lab=irf}
C {lab_wire.sym} 720 1350 0 0 {name=l131 lab=irf}
C {sky130_fd_pr/pfet_01v8.sym} 400 920 0 1 {name=roff W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {mirror gate to vdd} 370 946 0 1 0.2 0.2 {}
N 380 920 380 890 {lab=vdd}
N 380 890 380 700 {lab=vdd}
C {lab_pin.sym} 420 920 0 1 {name=l68 lab=en}
N 380 950 620 950 {lab=pr}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=q0 W=48 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror diode at 10 uA,
wide for headroom} 650 826 0 0 0.2 0.2 {}
N 620 800 620 770 {lab=vdd}
N 620 770 620 700 {lab=vdd}
N 620 830 620 860 {lab=pr}
N 620 860 620 950 {lab=pr}
N 620 950 620 1050 {lab=pr}
N 620 860 560 860 {lab=pr}
N 560 860 560 800 {lab=pr}
N 560 800 580 800 {lab=pr}
C {lab_pin.sym} 1540 800 0 0 {name=l132 lab=prf}
C {lab_pin.sym} 1860 800 0 0 {name=l133 lab=prf}
C {lab_wire.sym} 620 1000 0 0 {name=l69 lab=pr}
C {sky130_fd_pr/nfet_01v8.sym} 600 1080 0 0 {name=rs1 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable switch} 650 1106 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 1080 0 0 {name=l70 lab=en}
C {lab_pin.sym} 620 1080 0 1 {name=l71 lab=vss}
N 620 1110 620 1170 {lab=r1}
C {lab_wire.sym} 620 1140 0 0 {name=l72 lab=r1}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1200 0 0 {name=r1 W=80 L=4 nf=8 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {copy to pfet diode} 650 1226 0 0 0.2 0.2 {}
N 620 1200 620 1230 {lab=vss}
N 620 1230 620 1400 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 800 0 0 {name=qcr W=24 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror replica, half size} 970 826 0 0 0.2 0.2 {}
N 940 800 940 770 {lab=vdd}
N 940 770 940 700 {lab=vdd}
N 940 830 940 860 {lab=pcr2}
N 940 860 940 890 {lab=pcr2}
N 940 860 880 860 {lab=pcr2}
N 880 860 880 800 {lab=pcr2}
N 880 800 900 800 {lab=pcr2}
C {lab_wire.sym} 910 860 0 0 {name=l73 lab=pcr2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 920 920 0 0 {name=qcb W=12 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode replica, half size} 970 946 0 0 0.2 0.2 {}
C {lab_pin.sym} 940 920 0 1 {name=l74 lab=vdd}
N 940 950 940 990 {lab=pcr}
N 940 990 940 1050 {lab=pcr}
N 940 990 880 990 {lab=pcr}
N 880 990 880 920 {lab=pcr}
N 880 920 900 920 {lab=pcr}
N 940 990 1260 990 {lab=pcr}
C {lab_pin.sym} 1260 990 0 1 {name=l136 lab=pcr}
C {lab_pin.sym} 1540 920 0 0 {name=l134 lab=pcrf}
C {lab_pin.sym} 1860 920 0 0 {name=l135 lab=pcrf}
C {lab_wire.sym} 1100 990 0 0 {name=l75 lab=pcr}
C {sky130_fd_pr/nfet_01v8.sym} 920 1080 0 0 {name=rs2 W=2 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {enable switch} 970 1106 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 1080 0 0 {name=l76 lab=en}
C {lab_pin.sym} 940 1080 0 1 {name=l77 lab=vss}
N 940 1110 940 1170 {lab=r2}
C {lab_wire.sym} 940 1140 0 0 {name=l78 lab=r2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1200 0 0 {name=r2 W=40 L=4 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {half copy for cascode bias} 970 1226 0 0 0.2 0.2 {}
N 940 1200 940 1230 {lab=vss}
N 940 1230 940 1400 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1240 800 0 0 {name=roffc W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {cascode gate to vdd} 1290 826 0 0 0.2 0.2 {}
N 1260 800 1260 770 {lab=vdd}
N 1260 770 1260 700 {lab=vdd}
C {lab_pin.sym} 1220 800 0 0 {name=l79 lab=en}
N 1260 830 1260 990 {lab=pcr}
T {reference outputs} 1500 560 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 800 0 0 {name=q1 W=72 L=1 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {1.5 units: 15 uA for in_mux} 1610 826 0 0 0.2 0.2 {}
N 1580 800 1580 770 {lab=vdd}
N 1580 770 1580 700 {lab=vdd}
N 1580 830 1580 890 {lab=b1}
C {lab_wire.sym} 1580 860 0 0 {name=l80 lab=b1}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 920 0 0 {name=qc1 W=36 L=0.5 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode at the replica's density,
narrow for less well on the pin} 1610 946 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 920 0 1 {name=l81 lab=vdd}
N 1580 950 1580 1060 {lab=ib_mux}
N 1580 1060 1580 1170 {lab=ib_mux}
N 1580 1060 1680 1060 {lab=ib_mux}
C {lab_pin.sym} 1680 1060 0 1 {name=l82 lab=ib_mux}
C {sky130_fd_pr/nfet_01v8.sym} 1560 1200 0 0 {name=sh3 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {takes lvt pfet leakage
when off} 1610 1226 0 0 0.2 0.2 {}
N 1580 1200 1580 1230 {lab=vss}
N 1580 1230 1580 1400 {lab=vss}
C {lab_pin.sym} 1540 1200 0 0 {name=l83 lab=enb}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 800 0 0 {name=q2 W=48 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {mirror unit} 1930 826 0 0 0.2 0.2 {}
N 1900 800 1900 770 {lab=vdd}
N 1900 770 1900 700 {lab=vdd}
N 1900 830 1900 890 {lab=b2}
C {lab_wire.sym} 1900 860 0 0 {name=l84 lab=b2}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1880 920 0 0 {name=qc2 W=24 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, as qc1} 1930 946 0 0 0.2 0.2 {}
C {lab_pin.sym} 1900 920 0 1 {name=l85 lab=vdd}
N 1900 950 1900 1060 {lab=ib_out}
N 1900 1060 1900 1170 {lab=ib_out}
N 1900 1060 2000 1060 {lab=ib_out}
C {lab_pin.sym} 2000 1060 0 1 {name=l86 lab=ib_out}
T {output shunts} 1620 1110 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1880 1200 0 0 {name=sh4 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {takes lvt pfet leakage
when off} 1930 1226 0 0 0.2 0.2 {}
N 1900 1200 1900 1230 {lab=vss}
N 1900 1230 1900 1400 {lab=vss}
C {lab_pin.sym} 1860 1200 0 0 {name=l87 lab=enb}
T {vref generator} 2140 560 0 0 0.4 0.4 {}
T {Feed vref from a constant-gm unit, never from iref, and filter it
well below f0, because vref reaches node X through gm.} 2140 610 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 800 0 0 {name=q3 W=24 L=1 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {constant-gm unit, no cascode,
vref leaves too little room} 2250 826 0 0 0.2 0.2 {}
N 2220 800 2220 770 {lab=vdd}
N 2220 770 2220 700 {lab=vdd}
C {lab_pin.sym} 2180 800 0 0 {name=l127 lab=pgf}
N 2220 830 2220 880 {lab=vraw}
N 2220 880 2220 910 {lab=vraw}
N 2220 880 2380 880 {lab=vraw}
N 2380 880 2380 910 {lab=vraw}
C {lab_wire.sym} 2300 880 0 0 {name=l128 lab=vraw}
C {sky130_fd_pr/res_high_po.sym} 2220 940 0 0 {name=rv1 W=1 L=56 model=res_high_po spiceprefix=X mult=1}
T {I*R part of vref} 2235 966 0 0 0.2 0.2 {}
C {lab_pin.sym} 2200 940 0 0 {name=l89 lab=vss}
N 2220 970 2220 1120 {lab=rv1}
C {lab_wire.sym} 2220 990 0 0 {name=l90 lab=rv1}
N 2220 1120 2220 1170 {lab=rv1}
N 2220 1120 2160 1120 {lab=rv1}
N 2160 1120 2160 1200 {lab=rv1}
N 2160 1200 2180 1200 {lab=rv1}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1200 0 0 {name=dv W=5.4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {Vgs part of vref, standard Vt:
its fall with heat offsets the I*R rise} 2250 1226 0 0 0.2 0.2 {}
N 2220 1200 2220 1230 {lab=vss}
N 2220 1230 2220 1400 {lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2380 940 0 0 {name=rf W=0.35 L=360 model=res_high_po spiceprefix=X mult=1}
T {about 360 kOhm,
corner under
200 kHz at fast} 2395 900 0 0 0.2 0.2 {}
C {lab_pin.sym} 2360 940 0 0 {name=l129 lab=vss}
N 2380 970 2380 1000 {lab=vref}
N 2380 1000 2460 1000 {lab=vref}
N 2460 1000 2460 1030 {lab=vref}
N 2460 1000 2560 1000 {lab=vref}
C {lab_pin.sym} 2560 1000 0 1 {name=l88 lab=vref}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2460 1060 0 0 {name=cv W=40 L=40 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {filter cap} 2475 1106 0 0 0.2 0.2 {}
N 2460 1090 2460 1400 {lab=vss}
T {estimated wire loads} 2800 640 0 0 0.4 0.4 {}
N 2760 940 2800 940 {lab=vss}
N 2800 940 3000 940 {lab=vss}
N 3000 940 3200 940 {lab=vss}
N 3200 940 3400 940 {lab=vss}
N 3400 940 3600 940 {lab=vss}
N 3600 940 3800 940 {lab=vss}
N 3800 940 4000 940 {lab=vss}
N 4000 940 4200 940 {lab=vss}
N 4200 940 4400 940 {lab=vss}
N 4400 940 4600 940 {lab=vss}
N 4600 940 4800 940 {lab=vss}
C {lab_pin.sym} 2760 940 0 0 {name=l93 lab=vss}
C {capa.sym} 2800 880 0 0 {name=Cwire_a2 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 2800 850 0 0 {name=l94 lab=a2}
N 2800 910 2800 940 {lab=vss}
C {capa.sym} 3000 880 0 0 {name=Cwire_a3 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3000 850 0 0 {name=l95 lab=a3}
N 3000 910 3000 940 {lab=vss}
C {capa.sym} 3200 880 0 0 {name=Cwire_a4 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3200 850 0 0 {name=l96 lab=a4}
N 3200 910 3200 940 {lab=vss}
C {capa.sym} 3400 880 0 0 {name=Cwire_a6 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 850 0 0 {name=l97 lab=a6}
N 3400 910 3400 940 {lab=vss}
C {capa.sym} 3600 880 0 0 {name=Cwire_b1 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3600 850 0 0 {name=l98 lab=b1}
N 3600 910 3600 940 {lab=vss}
C {capa.sym} 3800 880 0 0 {name=Cwire_b2 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3800 850 0 0 {name=l99 lab=b2}
N 3800 910 3800 940 {lab=vss}
C {capa.sym} 4000 880 0 0 {name=Cwire_en value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 4000 850 0 0 {name=l100 lab=en}
N 4000 910 4000 940 {lab=vss}
C {capa.sym} 4200 880 0 0 {name=Cwire_enb value=5.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 4200 850 0 0 {name=l101 lab=enb}
N 4200 910 4200 940 {lab=vss}
C {capa.sym} 4400 880 0 0 {name=Cwire_ib_diff value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 4400 850 0 0 {name=l102 lab=ib_diff}
N 4400 910 4400 940 {lab=vss}
C {capa.sym} 4600 880 0 0 {name=Cwire_ib_gm value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 4600 850 0 0 {name=l103 lab=ib_gm}
N 4600 910 4600 940 {lab=vss}
C {capa.sym} 4800 880 0 0 {name=Cwire_ib_mux value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 4800 850 0 0 {name=l104 lab=ib_mux}
N 4800 910 4800 940 {lab=vss}
N 2760 1140 2800 1140 {lab=vss}
N 2800 1140 3000 1140 {lab=vss}
N 3000 1140 3200 1140 {lab=vss}
N 3200 1140 3400 1140 {lab=vss}
N 3400 1140 3600 1140 {lab=vss}
N 3600 1140 3800 1140 {lab=vss}
N 3800 1140 4000 1140 {lab=vss}
N 4000 1140 4200 1140 {lab=vss}
N 4200 1140 4400 1140 {lab=vss}
N 4400 1140 4600 1140 {lab=vss}
N 4600 1140 4800 1140 {lab=vss}
C {lab_pin.sym} 2760 1140 0 0 {name=l105 lab=vss}
C {capa.sym} 2800 1080 0 0 {name=Cwire_ib_out value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 2800 1050 0 0 {name=l106 lab=ib_out}
N 2800 1110 2800 1140 {lab=vss}
C {capa.sym} 3000 1080 0 0 {name=Cwire_iref value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 3000 1050 0 0 {name=l107 lab=iref}
N 3000 1110 3000 1140 {lab=vss}
C {capa.sym} 3200 1080 0 0 {name=Cwire_n1 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3200 1050 0 0 {name=l108 lab=n1}
N 3200 1110 3200 1140 {lab=vss}
C {capa.sym} 3400 1080 0 0 {name=Cwire_n2 value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 1050 0 0 {name=l109 lab=n2}
N 3400 1110 3400 1140 {lab=vss}
C {capa.sym} 3600 1080 0 0 {name=Cwire_nb value=5.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 3600 1050 0 0 {name=l110 lab=nb}
N 3600 1110 3600 1140 {lab=vss}
C {capa.sym} 3800 1080 0 0 {name=Cwire_ncb value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 3800 1050 0 0 {name=l111 lab=ncb}
N 3800 1110 3800 1140 {lab=vss}
C {capa.sym} 4000 1080 0 0 {name=Cwire_nl value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 4000 1050 0 0 {name=l112 lab=nl}
N 4000 1110 4000 1140 {lab=vss}
C {capa.sym} 4200 1080 0 0 {name=Cwire_pcb value=5.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 4200 1050 0 0 {name=l113 lab=pcb}
N 4200 1110 4200 1140 {lab=vss}
C {capa.sym} 4400 1080 0 0 {name=Cwire_pcr value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 4400 1050 0 0 {name=l114 lab=pcr}
N 4400 1110 4400 1140 {lab=vss}
C {capa.sym} 4600 1080 0 0 {name=Cwire_pcr1 value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 4600 1050 0 0 {name=l115 lab=pcr1}
N 4600 1110 4600 1140 {lab=vss}
C {capa.sym} 4800 1080 0 0 {name=Cwire_pcr2 value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 4800 1050 0 0 {name=l116 lab=pcr2}
N 4800 1110 4800 1140 {lab=vss}
N 2760 1340 2800 1340 {lab=vss}
N 2800 1340 3000 1340 {lab=vss}
N 3000 1340 3200 1340 {lab=vss}
N 3200 1340 3400 1340 {lab=vss}
N 3400 1340 3600 1340 {lab=vss}
N 3600 1340 3800 1340 {lab=vss}
N 3800 1340 4000 1340 {lab=vss}
N 4000 1340 4200 1340 {lab=vss}
N 4200 1340 4400 1340 {lab=vss}
C {lab_pin.sym} 2760 1340 0 0 {name=l117 lab=vss}
C {capa.sym} 2800 1280 0 0 {name=Cwire_pg value=6f m=1 lvs_ignore=open}
C {lab_pin.sym} 2800 1250 0 0 {name=l118 lab=pg}
N 2800 1310 2800 1340 {lab=vss}
C {capa.sym} 3000 1280 0 0 {name=Cwire_pr value=4.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 3000 1250 0 0 {name=l119 lab=pr}
N 3000 1310 3000 1340 {lab=vss}
C {capa.sym} 3200 1280 0 0 {name=Cwire_r1 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3200 1250 0 0 {name=l120 lab=r1}
N 3200 1310 3200 1340 {lab=vss}
C {capa.sym} 3400 1280 0 0 {name=Cwire_r2 value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 1250 0 0 {name=l121 lab=r2}
N 3400 1310 3400 1340 {lab=vss}
C {capa.sym} 3600 1280 0 0 {name=Cwire_rs value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 3600 1250 0 0 {name=l122 lab=rs}
N 3600 1310 3600 1340 {lab=vss}
C {capa.sym} 3800 1280 0 0 {name=Cwire_rv1 value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 3800 1250 0 0 {name=l123 lab=rv1}
N 3800 1310 3800 1340 {lab=vss}
C {capa.sym} 4200 1280 0 0 {name=Cwire_su value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 4200 1250 0 0 {name=l125 lab=su}
N 4200 1310 4200 1340 {lab=vss}
C {capa.sym} 4400 1280 0 0 {name=Cwire_vref value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 4400 1250 0 0 {name=l126 lab=vref}
N 4400 1310 4400 1340 {lab=vss}
T {gate line filters} 5460 -440 0 0 0.4 0.4 {}
T {Low-pass each output gate line to vdd, because a gate that lags
vdd turns supply ripple into bias current ripple.} 5460 -400 0 0 0.25 0.25 {}
N 5400 -300 5580 -300 {lab=vdd}
N 5580 -300 5880 -300 {lab=vdd}
N 5880 -300 6180 -300 {lab=vdd}
N 6180 -300 6480 -300 {lab=vdd}
C {lab_pin.sym} 5400 -300 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 5500 -140 0 0 {name=l138 lab=pg}
N 5500 -140 5500 -110 {lab=pg}
C {sky130_fd_pr/res_high_po.sym} 5500 -80 0 0 {name=rpgf W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
T {about 180 kOhm} 5515 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 5480 -80 0 0 {name=l139 lab=vss}
N 5500 -50 5500 60 {lab=pgf}
N 5500 60 5540 60 {lab=pgf}
C {lab_wire.sym} 5500 0 0 0 {name=l140 lab=pgf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5560 60 0 0 {name=cpgf W=96 L=8 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {5 pF to vdd: this line feeds
ib_diff, ib_gm and vref, and
its ripple sets the bias share} 5530 120 0 0 0.2 0.2 {}
N 5580 30 5580 -300 {lab=vdd}
C {lab_pin.sym} 5580 60 0 1 {name=l141 lab=vdd}
C {lab_pin.sym} 5580 90 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 5800 -140 0 0 {name=l143 lab=pcb}
N 5800 -140 5800 -110 {lab=pcb}
C {sky130_fd_pr/res_high_po.sym} 5800 -80 0 0 {name=rpcbf W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
T {about 180 kOhm} 5815 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 5780 -80 0 0 {name=l144 lab=vss}
N 5800 -50 5800 60 {lab=pcbf}
N 5800 60 5840 60 {lab=pcbf}
C {lab_wire.sym} 5800 0 0 0 {name=l145 lab=pcbf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5860 60 0 0 {name=cpcbf W=20 L=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {0.5 pF to vdd; 5 pF here
gains under 0.5 uA/V} 5830 120 0 0 0.2 0.2 {}
N 5880 30 5880 -300 {lab=vdd}
C {lab_pin.sym} 5880 60 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 5880 90 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 6100 -140 0 0 {name=l148 lab=pr}
N 6100 -140 6100 -110 {lab=pr}
C {sky130_fd_pr/res_high_po.sym} 6100 -80 0 0 {name=rprf W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
T {about 180 kOhm} 6115 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 6080 -80 0 0 {name=l149 lab=vss}
N 6100 -50 6100 60 {lab=prf}
N 6100 60 6140 60 {lab=prf}
C {lab_wire.sym} 6100 0 0 0 {name=l150 lab=prf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6160 60 0 0 {name=cprf W=48 L=8 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {2.5 pF to vdd: keeps IREF
ripple out of the 15 uA mux
feed, at half the area of 5 pF} 6130 120 0 0 0.2 0.2 {}
N 6180 30 6180 -300 {lab=vdd}
C {lab_pin.sym} 6180 60 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 6180 90 0 1 {name=l152 lab=vdd}
C {lab_pin.sym} 6400 -140 0 0 {name=l153 lab=pcr}
N 6400 -140 6400 -110 {lab=pcr}
C {sky130_fd_pr/res_high_po.sym} 6400 -80 0 0 {name=rpcrf W=0.35 L=180 model=res_high_po spiceprefix=X mult=1}
T {about 180 kOhm} 6415 -100 0 0 0.2 0.2 {}
C {lab_pin.sym} 6380 -80 0 0 {name=l154 lab=vss}
N 6400 -50 6400 60 {lab=pcrf}
N 6400 60 6440 60 {lab=pcrf}
C {lab_wire.sym} 6400 0 0 0 {name=l155 lab=pcrf}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6460 60 0 0 {name=cpcrf W=20 L=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {0.5 pF to vdd; 5 pF here
gains under 0.5 uA/V} 6430 120 0 0 0.2 0.2 {}
N 6480 30 6480 -300 {lab=vdd}
C {lab_pin.sym} 6480 60 0 1 {name=l156 lab=vdd}
C {lab_pin.sym} 6480 90 0 1 {name=l157 lab=vdd}
N 4400 1340 4600 1340 {lab=vss}
N 4600 1340 4800 1340 {lab=vss}
C {capa.sym} 4600 1280 0 0 {name=Cwire_vraw value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 4600 1250 0 0 {name=l158 lab=vraw}
N 4600 1310 4600 1340 {lab=vss}
C {capa.sym} 4800 1280 0 0 {name=Cwire_irf value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 4800 1250 0 0 {name=l159 lab=irf}
N 4800 1310 4800 1340 {lab=vss}
N 2760 1540 2800 1540 {lab=vss}
N 2800 1540 3000 1540 {lab=vss}
N 3000 1540 3200 1540 {lab=vss}
N 3200 1540 3400 1540 {lab=vss}
C {lab_pin.sym} 2760 1540 0 0 {name=l160 lab=vss}
C {capa.sym} 2800 1480 0 0 {name=Cwire_pgf value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 2800 1450 0 0 {name=l161 lab=pgf}
N 2800 1510 2800 1540 {lab=vss}
C {capa.sym} 3000 1480 0 0 {name=Cwire_pcbf value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 3000 1450 0 0 {name=l162 lab=pcbf}
N 3000 1510 3000 1540 {lab=vss}
C {capa.sym} 3200 1480 0 0 {name=Cwire_prf value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 3200 1450 0 0 {name=l163 lab=prf}
N 3200 1510 3200 1540 {lab=vss}
C {capa.sym} 3400 1480 0 0 {name=Cwire_pcrf value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 1450 0 0 {name=l164 lab=pcrf}
N 3400 1510 3400 1540 {lab=vss}
