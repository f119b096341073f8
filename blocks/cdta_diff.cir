* cdta_diff current-differencing stage
.subckt cdta_diff vdd vss en p n z zc ibias

* enable inverter
XMenp enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 $ static logic
XMenn enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 $ static logic

* bias input
XMbias ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 $ unit diode at 10 uA, L=2 for ro
XMoffb ibias enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 $ minimum switch

* booster and nfet cascode bias
XMbld pb ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 $ unit copy
XMbdi pb pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 $ matches booster loads
XMoffpb pb en vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 $ minimum switch

* pfet cascode bias
* Retune XMcpd after any change to the pfet mirrors, since at ff, 1.62 V, 125 C the tops and
* their input cascodes share only about 0.1 V of margin between them.
XMcpd vcp vcp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2.6 L=1 $ W set so mirror tops keep 50 mV at ff, 1.62 V, 125 C
XMcps vcp ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 $ unit copy
XMoffcp vcp en vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 $ minimum switch

* nfet cascode bias
XMcns vcn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 $ unit copy of the booster bias
XRcn vcn cnd vss sky130_fd_pr__res_high_po W=0.69 L=56 $ 26 kOhm lifts mirror bottoms about 0.2 V
XMcnd cnd cnd vss vss sky130_fd_pr__nfet_01v8 W=10 L=0.5 $ density of the 30 uA cascodes
XMoffcn vcn enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 $ minimum switch

* p input branch
XMsp1 p ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 $ one of three units, L=2 for ro
XMsp2 p ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 $ one of three units, L=2 for ro
XMsp3 p ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 $ one of three units, L=2 for ro
XMcgp dp gp p vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 $ weak inversion, gm for low Rin
XMbp gp p vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 $ small gate keeps the input pole high
XMlp gp pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 $ 10 uA booster load
XMoffgp gp enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 $ minimum switch
XCcp gp vss sky130_fd_pr__cap_mim_m3_1 W=8 L=8 $ 60 deg margin with 0.3 pF on p

* p branch pfet mirror
* Each pfet mirror delays its input top's gate through a poly resistor, which cancels most of the
* mirror pole near f0. A longer resistor lowers the diode loop margin, 46 deg at tt here.
XMpci dp vcp spi vdd sky130_fd_pr__pfet_01v8_lvt W=320 L=1 nf=8 $ wide for low Vdsat at ff, 1.62 V, 125 C
XMpmi spi gpi vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 $ L=1 keeps Vgs above two Vdsat when hot
XRpi dp gpi vss sky130_fd_pr__res_high_po W=0.35 L=8 $ same lead as the n mirror
XMpmo spo dp vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 $ L=1 keeps Vgs above two Vdsat when hot
XMpco dcp vcp spo vdd sky130_fd_pr__pfet_01v8_lvt W=320 L=1 nf=8 $ matches input cascode
XMoffdp dp en vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 $ minimum switch

* p copy nfet mirror
XMnci dcp vcn sni vss sky130_fd_pr__nfet_01v8 W=30 L=0.5 $ low Vdsat for zc at 0.45 V
XMnmi sni gni vss vss sky130_fd_pr__nfet_01v8 W=60 L=2 $ L=2 for 0.5% sigma, W=60 keeps Vdsat low when hot
XRni dcp gni vss sky130_fd_pr__res_high_po W=0.35 L=1.5 $ 2.5 kOhm lead, sets p lag near the x route for the notch
XMnmz snz dcp vss vss sky130_fd_pr__nfet_01v8 W=60 L=2 $ matches input
XMncz z vcn snz vss sky130_fd_pr__nfet_01v8 W=30 L=0.5 $ matches input cascode, Rout at z
XMnmc snc dcp vss vss sky130_fd_pr__nfet_01v8 W=60 L=2 $ matches input
XMncc zc vcn snc vss sky130_fd_pr__nfet_01v8 W=30 L=0.5 $ matches input cascode
XMoffdcp dcp enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 $ minimum switch

* n input branch
XMsn1 n ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 $ one of three units, L=2 for ro
XMsn2 n ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 $ one of three units, L=2 for ro
XMsn3 n ibias vss vss sky130_fd_pr__nfet_01v8 W=4 L=2 $ one of three units, L=2 for ro
XMcgn dn gn n vss sky130_fd_pr__nfet_01v8_lvt W=16 L=0.5 $ weak inversion, gm for low Rin
XMbn gn n vss vss sky130_fd_pr__nfet_01v8_lvt W=4 L=0.5 $ small gate keeps the input pole high
XMln gn pb vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=1 $ 10 uA booster load
XMoffgn gn enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 $ minimum switch
XCcn gn vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ smaller, the 4 kOhm at n adds margin

* n branch pfet mirror
XMqci dn vcp sqi vdd sky130_fd_pr__pfet_01v8_lvt W=320 L=1 nf=8 $ wide for low Vdsat at ff, 1.62 V, 125 C
XMqmi sqi gqi vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 $ L=1 keeps Vgs above two Vdsat when hot
XRqi dn gqi vss sky130_fd_pr__res_high_po W=0.35 L=8 $ about 9 kOhm, 0.7 deg at 2 MHz with 46 deg diode-loop margin
XMqmz sqz dn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 $ L=1 keeps Vgs above two Vdsat when hot
XMqcz z vcp sqz vdd sky130_fd_pr__pfet_01v8_lvt W=320 L=1 nf=8 $ matches input cascode, Rout at z
XMqmc sqc dn vdd vdd sky130_fd_pr__pfet_01v8_lvt W=20 L=1 $ L=1 keeps Vgs above two Vdsat when hot
XMqcc zc vcp sqc vdd sky130_fd_pr__pfet_01v8_lvt W=320 L=1 nf=8 $ matches input cascode
XMoffdn dn en vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 $ minimum switch
.ends cdta_diff
