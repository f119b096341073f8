v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output current mirrors} 0 -700 0 0 0.5 0.5 {}
T {Every cascode runs at 0.8 um per uA, all that its headroom needs,
so that little junction and overlap capacitance sits on zc, gpo and the outputs.
The zc mirror, the sources on pb and the outp sinks are regular-Vt devices, whose Vt mismatch
is 3.4 (nfet) and 5.9 mV um (pfet) against 5.5 and 13.9 mV um for lvt (vth0_slope). The gpo mirror stays lvt
because regular pfets put gpo at 0.33 V at slow, where its nfet cascode leaves saturation.} 0 -650 0 0 0.25 0.25 {}
C {iopin.sym} 0 -400 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} 0 300 0 1 {name=p_vss lab=vss}
C {iopin.sym} 1300 -50 0 1 {name=p_zc lab=zc}
C {iopin.sym} 3960 -50 0 0 {name=p_outp lab=outp}
C {iopin.sym} 2500 -50 0 0 {name=p_outn lab=outn}
C {iopin.sym} 0 120 0 1 {name=p_ibias lab=ibias}
N 0 -400 400 -400 {lab=vdd}
N 400 -400 680 -400 {lab=vdd}
N 680 -400 960 -400 {lab=vdd}
N 960 -400 1160 -400 {lab=vdd}
N 1160 -400 1460 -400 {lab=vdd}
N 1460 -400 1860 -400 {lab=vdd}
N 1860 -400 2060 -400 {lab=vdd}
N 2060 -400 2260 -400 {lab=vdd}
N 2260 -400 2720 -400 {lab=vdd}
N 2720 -400 3020 -400 {lab=vdd}
N 3020 -400 3380 -400 {lab=vdd}
N 3380 -400 3580 -400 {lab=vdd}
N 0 300 40 300 {lab=vss}
N 40 300 160 300 {lab=vss}
N 160 300 400 300 {lab=vss}
N 400 300 680 300 {lab=vss}
N 680 300 960 300 {lab=vss}
N 960 300 1460 300 {lab=vss}
N 1460 300 1860 300 {lab=vss}
N 1860 300 2060 300 {lab=vss}
N 2060 300 2720 300 {lab=vss}
N 2720 300 3020 300 {lab=vss}
N 3020 300 3380 300 {lab=vss}
N 3380 300 3580 300 {lab=vss}
N 3580 300 3780 300 {lab=vss}
T {bias} 120 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 180 180 0 1 {name=Mref W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {reference diode at 10 uA,
L=2 for ro; every other
device is drawn at twice
this density's width} 150 206 0 1 0.2 0.2 {}
N 0 120 160 120 {lab=ibias}
N 160 120 160 150 {lab=ibias}
N 160 120 240 120 {lab=ibias}
N 240 120 240 180 {lab=ibias}
N 200 180 240 180 {lab=ibias}
N 240 180 300 180 {lab=ibias}
N 300 180 360 180 {lab=ibias}
N 300 180 300 250 {lab=ibias}
N 300 250 600 250 {lab=ibias}
N 600 250 600 180 {lab=ibias}
N 600 180 640 180 {lab=ibias}
N 160 180 160 210 {lab=vss}
N 160 210 160 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 380 -280 0 0 {name=Mpcd W=2 L=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {weak diode sets
pfet cascode gates} 410 -254 0 0 0.2 0.2 {}
N 400 -400 400 -310 {lab=vdd}
N 400 -310 400 -280 {lab=vdd}
N 400 -250 400 -220 {lab=pc}
N 400 -220 340 -220 {lab=pc}
N 340 -220 340 -280 {lab=pc}
N 340 -280 360 -280 {lab=pc}
N 400 -220 400 150 {lab=pc}
C {lab_wire.sym} 400 -50 0 0 {name=l1 lab=pc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 380 180 0 0 {name=Mpcn W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {half unit, 10 uA} 410 206 0 0 0.2 0.2 {}
N 400 180 400 210 {lab=vss}
N 400 210 400 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 660 -280 0 0 {name=Mpb W=48 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit pfet source diode,
L=3 for matching} 690 -254 0 0 0.2 0.2 {}
N 680 -400 680 -310 {lab=vdd}
N 680 -310 680 -280 {lab=vdd}
N 680 -250 680 -220 {lab=pb}
N 680 -220 620 -220 {lab=pb}
N 620 -220 620 -280 {lab=pb}
N 620 -280 640 -280 {lab=pb}
N 680 -220 680 -200 {lab=pb}
N 680 -200 680 30 {lab=pb}
N 680 -200 900 -200 {lab=pb}
N 900 -200 900 -280 {lab=pb}
N 900 -280 920 -280 {lab=pb}
C {lab_wire.sym} 790 -200 0 0 {name=l2 lab=pb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 60 0 1 {name=Mpbnc W=16 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, same Vds
as the cascoded sinks} 730 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 680 60 0 0 {name=l3 lab=vss}
N 680 90 680 150 {lab=pbs}
C {lab_wire.sym} 680 120 0 0 {name=l4 lab=pbs}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 660 180 0 0 {name=Mpbn W=16 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit sink} 690 206 0 0 0.2 0.2 {}
N 680 180 680 210 {lab=vss}
N 680 210 680 300 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 -280 0 0 {name=Mncp W=24 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {half unit, 10 uA} 970 -254 0 0 0.2 0.2 {}
N 960 -400 960 -310 {lab=vdd}
N 960 -310 960 -280 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -280 0 0 {name=Mncs W=0.42 L=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {trickle that starts the
cascode bias loop} 1170 -254 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 -280 0 0 {name=l5 lab=vss}
N 1160 -400 1160 -310 {lab=vdd}
N 1160 -310 1160 -280 {lab=vdd}
N 1160 -250 1160 -190 {lab=ncs}
C {sky130_fd_pr/pfet_01v8.sym} 1140 -160 0 0 {name=Mncs2 W=0.42 L=7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -160 0 0 {name=l66 lab=vss}
C {lab_pin.sym} 1160 -160 0 1 {name=l67 lab=vdd}
T {in series, L=14 in all
within the kit's bins, to
keep vdd off nc} 1170 -134 0 0 0.2 0.2 {}
N 1160 -130 1160 -100 {lab=nc}
N 1160 -100 960 -100 {lab=nc}
N 960 -250 960 -200 {lab=nc}
N 960 -200 960 -100 {lab=nc}
N 960 -100 960 60 {lab=nc}
N 960 60 960 120 {lab=nc}
N 960 120 960 150 {lab=nc}
N 960 60 720 60 {lab=nc}
N 960 120 900 120 {lab=nc}
N 900 120 900 180 {lab=nc}
N 900 180 920 180 {lab=nc}
C {lab_wire.sym} 960 -50 0 0 {name=l6 lab=nc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 180 0 0 {name=Mncd W=2 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {weak diode sets
nfet cascode gates} 970 206 0 0 0.2 0.2 {}
N 960 180 960 210 {lab=vss}
N 960 210 960 300 {lab=vss}
T {zc input diode} 1300 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -280 0 0 {name=Mzcb W=36 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {15 uA class A bias for the
7.5 uA zc peak, with little
capacitance on zc for THD} 1470 -254 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -280 0 0 {name=l7 lab=pb}
N 1460 -400 1460 -310 {lab=vdd}
N 1460 -310 1460 -280 {lab=vdd}
N 1460 -250 1460 -190 {lab=zcbs}
C {lab_wire.sym} 1460 -220 0 0 {name=l8 lab=zcbs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1440 -160 0 0 {name=Mzcbc W=12 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, two fingers on
one drain: little well on zc} 1470 -134 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 -160 0 0 {name=l9 lab=pc}
C {lab_pin.sym} 1460 -160 0 1 {name=l10 lab=vdd}
N 1460 -130 1460 -50 {lab=zc}
N 1460 -50 1460 -10 {lab=zc}
N 1460 -10 1460 30 {lab=zc}
N 1300 -50 1460 -50 {lab=zc}
N 1460 -10 1620 -10 {lab=zc}
N 1620 -10 1620 180 {lab=zc}
N 1620 180 1500 180 {lab=zc}
N 1620 180 1620 250 {lab=zc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 60 0 0 {name=Mzcc W=12 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, matches the copy
Vds; one drain for two
fingers keeps zc light} 1470 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 1420 60 0 0 {name=l11 lab=nc}
C {lab_pin.sym} 1460 60 0 1 {name=l12 lab=vss}
N 1460 90 1460 150 {lab=zcs}
C {lab_wire.sym} 1460 120 0 0 {name=l13 lab=zcs}
C {sky130_fd_pr/nfet_01v8.sym} 1480 180 0 1 {name=Mzm W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nfet mirror at 15 uA,
small because its gates
set the zc pole} 1450 206 0 1 0.2 0.2 {}
N 1460 180 1460 210 {lab=vss}
N 1460 210 1460 300 {lab=vss}
T {outn copy} 1780 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1840 -280 0 0 {name=Mn2a W=24 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit DC cancel} 1870 -254 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -280 0 0 {name=l14 lab=pb}
N 1860 -400 1860 -310 {lab=vdd}
N 1860 -310 1860 -280 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2040 -280 0 0 {name=Mn2b W=24 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit DC cancel} 2070 -254 0 0 0.2 0.2 {}
C {lab_pin.sym} 2020 -280 0 0 {name=l15 lab=pb}
N 2060 -400 2060 -310 {lab=vdd}
N 2060 -310 2060 -280 {lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2240 -280 0 0 {name=Mn2c W=24 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit DC cancel} 2270 -254 0 0 0.2 0.2 {}
C {lab_pin.sym} 2220 -280 0 0 {name=l16 lab=pb}
N 2260 -400 2260 -310 {lab=vdd}
N 2260 -310 2260 -280 {lab=vdd}
N 1860 -250 1860 -220 {lab=onps}
N 1860 -220 1860 -190 {lab=onps}
N 1860 -220 2060 -220 {lab=onps}
N 2060 -250 2060 -220 {lab=onps}
N 2060 -220 2260 -220 {lab=onps}
N 2260 -250 2260 -220 {lab=onps}
C {lab_wire.sym} 1960 -220 0 0 {name=l17 lab=onps}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1840 -160 0 0 {name=Mn2d W=24 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, two fingers on
one drain: little well on outn} 1870 -134 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 -160 0 0 {name=l18 lab=pc}
C {lab_pin.sym} 1860 -160 0 1 {name=l19 lab=vdd}
N 1860 -130 1860 -50 {lab=outn}
N 1860 -50 1860 30 {lab=outn}
N 1860 -50 2500 -50 {lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1840 60 0 0 {name=Mn1c W=24 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode for two units} 1870 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 1820 60 0 0 {name=l20 lab=nc}
C {lab_pin.sym} 1860 60 0 1 {name=l21 lab=vss}
N 1860 90 1860 120 {lab=onm}
N 1860 120 1860 150 {lab=onm}
N 1860 120 2060 120 {lab=onm}
N 2060 120 2060 150 {lab=onm}
N 2060 120 2260 120 {lab=onm}
C {lab_wire.sym} 1960 120 0 0 {name=l22 lab=onm}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2260 150 0 0 {name=Concap W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
T {MIM to vss, lags outn
like the gpo stage} 2290 196 0 0 0.2 0.2 {}
C {lab_pin.sym} 2260 180 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1840 180 0 0 {name=Mn1a W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nfet mirror} 1870 206 0 0 0.2 0.2 {}
N 1860 180 1860 210 {lab=vss}
N 1860 210 1860 300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2040 180 0 0 {name=Mn1b W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nfet mirror} 2070 206 0 0 0.2 0.2 {}
N 2060 180 2060 210 {lab=vss}
N 2060 210 2060 300 {lab=vss}
N 1620 250 1820 250 {lab=zc}
N 1820 250 1820 180 {lab=zc}
N 1820 250 2020 250 {lab=zc}
N 2020 250 2020 180 {lab=zc}
N 2020 250 2680 250 {lab=zc}
N 2680 250 2680 180 {lab=zc}
T {pfet stage feed} 2600 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2740 -280 0 1 {name=Mpo W=12 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit pfet mirror diode
at 15 uA, lvt and small:
its gates set the gpo pole} 2710 -254 0 1 0.2 0.2 {}
N 2720 -400 2720 -310 {lab=vdd}
N 2720 -310 2720 -280 {lab=vdd}
N 2720 -250 2720 -190 {lab=pos}
C {lab_wire.sym} 2720 -220 0 0 {name=l25 lab=pos}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -160 0 0 {name=Mpoc W=12 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode, two fingers on
one drain: little well on gpo} 2730 -134 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 -160 0 0 {name=l26 lab=pc}
C {lab_pin.sym} 2720 -160 0 1 {name=l27 lab=vdd}
N 2720 -130 2720 -50 {lab=gpo}
N 2720 -50 2720 30 {lab=gpo}
N 2720 -50 2880 -50 {lab=gpo}
N 2880 -50 2880 -280 {lab=gpo}
N 2880 -280 2760 -280 {lab=gpo}
N 2880 -280 2880 -350 {lab=gpo}
N 2880 -350 3340 -350 {lab=gpo}
N 3340 -350 3340 -280 {lab=gpo}
N 3340 -350 3540 -350 {lab=gpo}
N 3540 -350 3540 -280 {lab=gpo}
C {lab_wire.sym} 2800 -50 0 0 {name=l28 lab=gpo}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 60 0 0 {name=Mfnc W=12 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, one drain for two
fingers keeps gpo light} 2730 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 2680 60 0 0 {name=l29 lab=nc}
C {lab_pin.sym} 2720 60 0 1 {name=l30 lab=vss}
N 2720 90 2720 150 {lab=pfm}
C {lab_wire.sym} 2720 120 0 0 {name=l31 lab=pfm}
C {sky130_fd_pr/nfet_01v8.sym} 2700 180 0 0 {name=Mfn W=4 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit nfet mirror} 2730 206 0 0 0.2 0.2 {}
N 2720 180 2720 210 {lab=vss}
N 2720 210 2720 300 {lab=vss}
T {outp sink reference} 2920 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -280 0 0 {name=Mks W=24 L=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {unit source at the
zc bias Vsd} 3030 -254 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 -280 0 0 {name=l32 lab=pb}
N 3020 -400 3020 -310 {lab=vdd}
N 3020 -310 3020 -280 {lab=vdd}
N 3020 -250 3020 -190 {lab=kss}
C {lab_wire.sym} 3020 -220 0 0 {name=l33 lab=kss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -160 0 0 {name=Mksc W=8 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 3030 -134 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 -160 0 0 {name=l34 lab=pc}
C {lab_pin.sym} 3020 -160 0 1 {name=l35 lab=vdd}
N 3020 -130 3020 -50 {lab=kg}
N 3020 -50 3020 30 {lab=kg}
N 3020 -50 3180 -50 {lab=kg}
N 3180 -50 3180 180 {lab=kg}
N 3180 180 3060 180 {lab=kg}
N 3180 180 3180 250 {lab=kg}
N 3180 250 3340 250 {lab=kg}
N 3340 250 3340 180 {lab=kg}
N 3340 250 3540 250 {lab=kg}
N 3540 250 3540 180 {lab=kg}
N 3540 250 3740 250 {lab=kg}
N 3740 250 3740 180 {lab=kg}
C {lab_wire.sym} 3100 -50 0 0 {name=l36 lab=kg}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 60 0 0 {name=Mkc W=8 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, same Vds
as the outp sinks} 3030 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 2980 60 0 0 {name=l37 lab=nc}
C {lab_pin.sym} 3020 60 0 1 {name=l38 lab=vss}
N 3020 90 3020 150 {lab=kgs}
C {lab_wire.sym} 3020 120 0 0 {name=l39 lab=kgs}
C {sky130_fd_pr/nfet_01v8.sym} 3040 180 0 1 {name=Mkd W=12 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit diode for the
outp sinks, L=3 for
matching} 3010 206 0 1 0.2 0.2 {}
N 3020 180 3020 210 {lab=vss}
N 3020 210 3020 300 {lab=vss}
T {outp copy} 3300 -470 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -280 0 0 {name=Mp1a W=12 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit pfet mirror} 3390 -254 0 0 0.2 0.2 {}
N 3380 -400 3380 -310 {lab=vdd}
N 3380 -310 3380 -280 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3560 -280 0 0 {name=Mp1b W=12 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit pfet mirror} 3590 -254 0 0 0.2 0.2 {}
N 3580 -400 3580 -310 {lab=vdd}
N 3580 -310 3580 -280 {lab=vdd}
N 3380 -250 3380 -220 {lab=opqs}
N 3380 -220 3380 -190 {lab=opqs}
N 3380 -220 3580 -220 {lab=opqs}
N 3580 -250 3580 -220 {lab=opqs}
C {lab_wire.sym} 3480 -220 0 0 {name=l40 lab=opqs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3360 -160 0 0 {name=Mp1c W=24 L=1 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode for two units, two
fingers on one drain:
little well on outp} 3390 -134 0 0 0.2 0.2 {}
C {lab_pin.sym} 3340 -160 0 0 {name=l41 lab=pc}
C {lab_pin.sym} 3380 -160 0 1 {name=l42 lab=vdd}
N 3380 -130 3380 -50 {lab=outp}
N 3380 -50 3380 30 {lab=outp}
N 3380 -50 3960 -50 {lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 60 0 0 {name=Mp2d W=24 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode} 3390 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 3340 60 0 0 {name=l43 lab=nc}
C {lab_pin.sym} 3380 60 0 1 {name=l44 lab=vss}
N 3380 90 3380 120 {lab=opm}
N 3380 120 3380 150 {lab=opm}
N 3380 120 3580 120 {lab=opm}
N 3580 120 3580 150 {lab=opm}
N 3580 120 3780 120 {lab=opm}
N 3780 120 3780 150 {lab=opm}
C {lab_wire.sym} 3480 120 0 0 {name=l45 lab=opm}
C {sky130_fd_pr/nfet_01v8.sym} 3360 180 0 0 {name=Mp2a W=12 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit DC cancel} 3390 206 0 0 0.2 0.2 {}
N 3380 180 3380 210 {lab=vss}
N 3380 210 3380 300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3560 180 0 0 {name=Mp2b W=12 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit DC cancel} 3590 206 0 0 0.2 0.2 {}
N 3580 180 3580 210 {lab=vss}
N 3580 210 3580 300 {lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3760 180 0 0 {name=Mp2c W=12 L=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
T {unit DC cancel} 3790 206 0 0 0.2 0.2 {}
N 3780 180 3780 210 {lab=vss}
N 3780 210 3780 300 {lab=vss}
T {estimated wire loads} 160 380 0 0 0.3 0.3 {}
N 40 300 40 540 {lab=vss}
N 40 540 200 540 {lab=vss}
N 200 540 380 540 {lab=vss}
N 380 540 560 540 {lab=vss}
N 560 540 740 540 {lab=vss}
N 740 540 920 540 {lab=vss}
N 920 540 1100 540 {lab=vss}
N 1100 540 1280 540 {lab=vss}
N 1280 540 1460 540 {lab=vss}
N 1460 540 1640 540 {lab=vss}
N 1640 540 1820 540 {lab=vss}
N 1820 540 2000 540 {lab=vss}
N 2000 540 2180 540 {lab=vss}
N 2180 540 2360 540 {lab=vss}
N 2360 540 2540 540 {lab=vss}
N 2540 540 2720 540 {lab=vss}
N 2720 540 2900 540 {lab=vss}
N 2900 540 3080 540 {lab=vss}
N 3080 540 3260 540 {lab=vss}
N 3260 540 3440 540 {lab=vss}
N 3440 540 3620 540 {lab=vss}
C {capa.sym} 200 480 0 0 {name=Cwire_gpo value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 200 450 0 0 {name=l46 lab=gpo}
N 200 510 200 540 {lab=vss}
C {capa.sym} 380 480 0 0 {name=Cwire_ibias value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 380 450 0 0 {name=l47 lab=ibias}
N 380 510 380 540 {lab=vss}
C {capa.sym} 560 480 0 0 {name=Cwire_kg value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 560 450 0 0 {name=l48 lab=kg}
N 560 510 560 540 {lab=vss}
C {capa.sym} 740 480 0 0 {name=Cwire_kgs value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 740 450 0 0 {name=l49 lab=kgs}
N 740 510 740 540 {lab=vss}
C {capa.sym} 920 480 0 0 {name=Cwire_kss value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 920 450 0 0 {name=l50 lab=kss}
N 920 510 920 540 {lab=vss}
C {capa.sym} 1100 480 0 0 {name=Cwire_nc value=6f m=1 lvs_ignore=open}
C {lab_pin.sym} 1100 450 0 0 {name=l51 lab=nc}
N 1100 510 1100 540 {lab=vss}
C {capa.sym} 1280 480 0 0 {name=Cwire_onm value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1280 450 0 0 {name=l52 lab=onm}
N 1280 510 1280 540 {lab=vss}
C {capa.sym} 1460 480 0 0 {name=Cwire_onps value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1460 450 0 0 {name=l53 lab=onps}
N 1460 510 1460 540 {lab=vss}
C {capa.sym} 1640 480 0 0 {name=Cwire_opm value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1640 450 0 0 {name=l54 lab=opm}
N 1640 510 1640 540 {lab=vss}
C {capa.sym} 1820 480 0 0 {name=Cwire_opqs value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1820 450 0 0 {name=l55 lab=opqs}
N 1820 510 1820 540 {lab=vss}
C {capa.sym} 2000 480 0 0 {name=Cwire_outn value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 2000 450 0 0 {name=l56 lab=outn}
N 2000 510 2000 540 {lab=vss}
C {capa.sym} 2180 480 0 0 {name=Cwire_outp value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 2180 450 0 0 {name=l57 lab=outp}
N 2180 510 2180 540 {lab=vss}
C {capa.sym} 2360 480 0 0 {name=Cwire_pb value=5.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 2360 450 0 0 {name=l58 lab=pb}
N 2360 510 2360 540 {lab=vss}
C {capa.sym} 2540 480 0 0 {name=Cwire_pbs value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 2540 450 0 0 {name=l59 lab=pbs}
N 2540 510 2540 540 {lab=vss}
C {capa.sym} 2720 480 0 0 {name=Cwire_pc value=5f m=1 lvs_ignore=open}
C {lab_pin.sym} 2720 450 0 0 {name=l60 lab=pc}
N 2720 510 2720 540 {lab=vss}
C {capa.sym} 2900 480 0 0 {name=Cwire_pfm value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 2900 450 0 0 {name=l61 lab=pfm}
N 2900 510 2900 540 {lab=vss}
C {capa.sym} 3080 480 0 0 {name=Cwire_pos value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3080 450 0 0 {name=l62 lab=pos}
N 3080 510 3080 540 {lab=vss}
C {capa.sym} 3260 480 0 0 {name=Cwire_zc value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 3260 450 0 0 {name=l63 lab=zc}
N 3260 510 3260 540 {lab=vss}
C {capa.sym} 3440 480 0 0 {name=Cwire_zcbs value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3440 450 0 0 {name=l64 lab=zcbs}
N 3440 510 3440 540 {lab=vss}
C {capa.sym} 3620 480 0 0 {name=Cwire_zcs value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 3620 450 0 0 {name=l65 lab=zcs}
N 3620 510 3620 540 {lab=vss}
