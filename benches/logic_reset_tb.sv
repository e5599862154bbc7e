// Murdac logic reset test

`timescale 1ns/1ps

module logic_reset_tb;

    localparam real CLOCK_NS = 160.0;
    localparam int  RESET_CYCLES = 3;
    localparam int  FIRST_SAMPLES = 6;
    localparam int  REPORTED = 8;
    localparam int  OUTPUT_BITS = 32 + 7 + 7 + 1;

    // Leave every input and the clock unknown until the test drives them
    logic        clk;
    logic        rst_n;
    logic [5:0]  main_code;
    logic [6:0]  diff_code;
    logic [31:0] therm;
    logic [6:0]  diffa;
    logic [6:0]  diffb;
    logic        overrange;

    murdac_select select (
        .clk(clk),
        .rst_n(rst_n),
        .mode(2'd0),
        .main_code(main_code),
        .diff_code(diff_code),
        .therm(therm),
        .diffa(diffa),
        .diffb(diffb),
        .overrange(overrange)
    );

    int unknown_outputs = 0;
    int checks = 0;

    // Count output bits that are X or Z
    // Each bit is read alone, because Icarus 13 reports X for $isunknown of a
    // concatenation.
    task automatic check_known(input string when);
        logic [OUTPUT_BITS-1:0] outputs;
        int unknown = 0;
        outputs = {therm, diffa, diffb, overrange};
        checks++;
        for (int k = 0; k < OUTPUT_BITS; k++)
            if (outputs[k] !== 1'b0 && outputs[k] !== 1'b1) unknown++;
        if (unknown != 0 && unknown_outputs < REPORTED)
            $display("logic_reset_tb: %0d unknown output bits %s: therm %h diffa %b diffb %b overrange %b",
                     unknown, when, therm, diffa, diffb, overrange);
        unknown_outputs += unknown;
    endtask

    initial begin
        // Assert the reset with the clock stopped
        #10 rst_n = 1'b0;
        #10 check_known("in reset before any clock edge");

        // Run the clock in reset with the codes still unknown
        clk = 1'b0;
        for (int cycle = 0; cycle < RESET_CYCLES; cycle++) begin
            #(CLOCK_NS / 2.0) clk = 1'b1;
            #1 check_known($sformatf("in reset after rising edge %0d", cycle + 1));
            #(CLOCK_NS / 2.0 - 1.0) clk = 1'b0;
        end

        // Apply the first codes and release the reset between edges
        main_code = 6'd0;
        diff_code = 7'd0;
        #(CLOCK_NS / 4.0) rst_n = 1'b1;
        #1 check_known("just after reset release");
        #(CLOCK_NS / 4.0 - 1.0);
        for (int n = 0; n < FIRST_SAMPLES; n++) begin
            clk = 1'b1;
            #1 check_known($sformatf("after the rising edge of sample %0d", n));
            #(CLOCK_NS / 2.0 - 1.0) clk = 1'b0;
            main_code = 6'(n * 13 + 20);
            diff_code = 7'(n * 45 + 127);
            #(CLOCK_NS / 2.0);
        end

        $display("logic_reset_tb: %0d checks of %0d output bits each", checks, OUTPUT_BITS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
