current_design efuse_sequencer

set period 50.0

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# derates
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

# port groups
set asynchronous [get_ports {rst_n vdd_ok vdd_good vpgm_hi test_pvr_read test_pgm_en test_pgm}]
set macro_data [get_ports {dout[*]}]
set tester_static [get_ports {test_row[*] test_col[*] test_din}]
set macro_controls [get_ports {pwsw_en pre rd bl_loadb saen pvr pgm din ra[*] ca[*]}]
set chip_outputs [get_ports {test_data[*] test_valid trim[*] ready busy load_error}]

# A port of the RTL that is in no group stops the flow, so that a renamed or added port is never
# left without a delay.
set grouped {}
foreach group [list $asynchronous $macro_data $tester_static $macro_controls $chip_outputs] {
  foreach port $group {
    lappend grouped [get_full_name $port]
  }
}
foreach port [concat [all_inputs -no_clocks] [all_outputs]] {
  if {[lsearch -exact $grouped [get_full_name $port]] < 0} {
    error "efuse_sequencer.sdc: port [get_full_name $port] is in no port group"
  }
}

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.05 [all_outputs]

# The macro holds DOUT valid from 5 ns before the capture edge at slow, so dout gets 45 ns of
# input delay. Its latches move only while saen is high, which ends one cycle before each capture
# edge and starts again three cycles or more after it, so the hold check is cut.
set_input_delay -clock clk -max [expr {$period - 5.0}] $macro_data
set_input_delay -clock clk -min 0.0 $macro_data
set_false_path -hold -from $macro_data

# The supplies and the tester are not clocked by clk. Their controls enter two-stage synchronisers
# (rst_n the reset synchroniser), and test_row, test_col and test_din are held steady while they are
# sampled, so none has a hold or removal relation to clk and hold is cut. Setup and recovery stay
# timed with a fifth of the period to bound the wires, which also bounds the gates from vpgm_hi and
# test_pgm_en to pwsw_en.
set_input_delay -clock clk -max [expr {0.2 * $period}] [concat $asynchronous $tester_static]
set_input_delay -clock clk -min 0.0 [concat $asynchronous $tester_static]
set_false_path -hold -from [concat $asynchronous $tester_static]

# the macro's level shifters take up to 20 ns of the cycle at slow
set_output_delay -clock clk -max 20.0 $macro_controls
set_output_delay -clock clk -min 0.0 $macro_controls

set_output_delay -clock clk -max [expr {0.2 * $period}] $chip_outputs
set_output_delay -clock clk -min 0.0 $chip_outputs
