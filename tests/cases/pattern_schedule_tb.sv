// Pattern controller against the macro model
`timescale 1ns/1ps

module pattern_schedule_tb #(
    parameter REQUESTS = "pattern_requests.memh",
    parameter PINS = "pins.txt",
    parameter CYCLES = 151
);

    logic        clk;
    logic [16:0] outputs;
    wire  [7:0]  Q;
    logic        EN, WE, PAIR, LINK;
    logic [4:0]  A;
    logic [7:0]  D;
    integer      log;

    pattern_controller #(.REQUESTS(REQUESTS)) controller (.inputs({clk, Q}), .outputs);
    assign {EN, WE, A, D, PAIR, LINK} = outputs;

    purl_pair_model macro (.CLK(clk), .EN, .WE, .A, .D, .PAIR, .LINK, .Q);

    // clock of the pattern bench: low from the start, rising edges at 30 ns and every 20 ns after
    // The first falling edge comes as the analog bench's does, when d_cosim first sets the clock low.
    initial begin
        clk = 1'bx;
        #1 clk = 1'b0;
        #29;
        repeat (CYCLES) begin
            clk = 1'b1;
            #10 clk = 1'b0;
            #10;
        end
        $fdisplay(log, "violations %0d conflicts %0d", macro.violations, macro.conflicts);
        $fclose(log);
        $finish;
    end

    initial log = $fopen(PINS, "w");

    // log the pins that the sequencer's reset has set 5 ns before the first rising edge
    initial begin
        #25;
        $fdisplay(log, "start %0t %b %b %b %b %b %b", $time, EN, WE, A, D, PAIR, LINK);
    end

    // log the pins that each rising edge latches, and Q at the falling edge after it
    always @(posedge clk)
        $fdisplay(log, "pins %0t %b %b %b %b %b %b", $time, EN, WE, A, D, PAIR, LINK);

    always @(negedge clk)
        if ($time > 1)
            $fdisplay(log, "q %0t %b", $time, Q);

endmodule
