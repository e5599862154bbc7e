// Murdac element selection smoke test

`timescale 1ns/1ps

module select_tb;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic [5:0]  main_code = 6'd0;
  logic [6:0]  diff_code = 7'd0;
  logic [1:0]  mode = 2'd0;
  logic [31:0] therm;
  logic [6:0]  diffa;
  logic [6:0]  diffb;
  logic        overrange;
  logic [6:0]  sequence_codes [8];
  int          errors = 0;
  int          checks = 0;

  murdac_select dut (.*);

  always #80 clk = ~clk;

  task automatic expect_equal(string name, logic [31:0] actual, logic [31:0] expected);
    checks++;
    if (actual !== expected) begin
      errors++;
      $display("select_tb: FAIL %s is %h, %h expected", name, actual, expected);
    end
  endtask

  task automatic expect_reset(string when);
    // Use a reduction, because $isunknown of a concatenation reports X in Icarus 13
    checks++;
    if ((^{therm, diffa, diffb, overrange}) === 1'bx) begin
      errors++;
      $display("select_tb: FAIL unknown output %s", when);
    end
    expect_equal({"therm ", when}, therm, 32'h0000_FFFF);
    expect_equal({"diffa ", when}, diffa, 7'd64);
    expect_equal({"diffb ", when}, diffb, 7'd63);
    expect_equal({"overrange ", when}, overrange, 1'b0);
  endtask

  task automatic apply_reset();
    @(negedge clk);
    rst_n = 1'b0;
    #1 expect_reset("during reset");
    @(negedge clk);
    @(negedge clk);
    expect_reset("after clock edges in reset");
    rst_n = 1'b1;
  endtask

  task automatic check_main(logic [5:0] code, logic [31:0] expected, logic expected_overrange);
    @(negedge clk);
    main_code = code;
    @(negedge clk);
    expect_equal($sformatf("therm for code %0d", code), therm, expected);
    expect_equal($sformatf("overrange for code %0d", code), overrange, expected_overrange);
  endtask

  // Apply one sample in a mode and check the units it turns on
  task automatic check_sample(logic [1:0] sample_mode, logic [5:0] code, logic [31:0] expected,
                              logic expected_overrange);
    mode = sample_mode;
    main_code = code;
    @(negedge clk);
    expect_equal($sformatf("therm for code %0d in mode %0d", code, sample_mode), therm, expected);
    expect_equal($sformatf("overrange for code %0d in mode %0d", code, sample_mode), overrange,
                 expected_overrange);
  endtask

  // Drive D codes from reset and check each sample against the swapper rule
  task automatic check_swapper(int count);
    logic [6:0] previous;
    logic [6:0] inverse;
    apply_reset();
    previous = 7'd64;
    for (int n = 0; n < count; n++) begin
      diff_code = sequence_codes[n];
      inverse = ~previous;
      @(negedge clk);
      if (n % 2 == 0) begin
        expect_equal($sformatf("diffa at even sample %0d", n), diffa, sequence_codes[n]);
        expect_equal($sformatf("diffb at even sample %0d", n), diffb, inverse);
      end else begin
        expect_equal($sformatf("diffb at odd sample %0d", n), diffb, sequence_codes[n]);
        expect_equal($sformatf("diffa at odd sample %0d", n), diffa, inverse);
      end
      previous = sequence_codes[n];
    end
  endtask

  initial begin
    // Check the asynchronous reset before any clock edge
    #5 rst_n = 1'b0;
    #1 expect_reset("before the first clock edge");
    #20 rst_n = 1'b1;

    $display("select_tb: thermometer decoding");
    check_main(6'd0,  32'h0000_0000, 1'b0);
    check_main(6'd1,  32'h0000_0001, 1'b0);
    check_main(6'd16, 32'h0000_FFFF, 1'b0);
    check_main(6'd31, 32'h7FFF_FFFF, 1'b0);
    check_main(6'd32, 32'hFFFF_FFFF, 1'b0);
    check_main(6'd40, 32'hFFFF_FFFF, 1'b1);
    check_main(6'd63, 32'hFFFF_FFFF, 1'b1);
    check_main(6'd5,  32'h0000_001F, 1'b0);

    $display("select_tb: swapper from reset");
    sequence_codes = '{7'd0, 7'd127, 7'd5, 7'd100, 7'd64, 7'd63, 7'd1, 7'd126};
    check_swapper(8);

    // Restart mid-sequence so that the phase must return to even
    $display("select_tb: swapper after a second reset");
    sequence_codes = '{7'd90, 7'd12, 7'd33, 7'd0, 7'd0, 7'd0, 7'd0, 7'd0};
    check_swapper(3);

    // Step the pointer by one, the pointer starting at 0 after reset
    $display("select_tb: rotate from reset");
    apply_reset();
    check_sample(2'd1, 6'd4,  32'h0000_000F, 1'b0);
    check_sample(2'd1, 6'd4,  32'h0000_001E, 1'b0);
    check_sample(2'd1, 6'd0,  32'h0000_0000, 1'b0);
    check_sample(2'd1, 6'd32, 32'hFFFF_FFFF, 1'b0);
    check_sample(2'd1, 6'd3,  32'h0000_0070, 1'b0);

    // Step the pointer by the count, then wrap it and the arc past unit 31
    $display("select_tb: dwa and its wrap");
    check_sample(2'd2, 6'd25, 32'h3FFF_FFE0, 1'b0);
    check_sample(2'd2, 6'd5,  32'hC000_0007, 1'b0);

    // Step by 32 on codes above full scale, which leaves the pointer in place
    $display("select_tb: dwa above full scale");
    check_sample(2'd2, 6'd40, 32'hFFFF_FFFF, 1'b1);
    check_sample(2'd2, 6'd2,  32'h0000_0018, 1'b0);
    check_sample(2'd2, 6'd63, 32'hFFFF_FFFF, 1'b1);
    check_sample(2'd2, 6'd1,  32'h0000_0020, 1'b0);
    check_sample(2'd2, 6'd0,  32'h0000_0000, 1'b0);

    // Change modes, with fixed and mode 3 holding the pointer at 7
    $display("select_tb: mode changes");
    check_sample(2'd1, 6'd2,  32'h0000_00C0, 1'b0);
    check_sample(2'd0, 6'd3,  32'h0000_0007, 1'b0);
    check_sample(2'd3, 6'd3,  32'h0000_0007, 1'b0);
    check_sample(2'd3, 6'd40, 32'hFFFF_FFFF, 1'b1);
    check_sample(2'd1, 6'd1,  32'h0000_0080, 1'b0);

    // Wrap the rotate pointer from 31 to 0
    $display("select_tb: rotate wrap");
    check_sample(2'd2, 6'd23, 32'h7FFF_FF00, 1'b0);
    check_sample(2'd1, 6'd2,  32'h8000_0001, 1'b0);
    check_sample(2'd1, 6'd1,  32'h0000_0001, 1'b0);
    check_sample(2'd1, 6'd33, 32'hFFFF_FFFF, 1'b1);
    check_sample(2'd1, 6'd1,  32'h0000_0004, 1'b0);

    // Reset in dwa, which returns the pointer to 0
    $display("select_tb: reset in dwa");
    check_sample(2'd2, 6'd9,  32'h0000_0FF8, 1'b0);
    apply_reset();
    check_sample(2'd2, 6'd1,  32'h0000_0001, 1'b0);
    check_sample(2'd2, 6'd2,  32'h0000_0006, 1'b0);

    // Swap the elements alike in the moving modes
    $display("select_tb: swapper in rotate and dwa");
    mode = 2'd1;
    sequence_codes = '{7'd0, 7'd127, 7'd5, 7'd100, 7'd64, 7'd63, 7'd1, 7'd126};
    check_swapper(8);
    mode = 2'd2;
    check_swapper(8);

    $display("select_tb: %0d checks, %0d errors", checks, errors);
    if (errors != 0)
      $fatal(1, "select_tb: FAILED");
    $display("select_tb: PASSED");
    $finish;
  end

endmodule
