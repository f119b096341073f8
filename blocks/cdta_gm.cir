* cdta transconductor
.subckt cdta_gm vdd vss z vref x ibias

* bias input
xdi ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 $ unit diode at 10 uA

* tail
xt1 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 $ tail unit, low Vdsat
xt2 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 $ tail unit, low Vdsat
xt3 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 $ tail unit, low Vdsat
xt4 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 $ tail unit, low Vdsat
xt5 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 $ tail unit, low Vdsat
xt6 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 $ tail unit, low Vdsat

* input pair
xpz da z tail vss sky130_fd_pr__nfet_01v8_lvt W=10.5 L=2 nf=4 $ three bias units, same density
xpv db vref tail vss sky130_fd_pr__nfet_01v8_lvt W=10.5 L=2 nf=4 $ three bias units, same density

* pair loads
xla da da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=1 nf=8 $ diode at 30 uA
xlb db db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=1 nf=8 $ diode at 30 uA

* push copy
xoa oa da vdd vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=1 nf=8 $ matches load
xoca x pcas oa vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.5 nf=8 $ cascode for output resistance

* pull copy
xob ob db vdd vdd sky130_fd_pr__pfet_01v8_lvt W=72 L=1 nf=8 $ matches load
xocb nd pcas ob vdd sky130_fd_pr__pfet_01v8_lvt W=48 L=0.5 nf=8 $ cascode
xnd sd nd vss vss sky130_fd_pr__nfet_01v8_lvt W=128 L=1 nf=16 $ wide for low Vdsat
xncd nd ncas sd vss sky130_fd_pr__nfet_01v8_lvt W=128 L=1 nf=16 $ cascode
xns sx nd vss vss sky130_fd_pr__nfet_01v8_lvt W=128 L=1 nf=16 $ wide for low Vdsat
xncs x ncas sx vss sky130_fd_pr__nfet_01v8_lvt W=128 L=1 nf=16 $ cascode for output resistance

* pfet cascode bias
xbp pcas ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 $ half unit, 5 uA
xbr pr pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=2 $ load replica at load density
xbc pcas pcas pr vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=0.5 nf=2 $ cascode replica at cascode density

* nfet cascode bias
* Size the ncas diode so the x sink cascode still saturates with x at 0.3 V (ff, 125 C, 1.62 V).
xbn ncas pr vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=1 nf=2 $ 5 uA copy
xbnd ncas ncas vss vss sky130_fd_pr__nfet_01v8_lvt W=2.15 L=1 nf=1 $ dense diode sets cascode gate

.ends cdta_gm
