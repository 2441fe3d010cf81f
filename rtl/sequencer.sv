// purl-pair mode sequencer
`timescale 1ns/1ps

module sequencer (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       valid,
    input  logic       write,
    input  logic [4:0] address,
    input  logic [7:0] data,
    output logic       ready,
    input  logic       mode_request,
    output logic       mode_active,
    output logic [7:0] read_data,
    output logic       EN,
    output logic       WE,
    output logic [4:0] A,
    output logic [7:0] D,
    output logic       PAIR,
    output logic       LINK,
    input  logic [7:0] Q
);

    typedef enum logic [2:0] {
        NORMAL,
        COPY,
        RAISE,
        DEPENDABLE,
        LOWER
    } state_t;

    localparam logic [4:0] LAST_STEP = 5'd31;

    state_t     state;
    state_t     state_next;
    logic [4:0] step;
    logic [1:0] reset_sync;
    logic       reset_request;
    logic       reset_meta;
    logic       in_reset;
    logic       read_pending;

    // Release reset on a rising edge
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n)
            reset_sync <= 2'b00;
        else
            reset_sync <= {reset_sync[0], 1'b1};
    end

    // Request reset while rst_n is low or not yet synchronised
    // rst_n enters here as well as through the synchroniser, so that a simulation holding it low
    // from time 0, whose synchroniser clear sees no edge, still requests reset.
    assign reset_request = !(rst_n && reset_sync[1]);

    // Decide the reset at one falling edge for the whole sequencer
    // Only reset_meta samples the asynchronous fall of rst_n, and it has a whole cycle to settle
    // before in_reset takes it, since in_reset's input stays low while reset_meta is low. in_reset
    // also takes the request so that both release at the same falling edge, the request falling
    // only after a rising edge.
    always_ff @(negedge clk) begin
        reset_meta <= reset_request;
        in_reset   <= reset_meta && reset_request;
    end

    // Choose the next mode step
    always_comb begin
        state_next = state;
        case (state)
            NORMAL:     if (mode_request) state_next = COPY;
            COPY:       if (step == LAST_STEP) state_next = RAISE;
            RAISE:      if (mode_request) state_next = DEPENDABLE;
                        else state_next = LOWER;
            DEPENDABLE: if (!mode_request) state_next = LOWER;
            LOWER:      if (mode_request) state_next = COPY;
                        else state_next = NORMAL;
            default:    state_next = NORMAL;
        endcase
    end

    // Advance the mode steps and the copy count
    always_ff @(posedge clk or posedge in_reset) begin
        if (in_reset) begin
            state       <= NORMAL;
            step        <= '0;
            ready       <= 1'b0;
            mode_active <= 1'b0;
        end else begin
            state       <= state_next;
            step        <= (state == COPY && state_next == COPY) ? step + 5'd1 : '0;
            ready       <= state_next == NORMAL || state_next == DEPENDABLE;
            mode_active <= state_next == DEPENDABLE;
        end
    end

    // Launch the macro pins on the falling edge
    // Reset clears these registers just after the falling edge at which in_reset rises. That is the
    // second falling edge after rst_n falls, or the third if the fall lands in the first one's setup
    // window, so the pins drop one to two clock periods after rst_n. An access already launched
    // keeps its pins through the rising edge that latches it.
    always_ff @(negedge clk or posedge in_reset) begin
        if (in_reset) begin
            EN           <= 1'b0;
            WE           <= 1'b0;
            A            <= '0;
            D            <= '0;
            PAIR         <= 1'b0;
            LINK         <= 1'b0;
            read_pending <= 1'b0;
        end else begin
            EN           <= 1'b0;
            read_pending <= 1'b0;
            case (state)
                // Copy row A to row B, the write taking its data straight from Q.
                // The step count runs pair, column, then read or write, so that the
                // copy goes pair 0 column 0, pair 0 column 1, pair 1 column 0 and on.
                COPY: begin
                    EN <= 1'b1;
                    WE <= step[0];
                    A  <= {step[4:2], step[0], step[1]};
                    if (step[0])
                        D <= Q;
                end

                RAISE: begin
                    PAIR <= 1'b1;
                    LINK <= 1'b1;
                end

                LOWER: begin
                    PAIR <= 1'b0;
                    LINK <= 1'b0;
                end

                default: begin
                    if (ready && valid) begin
                        EN           <= 1'b1;
                        WE           <= write;
                        A            <= {address[4:2], address[1] && !mode_active, address[0]};
                        read_pending <= !write;
                        if (write)
                            D <= data;
                    end
                end
            endcase
        end
    end

    // Hold the last controller read
    always_ff @(negedge clk or posedge in_reset) begin
        if (in_reset)
            read_data <= '0;
        else if (read_pending)
            read_data <= Q;
    end

endmodule
