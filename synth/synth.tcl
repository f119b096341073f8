# Decoder synthesis to sky130_fd_sc_hd
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out $::env(OUT)

# Read and map
read_slang rtl/risquad_ctrl.sv
synth -top risquad_ctrl -flatten
dfflibmap -liberty $liberty
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge

# Give every output its own driver
splitnets -ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X
opt_clean -purge

stat -liberty $liberty
write_verilog -noattr $out/risquad_ctrl.v
write_json $out/risquad_ctrl.json
