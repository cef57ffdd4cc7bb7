{#- ------------------------------------------------------------------
    setup.tcl.j2 : libraries, design and stated constraints
    ------------------------------------------------------------------ -#}
# ------------------------------------------------------------------
# Libraries and design
# ------------------------------------------------------------------

# The first library that holds a cell times its instances, so gridrail's
# library comes first and a library named for the other cells after it.
set_cmd_units -time ns -capacitance pF
{% for library in libraries -%}
read_liberty {{ library }}
{% endfor -%}
read_verilog {{ design }}
link_design {{ top }}

# ------------------------------------------------------------------
# Stated input slew and port load
# ------------------------------------------------------------------

set_input_transition {{ slew }} [all_inputs]
set_load {{ load }} [all_outputs]

# ------------------------------------------------------------------
# Records
# ------------------------------------------------------------------

proc gridrail_record {args} {
    puts "gridrail-sta [join $args { }]"
}

# Every leaf instance with the file of the library that times it; a black
# box has no library cell.
proc gridrail_instances {} {
    foreach instance [get_cells -hierarchical *] {
        if {[get_property $instance is_hierarchical]} {
            continue
        }
        set name  [get_full_name $instance]
        set cell  [get_property $instance ref_name]
        set timed [get_property $instance liberty_cell]
        if {$timed eq "NULL" || $timed eq ""} {
            gridrail_record blackbox $name $cell
            continue
        }
        gridrail_record instance $name $cell [get_property [get_property $timed library] filename]
        foreach pin [get_pins -of_objects $instance] {
            set net [get_nets -quiet -of_objects $pin]
            set net_name [expr {[llength $net] ? [get_full_name $net] : "-"}]
            gridrail_record pin $name [get_property $pin lib_pin_name] \
                [get_property $pin direction] $net_name
        }
    }
}

proc gridrail_ports {} {
    foreach port [concat [all_inputs] [all_outputs]] {
        gridrail_record port [get_full_name $port] [get_property $port direction]
    }
}

# The slowest path from each input port and edge to each output port,
# arrival in seconds, and each pin on it.
proc gridrail_paths {set} {
    foreach start [all_inputs] {
        foreach end [all_outputs] {
            foreach edge {rise fall} {
                foreach path [find_timing_paths -unconstrained -${edge}_from $start \
                                  -to $end -path_delay max] {
                    gridrail_record path $set [get_full_name $start] $edge \
                        [get_full_name $end] [$path end_transition] \
                        [format %.12e [$path data_arrival_time]]
                    foreach point [get_property $path points] {
                        gridrail_record point $set [get_full_name [$point pin]] \
                            [$point edge] [format %.12e [$point arrival]]
                    }
                }
            }
        }
    }
}
