// Drives the 1:2 stage with random slice streams and prints its inputs and outputs each CK2G cycle.
`timescale 1ps / 1ps
`default_nettype none

module des2_tb;

    logic        ck2g = 1'b0;
    logic        rst_n = 1'b1;
    logic [3:0]  data_even = '0;
    logic [3:0]  data_odd = '0;
    logic [3:0]  edge_even = '0;
    logic [3:0]  edge_odd = '0;
    logic        ck1g;
    logic        word_enable;
    logic [7:0]  half_data;
    logic [7:0]  half_edge;
    logic [15:0] loop_data;
    logic [15:0] loop_edge;
    logic [15:0] data_word;
    logic [15:0] edge_word;
    int          seed = 5;

    always #250 ck2g = ~ck2g;

    nikso_des2 des2 (
        .ck2g(ck2g), .rst_n(rst_n),
        .data_even(data_even), .data_odd(data_odd), .edge_even(edge_even), .edge_odd(edge_odd),
        .ck1g(ck1g), .word_enable(word_enable), .half_data(half_data), .half_edge(half_edge),
        .loop_data(loop_data), .loop_edge(loop_edge), .data_word(data_word), .edge_word(edge_word)
    );

    // The stand-in slice moves its outputs on the CK2G rising edge. A line a cycle, printed just
    // after the falling edge that takes them: CK1G, those outputs, the CK1G words, the loop word
    // and the enable for the next falling edge.
    initial begin
        #1 rst_n = 1'b0;
        repeat (2) @(negedge ck2g);
        $display("reset %0d %h %h %0d", ck1g, data_word, edge_word, word_enable);
        #1 rst_n = 1'b1;
        for (int n = 0; n < 64; n++) begin
            @(posedge ck2g);
            {data_even, data_odd, edge_even, edge_odd} <= 16'($random(seed));
            @(negedge ck2g);
            #1;
            $display("cycle %0d %h %h %h %h %h %h %h %h %0d", ck1g, data_even, data_odd, edge_even, edge_odd,
                     data_word, edge_word, loop_data, loop_edge, word_enable);
        end
        $display("words 64");
        $finish;
    end

endmodule

`default_nettype wire
