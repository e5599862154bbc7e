// Murdac logic bench

`timescale 1ns/1ps

module logic_tb;

    `include "murdac_reference.svh"

    localparam real CLOCK_NS = 160.0;
    localparam real PI = 3.14159265358979323846;
    localparam int  SAMPLES = 16384;
    localparam int  TONE_PERIODS = 13;
    localparam real AMPLITUDE_DB = -0.4;
    localparam int  INJECT_EVERY = 97;
    localparam int  RESET_EDGE = 8191;
    localparam int  RESET_CYCLES = 3;
    localparam int  REPORTED = 8;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    real         x = 0.0;
    logic [5:0]  shaper_main;
    logic [6:0]  shaper_diff;
    real         shaper_error, shaper_integral;
    logic        inject = 1'b0;
    logic [5:0]  injected = 6'd33;
    logic [5:0]  main_code;
    logic [6:0]  diff_code;
    logic [31:0] therm;
    logic [6:0]  diffa;
    logic [6:0]  diffb;
    logic        overrange;

    murdac_shaper shaper (
        .clk(clk),
        .rst_n(rst_n),
        .x(x),
        .m(shaper_main),
        .d(shaper_diff),
        .e(shaper_error),
        .s(shaper_integral)
    );

    // Replace some shaper codes by codes above full scale
    assign main_code = inject ? injected : shaper_main;
    assign diff_code = shaper_diff;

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

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Reference state, restarted at every reset
    logic [6:0] d_last;
    bit         odd;
    logic [5:0] applied_main;
    logic [6:0] applied_diff;

    // A mismatch is one output (therm, overrange, diffa or diffb) that differs
    // at one sample, so a sample adds up to four.
    int mismatches = 0;
    int checked = 0;
    int injections = 0;
    int reset_checks = 0;
    int restarts = 0;
    bit in_reset = 1'b0;
    int odd_checks = 0;
    bit main_seen [64];
    logic [6:0] diff_ones = '0;
    logic [6:0] diff_zeros = '0;

    function automatic bit is_thermometer(input logic [31:0] code);
        if ((^code) === 1'bx)
            return 1'b0;
        return (code & (code + 32'd1)) == 32'd0;
    endfunction

    function automatic int ones(input logic [31:0] code);
        int count = 0;
        for (int k = 0; k < 32; k++)
            if (code[k] === 1'b1) count++;
        return count;
    endfunction

    task automatic report(input int sample, input string text);
        mismatches++;
        if (mismatches <= REPORTED)
            $display("logic_tb: mismatch at sample %0d: %s", sample, text);
    endtask

    task automatic check_outputs(input int sample, input int units, input bit flag,
                                 input logic [6:0] element_a, input logic [6:0] element_b,
                                 input string detail);
        if (!is_thermometer(therm) || ones(therm) != units)
            report(sample, $sformatf("therm %h (%0d ones) is no thermometer code of %0d units%s",
                                     therm, ones(therm), units, detail));
        if (overrange !== flag)
            report(sample, $sformatf("overrange %b, %b expected%s", overrange, flag, detail));
        if (diffa !== element_a)
            report(sample, $sformatf("diffa %0d, %0d expected%s", diffa, element_a, detail));
        if (diffb !== element_b)
            report(sample, $sformatf("diffb %0d, %0d expected%s", diffb, element_b, detail));
    endtask

    // Check one sample against the reference
    // The outputs show the inputs taken at the rising edge since the last
    // check, unless the reset is low now, which gives mid scale and restarts
    // the reference.
    task automatic check_sample(input int sample);
        logic [6:0] element_a, element_b;
        string      parity;
        checked++;
        if (!rst_n) begin
            if (!in_reset) restarts++;
            in_reset = 1'b1;
            d_last = MURDAC_RESET_D;
            odd = 1'b0;
            reset_checks++;
            check_outputs(sample, MURDAC_RESET_UNITS, 1'b0, MURDAC_RESET_A, MURDAC_RESET_B,
                          " in reset");
            return;
        end
        in_reset = 1'b0;

        parity = odd ? "odd" : "even";
        element_a = murdac_element_a(applied_diff, d_last, odd);
        element_b = murdac_element_b(applied_diff, d_last, odd);
        check_outputs(sample, murdac_units(applied_main), murdac_overrange(applied_main),
                      element_a, element_b,
                      $sformatf(" (main %0d, D %0d, D before %0d, %s)", applied_main, applied_diff,
                                d_last, parity));

        main_seen[applied_main] = 1'b1;
        if (odd) begin
            odd_checks++;
            diff_ones |= applied_diff;
            diff_zeros |= ~applied_diff;
        end
        d_last = applied_diff;
        odd = ~odd;
    endtask

    // Assert the reset in mid-record
    // It falls after a rising edge has moved the outputs and rises before the
    // next rising edge, so both edges of the reset fall between checks.
    initial begin : mid_record_reset
        @(posedge rst_n);
        repeat (RESET_EDGE) @(posedge clk);
        #(CLOCK_NS / 8.0) rst_n = 1'b0;
        repeat (RESET_CYCLES) @(negedge clk);
        #(CLOCK_NS / 4.0) rst_n = 1'b1;
    end

    real amplitude;
    bit  covered;

    initial begin
        amplitude = 10.0 ** (AMPLITUDE_DB / 20.0);
        d_last = MURDAC_RESET_D;
        odd = 1'b0;

        // Pulse the first reset between clock edges
        #(CLOCK_NS / 32.0) rst_n = 1'b0;
        #(CLOCK_NS / 8.0) rst_n = 1'b1;
        #1;
        applied_main = main_code;
        applied_diff = diff_code;

        for (int n = 0; n < SAMPLES; n++) begin
            @(negedge clk);

            // Drive the tone and inject codes above 32
            x = amplitude * $sin(2.0 * PI * TONE_PERIODS * n / SAMPLES);
            inject = (n % INJECT_EVERY) == INJECT_EVERY - 1;
            if (inject) begin
                injected = 6'd33 + 6'(injections % 31);
                injections++;
            end
            #1;

            check_sample(n);
            applied_main = main_code;
            applied_diff = diff_code;
        end

        // Refuse a record that missed a code, a parity or the reset
        covered = 1'b1;
        for (int code = 0; code < 64; code++)
            if (!main_seen[code]) begin
                $display("logic_tb: main code %0d was never applied", code);
                covered = 1'b0;
            end
        if (diff_ones !== 7'h7F || diff_zeros !== 7'h7F) begin
            $display("logic_tb: D bits %b set and %b clear at odd samples, every bit must be both",
                     diff_ones, diff_zeros);
            covered = 1'b0;
        end
        if (reset_checks != RESET_CYCLES || restarts != 1) begin
            $display("logic_tb: %0d checks in reset and %0d restarts, %0d and 1 expected",
                     reset_checks, restarts, RESET_CYCLES);
            covered = 1'b0;
        end

        $display("logic_tb: %0d samples checked, %0d of them odd, %0d in the mid-record reset",
                 checked, odd_checks, reset_checks);
        $display("logic_tb: %0d codes above 32 injected", injections);
        if (!covered)
            $fatal(1, "logic_tb: the record does not cover the logic");
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
