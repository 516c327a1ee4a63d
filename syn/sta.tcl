read_liberty build/syn/slow.lib
read_verilog build/syn/jamb_tap_logic.v
link_design jamb_tap_logic
read_sdc syn/jamb_tap_logic.sdc

report_checks -path_delay max -group_path_count 1 -format full -digits 3
set path [lindex [find_timing_paths -path_delay max -group_path_count 1] 0]
set slack [get_property $path slack]
puts [format "setup_slack_ns = %.3f" $slack]
exit
