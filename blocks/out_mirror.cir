* out_mirror output current mirrors
.subckt out_mirror vdd vss zc outp outn ibias

* reference diode
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit sink at 10 uA, L=2 for ro

* pfet bias
XMpbn pbs ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit sink
XMpbnc pb nc pbs vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 $ cascode, same Vds as the cascoded sinks
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 $ unit pfet source diode

* cascode bias
XMpcn pc ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 $ half unit, 5 uA
XMpcd pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1.6 $ weak diode sets pfet cascode gates
XMncp nc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 $ half unit, 5 uA
XMncs nc vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 $ trickle that starts the cascode bias loop
XMncd nc nc vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=3 $ weak diode sets nfet cascode gates

* zc input diode
XMzcb zcbs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=2 $ 15 uA class A bias for 8.6 uA peaks
XMzcbc zc pc zcbs vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 $ cascode
XMzcc zc nc zcs vss sky130_fd_pr__nfet_01v8_lvt W=24 L=1 $ cascode, matches the copy Vds
XMzm zcs zc vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 $ unit nfet mirror, zc near 0.6 V at 15 uA

* outn copy
XMn1a onm zc vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 $ unit nfet mirror
XMn1b onm zc vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 $ unit nfet mirror
XMn1c outn nc onm vss sky130_fd_pr__nfet_01v8_lvt W=48 L=1 $ cascode for two units
XMoncap1 onm vdd onm vss sky130_fd_pr__nfet_01v8_lvt W=10 L=6 $ inverted gate, lags outn like the gpo stage
XMn2a onps pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 $ unit DC cancel
XMn2b onps pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 $ unit DC cancel
XMn2c onps pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 $ unit DC cancel
XMn2d outn pc onps vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 $ cascode

* pfet stage feed
XMfn pfm zc vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=1 $ unit nfet mirror
XMfnc gpo nc pfm vss sky130_fd_pr__nfet_01v8_lvt W=24 L=1 $ cascode
XMpoc gpo pc pos vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=1 $ cascode
XMpo pos gpo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 $ unit pfet mirror diode at 15 uA

* outp sink reference
XMks kss pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 $ unit source at the zc bias Vsd
XMksc kg pc kss vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 $ cascode
XMkc kg nc kgs vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 $ cascode, same Vds as the outp sinks
XMkd kgs kg vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit diode for the outp sinks

* outp copy
XMp1a opqs gpo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 $ unit pfet mirror
XMp1b opqs gpo vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 $ unit pfet mirror
XMp1c outp pc opqs vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=1 $ cascode for two units
XMp2a opm kg vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit DC cancel
XMp2b opm kg vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit DC cancel
XMp2c opm kg vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit DC cancel
XMp2d outp nc opm vss sky130_fd_pr__nfet_01v8_lvt W=48 L=1 $ cascode

.ends
