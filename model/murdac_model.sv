// Murdac real-number model

`timescale 1ns / 1ps

module murdac_model;

    localparam real CLOCK_NS = 160.0;
    localparam real PI = 3.14159265358979323846;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    real         x = 0.0;
    logic [5:0]  m;
    logic [6:0]  d;
    real         e;
    real         s;
    logic [1:0]  mode;
    logic [31:0] therm;
    logic [6:0]  diffa;
    logic [6:0]  diffb;
    logic        overrange;
    real         i_main;
    real         i_total;
    real         i_average;

    // Keep the shaper's own quantizer unless the build names one
`ifdef SHAPER_RANGE_AWARE
    murdac_shaper #(.RANGE_AWARE(`SHAPER_RANGE_AWARE)) shaper (
`else
    murdac_shaper shaper (
`endif
        .clk(clk),
        .rst_n(rst_n),
        .x(x),
        .m(m),
        .d(d),
        .e(e),
        .s(s)
    );

    murdac_select select (
        .clk(clk),
        .rst_n(rst_n),
        .mode(mode),
        .main_code(m),
        .diff_code(d),
        .therm(therm),
        .diffa(diffa),
        .diffb(diffb),
        .overrange(overrange)
    );

    murdac_dac dac (
        .clk(clk),
        .therm(therm),
        .diffa(diffa),
        .diffb(diffb),
        .i_main(i_main),
        .i_total(i_total),
        .i_average(i_average)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    string path, mode_text;
    int    file, samples, warmup, tone_cycles, clipped_start, clipped, overloaded_start, overloaded;
    real   amplitude_db, amplitude, peak_s;

    function automatic real magnitude(input real value);
        return value < 0.0 ? -value : value;
    endfunction

    initial begin
        // Read the run's settings
        if (!$value$plusargs("out=%s", path) || path.len() == 0)
            $fatal(1, "murdac_model: +out=PATH is missing");
        if (!$value$plusargs("samples=%d", samples) || samples < 1)
            $fatal(1, "murdac_model: +samples=N is missing");
        if (!$value$plusargs("warmup=%d", warmup) || warmup < 0)
            $fatal(1, "murdac_model: +warmup=N is missing");
        if (!$value$plusargs("cycles=%d", tone_cycles) || tone_cycles < 0)
            $fatal(1, "murdac_model: +cycles=N is missing");
        if (!$value$plusargs("amplitude_db=%f", amplitude_db))
            $fatal(1, "murdac_model: +amplitude_db=X is missing");

        // Take the element-selection mode as text, because %d reads an empty value as 0
        if (!$value$plusargs("mode=%s", mode_text))
            $fatal(1, "murdac_model: +mode=N is missing (0 fixed, 1 rotate, 2 dwa)");
        if (mode_text == "0") mode = 2'd0;
        else if (mode_text == "1") mode = 2'd1;
        else if (mode_text == "2") mode = 2'd2;
        else $fatal(1, "murdac_model: +mode=%s is not 0 (fixed), 1 (rotate) or 2 (dwa)", mode_text);

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "murdac_model: cannot write %s", path);
        amplitude = 10.0 ** (amplitude_db / 20.0);

        // Release reset after one rising edge
        // A reset that is low from time zero makes no event, so only a rising edge applies it.
        #(1.25 * CLOCK_NS) rst_n = 1'b1;

        // Play the tone, which repeats every record, so the record holds whole cycles
        // The output of input sample n leaves the DAC two clock periods later.
        for (int n = 0; n < warmup + samples + 2; n++) begin
            x = amplitude * $sin(2.0 * PI * tone_cycles * (n % samples) / samples);
            if (n == warmup) begin
                clipped_start = shaper.clipped;
                overloaded_start = shaper.overloaded;
                peak_s = 0.0;
            end
            if (n == warmup + samples) begin
                clipped = shaper.clipped - clipped_start;
                overloaded = shaper.overloaded - overloaded_start;
            end
            @(posedge clk);
            #1;
            if (n >= warmup && n < warmup + samples && magnitude(s) > peak_s)
                peak_s = magnitude(s);
            if (n >= warmup + 2)
                $fdisplay(file, "%0d %.6f %.6f %.6f", n - warmup - 2, i_main, i_total, i_average);
        end
        $fclose(file);

        $display("murdac_model: wrote %0d samples to %s", samples, path);
        $display("peak_integral_lsb = %.6f", peak_s);
        $display("clipped_samples = %0d", clipped);
        $display("overload_samples = %0d", overloaded);
        $display("range_aware = %0d", shaper.RANGE_AWARE);
        $display("mode = %0d", mode);
        $finish;
    end

endmodule
