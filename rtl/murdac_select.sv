// Murdac element selection

`timescale 1ns/1ps

module murdac_select (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [5:0]  main_code,
  input  logic [6:0]  diff_code,
  output logic [31:0] therm,
  output logic [6:0]  diffa,
  output logic [6:0]  diffb,
  output logic        overrange
);

  logic [6:0]  diff_previous;
  logic        odd;
  logic        overrange_next;
  logic [31:0] therm_next;

  // Flag codes above full scale
  // Such codes need no clamp, because the decoder below already turns on all 32 units.
  assign overrange_next = (main_code > 6'd32);

  // Decode to thermometer
  always_comb begin
    for (int k = 0; k < 32; k++)
      therm_next[k] = (main_code > k);
  end

  // Register outputs and swap elements
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      therm         <= 32'h0000_FFFF;
      diffa         <= 7'd64;
      diffb         <= 7'd63;
      overrange     <= 1'b0;
      diff_previous <= 7'd64;
      odd           <= 1'b0;
    end else begin
      therm         <= therm_next;
      overrange     <= overrange_next;
      diff_previous <= diff_code;
      odd           <= ~odd;
      if (odd) begin
        diffa <= ~diff_previous;
        diffb <= diff_code;
      end else begin
        diffa <= diff_code;
        diffb <= ~diff_previous;
      end
    end
  end

endmodule
