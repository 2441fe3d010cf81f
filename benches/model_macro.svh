// Model macro of the Icarus benches, with the parameters that the model bench sets

parameter real WORDLINE_NS = 0.60;
parameter real SENSE_ENABLE_NS = 1.10;
parameter real DEPENDABLE_WORDLINE_NS = 0.60;
parameter real DEPENDABLE_SENSE_ENABLE_NS = 1.10;
parameter real SUPPLY_V = 1.8;
parameter real CELL_CURRENT_UA = 40.0;
parameter real DEPENDABLE_CURRENT_UA = 45.0;
parameter real BITLINE_FF = 40.0;
parameter real OFFSET_MV = 40.0;
parameter real OUTPUT_RISE_NS = 0.30;
parameter real OUTPUT_FALL_NS = 0.30;
parameter real REGENERATION_NS = 0.05;
parameter real SETUP_NS = 0.35;
parameter real HOLD_NS = 0.05;

localparam real PERIOD_NS = 20.0;

reg CLK = 1'b0;
reg EN = 1'b0;
reg WE = 1'b0;
reg [4:0] A = 5'd0;
reg [7:0] D = 8'd0;
reg PAIR = 1'b0;
reg LINK = 1'b0;
wire [7:0] Q;

purl_pair_model #(
    .WORDLINE_NS(WORDLINE_NS), .SENSE_ENABLE_NS(SENSE_ENABLE_NS),
    .DEPENDABLE_WORDLINE_NS(DEPENDABLE_WORDLINE_NS), .DEPENDABLE_SENSE_ENABLE_NS(DEPENDABLE_SENSE_ENABLE_NS),
    .SUPPLY_V(SUPPLY_V),
    .CELL_CURRENT_UA(CELL_CURRENT_UA), .DEPENDABLE_CURRENT_UA(DEPENDABLE_CURRENT_UA),
    .BITLINE_FF(BITLINE_FF), .OFFSET_MV(OFFSET_MV), .OUTPUT_RISE_NS(OUTPUT_RISE_NS),
    .OUTPUT_FALL_NS(OUTPUT_FALL_NS), .REGENERATION_NS(REGENERATION_NS),
    .SETUP_NS(SETUP_NS), .HOLD_NS(HOLD_NS)
) macro (.CLK(CLK), .EN(EN), .WE(WE), .A(A), .D(D), .PAIR(PAIR), .LINK(LINK), .Q(Q));

always #(PERIOD_NS / 2) CLK = ~CLK;
