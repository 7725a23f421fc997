current_design nikso_logic

source /opt/signoff/sdc.tcl

# COLLECTIONS
# OpenSTA drops an exception whose pattern matches nothing, and a pattern that matches more
# than its registers moves the exception onto other paths, so every collection used below is
# counted and the constraints stop on one that is empty or larger than its RTL. Registers
# are the flops among the cells, because the flow names each flop's tie cell after it.
proc counted {kind pattern most} {
    if {$kind eq "registers"} {
        set found [get_cells -quiet -filter "ref_name =~ DFF*" $pattern]
    } else {
        set found [get_$kind -quiet $pattern]
    }
    set size [llength $found]
    if {$size == 0 || $size > $most} {
        error "constraint.sdc: '$pattern' gives $size $kind, expected 1 to $most"
    }
    return $found
}

proc counted_all {kind sizes} {
    set found {}
    foreach {pattern most} $sizes {
        lappend found {*}[counted $kind $pattern $most]
    }
    return $found
}

# CLOCKS
create_clock -name CK2G -period 500 [counted ports ck2g 1]
create_clock -name CKREF -period 1000 [counted ports ckref 1]

# CK1G is CK2G divided by two in nikso_des2, so it is generated from CK2G and every path
# between the two is timed on their common edges. It sits on the gate that nikso_des2 draws
# behind the divider register, named there, because the divider's net also feeds the word
# enable, and because a generated clock on a divider's own output is known to crash the tree
# builder of this flow.
counted cells des2.ck1g_gate 1
create_generated_clock -name CK1G -source [get_ports ck2g] -divide_by 2 \
    [counted pins des2.ck1g_gate/Y 1]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell BUFx4_ASAP7_75t_L -pin Y [all_inputs]
set_load 2 [all_outputs]

# SLICE STREAMS
# The slice moves its four streams on the CK2G rising edge, and nikso_des2 takes them on
# the falling edge.
set streams [counted_all ports {data_even* 4 data_odd* 4 edge_even* 4 edge_odd* 4}]
set_input_delay {*}[at_mean_arrival CK2G] -max 150 $streams
set_input_delay {*}[at_mean_arrival CK2G] -min 40 $streams

# INTERPOLATOR CODE BUS
# nikso_cdr moves the bus on the CK2G falling edge, and the slice's code register latches
# it for a short pulse after the next rising edge of CK2G at the slice, which is CK2G at
# this block's port. The bound is therefore taken from the ideal edge and not from a
# register's clock pin, so the logic's own tree latency counts against it.
set code_bus [counted_all ports {piw* 32 pis* 2}]
set_output_delay -clock CK2G -max 100 $code_bus
set_output_delay -clock CK2G -min -100 $code_bus

# WORD OUTPUT
set word_ports [counted ports word* 17]
set_output_delay {*}[at_mean_arrival CK1G] -max 300 $word_ports
set_output_delay {*}[at_mean_arrival CK1G] -min 0 $word_ports

# SLICE LEVELS
# Trims and the hysteresis code are levels that the slice never samples on a clock. They
# keep a bound of one CK1G period from the calibration registers.
set calibration_levels [counted_all ports {hyst* 2 trimc* 8 trim_de* 6 trim_do* 6 trim_ee* 6
                                           trim_eo* 6}]
set_output_delay {*}[at_mean_arrival CK1G] -max 0 $calibration_levels
set_output_delay {*}[at_mean_arrival CK1G] -min 0 $calibration_levels

# HOST BUS AND CONTROL
set host_inputs [counted_all ports {host_valid 1 host_write 1 host_addr* 6 host_wdata* 16}]
set_input_delay {*}[at_mean_arrival CKREF] -max 300 $host_inputs
set_input_delay {*}[at_mean_arrival CKREF] -min 0 $host_inputs
set control_outputs [counted_all ports {host_rdata* 16 slice_rstb 1 slice_half 1 state* 4
                                        cal_fail 1 locked 1}]
set_output_delay {*}[at_mean_arrival CKREF] -max 300 $control_outputs
set_output_delay {*}[at_mean_arrival CKREF] -min 0 $control_outputs

