// Code register model with a bus that moves a set time after each CK2G rising edge.
`timescale 1ps/1fs

module picode_tb;

    localparam int CYCLES = 10;

    logic        CK2G = 0, RSTB = 0;
    logic [31:0] PIW = '0;
    logic [1:0]  PIS = '0;
    int          code;

    nikso_picode picode (.*);

    real move;
    bit  bus_first, in_reset, quadrant;
    int  weight = 0, loads = 0;

    // one unit cell a move in quadrant 0, or S0 at full weight, where it may flip
    task automatic step_bus();
        if (quadrant) begin
            PIS[0] = !PIS[0];
        end else begin
            weight = (weight + 1) % 32;
            PIW = (32'd1 << weight) - 32'd1;
        end
    endtask

    initial begin
        if (!$value$plusargs("move_ps=%f", move)) $fatal(1, "picode_tb: no +move_ps given");
        if (move < 0.0 || move >= 500.0) $fatal(1, "picode_tb: +move_ps must be 0 to 500");
        bus_first = $test$plusargs("bus_first");
        in_reset = $test$plusargs("in_reset");
        quadrant = $test$plusargs("quadrant");
        if (quadrant) PIW = '1;
    end

    // CK2G rises at 250 ps and every 500 ps, RSTB rises between the second and third edges.
    initial begin
        #1000.0;
        RSTB = !in_reset;
    end

    initial begin
        real rise;
        #1;
        for (int cycle = 0; cycle < CYCLES; cycle++) begin
            rise = 250.0 + 500.0 * cycle;
            #(rise - $realtime);
            if (move == 0.0 && bus_first) step_bus();
            CK2G = 1;
            if (move == 0.0 && !bus_first) step_bus();
            if (move > 0.0 && move < 250.0) begin
                #(move);
                step_bus();
            end
            #(rise + 250.0 - $realtime);
            CK2G = 0;
            if (move >= 250.0) begin
                #(move - 250.0);
                step_bus();
            end
        end
        #500.0;
        $display("loads = %0d", loads);
        $display("code = %0d", code);
        $finish;
    end

    always @(posedge CK2G) if (RSTB) loads++;

endmodule
