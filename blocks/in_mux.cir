* in_mux input current mux
.subckt in_mux vdd vss iin p x z c_p c_x c_x2 c_xn c_zn cb_p cb_x cb_x2 cb_xn cb_zn ibias

* reference diode
XMref ibias ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit sink at 10 uA, L=2 for ro

* pfet bias
XMpbn pbs ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit sink
XMpbnc pb nc pbs vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 $ cascode, same Vds as the cascoded sinks
XMpb pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 $ unit pfet source diode

* cascode bias
XMpcn pc ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=2 $ half unit, 5 uA
XMpcd pc pc vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=1.6 $ weak diode sets pfet cascode gates
XMncp ngc pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=2 $ half unit, 5 uA
XMngd ngc ngc nc vss sky130_fd_pr__nfet_01v8_lvt W=32 L=0.5 $ one Vgs above nc for the folded gate
XMncs nc vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=20 $ trickle that starts the cascode bias loop
XMncd nc nc vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=1.6 $ weak diode sets nfet cascode gates

* input sink
XMsink1 sinks ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit sink
XMsink2 sinks ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit sink
XMsinkc iin nc sinks vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1 $ cascode, sink current within 1%

* common gate input
XMcgin gp gin iin vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 $ weak inversion for gm at 20 uA

* booster
XMbst gin iin vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=0.5 $ small gm keeps the input loop near 60 deg margin
XMbld gin pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=12 L=2 $ 7.5 uA, booster and its replica load
XMvrc gin gin vrm vss sky130_fd_pr__nfet_01v8_lvt W=2.5 L=0.15 $ common gate replica at the same density
XMvrb vrm vrm vss vss sky130_fd_pr__nfet_01v8_lvt W=1.5 L=0.5 $ booster replica at the same density

* input mirror
XMp1a p1s gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 $ unit pfet mirror
XMp1b p1s gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 $ unit pfet mirror
XMp1c gp pc p1s vdd sky130_fd_pr__pfet_01v8_lvt W=32 L=1 $ cascode for two units

* second stage feed
XMn2f n2fs gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 $ unit pfet mirror, half scale
XMn2fc gn2 pc n2fs vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 $ cascode
XMn2c gn2 nc n2s vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 $ cascode
XMn2 n2s gn2 vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit nfet mirror diode, L=2 halves the mismatch

* p copy
XMcpn cpm gn2 vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit nfet mirror, L=2 for about 1.3% sigma
XMcpnc cp nc cpm vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 $ cascode
XMcpp cps pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 $ unit DC cancel
XMcppc cp pc cps vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 $ cascode
XMswp cp c_p p vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 $ switch
XMdmp cp cb_p dpz vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 $ dump switch

* x copy
XMcxn cxm gn2 vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit nfet mirror, L=2 for about 1.3% sigma
XMcxnc cx nc cxm vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 $ cascode
XMcxp cxs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 $ unit DC cancel
XMcxpc cx pc cxs vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 $ cascode
XMswx cx c_x x vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 $ switch
XMdmx cx cb_x dx vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 $ dump switch

* x2 copy
XMcx2n cx2m gn2 vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit nfet mirror, L=2 for about 1.3% sigma
XMcx2nc cx2 nc cx2m vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 $ cascode
XMcx2p cx2s pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 $ unit DC cancel
XMcx2pc cx2 pc cx2s vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 $ cascode
XMswx2 cx2 c_x2 x vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 $ switch
XMdmx2 cx2 cb_x2 dxn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 $ dump switch

* xn copy
XMcxnp cxns gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 $ unit pfet mirror, half scale
XMcxnpc cxn pc cxns vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 $ cascode
XMcxnn cxnm ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit DC cancel
XMcxnnc cxn nc cxnm vss sky130_fd_pr__nfet_01v8_lvt W=16 L=1 $ cascode
XMswxn cxn c_xn x vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 $ switch
XMdmxn cxn cb_xn dxn vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 $ dump switch

* zn copy
* Fold through a common gate whose source node is loaded like gn2, so zn passes as many poles as p and x.
XMczp czs gp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=1 $ unit pfet mirror, half scale
XMczpc za pc czs vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 $ cascode
XMzs1 zsm ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit fold sink
XMzs2 zsm ibias vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ unit fold sink
XMzsc za nc zsm vss sky130_fd_pr__nfet_01v8_lvt W=32 L=1 $ cascode, keeps fold loss under 0.1%
XMzcg czn ngc za vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 $ dummy stage, same device as the nfet mirror
XMzcap1 za vdd za vss sky130_fd_pr__nfet_01v8_lvt W=9.5 L=2 $ inverted gate, sets the zn lag to that of gn2
XMzcap2 za vdd za vss sky130_fd_pr__nfet_01v8_lvt W=9.5 L=2 $ inverted gate, sets the zn lag to that of gn2
XMzcp czns pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 $ unit DC cancel
XMzcpc czn pc czns vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 $ cascode
XMswzn czn c_zn z vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 $ switch
XMswzp czn cb_zn z vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 $ switch, pfet half
XMdmzn czn cb_zn dz vss sky130_fd_pr__nfet_01v8_lvt W=1 L=0.15 $ dump switch
XMdmzp czn c_zn dz vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=0.35 $ dump switch, pfet half

* p dump
XMdps dpz pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 $ unit source
XMdpd dpz dpz vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 $ p dump diode, one Vgs like the target

* z dump
XMdzs dz pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 $ unit source, no cascode to leave room under vdd
XMdzd dz dz vss vss sky130_fd_pr__nfet_01v8_lvt W=1 L=3 $ strong inversion puts the z dump near 1 V

* x dumps
XMdxs dxs pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 $ unit source
XMdxc dx pc dxs vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 $ cascode
XMdxd dx dx vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 $ x dump diode
XMdxns dxns pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=2 $ unit source
XMdxnc dxn pc dxns vdd sky130_fd_pr__pfet_01v8_lvt W=16 L=1 $ cascode
XMdxnd dxn dxn vss vss sky130_fd_pr__nfet_01v8_lvt W=8 L=0.5 $ shared x2 and xn dump diode

.ends
