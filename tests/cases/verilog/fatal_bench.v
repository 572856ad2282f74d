// A bench that stops with a runtime error before its summary.

module logic_row_check;
    initial $fatal(1, "stopped on purpose");
endmodule
