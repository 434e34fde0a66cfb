# Synthesis of the interface logic to sky130_fd_sc_hd cells, run as: yosys -c scripts/synth_ctrl.tcl
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build/ctrl

read_liberty -lib -ignore_miss_func $liberty
read_slang rtl/sram16x16_ctrl.sv --top sram16x16_ctrl
hierarchy -check -top sram16x16_ctrl
synth -top sram16x16_ctrl -flatten
dfflibmap -liberty $liberty -dont_use *lpflow*
abc -liberty $liberty -dont_use *lpflow* -dont_use *probe*
opt_clean -purge
hilomap -singleton -hicell sky130_fd_sc_hd__conb_1 HI -locell sky130_fd_sc_hd__conb_1 LO
splitnets -ports
opt_clean -purge
tee -o build/ctrl/stat.txt stat -liberty $liberty
write_json build/ctrl/sram16x16_ctrl.json
write_verilog -noattr build/ctrl/sram16x16_ctrl.v
