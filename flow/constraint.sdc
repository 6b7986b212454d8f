# kohl_rail_trim timing constraints
current_design kohl_rail_trim

# clock the search at 100 kHz
set period 10000.0
set half_period [expr {$period / 2.0}]
create_clock -name CLK -period $period -waveform [list 0 $half_period] [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

# derate every cell and net delay by 5%
set_timing_derate -early -cell_delay 0.95
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -late -net_delay 1.05

# drive CLK and CMP as the logic cell does, RST_N and FULL from a buf_2
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports CLK]
set_driving_cell -lib_cell sky130_fd_sc_hd__dfxtp_1 -from_pin CLK -pin Q [get_ports CMP]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {RST_N FULL}]

# time CMP from the decision flip-flop
# The flip-flop and CLK share one clock buffer, so the external delay is wire only. The
# flip-flop's clock-to-Q delay comes from its driving cell above.
set_input_delay -clock CLK -max 0.5 [get_ports CMP]
set_input_delay -clock CLK -min 0.0 [get_ports CMP]

# time the reset release from CLK rise
# The first fall after the release (e0) moves state[0] and loads FULL's latch and the flags that
# name the search, so the release must meet the recovery and removal checks of that fall, and
# this delay leaves them about half a period of slack.
set_input_delay -clock CLK -max 2.0 [get_ports RST_N]
set_input_delay -clock CLK -min 0.2 [get_ports RST_N]

# time FULL as the release
# FULL is set before RST_N rises and read only at e0, into its latch, the search flags and the
# applied codes, so a change after e0 reaches no output until the next reset.
set_input_delay -clock CLK -max 2.0 [get_ports FULL]
set_input_delay -clock CLK -min 0.2 [get_ports FULL]

# load each output with a kit buf_2, an inv_2 and some wire
set outputs [all_outputs]
set_load 0.01 $outputs

# settle the outputs within 2% of the period after either clock edge
# PRESET and COMPARE follow CLK through gates, so CLK is their data; the other outputs leave
# registers on CLK fall. A budget against each edge binds every path to the next edge, and each
# line adds its delay because a plain one would replace the other edge's.
set settle [expr {$period * 0.02}]
set budget [expr {$half_period - $settle}]
set_output_delay -clock CLK -add_delay -max $budget $outputs
set_output_delay -clock CLK -add_delay -min 0.0 $outputs
set_output_delay -clock CLK -clock_fall -add_delay -max $budget $outputs
set_output_delay -clock CLK -clock_fall -add_delay -min 0.0 $outputs
