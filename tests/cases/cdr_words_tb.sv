// Drives the loop with a script of words and prints its votes and code after each word.
`timescale 1ps / 1ps
`default_nettype none

module cdr_words_tb;

    // script line: track hold integral_gain data_word edge_word (decimal, hex words)

    logic        ck1g = 1'b0;
    logic        rst_n = 1'b0;
    logic        track = 1'b0;
    logic        hold = 1'b0;
    logic [3:0]  integral_gain = '0;
    logic [15:0] data_word = '0;
    logic [15:0] edge_word = '0;
    logic [4:0]  votes_late;
    logic [4:0]  votes_early;
    logic [6:0]  code;
    logic signed [11:0] frequency;
    logic [31:0] piw;
    logic [1:0]  pis;
    logic        transitions;

    always #500 ck1g = ~ck1g;

    nikso_cdr cdr (
        .ck1g(ck1g), .rst_n(rst_n), .data_word(data_word), .edge_word(edge_word),
        .track(track), .hold(hold), .integral_gain(integral_gain),
        .votes_late(votes_late), .votes_early(votes_early), .code(code), .frequency(frequency),
        .piw(piw), .pis(pis), .transitions(transitions)
    );

    string path;
    int    file;
    int    fields;
    int    words;
    int    track_in;
    int    hold_in;
    int    gain_in;
    logic [15:0] data_in;
    logic [15:0] edge_in;
    logic [4:0]  late_seen;
    logic [4:0]  early_seen;
    logic        moved_seen;

    initial begin
        if (!$value$plusargs("script=%s", path))
            $fatal(1, "no +script=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        repeat (2) @(negedge ck1g);
        $display("reset %0d %0d %0d %h", code, frequency, pis, piw);
        words = 0;
        while (1) begin
            fields = $fscanf(file, "%d %d %d %h %h\n", track_in, hold_in, gain_in, data_in, edge_in);
            if (fields != 5)
                break;
            if (words > 0)
                @(negedge ck1g);
            rst_n = 1'b1;
            track = track_in[0];
            hold = hold_in[0];
            integral_gain = gain_in[3:0];
            data_word = data_in;
            edge_word = edge_in;
            #1;
            late_seen = votes_late;
            early_seen = votes_early;
            moved_seen = transitions;
            @(posedge ck1g);
            #1;
            $display("word %0d %0d %0d %0d %0d %0d %0d %h", words, late_seen, early_seen, moved_seen,
                     code, frequency, pis, piw);
            words++;
        end
        $display("words %0d", words);
        $finish;
    end

endmodule

`default_nettype wire
