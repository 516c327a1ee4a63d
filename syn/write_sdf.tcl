# usage: RESULTS=FOLDER LIBERTY=FILE SDF=FILE sta -no_splash -exit syn/write_sdf.tcl
set results $::env(RESULTS)

read_liberty $::env(LIBERTY)
read_verilog $results/6_final.v
link_design jamb_tap_logic
read_spef $results/6_final.spef
read_sdc $results/6_final.sdc
set_propagated_clock [all_clocks]

write_sdf -digits 4 -no_timestamp $::env(SDF)

# worst arrival over each group of outputs, from the rising edge at the clk_logic port
proc worst_arrival {ports} {
    set worst ""
    foreach port $ports {
        set path [lindex [find_timing_paths -path_delay max -to $port] 0]
        if {$path eq ""} {
            error "no timed path to [get_full_name $port]"
        }
        set arrival [get_property [lindex [get_property $path points] end] arrival]
        if {$worst eq "" || $arrival > $worst} {
            set worst $arrival
        }
    }
    return $worst
}

puts [format "clock_to_code_ns = %.3f" [worst_arrival [get_ports {code[*]}]]]
puts [format "clock_to_flags_ns = %.3f" [worst_arrival [get_ports {up down}]]]
