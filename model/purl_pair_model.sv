// purl-pair real-number model
`timescale 1ns/1ps

module purl_pair_model #(
    // clock pin to wordline and to sense enable, both at half supply
    parameter real WORDLINE_NS = 0.60,
    parameter real SENSE_ENABLE_NS = 1.10,
    parameter real DEPENDABLE_WORDLINE_NS = 0.60,
    parameter real DEPENDABLE_SENSE_ENABLE_NS = 1.10,

    // read cell on a precharged bitline
    parameter real SUPPLY_V = 1.8,
    parameter real CELL_CURRENT_UA = 40.0,
    parameter real DEPENDABLE_CURRENT_UA = 45.0,
    parameter real BITLINE_FF = 40.0,

    // sense amplifier and output latch
    parameter real OFFSET_MV = 40.0,
    parameter real OUTPUT_RISE_NS = 0.30,
    parameter real OUTPUT_FALL_NS = 0.30,
    parameter real REGENERATION_NS = 0.05,

    // input latch window around the clock rise: the schematic latches' worst setup of the first
    // latch_timing runs rounded up, narrower than the drawn macro's window
    parameter real SETUP_NS = 0.35,
    parameter real HOLD_NS = 0.05
) (
    input  wire       CLK,
    input  wire       EN,
    input  wire       WE,
    input  wire [4:0] A,
    input  wire [7:0] D,
    input  wire       PAIR,
    input  wire       LINK,
    output reg  [7:0] Q
);

    localparam int ROWS = 16;
    localparam int COLUMNS = 16;
    localparam int PAIRS = 8;
    localparam int BITS = 8;

    logic cells [0:ROWS-1][0:COLUMNS-1];
    logic linked;
    integer violations;
    integer conflicts;

    // last read, for benches
    real split_mv;
    real access_ns;
    logic sensed;

    realtime last_change;
    realtime last_rise;

    initial begin
        Q = 'x;
        linked = 1'b0;
        violations = 0;
        conflicts = 0;
        split_mv = 0.0;
        access_ns = 0.0;
        sensed = 1'b0;
        last_change = -1.0e9;
        last_rise = -1.0e9;
        for (int row = 0; row < ROWS; row++)
            for (int column = 0; column < COLUMNS; column++)
                cells[row][column] = 1'bx;
    end

    // split at sense enable: cell current over bitline capacitance, stopped at the rail
    function automatic real split_at_sense(input real current_ua, input real window_ns);
        real slope_v_per_ns;
        real split_v;
        slope_v_per_ns = current_ua / BITLINE_FF;
        split_v = slope_v_per_ns * window_ns;
        if (split_v < 0.0) split_v = 0.0;
        if (split_v > SUPPLY_V) split_v = SUPPLY_V;
        return split_v;
    endfunction

    // latch regeneration from the split to the rail, then the output latch's own edge
    function automatic real output_delay(input real split_v, input logic rising);
        return (rising ? OUTPUT_RISE_NS : OUTPUT_FALL_NS) + REGENERATION_NS * $ln(SUPPLY_V / split_v);
    endfunction

    function automatic logic known(input logic value);
        return value === 1'b0 || value === 1'b1;
    endfunction

    task automatic lose_everything();
        for (int row = 0; row < ROWS; row++)
            for (int column = 0; column < COLUMNS; column++)
                cells[row][column] = 1'bx;
        Q = 'x;
    endtask

    task automatic violation(input string what);
        violations = violations + 1;
        $display("purl_pair_model: %0t ns: %s inside the latch window", $realtime, what);
        lose_everything();
    endtask

    // Two cells of unequal data on one column of a pair, linked or under both wordlines, are both
    // lost: a link shorts a '1' node to a '0' node, and two wordlines discharge both bitlines.
    task automatic lose_unequal(input int pair, input int column);
        if (cells[2*pair][column] !== cells[2*pair+1][column]) begin
            if (known(cells[2*pair][column]) || known(cells[2*pair+1][column]))
                conflicts = conflicts + 1;
            cells[2*pair][column] = 1'bx;
            cells[2*pair+1][column] = 1'bx;
        end
    endtask

    task automatic settle_links();
        for (int pair = 0; pair < PAIRS; pair++)
            for (int column = 0; column < COLUMNS; column++)
                lose_unequal(pair, column);
    endtask

    // the half-selected column of every bit under a pair write
    task automatic disturb_half_selected(input int pair, input int selected);
        for (int position = 0; position < BITS; position++)
            lose_unequal(pair, 2*position + (1 - selected));
    endtask

    // hold side of the window
    always @(EN or WE or A or D or PAIR or LINK) begin
        last_change = $realtime;
        if ($realtime - last_rise < HOLD_NS)
            violation("an input changed after the clock rise");
    end

    // one access a rising edge
    always @(posedge CLK) begin : access
        int pair;
        int row;
        int selected;
        real split_v;
        real sense_ns;
        real delay;
        logic [7:0] word;

        last_rise = $realtime;
        if ($realtime - last_change < SETUP_NS) begin
            violation("an input changed before the clock rise");
        end else if (!known(EN) || (EN && !(known(WE) && known(PAIR) && known(LINK) && !$isunknown(A)))) begin
            violation("an unknown control or address was latched");
        end else begin
            linked = LINK;
            if (EN) begin
                pair = A[4:2];
                selected = A[0];
                row = PAIR ? 2*pair : 2*pair + A[1];
                if (WE) begin
                    if (PAIR)
                        disturb_half_selected(pair, selected);
                    for (int position = 0; position < BITS; position++) begin
                        cells[row][2*position + selected] = D[position];
                        if (PAIR)
                            cells[row + 1][2*position + selected] = D[position];
                    end
                end else begin
                    sense_ns = linked ? DEPENDABLE_SENSE_ENABLE_NS : SENSE_ENABLE_NS;
                    split_v = linked ? split_at_sense(DEPENDABLE_CURRENT_UA, sense_ns - DEPENDABLE_WORDLINE_NS)
                                     : split_at_sense(CELL_CURRENT_UA, sense_ns - WORDLINE_NS);
                    split_mv = 1000.0 * split_v;
                    sensed = split_mv > OFFSET_MV;
                    if (!sensed)
                        split_v = OFFSET_MV / 1000.0;
                    access_ns = 0.0;
                    for (int position = 0; position < BITS; position++) begin
                        word[position] = sensed ? cells[row][2*position + selected] : 1'bx;
                        delay = sense_ns + output_delay(split_v, word[position] === 1'b1);
                        if (word[position] !== Q[position] && delay > access_ns)
                            access_ns = delay;
                        Q[position] <= #(delay) word[position];
                    end
                end
            end
            if (linked)
                settle_links();
        end
    end

endmodule
