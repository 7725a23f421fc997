// Drives the code bus with a list of loop codes, one a CK1G word, and prints each slice load.
`timescale 1ps / 1ps
`default_nettype none

module slew_tb;

    logic        ck1g = 1'b0;
    logic        ck2g = 1'b1;
    logic        rst_n = 1'b0;
    logic [6:0]  target = '0;
    logic [6:0]  code;
    logic [31:0] piw;
    logic [1:0]  pis;

    // CK1G rises with every other CK2G rising edge
    always #500 ck1g = ~ck1g;
    always #250 ck2g = ~ck2g;

    nikso_slew slew (.ck2g(ck2g), .rst_n(rst_n), .target(target), .code(code), .piw(piw), .pis(pis));

    // SLICE LOADS
    always @(posedge ck2g)
        if (rst_n) $display("load %08x %0d %0d", piw, pis, code);

    string path;
    int    file;
    int    value;
    int    words;

    initial begin
        if (!$value$plusargs("script=%s", path)) $fatal(1, "no +script");
        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "cannot open %s", path);
        repeat (2) @(negedge ck1g);
        rst_n = 1'b1;
        words = 0;
        while ($fscanf(file, "%d", value) == 1) begin
            @(posedge ck1g);
            target <= 7'(value);
            words++;
        end
        @(negedge ck1g);
        $display("words %0d", words);
        $finish;
    end

endmodule

`default_nettype wire
