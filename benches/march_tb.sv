// Addressing and mode check of the model
`timescale 1ns/1ps

// The model fails at a corner only when a split falls under the offset, and its splits stay far
// above it. A clean run therefore checks addressing, modes and the pair rules, not the corner.
module march_tb;

    `include "model_macro.svh"

    localparam int ROWS_DIFFER = 0;
    localparam int CHECKERBOARD = 1;

    integer normal_failures = 0;
    integer dependable_failures = 0;
    integer reads = 0;
    integer sequence_conflicts = 0;
    integer rule_checks = 0;
    integer rule_failures = 0;

    // drive one cycle from the falling edge, as the sequencer does
    task automatic cycle(input logic enable, input logic write, input [4:0] address, input [7:0] data);
        @(negedge CLK);
        #2;
        EN = enable;
        WE = write;
        A = address;
        D = data;
    endtask

    // change PAIR and LINK in a cycle with EN low
    task automatic set_mode(input logic pair, input logic link);
        @(negedge CLK);
        #2;
        EN = 1'b0;
        PAIR = pair;
        LINK = link;
    endtask

    task automatic write_word(input [4:0] address, input [7:0] data);
        cycle(1'b1, 1'b1, address, data);
    endtask

    // read, and take Q just before the next falling edge
    task automatic fetch(input [4:0] address, output [7:0] word);
        cycle(1'b1, 1'b0, address, 8'd0);
        @(posedge CLK);
        #(PERIOD_NS / 2 - 1.0);
        word = Q;
    endtask

    task automatic read_word(input [4:0] address, input [7:0] expected);
        reg [7:0] word;
        fetch(address, word);
        reads = reads + 1;
        if (word !== expected) begin
            if (LINK) dependable_failures = dependable_failures + 1;
            else normal_failures = normal_failures + 1;
            $display("march_tb: %s read of %0d gave %b, not %b", LINK ? "dependable" : "normal", address, word,
                     expected);
        end
    endtask

    // address of the n-th word of a mode: every word in normal mode, row A words in dependable mode
    function automatic [4:0] word_address(input integer index, input logic dependable);
        return dependable ? {index[3:1], 1'b0, index[0]} : index[4:0];
    endfunction

    // backgrounds whose rows A and B differ in every column
    function automatic [7:0] background(input integer kind, input [4:0] address);
        if (kind == ROWS_DIFFER) return address[1] ? 8'hff : 8'h00;
        return {8{address[1] ^ address[0]}};
    endfunction

    // March C- with an all-zero and an all-one background
    task automatic march(input logic dependable);
        integer words;
        integer index;
        words = dependable ? 16 : 32;
        for (index = 0; index < words; index++) write_word(word_address(index, dependable), 8'h00);
        for (index = 0; index < words; index++) begin
            read_word(word_address(index, dependable), 8'h00);
            write_word(word_address(index, dependable), 8'hff);
        end
        for (index = 0; index < words; index++) begin
            read_word(word_address(index, dependable), 8'hff);
            write_word(word_address(index, dependable), 8'h00);
        end
        for (index = words - 1; index >= 0; index--) begin
            read_word(word_address(index, dependable), 8'h00);
            write_word(word_address(index, dependable), 8'hff);
        end
        for (index = words - 1; index >= 0; index--) begin
            read_word(word_address(index, dependable), 8'hff);
            write_word(word_address(index, dependable), 8'h00);
        end
        for (index = 0; index < words; index++) read_word(word_address(index, dependable), 8'h00);
    endtask

    // enter dependable mode as the sequencer does: copy every row A word to row B, then link
    task automatic enter();
        reg [7:0] word;
        for (integer index = 0; index < 16; index++) begin
            fetch(word_address(index, 1'b1), word);
            write_word(word_address(index, 1'b1) | 5'b00010, word);
        end
        set_mode(1'b1, 1'b1);
    endtask

    // unequal rows through entry, pair writes and exit
    task automatic unequal_rows(input integer kind);
        reg [4:0] address;
        for (integer index = 0; index < 32; index++) write_word(index[4:0], background(kind, index[4:0]));
        for (integer index = 0; index < 32; index++) read_word(index[4:0], background(kind, index[4:0]));
        enter();

        // each pair word holds its row A word, then its inverse
        for (integer index = 0; index < 16; index++) begin
            address = word_address(index, 1'b1);
            read_word(address, background(kind, address));
            write_word(address, ~background(kind, address));
        end
        for (integer index = 0; index < 16; index++) begin
            address = word_address(index, 1'b1);
            read_word(address, ~background(kind, address));
        end
        set_mode(1'b0, 1'b0);

        // both rows of each pair hold the inverse of the first row A word
        for (integer index = 0; index < 32; index++)
            read_word(index[4:0], ~background(kind, index[4:0] & 5'b11101));
    endtask

    // compare a word of a rule case bit by bit, where lost bits must read unknown
    task automatic check_rule(input [4:0] address, input [7:0] word, input [7:0] expected, input [7:0] lost);
        for (int position = 0; position < 8; position++) begin
            rule_checks = rule_checks + 1;
            if (lost[position] ? word[position] !== 1'bx : word[position] !== expected[position]) begin
                rule_failures = rule_failures + 1;
                $display("march_tb: rule case, bit %0d of word %0d gave %b, not %s", position, address,
                         word[position], lost[position] ? "x" : (expected[position] ? "1" : "0"));
            end
        end
    endtask

    // Raise PAIR and LINK over unequal rows without the copy. Every column whose rows differ must
    // be lost, and every other column must keep its data.
    task automatic link_rule();
        reg [7:0] word;
        for (integer pair = 0; pair < 8; pair++) begin
            write_word({pair[2:0], 2'b00}, 8'h33);
            write_word({pair[2:0], 2'b01}, 8'hcc);
            write_word({pair[2:0], 2'b10}, 8'h0f);
            write_word({pair[2:0], 2'b11}, 8'hf0);
        end
        set_mode(1'b1, 1'b1);
        for (integer pair = 0; pair < 8; pair++) begin
            fetch({pair[2:0], 2'b00}, word);
            check_rule({pair[2:0], 2'b00}, word, 8'h33, 8'h33 ^ 8'h0f);
            fetch({pair[2:0], 2'b01}, word);
            check_rule({pair[2:0], 2'b01}, word, 8'hcc, 8'hcc ^ 8'hf0);
        end
        set_mode(1'b0, 1'b0);
    endtask

    // Raise PAIR alone, so that the pair-write rule acts without the link's. A write then loses the
    // half-selected columns whose rows differ, in both rows, and writes the selected column in both.
    task automatic pair_write_rule();
        reg [7:0] word;
        reg [4:0] address;
        for (integer pair = 0; pair < 8; pair++) begin
            write_word({pair[2:0], 1'b0, pair[0]}, 8'h00);
            write_word({pair[2:0], 1'b1, pair[0]}, 8'hff);
            write_word({pair[2:0], 1'b0, ~pair[0]}, 8'h3c);
            write_word({pair[2:0], 1'b1, ~pair[0]}, 8'h0f);
        end
        set_mode(1'b1, 1'b0);
        for (integer pair = 0; pair < 8; pair++) write_word({pair[2:0], 1'b0, pair[0]}, 8'h96);
        set_mode(1'b0, 1'b0);
        for (integer pair = 0; pair < 8; pair++)
            for (integer row = 0; row < 2; row++) begin
                address = {pair[2:0], row[0], pair[0]};
                fetch(address, word);
                check_rule(address, word, 8'h96, 8'h00);
                address = {pair[2:0], row[0], ~pair[0]};
                fetch(address, word);
                check_rule(address, word, 8'h3c, 8'h3c ^ 8'h0f);
            end
    endtask

    initial begin
        // correct sequences
        march(1'b0);
        unequal_rows(ROWS_DIFFER);
        unequal_rows(CHECKERBOARD);
        enter();
        march(1'b1);
        set_mode(1'b0, 1'b0);
        @(negedge CLK);
        sequence_conflicts = macro.conflicts;

        // the model's pair rules, counted apart
        link_rule();
        pair_write_rule();
        @(negedge CLK);

        $display("normal_failures = %0d", normal_failures);
        $display("dependable_failures = %0d", dependable_failures);
        $display("reads = %0d", reads);
        $display("conflicts = %0d", sequence_conflicts);
        $display("violations = %0d", macro.violations);
        $display("failures = %0d", normal_failures + dependable_failures + sequence_conflicts + macro.violations);
        $display("rule_checks = %0d", rule_checks);
        $display("rule_failures = %0d", rule_failures);
        $display("rule_conflicts = %0d", macro.conflicts - sequence_conflicts);
        $finish;
    end

endmodule
