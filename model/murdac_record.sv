// Murdac code record

`timescale 1ns / 1ps

module murdac_record;

    // -0.4 dBFS is the nearest level to -0.5 dBFS at which the record reaches m = 0 and m = 32
    parameter real AMPLITUDE_DB = -0.4;

    localparam int  DEFAULT_SAMPLES = 100;
    localparam real CLOCK_NS = 160.0;
    localparam real PI = 3.14159265358979323846;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    real        x = 0.0;
    logic [5:0] m;
    logic [6:0] d;
    real        e;
    real        s;

    murdac_shaper shaper (
        .clk(clk),
        .rst_n(rst_n),
        .x(x),
        .m(m),
        .d(d),
        .e(e),
        .s(s)
    );

    always #(CLOCK_NS / 2.0) clk = ~clk;

    string path;
    int    file;
    int    samples;
    real   amplitude;
    real   amplitude_db;
    int    lowest_m, highest_m, largest_d_step, d_last, d_step;

    initial begin
        // Open the record
        if (!$value$plusargs("record=%s", path) || path.len() == 0)
            $fatal(1, "murdac_record: +record=PATH is missing");
        // Take the length, which is also the sine's period
        samples = DEFAULT_SAMPLES;
        if ($value$plusargs("samples=%d", samples) && !(samples >= 2 && samples <= 10000))
            $fatal(1, "murdac_record: +samples=%0d is outside 2 to 10000", samples);

        file = $fopen(path, "w");
        if (file == 0)
            $fatal(1, "murdac_record: cannot write %s", path);

        // Take the level
        amplitude_db = AMPLITUDE_DB;
        if ($value$plusargs("amplitude_db=%f", amplitude_db) && !(amplitude_db <= 0.0 && amplitude_db >= -120.0))
            $fatal(1, "murdac_record: +amplitude_db=%f is outside -120 to 0 dBFS", amplitude_db);
        amplitude = 10.0 ** (amplitude_db / 20.0);
        lowest_m = 32;
        highest_m = 0;
        largest_d_step = 0;
        d_last = 64;

        // Release reset between clock edges
        #(CLOCK_NS / 4.0) rst_n = 1'b1;

        // Play the sine from phase 0
        for (int n = 0; n < samples; n++) begin
            x = amplitude * $sin(2.0 * PI * n / samples);
            @(posedge clk);
            #1;
            $fdisplay(file, "%0d %0d %0d", n, m, d);

            d_step = d > d_last ? d - d_last : d_last - d;
            if (m < lowest_m) lowest_m = m;
            if (m > highest_m) highest_m = m;
            if (d_step > largest_d_step) largest_d_step = d_step;
            d_last = d;
        end
        $fclose(file);

        $display("murdac_record: wrote %0d samples to %s", samples, path);
        $display("amplitude_db = %.2f", amplitude_db);
        $display("lowest_m = %0d", lowest_m);
        $display("highest_m = %0d", highest_m);
        $display("largest_d_step = %0d", largest_d_step);
        $display("peak_s = %.6f", shaper.peak_s);
        $display("clipped_samples = %0d", shaper.clipped);
        $finish;
    end

endmodule
