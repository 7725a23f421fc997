// Drives the 1:2 stage with random slice streams and prints its inputs and outputs each CK2G cycle.
`timescale 1ps / 1ps
`default_nettype none

module des2_tb;

    logic        ck2g = 1'b0;
    logic        rst_n = 1'b0;
    logic [3:0]  data_even = '0;
    logic [3:0]  data_odd = '0;
    logic [3:0]  edge_even = '0;
    logic [3:0]  edge_odd = '0;
    logic        ck1g;
    logic [15:0] data_word;
    logic [15:0] edge_word;
    int          seed = 5;

    always #250 ck2g = ~ck2g;

    nikso_des2 des2 (
        .ck2g(ck2g), .rst_n(rst_n),
        .data_even(data_even), .data_odd(data_odd), .edge_even(edge_even), .edge_odd(edge_odd),
        .ck1g(ck1g), .data_word(data_word), .edge_word(edge_word)
    );

    // line per cycle: ck1g before the next CK2G edge, the inputs that edge takes, and the words
    initial begin
        repeat (2) @(negedge ck2g);
        $display("reset %0d %h %h", ck1g, data_word, edge_word);
        rst_n = 1'b1;
        for (int n = 0; n < 64; n++) begin
            @(negedge ck2g);
            {data_even, data_odd, edge_even, edge_odd} = 16'($random(seed));
            $display("cycle %0d %h %h %h %h %h %h", ck1g, data_even, data_odd, edge_even, edge_odd,
                     data_word, edge_word);
        end
        $display("words 64");
        $finish;
    end

endmodule

`default_nettype wire
