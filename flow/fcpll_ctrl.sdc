# Controller constraints (ASAP7 units: ps, fF)
current_design fcpll_ctrl

# ref: 250 MHz reference, 4 ns
set ref_period 4000
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
# setup margin: 200 ps (5 % of the period) for reference jitter; the tree's skew is
# propagated, and hold takes its margin from the flow's HOLD_SLACK_MARGIN
set_clock_uncertainty -setup 200 [get_clocks ref_clk]

# fb: ring / (2 M), M = 6..9; 5.5 GHz ring at the top band gives 460 MHz, so 500 MHz
create_clock -name fb -period 2000 [get_ports fb]
set_clock_uncertainty -setup 100 [get_clocks fb]
# fb enters the ref domain as Gray code through two registers (fbcount)
set_clock_groups -asynchronous -group {ref_clk} -group {fb}

# rst_n asserts asynchronously and is released through rst_meta, rst_sync_n
set_false_path -from [get_ports rst_n]
# comparator and window flags: asynchronous, each into a two-register synchroniser
set_false_path -from [get_ports {inwin vc_lo vc_hi}]

# register port and outputs: ref-domain neighbours, 20 % of the period each side
set io_delay [expr {0.2 * $ref_period}]
set sync_in [get_ports {addr[*] wdata[*] we}]
set_input_delay $io_delay -clock ref_clk $sync_in
set_output_delay $io_delay -clock ref_clk [all_outputs]
# drive and load: a BUFx2 stands for the neighbour, 5 fF of wire and pin beside it
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y $sync_in
set_load 5 [all_outputs]
