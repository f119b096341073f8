v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input current mux} -400 -560 0 0 0.6 0.6 {}
C {iopin.sym} -400 -300 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -400 -260 0 0 {name=p_vss lab=vss}
C {iopin.sym} -400 -220 0 0 {name=p_iin lab=iin}
C {iopin.sym} -400 -180 0 0 {name=p_p lab=p}
C {iopin.sym} -400 -140 0 0 {name=p_x lab=x}
C {iopin.sym} -400 -100 0 0 {name=p_z lab=z}
C {iopin.sym} -400 -60 0 0 {name=p_c_p lab=c_p}
C {iopin.sym} -400 -20 0 0 {name=p_c_x lab=c_x}
C {iopin.sym} -400 20 0 0 {name=p_c_x2 lab=c_x2}
C {iopin.sym} -400 60 0 0 {name=p_c_xn lab=c_xn}
C {iopin.sym} -400 100 0 0 {name=p_c_zn lab=c_zn}
C {iopin.sym} -400 140 0 0 {name=p_cb_p lab=cb_p}
C {iopin.sym} -400 180 0 0 {name=p_cb_x lab=cb_x}
C {iopin.sym} -400 220 0 0 {name=p_cb_x2 lab=cb_x2}
C {iopin.sym} -400 260 0 0 {name=p_cb_xn lab=cb_xn}
C {iopin.sym} -400 300 0 0 {name=p_cb_zn lab=cb_zn}
C {iopin.sym} -400 340 0 0 {name=p_ibias lab=ibias}
T {reference diode} 0 -440 0 0 0.4 0.4 {}
T {pfet bias} 380 -440 0 0 0.4 0.4 {}
T {cascode bias} 720 -440 0 0 0.4 0.4 {}
N 0 -300 440 -300 {lab=vdd}
N 440 -300 780 -300 {lab=vdd}
N 780 -300 1120 -300 {lab=vdd}
N 1120 -300 1460 -300 {lab=vdd}
C {lab_pin.sym} 0 -300 0 0 {name=l1 lab=vdd}
N 0 460 100 460 {lab=vss}
N 100 460 440 460 {lab=vss}
N 440 460 780 460 {lab=vss}
N 780 460 1120 460 {lab=vss}
C {lab_pin.sym} 0 460 0 0 {name=l2 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 120 320 0 1 {name=Mref W=24 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit sink at 15 uA, W/L as at 10 uA;
the area holds the zn offset
at the higher current} 90 346 0 1 0.2 0.2 {}
N 100 320 100 350 {lab=vss}
N 100 350 100 460 {lab=vss}
N 100 290 100 260 {lab=ibias}
N 100 260 20 260 {lab=ibias}
C {lab_pin.sym} 20 260 0 0 {name=l3 lab=ibias}
N 100 260 180 260 {lab=ibias}
N 180 260 180 320 {lab=ibias}
N 140 320 180 320 {lab=ibias}
N 180 320 400 320 {lab=ibias}
N 400 320 400 400 {lab=ibias}
N 400 400 740 400 {lab=ibias}
N 740 400 740 320 {lab=ibias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 420 -200 0 0 {name=Mpb W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit pfet source diode} 470 -174 0 0 0.2 0.2 {}
N 440 -200 440 -230 {lab=vdd}
N 440 -230 440 -300 {lab=vdd}
N 440 -170 440 -140 {lab=pb}
N 440 -140 440 170 {lab=pb}
N 440 -140 380 -140 {lab=pb}
N 380 -140 380 -200 {lab=pb}
N 380 -200 400 -200 {lab=pb}
C {lab_wire.sym} 440 0 0 0 {name=l4 lab=pb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 200 0 0 {name=Mpbnc W=16 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, same Vds as
the cascoded sinks} 470 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 400 200 0 0 {name=l5 lab=nc}
C {lab_pin.sym} 440 200 0 1 {name=l6 lab=vss}
N 440 230 440 290 {lab=pbs}
C {lab_wire.sym} 440 260 0 0 {name=l7 lab=pbs}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 420 320 0 0 {name=Mpbn W=24 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit sink} 470 346 0 0 0.2 0.2 {}
N 440 320 440 350 {lab=vss}
N 440 350 440 460 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 760 -200 0 0 {name=Mpcd W=1.2 L=1.6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {weak diode sets pfet
cascode gates; W=1.2 gives
Mp1c more Vds at fast, wider
starves Mp1a at slow} 810 -174 0 0 0.2 0.2 {}
N 780 -200 780 -230 {lab=vdd}
N 780 -230 780 -300 {lab=vdd}
N 780 -170 780 -140 {lab=pc}
N 780 -140 780 290 {lab=pc}
N 780 -140 720 -140 {lab=pc}
N 720 -140 720 -200 {lab=pc}
N 720 -200 740 -200 {lab=pc}
C {lab_wire.sym} 780 0 0 0 {name=l8 lab=pc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 760 320 0 0 {name=Mpcn W=12 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {half unit, 7.5 uA} 810 346 0 0 0.2 0.2 {}
N 780 320 780 350 {lab=vss}
N 780 350 780 460 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1100 -200 0 0 {name=Mncp W=8 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {half unit, 7.5 uA} 1150 -174 0 0 0.2 0.2 {}
N 1120 -200 1120 -230 {lab=vdd}
N 1120 -230 1120 -300 {lab=vdd}
C {lab_pin.sym} 1080 -200 0 0 {name=l9 lab=pb}
N 1120 -170 1120 120 {lab=ngc}
N 1120 120 1120 170 {lab=ngc}
N 1120 120 1060 120 {lab=ngc}
N 1060 120 1060 200 {lab=ngc}
N 1060 200 1080 200 {lab=ngc}
C {lab_wire.sym} 1120 0 0 0 {name=l10 lab=ngc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 200 0 0 {name=Mngd W=32 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {one Vgs above nc for
the folded gate} 1150 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 1120 200 0 1 {name=l11 lab=vss}
N 1120 230 1120 260 {lab=nc}
N 1120 260 1120 290 {lab=nc}
N 1120 260 1060 260 {lab=nc}
N 1060 260 1060 320 {lab=nc}
N 1060 320 1080 320 {lab=nc}
N 1120 260 1460 260 {lab=nc}
C {lab_wire.sym} 1300 260 0 0 {name=l12 lab=nc}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 320 0 0 {name=Mncd W=1 L=1.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {weak diode sets nfet
cascode gates} 1150 346 0 0 0.2 0.2 {}
N 1120 320 1120 350 {lab=vss}
N 1120 350 1120 460 {lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1440 -200 0 0 {name=Mncs W=0.42 L=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
T {trickle that starts the
cascode bias loop, L=10 as
L=20 leaves its model bin} 1490 -174 0 0 0.2 0.2 {}
N 1460 -200 1460 -230 {lab=vdd}
N 1460 -230 1460 -300 {lab=vdd}
C {lab_pin.sym} 1420 -200 0 0 {name=l13 lab=vss}
N 1460 -170 1460 260 {lab=nc}
T {booster} 1800 -440 0 0 0.4 0.4 {}
T {input mirror} 2460 -440 0 0 0.4 0.4 {}
T {common gate input} 2800 20 0 0 0.4 0.4 {}
T {input sink} 2800 170 0 0 0.4 0.4 {}
N 1800 -300 2140 -300 {lab=vdd}
N 2140 -300 2560 -300 {lab=vdd}
N 2560 -300 2720 -300 {lab=vdd}
C {lab_pin.sym} 1800 -300 0 0 {name=l14 lab=vdd}
N 1800 460 1880 460 {lab=vss}
N 1880 460 2140 460 {lab=vss}
N 2140 460 2560 460 {lab=vss}
N 2560 460 2720 460 {lab=vss}
C {lab_pin.sym} 1800 460 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 200 0 0 {name=Mvrc W=2.5 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {common gate replica
at the same density} 1910 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 200 0 1 {name=l16 lab=vss}
N 2140 0 1880 0 {lab=gin}
N 1880 0 1880 120 {lab=gin}
N 1880 120 1880 170 {lab=gin}
N 1880 120 1820 120 {lab=gin}
N 1820 120 1820 200 {lab=gin}
N 1820 200 1840 200 {lab=gin}
N 1880 230 1880 260 {lab=vrm}
N 1880 260 1880 290 {lab=vrm}
N 1880 260 1820 260 {lab=vrm}
N 1820 260 1820 320 {lab=vrm}
N 1820 320 1840 320 {lab=vrm}
C {lab_wire.sym} 1850 260 0 0 {name=l17 lab=vrm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1860 320 0 0 {name=Mvrb W=1.5 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {booster replica at
the same density} 1910 346 0 0 0.2 0.2 {}
N 1880 320 1880 350 {lab=vss}
N 1880 350 1880 460 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2120 -200 0 0 {name=Mbld W=12 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {11 uA, booster and its
replica load} 2170 -174 0 0 0.2 0.2 {}
N 2140 -200 2140 -230 {lab=vdd}
N 2140 -230 2140 -300 {lab=vdd}
C {lab_pin.sym} 2100 -200 0 0 {name=l18 lab=pb}
N 2140 -170 2140 0 {lab=gin}
N 2140 0 2140 60 {lab=gin}
N 2140 60 2140 100 {lab=gin}
N 2140 60 2520 60 {lab=gin}
C {lab_wire.sym} 2300 60 0 0 {name=l19 lab=gin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2160 130 0 1 {name=Mbst W=6 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {W=6 sets iin 30 mV lower for
Mcgin; small gm for the loop} 2130 156 0 1 0.2 0.2 {}
N 2140 130 2140 160 {lab=vss}
N 2140 160 2140 460 {lab=vss}
N 2180 130 2560 130 {lab=iin}
C {lab_wire.sym} 2360 130 0 0 {name=l20 lab=iin}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2580 -200 0 1 {name=Mp1a W=15 L=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit pfet mirror, L=1.2 for
match at 15 uA} 2550 -174 0 1 0.2 0.2 {}
C {lab_pin.sym} 2560 -200 0 0 {name=l223 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2560 -265 0 1 {name=Rp1a W=1 L=7 model=res_high_po spiceprefix=X mult=1}
T {degeneration, as Rp1b} 2530 -290 0 1 0.2 0.2 {}
N 2560 -300 2560 -295 {lab=vdd}
N 2560 -235 2560 -230 {lab=rp1a}
C {lab_wire.sym} 2560 -232 0 0 {name=l233 lab=rp1a}
C {lab_pin.sym} 2580 -265 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2700 -200 0 0 {name=Mp1b W=15 L=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit pfet mirror, L=1.2 for
match at 15 uA} 2750 -174 0 0 0.2 0.2 {}
C {lab_pin.sym} 2720 -200 0 1 {name=l225 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2720 -265 0 0 {name=Rp1b W=1 L=7 model=res_high_po spiceprefix=X mult=1}
T {2.5 kOhm, 38 mV: more
leaves Mcgin in deep triode
at the slow all-pass peak} 2750 -290 0 0 0.2 0.2 {}
N 2720 -300 2720 -295 {lab=vdd}
N 2720 -235 2720 -230 {lab=rp1b}
C {lab_wire.sym} 2720 -232 0 0 {name=l234 lab=rp1b}
C {lab_pin.sym} 2700 -265 0 0 {name=l226 lab=vss}
N 2600 -200 2640 -200 {lab=gp}
N 2640 -200 2680 -200 {lab=gp}
N 2560 -170 2560 -140 {lab=p1s}
N 2560 -140 2560 -110 {lab=p1s}
N 2560 -140 2720 -140 {lab=p1s}
N 2720 -140 2720 -170 {lab=p1s}
C {lab_wire.sym} 2600 -140 0 0 {name=l21 lab=p1s}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2540 -80 0 0 {name=Mp1c W=32 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode for two units} 2500 -54 0 1 0.2 0.2 {}
C {lab_pin.sym} 2520 -80 0 0 {name=l22 lab=pc}
C {lab_pin.sym} 2560 -80 0 1 {name=l23 lab=vdd}
N 2560 -50 2560 -20 {lab=gp}
N 2560 -20 2560 30 {lab=gp}
N 2560 -20 2640 -20 {lab=gp}
N 2640 -20 2640 -200 {lab=gp}
C {lab_wire.sym} 2600 -20 0 0 {name=l24 lab=gp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 60 0 0 {name=Mcgin W=20 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {weak inversion for
gm at 30 uA} 2590 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 2560 60 0 1 {name=l25 lab=vss}
N 2560 90 2560 130 {lab=iin}
N 2560 130 2560 170 {lab=iin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2540 200 0 0 {name=Msinkc W=32 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, sink current within 1%} 2590 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 2520 200 0 0 {name=l26 lab=nc}
C {lab_pin.sym} 2560 200 0 1 {name=l27 lab=vss}
N 2560 230 2560 260 {lab=sinks}
N 2560 260 2560 290 {lab=sinks}
N 2560 260 2720 260 {lab=sinks}
N 2720 260 2720 290 {lab=sinks}
C {lab_wire.sym} 2640 260 0 0 {name=l28 lab=sinks}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2580 320 0 1 {name=Msink1 W=24 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit sink, area of
the reference} 2550 346 0 1 0.2 0.2 {}
N 2560 320 2560 350 {lab=vss}
N 2560 350 2560 460 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2700 320 0 0 {name=Msink2 W=24 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit sink, area of
the reference} 2750 346 0 0 0.2 0.2 {}
N 2720 320 2720 350 {lab=vss}
N 2720 350 2720 460 {lab=vss}
N 2600 320 2680 320 {lab=ibias}
C {lab_wire.sym} 2640 320 0 0 {name=l29 lab=ibias}
T {second stage feed} 2980 -440 0 0 0.4 0.4 {}
N 2980 -300 3060 -300 {lab=vdd}
C {lab_pin.sym} 2980 -300 0 0 {name=l30 lab=vdd}
N 2980 460 3060 460 {lab=vss}
C {lab_pin.sym} 2980 460 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 -200 0 0 {name=Mn2f W=15 L=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit pfet mirror, half scale} 3090 -174 0 0 0.2 0.2 {}
C {lab_pin.sym} 3060 -200 0 1 {name=l227 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 3060 -265 0 0 {name=Rn2f W=1 L=7 model=res_high_po spiceprefix=X mult=1}
T {degeneration, as Rp1b} 3090 -290 0 0 0.2 0.2 {}
N 3060 -300 3060 -295 {lab=vdd}
N 3060 -235 3060 -230 {lab=rn2f}
C {lab_wire.sym} 3060 -232 0 0 {name=l235 lab=rn2f}
C {lab_pin.sym} 3040 -265 0 0 {name=l228 lab=vss}
C {lab_pin.sym} 3020 -200 0 0 {name=l32 lab=gp}
N 3060 -170 3060 -110 {lab=n2fs}
C {lab_wire.sym} 3060 -140 0 0 {name=l33 lab=n2fs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3040 -80 0 0 {name=Mn2fc W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 3090 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 -80 0 0 {name=l34 lab=pc}
C {lab_pin.sym} 3060 -80 0 1 {name=l35 lab=vdd}
N 3060 -50 3060 120 {lab=gn2}
N 3060 120 3060 170 {lab=gn2}
N 3060 120 2960 120 {lab=gn2}
N 2960 120 2960 320 {lab=gn2}
N 2960 320 3020 320 {lab=gn2}
C {lab_wire.sym} 3060 40 0 0 {name=l36 lab=gn2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 200 0 0 {name=Mn2c W=16 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode} 3090 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 3020 200 0 0 {name=l37 lab=nc}
C {lab_pin.sym} 3060 200 0 1 {name=l38 lab=vss}
N 3060 230 3060 290 {lab=n2s}
C {lab_wire.sym} 3060 260 0 0 {name=l39 lab=n2s}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 320 0 0 {name=Mn2 W=4.8 L=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit nfet mirror diode, L=1.2:
its pole stays past 10 f0 at fast} 3090 346 0 0 0.2 0.2 {}
N 3060 320 3060 350 {lab=vss}
N 3060 350 3060 460 {lab=vss}
T {p copy} 3420 -440 0 0 0.4 0.4 {}
N 3420 -300 3500 -300 {lab=vdd}
C {lab_pin.sym} 3420 -300 0 0 {name=l40 lab=vdd}
N 3420 460 3500 460 {lab=vss}
C {lab_pin.sym} 3420 460 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 -200 0 0 {name=Mcpp W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit DC cancel} 3530 -174 0 0 0.2 0.2 {}
N 3500 -200 3500 -230 {lab=vdd}
N 3500 -230 3500 -300 {lab=vdd}
C {lab_pin.sym} 3460 -200 0 0 {name=l42 lab=pb}
N 3500 -170 3500 -110 {lab=cps}
C {lab_wire.sym} 3500 -140 0 0 {name=l43 lab=cps}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3480 -80 0 0 {name=Mcppc W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 3530 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 -80 0 0 {name=l44 lab=pc}
C {lab_pin.sym} 3500 -80 0 1 {name=l45 lab=vdd}
N 3500 -50 3500 0 {lab=cp}
N 3500 0 3500 170 {lab=cp}
N 3500 0 3660 0 {lab=cp}
N 3660 0 3820 0 {lab=cp}
N 3660 0 3660 30 {lab=cp}
N 3820 0 3820 30 {lab=cp}
C {lab_wire.sym} 3580 0 0 0 {name=l46 lab=cp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3640 60 0 0 {name=Mswp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {switch} 3670 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 3620 60 0 0 {name=l47 lab=c_p}
C {lab_pin.sym} 3660 60 0 1 {name=l48 lab=vss}
N 3660 90 3660 130 {lab=p}
C {lab_pin.sym} 3660 130 0 1 {name=l49 lab=p}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3800 60 0 0 {name=Mdmp W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {dump switch} 3830 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 3780 60 0 0 {name=l50 lab=cb_p}
C {lab_pin.sym} 3820 60 0 1 {name=l51 lab=vss}
N 3820 90 3820 130 {lab=dpz}
C {lab_pin.sym} 3820 130 0 1 {name=l52 lab=dpz}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 200 0 0 {name=Mcpnc W=16 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode} 3530 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 200 0 0 {name=l53 lab=nc}
C {lab_pin.sym} 3500 200 0 1 {name=l54 lab=vss}
N 3500 230 3500 290 {lab=cpm}
C {lab_wire.sym} 3500 260 0 0 {name=l55 lab=cpm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3480 320 0 0 {name=Mcpn W=4.8 L=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit nfet mirror, L=1.2 trades
match against the gn2 pole} 3530 346 0 0 0.2 0.2 {}
C {lab_pin.sym} 3460 320 0 0 {name=l56 lab=gn2}
N 3500 320 3500 350 {lab=vss}
N 3500 350 3500 460 {lab=vss}
T {x copy} 4020 -440 0 0 0.4 0.4 {}
N 4020 -300 4100 -300 {lab=vdd}
C {lab_pin.sym} 4020 -300 0 0 {name=l57 lab=vdd}
N 4020 460 4100 460 {lab=vss}
C {lab_pin.sym} 4020 460 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4080 -200 0 0 {name=Mcxp W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit DC cancel} 4130 -174 0 0 0.2 0.2 {}
N 4100 -200 4100 -230 {lab=vdd}
N 4100 -230 4100 -300 {lab=vdd}
C {lab_pin.sym} 4060 -200 0 0 {name=l59 lab=pb}
N 4100 -170 4100 -110 {lab=cxs}
C {lab_wire.sym} 4100 -140 0 0 {name=l60 lab=cxs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4080 -80 0 0 {name=Mcxpc W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 4130 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 4060 -80 0 0 {name=l61 lab=pc}
C {lab_pin.sym} 4100 -80 0 1 {name=l62 lab=vdd}
N 4100 -50 4100 0 {lab=cx}
N 4100 0 4100 170 {lab=cx}
N 4100 0 4260 0 {lab=cx}
N 4260 0 4420 0 {lab=cx}
N 4260 0 4260 30 {lab=cx}
N 4420 0 4420 30 {lab=cx}
C {lab_wire.sym} 4180 0 0 0 {name=l63 lab=cx}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4240 60 0 0 {name=Mswx W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {switch} 4270 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 4220 60 0 0 {name=l64 lab=c_x}
C {lab_pin.sym} 4260 60 0 1 {name=l65 lab=vss}
N 4260 90 4260 130 {lab=x}
C {lab_pin.sym} 4260 130 0 1 {name=l66 lab=x}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4400 60 0 0 {name=Mdmx W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {dump switch} 4430 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 4380 60 0 0 {name=l67 lab=cb_x}
C {lab_pin.sym} 4420 60 0 1 {name=l68 lab=vss}
N 4420 90 4420 130 {lab=dx}
C {lab_pin.sym} 4420 130 0 1 {name=l69 lab=dx}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4080 200 0 0 {name=Mcxnc W=16 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode} 4130 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 4060 200 0 0 {name=l70 lab=nc}
C {lab_pin.sym} 4100 200 0 1 {name=l71 lab=vss}
N 4100 230 4100 290 {lab=cxm}
C {lab_wire.sym} 4100 260 0 0 {name=l72 lab=cxm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4080 320 0 0 {name=Mcxn W=4.8 L=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit nfet mirror, L=1.2 trades
match against the gn2 pole} 4130 346 0 0 0.2 0.2 {}
C {lab_pin.sym} 4060 320 0 0 {name=l73 lab=gn2}
N 4100 320 4100 350 {lab=vss}
N 4100 350 4100 460 {lab=vss}
T {x2 copy} 4620 -440 0 0 0.4 0.4 {}
N 4620 -300 4700 -300 {lab=vdd}
C {lab_pin.sym} 4620 -300 0 0 {name=l74 lab=vdd}
N 4620 460 4700 460 {lab=vss}
C {lab_pin.sym} 4620 460 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4680 -200 0 0 {name=Mcx2p W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit DC cancel} 4730 -174 0 0 0.2 0.2 {}
N 4700 -200 4700 -230 {lab=vdd}
N 4700 -230 4700 -300 {lab=vdd}
C {lab_pin.sym} 4660 -200 0 0 {name=l76 lab=pb}
N 4700 -170 4700 -110 {lab=cx2s}
C {lab_wire.sym} 4700 -140 0 0 {name=l77 lab=cx2s}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 4680 -80 0 0 {name=Mcx2pc W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 4730 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 4660 -80 0 0 {name=l78 lab=pc}
C {lab_pin.sym} 4700 -80 0 1 {name=l79 lab=vdd}
N 4700 -50 4700 0 {lab=cx2}
N 4700 0 4700 170 {lab=cx2}
N 4700 0 4860 0 {lab=cx2}
N 4860 0 5020 0 {lab=cx2}
N 4860 0 4860 30 {lab=cx2}
N 5020 0 5020 30 {lab=cx2}
C {lab_wire.sym} 4780 0 0 0 {name=l80 lab=cx2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4840 60 0 0 {name=Mswx2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {switch} 4870 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 4820 60 0 0 {name=l81 lab=c_x2}
C {lab_pin.sym} 4860 60 0 1 {name=l82 lab=vss}
N 4860 90 4860 130 {lab=x}
C {lab_pin.sym} 4860 130 0 1 {name=l83 lab=x}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5000 60 0 0 {name=Mdmx2 W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {dump switch} 5030 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 4980 60 0 0 {name=l84 lab=cb_x2}
C {lab_pin.sym} 5020 60 0 1 {name=l85 lab=vss}
N 5020 90 5020 130 {lab=dxn}
C {lab_pin.sym} 5020 130 0 1 {name=l86 lab=dxn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4680 200 0 0 {name=Mcx2nc W=16 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode} 4730 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 4660 200 0 0 {name=l87 lab=nc}
C {lab_pin.sym} 4700 200 0 1 {name=l88 lab=vss}
N 4700 230 4700 290 {lab=cx2m}
C {lab_wire.sym} 4700 260 0 0 {name=l89 lab=cx2m}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4680 320 0 0 {name=Mcx2n W=4.8 L=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit nfet mirror, L=1.2 trades
match against the gn2 pole} 4730 346 0 0 0.2 0.2 {}
C {lab_pin.sym} 4660 320 0 0 {name=l90 lab=gn2}
N 4700 320 4700 350 {lab=vss}
N 4700 350 4700 460 {lab=vss}
T {xn copy} 5220 -440 0 0 0.4 0.4 {}
N 5220 -300 5300 -300 {lab=vdd}
C {lab_pin.sym} 5220 -300 0 0 {name=l91 lab=vdd}
N 5220 460 5300 460 {lab=vss}
C {lab_pin.sym} 5220 460 0 0 {name=l92 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5280 -200 0 0 {name=Mcxnp W=15 L=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit pfet mirror, half scale} 5330 -174 0 0 0.2 0.2 {}
C {lab_pin.sym} 5300 -200 0 1 {name=l229 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 5300 -265 0 0 {name=Rcxnp W=1 L=7 model=res_high_po spiceprefix=X mult=1}
T {degeneration, as Rp1b} 5330 -290 0 0 0.2 0.2 {}
N 5300 -300 5300 -295 {lab=vdd}
N 5300 -235 5300 -230 {lab=rcxnp}
C {lab_wire.sym} 5300 -232 0 0 {name=l236 lab=rcxnp}
C {lab_pin.sym} 5280 -265 0 0 {name=l230 lab=vss}
C {lab_pin.sym} 5260 -200 0 0 {name=l93 lab=gp}
N 5300 -170 5300 -110 {lab=cxns}
C {lab_wire.sym} 5300 -140 0 0 {name=l94 lab=cxns}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5280 -80 0 0 {name=Mcxnpc W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 5330 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 5260 -80 0 0 {name=l95 lab=pc}
C {lab_pin.sym} 5300 -80 0 1 {name=l96 lab=vdd}
N 5300 -50 5300 0 {lab=cxn}
N 5300 0 5300 170 {lab=cxn}
N 5300 0 5460 0 {lab=cxn}
N 5460 0 5620 0 {lab=cxn}
N 5460 0 5460 30 {lab=cxn}
N 5620 0 5620 30 {lab=cxn}
C {lab_wire.sym} 5380 0 0 0 {name=l97 lab=cxn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5440 60 0 0 {name=Mswxn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {switch} 5470 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 5420 60 0 0 {name=l98 lab=c_xn}
C {lab_pin.sym} 5460 60 0 1 {name=l99 lab=vss}
N 5460 90 5460 130 {lab=x}
C {lab_pin.sym} 5460 130 0 1 {name=l100 lab=x}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5600 60 0 0 {name=Mdmxn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {dump switch} 5630 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 5580 60 0 0 {name=l101 lab=cb_xn}
C {lab_pin.sym} 5620 60 0 1 {name=l102 lab=vss}
N 5620 90 5620 130 {lab=dxn}
C {lab_pin.sym} 5620 130 0 1 {name=l103 lab=dxn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5280 200 0 0 {name=Mcxnnc W=16 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode} 5330 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 5260 200 0 0 {name=l104 lab=nc}
C {lab_pin.sym} 5300 200 0 1 {name=l105 lab=vss}
N 5300 230 5300 290 {lab=cxnm}
C {lab_wire.sym} 5300 260 0 0 {name=l106 lab=cxnm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5280 320 0 0 {name=Mcxnn W=24 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit DC cancel} 5330 346 0 0 0.2 0.2 {}
C {lab_pin.sym} 5260 320 0 0 {name=l107 lab=ibias}
N 5300 320 5300 350 {lab=vss}
N 5300 350 5300 460 {lab=vss}
T {zn copy} 5820 -480 0 0 0.4 0.4 {}
T {Fold through a common gate whose source node is loaded like gn2, so zn passes as many poles as p and x.} 5820 -420 0 0 0.25 0.25 {}
N 5820 -300 5900 -300 {lab=vdd}
N 5900 -300 6320 -300 {lab=vdd}
C {lab_pin.sym} 5820 -300 0 0 {name=l108 lab=vdd}
N 5820 460 5900 460 {lab=vss}
N 5900 460 6060 460 {lab=vss}
C {lab_pin.sym} 5820 460 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5880 -200 0 0 {name=Mczp W=15 L=1.2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit pfet mirror, half scale} 5930 -174 0 0 0.2 0.2 {}
C {lab_pin.sym} 5900 -200 0 1 {name=l231 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 5900 -265 0 0 {name=Rczp W=1 L=7 model=res_high_po spiceprefix=X mult=1}
T {degeneration, as Rp1b} 5930 -290 0 0 0.2 0.2 {}
N 5900 -300 5900 -295 {lab=vdd}
N 5900 -235 5900 -230 {lab=rczp}
C {lab_wire.sym} 5900 -232 0 0 {name=l237 lab=rczp}
C {lab_pin.sym} 5880 -265 0 0 {name=l232 lab=vss}
C {lab_pin.sym} 5860 -200 0 0 {name=l110 lab=gp}
N 5900 -170 5900 -110 {lab=czs}
C {lab_wire.sym} 5900 -140 0 0 {name=l111 lab=czs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 5880 -80 0 0 {name=Mczpc W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 5930 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 5860 -80 0 0 {name=l112 lab=pc}
C {lab_pin.sym} 5900 -80 0 1 {name=l113 lab=vdd}
N 5900 -50 5900 0 {lab=za}
N 5900 0 5900 170 {lab=za}
N 5900 0 6220 0 {lab=za}
N 6220 0 6220 140 {lab=za}
N 6220 140 6320 140 {lab=za}
C {lab_wire.sym} 6060 0 0 0 {name=l114 lab=za}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5880 200 0 0 {name=Mzsc W=32 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, keeps fold loss under 0.1%} 5930 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 5860 200 0 0 {name=l115 lab=nc}
C {lab_pin.sym} 5900 200 0 1 {name=l116 lab=vss}
N 5900 230 5900 260 {lab=zsm}
N 5900 260 5900 290 {lab=zsm}
N 5900 260 6060 260 {lab=zsm}
N 6060 260 6060 290 {lab=zsm}
C {lab_wire.sym} 5980 260 0 0 {name=l117 lab=zsm}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 5920 320 0 1 {name=Mzs1 W=24 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit fold sink, area
of the reference} 5890 346 0 1 0.2 0.2 {}
N 5900 320 5900 350 {lab=vss}
N 5900 350 5900 460 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6040 320 0 0 {name=Mzs2 W=24 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit fold sink, area
of the reference} 6090 346 0 0 0.2 0.2 {}
N 6060 320 6060 350 {lab=vss}
N 6060 350 6060 460 {lab=vss}
N 5940 320 6020 320 {lab=ibias}
C {lab_wire.sym} 5980 320 0 0 {name=l118 lab=ibias}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 -200 0 0 {name=Mzcp W=48 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {zn DC cancel on its own
diode, area for the offset} 6350 -174 0 0 0.2 0.2 {}
N 6320 -200 6320 -230 {lab=vdd}
N 6320 -230 6320 -300 {lab=vdd}
C {lab_pin.sym} 6280 -200 0 0 {name=l119 lab=pbz}
N 6320 -170 6320 -110 {lab=czns}
C {lab_wire.sym} 6320 -140 0 0 {name=l120 lab=czns}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6300 -80 0 0 {name=Mzcpc W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 6350 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 6280 -80 0 0 {name=l121 lab=pc}
C {lab_pin.sym} 6320 -80 0 1 {name=l122 lab=vdd}
N 6320 -50 6320 0 {lab=czn}
N 6320 0 6320 50 {lab=czn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 80 0 0 {name=Mzcg W=4.8 L=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {dummy stage, same device
as the nfet mirror} 6350 106 0 0 0.2 0.2 {}
C {lab_pin.sym} 6280 80 0 0 {name=l123 lab=ngc}
C {lab_pin.sym} 6320 80 0 1 {name=l124 lab=vss}
N 6320 110 6320 140 {lab=za}
N 6220 140 6220 200 {lab=za}
N 6220 200 6280 200 {lab=za}
N 6320 140 6460 140 {lab=za}
N 6460 140 6460 200 {lab=za}
N 6460 200 6500 200 {lab=za}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6300 200 0 0 {name=Mzcap1 W=5.7 L=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {gate on za at the Vgs of gn2,
sets the zn lag to that of gn2;
on vss, so vdd stays out of z} 6350 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 6320 200 0 1 {name=l126 lab=vss}
N 6320 170 6320 200 {lab=vss}
N 6320 200 6320 230 {lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6520 200 0 0 {name=Mzcap2 W=5.7 L=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {gate on za, as Mzcap1} 6570 270 0 0 0.2 0.2 {}
C {lab_pin.sym} 6540 200 0 1 {name=l128 lab=vss}
N 6540 170 6540 200 {lab=vss}
N 6540 200 6540 230 {lab=vss}
N 6320 0 6620 0 {lab=czn}
N 6620 0 6820 0 {lab=czn}
N 6820 0 7020 0 {lab=czn}
N 7020 0 7220 0 {lab=czn}
N 6620 0 6620 30 {lab=czn}
N 6820 0 6820 30 {lab=czn}
N 7020 0 7020 30 {lab=czn}
N 7220 0 7220 30 {lab=czn}
C {lab_wire.sym} 6460 0 0 0 {name=l129 lab=czn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 6600 60 0 0 {name=Mswzn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {switch} 6650 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 6580 60 0 0 {name=l130 lab=c_zn}
C {lab_pin.sym} 6620 60 0 1 {name=l131 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 6800 60 2 1 {name=Mswzp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {switch, pfet half} 6850 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 6780 60 0 0 {name=l132 lab=cb_zn}
C {lab_pin.sym} 6820 60 0 1 {name=l133 lab=vdd}
N 6620 90 6620 130 {lab=z}
N 6620 130 6820 130 {lab=z}
N 6820 130 6820 90 {lab=z}
C {lab_wire.sym} 6720 130 0 0 {name=l134 lab=z}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7000 60 0 0 {name=Mdmzn W=1 L=0.15 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {dump switch} 7050 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 6980 60 0 0 {name=l135 lab=cb_zn}
C {lab_pin.sym} 7020 60 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7200 60 2 1 {name=Mdmzp W=2 L=0.35 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {dump switch,
pfet half} 7250 86 0 0 0.2 0.2 {}
C {lab_pin.sym} 7180 60 0 0 {name=l137 lab=c_zn}
C {lab_pin.sym} 7220 60 0 1 {name=l138 lab=vdd}
N 7020 90 7020 130 {lab=dz}
N 7020 130 7220 130 {lab=dz}
N 7220 130 7220 90 {lab=dz}
C {lab_wire.sym} 7120 130 0 0 {name=l139 lab=dz}
T {p dump} 7420 -440 0 0 0.4 0.4 {}
N 7420 -300 7500 -300 {lab=vdd}
C {lab_pin.sym} 7420 -300 0 0 {name=l140 lab=vdd}
N 7420 460 7500 460 {lab=vss}
C {lab_pin.sym} 7420 460 0 0 {name=l141 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7480 -200 0 0 {name=Mdps W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit source} 7530 -174 0 0 0.2 0.2 {}
N 7500 -200 7500 -230 {lab=vdd}
N 7500 -230 7500 -300 {lab=vdd}
C {lab_pin.sym} 7460 -200 0 0 {name=l142 lab=pb}
N 7500 -170 7500 260 {lab=dpz}
N 7500 260 7500 290 {lab=dpz}
N 7500 260 7440 260 {lab=dpz}
N 7440 260 7440 320 {lab=dpz}
N 7440 320 7460 320 {lab=dpz}
C {lab_wire.sym} 7500 40 0 0 {name=l143 lab=dpz}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7480 320 0 0 {name=Mdpd W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {p dump diode, one Vgs
like the target} 7530 346 0 0 0.2 0.2 {}
N 7500 320 7500 350 {lab=vss}
N 7500 350 7500 460 {lab=vss}
T {z dump} 7760 -440 0 0 0.4 0.4 {}
N 7760 -300 7840 -300 {lab=vdd}
C {lab_pin.sym} 7760 -300 0 0 {name=l144 lab=vdd}
N 7760 460 7840 460 {lab=vss}
C {lab_pin.sym} 7760 460 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 7820 -200 0 0 {name=Mdzs W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit source, no cascode to
leave room under vdd} 7870 -174 0 0 0.2 0.2 {}
N 7840 -200 7840 -230 {lab=vdd}
N 7840 -230 7840 -300 {lab=vdd}
C {lab_pin.sym} 7800 -200 0 0 {name=l146 lab=pb}
N 7840 -170 7840 260 {lab=dz}
N 7840 260 7840 290 {lab=dz}
N 7840 260 7780 260 {lab=dz}
N 7780 260 7780 320 {lab=dz}
N 7780 320 7800 320 {lab=dz}
C {lab_wire.sym} 7840 40 0 0 {name=l147 lab=dz}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 7820 320 0 0 {name=Mdzd W=1 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {strong inversion puts the
z dump near 1 V} 7870 346 0 0 0.2 0.2 {}
N 7840 320 7840 350 {lab=vss}
N 7840 350 7840 460 {lab=vss}
T {x dumps} 8100 -440 0 0 0.4 0.4 {}
N 8100 -300 8180 -300 {lab=vdd}
N 8180 -300 8520 -300 {lab=vdd}
C {lab_pin.sym} 8100 -300 0 0 {name=l148 lab=vdd}
N 8100 460 8180 460 {lab=vss}
N 8180 460 8520 460 {lab=vss}
C {lab_pin.sym} 8100 460 0 0 {name=l149 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8160 -200 0 0 {name=Mdxs W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit source} 8210 -174 0 0 0.2 0.2 {}
N 8180 -200 8180 -230 {lab=vdd}
N 8180 -230 8180 -300 {lab=vdd}
C {lab_pin.sym} 8140 -200 0 0 {name=l150 lab=pb}
N 8180 -170 8180 -110 {lab=dxs}
C {lab_wire.sym} 8180 -140 0 0 {name=l151 lab=dxs}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8160 -80 0 0 {name=Mdxc W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 8210 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 8140 -80 0 0 {name=l152 lab=pc}
C {lab_pin.sym} 8180 -80 0 1 {name=l153 lab=vdd}
N 8180 -50 8180 260 {lab=dx}
N 8180 260 8180 290 {lab=dx}
N 8180 260 8120 260 {lab=dx}
N 8120 260 8120 320 {lab=dx}
N 8120 320 8140 320 {lab=dx}
C {lab_wire.sym} 8180 40 0 0 {name=l154 lab=dx}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8160 320 0 0 {name=Mdxd W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {x dump diode} 8210 346 0 0 0.2 0.2 {}
N 8180 320 8180 350 {lab=vss}
N 8180 350 8180 460 {lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8500 -200 0 0 {name=Mdxns W=16 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {unit source} 8550 -174 0 0 0.2 0.2 {}
N 8520 -200 8520 -230 {lab=vdd}
N 8520 -230 8520 -300 {lab=vdd}
C {lab_pin.sym} 8480 -200 0 0 {name=l155 lab=pb}
N 8520 -170 8520 -110 {lab=dxns}
C {lab_wire.sym} 8520 -140 0 0 {name=l156 lab=dxns}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8500 -80 0 0 {name=Mdxnc W=16 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {cascode} 8550 -54 0 0 0.2 0.2 {}
C {lab_pin.sym} 8480 -80 0 0 {name=l157 lab=pc}
C {lab_pin.sym} 8520 -80 0 1 {name=l158 lab=vdd}
N 8520 -50 8520 260 {lab=dxn}
N 8520 260 8520 290 {lab=dxn}
N 8520 260 8460 260 {lab=dxn}
N 8460 260 8460 320 {lab=dxn}
N 8460 320 8480 320 {lab=dxn}
C {lab_wire.sym} 8520 40 0 0 {name=l159 lab=dxn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8500 320 0 0 {name=Mdxnd W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {shared x2 and xn
dump diode} 8550 346 0 0 0.2 0.2 {}
N 8520 320 8520 350 {lab=vss}
N 8520 350 8520 460 {lab=vss}
T {zn cancel bias} 8860 -440 0 0 0.4 0.4 {}
T {The zn cancel alone sets the output offset in lowpass, so it has a large
diode of its own and leaves the many small pb copies on a fast node.} 8860 -400 0 0 0.25 0.25 {}
N 8860 -300 8940 -300 {lab=vdd}
C {lab_pin.sym} 8860 -300 0 0 {name=l216 lab=vdd}
N 8860 460 8940 460 {lab=vss}
C {lab_pin.sym} 8860 460 0 0 {name=l217 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 8920 -200 0 0 {name=Mpbz W=48 L=6 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
T {diode matched to Mzcp,
large area for 0.6% sigma} 8970 -174 0 0 0.2 0.2 {}
N 8940 -200 8940 -230 {lab=vdd}
N 8940 -230 8940 -300 {lab=vdd}
N 8940 -170 8940 -140 {lab=pbz}
N 8940 -140 8940 170 {lab=pbz}
N 8940 -140 8880 -140 {lab=pbz}
N 8880 -140 8880 -200 {lab=pbz}
N 8880 -200 8900 -200 {lab=pbz}
C {lab_wire.sym} 8940 0 0 0 {name=l218 lab=pbz}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8920 200 0 0 {name=Mpbznc W=16 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {cascode, as for pb} 8970 226 0 0 0.2 0.2 {}
C {lab_pin.sym} 8900 200 0 0 {name=l219 lab=nc}
C {lab_pin.sym} 8940 200 0 1 {name=l220 lab=vss}
N 8940 230 8940 290 {lab=pbzs}
C {lab_wire.sym} 8940 260 0 0 {name=l221 lab=pbzs}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 8920 320 0 0 {name=Mpbzn W=24 L=6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
T {unit sink} 8970 346 0 0 0.2 0.2 {}
C {lab_pin.sym} 8900 320 0 0 {name=l222 lab=ibias}
N 8940 320 8940 350 {lab=vss}
N 8940 350 8940 460 {lab=vss}
T {estimated wire loads} 0 660 0 0 0.4 0.4 {}
N 0 860 40 860 {lab=vss}
N 40 860 240 860 {lab=vss}
N 240 860 440 860 {lab=vss}
N 440 860 640 860 {lab=vss}
N 640 860 840 860 {lab=vss}
N 840 860 1040 860 {lab=vss}
N 1040 860 1240 860 {lab=vss}
N 1240 860 1440 860 {lab=vss}
N 1440 860 1640 860 {lab=vss}
N 1640 860 1840 860 {lab=vss}
N 1840 860 2040 860 {lab=vss}
C {lab_pin.sym} 0 860 0 0 {name=l160 lab=vss}
C {capa.sym} 40 800 0 0 {name=Cwire_c_p value=1.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 40 770 0 0 {name=l161 lab=c_p}
N 40 830 40 860 {lab=vss}
C {capa.sym} 240 800 0 0 {name=Cwire_c_x value=1.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 240 770 0 0 {name=l162 lab=c_x}
N 240 830 240 860 {lab=vss}
C {capa.sym} 440 800 0 0 {name=Cwire_c_x2 value=1.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 440 770 0 0 {name=l163 lab=c_x2}
N 440 830 440 860 {lab=vss}
C {capa.sym} 640 800 0 0 {name=Cwire_c_xn value=1.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 640 770 0 0 {name=l164 lab=c_xn}
N 640 830 640 860 {lab=vss}
C {capa.sym} 840 800 0 0 {name=Cwire_c_zn value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 770 0 0 {name=l165 lab=c_zn}
N 840 830 840 860 {lab=vss}
C {capa.sym} 1040 800 0 0 {name=Cwire_cb_p value=1.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1040 770 0 0 {name=l166 lab=cb_p}
N 1040 830 1040 860 {lab=vss}
C {capa.sym} 1240 800 0 0 {name=Cwire_cb_x value=1.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1240 770 0 0 {name=l167 lab=cb_x}
N 1240 830 1240 860 {lab=vss}
C {capa.sym} 1440 800 0 0 {name=Cwire_cb_x2 value=1.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1440 770 0 0 {name=l168 lab=cb_x2}
N 1440 830 1440 860 {lab=vss}
C {capa.sym} 1640 800 0 0 {name=Cwire_cb_xn value=1.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1640 770 0 0 {name=l169 lab=cb_xn}
N 1640 830 1640 860 {lab=vss}
C {capa.sym} 1840 800 0 0 {name=Cwire_cb_zn value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1840 770 0 0 {name=l170 lab=cb_zn}
N 1840 830 1840 860 {lab=vss}
C {capa.sym} 2040 800 0 0 {name=Cwire_cp value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 2040 770 0 0 {name=l171 lab=cp}
N 2040 830 2040 860 {lab=vss}
N 0 1060 40 1060 {lab=vss}
N 40 1060 240 1060 {lab=vss}
N 240 1060 440 1060 {lab=vss}
N 440 1060 640 1060 {lab=vss}
N 640 1060 840 1060 {lab=vss}
N 840 1060 1040 1060 {lab=vss}
N 1040 1060 1240 1060 {lab=vss}
N 1240 1060 1440 1060 {lab=vss}
N 1440 1060 1640 1060 {lab=vss}
N 1640 1060 1840 1060 {lab=vss}
N 1840 1060 2040 1060 {lab=vss}
C {lab_pin.sym} 0 1060 0 0 {name=l172 lab=vss}
C {capa.sym} 40 1000 0 0 {name=Cwire_cpm value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 40 970 0 0 {name=l173 lab=cpm}
N 40 1030 40 1060 {lab=vss}
C {capa.sym} 240 1000 0 0 {name=Cwire_cps value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 240 970 0 0 {name=l174 lab=cps}
N 240 1030 240 1060 {lab=vss}
C {capa.sym} 440 1000 0 0 {name=Cwire_cx value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 440 970 0 0 {name=l175 lab=cx}
N 440 1030 440 1060 {lab=vss}
C {capa.sym} 640 1000 0 0 {name=Cwire_cx2 value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 640 970 0 0 {name=l176 lab=cx2}
N 640 1030 640 1060 {lab=vss}
C {capa.sym} 840 1000 0 0 {name=Cwire_cx2m value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 970 0 0 {name=l177 lab=cx2m}
N 840 1030 840 1060 {lab=vss}
C {capa.sym} 1040 1000 0 0 {name=Cwire_cx2s value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1040 970 0 0 {name=l178 lab=cx2s}
N 1040 1030 1040 1060 {lab=vss}
C {capa.sym} 1240 1000 0 0 {name=Cwire_cxm value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1240 970 0 0 {name=l179 lab=cxm}
N 1240 1030 1240 1060 {lab=vss}
C {capa.sym} 1440 1000 0 0 {name=Cwire_cxn value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1440 970 0 0 {name=l180 lab=cxn}
N 1440 1030 1440 1060 {lab=vss}
C {capa.sym} 1640 1000 0 0 {name=Cwire_cxnm value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1640 970 0 0 {name=l181 lab=cxnm}
N 1640 1030 1640 1060 {lab=vss}
C {capa.sym} 1840 1000 0 0 {name=Cwire_cxns value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1840 970 0 0 {name=l182 lab=cxns}
N 1840 1030 1840 1060 {lab=vss}
C {capa.sym} 2040 1000 0 0 {name=Cwire_cxs value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 2040 970 0 0 {name=l183 lab=cxs}
N 2040 1030 2040 1060 {lab=vss}
N 0 1260 40 1260 {lab=vss}
N 40 1260 240 1260 {lab=vss}
N 240 1260 440 1260 {lab=vss}
N 440 1260 640 1260 {lab=vss}
N 640 1260 840 1260 {lab=vss}
N 840 1260 1040 1260 {lab=vss}
N 1040 1260 1240 1260 {lab=vss}
N 1240 1260 1440 1260 {lab=vss}
N 1440 1260 1640 1260 {lab=vss}
N 1640 1260 1840 1260 {lab=vss}
N 1840 1260 2040 1260 {lab=vss}
C {lab_pin.sym} 0 1260 0 0 {name=l184 lab=vss}
C {capa.sym} 40 1200 0 0 {name=Cwire_czn value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 40 1170 0 0 {name=l185 lab=czn}
N 40 1230 40 1260 {lab=vss}
C {capa.sym} 240 1200 0 0 {name=Cwire_czns value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 240 1170 0 0 {name=l186 lab=czns}
N 240 1230 240 1260 {lab=vss}
C {capa.sym} 440 1200 0 0 {name=Cwire_czs value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 440 1170 0 0 {name=l187 lab=czs}
N 440 1230 440 1260 {lab=vss}
C {capa.sym} 640 1200 0 0 {name=Cwire_dpz value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 640 1170 0 0 {name=l188 lab=dpz}
N 640 1230 640 1260 {lab=vss}
C {capa.sym} 840 1200 0 0 {name=Cwire_dx value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 1170 0 0 {name=l189 lab=dx}
N 840 1230 840 1260 {lab=vss}
C {capa.sym} 1040 1200 0 0 {name=Cwire_dxn value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1040 1170 0 0 {name=l190 lab=dxn}
N 1040 1230 1040 1260 {lab=vss}
C {capa.sym} 1240 1200 0 0 {name=Cwire_dxns value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1240 1170 0 0 {name=l191 lab=dxns}
N 1240 1230 1240 1260 {lab=vss}
C {capa.sym} 1440 1200 0 0 {name=Cwire_dxs value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1440 1170 0 0 {name=l192 lab=dxs}
N 1440 1230 1440 1260 {lab=vss}
C {capa.sym} 1640 1200 0 0 {name=Cwire_dz value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1640 1170 0 0 {name=l193 lab=dz}
N 1640 1230 1640 1260 {lab=vss}
C {capa.sym} 1840 1200 0 0 {name=Cwire_gin value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1840 1170 0 0 {name=l194 lab=gin}
N 1840 1230 1840 1260 {lab=vss}
C {capa.sym} 2040 1200 0 0 {name=Cwire_gn2 value=4f m=1 lvs_ignore=open}
C {lab_pin.sym} 2040 1170 0 0 {name=l195 lab=gn2}
N 2040 1230 2040 1260 {lab=vss}
N 0 1460 40 1460 {lab=vss}
N 40 1460 240 1460 {lab=vss}
N 240 1460 440 1460 {lab=vss}
N 440 1460 640 1460 {lab=vss}
N 640 1460 840 1460 {lab=vss}
N 840 1460 1040 1460 {lab=vss}
N 1040 1460 1240 1460 {lab=vss}
N 1240 1460 1440 1460 {lab=vss}
N 1440 1460 1640 1460 {lab=vss}
N 1640 1460 1840 1460 {lab=vss}
N 1840 1460 2040 1460 {lab=vss}
C {lab_pin.sym} 0 1460 0 0 {name=l196 lab=vss}
C {capa.sym} 40 1400 0 0 {name=Cwire_gp value=4.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 40 1370 0 0 {name=l197 lab=gp}
N 40 1430 40 1460 {lab=vss}
C {capa.sym} 240 1400 0 0 {name=Cwire_ibias value=6f m=1 lvs_ignore=open}
C {lab_pin.sym} 240 1370 0 0 {name=l198 lab=ibias}
N 240 1430 240 1460 {lab=vss}
C {capa.sym} 440 1400 0 0 {name=Cwire_iin value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 440 1370 0 0 {name=l199 lab=iin}
N 440 1430 440 1460 {lab=vss}
C {capa.sym} 640 1400 0 0 {name=Cwire_n2fs value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 640 1370 0 0 {name=l200 lab=n2fs}
N 640 1430 640 1460 {lab=vss}
C {capa.sym} 840 1400 0 0 {name=Cwire_n2s value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 1370 0 0 {name=l201 lab=n2s}
N 840 1430 840 1460 {lab=vss}
C {capa.sym} 1040 1400 0 0 {name=Cwire_nc value=7.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1040 1370 0 0 {name=l202 lab=nc}
N 1040 1430 1040 1460 {lab=vss}
C {capa.sym} 1240 1400 0 0 {name=Cwire_ngc value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1240 1370 0 0 {name=l203 lab=ngc}
N 1240 1430 1240 1460 {lab=vss}
C {capa.sym} 1440 1400 0 0 {name=Cwire_p value=1.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1440 1370 0 0 {name=l204 lab=p}
N 1440 1430 1440 1460 {lab=vss}
C {capa.sym} 1640 1400 0 0 {name=Cwire_p1s value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1640 1370 0 0 {name=l205 lab=p1s}
N 1640 1430 1640 1460 {lab=vss}
C {capa.sym} 1840 1400 0 0 {name=Cwire_pb value=7f m=1 lvs_ignore=open}
C {lab_pin.sym} 1840 1370 0 0 {name=l206 lab=pb}
N 1840 1430 1840 1460 {lab=vss}
C {capa.sym} 2040 1400 0 0 {name=Cwire_pbs value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 2040 1370 0 0 {name=l207 lab=pbs}
N 2040 1430 2040 1460 {lab=vss}
N 0 1660 40 1660 {lab=vss}
N 40 1660 240 1660 {lab=vss}
N 240 1660 440 1660 {lab=vss}
N 440 1660 640 1660 {lab=vss}
N 640 1660 840 1660 {lab=vss}
N 840 1660 1040 1660 {lab=vss}
N 1040 1660 1240 1660 {lab=vss}
N 1240 1660 1440 1660 {lab=vss}
N 1440 1660 1640 1660 {lab=vss}
N 1640 1660 1840 1660 {lab=vss}
N 1840 1660 2040 1660 {lab=vss}
C {lab_pin.sym} 0 1660 0 0 {name=l208 lab=vss}
C {capa.sym} 40 1600 0 0 {name=Cwire_pc value=7.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 40 1570 0 0 {name=l209 lab=pc}
N 40 1630 40 1660 {lab=vss}
C {capa.sym} 240 1600 0 0 {name=Cwire_sinks value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 240 1570 0 0 {name=l210 lab=sinks}
N 240 1630 240 1660 {lab=vss}
C {capa.sym} 440 1600 0 0 {name=Cwire_vrm value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 440 1570 0 0 {name=l211 lab=vrm}
N 440 1630 440 1660 {lab=vss}
C {capa.sym} 640 1600 0 0 {name=Cwire_x value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 640 1570 0 0 {name=l212 lab=x}
N 640 1630 640 1660 {lab=vss}
C {capa.sym} 840 1600 0 0 {name=Cwire_z value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 840 1570 0 0 {name=l213 lab=z}
N 840 1630 840 1660 {lab=vss}
C {capa.sym} 1040 1600 0 0 {name=Cwire_za value=3.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1040 1570 0 0 {name=l214 lab=za}
N 1040 1630 1040 1660 {lab=vss}
C {capa.sym} 1240 1600 0 0 {name=Cwire_zsm value=2.5f m=1 lvs_ignore=open}
C {lab_pin.sym} 1240 1570 0 0 {name=l215 lab=zsm}
N 1240 1630 1240 1660 {lab=vss}
C {capa.sym} 1440 1600 0 0 {name=Cwire_pbz value=3f m=1 lvs_ignore=open}
C {lab_pin.sym} 1440 1570 0 0 {name=l238 lab=pbz}
N 1440 1630 1440 1660 {lab=vss}
C {capa.sym} 1640 1600 0 0 {name=Cwire_pbzs value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1640 1570 0 0 {name=l239 lab=pbzs}
N 1640 1630 1640 1660 {lab=vss}
C {capa.sym} 1840 1600 0 0 {name=Cwire_rcxnp value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 1840 1570 0 0 {name=l240 lab=rcxnp}
N 1840 1630 1840 1660 {lab=vss}
C {capa.sym} 2040 1600 0 0 {name=Cwire_rczp value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 2040 1570 0 0 {name=l241 lab=rczp}
N 2040 1630 2040 1660 {lab=vss}
N 0 1860 40 1860 {lab=vss}
N 40 1860 240 1860 {lab=vss}
N 240 1860 440 1860 {lab=vss}
C {lab_pin.sym} 0 1860 0 0 {name=l242 lab=vss}
C {capa.sym} 40 1800 0 0 {name=Cwire_rn2f value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 40 1770 0 0 {name=l243 lab=rn2f}
N 40 1830 40 1860 {lab=vss}
C {capa.sym} 240 1800 0 0 {name=Cwire_rp1a value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 240 1770 0 0 {name=l244 lab=rp1a}
N 240 1830 240 1860 {lab=vss}
C {capa.sym} 440 1800 0 0 {name=Cwire_rp1b value=2f m=1 lvs_ignore=open}
C {lab_pin.sym} 440 1770 0 0 {name=l245 lab=rp1b}
N 440 1830 440 1860 {lab=vss}
