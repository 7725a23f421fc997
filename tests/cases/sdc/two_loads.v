module nikso_logic (ckref, rst_n, host_valid, host_write, host_addr, host_wdata, host_rdata,
    ck2g, data_even, data_odd, edge_even, edge_odd, ck1g, word, word_valid,
    slice_rstb, slice_en, slice_half, hyst, trimc, trim_de, trim_do, trim_ee, trim_eo, piw, pis,
    state, cal_fail, locked);
  input ckref;
  input rst_n;
  input host_valid;
  input host_write;
  input [5:0] host_addr;
  input [15:0] host_wdata;
  output [15:0] host_rdata;
  input ck2g;
  input [3:0] data_even;
  input [3:0] data_odd;
  input [3:0] edge_even;
  input [3:0] edge_odd;
  output ck1g;
  output [15:0] word;
  output word_valid;
  output slice_rstb;
  output slice_en;
  output slice_half;
  output [1:0] hyst;
  output [7:0] trimc;
  output [5:0] trim_de;
  output [5:0] trim_do;
  output [5:0] trim_ee;
  output [5:0] trim_eo;
  output [31:0] piw;
  output [1:0] pis;
  output [3:0] state;
  output cal_fail;
  output locked;

  wire divider_n;
  wire divider_enable;
  wire ck2g_n;
  wire reset_2g;
  wire reset_1g;

  // DIVIDER, ITS GATE AND THE ENABLE BUFFER BESIDE IT
  DFFHQNx1_ASAP7_75t_L \des2.divider$_DFF_PN0_  (.CLK(ck2g), .D(divider_n), .QN(divider_n));
  BUFx2_ASAP7_75t_L \des2.enable_buffer  (.A(divider_n), .Y(divider_enable));
  INVx4_ASAP7_75t_L \des2.ck1g_gate  (.A(divider_n), .Y(ck1g));
  INVx2_ASAP7_75t_L \ck2g_inverter  (.A(ck2g), .Y(ck2g_n));
  DFFHQNx1_ASAP7_75t_L \des2.word_enable$_DFF_NN0_  (.CLK(ck2g_n), .D(divider_enable), .QN());
  // RESETS
  DFFASRHQNx1_ASAP7_75t_L \reset_ck2g.meta$_DFF_NN0_  (.CLK(ck2g_n), .D(host_valid), .QN(), .RESETN(rst_n), .SETN(rst_n));
  DFFASRHQNx1_ASAP7_75t_L \reset_ck2g.q$_DFF_NN0_  (.CLK(ck2g_n), .D(rst_n), .QN(reset_2g), .RESETN(rst_n), .SETN(rst_n));
  DFFASRHQNx1_ASAP7_75t_L \reset_ck1g.meta$_DFF_PN0_  (.CLK(ck1g), .D(host_valid), .QN(), .RESETN(reset_2g), .SETN(rst_n));
  DFFASRHQNx1_ASAP7_75t_L \reset_ck1g.q$_DFF_PN0_  (.CLK(ck1g), .D(rst_n), .QN(reset_1g), .RESETN(reset_2g), .SETN(rst_n));
  DFFASRHQNx1_ASAP7_75t_L \des2.data_word[0]$_DFF_PN0_  (.CLK(ck1g), .D(host_valid), .QN(), .RESETN(reset_2g), .SETN(rst_n));
  DFFASRHQNx1_ASAP7_75t_L \des2.edge_word[0]$_DFF_PN0_  (.CLK(ck1g), .D(host_valid), .QN(), .RESETN(reset_2g), .SETN(rst_n));
  // CROSSINGS
  DFFHQNx1_ASAP7_75t_L \levels_to_1g.meta[0]$_DFF_PN0_  (.CLK(ck1g), .D(host_valid), .QN());
  DFFHQNx1_ASAP7_75t_L \config_to_1g.request_sync.meta$_DFF_PN0_  (.CLK(ck1g), .D(host_valid), .QN());
  DFFHQNx1_ASAP7_75t_L \config_to_1g.dst_data[0]$_DFFE_PN0P_  (.CLK(ck1g), .D(host_valid), .QN());
  DFFHQNx1_ASAP7_75t_L \readback_to_ref.acknowledge_sync.meta$_DFF_PN0_  (.CLK(ck1g), .D(host_valid), .QN());
  DFFHQNx1_ASAP7_75t_L \levels_to_loop.meta[0]$_DFF_PN0_  (.CLK(ck2g), .D(host_valid), .QN());
  DFFHQNx1_ASAP7_75t_L \gains_to_loop.request_sync.meta$_DFF_PN0_  (.CLK(ck2g), .D(host_valid), .QN());
  DFFHQNx1_ASAP7_75t_L \gains_to_loop.dst_data[0]$_DFFE_PN0P_  (.CLK(ck2g), .D(host_valid), .QN());
  DFFHQNx1_ASAP7_75t_L \levels_to_ref.meta[0]$_DFF_PN0_  (.CLK(ckref), .D(data_odd[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \readback_to_ref.request_sync.meta$_DFF_PN0_  (.CLK(ckref), .D(data_odd[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \readback_to_ref.dst_data[0]$_DFFE_PN0P_  (.CLK(ckref), .D(data_odd[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \config_to_1g.acknowledge_sync.meta$_DFF_PN0_  (.CLK(ckref), .D(data_odd[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \gains_to_loop.acknowledge_sync.meta$_DFF_PN0_  (.CLK(ckref), .D(data_odd[0]), .QN());
  // LOOP
  DFFHQNx1_ASAP7_75t_L \des2.loop_data[0]$_DFFE_NN0P_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \des2.loop_edge[0]$_DFFE_NN0P_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \cdr.previous_valid$_DFFE_NN0P_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \cdr.first_moved$_DFFE_NP_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \cdr.first_pairs[0][0]$_DFFE_NP_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \cdr.phase[0]$_DFFE_NN0P_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  TIEHIx1_ASAP7_75t_L \cdr.previous_valid$_DFFE_NN0P__7  (.H());
  DFFHQNx1_ASAP7_75t_L \cdr.frequency[0]$_DFFE_NN0P_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \cdr.average[0]$_DFFE_NN0P_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \cdr.bus_code[0]$_DFFE_NN0P_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \cdr.bus_first[0]$_DFFE_NN0P_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \cdr.bus_second[0]$_DFFE_NN0P_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \track_loop$_DFFE_NN0P_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \integral_gain[0]$_DFFE_NN0P_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \voted_words[0]$_DFFE_NN0P_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \cdr.transitions$_DFFE_NN0P_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
  DFFHQNx1_ASAP7_75t_L \cdr.lead[0]$_DFFE_NN0P_  (.CLK(ck2g_n), .D(data_even[0]), .QN());
endmodule
