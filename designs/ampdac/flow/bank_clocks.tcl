# Clock arrival at every register of the routed logic, for one mode and corner
# Environment: LOGIC_ODB, LOGIC_LIB, LOGIC_SPEF, LOGIC_SDC and SIGNOFF_MODE
foreach name {LOGIC_ODB LOGIC_LIB LOGIC_SPEF LOGIC_SDC SIGNOFF_MODE} {
    if {![info exists ::env($name)]} { error "bank clocks: $name is not set" }
}
read_liberty $::env(LOGIC_LIB)
read_db $::env(LOGIC_ODB)
read_spef $::env(LOGIC_SPEF)
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
set_propagated_clock [all_clocks]

set clock [get_clocks clock]
puts "period [get_property $clock period]"
puts "fall [sta::time_sta_ui [[sta::find_clock clock] time fall]]"
foreach pin [get_pins -of_objects [all_registers] -filter "is_clock==1"] {
    puts "register [get_full_name $pin] [get_property $pin arrival_max_rise] [get_property $pin arrival_min_rise]"
}
puts "end"
