v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cdta transconductor} 0 -1060 0 0 0.5 0.5 {}
C {iopin.sym} 100 -700 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} 100 500 0 1 {name=p_vss lab=vss}
C {iopin.sym} 2580 -300 0 1 {name=p_z lab=z}
C {iopin.sym} 4020 -300 0 0 {name=p_vref lab=vref}
C {iopin.sym} 4400 -100 0 0 {name=p_x lab=x}
C {iopin.sym} 100 300 0 1 {name=p_ibias lab=ibias}
N 100 -700 600 -700 {lab=vdd}
N 600 -700 1050 -700 {lab=vdd}
N 1050 -700 1500 -700 {lab=vdd}
N 1500 -700 2200 -700 {lab=vdd}
N 2200 -700 4200 -700 {lab=vdd}
N 100 500 200 500 {lab=vss}
N 200 500 600 500 {lab=vss}
N 600 500 1050 500 {lab=vss}
N 1050 500 1500 500 {lab=vss}
N 1500 500 2200 500 {lab=vss}
N 2200 500 4200 500 {lab=vss}
T {bias input} 120 230 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 220 400 0 1 {name=di W=16 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit diode at 10 uA} 90 392 0 1 0.2 0.2 {}
C {lab_pin.sym} 200 400 0 0 {name=l1 lab=vss}
N 100 300 200 300 {lab=ibias}
N 200 300 200 370 {lab=ibias}
N 200 300 300 300 {lab=ibias}
N 300 300 300 400 {lab=ibias}
N 240 400 300 400 {lab=ibias}
N 300 400 560 400 {lab=ibias}
N 200 430 200 500 {lab=vss}
T {cascode bias} 520 -900 0 0 0.3 0.3 {}
T {Size the pcas diode so the fold sources and the x cascodes
both saturate at 1.62 V from -40 to 125 C.} 520 -860 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 580 -600 0 0 {name=bc W=1.2 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {dense diode
sets fold level} 710 -614 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 -600 0 1 {name=l2 lab=vdd}
N 600 -630 600 -700 {lab=vdd}
N 600 -570 600 -500 {lab=pcas}
N 600 -500 540 -500 {lab=pcas}
N 540 -500 540 -600 {lab=pcas}
N 540 -600 560 -600 {lab=pcas}
N 600 -500 600 100 {lab=pcas}
C {lab_pin.sym} 600 100 0 1 {name=l3 lab=pcas}
N 600 100 600 370 {lab=pcas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 580 400 0 0 {name=bp W=8 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {half unit, 5 uA} 710 392 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 400 0 1 {name=l4 lab=vss}
N 600 430 600 500 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1030 -600 0 0 {name=bn W=4 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {half unit, 5 uA} 1160 -608 0 0 0.2 0.2 {}
C {lab_pin.sym} 1050 -600 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 950 -600 0 0 {name=l6 lab=pb}
N 950 -600 1010 -600 {lab=pb}
N 1050 -630 1050 -700 {lab=vdd}
N 1050 -570 1050 100 {lab=ncas}
C {lab_pin.sym} 1050 100 0 1 {name=l7 lab=ncas}
N 1050 100 1050 300 {lab=ncas}
N 1050 300 1050 370 {lab=ncas}
N 1050 300 980 300 {lab=ncas}
N 980 300 980 400 {lab=ncas}
N 980 400 1010 400 {lab=ncas}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1030 400 0 0 {name=bnd W=0.9 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {dense diode sets
cascode gate} 1160 386 0 0 0.2 0.2 {}
C {lab_pin.sym} 1050 400 0 1 {name=l8 lab=vss}
N 1050 430 1050 500 {lab=vss}
T {fold sources} 1420 -900 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1480 -600 0 0 {name=qd W=8 L=2 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit diode} 1610 -608 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 -600 0 1 {name=l9 lab=vdd}
N 1500 -630 1500 -700 {lab=vdd}
N 1500 -570 1500 -500 {lab=pb}
N 1500 -500 1440 -500 {lab=pb}
N 1440 -500 1440 -600 {lab=pb}
N 1440 -600 1460 -600 {lab=pb}
N 1500 -500 1500 100 {lab=pb}
C {lab_pin.sym} 1500 100 0 1 {name=l10 lab=pb}
N 1500 100 1500 370 {lab=pb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1480 400 0 0 {name=qb W=16 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit copy} 1610 392 0 0 0.2 0.2 {}
C {lab_pin.sym} 1500 400 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1400 400 0 0 {name=l12 lab=ibias}
N 1400 400 1460 400 {lab=ibias}
N 1500 430 1500 500 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 -600 0 1 {name=sz W=40 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {five units,
L=2 for ro at the fold} 2090 -614 0 1 0.2 0.2 {}
C {lab_pin.sym} 2200 -600 0 0 {name=l13 lab=vdd}
N 2200 -630 2200 -700 {lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4180 -600 0 0 {name=sv W=40 L=2 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {five units,
L=2 for ro at the fold} 4310 -614 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 -600 0 1 {name=l14 lab=vdd}
N 4200 -630 4200 -700 {lab=vdd}
N 2240 -600 3200 -600 {lab=pb}
C {lab_pin.sym} 3200 -600 0 1 {name=l15 lab=pb}
N 3200 -600 4160 -600 {lab=pb}
T {fold cascodes} 2800 -560 0 0 0.3 0.3 {}
T {Tie each cascode body to its source so the lower Vth leaves
room for the fold source at 1.62 V.} 2800 -525 0 0 0.2 0.2 {}
N 2200 -570 2200 -480 {lab=fz}
N 2200 -480 2200 -410 {lab=fz}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2220 -380 0 1 {name=cz W=24 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {wide for gm,
short for a fast fold} 2090 -394 0 1 0.2 0.2 {}
N 2200 -410 2200 -380 {lab=fz}
N 2240 -380 2300 -380 {lab=pcas}
C {lab_pin.sym} 2300 -380 0 1 {name=l16 lab=pcas}
N 4200 -570 4200 -480 {lab=fv}
N 4200 -480 4200 -410 {lab=fv}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4180 -380 0 0 {name=cv W=24 L=0.5 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {push output,
wide for gm} 4310 -394 0 0 0.2 0.2 {}
N 4200 -410 4200 -380 {lab=fv}
N 4160 -380 4100 -380 {lab=pcas}
C {lab_pin.sym} 4100 -380 0 0 {name=l17 lab=pcas}
T {input pair} 2760 -400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 -300 0 0 {name=pz W=10.4 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {three bias units,
same density} 2810 -314 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 -300 0 1 {name=l18 lab=vss}
N 2580 -300 2660 -300 {lab=z}
N 2700 -330 2700 -480 {lab=fz}
N 2700 -480 2500 -480 {lab=fz}
C {lab_wire.sym} 2500 -480 0 0 {name=l48 lab=fz}
N 2500 -480 2200 -480 {lab=fz}
N 2700 -270 2700 -160 {lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3920 -300 0 1 {name=pv W=10.4 L=2 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {three bias units,
same density} 3790 -314 0 1 0.2 0.2 {}
C {lab_pin.sym} 3900 -300 0 0 {name=l19 lab=vss}
N 3940 -300 4020 -300 {lab=vref}
N 3900 -330 3900 -480 {lab=fv}
N 3900 -480 4100 -480 {lab=fv}
C {lab_wire.sym} 4100 -480 0 0 {name=l49 lab=fv}
N 4100 -480 4200 -480 {lab=fv}
N 3900 -270 3900 -160 {lab=tail}
T {tail} 2760 -250 0 0 0.3 0.3 {}
T {Scale the tail units and the pair together to 0.99 of the bias unit,
which keeps the pair density and centres gm*R.} 2760 -215 0 0 0.2 0.2 {}
N 2700 -160 2940 -160 {lab=tail}
N 2940 -160 3180 -160 {lab=tail}
N 3180 -160 3420 -160 {lab=tail}
C {lab_wire.sym} 3420 -160 0 0 {name=l53 lab=tail}
N 3420 -160 3660 -160 {lab=tail}
N 3660 -160 3900 -160 {lab=tail}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2680 -40 0 0 {name=t1 W=15.85 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {tail unit,
low Vdsat} 2810 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 2700 -40 0 1 {name=l20 lab=vss}
N 2700 -70 2700 -160 {lab=tail}
N 2660 -40 2660 40 {lab=ibias}
N 2700 -10 2700 80 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2920 -40 0 0 {name=t2 W=15.85 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {tail unit,
low Vdsat} 3050 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 2940 -40 0 1 {name=l21 lab=vss}
N 2940 -70 2940 -160 {lab=tail}
N 2900 -40 2900 40 {lab=ibias}
N 2940 -10 2940 80 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3160 -40 0 0 {name=t3 W=15.85 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {tail unit,
low Vdsat} 3290 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 -40 0 1 {name=l22 lab=vss}
N 3180 -70 3180 -160 {lab=tail}
N 3140 -40 3140 40 {lab=ibias}
N 3180 -10 3180 80 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3400 -40 0 0 {name=t4 W=15.85 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {tail unit,
low Vdsat} 3530 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 3420 -40 0 1 {name=l23 lab=vss}
N 3420 -70 3420 -160 {lab=tail}
N 3380 -40 3380 40 {lab=ibias}
N 3420 -10 3420 80 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3640 -40 0 0 {name=t5 W=15.85 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {tail unit,
low Vdsat} 3770 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 3660 -40 0 1 {name=l24 lab=vss}
N 3660 -70 3660 -160 {lab=tail}
N 3620 -40 3620 40 {lab=ibias}
N 3660 -10 3660 80 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3880 -40 0 0 {name=t6 W=15.85 L=2 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {tail unit,
low Vdsat} 4010 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 3900 -40 0 1 {name=l25 lab=vss}
N 3900 -70 3900 -160 {lab=tail}
N 3860 -40 3860 40 {lab=ibias}
N 3900 -10 3900 80 {lab=vss}
C {lab_pin.sym} 2600 40 0 0 {name=l26 lab=ibias}
N 2600 40 2660 40 {lab=ibias}
N 2660 40 2900 40 {lab=ibias}
N 2900 40 3140 40 {lab=ibias}
N 3140 40 3380 40 {lab=ibias}
N 3380 40 3620 40 {lab=ibias}
N 3620 40 3860 40 {lab=ibias}
N 2700 80 2940 80 {lab=vss}
N 2940 80 3180 80 {lab=vss}
N 3180 80 3420 80 {lab=vss}
N 3420 80 3660 80 {lab=vss}
N 3660 80 3900 80 {lab=vss}
N 3900 80 3980 80 {lab=vss}
C {lab_pin.sym} 3980 80 0 1 {name=l27 lab=vss}
T {pull mirror} 2760 140 0 0 0.3 0.3 {}
N 2200 -350 2200 120 {lab=nd}
N 2200 120 2200 170 {lab=nd}
N 2200 120 2300 120 {lab=nd}
C {lab_wire.sym} 2300 120 0 0 {name=l50 lab=nd}
N 2300 120 2340 120 {lab=nd}
N 2340 120 2340 400 {lab=nd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 200 0 1 {name=ncd W=12 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode,
matches output} 2090 186 0 1 0.2 0.2 {}
C {lab_pin.sym} 2200 200 0 0 {name=l28 lab=vss}
N 2200 230 2200 300 {lab=sd}
C {lab_pin.sym} 2200 300 0 0 {name=l51 lab=sd}
N 2200 300 2200 370 {lab=sd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2220 400 0 1 {name=nd W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {small gate area
for a fast pole} 2090 386 0 1 0.2 0.2 {}
C {lab_pin.sym} 2200 400 0 0 {name=l29 lab=vss}
N 2200 430 2200 500 {lab=vss}
N 2240 200 3200 200 {lab=ncas}
C {lab_pin.sym} 3200 200 0 1 {name=l30 lab=ncas}
N 3200 200 4160 200 {lab=ncas}
N 2240 400 2340 400 {lab=nd}
N 2340 400 4160 400 {lab=nd}
N 4200 -350 4200 -100 {lab=x}
N 4200 -100 4200 170 {lab=x}
N 4200 -100 4400 -100 {lab=x}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4180 200 0 0 {name=ncs W=12 L=1 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {L=1 for r_x} 4310 192 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 200 0 1 {name=l31 lab=vss}
N 4200 230 4200 300 {lab=sx}
C {lab_pin.sym} 4200 300 0 1 {name=l52 lab=sx}
N 4200 300 4200 370 {lab=sx}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4180 400 0 0 {name=ns W=12 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {matches input} 4310 392 0 0 0.2 0.2 {}
C {lab_pin.sym} 4200 400 0 1 {name=l32 lab=vss}
N 4200 430 4200 500 {lab=vss}
T {estimated wire loads} 4740 -500 0 0 0.3 0.3 {}
T {1 fF plus 0.5 fF a device terminal, left open by LVS} 4740 -465 0 0 0.2 0.2 {}
C {capa.sym} 4800 -300 0 0 {name=Cwire_fv value=2.5f m=1 lvs_ignore=open}
N 4800 -330 4800 -370 {lab=fv}
C {lab_pin.sym} 4800 -370 0 1 {name=l33 lab=fv}
N 4800 -270 4800 -220 {lab=vss}
C {capa.sym} 5000 -300 0 0 {name=Cwire_fz value=2.5f m=1 lvs_ignore=open}
N 5000 -330 5000 -370 {lab=fz}
C {lab_pin.sym} 5000 -370 0 1 {name=l34 lab=fz}
N 5000 -270 5000 -220 {lab=vss}
C {capa.sym} 5200 -300 0 0 {name=Cwire_ibias value=6f m=1 lvs_ignore=open}
N 5200 -330 5200 -370 {lab=ibias}
C {lab_pin.sym} 5200 -370 0 1 {name=l35 lab=ibias}
N 5200 -270 5200 -220 {lab=vss}
C {capa.sym} 5400 -300 0 0 {name=Cwire_ncas value=3.5f m=1 lvs_ignore=open}
N 5400 -330 5400 -370 {lab=ncas}
C {lab_pin.sym} 5400 -370 0 1 {name=l36 lab=ncas}
N 5400 -270 5400 -220 {lab=vss}
C {capa.sym} 5600 -300 0 0 {name=Cwire_nd value=3f m=1 lvs_ignore=open}
N 5600 -330 5600 -370 {lab=nd}
C {lab_pin.sym} 5600 -370 0 1 {name=l37 lab=nd}
N 5600 -270 5600 -220 {lab=vss}
C {capa.sym} 5800 -300 0 0 {name=Cwire_pb value=4f m=1 lvs_ignore=open}
N 5800 -330 5800 -370 {lab=pb}
C {lab_pin.sym} 5800 -370 0 1 {name=l38 lab=pb}
N 5800 -270 5800 -220 {lab=vss}
C {capa.sym} 6000 -300 0 0 {name=Cwire_pcas value=3.5f m=1 lvs_ignore=open}
N 6000 -330 6000 -370 {lab=pcas}
C {lab_pin.sym} 6000 -370 0 1 {name=l39 lab=pcas}
N 6000 -270 6000 -220 {lab=vss}
C {lab_pin.sym} 4740 -220 0 0 {name=l40 lab=vss}
N 4740 -220 4800 -220 {lab=vss}
N 4800 -220 5000 -220 {lab=vss}
N 5000 -220 5200 -220 {lab=vss}
N 5200 -220 5400 -220 {lab=vss}
N 5400 -220 5600 -220 {lab=vss}
N 5600 -220 5800 -220 {lab=vss}
N 5800 -220 6000 -220 {lab=vss}
C {capa.sym} 4800 100 0 0 {name=Cwire_sd value=2f m=1 lvs_ignore=open}
N 4800 70 4800 30 {lab=sd}
C {lab_pin.sym} 4800 30 0 1 {name=l41 lab=sd}
N 4800 130 4800 180 {lab=vss}
C {capa.sym} 5000 100 0 0 {name=Cwire_sx value=2f m=1 lvs_ignore=open}
N 5000 70 5000 30 {lab=sx}
C {lab_pin.sym} 5000 30 0 1 {name=l42 lab=sx}
N 5000 130 5000 180 {lab=vss}
C {capa.sym} 5200 100 0 0 {name=Cwire_tail value=5f m=1 lvs_ignore=open}
N 5200 70 5200 30 {lab=tail}
C {lab_pin.sym} 5200 30 0 1 {name=l43 lab=tail}
N 5200 130 5200 180 {lab=vss}
C {capa.sym} 5400 100 0 0 {name=Cwire_vref value=1.5f m=1 lvs_ignore=open}
N 5400 70 5400 30 {lab=vref}
C {lab_pin.sym} 5400 30 0 1 {name=l44 lab=vref}
N 5400 130 5400 180 {lab=vss}
C {capa.sym} 5600 100 0 0 {name=Cwire_x value=2f m=1 lvs_ignore=open}
N 5600 70 5600 30 {lab=x}
C {lab_pin.sym} 5600 30 0 1 {name=l45 lab=x}
N 5600 130 5600 180 {lab=vss}
C {capa.sym} 5800 100 0 0 {name=Cwire_z value=1.5f m=1 lvs_ignore=open}
N 5800 70 5800 30 {lab=z}
C {lab_pin.sym} 5800 30 0 1 {name=l46 lab=z}
N 5800 130 5800 180 {lab=vss}
C {lab_pin.sym} 4740 180 0 0 {name=l47 lab=vss}
N 4740 180 4800 180 {lab=vss}
N 4800 180 5000 180 {lab=vss}
N 5000 180 5200 180 {lab=vss}
N 5200 180 5400 180 {lab=vss}
N 5400 180 5600 180 {lab=vss}
N 5600 180 5800 180 {lab=vss}
