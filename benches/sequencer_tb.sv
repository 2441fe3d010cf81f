// Sequencer bench around the macro model
`timescale 1ns/1ps

module sequencer_tb;

    localparam int RANDOM_OPERATIONS = 3000;
    localparam int ENTRY_CYCLES = 37;
    localparam int EXIT_CYCLES = 4;
    localparam int WAIT_LIMIT = 100;
    localparam int CYCLE_LIMIT = 40000;
    localparam int COPY_STEPS = 32;
    localparam int PRINT_LIMIT = 30;

    // Start the clock high and hold the macro's CLK low over the first cycle
    // The reset held from time 0 reaches the pins at the sequencer's second falling edge, and the
    // macro must not latch them unknown before then.
    logic       clk = 1'b1;
    logic       macro_clock_on = 1'b0;
    wire        macro_clk = clk && macro_clock_on;
    logic       rst_n = 1'b0;
    logic       valid = 1'b0;
    logic       write = 1'b0;
    logic [4:0] address = '0;
    logic [7:0] data = '0;
    logic       mode_request = 1'b0;
    wire        ready;
    wire        mode_active;
    wire  [7:0] read_data;
    wire        EN;
    wire        WE;
    wire  [4:0] A;
    wire  [7:0] D;
    wire        PAIR;
    wire        LINK;
    wire  [7:0] Q;

    integer failures = 0;
    integer checks = 0;
    integer seed = 1;

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .valid(valid), .write(write), .address(address), .data(data),
        .ready(ready), .mode_request(mode_request), .mode_active(mode_active),
        .read_data(read_data),
        .EN(EN), .WE(WE), .A(A), .D(D), .PAIR(PAIR), .LINK(LINK), .Q(Q)
    );

    purl_pair_model macro (
        .CLK(macro_clk), .EN(EN), .WE(WE), .A(A), .D(D), .PAIR(PAIR), .LINK(LINK), .Q(Q)
    );

    always #10 clk = ~clk;

    // Pass CLK to the macro once the sequencer has taken the reset
    initial begin
        repeat (2) @(negedge clk);
        macro_clock_on = 1'b1;
    end

    `include "check_task.svh"

    // Scoreboard of the 32 words as the controller addresses them
    logic [7:0] word [0:31];

    // Requests taken, oldest first: {write, linked, address, data}
    logic [14:0] taken [$];

    integer     edge_count = 0;
    integer     reset_edges = 0;
    logic       reset_taken = 1'b0;
    logic       reset_sampled = 1'b0;
    realtime    reset_fall = 0.0;
    logic       pair_last = 1'b0;
    logic       link_last = 1'b0;
    logic       request_last = 1'b0;
    logic       copy_allowed = 1'b0;
    integer     copy_index = 0;
    logic [7:0] read_expected = '0;
    logic       read_known = 1'b0;
    logic [7:0] read_next = '0;
    integer     read_due = -1;
    logic       cells_due = 1'b0;
    logic       link_rose = 1'b0;
    integer     entries = 0;
    integer     exits = 0;
    integer     copy_writes = 0;
    integer     launched_at_reset = 0;

    function automatic logic [4:0] row_a(input logic [4:0] where);
        return {where[4:2], 1'b0, where[0]};
    endfunction

    // Compare the model's array with the scoreboard
    task automatic check_cells(input string when);
        logic [7:0] stored;
        for (int index = 0; index < 32; index++) begin
            for (int bit_index = 0; bit_index < 8; bit_index++)
                stored[bit_index] = macro.cells[index >> 1][2 * bit_index + index % 2];
            check(stored === word[index], $sformatf("%s: word %0d holds %b, scoreboard %b",
                                                     when, index, stored, word[index]));
        end
    endtask

    // Apply a controller access at the macro
    task automatic controller_access(input logic [14:0] request);
        logic       is_write;
        logic       linked;
        logic [4:0] where;
        logic [7:0] value;
        {is_write, linked, where, value} = request;

        check(PAIR === linked && LINK === linked,
              $sformatf("access to %0d with PAIR %b LINK %b, expected %b", where, PAIR, LINK, linked));
        check(WE === is_write, $sformatf("access to %0d with WE %b, expected %b", where, WE, is_write));
        check(A[4:2] === where[4:2] && A[0] === where[0] && (linked || A[1] === where[1]),
              $sformatf("access to %0d reached the macro at %0d", where, A));

        if (is_write) begin
            check(D === value, $sformatf("write of %h to %0d carried D %h", value, where, D));
            if (linked) begin
                word[row_a(where)] = value;
                word[row_a(where) | 5'd2] = value;
            end else
                word[where] = value;
        end else begin
            read_next = linked ? word[row_a(where)] : word[where];
            check(^read_next !== 1'bx, $sformatf("bench read of unwritten word %0d", where));
            read_due = edge_count + 1;
        end
    endtask

    // Check one copy step against the fixed order
    task automatic copy_access;
        logic [4:0] source;
        logic [4:0] target;
        logic       is_write;
        source = {copy_index[4:2], 1'b0, copy_index[1]};
        target = source | 5'd2;
        is_write = copy_index[0];

        check(copy_index < COPY_STEPS, $sformatf("copy access %0d beyond the 32 copy steps", copy_index));
        check(PAIR === 1'b0 && LINK === 1'b0, $sformatf("copy step %0d with PAIR or LINK high", copy_index));
        check(WE === is_write && A === (is_write ? target : source),
              $sformatf("copy step %0d was WE %b A %0d, expected WE %b A %0d",
                        copy_index, WE, A, is_write, is_write ? target : source));
        if (is_write) begin
            check(^word[source] !== 1'bx, $sformatf("bench copy of unwritten word %0d", source));
            check(D === word[source], $sformatf("copy of word %0d wrote %h, expected %h",
                                                source, D, word[source]));
            word[A] = D;
            copy_writes = copy_writes + 1;
        end
        copy_index = copy_index + 1;
    endtask

    function automatic logic copy_matches;
        logic [4:0] source;
        source = {copy_index[4:2], 1'b0, copy_index[1]};
        return copy_index < COPY_STEPS && WE === copy_index[0]
               && A === (copy_index[0] ? (source | 5'd2) : source);
    endfunction

    function automatic logic held_matches;
        return valid === 1'b1 && WE === write && A[4:2] === address[4:2] && A[0] === address[0]
               && (!write || D === data);
    endfunction

    // Watch the controller port and the macro pins at every rising edge
    always @(posedge clk) begin
        edge_count = edge_count + 1;
        if (rst_n !== 1'b1)
            reset_edges = reset_edges + 1;
        else
            reset_edges = 0;

        // Follow the controller's last read
        if (read_due == edge_count) begin
            read_expected = read_next;
            read_known = 1'b1;
            read_due = -1;
        end
        if (reset_edges == 0 && read_known)
            check(read_data === read_expected,
                  $sformatf("read_data %h, expected %h", read_data, read_expected));

        // Check the handshake
        // The sequencer takes a reset at the second falling edge after rst_n falls, so a request
        // held at the rising edge just after the fall is still taken, and its access completes.
        if (reset_taken && edge_count > 1) begin
            check(ready === 1'b0 && mode_active === 1'b0, "ready or mode_active high under reset");
        end else if (edge_count > 1) begin
            check(ready !== 1'bx && mode_active !== 1'bx, "ready or mode_active unknown");
            if (ready === 1'b1)
                check(mode_active === request_last,
                      $sformatf("ready high with mode_active %b after mode request %b",
                                mode_active, request_last));
            if (valid === 1'b1 && ready === 1'b1)
                taken.push_back({write, mode_active, address, data});
        end

        // Check mode_active against the pins that it reports
        if (reset_edges == 0 && mode_active === 1'b1)
            check(PAIR === 1'b1 && LINK === 1'b1 && pair_last === 1'b1 && link_last === 1'b1,
                  "mode_active high in a cycle with PAIR or LINK low");
        if (reset_edges == 0 && link_rose)
            check(mode_active === request_last,
                  $sformatf("mode_active %b in the cycle after LINK rose, mode request %b",
                            mode_active, request_last));
        link_rose = 1'b0;

        // Check PAIR and LINK changes before the access that they would govern
        if (edge_count > 2 && (PAIR !== pair_last || LINK !== link_last)) begin
            check(EN === 1'b0, "PAIR or LINK changed in a cycle with EN high");
            check(PAIR === LINK, $sformatf("PAIR %b and LINK %b differ", PAIR, LINK));
            if (LINK === 1'b1 && link_last === 1'b0) begin
                link_rose = 1'b1;
                check(copy_index == COPY_STEPS,
                      $sformatf("LINK rose after %0d copy writes", copy_index / 2));
                copy_allowed = 1'b0;
                copy_index = 0;
                cells_due = 1'b1;
                entries = entries + 1;
            end
            if (LINK === 1'b0 && link_last === 1'b1)
                exits = exits + 1;
        end

        // Sort the macro access into controller and copy accesses
        if (EN === 1'b1) begin
            check(WE !== 1'bx && ^A !== 1'bx && PAIR !== 1'bx && LINK !== 1'bx,
                  "access with unknown WE, A, PAIR or LINK");
            check(!reset_taken, "access launched under reset");
            if (reset_edges > 0)
                launched_at_reset = launched_at_reset + 1;
            if (taken.size() > 0)
                controller_access(taken.pop_front());
            else if (copy_allowed && copy_matches())
                copy_access();
            else if (reset_edges > 0 && held_matches())
                controller_access({write, PAIR, address, data});
            else if (copy_allowed)
                copy_access();
            else
                check(1'b0, $sformatf("access to %0d that no request asked for", A));
        end else if (edge_count > 1) begin
            check(EN === 1'b0, "EN unknown");
        end
        check(taken.size() == 0, "request taken but never launched");
        taken.delete();

        // Check the pins under reset and forget the copy in progress
        if (reset_taken) begin
            check(EN === 1'b0 && PAIR === 1'b0 && LINK === 1'b0, "EN, PAIR or LINK high under reset");
            copy_allowed = 1'b0;
            copy_index = 0;
        end
        if (reset_edges > 0) begin
            read_known = 1'b0;
            read_due = -1;
        end

        // Open the copy window when dependable mode is asked for
        if (reset_edges == 0 && mode_request === 1'b1 && PAIR === 1'b0 && !copy_allowed) begin
            copy_allowed = 1'b1;
            copy_index = 0;
        end

        pair_last = PAIR;
        link_last = LINK;
        request_last = mode_request;

        if (edge_count > CYCLE_LIMIT) begin
            check(1'b0, "cycle limit reached");
            finish_run();
        end
    end

    // Check that macro pins move only at falling edges
    always @(EN or WE or A or D or PAIR or LINK) begin
        if ($realtime > 0)
            check(clk === 1'b0, "a macro pin changed while CLK was high");
    end

    always @(negedge rst_n)
        reset_fall = $realtime;

    // Note a reset that the sequencer takes at this falling edge, rst_n being low at the one before
    always @(negedge clk) begin
        reset_taken = rst_n !== 1'b1 && reset_sampled;
        reset_sampled = rst_n !== 1'b1;
    end

    // Check the first falling edge under reset and the array after LINK rises
    always @(negedge clk) begin
        #1;
        if (reset_taken)
            check(EN === 1'b0 && PAIR === 1'b0 && LINK === 1'b0,
                  "a falling edge that took the reset left EN, PAIR or LINK high");
        if (cells_due) begin
            cells_due = 1'b0;
            check_cells("LINK up");
        end
    end

    // Controller side
    task automatic next_cycle;
        @(posedge clk);
        #1;
    endtask

    task automatic hold_request(input logic is_write, input logic [4:0] where, input logic [7:0] value);
        valid <= 1'b1;
        write <= is_write;
        address <= where;
        data <= value;
    endtask

    // Wait for the held request to be taken
    task automatic wait_taken;
        integer cycles;
        cycles = 0;
        do begin
            @(posedge clk);
            cycles = cycles + 1;
        end while (!(ready === 1'b1 && rst_n === 1'b1) && cycles < WAIT_LIMIT);
        check(cycles < WAIT_LIMIT, $sformatf("request to %0d never taken", address));
        #1;
        valid <= 1'b0;
    endtask

    task automatic access(input logic is_write, input logic [4:0] where, input logic [7:0] value);
        hold_request(is_write, where, value);
        wait_taken();
    endtask

    task automatic wait_mode(input logic wanted);
        integer cycles;
        cycles = 0;
        while (!(mode_active === wanted && ready === 1'b1) && cycles < WAIT_LIMIT) begin
            next_cycle();
            cycles = cycles + 1;
        end
        check(cycles < WAIT_LIMIT, $sformatf("mode %b never reached", wanted));
    endtask

    task automatic apply_reset;
        rst_n <= 1'b0;
        valid <= 1'b0;
        mode_request <= 1'b0;
        repeat (3) next_cycle();
        rst_n <= 1'b1;
        wait_mode(1'b0);
    endtask

    // Write every word with fresh data so that rows A and B differ
    task automatic fill_words;
        for (int index = 0; index < 32; index++)
            access(1'b1, index[4:0], $random(seed));
    endtask

    task automatic read_words;
        for (int index = 0; index < 32; index++)
            access(1'b0, index[4:0], 8'h00);
    endtask

    // Ask for a mode with a write held through the change
    task automatic change_mode(input logic wanted);
        mode_request <= wanted;
        access(1'b1, $random(seed), $random(seed));
        wait_mode(wanted);
    endtask

    task automatic directed_cases;
        logic [4:0] where;
        logic [7:0] expected;

        $display("case: read taken in the cycle of the mode request");
        fill_words();
        where = 5'd6;
        expected = word[where];
        check(ready === 1'b1, "ready low before the mode request");
        mode_request <= 1'b1;
        access(1'b0, where, 8'h00);
        check(ready === 1'b0, "read not taken in the cycle of the mode request");
        access(1'b1, 5'd19, 8'ha5);
        check(mode_active === 1'b1, "held write taken before dependable mode");
        check(read_data === expected,
              $sformatf("read_data %h after entry, word read %h", read_data, expected));
        check_cells("after entry");

        $display("case: dependable writes and reads, row B addresses");
        for (int index = 0; index < 32; index++)
            access(1'b1, index[4:0], $random(seed));
        read_words();

        $display("case: write in the cycle of the exit request, another held through exit");
        mode_request <= 1'b0;
        access(1'b1, 5'd2, 8'h3c);
        access(1'b1, 5'd3, 8'hc3);
        check(mode_active === 1'b0, "held write taken before normal mode");
        read_words();
        check_cells("after exit");

        $display("case: mode request withdrawn during entry");
        fill_words();
        mode_request <= 1'b1;
        hold_request(1'b1, 5'd9, 8'h5a);
        repeat (10) next_cycle();
        mode_request <= 1'b0;
        wait_taken();
        wait_mode(1'b0);
        read_words();
        check_cells("after withdrawn entry");

        $display("case: reset during entry with the mode request held");
        fill_words();
        mode_request <= 1'b1;
        repeat (12) next_cycle();
        rst_n <= 1'b0;
        repeat (3) next_cycle();
        rst_n <= 1'b1;
        wait_mode(1'b1);
        read_words();
        check_cells("after entry restarted by reset");
        change_mode(1'b0);
        read_words();
    endtask

    task automatic random_traffic;
        integer choice;
        $display("case: %0d random operations", RANDOM_OPERATIONS);
        fill_words();
        for (int operation = 0; operation < RANDOM_OPERATIONS; operation++) begin
            choice = {$random(seed)} % 100;
            if (choice < 2) begin
                mode_request <= !mode_request;
                access(1'b1, $random(seed), $random(seed));
            end else if (choice < 4) begin
                mode_request <= !mode_request;
                access(1'b0, $random(seed), 8'h00);
            end else if (choice < 10) begin
                repeat (1 + {$random(seed)} % 3) next_cycle();
            end else begin
                access(choice < 55, $random(seed), $random(seed));
            end
        end
        wait_mode(mode_request);
        read_words();
        check_cells("after random traffic");
        change_mode(1'b0);
    endtask

    // Assert reset a number of cycles into a mode change, early or late in the cycle
    task automatic reset_case(input logic entering, input integer cycles, input logic late);
        apply_reset();
        fill_words();
        if (!entering)
            change_mode(1'b1);
        mode_request <= entering;
        hold_request(1'b1, $random(seed), $random(seed));
        repeat (cycles) @(posedge clk);
        if (late)
            #19.8;
        else
            #1;
        rst_n <= 1'b0;
        next_cycle();
        valid <= 1'b0;
        mode_request <= 1'b0;
        repeat (2) next_cycle();
        rst_n <= 1'b1;
        wait_mode(1'b0);
        read_words();
        check_cells($sformatf("reset %0d cycles into %s", cycles, entering ? "entry" : "exit"));
    endtask

    task automatic reset_cases;
        $display("case: reset at every cycle of entry, early and late in the cycle");
        for (int cycles = 0; cycles < ENTRY_CYCLES; cycles++) begin
            reset_case(1'b1, cycles, 1'b0);
            reset_case(1'b1, cycles, 1'b1);
        end
        $display("case: reset at every cycle of exit, early and late in the cycle");
        for (int cycles = 0; cycles < EXIT_CYCLES; cycles++) begin
            reset_case(1'b0, cycles, 1'b0);
            reset_case(1'b0, cycles, 1'b1);
        end
    endtask

    task automatic finish_run;
        $display("latch-window violations counted by the model: %0d", macro.violations);
        check(macro.violations == 0, "the model counted latch-window violations");
        $display("%0d entries, %0d exits, %0d copy writes, %0d accesses completed under reset",
                 entries, exits, copy_writes, launched_at_reset);
        $display("%0d checks in %0d cycles", checks, edge_count);
        $display("sequencer.failures = %0d", failures);
        $finish;
    endtask

    initial begin
        $display("sequencer bench, seed %0d", seed);
        apply_reset();
        directed_cases();
        random_traffic();
        reset_cases();
        check_cells("end of run");
        finish_run();
    end

endmodule
