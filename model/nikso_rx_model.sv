// Slice model with the ports of the transistor slice nikso_rx.
`timescale 1ps/1fs

module nikso_rx_model
    import nikso_model_pkg::*;
(
    input  real          PADP,
    input  real          PADN,
    input  logic         CK0,
    input  logic         CK90,
    input  logic         CK180,
    input  logic         CK270,
    input  real          IREF,
    input  logic         RSTB,
    input  logic         EN,
    input  logic         HALF,
    input  logic [1:0]   HYST,
    input  logic [7:0]   TRIMC,
    input  logic [5:0]   TRIMDE,
    input  logic [5:0]   TRIMDO,
    input  logic [5:0]   TRIMEE,
    input  logic [5:0]   TRIMEO,
    input  logic [31:0]  PIW,
    input  logic [1:0]   PIS,
    output logic [3:0]   DE,
    output logic [3:0]   DO,
    output logic [3:0]   EE,
    output logic [3:0]   EO,
    output logic         CK2G,
    input  real          VDD,
    input  real          VSS
);

    // The table holds every phase, so only CK0 is read.
    logic unused_inputs;
    assign unused_inputs = CK90 ^ CK180 ^ CK270 ^ (VSS != 0.0);

    logic CKD, CKDB, CKE, CKEB;

    // FRONT END
    real    history [RING];
    longint newest;
    real    sampler_input;

    nikso_frontend frontend (
        .PADP, .PADN, .IREF, .VDD, .EN, .HYST, .TRIMC, .CKD, .CKE,
        .history, .newest, .out(sampler_input)
    );

    // CLOCKS
    int   code;
    real  fire [4];
    real  reference, period;

    nikso_picode picode (.CK2G, .RSTB, .PIW, .PIS, .code);

    nikso_pi pi (.CK0, .HALF, .code, .fire, .reference, .period);

    nikso_clkbuf clkbuf_data (
        .CK0, .rise_phase(fire[0]), .fall_phase(fire[1]), .reference, .period, .CK(CKD), .CKB(CKDB)
    );

    nikso_clkbuf clkbuf_edge (
        .CK0, .rise_phase(fire[2]), .fall_phase(fire[3]), .reference, .period, .CK(CKE), .CKB(CKEB)
    );

    nikso_div4 div4 (.CK(CKD), .RSTB, .CK2G);

    // SAMPLERS
    logic decision_de, decision_do, decision_ee, decision_eo, retimed_eo;

    nikso_sampler #(.NAME("de"), .STREAM(0)) sampler_de (
        .CLK(CKDB), .T(TRIMDE), .history, .newest, .Q(decision_de)
    );
    nikso_sampler #(.NAME("do"), .STREAM(1)) sampler_do (
        .CLK(CKD), .T(TRIMDO), .history, .newest, .Q(decision_do)
    );
    nikso_sampler #(.NAME("ee"), .STREAM(2)) sampler_ee (
        .CLK(CKEB), .T(TRIMEE), .history, .newest, .Q(decision_ee)
    );
    nikso_sampler #(.NAME("eo"), .STREAM(3)) sampler_eo (
        .CLK(CKE), .T(TRIMEO), .history, .newest, .Q(decision_eo)
    );

    // EO moves onto CKDB before its shift register, as in the slice.
    initial retimed_eo = 1'b0;
    always @(posedge CKDB) retimed_eo <= decision_eo;

    // DESERIALISERS
    nikso_deser deser_de (.D(decision_de), .CK(CKD), .CK2G, .Q(DE));
    nikso_deser deser_do (.D(decision_do), .CK(CKD), .CK2G, .Q(DO));
    nikso_deser deser_ee (.D(decision_ee), .CK(CKD), .CK2G, .Q(EE));
    nikso_deser deser_eo (.D(retimed_eo), .CK(CKD), .CK2G, .Q(EO));

endmodule
