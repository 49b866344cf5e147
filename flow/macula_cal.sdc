current_design macula_cal

create_clock -name clk -period 100 [get_ports clk]

# Each request toggles its own capture flip-flop, so every req_n is a clock of its own. 100 ns is
# under the shortest period of a pixel, whose dead time alone is 300 ns or more.
set request_groups {}
for {set i 0} {$i < 8} {incr i} {
    create_clock -name req$i -period 100 [get_ports "req_n\[$i\]"]
    lappend request_groups -group req$i
}
set_clock_groups -asynchronous -group clk {*}$request_groups

# rst_n is asserted asynchronously and released through its own synchroniser
set_false_path -from [get_ports rst_n]

set_input_delay 20 -clock clk [get_ports target*]
set_output_delay 20 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
