# Times in ps and loads in fF, the units of the kit's Liberty.

# CLOCKS
set ref_period  4000
set ref_half    [expr {$ref_period / 2}]
set pclk_period 2000

# early is retimed on the falling edge of ref_clk and ends on the next rising edge. The
# waveform therefore states the half period explicitly.
create_clock -name ref_clk -period $ref_period -waveform [list 0 $ref_half] [get_ports ref_clk]
create_clock -name pclk -period $pclk_period [get_ports pclk]

# VARIATION
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# CLOCK CROSSING
# pclk and ref_clk come from unrelated sources. They are left related on purpose, so that every
# crossing path that is not a synchroniser's first stage is timed at the closest pair of edges
# (2 ns for setup, coincident edges for hold). That is tighter than the handshake needs: the
# access held in hold_write, hold_addr and hold_data, and the read data in read_hold, stay still
# for at least two cycles of the sampling clock around every edge that takes them.
#
# The first flop of each two-flop synchroniser may go metastable by design, so only these have
# their hold and removal checks removed. Their setup and recovery keep a bound of one pclk
# period of data path, so that placement cannot stretch the wire into the synchroniser.
set sync_first [get_pins [list \
    {registers.request_sync[0]*/D} \
    {registers.ack_sync[0]*/D} \
    {registers.ref_cross_sync.first*/RESETN} \
    {registers.p_cross_sync.first*/RESETN} \
    {registers.ref_into_pclk.first*/RESETN}]]
set_max_delay $pclk_period -ignore_clock_latency -to $sync_first
set_false_path -hold -to $sync_first

# ASYNCHRONOUS RESETS
# rst_n and presetn have no clock. Each reaches only its own reset synchroniser, which
# releases the reset on that synchroniser's clock. The input delays only name the domain.
set_input_delay -clock ref_clk 0 [get_ports rst_n]
set_input_delay -clock pclk 0 [get_ports presetn]
set_false_path -from [get_ports {rst_n presetn}]

# ANALOG SIDE
# count is captured on the DTC's output, so it moves 100 to 1500 ps after the rising edge (the
# DTC's longest delay at ss and one DCO period of capture) and holds until the next one, where
# the update takes it, so it has a period less 1500 ps and 100 ps of hold. early is retimed on the
# falling edge and used on the next rising edge, half a period. The sampler gives no retiming
# delay of its own, so early gets the count capture's window after its edge.
set_input_delay -clock ref_clk -max 1500 [get_ports {count[*]}]
set_input_delay -clock ref_clk -min 100 [get_ports {count[*]}]
set_input_delay -clock ref_clk -clock_fall -max 200 [get_ports early]
set_input_delay -clock ref_clk -clock_fall -min 100 [get_ports early]

# The DCO settles within 250 ps of a code change, so band, fine and en are due 250 ps before
# the next rising edge. lock goes to the chip's logic, which is given half the period.
set_output_delay -clock ref_clk -max 250 [get_ports {band[*] fine[*] en}]
set_output_delay -clock ref_clk -min 0 [get_ports {band[*] fine[*] en}]
set_output_delay -clock ref_clk -max $ref_half [get_ports lock]
set_output_delay -clock ref_clk -min 0 [get_ports lock]
# The DTC code leaves on the falling edge, while no timing edge is inside the DTC, and must
# settle 1 ns before the rising edge that the DTC times, so it is given half a period less 1 ns.
set_output_delay -clock ref_clk -max 1000 [get_ports {dtc_code[*]}]
set_output_delay -clock ref_clk -min 0 [get_ports {dtc_code[*]}]

# APB
# The bus is given half of pclk on each side of the port.
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set apb_outputs [get_ports {prdata[*] pready}]
set_input_delay -clock pclk -max [expr {$pclk_period / 2}] $apb_inputs
set_input_delay -clock pclk -min 0 $apb_inputs
set_output_delay -clock pclk -max [expr {$pclk_period / 2}] $apb_outputs
set_output_delay -clock pclk -min 0 $apb_outputs

# PORT ELECTRICALS
# A small buffer drives every input, and each output sees a few gate inputs and their wire.
set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs -no_clocks]
set_load 2 [all_outputs]
