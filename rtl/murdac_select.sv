// Murdac element selection

`timescale 1ns/1ps

module murdac_select (
  input  logic        clk,
  input  logic        rst_n,
  input  logic [1:0]  mode,
  input  logic [5:0]  main_code,
  input  logic [6:0]  diff_code,
  output logic [31:0] therm,
  output logic [6:0]  diffa,
  output logic [6:0]  diffb,
  output logic        overrange
);

  localparam logic [1:0] MODE_ROTATE = 2'd1;
  localparam logic [1:0] MODE_DWA    = 2'd2;

  logic [6:0]  diff_previous;
  logic        odd;
  logic        overrange_next;
  logic [5:0]  units;
  logic [4:0]  units_wrapped;
  logic [4:0]  pointer;
  logic [4:0]  start;
  logic [4:0]  step;
  logic        wraps;
  logic [4:0]  stop;
  logic [31:0] from_start;
  logic [31:0] below_stop;
  logic [31:0] therm_next;

  // Clamp the count and flag codes above full scale
  assign overrange_next = (main_code > 6'd32);
  assign units = overrange_next ? 6'd32 : main_code;
  assign units_wrapped = units[4:0];

  // Start the arc at unit 0 in the fixed mode and at the pointer otherwise
  // A count of 32 steps the pointer by 32, which wraps to the same unit.
  always_comb begin
    case (mode)
      MODE_ROTATE: begin start = pointer; step = 5'd1;          end
      MODE_DWA:    begin start = pointer; step = units_wrapped; end
      default:     begin start = 5'd0;    step = 5'd0;          end
    endcase
  end

  // Decode the arc of units
  // The arc ends below start + units. When that passes unit 31, the arc is
  // every unit from start up and every unit below the wrapped end, so two
  // thresholds replace a subtraction for each unit.
  assign {wraps, stop} = {1'b0, start} + units;
  always_comb begin
    for (int k = 0; k < 32; k++) begin
      from_start[k] = (k >= start);
      below_stop[k] = (k < stop);
    end
    therm_next = wraps ? (from_start | below_stop) : (from_start & below_stop);
  end

  // Register outputs, advance the pointer and swap elements
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      therm         <= 32'h0000_FFFF;
      diffa         <= 7'd64;
      diffb         <= 7'd63;
      overrange     <= 1'b0;
      pointer       <= 5'd0;
      diff_previous <= 7'd64;
      odd           <= 1'b0;
    end else begin
      therm         <= therm_next;
      overrange     <= overrange_next;
      pointer       <= pointer + step;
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