# CHIP RESET
# rst_n is asserted asynchronously and released through reset_ref, so it keeps only a
# bound of one CKREF period to the synchroniser.
set chip_reset [counted ports rst_n 1]
set_max_delay 1000 -ignore_clock_latency -from $chip_reset
set_false_path -hold -from $chip_reset

# CROSSINGS
# CKREF is unrelated to the recovered clocks. Only the synchronisers' first stages and the
# handshakes' data registers take a value from the other side, and a handshake holds that
# value for two destination cycles, so one destination period bounds each crossing into
# CK2G and one CKREF period each of the others.
set into_divided [counted_all pins {levels_to_1g.meta*/D 6 config_to_1g.request_sync.meta*/D 1
                                    config_to_1g.dst_data*/D 16
                                    readback_to_ref.acknowledge_sync.meta*/D 1}]
set into_loop [counted_all pins {levels_to_loop.meta*/D 2 gains_to_loop.request_sync.meta*/D 1
                                 gains_to_loop.dst_data*/D 12}]
set from_divided [counted_all pins {levels_to_ref.meta*/D 5 readback_to_ref.request_sync.meta*/D 1
                                    readback_to_ref.dst_data*/D 75
                                    config_to_1g.acknowledge_sync.meta*/D 1}]
set from_loop [counted pins gains_to_loop.acknowledge_sync.meta*/D 1]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks CKREF] -to $into_divided
set_false_path -hold -from [get_clocks CKREF] -to $into_divided
set_max_delay 500 -ignore_clock_latency -from [get_clocks CKREF] -to $into_loop
set_false_path -hold -from [get_clocks CKREF] -to $into_loop
set_max_delay 1000 -ignore_clock_latency -from [get_clocks CK1G] -to $from_divided
set_false_path -hold -from [get_clocks CK1G] -to $from_divided
set_max_delay 1000 -ignore_clock_latency -from [get_clocks CK2G] -to $from_loop
set_false_path -hold -from [get_clocks CK2G] -to $from_loop

# DATA DOMAIN RESET
# slice_rstb clears the CK2G reset synchroniser asynchronously, which releases it on a
# CK2G falling edge.
set slice_reset_release [counted_all pins {reset_ck2g.meta*/RESETN 1 reset_ck2g.q*/RESETN 1}]
set_max_delay 1000 -ignore_clock_latency -from [get_clocks CKREF] -to $slice_reset_release
set_false_path -hold -from [get_clocks CKREF] -to $slice_reset_release

# The CK2G reset also holds the CK1G divider, so CK1G makes no edge before its release and
# its first edge comes on the next CK2G rising edge. The CK1G registers that the CK2G reset
# clears keep their recovery check against that edge, and have no removal check against an
# edge that the held divider does not make.
set divided_reset_release [counted_all pins {reset_ck1g.meta*/RESETN 1 reset_ck1g.q*/RESETN 1
                                             des2.data_word*/RESETN 16 des2.edge_word*/RESETN 16}]
set_false_path -hold -from [get_clocks CK2G] -to $divided_reset_release

# LOOP
# Every register of the loop moves only on the CK2G falling edge that des2.word_enable
# marks, once a word, so a path from one to another has two CK2G cycles. The hold check
# stays on the launching edge. Registers that move on every falling edge (the half word and
# the code bus) are not in this set.
set loop_registers [counted_all registers {
    des2.loop_data* 16 des2.loop_edge* 16
    cdr.previous_valid* 1 cdr.first_moved* 1 cdr.first_pairs* 12 cdr.phase* 17
    cdr.frequency* 12 cdr.average* 20 cdr.lead* 7 cdr.bus_code* 7 cdr.bus_first* 34 cdr.bus_second* 34
    cdr.transitions* 1 track_loop* 1 integral_gain* 4 voted_words* 11
}]
set_multicycle_path -setup 2 -from $loop_registers -to $loop_registers
set_multicycle_path -hold 1 -from $loop_registers -to $loop_registers
