# The divider's inverter carries the CK1G generated clock. Cloned next to each register like
# the other clock inverters, it would take the clock's source pin with it, so it is fixed
# here, and sized first for the root buffer of the CK1G tree.
set divider_gate [get_cells -of_objects [get_property [get_clocks CK1G] sources]]
replace_cell $divider_gate INVx4_ASAP7_75t_L
set_dont_touch $divider_gate
