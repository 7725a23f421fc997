// Divider: CK2G rises a fixed delay after every fourth CKD rising edge, low in reset.
`timescale 1ps/1fs

module nikso_div4
    import nikso_model_pkg::*;
(
    input  logic         CK,
    input  logic         RSTB,
    output logic         CK2G
);

    real delay;
    logic [1:0] synchroniser;
    int count;

    initial begin
        CK2G = 1'b0;
        delay = param("ck2g_delay_s") * PS;
        if (delay <= 0.0 || delay >= 120.0) $fatal(1, "divider: ck2g_delay_s outside 0 to 120 ps");
    end

    always @(posedge CK or negedge RSTB) begin
        if (!RSTB) begin
            synchroniser <= 2'b00;
            count <= 0;
            CK2G <= 1'b0;
        end else begin
            synchroniser <= {synchroniser[0], 1'b1};
            if (synchroniser[1]) begin
                if (count == 0) CK2G <= #(delay) 1'b1;
                if (count == 2) CK2G <= #(delay) 1'b0;
                count <= (count + 1) % 4;
            end
        end
    end

endmodule
