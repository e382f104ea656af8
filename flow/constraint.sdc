# constraint.sdc -- tobra_logic: its four clock ports, its port timing against the analog blocks
# and the chiplet's logic, the crossings between the TX and RX word clocks, and the 5% derate.
# Sourced twice in the flow: as SDC_FILE, and again once the clock trees are built (post_cts.tcl,
# with ::clock_tree_built set), so that the budgets counted from the mean clock arrival follow
# the trees.
#
# Clocks (doc/interfaces.rst): every clock is a port. tx_ck250_i is bit 0's TX ck250 after a
# two-inverter buffer and tx_ck125_i a div2 of it outside the logic; rx_ck250_i and rx_ck125_i
# come from clk_div (ck125 toggles on the ck250 rise). Each ck125 is ck250 / 2 rising with a
# ck250 rise, one div2 delay later (0.1-0.4 ns at the specification's corners).
set ck250_ns 4.0

create_clock -name tx_ck250 -period $ck250_ns [get_ports tx_ck250_i]
create_clock -name rx_ck250 -period $ck250_ns [get_ports rx_ck250_i]
create_generated_clock -name tx_ck125 -source [get_ports tx_ck250_i] -divide_by 2 \
  [get_ports tx_ck125_i]
create_generated_clock -name rx_ck125 -source [get_ports rx_ck250_i] -divide_by 2 \
  [get_ports rx_ck125_i]
# the div2 and its buffer outside the logic
set_clock_latency -source -min 0.1 [get_clocks {tx_ck125 rx_ck125}]
set_clock_latency -source -max 0.4 [get_clocks {tx_ck125 rx_ck125}]
# the forwarded clock's jitter and the buffers' noise at the ports
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

# 5% derate, early and late, on cells and nets
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# Drivers and loads: the analog blocks' outputs are about a buf_4; each output drives an analog
# input or the chiplet's logic, ~10 fF with its wire
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# The ports that face the chiplet's logic (the register bus, the words, the status, the codes,
# settle and align, the RX reset) count from the mean arrival of their word clock at this
# logic's registers: the chiplet's logic and the analog blocks' code inputs sit on the same
# word clock after a tree like this one, not on the ideal port edge. Before the trees are built
# at_mean_arrival gives '-clock CLOCK'; after, it adds the register nearest the mean as a
# -reference_pin at every corner (signoff help timing). tx_d_o and rx_q_i face ser4 and the
# deserialisers, which are clocked outside the logic (each bit's own divider pair, clk_div's
# ck250 at the port): they keep the port clocks.
source /opt/signoff/sdc.tcl
set tx_word_clk [at_mean_arrival tx_ck125]
set rx_word_clk [at_mean_arrival rx_ck125]

# --- TX side --------------------------------------------------------------------------------
# tx_d_o is launched on the ck250 fall and taken by ser4 on the next rise (2 ns later); ser4's
# setup and the spread of the eight bits' ck250 against bit 0's take 1.0 ns of it, and its hold
# and that spread 1.0 ns after the rise. ser4 takes it on its bit's own ck250, which reaches the
# port tx_ck250_i through a two-inverter buffer and never passes this logic's tree: the budget
# counts from the port edge, and the launch's tree counts against it
set_output_delay -clock tx_ck250 -max  1.0 [get_ports tx_d_o*]
set_output_delay -clock tx_ck250 -min -1.0 [get_ports tx_d_o*]
# the driver enable and the register bus: the chiplet's logic on the TX word clock, half a word
# for the far side, from the word clock's mean arrival
set_output_delay {*}$tx_word_clk -max 4.0 [get_ports {tx_en_o reg_rdata_o*}]
set_output_delay {*}$tx_word_clk -min 0.0 [get_ports {tx_en_o reg_rdata_o*}]
set_input_delay  {*}$tx_word_clk -max 4.0 [get_ports {tx_word_i* reg_addr_i* reg_wdata_i* reg_we_i}]
set_input_delay  {*}$tx_word_clk -min 0.0 [get_ports {tx_word_i* reg_addr_i* reg_wdata_i* reg_we_i}]
# The TX reset is released while rst_d holds both TX clocks low (interfaces.rst: tx_rst_ni may
# be released any time before rst_d falls), so no clock edge meets its release: no recovery or
# removal check on it
set_false_path -from [get_ports tx_rst_ni]

# --- RX side --------------------------------------------------------------------------------
# rx_q_i changes 1.0 to 3.2 ns after an rx_ck250 rise and is taken on the next rise (E1)
set_input_delay  -clock rx_ck250 -max 3.2 [get_ports rx_q_i*]
set_input_delay  -clock rx_ck250 -min 1.0 [get_ports rx_q_i*]
# codes, settle and align to the analog blocks, taken as levels, and the words and status to the
# chiplet's logic: half a word from the word clock's mean arrival
set_output_delay {*}$rx_word_clk -max 4.0 \
  [get_ports {trim_e_o* trim_o_o* dly_o* settle_o align_o rx_word_o* rx_trained_o rx_state_o*}]
set_output_delay {*}$rx_word_clk -min 0.0 \
  [get_ports {trim_e_o* trim_o_o* dly_o* settle_o align_o rx_word_o* rx_trained_o rx_state_o*}]
# the RX reset is released with the forwarded clock running, by the chiplet's reset synchroniser
# on rx_ck125, 0-0.5 ns after its rise at the mean arrival; rx_gear's ck250 registers take it
# through two ck250 flops of their own
set_input_delay  {*}$rx_word_clk -max 0.5 [get_ports rx_rst_ni]
set_input_delay  {*}$rx_word_clk -min 0.0 [get_ports rx_rst_ni]

# --- Crossings between the TX and RX word clocks (mesochronous) -------------------------------
# Only synchroniser inputs (sync_bit's first flop) and sync_bundle's held data cross; the held
# data is steady from two destination clocks before it is taken until after. Each crossing keeps
# a bound of one destination word (8 ns) with no clock latency, and no hold check.
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks {tx_ck250 tx_ck125}] \
  -to [get_clocks {rx_ck250 rx_ck125}]
set_max_delay 8.0 -ignore_clock_latency -from [get_clocks {rx_ck250 rx_ck125}] \
  -to [get_clocks {tx_ck250 tx_ck125}]
set_false_path -hold -from [get_clocks {tx_ck250 tx_ck125}] -to [get_clocks {rx_ck250 rx_ck125}]
set_false_path -hold -from [get_clocks {rx_ck250 rx_ck125}] -to [get_clocks {tx_ck250 tx_ck125}]
