// ==============================================================================
// align_check.sv : self-checking bench of the correction logic
// ==============================================================================
`timescale 1ns / 1ps

module align_check;

  localparam real PERIOD = 200.0;
  localparam real SETTLE = 15.0;     // digits change after the edge that ends their comparator's phase
  localparam int  LATENCY = 4;

  logic       clk = 1'b0;
  logic       pd;
  logic [5:0] dh = '0;
  logic [5:0] dl = '0;
  logic [2:0] flash = '0;
  logic [7:0] code;
  logic       valid;

  align dut (.clk, .pd, .dh, .dl, .flash, .code, .valid);

  always #(PERIOD / 2) clk = ~clk;

  // ----------------------------------------------------------------------------
  // Vectors
  // ----------------------------------------------------------------------------
  localparam int MAX_ROWS = 8192;

  logic [5:0] row_dh    [MAX_ROWS];
  logic [5:0] row_dl    [MAX_ROWS];
  logic [2:0] row_flash [MAX_ROWS];
  int         row_code  [MAX_ROWS];
  int         rows;

  task automatic read_vectors(input string path);
    int    file, count;
    string line;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "cannot open %s", path);
    rows = 0;
    while ($fgets(line, file)) begin
      if (line.len() == 0 || line[0] == "#") continue;
      if (rows == MAX_ROWS) $fatal(1, "more than %0d rows in %s", MAX_ROWS, path);
      count = $sscanf(line, "%b %b %b %d", row_dh[rows], row_dl[rows], row_flash[rows], row_code[rows]);
      if (count != 4) $fatal(1, "unreadable row %0d of %s: %s", rows, path, line);
      rows++;
    end
    $fclose(file);
    if (rows == 0) $fatal(1, "no rows in %s", path);
  endtask

  // ----------------------------------------------------------------------------
  // Stimulus and check
  // ----------------------------------------------------------------------------
  // Odd-stage and flash bits of row k are set after the falling edge before rising edge k,
  // even-stage bits after rising edge k, as the decision latches change them.
  int failures = 0;
  int checked  = 0;
  int invalid  = 0;
  int wake_edges;

  initial begin
    string path;
    if (!$value$plusargs("vectors=%s", path)) $fatal(1, "no +vectors=FILE");
    read_vectors(path);

    pd = 1'b1;
    repeat (3) @(posedge clk);
    #(PERIOD / 4) pd = 1'b0;
    wake_edges = 0;
    while (valid !== 1'b1) begin
      @(posedge clk);
      #1;
      if (++wake_edges > 100) $fatal(1, "valid did not rise within 100 cycles of pd falling");
    end

    for (int row = 0; row < rows + LATENCY; row++) begin
      @(negedge clk);
      #(SETTLE);
      if (row < rows) begin
        {dh[4], dh[2], dh[0]} = {row_dh[row][4], row_dh[row][2], row_dh[row][0]};
        {dl[4], dl[2], dl[0]} = {row_dl[row][4], row_dl[row][2], row_dl[row][0]};
        flash = row_flash[row];
      end

      @(posedge clk);
      #(SETTLE);
      if (row < rows) begin
        {dh[5], dh[3], dh[1]} = {row_dh[row][5], row_dh[row][3], row_dh[row][1]};
        {dl[5], dl[3], dl[1]} = {row_dl[row][5], row_dl[row][3], row_dl[row][1]};
      end

      // the code of row k is on the output after rising edge k + LATENCY - 1
      if (row >= LATENCY - 1 && row - (LATENCY - 1) < rows && row_code[row - (LATENCY - 1)] >= 0) begin
        checked++;
        if (valid !== 1'b1) invalid++;
        if (code !== 8'(row_code[row - (LATENCY - 1)])) begin
          failures++;
          if (failures <= 10)
            $display("row %0d: code %0d, model %0d", row - (LATENCY - 1), code, row_code[row - (LATENCY - 1)]);
        end
      end
    end

    $display("rows = %0d", rows);
    $display("checked = %0d", checked);
    $display("invalid_codes = %0d", invalid);
    $display("failures = %0d", failures + invalid);
    $finish;
  end

endmodule
