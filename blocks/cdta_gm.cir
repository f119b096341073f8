* cdta transconductor
.subckt cdta_gm vdd vss z vref x ibias

* bias input
xdi ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 $ unit diode at 10 uA

* tail
* Scale the tail units and the pair together to 0.99 of the bias unit, which keeps the pair density and centres gm*R.
xt1 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=15.85 L=2 nf=2 $ tail unit, low Vdsat
xt2 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=15.85 L=2 nf=2 $ tail unit, low Vdsat
xt3 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=15.85 L=2 nf=2 $ tail unit, low Vdsat
xt4 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=15.85 L=2 nf=2 $ tail unit, low Vdsat
xt5 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=15.85 L=2 nf=2 $ tail unit, low Vdsat
xt6 tail ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=15.85 L=2 nf=2 $ tail unit, low Vdsat

* input pair
xpz fz z tail vss sky130_fd_pr__nfet_01v8_lvt W=10.4 L=2 nf=4 $ three bias units, same density
xpv fv vref tail vss sky130_fd_pr__nfet_01v8_lvt W=10.4 L=2 nf=4 $ three bias units, same density

* fold sources
xqb pb ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=16 L=2 nf=2 $ unit copy
xqd pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 nf=2 $ unit diode
xsz fz pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 $ five units, L=2 for ro at the fold
xsv fv pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=40 L=2 nf=8 $ five units, L=2 for ro at the fold

* fold cascodes
* Tie each cascode body to its source so the lower Vth leaves room for the fold source at 1.62 V.
xcz nd pcas fz fz sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=4 $ wide for gm, short for a fast fold
xcv x pcas fv fv sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 nf=4 $ push output, wide for gm

* pull mirror
xnd sd nd vss vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=2 $ small gate area for a fast pole
xncd nd ncas sd vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1 nf=2 $ cascode, matches output
xns sx nd vss vss sky130_fd_pr__nfet_01v8_lvt W=12 L=0.5 nf=2 $ matches input
xncs x ncas sx vss sky130_fd_pr__nfet_01v8_lvt W=12 L=1 nf=2 $ L=1 for r_x

* cascode bias
* Size the pcas diode so the fold sources and the x cascodes both saturate at 1.62 V from -40 to 125 C.
xbp pcas ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 $ half unit, 5 uA
xbc pcas pcas vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=2 nf=1 $ dense diode sets fold level
xbn ncas pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=2 nf=1 $ half unit, 5 uA
xbnd ncas ncas vss vss sky130_fd_pr__nfet_01v8_lvt W=0.9 L=2 nf=1 $ dense diode sets cascode gate

.ends cdta_gm
