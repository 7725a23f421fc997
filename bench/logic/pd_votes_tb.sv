// Runs recorded slice words through the 1:2 stage and the loop's phase detector and prints the votes of each word.
`timescale 1ps / 1ps
`default_nettype none

module pd_votes_tb;

    // One word a line, hex fields, or binary with +binary. Two fields are data_word and
    // edge_word (16 bits, bit 0 first in time). Four fields are DE DO EE EO of the two CK2G
    // cycles of the word (8 bits, bits 3..0 from the earlier cycle). Lines starting with #
    // and blank lines are skipped.

    logic        ck2g = 1'b0;
    logic        des2_rst_n = 1'b1;
    logic        cdr_rst_n = 1'b0;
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
    logic [4:0]  votes_late;
    logic [4:0]  votes_early;
    logic [6:0]  code;
    logic signed [11:0] frequency;
    logic [31:0] piw;
    logic [1:0]  pis;
    logic        transitions;

    always #250 ck2g = ~ck2g;

    nikso_des2 des2 (
        .ck2g(ck2g), .rst_n(des2_rst_n),
        .data_even(data_even), .data_odd(data_odd), .edge_even(edge_even), .edge_odd(edge_odd),
        .ck1g(ck1g), .word_enable(word_enable), .half_data(half_data), .half_edge(half_edge),
        .loop_data(loop_data), .loop_edge(loop_edge), .data_word(data_word), .edge_word(edge_word)
    );

    nikso_cdr cdr (
        .ck2g(ck2g), .rst_n(cdr_rst_n), .word_enable(word_enable), .half_data(half_data),
        .half_edge(half_edge), .loop_data(loop_data[15:7]), .loop_edge(loop_edge[15:8]),
        .track(1'b0), .hold(1'b0), .integral_gain(4'd0),
        .votes_late(votes_late), .votes_early(votes_early), .code(code), .frequency(frequency),
        .piw(piw), .pis(pis), .transitions(transitions)
    );

    string       path;
    string       line;
    int          file;
    int          fields;
    int          words;
    int          line_number;
    logic        binary;
    int          reported;
    logic [31:0] field [4];
    logic [15:0] data_in;
    logic [15:0] edge_in;

    task automatic report_votes();
        if ($isunknown(votes_late) || $isunknown(votes_early))
            $fatal(1, "unknown votes at word %0d", reported);
        $display("votes %0d %0d %0d", reported, votes_late, votes_early);
        reported++;
    endtask

    // READ AND DRIVE
    initial begin
        if (!$value$plusargs("words=%s", path))
            $fatal(1, "no +words=FILE given");
        binary = $test$plusargs("binary");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        #1 des2_rst_n = 1'b0;
        repeat (3) @(negedge ck2g);
        des2_rst_n = 1'b1;
        words = 0;
        line_number = 0;
        reported = 0;

        while ($fgets(line, file) != 0) begin
            line_number++;
            if (line.len() == 0 || line[0] == "#" || line[0] == "\n")
                continue;
            if (binary)
                fields = $sscanf(line, "%b %b %b %b", field[0], field[1], field[2], field[3]);
            else
                fields = $sscanf(line, "%h %h %h %h", field[0], field[1], field[2], field[3]);

            if (fields == 2) begin
                if ($isunknown({field[0], field[1]}) || field[0] > 32'hffff || field[1] > 32'hffff)
                    $fatal(1, "line %0d: bad word", line_number);
                data_in = field[0][15:0];
                edge_in = field[1][15:0];
            end else if (fields == 4) begin
                if ($isunknown({field[0], field[1], field[2], field[3]})
                    || field[0] > 32'hff || field[1] > 32'hff || field[2] > 32'hff || field[3] > 32'hff)
                    $fatal(1, "line %0d: bad field", line_number);
                for (int i = 0; i < 8; i++) begin
                    data_in[2 * i]     = field[0][i];
                    data_in[2 * i + 1] = field[1][i];
                    edge_in[2 * i]     = field[3][i];
                    edge_in[2 * i + 1] = field[2][i];
                end
            end else begin
                $fatal(1, "line %0d: expected 2 or 4 fields", line_number);
            end

            // The stand-in slice moves its outputs just after the CK2G rising edge, the earlier
            // half on the edge where CK1G rises and the later one on the next. The loop word
            // takes the later half on the falling edge after that, and the loop registers its
            // votes on the loop word's next edge, a word later. The loop leaves reset with the
            // first word, whose bit 0 has no bit before it.
            do begin
                @(posedge ck2g);
                #1;
            end while (ck1g !== 1'b1);
            if (words >= 2)
                report_votes();
            cdr_rst_n = 1'b1;
            for (int i = 0; i < 4; i++) begin
                data_even[i] = data_in[2 * i];
                data_odd[i]  = data_in[2 * i + 1];
                edge_odd[i]  = edge_in[2 * i];
                edge_even[i] = edge_in[2 * i + 1];
            end

            @(posedge ck2g);
            #1;
            for (int i = 0; i < 4; i++) begin
                data_even[i] = data_in[8 + 2 * i];
                data_odd[i]  = data_in[9 + 2 * i];
                edge_odd[i]  = edge_in[8 + 2 * i];
                edge_even[i] = edge_in[9 + 2 * i];
            end
            words++;
        end

        for (int last = 0; last < 2; last++) begin
            do begin
                @(posedge ck2g);
                #1;
            end while (ck1g !== 1'b1);
            if (reported < words && (last == 1 || words >= 2))
                report_votes();
        end
        $display("words %0d", words);
        $finish;
    end

endmodule

`default_nettype wire
