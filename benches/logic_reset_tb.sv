// Murdac logic reset test

`timescale 1ns/1ps

module logic_reset_tb;

    localparam real CLOCK_NS = 160.0;
    localparam int  RESET_CYCLES = 3;
    localparam int  FIRST_SAMPLES = 6;
    localparam int  REPORTED = 8;
    localparam int  OUTPUT_BITS = 32 + 7 + 7 + 1;
    localparam int  MODES = 4;

    // One copy of the logic for each mode in reset (unknown, then 0 to 3)
    // and each mode after it
    localparam int  CASES = (MODES + 1) * MODES;

    // Leave every input and the clock unknown until the test drives them
    logic                        clk;
    logic                        rst_n;
    logic [5:0]                  main_code;
    logic [6:0]                  diff_code;
    logic [2*CASES-1:0]          modes;
    wire  [OUTPUT_BITS*CASES-1:0] outputs;

    for (genvar index = 0; index < CASES; index++) begin : cases
        murdac_select select (
            .clk(clk),
            .rst_n(rst_n),
            .mode(modes[2*index +: 2]),
            .main_code(main_code),
            .diff_code(diff_code),
            .therm(outputs[OUTPUT_BITS*index + 15 +: 32]),
            .diffa(outputs[OUTPUT_BITS*index + 8 +: 7]),
            .diffb(outputs[OUTPUT_BITS*index + 1 +: 7]),
            .overrange(outputs[OUTPUT_BITS*index])
        );
    end

    int unknown_outputs = 0;
    int checks = 0;

    // Give the mode that a case holds in reset, or -1 for unknown
    function automatic int mode_in_reset(input int index);
        return index / MODES - 1;
    endfunction

    // Give the mode that a case holds after reset
    function automatic int mode_after_reset(input int index);
        return index % MODES;
    endfunction

    // Count output bits that are X or Z
    // Each bit is read alone, because Icarus 13 reports X for $isunknown of a
    // concatenation.
    task automatic check_known(input string when);
        logic [OUTPUT_BITS-1:0] bits;
        int unknown;
        checks++;
        for (int index = 0; index < CASES; index++) begin
            bits = outputs[OUTPUT_BITS*index +: OUTPUT_BITS];
            unknown = 0;
            for (int k = 0; k < OUTPUT_BITS; k++)
                if (bits[k] !== 1'b0 && bits[k] !== 1'b1) unknown++;
            if (unknown != 0 && unknown_outputs < REPORTED)
                $display("logic_reset_tb: %0d unknown output bits %s, mode %0d in reset and %0d after: %b",
                         unknown, when, mode_in_reset(index), mode_after_reset(index), bits);
            unknown_outputs += unknown;
        end
    endtask

    initial begin
        // Hold each case's mode for the reset, unknown in the first group
        for (int index = 0; index < CASES; index++)
            modes[2*index +: 2] = mode_in_reset(index) < 0 ? 2'bxx : 2'(mode_in_reset(index));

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

        // Apply the first codes and each case's mode, then release the reset between edges
        main_code = 6'd0;
        diff_code = 7'd0;
        for (int index = 0; index < CASES; index++)
            modes[2*index +: 2] = 2'(mode_after_reset(index));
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

        $display("logic_reset_tb: %0d checks of %0d cases of %0d output bits each", checks, CASES, OUTPUT_BITS);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
