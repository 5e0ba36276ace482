# Constraints of ampdac_logic: the 40 MHz code clock, in the mode that signoff names
current_design ampdac_logic

create_clock -name clock -period 25.0 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# mode
# INTERP picks bank B's clock edge and holds still through a mode, so each mode is timed with
# it constant. Without a mode, as in the flow, the XOR passes both edges and bank B is
# repaired for both.
if {[info exists ::env(SIGNOFF_MODE)]} {
    switch -- $::env(SIGNOFF_MODE) {
        interp  { set interp 1 }
        zoh     { set interp 0 }
        default { error "unknown mode $::env(SIGNOFF_MODE)" }
    }
    # INTERP is held for the whole mode
    set_case_analysis $interp [get_ports INTERP]
}

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.1 [all_outputs]
set_timing_derate -early -cell_delay 0.95
set_timing_derate -late -cell_delay 1.05
set_timing_derate -early -net_delay 0.95
set_timing_derate -late -net_delay 1.05

source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clock]
set inputs [get_ports {D[*] INTERP}]
set_input_delay {*}$outside -min 0.5 $inputs
set_input_delay {*}$outside -max 10.0 $inputs
set_output_delay {*}$outside -min 0.0 [all_outputs]
set_output_delay {*}$outside -max 5.0 [all_outputs]
