current_design nikso_logic

source /opt/signoff/sdc.tcl

# CLOCKS
create_clock -name CK2G -period 500 [get_ports ck2g]
create_clock -name CKREF -period 1000 [get_ports ckref]

# CK1G is CK2G divided by two in nikso_des2, so it is generated from CK2G and every path
# between the two is timed on their common edges. It sits on the inverter behind the divider
# register, because a generated clock on a divider's own output is known to crash the tree
# builder of this flow.
set divider [get_cells -filter "ref_name =~ DFF*" {des2.ck1g$*}]
set divider_output [get_pins -of_objects $divider -filter "direction == output"]
set divider_gate {}
foreach pin [get_pins -of_objects [get_nets -of_objects $divider_output] -filter "direction == input"] {
    set cell [get_cells -of_objects $pin]
    if {[get_full_name $cell] ne [get_full_name $divider]} {
        set divider_gate [get_pins -of_objects $cell -filter "direction == output"]
    }
}
if {[llength $divider_gate] != 1} {
    error "no single gate behind the CK1G divider register"
}
create_generated_clock -name CK1G -source [get_ports ck2g] -divide_by 2 $divider_gate

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell BUFx4_ASAP7_75t_L -pin Y [all_inputs]
set_load 2 [all_outputs]

# SLICE STREAMS
# The slice moves its four streams on the CK2G rising edge, and nikso_des2 takes them on
# the falling edge.
set streams [get_ports {data_even* data_odd* edge_even* edge_odd*}]
set_input_delay {*}[at_mean_arrival CK2G] -max 150 $streams
set_input_delay {*}[at_mean_arrival CK2G] -min 40 $streams

# INTERPOLATOR CODE BUS
# nikso_slew moves the bus on the CK2G falling edge, and the slice's code register latches
# it for a short pulse after the next rising edge.
set code_bus [get_ports {piw* pis*}]
set_output_delay {*}[at_mean_arrival CK2G] -max 100 $code_bus
set_output_delay {*}[at_mean_arrival CK2G] -min -100 $code_bus

# WORD OUTPUT
set word_ports [get_ports {word* word_valid}]
set_output_delay {*}[at_mean_arrival CK1G] -max 300 $word_ports
set_output_delay {*}[at_mean_arrival CK1G] -min 0 $word_ports

# SLICE LEVELS
# Trims and the hysteresis code are levels that the slice never samples on a clock. They
# keep a bound of one CK1G period from the calibration registers.
set calibration_levels [get_ports {hyst* trimc* trim_de* trim_do* trim_ee* trim_eo*}]
set_output_delay {*}[at_mean_arrival CK1G] -max 0 $calibration_levels
set_output_delay {*}[at_mean_arrival CK1G] -min 0 $calibration_levels

# HOST BUS AND CONTROL
set host_inputs [get_ports {host_valid host_write host_addr* host_wdata*}]
set_input_delay {*}[at_mean_arrival CKREF] -max 300 $host_inputs
set_input_delay {*}[at_mean_arrival CKREF] -min 0 $host_inputs
set control_outputs [get_ports {host_rdata* slice_rstb slice_half state* cal_fail locked}]
set_output_delay {*}[at_mean_arrival CKREF] -max 300 $control_outputs
set_output_delay {*}[at_mean_arrival CKREF] -min 0 $control_outputs

# CHIP RESET
# rst_n is asserted asynchronously and released through reset_ref, so it keeps only a
# bound of one CKREF period to the synchroniser.
set_max_delay 1000 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# CROSSINGS
# CKREF is unrelated to the recovered clocks. Only the synchronisers' first stages and the
# handshake's data registers take a value from the other side, and the handshake holds
# that value for two destination cycles, so one CKREF period bounds each crossing.
set into_recovered [get_pins {levels_to_1g.meta*/D config_to_1g.request_sync.meta*/D
                              config_to_1g.dst_data*/D readback_to_ref.acknowledge_sync.meta*/D}]
set into_reference [get_pins {levels_to_ref.meta*/D readback_to_ref.request_sync.meta*/D
                              readback_to_ref.dst_data*/D config_to_1g.acknowledge_sync.meta*/D}]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks CKREF] -to $into_recovered
set_false_path -hold -from [get_clocks CKREF] -to $into_recovered
set_max_delay 1000 -ignore_clock_latency -from [get_clocks CK1G] -to $into_reference
set_false_path -hold -from [get_clocks CK1G] -to $into_reference

# slice_rstb clears the CK2G reset synchroniser asynchronously, which releases it on CK2G.
set slice_reset_release [get_pins {reset_ck2g.meta*/RESETN reset_ck2g.q*/RESETN}]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks CKREF] -to $slice_reset_release
set_false_path -hold -from [get_clocks CKREF] -to $slice_reset_release

# The CK2G reset also holds the CK1G divider, so CK1G makes no edge at its release and its
# first edge comes a CK2G cycle later. The CK1G registers that the CK2G reset clears (the word
# registers and the CK1G reset synchroniser) are bounded to that cycle, and have no removal
# check against an edge that the held divider does not make.
set divided_reset_release [get_pins {reset_ck1g.meta*/RESETN reset_ck1g.q*/RESETN
                                     des2.data_word*/RESETN des2.edge_word*/RESETN}]
set_max_delay 500 -ignore_clock_latency -from [get_clocks CK2G] -to $divided_reset_release
set_false_path -hold -from [get_clocks CK2G] -to $divided_reset_release
