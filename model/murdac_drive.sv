// Murdac shaper on an input file

`timescale 1ns / 1ps

module murdac_drive;

    localparam real CLOCK_NS = 160.0;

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

    string input_path, output_path;
    int    input_file, output_file, samples, found, overloaded_last;
    real   value;

    initial begin
        // Open both files
        if (!$value$plusargs("input=%s", input_path) || input_path.len() == 0)
            $fatal(1, "murdac_drive: +input=PATH is missing");
        if (!$value$plusargs("out=%s", output_path) || output_path.len() == 0)
            $fatal(1, "murdac_drive: +out=PATH is missing");
        input_file = $fopen(input_path, "r");
        if (input_file == 0)
            $fatal(1, "murdac_drive: cannot read %s", input_path);
        output_file = $fopen(output_path, "w");
        if (output_file == 0)
            $fatal(1, "murdac_drive: cannot write %s", output_path);

        // Release reset between clock edges
        #(CLOCK_NS / 4.0) rst_n = 1'b1;

        // Play one input a clock, each a number in full-scale units
        // The last column is 1 where the shaper dropped error, because the output clipped.
        samples = 0;
        overloaded_last = 0;
        forever begin
            found = $fscanf(input_file, "%f", value);
            if (found != 1) begin
                if (!$feof(input_file))
                    $fatal(1, "murdac_drive: %s holds a line that is not a number after sample %0d",
                           input_path, samples);
                break;
            end
            x = value;
            @(posedge clk);
            #1;
            $fdisplay(output_file, "%0d %0d %0d %.9f %0d", samples, m, d, s, shaper.overloaded != overloaded_last);
            overloaded_last = shaper.overloaded;
            samples++;
        end
        $fclose(input_file);
        $fclose(output_file);
        if (samples == 0)
            $fatal(1, "murdac_drive: %s holds no sample", input_path);

        $display("murdac_drive: wrote %0d samples to %s", samples, output_path);
        $display("samples = %0d", samples);
        $display("peak_s = %.6f", shaper.peak_s);
        $display("clipped_samples = %0d", shaper.clipped);
        $display("overload_samples = %0d", shaper.overloaded);
        $finish;
    end

endmodule
