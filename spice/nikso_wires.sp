* Wires between the blocks of nikso_rx, from the floorplan in doc/slice.rst. A net's length is
* the half perimeter of the box round the centres of the blocks it joins, in um. Capacitance
* a um is the OpenROAD flow's ASAP7 RC settings, signal and clock wire. Each use multiplies by
* wire_scale.
.param wire_c_signal=0.173e-15 wire_c_clock=0.145e-15

* LENGTHS
* The four sampler clocks and the two interpolator output pairs are each routed to the length
* of the longest of their group, so that no phase carries more wire than another.
.param len_sampler_input=5.1
.param len_nbias=22.2
.param len_pbias=12.4
.param len_code_bus=12.3
.param len_bench_clock=13.0
.param len_pi_output=10.3
.param len_sampler_clock=12.5
.param len_ck2g=18.8
.param len_sampler_output=1.2
.param len_retime_input=2.4
.param len_slice_output=4.8

* LOADS
.param cw_sampler_input={len_sampler_input*wire_c_signal}
.param cw_nbias={len_nbias*wire_c_signal}
.param cw_pbias={len_pbias*wire_c_signal}
.param cw_code_bus={len_code_bus*wire_c_signal}
.param cw_bench_clock={len_bench_clock*wire_c_clock}
.param cw_pi_output={len_pi_output*wire_c_clock}
.param cw_sampler_clock={len_sampler_clock*wire_c_clock}
.param cw_ck2g={len_ck2g*wire_c_clock}
.param cw_sampler_output={len_sampler_output*wire_c_signal}
.param cw_retime_input={len_retime_input*wire_c_signal}
.param cw_slice_output={len_slice_output*wire_c_signal}
