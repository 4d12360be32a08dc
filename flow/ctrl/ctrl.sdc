# ----------------------------------------------------------------------
# ctrl.sdc                Timing constraints of the phase generator
# ----------------------------------------------------------------------
# ctrl has no registers. CLK itself is the data of every phase edge, so the
# phase outputs are timed against the CLK edge that moves them.

# ---------------------------------------------------------------- clock
# 10 MS/s with 50 % duty. CLK high is phi1 (sampling), CLK low is phi2.
# The clock is virtual and CLK is its data, with the rising port edge on the
# clock's rise and the falling one on its fall. A clock on the CLK port
# itself makes the flow's clock tree builder trace the phase logic, where it
# crashes.

create_clock -name clk -period 100.0 -waveform {0.0 50.0}
set_input_delay -clock clk -rise 0.0 [get_ports CLK]
set_input_delay -clock clk -clock_fall -fall -add_delay 0.0 [get_ports CLK]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- ports
# Each group is named by the port edge that a CLK rise causes.

set rise_on_clk_rise [get_ports {P1 P1E P2B SELPB SELZB SELNB}]
set fall_on_clk_rise [get_ports {P1B P1EB P2 SELP SELZ SELN}]
set phi2_end_rise    [get_ports {P2B SELPB SELZB SELNB}]
set phi2_end_fall    [get_ports {P2 SELP SELZ SELN}]
set decisions        [get_ports {DEC_HI DEC_LO}]

# Every output drives switch gates, taken as the 65 fF of the logic bench.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.065 [all_outputs]

# ---------------------------------------------------------------- phase edges
# Every output edge must come within 5 ns of the CLK edge that moves it, so
# that phi2 keeps the 45 ns that the stage is given to settle. Setup is
# judged one period after the launching edge (output delay 100 - 5), and the
# rising and falling port edges are given apart so that no edge is judged
# against the other CLK edge.

set edge_max 95.0

set_output_delay -add_delay -clock clk -rise -max $edge_max $rise_on_clk_rise
set_output_delay -add_delay -clock clk -fall -max $edge_max $fall_on_clk_rise
set_output_delay -add_delay -clock clk -clock_fall -fall -max $edge_max $rise_on_clk_rise
set_output_delay -add_delay -clock clk -clock_fall -rise -max $edge_max $fall_on_clk_rise

# The next stage runs on the inverted CLK and opens its sampling switch on
# the CLK rise. Phi2 here, and the reference selects with it, must end at
# least 0.3 ns after that edge, the floor of the logic bench (hold, output
# delay -0.3). The other edges have no floor.

set phi2_end_min -0.3

set_output_delay -add_delay -clock clk -rise -min $phi2_end_min $phi2_end_rise
set_output_delay -add_delay -clock clk -fall -min $phi2_end_min $phi2_end_fall

# ---------------------------------------------------------------- decisions
# The sub-ADC changes the pins only in phi1 and holds them through phi2.
# 5 ns at each end of phi1 is left to its latch and wiring.

set_input_delay -clock clk -max 45.0 $decisions
set_input_delay -clock clk -min 5.0  $decisions

# A select edge from the pins is judged against the CLK fall that starts
# phi2 (setup 2 from the CLK rise), so a decision from late in phi1 must
# reach its select within 5 ns of phi2 starting. Hold goes back one period
# with it (hold 1), to the phi2 end before the decision.
set_multicycle_path -setup 2 -from $decisions
set_multicycle_path -hold 1  -from $decisions

# ---------------------------------------------------------------- reset
# RST_N is held high in operation. Its fall forces phi1 at once and its rise
# lets the clock through, which the logic bench checks, so it is not timed.
set_input_delay -clock clk 0.0 [get_ports RST_N]
set_false_path -from [get_ports RST_N]
