// Behavioural model of the DAC's logic row.

`default_nettype none

module logic_row_model (
    input wire [7:0] D,
    input wire CLK,
    output reg [18:0] SWP,
    output wire [18:0] SWN
);
    reg [18:0] decoded;
    integer segment;

    // thermometer segments, then the binary bits D3 to D0
    always @* begin
        for (segment = 0; segment < 15; segment = segment + 1)
            decoded[segment] = D[7:4] >= segment + 1;
        decoded[18:15] = {D[0], D[1], D[2], D[3]};
    end

    // transparent while CLK is high
    always @*
        if (CLK)
            SWP = decoded;

    assign SWN = ~SWP;
endmodule

`default_nettype wire
