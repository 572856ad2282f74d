// Self-checking bench of the logic row's netlist against its behavioural model.

`timescale 1ns / 1ps
`default_nettype none

module logic_row_check;
    reg [7:0] code;
    reg clock;
    wire [18:0] swp, swn, model_swp, model_swn;
    reg [18:0] held_swp, held_swn;
    integer index, static_codes, hold_codes, mismatches, failed;

    logic_row netlist (
        .D0(code[0]),
        .D1(code[1]),
        .D2(code[2]),
        .D3(code[3]),
        .D4(code[4]),
        .D5(code[5]),
        .D6(code[6]),
        .D7(code[7]),
        .CLK(clock),
        .SWP0(swp[0]),
        .SWP1(swp[1]),
        .SWP2(swp[2]),
        .SWP3(swp[3]),
        .SWP4(swp[4]),
        .SWP5(swp[5]),
        .SWP6(swp[6]),
        .SWP7(swp[7]),
        .SWP8(swp[8]),
        .SWP9(swp[9]),
        .SWP10(swp[10]),
        .SWP11(swp[11]),
        .SWP12(swp[12]),
        .SWP13(swp[13]),
        .SWP14(swp[14]),
        .SWP15(swp[15]),
        .SWP16(swp[16]),
        .SWP17(swp[17]),
        .SWP18(swp[18]),
        .SWN0(swn[0]),
        .SWN1(swn[1]),
        .SWN2(swn[2]),
        .SWN3(swn[3]),
        .SWN4(swn[4]),
        .SWN5(swn[5]),
        .SWN6(swn[6]),
        .SWN7(swn[7]),
        .SWN8(swn[8]),
        .SWN9(swn[9]),
        .SWN10(swn[10]),
        .SWN11(swn[11]),
        .SWN12(swn[12]),
        .SWN13(swn[13]),
        .SWN14(swn[14]),
        .SWN15(swn[15]),
        .SWN16(swn[16]),
        .SWN17(swn[17]),
        .SWN18(swn[18])
    );

    logic_row_model model (.D(code), .CLK(clock), .SWP(model_swp), .SWN(model_swn));

    // Watchdog
    // A run ends at 10,240 ns after 512 changes of the outputs. A bench or netlist that goes
    // on is stopped at about ten times that time. A loop of zero delay never lets the time
    // pass, so the outputs' changes are counted as well, against a limit far above the run's.
    // vvp goes on with such a loop even after $fatal, so the line is flushed at once and
    // embra.logic_check ends vvp when it reads it.
    localparam LIMIT_NS = 100000;
    localparam LIMIT_CHANGES = 100000;
    integer changes = 0;

    initial begin
        #LIMIT_NS;
        $display("logic-check: did not end after %0d ns", LIMIT_NS);
        $fflush;
        $fatal(1);
    end

    always @(swp or swn) begin
        changes = changes + 1;
        if (changes == LIMIT_CHANGES) begin
            $display("logic-check: did not end after %0d changes of the outputs", LIMIT_CHANGES);
            $fflush;
            $fatal(1);
        end
    end

    // A code fails once however many of its comparisons fail, and x or z on any output is a failure.
    task compare(input [8*6:1] mode, input [8*24:1] what, input [18:0] actual_p, input [18:0] actual_n,
                 input [18:0] expected_p, input [18:0] expected_n);
        if ((^{actual_p, actual_n, expected_p, expected_n}) === 1'bx
                || actual_p !== expected_p || actual_n !== expected_n) begin
            $display("mismatch %0s code %0d: %0s SWP %b SWN %b, expected SWP %b SWN %b",
                     mode, code, what, actual_p, actual_n, expected_p, expected_n);
            failed = 1;
        end
    endtask

    initial begin
        static_codes = 0;
        hold_codes = 0;
        mismatches = 0;

        // static mode
        clock = 1;
        for (index = 0; index < 256; index = index + 1) begin
            failed = 0;
            code = index;
            #10;
            compare("static", "netlist", swp, swn, model_swp, model_swn);
            mismatches = mismatches + failed;
            static_codes = static_codes + 1;
        end

        // hold mode
        // Codes run 0, 255, 1, 254 and so on, so that every code follows a different one.
        for (index = 0; index < 256; index = index + 1) begin
            failed = 0;
            clock = 0;
            #10;
            held_swp = model_swp;
            held_swn = model_swn;
            code = index % 2 ? 255 - index / 2 : index / 2;
            #10;
            compare("hold", "netlist", swp, swn, held_swp, held_swn);
            compare("hold", "model", model_swp, model_swn, held_swp, held_swn);
            clock = 1;
            #10;
            compare("hold", "netlist after CLK rose", swp, swn, model_swp, model_swn);
            mismatches = mismatches + failed;
            hold_codes = hold_codes + 1;
        end

        $display("logic-check: static %0d codes, hold %0d codes, %0d mismatches", static_codes, hold_codes, mismatches);
        $finish(0);
    end
endmodule

`default_nettype wire
