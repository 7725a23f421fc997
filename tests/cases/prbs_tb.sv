// Drives the pattern checker with a script of words and prints the generator and checker after each word.
`timescale 1ps / 1ps
`default_nettype none

module prbs_tb;

    // script line: check freeze prbs31 data_word (decimal flags, hex word)

    logic        ck1g = 1'b0;
    logic        rst_n = 1'b0;
    logic        prbs31 = 1'b0;
    logic        check = 1'b0;
    logic        freeze = 1'b0;
    logic [15:0] data_word = '0;
    logic        synced;
    logic [15:0] errors;
    logic [15:0] gen_word;

    always #500 ck1g = ~ck1g;

    nikso_prbs prbs (
        .ck1g(ck1g), .rst_n(rst_n), .prbs31(prbs31), .data_word(data_word), .check(check),
        .freeze(freeze), .synced(synced), .errors(errors), .gen_word(gen_word)
    );

    string path;
    int    file;
    int    fields;
    int    words;
    int    check_in;
    int    freeze_in;
    int    prbs31_in;
    logic [15:0] data_in;

    initial begin
        if (!$value$plusargs("script=%s", path))
            $fatal(1, "no +script=FILE given");
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "cannot open %s", path);

        // the pattern of the first script line is set before reset is released
        fields = $fscanf(file, "%d %d %d %h\n", check_in, freeze_in, prbs31_in, data_in);
        prbs31 = prbs31_in[0];
        repeat (2) @(negedge ck1g);
        words = 0;
        while (fields == 4) begin
            check = check_in[0];
            freeze = freeze_in[0];
            prbs31 = prbs31_in[0];
            data_word = data_in;
            rst_n = 1'b1;
            @(posedge ck1g);
            #1;
            $display("word %0d %0d %0d %h", words, synced, errors, gen_word);
            words++;
            fields = $fscanf(file, "%d %d %d %h\n", check_in, freeze_in, prbs31_in, data_in);
            @(negedge ck1g);
        end
        $display("words %0d", words);
        $finish;
    end

endmodule

`default_nettype wire
