// Pattern controller for d_cosim
`timescale 1ns/1ps

// Each request is a line of four hex digits: bit 15 a mode request (mode in bit 0), bit 14 write,
// bits 12:8 the address, bits 7:0 the data.
module request_player #(
    parameter REQUESTS = "pattern_requests.memh",
    parameter int RESET_CYCLES = 2,
    parameter int LIMIT = 1024
) (
    input  logic       clk,
    input  logic       ready,
    output logic       rst_n,
    output logic       valid,
    output logic       write,
    output logic [4:0] address,
    output logic [7:0] data,
    output logic       mode_request
);

    logic [15:0] requests [LIMIT];
    int          count;
    int          index;
    int          file;

    initial begin
        {rst_n, valid, write, address, data, mode_request} = '0;

        // read the list
        file = $fopen(REQUESTS, "r");
        if (file == 0)
            $fatal(1, "request player: cannot open %0s", REQUESTS);
        count = 0;
        while (count < LIMIT && $fscanf(file, "%h\n", requests[count]) == 1) begin
            if ($isunknown(requests[count]))
                $fatal(1, "request player: line %0d of %0s is not a request", count + 1, REQUESTS);
            count++;
        end
        if (count == 0 || !$feof(file))
            $fatal(1, "request player: %0s holds %0d readable requests and then no end", REQUESTS, count);
        $fclose(file);

        // hold reset over the first rising edges
        repeat (RESET_CYCLES) @(posedge clk);
        rst_n <= 1'b1;

        for (index = 0; index < count; index++) begin
            if (requests[index][15]) begin
                // Give a mode request a cycle with no access, because ready is still high in
                // the cycle in which the request rises and would take an access in the old mode.
                valid        <= 1'b0;
                mode_request <= requests[index][0];
                @(posedge clk);
            end else begin
                // hold the access until a rising edge ends a cycle with ready high
                valid   <= 1'b1;
                write   <= requests[index][14];
                address <= requests[index][12:8];
                data    <= requests[index][7:0];
                do @(posedge clk); while (!ready);
            end
        end
        valid <= 1'b0;
        $display("request player: %0d requests taken by %0t ps", index, $time);
    end

endmodule

// One input vector and one output vector, since d_cosim maps ports by position, the first
// bit of each vector being its most significant one.
module pattern_controller #(
    parameter REQUESTS = "pattern_requests.memh"
) (
    input  wire [8:0]  inputs,
    output wire [16:0] outputs
);

    localparam int POWER_UP_EDGES = 3;

    logic       clk;
    logic       sequencer_clock;
    logic       power_up_clock = 1'b1;
    logic       clock_risen = 1'b0;
    logic [7:0] Q;
    logic       rst_n;
    logic       valid;
    logic       write;
    logic [4:0] address;
    logic [7:0] data;
    logic       ready;
    logic       mode_request;
    logic       mode_active;
    logic [7:0] read_data;
    logic       EN;
    logic       WE;
    logic [4:0] A;
    logic [7:0] D;
    logic       PAIR;
    logic       LINK;

    assign {clk, Q} = inputs;
    assign outputs = {EN, WE, A, D, PAIR, LINK};

    // Give the sequencer falling edges at 2 and 22 ns, before CLK first rises at 30 ns
    // A controller's clock runs while reset is held, and the sequencer needs two falling edges to take it.
    initial begin
        #2;
        repeat (POWER_UP_EDGES) begin
            power_up_clock = ~power_up_clock;
            #10;
        end
    end

    always @(posedge clk)
        clock_risen = 1'b1;

    assign sequencer_clock = clock_risen ? clk : power_up_clock;

    request_player #(.REQUESTS(REQUESTS)) player (
        .clk, .ready, .rst_n, .valid, .write, .address, .data, .mode_request
    );

    sequencer mode_sequencer (
        .clk(sequencer_clock), .rst_n, .valid, .write, .address, .data, .ready, .mode_request, .mode_active,
        .read_data, .EN, .WE, .A, .D, .PAIR, .LINK, .Q
    );

endmodule
