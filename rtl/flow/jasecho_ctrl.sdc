# Timing constraints of the control logic, in ns and pF

# The design has no clock. The reset pin stands in for one: its rising edge opens the mode
# latches and closes every switch, its falling edge closes the latches and starts the release.
# Reset is high for at least 100 ns, and we take one reset every microsecond.
create_clock -name reset -period 1000 -waveform {0 100} [get_ports reset]

set mode_pins [get_ports {gain1 gain0 test_en}]
set late_pins [get_ports {tia_late s2d_late}]
set switches [get_ports {pga_rst pga_rst_b tia_rst tia_rst_b s2d_rst s2d_rst_b}]
set modes [get_ports {sel12 sel12_b sel6 sel6_b test test_b}]

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports reset]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X $mode_pins
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y $late_pins

# Loads are the gate charge of each switch over a full swing with its channel at mid-rail (tt),
# about 1.3 fF/um of nfet and 0.8 fF/um of pfet width at L = 0.35, plus 10 fF of wiring.
set_load 0.030 [get_ports pga_rst]
set_load 0.030 [get_ports pga_rst_b]
set_load 0.100 [get_ports tia_rst]
set_load 0.130 [get_ports tia_rst_b]
set_load 0.015 [get_ports s2d_rst]
set_load 0.015 [get_ports s2d_rst_b]
set_load 0.110 [get_ports test]
set_load 0.140 [get_ports test_b]
set_load 0.030 [get_ports sel12]
set_load 0.035 [get_ports sel12_b]
set_load 0.045 [get_ports sel6]
set_load 0.060 [get_ports sel6_b]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# mode pins
# They settle at least 10 ns before reset rises and hold until 20 ns after it falls.
set_input_delay -clock reset -clock_fall -max 890 $mode_pins
set_input_delay -clock reset -clock_fall -min 20 $mode_pins

# The Cf bank and the test switch settle within the first half of the shortest reset pulse.
set_output_delay -clock reset -clock_fall -max 50 $modes

# switch drives
# Every switch closes within 2 ns of the reset pin rising.
set_max_delay 2 -rise_from [get_ports reset] -to $switches

# The PGA delay chain's rising edge reaches the PGA drivers after reset has already closed them
# through their other input, so it is no closing path.
set_false_path -rise_from [get_ports reset] -through [get_pins {pga_rst_drive/B pga_rst_b_drive/B}]

# The PGA opens through its delay chain, within 10 ns of reset falling and no sooner than 1 ns
# after it, so that the mode latches have closed first.
set_max_delay 10 -fall_from [get_ports reset] -to [get_ports {pga_rst pga_rst_b}]
set_min_delay 1 -fall_from [get_ports reset] -to [get_ports {pga_rst pga_rst_b}]

# Reset's own fall does not move the PGA drivers while the delay chain still holds their other
# input high, so the direct path sets no earliest release.
set_false_path -hold -fall_from [get_ports reset] -through [get_pins {pga_rst_drive/A pga_rst_b_drive/A}]

# The late inputs come from the analog release delays and pass to their switches within 2 ns.
# They are timed from their own edge, so the budget is the logic's share of each release gap.
set_input_delay -clock reset -clock_fall 0 $late_pins
set_max_delay 2 -from [get_ports tia_late] -to [get_ports {tia_rst tia_rst_b}]
set_max_delay 2 -from [get_ports s2d_late] -to [get_ports {s2d_rst s2d_rst_b}]
