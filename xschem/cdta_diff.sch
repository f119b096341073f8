v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdta_diff current-differencing stage} 0 -1200 0 0 0.6 0.6 {}
C {iopin.sym} 0 -900 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} 0 0 0 1 {name=p_vss lab=vss}
C {iopin.sym} 0 -480 0 1 {name=p_en lab=en}
C {iopin.sym} 3360 -170 0 1 {name=p_p lab=p}
C {iopin.sym} 6100 -170 0 1 {name=p_n lab=n}
C {iopin.sym} 7760 -480 0 0 {name=p_z lab=z}
C {iopin.sym} 8260 -480 0 0 {name=p_zc lab=zc}
C {iopin.sym} 460 -300 0 1 {name=p_ibias lab=ibias}
N 0 -900 200 -900 {lab=vdd}
N 200 -900 1000 -900 {lab=vdd}
N 1000 -900 1200 -900 {lab=vdd}
N 1200 -900 1700 -900 {lab=vdd}
N 1700 -900 2000 -900 {lab=vdd}
N 2000 -900 2400 -900 {lab=vdd}
N 2400 -900 3200 -900 {lab=vdd}
N 3200 -900 3600 -900 {lab=vdd}
N 3600 -900 4040 -900 {lab=vdd}
N 4040 -900 5000 -900 {lab=vdd}
N 5000 -900 5940 -900 {lab=vdd}
N 5940 -900 6340 -900 {lab=vdd}
N 6340 -900 6780 -900 {lab=vdd}
N 6780 -900 7500 -900 {lab=vdd}
N 7500 -900 8000 -900 {lab=vdd}
N 0 0 200 0 {lab=vss}
N 200 0 560 0 {lab=vss}
N 560 0 760 0 {lab=vss}
N 760 0 1200 0 {lab=vss}
N 1200 0 1480 0 {lab=vss}
N 1480 0 1700 0 {lab=vss}
N 1700 0 2000 0 {lab=vss}
N 2000 0 2760 0 {lab=vss}
N 2760 0 2960 0 {lab=vss}
N 2960 0 3200 0 {lab=vss}
N 3200 0 3520 0 {lab=vss}
N 3520 0 3780 0 {lab=vss}
N 3780 0 4040 0 {lab=vss}
N 4040 0 4600 0 {lab=vss}
N 4600 0 5000 0 {lab=vss}
N 5000 0 5500 0 {lab=vss}
N 5500 0 5700 0 {lab=vss}
N 5700 0 5940 0 {lab=vss}
N 5940 0 6260 0 {lab=vss}
N 6260 0 6520 0 {lab=vss}
N 6520 0 6780 0 {lab=vss}
N 6780 0 7500 0 {lab=vss}
N 7500 0 8000 0 {lab=vss}
T {enable inverter} 40 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 -620 0 0 {name=Menp W=1 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {static logic} 310 -628 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -620 0 1 {name=l1 lab=vdd}
N 200 -650 200 -900 {lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 180 -340 0 0 {name=Menn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {static logic} 310 -348 0 0 0.2 0.2 {}
C {lab_pin.sym} 200 -340 0 1 {name=l2 lab=vss}
N 200 -310 200 0 {lab=vss}
N 0 -480 160 -480 {lab=en}
N 160 -620 160 -480 {lab=en}
N 160 -480 160 -340 {lab=en}
N 200 -590 200 -480 {lab=enb}
N 200 -480 200 -370 {lab=enb}
N 200 -480 320 -480 {lab=enb}
C {lab_pin.sym} 320 -480 0 1 {name=l3 lab=enb}
T {bias input} 440 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 540 -200 0 0 {name=Moffb W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum switch} 570 -150 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -200 0 1 {name=l4 lab=vss}
C {lab_pin.sym} 520 -200 0 0 {name=l5 lab=enb}
N 560 -170 560 0 {lab=vss}
N 560 -300 560 -230 {lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 740 -200 0 0 {name=Mbias W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit diode at 10 uA,
L=2 for ro} 870 -214 0 0 0.2 0.2 {}
C {lab_pin.sym} 760 -200 0 1 {name=l6 lab=vss}
N 760 -170 760 0 {lab=vss}
N 460 -300 560 -300 {lab=ibias}
N 560 -300 680 -300 {lab=ibias}
N 680 -300 760 -300 {lab=ibias}
N 760 -300 760 -230 {lab=ibias}
N 680 -300 680 -200 {lab=ibias}
N 680 -200 720 -200 {lab=ibias}
N 680 -200 680 -120 {lab=ibias}
N 680 -120 1160 -120 {lab=ibias}
N 1160 -120 1960 -120 {lab=ibias}
T {booster bias} 960 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 980 -620 0 0 {name=Moffpb W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum switch} 1010 -570 0 0 0.2 0.2 {}
C {lab_pin.sym} 1000 -620 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 960 -620 0 0 {name=l8 lab=en}
N 1000 -650 1000 -900 {lab=vdd}
N 1000 -590 1000 -540 {lab=pb}
N 1000 -540 1200 -540 {lab=pb}
C {sky130_fd_pr/pfet_01v8.sym} 1180 -760 0 0 {name=Mbdi W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {matches booster
loads} 1310 -774 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -760 0 1 {name=l9 lab=vdd}
N 1200 -790 1200 -900 {lab=vdd}
N 1200 -730 1200 -680 {lab=pb}
N 1200 -680 1140 -680 {lab=pb}
N 1140 -680 1140 -760 {lab=pb}
N 1140 -760 1160 -760 {lab=pb}
N 1200 -680 1200 -620 {lab=pb}
N 1200 -620 1200 -540 {lab=pb}
N 1200 -540 1200 -400 {lab=pb}
C {lab_pin.sym} 1200 -400 0 1 {name=l10 lab=pb}
N 1200 -400 1200 -230 {lab=pb}
N 1200 -620 1620 -620 {lab=pb}
N 1620 -620 1620 -760 {lab=pb}
N 1620 -760 1660 -760 {lab=pb}
C {sky130_fd_pr/nfet_01v8.sym} 1180 -200 0 0 {name=Mbld W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit copy} 1310 -208 0 0 0.2 0.2 {}
C {lab_pin.sym} 1200 -200 0 1 {name=l11 lab=vss}
N 1200 -170 1200 0 {lab=vss}
N 1160 -200 1160 -120 {lab=ibias}
T {nfet cascode bias} 1440 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -760 0 0 {name=Mcns W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit copy of the
booster bias} 1810 -774 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -760 0 1 {name=l12 lab=vdd}
N 1700 -790 1700 -900 {lab=vdd}
N 1700 -730 1700 -620 {lab=vcn}
C {lab_pin.sym} 1700 -620 0 1 {name=l13 lab=vcn}
N 1700 -620 1700 -520 {lab=vcn}
N 1700 -520 1700 -450 {lab=vcn}
C {sky130_fd_pr/res_high_po.sym} 1700 -420 0 0 {name=Rcn W=0.69 L=56 model=res_high_po spiceprefix=X mult=1}
T {26 kOhm lifts the
mirror bottoms 0.2 V} 1810 -434 0 0 0.2 0.2 {}
C {lab_pin.sym} 1680 -420 0 0 {name=l14 lab=vss}
N 1700 -390 1700 -300 {lab=cnd}
C {lab_wire.sym} 1700 -340 0 0 {name=l110 lab=cnd}
N 1700 -300 1700 -230 {lab=cnd}
N 1700 -300 1640 -300 {lab=cnd}
N 1640 -300 1640 -200 {lab=cnd}
N 1640 -200 1660 -200 {lab=cnd}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -200 0 0 {name=Mcnd W=10 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {density of the
30 uA cascodes} 1810 -214 0 0 0.2 0.2 {}
C {lab_pin.sym} 1700 -200 0 1 {name=l15 lab=vss}
N 1700 -170 1700 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1460 -340 0 0 {name=Moffcn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum switch} 1490 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 1480 -340 0 1 {name=l16 lab=vss}
C {lab_pin.sym} 1440 -340 0 0 {name=l17 lab=enb}
N 1480 -310 1480 0 {lab=vss}
N 1480 -370 1480 -520 {lab=vcn}
N 1480 -520 1700 -520 {lab=vcn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1860 -560 0 0 {name=Ccn2 W=28 L=36 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {2 pF holds the nfet
cascode gates still
against supply ripple} 1890 -600 0 0 0.2 0.2 {}
C {lab_pin.sym} 1860 -590 0 1 {name=l122 lab=vcn}
C {lab_pin.sym} 1860 -530 0 1 {name=l123 lab=vss}
T {pfet cascode bias} 1940 -1060 0 0 0.3 0.3 {}
T {Retune Mcpd after any change to the pfet mirrors, because at
ff, 1.62 V and 125 C the mirror tops and their input cascodes
share only about 60 mV of margin.} 1940 -1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1980 -760 0 0 {name=Mcpd W=2.2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {W shares 57 mV between mirror
tops and cascodes at ff, 1.62 V} 2110 -774 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -760 0 1 {name=l18 lab=vdd}
N 2000 -790 2000 -900 {lab=vdd}
N 2000 -730 2000 -680 {lab=vcp}
N 2000 -680 1940 -680 {lab=vcp}
N 1940 -680 1940 -760 {lab=vcp}
N 1940 -760 1960 -760 {lab=vcp}
N 2000 -680 2000 -540 {lab=vcp}
N 2000 -540 2000 -400 {lab=vcp}
C {lab_pin.sym} 2000 -400 0 1 {name=l19 lab=vcp}
N 2000 -400 2000 -230 {lab=vcp}
C {sky130_fd_pr/nfet_01v8.sym} 1980 -200 0 0 {name=Mcps W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit copy} 2110 -208 0 0 0.2 0.2 {}
C {lab_pin.sym} 2000 -200 0 1 {name=l20 lab=vss}
N 2000 -170 2000 0 {lab=vss}
N 1960 -200 1960 -120 {lab=ibias}
C {sky130_fd_pr/pfet_01v8.sym} 2380 -620 0 0 {name=Moffcp W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum switch} 2410 -570 0 0 0.2 0.2 {}
C {lab_pin.sym} 2400 -620 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2360 -620 0 0 {name=l22 lab=en}
N 2400 -650 2400 -900 {lab=vdd}
N 2400 -590 2400 -540 {lab=vcp}
N 2400 -540 2000 -540 {lab=vcp}
T {p input branch} 2740 -1060 0 0 0.3 0.3 {}
T {Six sink units hold the 15 uA all-pass peak
to 40% of the branch current at slow.} 2740 -1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2760 -340 0 0 {name=Ccp W=8 L=8 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {60 deg margin with
0.3 pF on p} 2775 -290 0 0 0.2 0.2 {}
N 2760 -370 2760 -420 {lab=gp}
N 2760 -310 2760 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2940 -340 0 0 {name=Moffgp W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum switch} 2970 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 2960 -340 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2920 -340 0 0 {name=l24 lab=enb}
N 2960 -310 2960 0 {lab=vss}
N 2960 -370 2960 -420 {lab=gp}
C {sky130_fd_pr/pfet_01v8.sym} 3180 -760 0 0 {name=Mlp W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {10 uA booster load} 3310 -768 0 0 0.2 0.2 {}
C {lab_pin.sym} 3200 -760 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 3160 -760 0 0 {name=l26 lab=pb}
N 3200 -790 3200 -900 {lab=vdd}
N 3200 -730 3200 -420 {lab=gp}
N 3200 -420 3200 -340 {lab=gp}
N 3200 -340 3200 -230 {lab=gp}
N 3200 -420 2960 -420 {lab=gp}
N 2960 -420 2760 -420 {lab=gp}
N 3200 -340 4000 -340 {lab=gp}
C {lab_wire.sym} 3640 -340 0 0 {name=l27 lab=gp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3220 -200 0 1 {name=Mbp W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {small gate keeps
the input pole high} 3090 -214 0 1 0.2 0.2 {}
C {lab_pin.sym} 3200 -200 0 0 {name=l28 lab=vss}
N 3200 -170 3200 0 {lab=vss}
N 3240 -200 3240 -270 {lab=p}
N 3240 -270 3360 -270 {lab=p}
N 3360 -270 3520 -270 {lab=p}
N 3520 -270 3780 -270 {lab=p}
N 3780 -270 4040 -270 {lab=p}
N 3360 -270 3360 -170 {lab=p}
C {sky130_fd_pr/nfet_01v8.sym} 3500 -200 0 0 {name=Msp1 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {two of six units,
L=2 for ro} 3630 -214 0 0 0.2 0.2 {}
C {lab_pin.sym} 3520 -200 0 1 {name=l29 lab=vss}
N 3520 -170 3520 0 {lab=vss}
N 3520 -270 3520 -230 {lab=p}
C {sky130_fd_pr/nfet_01v8.sym} 3760 -200 0 0 {name=Msp2 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {two of six units,
L=2 for ro} 3890 -214 0 0 0.2 0.2 {}
C {lab_pin.sym} 3780 -200 0 1 {name=l30 lab=vss}
N 3780 -170 3780 0 {lab=vss}
N 3780 -270 3780 -230 {lab=p}
C {sky130_fd_pr/nfet_01v8.sym} 4020 -200 0 0 {name=Msp3 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {two of six units,
L=2 for ro} 4150 -214 0 0 0.2 0.2 {}
C {lab_pin.sym} 4040 -200 0 1 {name=l31 lab=vss}
N 4040 -170 4040 0 {lab=vss}
C {lab_pin.sym} 3420 -120 0 0 {name=l32 lab=ibias}
N 3420 -120 3480 -120 {lab=ibias}
N 3480 -120 3740 -120 {lab=ibias}
N 3740 -120 4000 -120 {lab=ibias}
N 3480 -200 3480 -120 {lab=ibias}
N 3740 -200 3740 -120 {lab=ibias}
N 4000 -200 4000 -120 {lab=ibias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4020 -340 0 0 {name=Mcgp W=16 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {weak inversion,
gm for low Rin} 4150 -354 0 0 0.2 0.2 {}
C {lab_pin.sym} 4040 -340 0 1 {name=l33 lab=vss}
N 4040 -310 4040 -270 {lab=p}
N 4040 -270 4040 -230 {lab=p}
T {p branch pfet mirror} 3560 -1060 0 0 0.3 0.3 {}
T {Each pfet mirror delays the gate of its input top through a
poly resistor, which cancels most of the mirror pole near f0.
A longer resistor lowers the diode-loop margin, which must stay
above 45 deg at every corner with layout loads.} 3560 -1015 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3580 -620 0 0 {name=Moffdp W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum switch} 3610 -570 0 0 0.2 0.2 {}
C {lab_pin.sym} 3600 -620 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 3560 -620 0 0 {name=l35 lab=en}
N 3600 -650 3600 -900 {lab=vdd}
N 3600 -590 3600 -500 {lab=dp}
N 3600 -500 3800 -500 {lab=dp}
C {sky130_fd_pr/res_high_po.sym} 3800 -620 0 0 {name=Rpi W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
T {about 1 kOhm, L=8 left
this loop at 37 deg} 3815 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 3780 -620 0 0 {name=l36 lab=vss}
N 4000 -760 3800 -760 {lab=gpi}
N 3800 -760 3800 -650 {lab=gpi}
C {lab_wire.sym} 3900 -760 0 0 {name=l111 lab=gpi}
N 3800 -590 3800 -500 {lab=dp}
N 3800 -500 4040 -500 {lab=dp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4020 -760 0 0 {name=Mpmi W=64 L=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {L=1.6 for z to zc match; at
L=2 the n-path pole lifted the
bandpass peak past 1 dB at fast;
W/L=40 keeps Vgs above two Vdsat} 4150 -774 0 0 0.2 0.2 {}
C {lab_pin.sym} 4040 -760 0 1 {name=l37 lab=vdd}
N 4040 -790 4040 -900 {lab=vdd}
N 4040 -730 4040 -650 {lab=spi}
C {lab_wire.sym} 4040 -690 0 0 {name=l112 lab=spi}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4020 -620 0 0 {name=Mpci W=240 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {just wide enough for
ff, 1.62 V, 125 C} 4150 -634 0 0 0.2 0.2 {}
C {lab_pin.sym} 4040 -620 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 4000 -620 0 0 {name=l39 lab=vcp}
N 4040 -590 4040 -500 {lab=dp}
N 4040 -500 4040 -460 {lab=dp}
N 4040 -460 4040 -370 {lab=dp}
N 4040 -460 4400 -460 {lab=dp}
C {lab_wire.sym} 4240 -460 0 0 {name=l40 lab=dp}
N 4400 -460 4400 -760 {lab=dp}
N 4400 -760 4960 -760 {lab=dp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4980 -760 0 0 {name=Mpmo W=64 L=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {L=1.6 for z to zc match; at
L=2 the n-path pole lifted the
bandpass peak past 1 dB at fast;
W/L=40 keeps Vgs above two Vdsat} 5110 -774 0 0 0.2 0.2 {}
C {lab_pin.sym} 5000 -760 0 1 {name=l41 lab=vdd}
N 5000 -790 5000 -900 {lab=vdd}
N 5000 -730 5000 -650 {lab=spo}
C {lab_wire.sym} 5000 -690 0 0 {name=l113 lab=spo}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4980 -620 0 0 {name=Mpco W=240 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {matches input cascode} 5110 -628 0 0 0.2 0.2 {}
C {lab_pin.sym} 5000 -620 0 1 {name=l42 lab=vdd}
C {lab_pin.sym} 4960 -620 0 0 {name=l43 lab=vcp}
N 5000 -590 5000 -480 {lab=dcp}
N 5000 -480 5000 -440 {lab=dcp}
N 5000 -440 5000 -370 {lab=dcp}
T {p copy nfet mirror} 4560 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 4580 -340 0 0 {name=Moffdcp W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum switch} 4610 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 4600 -340 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 4560 -340 0 0 {name=l45 lab=enb}
N 4600 -310 4600 0 {lab=vss}
N 4600 -370 4600 -480 {lab=dcp}
N 4600 -480 4800 -480 {lab=dcp}
N 4800 -480 5000 -480 {lab=dcp}
C {sky130_fd_pr/res_high_po.sym} 4800 -340 0 0 {name=Rni W=0.35 L=0.75 model=res_high_po spiceprefix=X mult=1}
T {1.3 kOhm lead sets the
p lag near the x route
for the notch} 4815 -300 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 -340 0 0 {name=l46 lab=vss}
N 4800 -480 4800 -370 {lab=dcp}
N 4800 -310 4800 -200 {lab=gni}
N 4800 -200 4960 -200 {lab=gni}
C {lab_wire.sym} 4880 -200 0 0 {name=l114 lab=gni}
C {sky130_fd_pr/nfet_01v8.sym} 4980 -340 0 0 {name=Mnci W=60 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {low Vdsat for zc
at 0.45 V} 5110 -354 0 0 0.2 0.2 {}
C {lab_pin.sym} 5000 -340 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 4960 -340 0 0 {name=l48 lab=vcn}
N 5000 -310 5000 -230 {lab=sni}
C {lab_wire.sym} 5000 -270 0 0 {name=l115 lab=sni}
C {sky130_fd_pr/nfet_01v8.sym} 4980 -200 0 0 {name=Mnmi W=120 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {L=2 for 0.5% sigma,
W=120 keeps Vdsat
low when hot} 5110 -220 0 0 0.2 0.2 {}
C {lab_pin.sym} 5000 -200 0 1 {name=l49 lab=vss}
N 5000 -170 5000 0 {lab=vss}
N 5000 -440 5300 -440 {lab=dcp}
N 5300 -440 5300 -60 {lab=dcp}
N 5300 -60 7460 -60 {lab=dcp}
C {lab_wire.sym} 5400 -60 0 0 {name=l50 lab=dcp}
T {n input branch} 5480 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 5500 -340 0 0 {name=Ccn W=5 L=5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {smaller, the 4 kOhm
at n adds margin} 5515 -290 0 0 0.2 0.2 {}
N 5500 -370 5500 -420 {lab=gn}
N 5500 -310 5500 0 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 5680 -340 0 0 {name=Moffgn W=0.5 L=0.15 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {minimum switch} 5710 -290 0 0 0.2 0.2 {}
C {lab_pin.sym} 5700 -340 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 5660 -340 0 0 {name=l52 lab=enb}
N 5700 -310 5700 0 {lab=vss}
N 5700 -370 5700 -420 {lab=gn}
C {sky130_fd_pr/pfet_01v8.sym} 5920 -760 0 0 {name=Mln W=8 L=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {10 uA booster load} 6050 -768 0 0 0.2 0.2 {}
C {lab_pin.sym} 5940 -760 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 5900 -760 0 0 {name=l54 lab=pb}
N 5940 -790 5940 -900 {lab=vdd}
N 5940 -730 5940 -420 {lab=gn}
N 5940 -420 5940 -340 {lab=gn}
N 5940 -340 5940 -230 {lab=gn}
N 5940 -420 5700 -420 {lab=gn}
N 5700 -420 5500 -420 {lab=gn}
N 5940 -340 6740 -340 {lab=gn}
C {lab_wire.sym} 6380 -340 0 0 {name=l55 lab=gn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5960 -200 0 1 {name=Mbn W=4 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {small gate keeps
the input pole high} 5830 -214 0 1 0.2 0.2 {}
C {lab_pin.sym} 5940 -200 0 0 {name=l56 lab=vss}
N 5940 -170 5940 0 {lab=vss}
N 5980 -200 5980 -270 {lab=n}
N 5980 -270 6100 -270 {lab=n}
N 6100 -270 6260 -270 {lab=n}
N 6260 -270 6520 -270 {lab=n}
N 6520 -270 6780 -270 {lab=n}
N 6100 -270 6100 -170 {lab=n}
C {sky130_fd_pr/nfet_01v8.sym} 6240 -200 0 0 {name=Msn1 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {two of six units,
L=2 for ro} 6370 -214 0 0 0.2 0.2 {}
C {lab_pin.sym} 6260 -200 0 1 {name=l57 lab=vss}
N 6260 -170 6260 0 {lab=vss}
N 6260 -270 6260 -230 {lab=n}
C {sky130_fd_pr/nfet_01v8.sym} 6500 -200 0 0 {name=Msn2 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {two of six units,
L=2 for ro} 6630 -214 0 0 0.2 0.2 {}
C {lab_pin.sym} 6520 -200 0 1 {name=l58 lab=vss}
N 6520 -170 6520 0 {lab=vss}
N 6520 -270 6520 -230 {lab=n}
C {sky130_fd_pr/nfet_01v8.sym} 6760 -200 0 0 {name=Msn3 W=8 L=2 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
T {two of six units,
L=2 for ro} 6890 -214 0 0 0.2 0.2 {}
C {lab_pin.sym} 6780 -200 0 1 {name=l59 lab=vss}
N 6780 -170 6780 0 {lab=vss}
C {lab_pin.sym} 6160 -120 0 0 {name=l60 lab=ibias}
N 6160 -120 6220 -120 {lab=ibias}
N 6220 -120 6480 -120 {lab=ibias}
N 6480 -120 6740 -120 {lab=ibias}
N 6220 -200 6220 -120 {lab=ibias}
N 6480 -200 6480 -120 {lab=ibias}
N 6740 -200 6740 -120 {lab=ibias}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6760 -340 0 0 {name=Mcgn W=16 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {weak inversion,
gm for low Rin} 6890 -354 0 0 0.2 0.2 {}
C {lab_pin.sym} 6780 -340 0 1 {name=l61 lab=vss}
N 6780 -310 6780 -270 {lab=n}
N 6780 -270 6780 -230 {lab=n}
T {n branch pfet mirror} 6300 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 6320 -620 0 0 {name=Moffdn W=0.5 L=0.15 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {minimum switch} 6350 -570 0 0 0.2 0.2 {}
C {lab_pin.sym} 6340 -620 0 1 {name=l62 lab=vdd}
C {lab_pin.sym} 6300 -620 0 0 {name=l63 lab=en}
N 6340 -650 6340 -900 {lab=vdd}
N 6340 -590 6340 -500 {lab=dn}
N 6340 -500 6540 -500 {lab=dn}
C {sky130_fd_pr/res_high_po.sym} 6540 -620 0 0 {name=Rqi W=0.35 L=1 model=res_high_po spiceprefix=X mult=1}
T {same lead as
the p mirror} 6555 -580 0 0 0.2 0.2 {}
C {lab_pin.sym} 6520 -620 0 0 {name=l64 lab=vss}
N 6740 -760 6540 -760 {lab=gqi}
N 6540 -760 6540 -650 {lab=gqi}
C {lab_wire.sym} 6640 -760 0 0 {name=l116 lab=gqi}
N 6540 -590 6540 -500 {lab=dn}
N 6540 -500 6780 -500 {lab=dn}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6760 -760 0 0 {name=Mqmi W=64 L=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {L=1.6 for z to zc match; at
L=2 the n-path pole lifted the
bandpass peak past 1 dB at fast;
W/L=40 keeps Vgs above two Vdsat} 6890 -774 0 0 0.2 0.2 {}
C {lab_pin.sym} 6780 -760 0 1 {name=l65 lab=vdd}
N 6780 -790 6780 -900 {lab=vdd}
N 6780 -730 6780 -650 {lab=sqi}
C {lab_wire.sym} 6780 -690 0 0 {name=l117 lab=sqi}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6760 -620 0 0 {name=Mqci W=240 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {just wide enough for
ff, 1.62 V, 125 C} 6890 -634 0 0 0.2 0.2 {}
C {lab_pin.sym} 6780 -620 0 1 {name=l66 lab=vdd}
C {lab_pin.sym} 6740 -620 0 0 {name=l67 lab=vcp}
N 6780 -590 6780 -500 {lab=dn}
N 6780 -500 6780 -460 {lab=dn}
N 6780 -460 6780 -370 {lab=dn}
N 6780 -460 7140 -460 {lab=dn}
C {lab_wire.sym} 6980 -460 0 0 {name=l68 lab=dn}
N 7140 -460 7140 -840 {lab=dn}
N 7140 -840 7460 -840 {lab=dn}
N 7460 -840 7460 -760 {lab=dn}
N 7460 -840 7960 -840 {lab=dn}
N 7960 -840 7960 -760 {lab=dn}
T {z and zc outputs} 7440 -1060 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7480 -760 0 0 {name=Mqmz W=64 L=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {L=1.6 for z to zc match; at
L=2 the n-path pole lifted the
bandpass peak past 1 dB at fast;
W/L=40 keeps Vgs above two Vdsat} 7610 -774 0 0 0.2 0.2 {}
C {lab_pin.sym} 7500 -760 0 1 {name=l69 lab=vdd}
N 7500 -790 7500 -900 {lab=vdd}
N 7500 -730 7500 -650 {lab=sqz}
C {lab_wire.sym} 7500 -690 0 0 {name=l118 lab=sqz}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7480 -620 0 0 {name=Mqcz W=240 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {matches input cascode,
Rout at z} 7610 -634 0 0 0.2 0.2 {}
C {lab_pin.sym} 7500 -620 0 1 {name=l70 lab=vdd}
C {lab_pin.sym} 7460 -620 0 0 {name=l71 lab=vcp}
N 7500 -590 7500 -480 {lab=z}
N 7500 -480 7500 -370 {lab=z}
N 7500 -480 7760 -480 {lab=z}
C {sky130_fd_pr/nfet_01v8.sym} 7480 -340 0 0 {name=Mncz W=60 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches input cascode,
Rout at z} 7610 -354 0 0 0.2 0.2 {}
C {lab_pin.sym} 7500 -340 0 1 {name=l72 lab=vss}
C {lab_pin.sym} 7460 -340 0 0 {name=l73 lab=vcn}
N 7500 -310 7500 -230 {lab=snz}
C {lab_wire.sym} 7500 -270 0 0 {name=l119 lab=snz}
C {sky130_fd_pr/nfet_01v8.sym} 7480 -200 0 0 {name=Mnmz W=120 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches input} 7610 -208 0 0 0.2 0.2 {}
C {lab_pin.sym} 7500 -200 0 1 {name=l74 lab=vss}
N 7500 -170 7500 0 {lab=vss}
N 7460 -60 7460 -200 {lab=dcp}
N 7460 -60 7960 -60 {lab=dcp}
N 7960 -60 7960 -200 {lab=dcp}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7980 -760 0 0 {name=Mqmc W=64 L=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {L=1.6 for z to zc match; at
L=2 the n-path pole lifted the
bandpass peak past 1 dB at fast;
W/L=40 keeps Vgs above two Vdsat} 8110 -774 0 0 0.2 0.2 {}
C {lab_pin.sym} 8000 -760 0 1 {name=l75 lab=vdd}
N 8000 -790 8000 -900 {lab=vdd}
N 8000 -730 8000 -650 {lab=sqc}
C {lab_wire.sym} 8000 -690 0 0 {name=l120 lab=sqc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7980 -620 0 0 {name=Mqcc W=240 L=1 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {matches input cascode} 8110 -628 0 0 0.2 0.2 {}
C {lab_pin.sym} 8000 -620 0 1 {name=l76 lab=vdd}
C {lab_pin.sym} 7960 -620 0 0 {name=l77 lab=vcp}
N 8000 -590 8000 -480 {lab=zc}
N 8000 -480 8000 -370 {lab=zc}
N 8000 -480 8260 -480 {lab=zc}
C {sky130_fd_pr/nfet_01v8.sym} 7980 -340 0 0 {name=Mncc W=60 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches input cascode} 8110 -348 0 0 0.2 0.2 {}
C {lab_pin.sym} 8000 -340 0 1 {name=l78 lab=vss}
C {lab_pin.sym} 7960 -340 0 0 {name=l79 lab=vcn}
N 8000 -310 8000 -230 {lab=snc}
C {lab_wire.sym} 8000 -270 0 0 {name=l121 lab=snc}
C {sky130_fd_pr/nfet_01v8.sym} 7980 -200 0 0 {name=Mnmc W=120 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {matches input} 8110 -208 0 0 0.2 0.2 {}
C {lab_pin.sym} 8000 -200 0 1 {name=l80 lab=vss}
N 8000 -170 8000 0 {lab=vss}
T {estimated wire loads} 2740 120 0 0 0.3 0.3 {}
T {1 fF plus 0.5 fF a device terminal, left open by LVS} 2740 165 0 0 0.2 0.2 {}
C {lab_pin.sym} 2740 350 0 0 {name=l81 lab=vss}
N 2740 350 2800 350 {lab=vss}
N 2800 350 3000 350 {lab=vss}
N 3000 350 3200 350 {lab=vss}
N 3200 350 3400 350 {lab=vss}
N 3400 350 3600 350 {lab=vss}
N 3600 350 3800 350 {lab=vss}
N 3800 350 4000 350 {lab=vss}
N 4000 350 4200 350 {lab=vss}
N 4200 350 4400 350 {lab=vss}
N 4400 350 4600 350 {lab=vss}
N 4600 350 4800 350 {lab=vss}
N 4800 350 5000 350 {lab=vss}
N 5000 350 5200 350 {lab=vss}
N 5200 350 5400 350 {lab=vss}
C {capa.sym} 2800 280 0 0 {name=Cwire_cnd value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 2800 250 0 0 {name=l82 lab=cnd}
N 2800 310 2800 350 {lab=vss}
C {capa.sym} 3000 280 0 0 {name=Cwire_dcp value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 3000 250 0 0 {name=l83 lab=dcp}
N 3000 310 3000 350 {lab=vss}
C {capa.sym} 3200 280 0 0 {name=Cwire_dn value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 3200 250 0 0 {name=l84 lab=dn}
N 3200 310 3200 350 {lab=vss}
C {capa.sym} 3400 280 0 0 {name=Cwire_dp value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 250 0 0 {name=l85 lab=dp}
N 3400 310 3400 350 {lab=vss}
C {capa.sym} 3600 280 0 0 {name=Cwire_en value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 3600 250 0 0 {name=l86 lab=en}
N 3600 310 3600 350 {lab=vss}
C {capa.sym} 3800 280 0 0 {name=Cwire_enb value=4.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 3800 250 0 0 {name=l87 lab=enb}
N 3800 310 3800 350 {lab=vss}
C {capa.sym} 4000 280 0 0 {name=Cwire_gn value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 4000 250 0 0 {name=l88 lab=gn}
N 4000 310 4000 350 {lab=vss}
C {capa.sym} 4200 280 0 0 {name=Cwire_gni value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 4200 250 0 0 {name=l89 lab=gni}
N 4200 310 4200 350 {lab=vss}
C {capa.sym} 4400 280 0 0 {name=Cwire_gp value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 4400 250 0 0 {name=l90 lab=gp}
N 4400 310 4400 350 {lab=vss}
C {capa.sym} 4600 280 0 0 {name=Cwire_gpi value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 4600 250 0 0 {name=l91 lab=gpi}
N 4600 310 4600 350 {lab=vss}
C {capa.sym} 4800 280 0 0 {name=Cwire_gqi value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 4800 250 0 0 {name=l92 lab=gqi}
N 4800 310 4800 350 {lab=vss}
C {capa.sym} 5000 280 0 0 {name=Cwire_ibias value=6.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 5000 250 0 0 {name=l93 lab=ibias}
N 5000 310 5000 350 {lab=vss}
C {capa.sym} 5200 280 0 0 {name=Cwire_n value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 5200 250 0 0 {name=l94 lab=n}
N 5200 310 5200 350 {lab=vss}
C {capa.sym} 5400 280 0 0 {name=Cwire_p value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 5400 250 0 0 {name=l95 lab=p}
N 5400 310 5400 350 {lab=vss}
C {lab_pin.sym} 2740 590 0 0 {name=l96 lab=vss}
N 2740 590 2800 590 {lab=vss}
N 2800 590 3000 590 {lab=vss}
N 3000 590 3200 590 {lab=vss}
N 3200 590 3400 590 {lab=vss}
N 3400 590 3600 590 {lab=vss}
N 3600 590 3800 590 {lab=vss}
N 3800 590 4000 590 {lab=vss}
N 4000 590 4200 590 {lab=vss}
N 4200 590 4400 590 {lab=vss}
N 4400 590 4600 590 {lab=vss}
N 4600 590 4800 590 {lab=vss}
N 4800 590 5000 590 {lab=vss}
N 5000 590 5200 590 {lab=vss}
C {capa.sym} 2800 520 0 0 {name=Cwire_pb value=4.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 2800 490 0 0 {name=l97 lab=pb}
N 2800 550 2800 590 {lab=vss}
C {capa.sym} 3000 520 0 0 {name=Cwire_snc value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3000 490 0 0 {name=l98 lab=snc}
N 3000 550 3000 590 {lab=vss}
C {capa.sym} 3200 520 0 0 {name=Cwire_sni value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3200 490 0 0 {name=l99 lab=sni}
N 3200 550 3200 590 {lab=vss}
C {capa.sym} 3400 520 0 0 {name=Cwire_snz value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3400 490 0 0 {name=l100 lab=snz}
N 3400 550 3400 590 {lab=vss}
C {capa.sym} 3600 520 0 0 {name=Cwire_spi value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3600 490 0 0 {name=l101 lab=spi}
N 3600 550 3600 590 {lab=vss}
C {capa.sym} 3800 520 0 0 {name=Cwire_spo value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3800 490 0 0 {name=l102 lab=spo}
N 3800 550 3800 590 {lab=vss}
C {capa.sym} 4000 520 0 0 {name=Cwire_sqc value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 4000 490 0 0 {name=l103 lab=sqc}
N 4000 550 4000 590 {lab=vss}
C {capa.sym} 4200 520 0 0 {name=Cwire_sqi value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 4200 490 0 0 {name=l104 lab=sqi}
N 4200 550 4200 590 {lab=vss}
C {capa.sym} 4400 520 0 0 {name=Cwire_sqz value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 4400 490 0 0 {name=l105 lab=sqz}
N 4400 550 4400 590 {lab=vss}
C {capa.sym} 4600 520 0 0 {name=Cwire_vcn value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 4600 490 0 0 {name=l106 lab=vcn}
N 4600 550 4600 590 {lab=vss}
C {capa.sym} 4800 520 0 0 {name=Cwire_vcp value=5.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 4800 490 0 0 {name=l107 lab=vcp}
N 4800 550 4800 590 {lab=vss}
C {capa.sym} 5000 520 0 0 {name=Cwire_z value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 5000 490 0 0 {name=l108 lab=z}
N 5000 550 5000 590 {lab=vss}
C {capa.sym} 5200 520 0 0 {name=Cwire_zc value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 5200 490 0 0 {name=l109 lab=zc}
N 5200 550 5200 590 {lab=vss}
