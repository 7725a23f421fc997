// Drives the 1:2 stage and the loop with a script of words and prints the votes and code after each word, and the slice's loads with +loads=1.
`timescale 1ps / 1ps
`default_nettype none

module cdr_words_tb;

    // script line: track hold integral_gain data_word edge_word (decimal, hex words)

    logic        ck2g = 1'b0;
    logic        rst_n = 1'b0;
    logic        loop_rst_n = 1'b0;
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
    logic        track = 1'b0;
    logic        hold = 1'b0;
    logic [3:0]  integral_gain = '0;
    logic        track_in = 1'b0;
    logic        hold_in = 1'b0;
    logic [3:0]  gain_in = '0;
    logic [4:0]  votes_late;
    logic [4:0]  votes_early;
    logic [6:0]  code;
    logic signed [11:0] frequency;
    logic [31:0] piw;
    logic [1:0]  pis;
    logic        transitions;

    always #250 ck2g = ~ck2g;

    nikso_des2 des2 (
        .ck2g(ck2g), .rst_n(rst_n),
        .data_even(data_even), .data_odd(data_odd), .edge_even(edge_even), .edge_odd(edge_odd),
        .ck1g(ck1g), .word_enable(word_enable), .half_data(half_data), .half_edge(half_edge),
        .loop_data(loop_data), .loop_edge(loop_edge), .data_word(data_word), .edge_word(edge_word)
    );

    nikso_cdr cdr (
        .ck2g(ck2g), .rst_n(loop_rst_n), .word_enable(word_enable), .half_data(half_data),
        .half_edge(half_edge), .loop_data(loop_data[15:7]), .loop_edge(loop_edge[15:8]),
        .track(track), .hold(hold), .integral_gain(integral_gain),
        .votes_late(votes_late), .votes_early(votes_early), .code(code), .frequency(frequency),
        .piw(piw), .pis(pis), .transitions(transitions)
    );

    // SLICE LOADS
    int   loads;
    logic started = 1'b0;

    always @(posedge ck2g)
        if (started && loads) $display("load %08x %0d", piw, pis);

    // LEVELS INTO THE LOOP
    // The logic top registers them on the loop's edge.
    always @(negedge ck2g)
        if (word_enable) {track, hold, integral_gain} <= {track_in, hold_in, gain_in};

    string path;
    int    file;
    int    fields;
    int    words;
    int    track_value [$];
    int    hold_value [$];
    int    gain_value [$];
    logic [15:0] data_value [$];
    logic [15:0] edge_value [$];
    int    track_read;
    int    hold_read;
    int    gain_read;
    logic [15:0] data_read;
    logic [15:0] edge_read;
    logic  enable_seen;

    task automatic drive_half(input logic [15:0] data, input logic [15:0] edges, input int half);
        for (int i = 0; i < 4; i++) begin
            data_even[i] = data[8 * half + 2 * i];
            data_odd[i]  = data[8 * half + 2 * i + 1];
            edge_odd[i]  = edges[8 * half + 2 * i];
            edge_even[i] = edges[8 * half + 2 * i + 1];
        end
    endtask

    // SCRIPT
    initial begin
        if (!$value$plusargs("script=%s", path))
            $fatal(1, "no +script=FILE given");
        if (!$value$plusargs("loads=%d", loads)) loads = 0;
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);
        while (1) begin
            fields = $fscanf(file, "%d %d %d %h %h\n", track_read, hold_read, gain_read, data_read, edge_read);
            if (fields != 5)
                break;
            track_value.push_back(track_read);
            hold_value.push_back(hold_read);
            gain_value.push_back(gain_read);
            data_value.push_back(data_read);
            edge_value.push_back(edge_read);
        end
        words = data_value.size();

        repeat (3) @(negedge ck2g);
        #1 rst_n = 1'b1;
        repeat (4) @(negedge ck2g);
        $display("reset %0d %0d %0d %h", code, frequency, pis, piw);

        // The stand-in slice moves a word's first half on the CK2G edge where CK1G rises and
        // its second half on the next.
        for (int n = 0; n < words; n++) begin
            do begin
                @(posedge ck2g);
                #1;
            end while (ck1g !== 1'b1);
            // the loop leaves reset with the first word, whose bit 0 has no bit before it
            started = 1'b1;
            loop_rst_n = 1'b1;
            drive_half(data_value[n], edge_value[n], 0);
            @(posedge ck2g);
            #1;
            drive_half(data_value[n], edge_value[n], 1);
            track_read = track_value[n];
            hold_read  = hold_value[n];
            gain_read  = gain_value[n];
            track_in   = track_read[0];
            hold_in    = hold_read[0];
            gain_in    = gain_read[3:0];
        end
    end

    // RESULTS
    // The loop registers a word's code, votes and transition flag on the enabled edge after
    // the one that takes the word.
    initial begin
        wait (words > 0 && started);
        for (int k = 0; k <= words; k++) begin
            do begin
                @(posedge ck2g);
                #1 enable_seen = word_enable;
                @(negedge ck2g);
                #1;
            end while (!enable_seen);
            if (k > 0)
                $display("word %0d %0d %0d %0d %0d %0d %0d %h", k - 1, votes_late, votes_early, transitions,
                         code, frequency, pis, piw);
        end
        $display("words %0d", words);
        $finish;
    end

endmodule

`default_nettype wire
