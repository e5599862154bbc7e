// Murdac code player

`timescale 1ns / 1ps

module murdac_play;

    localparam real CLOCK_NS = 160.0;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [5:0]  main_code;
    logic [6:0]  diff_code;
    logic [1:0]  mode;
    logic [31:0] therm;
    logic [6:0]  diffa;
    logic [6:0]  diffb;
    logic        overrange;
    real         i_main;
    real         i_total;
    real         i_average;

    logic [5:0]  main_record [$];
    logic [6:0]  diff_record [$];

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

    string codes_path, out_path, text, mode_text;
    int    file, count, sample, main_value, diff_value;

    initial begin
        // Read the codes
        // tools/model_play.py checks the file strictly first; this only refuses what it cannot read.
        if (!$value$plusargs("codes=%s", codes_path) || codes_path.len() == 0)
            $fatal(1, "murdac_play: +codes=PATH is missing");
        if (!$value$plusargs("out=%s", out_path) || out_path.len() == 0)
            $fatal(1, "murdac_play: +out=PATH is missing");

        // Take the element-selection mode as text, because %d reads an empty value as 0
        if (!$value$plusargs("mode=%s", mode_text))
            $fatal(1, "murdac_play: +mode=N is missing (0 fixed, 1 rotate, 2 dwa)");
        if (mode_text == "0") mode = 2'd0;
        else if (mode_text == "1") mode = 2'd1;
        else if (mode_text == "2") mode = 2'd2;
        else $fatal(1, "murdac_play: +mode=%s is not 0 (fixed), 1 (rotate) or 2 (dwa)", mode_text);

        file = $fopen(codes_path, "r");
        if (file == 0)
            $fatal(1, "murdac_play: cannot open codes %s", codes_path);
        while (!$feof(file)) begin
            text = "";
            if ($fgets(text, file) == 0) break;
            count = $sscanf(text, "%d %d %d", sample, main_value, diff_value);
            if (count != 3 || sample != main_record.size() || main_value > 32 || diff_value > 127)
                $fatal(1, "murdac_play: codes %s are garbled at line %0d", codes_path, main_record.size() + 1);
            main_record.push_back(main_value[5:0]);
            diff_record.push_back(diff_value[6:0]);
        end
        $fclose(file);
        if (main_record.size() == 0)
            $fatal(1, "murdac_play: codes %s hold no line", codes_path);

        file = $fopen(out_path, "w");
        if (file == 0)
            $fatal(1, "murdac_play: cannot write %s", out_path);

        // Release reset after one rising edge
        // A reset that is low from time zero makes no event, so only a rising edge applies it.
        main_code = main_record[0];
        diff_code = diff_record[0];
        #(1.25 * CLOCK_NS) rst_n = 1'b1;

        // Take code row n at the (n + 1)th rising edge after reset, then read the DAC after
        // the latches' falling edge. The last row is held, as the dac bench's player holds it.
        for (int n = 0; n < main_record.size(); n++) begin
            @(posedge clk);
            #1;
            if (n + 1 < main_record.size()) begin
                main_code = main_record[n + 1];
                diff_code = diff_record[n + 1];
            end
            @(negedge clk);
            #1;
            $fdisplay(file, "%0d %.6f %.6f %.6f", n, i_main, i_total, i_average);
        end
        $fclose(file);
        $display("murdac_play: wrote %0d samples to %s", main_record.size(), out_path);
        $finish;
    end

endmodule
