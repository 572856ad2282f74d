// A logic row whose outputs ring in a loop of zero delay, so the simulation's time never passes.

`default_nettype none

module logic_row (
    input wire D0,
    input wire D1,
    input wire D2,
    input wire D3,
    input wire D4,
    input wire D5,
    input wire D6,
    input wire D7,
    input wire CLK,
    output wire SWP0,
    output wire SWP1,
    output wire SWP2,
    output wire SWP3,
    output wire SWP4,
    output wire SWP5,
    output wire SWP6,
    output wire SWP7,
    output wire SWP8,
    output wire SWP9,
    output wire SWP10,
    output wire SWP11,
    output wire SWP12,
    output wire SWP13,
    output wire SWP14,
    output wire SWP15,
    output wire SWP16,
    output wire SWP17,
    output wire SWP18,
    output wire SWN0,
    output wire SWN1,
    output wire SWN2,
    output wire SWN3,
    output wire SWN4,
    output wire SWN5,
    output wire SWN6,
    output wire SWN7,
    output wire SWN8,
    output wire SWN9,
    output wire SWN10,
    output wire SWN11,
    output wire SWN12,
    output wire SWN13,
    output wire SWN14,
    output wire SWN15,
    output wire SWN16,
    output wire SWN17,
    output wire SWN18
);
    reg ring = 1'b0;

    always @(ring)
        ring <= !ring;

    assign SWP0 = ring;
    assign SWN0 = !ring;
    assign SWP1 = ring;
    assign SWN1 = !ring;
    assign SWP2 = ring;
    assign SWN2 = !ring;
    assign SWP3 = ring;
    assign SWN3 = !ring;
    assign SWP4 = ring;
    assign SWN4 = !ring;
    assign SWP5 = ring;
    assign SWN5 = !ring;
    assign SWP6 = ring;
    assign SWN6 = !ring;
    assign SWP7 = ring;
    assign SWN7 = !ring;
    assign SWP8 = ring;
    assign SWN8 = !ring;
    assign SWP9 = ring;
    assign SWN9 = !ring;
    assign SWP10 = ring;
    assign SWN10 = !ring;
    assign SWP11 = ring;
    assign SWN11 = !ring;
    assign SWP12 = ring;
    assign SWN12 = !ring;
    assign SWP13 = ring;
    assign SWN13 = !ring;
    assign SWP14 = ring;
    assign SWN14 = !ring;
    assign SWP15 = ring;
    assign SWN15 = !ring;
    assign SWP16 = ring;
    assign SWN16 = !ring;
    assign SWP17 = ring;
    assign SWN17 = !ring;
    assign SWP18 = ring;
    assign SWN18 = !ring;
endmodule

`default_nettype wire
