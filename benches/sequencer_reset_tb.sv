// Sequencer reset test
`timescale 1ns/1ps

module sequencer_reset_tb;

    localparam int SETTLE_CYCLES = 3;
    localparam int CHECK_CYCLES = 5;
    localparam int WAIT_LIMIT = 100;
    localparam int WATCH_EDGES = 3;
    localparam int PRINT_LIMIT = 30;
    localparam int OFFSETS = 5;
    localparam int DROP_EDGE = 2;
    localparam logic [16:0] RESET_PINS = '0;

    // rst_n fall times from the falling edge
    realtime    offsets [0:OFFSETS-1] = '{-0.2, -0.01, 0.0, 0.01, 0.2};

    // Hold reset from time 0 with every input driven
    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       valid = 1'b1;
    logic       write = 1'b1;
    logic [4:0] address = 5'b10110;
    logic [7:0] data = 8'ha5;
    logic       mode_request = 1'b1;
    logic [7:0] Q = 8'h5a;
    wire        ready;
    wire        mode_active;
    wire  [7:0] read_data;
    wire        EN;
    wire        WE;
    wire  [4:0] A;
    wire  [7:0] D;
    wire        PAIR;
    wire        LINK;

    localparam int OUTPUTS = 9;
    logic unknown [0:OUTPUTS-1];
    string names [0:OUTPUTS-1] = '{"ready", "mode_active", "read_data", "EN", "WE", "A", "D",
                                   "PAIR", "LINK"};
    integer unknown_outputs;
    integer failures = 0;
    integer checks = 0;
    integer mixed_edges = 0;
    integer late_drops = 0;
    integer early_drops = 0;
    logic        watching = 1'b0;
    logic        dependable = 1'b0;
    logic [16:0] held = '0;
    logic [16:0] previous = '0;
    realtime     reset_fall = 0.0;
    integer      reset_edges = 0;
    logic        fall_on_edge = 1'b0;
    wire  [16:0] pins = {EN, WE, A, D, PAIR, LINK};

    sequencer dut (
        .clk(clk), .rst_n(rst_n), .valid(valid), .write(write), .address(address), .data(data),
        .ready(ready), .mode_request(mode_request), .mode_active(mode_active),
        .read_data(read_data),
        .EN(EN), .WE(WE), .A(A), .D(D), .PAIR(PAIR), .LINK(LINK), .Q(Q)
    );

    always #10 clk = ~clk;

    `include "check_task.svh"

    // Mark every output that holds an X or Z bit
    task automatic sample;
        logic [0:OUTPUTS-1] bad;
        bad = {^ready === 1'bx, ^mode_active === 1'bx, ^read_data === 1'bx, ^EN === 1'bx,
               ^WE === 1'bx, ^A === 1'bx, ^D === 1'bx, ^PAIR === 1'bx, ^LINK === 1'bx};
        for (int index = 0; index < OUTPUTS; index++)
            if (bad[index])
                unknown[index] = 1'b1;
    endtask

    // Count the falling edges after each change of rst_n
    always @(rst_n) begin
        reset_fall = $realtime;
        reset_edges = 0;
    end

    // Check that pins hold while CLK is high
    always @(pins)
        if ($realtime > 0)
            check(clk === 1'b0, $sformatf("pins changed to %h while CLK was high", pins));

    // Check for mixed pins at each falling edge
    // The pins must hold until the second falling edge after rst_n falls and drop there. A fall at
    // a falling edge may count that edge as its first, so the edge after it may keep or drop them.
    always @(negedge clk) begin
        realtime edge_time;
        edge_time = $realtime;
        #1;
        if (rst_n === 1'b0 && reset_fall < edge_time)
            reset_edges = reset_edges + 1;
        if (watching) begin
            sample();
            if (pins !== previous && pins !== RESET_PINS)
                mixed_edges = mixed_edges + 1;
            check(pins === previous || pins === RESET_PINS,
                  $sformatf("pins %h are neither the held write %h nor reset", pins, previous));
            if (rst_n === 1'b0 && reset_edges >= DROP_EDGE) begin
                if (pins !== RESET_PINS)
                    late_drops = late_drops + 1;
                check(pins === RESET_PINS,
                      $sformatf("pins %h at falling edge %0d after rst_n fell, %0.2f ns after it", pins,
                                reset_edges, edge_time - reset_fall));
            end else if (!(rst_n === 1'b0 && fall_on_edge && reset_edges == DROP_EDGE - 1)) begin
                if (pins !== previous)
                    early_drops = early_drops + 1;
                check(pins === previous,
                      $sformatf("pins %h changed before the reset reached them", pins));
            end
            if (pins === RESET_PINS && previous !== RESET_PINS)
                $display("  pins dropped at falling edge %0d after rst_n fell, %0.2f ns after it",
                         reset_edges, edge_time - reset_fall);
            previous = pins;
        end
    end

    // Check the handshake at each rising edge of a case
    always @(posedge clk) begin
        #1;
        if (watching) begin
            sample();
            if (pins === held)
                check(ready === 1'b1 && mode_active === dependable,
                      $sformatf("write latched with ready %b mode_active %b", ready, mode_active));
            else
                check(ready === 1'b0 && mode_active === 1'b0,
                      $sformatf("ready %b mode_active %b after the pins dropped", ready, mode_active));
        end
    end

    task automatic wait_until_ready;
        integer cycles;
        cycles = 0;
        do begin
            @(posedge clk);
            cycles = cycles + 1;
        end while (!(ready === 1'b1 && mode_active === dependable) && cycles < WAIT_LIMIT);
        check(cycles < WAIT_LIMIT, $sformatf("mode %b never reached after reset", dependable));
    endtask

    // Drop rst_n near the launch of a held write
    task automatic reset_case(input realtime offset);
        integer cycles;
        string mode;
        mode = dependable ? "dependable" : "normal";
        $display("case: %0s mode, rst_n falling %0.2f ns from a falling edge that launches a write",
                 mode, offset);

        // Release reset and reach the mode
        #1;
        rst_n = 1'b1;
        valid = 1'b0;
        mode_request = dependable;
        wait_until_ready();

        // Hold a write until a falling edge launches it
        #1;
        valid = 1'b1;
        write = 1'b1;
        held = {1'b1, 1'b1, address[4:2], address[1] && !dependable, address[0], data,
                dependable, dependable};
        cycles = 0;
        do begin
            @(negedge clk);
            #1;
            cycles = cycles + 1;
        end while (pins !== held && cycles < WAIT_LIMIT);
        check(pins === held, $sformatf("held write never launched, pins %h", pins));

        // Drop rst_n and watch the next falling edges
        @(posedge clk);
        previous = pins;
        fall_on_edge = offset == 0.0;
        watching = 1'b1;
        #(10.0 + offset);
        rst_n = 1'b0;
        repeat (WATCH_EDGES) @(posedge clk);
        watching = 1'b0;
        check(pins === RESET_PINS, $sformatf("pins %h still up after the case", pins));
    endtask

    initial begin
        for (int index = 0; index < OUTPUTS; index++)
            unknown[index] = 1'b0;
        $display("sequencer reset test: rst_n low from time 0, %0d cycles to settle", SETTLE_CYCLES);

        // Sample after each edge once the settle cycles are over
        repeat (SETTLE_CYCLES) @(posedge clk);
        repeat (CHECK_CYCLES) begin
            @(negedge clk);
            #1 sample();
            @(posedge clk);
            #1 sample();
        end

        $display("under reset: ready %b mode_active %b read_data %h EN %b WE %b A %h D %h PAIR %b LINK %b",
                 ready, mode_active, read_data, EN, WE, A, D, PAIR, LINK);

        // Drop rst_n near a falling edge in both modes
        for (int mode = 0; mode < 2; mode++) begin
            dependable = mode[0];
            for (int index = 0; index < OFFSETS; index++)
                reset_case(offsets[index]);
        end

        unknown_outputs = 0;
        for (int index = 0; index < OUTPUTS; index++)
            if (unknown[index]) begin
                unknown_outputs = unknown_outputs + 1;
                $display("FAIL: %s unknown", names[index]);
            end
        $display("%0d falling edges with mixed pins, %0d that kept the pins after rst_n fell, %0d that dropped them before",
                 mixed_edges, late_drops, early_drops);
        $display("%0d checks", checks);
        $display("sequencer.unknown_outputs = %0d", unknown_outputs);
        $display("sequencer.failures = %0d", failures);
        $finish;
    end

endmodule
