# sram16x16_ctrl timing, 10 ns clock, slow and fast Liberty corners with a 5% derate
set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Inputs come from the host's logic on clk and may settle as late as 7 ns after the edge, which
# leaves a 3 ns setup time in the datasheet. For hold we let them change at the edge itself.
set inputs [get_ports {rst_n ce we addr[*] din[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_transition 0.1 [get_ports clk]
set_input_delay -clock clk -max 7.0 $inputs
set_input_delay -clock clk -min 0.0 $inputs

# loads of the timing generator, row decoder and write drivers, with their wire
set_load 0.013 [get_ports addr_q*]
set_load 0.006 [get_ports din_q*]
set_load 0.004 [get_ports {clk_g we_q clear}]
set_output_delay -clock clk 2.0 [get_ports clear]

# Bounds of the register outputs against clk_g
# The timing generator opens the word line and wen a fixed time after clk_g, and the access
# bench wants every addr_q at least 0.2 ns before wl_en and every din_q 0.2 ns before wen.
# Each bound is that delay less 0.2 ns. The delay is the arrival behind clk_g in the netlist
# straight from Yosys, without a clock tree (OpenSTA with these loads), plus that netlist's
# margin in the access bench (schematic timing generator and decoder, extracted column):
# addr 0.165 + 0.458 - 0.2 and din 0.130 + 0.374 - 0.2 at ff, 0.603 + 0.858 - 0.2 and
# 0.510 + 0.652 - 0.2 at ss. we_q selects the read or write taps, so it takes the din bound.
# The check is on the same edge (multicycle 0), so the bound enters as a negative output delay.
# SDC has no corner argument, so a single-corner run sets ::flow_corner to slow or fast and a
# run with both corners loaded takes the slow values; the fast ones are judged by the flow bench.
set bounds {fast {addr 0.42 din 0.30} slow {addr 1.26 din 0.96}}
if {[info exists ::flow_corner]} {
    set bound [dict get $bounds $::flow_corner]
} else {
    set bound [dict get $bounds slow]
}
set gated_clock [get_ports clk_g]
set_output_delay -clock clk -reference_pin $gated_clock -max -[dict get $bound addr] [get_ports addr_q*]
set_output_delay -clock clk -reference_pin $gated_clock -max -[dict get $bound din] [get_ports {din_q* we_q}]

# The previous access releases its word line within 8 ns of its clk_g edge, so the registers
# may change from then on.
set_output_delay -clock clk -reference_pin $gated_clock -min -8.0 [get_ports {addr_q* din_q* we_q}]
set_multicycle_path -setup 0 -to [get_ports {addr_q* din_q* we_q}]
