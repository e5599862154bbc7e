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
    localparam int  MODES = 4;
    localparam int  SEGMENTS = 13;
    localparam int  SEGMENT_SAMPLES = 1260;

    logic        clk = 1'b0;
    logic        rst_n = 1'b1;
    real         x = 0.0;
    logic [5:0]  shaper_main;
    logic [6:0]  shaper_diff;
    real         shaper_error, shaper_integral;
    logic        inject = 1'b0;
    logic [5:0]  injected = 6'd33;
    logic [1:0]  mode = 2'd0;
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
        .mode(mode),
        .main_code(main_code),
        .diff_code(diff_code),
        .therm(therm),
        .diffa(diffa),
        .diffb(diffb),
        .overrange(overrange)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    // Mode of each segment of the record
    // The order passes every ordered pair of modes once and puts dwa around
    // the mid-record reset. A segment is about one period of the tone, so
    // each mode sees every code.
    logic [1:0] schedule [SEGMENTS];

    // Reference state, restarted at every reset
    logic [6:0] d_last;
    bit         odd;
    int         pointer;
    logic [5:0] applied_main;
    logic [6:0] applied_diff;
    logic [1:0] applied_mode;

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

    // Coverage of the modes and the pointer
    bit mode_code_seen [MODES][MURDAC_UNITS + 1];
    int mode_overranges [MODES];
    int mode_samples [MODES];
    bit changes_seen [MODES][MODES];
    int last_mode = -1;
    int pointer_wraps [MODES];
    int arc_wraps [MODES];
    int pointer_at_reset = -1;
    int mode_at_reset = -1;

    // Use of each unit since the start of the current stretch of dwa
    int usage [MURDAC_UNITS];
    bit in_stretch = 1'b0;
    int stretches = 0;
    int balance_checks = 0;
    int balance_violations = 0;

    task automatic report(input int sample, input string text);
        mismatches++;
        if (mismatches <= REPORTED)
            $display("logic_tb: mismatch at sample %0d: %s", sample, text);
    endtask

    task automatic check_outputs(input int sample, input logic [31:0] expected_therm, input bit flag,
                                 input logic [6:0] element_a, input logic [6:0] element_b,
                                 input string detail);
        if (therm !== expected_therm)
            report(sample, $sformatf("therm %h, %h expected%s", therm, expected_therm, detail));
        if (overrange !== flag)
            report(sample, $sformatf("overrange %b, %b expected%s", overrange, flag, detail));
        if (diffa !== element_a)
            report(sample, $sformatf("diffa %0d, %0d expected%s", diffa, element_a, detail));
        if (diffb !== element_b)
            report(sample, $sformatf("diffb %0d, %0d expected%s", diffb, element_b, detail));
    endtask

    // Check that no unit has been used twice more than another in this stretch
    // Only a stretch of dwa that no reset or mode change breaks is balanced,
    // so a new stretch starts the counts from zero.
    task automatic check_balance(input int sample);
        int fewest, most;
        if (applied_mode != MURDAC_MODE_DWA) begin
            in_stretch = 1'b0;
            return;
        end
        if (!in_stretch) begin
            for (int unit = 0; unit < MURDAC_UNITS; unit++) usage[unit] = 0;
            in_stretch = 1'b1;
            stretches++;
        end

        for (int unit = 0; unit < MURDAC_UNITS; unit++)
            if (therm[unit] === 1'b1) usage[unit]++;
        fewest = usage[0];
        most = usage[0];
        for (int unit = 1; unit < MURDAC_UNITS; unit++) begin
            if (usage[unit] < fewest) fewest = usage[unit];
            if (usage[unit] > most) most = usage[unit];
        end
        balance_checks++;
        if (most - fewest > 1) begin
            balance_violations++;
            if (balance_violations <= REPORTED)
                $display("logic_tb: dwa unbalanced at sample %0d: units used %0d to %0d times in stretch %0d",
                         sample, fewest, most, stretches);
        end
    endtask

    // Record what the sample covers of the modes and the pointer
    task automatic cover_sample(input int units);
        int applied = int'(applied_mode);
        int first;
        mode_samples[applied]++;
        if (applied_main <= MURDAC_UNITS)
            mode_code_seen[applied][applied_main] = 1'b1;
        else
            mode_overranges[applied]++;
        if (last_mode >= 0 && last_mode != applied)
            changes_seen[last_mode][applied] = 1'b1;
        last_mode = applied;

        first = murdac_moving(applied) ? pointer : 0;
        if (first + units > MURDAC_UNITS) arc_wraps[applied]++;
        if (murdac_next_pointer(pointer, applied_main, applied) < pointer) pointer_wraps[applied]++;
    endtask

    // Check one sample against the reference
    // The outputs show the inputs taken at the rising edge since the last
    // check, unless the reset is low now, which gives mid scale and restarts
    // the reference.
    task automatic check_sample(input int sample);
        logic [6:0] element_a, element_b;
        int         units;
        string      parity;
        checked++;
        if (!rst_n) begin
            if (!in_reset) begin
                restarts++;
                pointer_at_reset = pointer;
                mode_at_reset = int'(applied_mode);
            end
            in_reset = 1'b1;
            in_stretch = 1'b0;
            last_mode = -1;
            d_last = MURDAC_RESET_D;
            odd = 1'b0;
            pointer = MURDAC_RESET_POINTER;
            reset_checks++;
            check_outputs(sample, murdac_therm(MURDAC_RESET_POINTER, MURDAC_RESET_UNITS, MURDAC_MODE_FIXED),
                          1'b0, MURDAC_RESET_A, MURDAC_RESET_B, " in reset");
            return;
        end
        in_reset = 1'b0;

        parity = odd ? "odd" : "even";
        units = murdac_units(applied_main);
        element_a = murdac_element_a(applied_diff, d_last, odd);
        element_b = murdac_element_b(applied_diff, d_last, odd);
        check_outputs(sample, murdac_therm(pointer, applied_main, applied_mode), murdac_overrange(applied_main),
                      element_a, element_b,
                      $sformatf(" (mode %0d, pointer %0d, main %0d, D %0d, D before %0d, %s)", applied_mode,
                                pointer, applied_main, applied_diff, d_last, parity));
        check_balance(sample);
        cover_sample(units);

        main_seen[applied_main] = 1'b1;
        if (odd) begin
            odd_checks++;
            diff_ones |= applied_diff;
            diff_zeros |= ~applied_diff;
        end
        d_last = applied_diff;
        odd = ~odd;
        pointer = murdac_next_pointer(pointer, applied_main, applied_mode);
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
        schedule = '{2'd0, 2'd1, 2'd3, 2'd2, 2'd1, 2'd0, 2'd2, 2'd0, 2'd3, 2'd1, 2'd2, 2'd3, 2'd0};
        amplitude = 10.0 ** (AMPLITUDE_DB / 20.0);
        d_last = MURDAC_RESET_D;
        odd = 1'b0;
        pointer = MURDAC_RESET_POINTER;
        mode = schedule[0];

        // Pulse the first reset between clock edges
        #(CLOCK_NS / 32.0) rst_n = 1'b0;
        #(CLOCK_NS / 8.0) rst_n = 1'b1;
        #1;
        applied_main = main_code;
        applied_diff = diff_code;
        applied_mode = mode;

        for (int n = 0; n < SAMPLES; n++) begin
            @(negedge clk);

            // Drive the tone, the mode and codes above 32
            x = amplitude * $sin(2.0 * PI * TONE_PERIODS * n / SAMPLES);
            mode = schedule[n / SEGMENT_SAMPLES < SEGMENTS ? n / SEGMENT_SAMPLES : SEGMENTS - 1];
            inject = (n % INJECT_EVERY) == INJECT_EVERY - 1;
            if (inject) begin
                injected = 6'd33 + 6'(injections % 31);
                injections++;
            end
            #1;

            check_sample(n);
            applied_main = main_code;
            applied_diff = diff_code;
            applied_mode = mode;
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

        // Refuse a record that missed a mode, a change or a wrap
        for (int applied = 0; applied < MODES; applied++) begin
            for (int code = 0; code <= MURDAC_UNITS; code++)
                if (!mode_code_seen[applied][code]) begin
                    $display("logic_tb: main code %0d was never applied in mode %0d", code, applied);
                    covered = 1'b0;
                end
            if (mode_overranges[applied] == 0) begin
                $display("logic_tb: no code above 32 was applied in mode %0d", applied);
                covered = 1'b0;
            end
            for (int next = 0; next < MODES; next++)
                if (next != applied && !changes_seen[applied][next]) begin
                    $display("logic_tb: mode %0d never changed to mode %0d", applied, next);
                    covered = 1'b0;
                end
        end
        for (int applied = MURDAC_MODE_ROTATE; applied <= MURDAC_MODE_DWA; applied++)
            if (pointer_wraps[applied] == 0 || arc_wraps[applied] == 0) begin
                $display("logic_tb: mode %0d wrapped its pointer %0d times and its arc %0d times",
                         applied, pointer_wraps[applied], arc_wraps[applied]);
                covered = 1'b0;
            end
        if (mode_at_reset != MURDAC_MODE_DWA || pointer_at_reset == MURDAC_RESET_POINTER) begin
            $display("logic_tb: the reset came in mode %0d with the pointer at %0d, dwa away from %0d expected",
                     mode_at_reset, pointer_at_reset, MURDAC_RESET_POINTER);
            covered = 1'b0;
        end

        $display("logic_tb: %0d samples checked, %0d of them odd, %0d in the mid-record reset",
                 checked, odd_checks, reset_checks);
        $display("logic_tb: %0d codes above 32 injected", injections);
        for (int applied = 0; applied < MODES; applied++)
            $display("logic_tb: mode %0d ran %0d samples with %0d codes above 32, %0d pointer and %0d arc wraps",
                     applied, mode_samples[applied], mode_overranges[applied], pointer_wraps[applied],
                     arc_wraps[applied]);
        $display("logic_tb: reset in mode %0d with the pointer at %0d", mode_at_reset, pointer_at_reset);
        $display("logic_tb: %0d stretches of dwa, balance checked at %0d samples", stretches, balance_checks);
        if (!covered)
            $fatal(1, "logic_tb: the record does not cover the logic");
        $display("mismatches = %0d", mismatches);
        $display("balance_violations = %0d", balance_violations);
        $finish;
    end

endmodule
