// Murdac code player for d_cosim

`timescale 1ns/1ps

// Play 100 codes in the fixed mode unless the build says otherwise
`ifndef RECORD_LINES
  `define RECORD_LINES 100
`endif
`ifndef SELECT_MODE
  `define SELECT_MODE 0
`endif

module murdac_dac_stimulus (
  input  logic        clk,
  input  logic        rst_n,
  output logic [31:0] therm,
  output logic [6:0]  diffa,
  output logic [6:0]  diffb
);

  localparam int LINES = `RECORD_LINES;
  localparam logic [1:0] MODE = `SELECT_MODE;

  logic [5:0] main_record [LINES];
  logic [6:0] diff_record [LINES];
  logic [$clog2(LINES + 1) - 1:0] index;
  logic       overrange;

  // Check a record line for digits
  // Refuse any other character, because %d of $sscanf takes x and z as digits.
  function automatic bit digits_only(string text);
    for (int position = 0; position < text.len(); position++)
      if (!(text[position] >= "0" && text[position] <= "9") && text[position] != " "
          && text[position] != "\t" && text[position] != "\n" && text[position] != "\r")
        return 1'b0;
    return 1'b1;
  endfunction

  // Read the record
  initial begin : read_record
    int    file, count, sample, main_value, diff_value;
    string text;
    file = $fopen(`RECORD_FILE, "r");
    if (file == 0)
      $fatal(1, "dac_stimulus: cannot open record %s", `RECORD_FILE);
    for (int line = 0; line < LINES; line++) begin
      text = "";
      if ($fgets(text, file) == 0)
        $fatal(1, "dac_stimulus: record %s is short, line %0d is missing", `RECORD_FILE, line + 1);
      count = $sscanf(text, "%d %d %d", sample, main_value, diff_value);
      if (count != 3 || !digits_only(text))
        $fatal(1, "dac_stimulus: record %s is garbled at line %0d", `RECORD_FILE, line + 1);
      if (sample != line || main_value > 32 || diff_value > 127)
        $fatal(1, "dac_stimulus: record %s has a bad value at line %0d", `RECORD_FILE, line + 1);
      main_record[line] = main_value[5:0];
      diff_record[line] = diff_value[6:0];
    end
    $fclose(file);
  end

  // Step through the record and hold the last line
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n)
      index <= '0;
    else if (index < LINES - 1)
      index <= index + 1'b1;
  end

  murdac_select select (
    .clk       (clk),
    .rst_n     (rst_n),
    .mode      (MODE),
    .main_code (main_record[index]),
    .diff_code (diff_record[index]),
    .therm     (therm),
    .diffa     (diffa),
    .diffb     (diffb),
    .overrange (overrange)
  );

endmodule
