* CDTA
.subckt cdta vdd vss en p n z zc x vref ibias_diff ibias_gm
Xdiff vdd vss en p n z zc ibias_diff cdta_diff
Xgm vdd vss z vref x ibias_gm cdta_gm
.ends cdta
