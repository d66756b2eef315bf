// -----------------------------------------------------------------------------
// model_lowe.sv   macro model on the operations of the lowe bench
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

module model_lowe #(
  parameter real LOW_ARRAY_FIXED_PJ                = 0.0,
  parameter real LOW_ARRAY_MATCH_PJ                = 0.0,
  parameter real LOW_ARRAY_MISMATCH_PJ             = 0.0,
  parameter real LOW_SENSE_AMPLIFIERS_FIXED_PJ     = 0.0,
  parameter real LOW_SENSE_AMPLIFIERS_MATCH_PJ     = 0.0,
  parameter real LOW_SENSE_AMPLIFIERS_MISMATCH_PJ  = 0.0,
  parameter real LOW_COLUMNS_FIXED_PJ              = 0.0,
  parameter real LOW_COLUMNS_MATCH_PJ              = 0.0,
  parameter real LOW_COLUMNS_MISMATCH_PJ           = 0.0,
  parameter real LOW_WORDLINES_FIXED_PJ            = 0.0,
  parameter real LOW_WORDLINES_MATCH_PJ            = 0.0,
  parameter real LOW_WORDLINES_MISMATCH_PJ         = 0.0,
  parameter real LOW_SEQUENCER_BUFFERS_FIXED_PJ    = 0.0,
  parameter real LOW_SEQUENCER_BUFFERS_MATCH_PJ    = 0.0,
  parameter real LOW_SEQUENCER_BUFFERS_MISMATCH_PJ = 0.0,
  parameter real LOW_POWER_CLOCK_FIXED_PJ          = 0.0,
  parameter real LOW_POWER_CLOCK_MATCH_PJ          = 0.0,
  parameter real LOW_POWER_CLOCK_MISMATCH_PJ       = 0.0,
  parameter real LOW_POWER_CLOCK_GATES_FIXED_PJ    = 0.0,
  parameter real LOW_POWER_CLOCK_GATES_MATCH_PJ    = 0.0,
  parameter real LOW_POWER_CLOCK_GATES_MISMATCH_PJ = 0.0,
  parameter real LOW_REGISTERS_PJ                  = 0.0
);

  localparam int PERIOD = 1250;

  logic        CLK   = 1'b0;
  logic        RSTN  = 1'b0;
  logic        MODE  = 1'b0;
  logic        SRCH  = 1'b0;
  logic        WE    = 1'b0;
  logic [15:0] KEY   = '0;
  logic [15:0] KMASK = '0;
  logic [3:0]  WADDR = '0;
  logic [15:0] WDATA = '0;
  logic [15:0] WCARE = '0;
  logic [15:0] MATCH;
  logic        VALID;

  islqcam_model #(
    .LOW_ARRAY_FIXED_PJ                (LOW_ARRAY_FIXED_PJ),
    .LOW_ARRAY_MATCH_PJ                (LOW_ARRAY_MATCH_PJ),
    .LOW_ARRAY_MISMATCH_PJ             (LOW_ARRAY_MISMATCH_PJ),
    .LOW_SENSE_AMPLIFIERS_FIXED_PJ     (LOW_SENSE_AMPLIFIERS_FIXED_PJ),
    .LOW_SENSE_AMPLIFIERS_MATCH_PJ     (LOW_SENSE_AMPLIFIERS_MATCH_PJ),
    .LOW_SENSE_AMPLIFIERS_MISMATCH_PJ  (LOW_SENSE_AMPLIFIERS_MISMATCH_PJ),
    .LOW_COLUMNS_FIXED_PJ              (LOW_COLUMNS_FIXED_PJ),
    .LOW_COLUMNS_MATCH_PJ              (LOW_COLUMNS_MATCH_PJ),
    .LOW_COLUMNS_MISMATCH_PJ           (LOW_COLUMNS_MISMATCH_PJ),
    .LOW_WORDLINES_FIXED_PJ            (LOW_WORDLINES_FIXED_PJ),
    .LOW_WORDLINES_MATCH_PJ            (LOW_WORDLINES_MATCH_PJ),
    .LOW_WORDLINES_MISMATCH_PJ         (LOW_WORDLINES_MISMATCH_PJ),
    .LOW_SEQUENCER_BUFFERS_FIXED_PJ    (LOW_SEQUENCER_BUFFERS_FIXED_PJ),
    .LOW_SEQUENCER_BUFFERS_MATCH_PJ    (LOW_SEQUENCER_BUFFERS_MATCH_PJ),
    .LOW_SEQUENCER_BUFFERS_MISMATCH_PJ (LOW_SEQUENCER_BUFFERS_MISMATCH_PJ),
    .LOW_POWER_CLOCK_FIXED_PJ          (LOW_POWER_CLOCK_FIXED_PJ),
    .LOW_POWER_CLOCK_MATCH_PJ          (LOW_POWER_CLOCK_MATCH_PJ),
    .LOW_POWER_CLOCK_MISMATCH_PJ       (LOW_POWER_CLOCK_MISMATCH_PJ),
    .LOW_POWER_CLOCK_GATES_FIXED_PJ    (LOW_POWER_CLOCK_GATES_FIXED_PJ),
    .LOW_POWER_CLOCK_GATES_MATCH_PJ    (LOW_POWER_CLOCK_GATES_MATCH_PJ),
    .LOW_POWER_CLOCK_GATES_MISMATCH_PJ (LOW_POWER_CLOCK_GATES_MISMATCH_PJ),
    .LOW_REGISTERS_PJ                  (LOW_REGISTERS_PJ)
  ) model (
    .CLK   (CLK),
    .RSTN  (RSTN),
    .MODE  (MODE),
    .SRCH  (SRCH),
    .WE    (WE),
    .KEY   (KEY),
    .KMASK (KMASK),
    .WADDR (WADDR),
    .WDATA (WDATA),
    .WCARE (WCARE),
    .MATCH (MATCH),
    .VALID (VALID)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // ---------------------------------------------------------------------------
  // Operations
  // ---------------------------------------------------------------------------

  // Each line of the operations file is one frame, as the lowe bench runs it:
  //   write ADDRESS DATA CARE CYCLES
  //   low   KEY MASK MEASURED CYCLES
  // with the bit fields in hexadecimal. A request is held for one cycle, as
  // on the bench's pins, and the next one follows after CYCLES cycles.
  integer      file, fields, failures = 0, measured_searches = 0;
  string       path, kind;
  logic [15:0] first, second;
  int          third, cycles, searches, rows, writes;
  real         energy, measured_pj = 0.0;

  task automatic fail(input string text);
    $display("model_lowe: %s", text);
    failures++;
  endtask

  initial begin
    if (!$value$plusargs("operations=%s", path))
      fail("no +operations=FILE");
    else begin
      file = $fopen(path, "r");
      if (file == 0)
        fail($sformatf("cannot open %s", path));
    end

    // reset
    repeat (3) @(negedge CLK);
    RSTN <= 1'b1;
    repeat (3) @(negedge CLK);

    while (failures == 0 && !$feof(file)) begin
      fields = $fscanf(file, "%s %h %h %d %d\n", kind, first, second, third, cycles);
      if (fields <= 0)
        continue;
      if (fields != 5 || !(kind == "write" || kind == "low") || cycles < 2) begin
        fail($sformatf("operation '%s' is not 'write' or 'low' with four fields", kind));
        break;
      end

      writes   = model.writes;
      searches = model.low_searches;
      rows     = model.low_matches;
      energy   = model.low_energy_pj;
      @(negedge CLK);
      if (kind == "write") begin
        WE    <= 1'b1;
        WADDR <= third;
        WDATA <= first;
        WCARE <= second;
      end else begin
        SRCH  <= 1'b1;
        MODE  <= 1'b1;
        KEY   <= first;
        KMASK <= second;
      end
      @(negedge CLK);
      WE   <= 1'b0;
      SRCH <= 1'b0;
      repeat (cycles - 2) @(negedge CLK);

      if (kind == "write" && model.writes != writes + 1)
        fail($sformatf("%0d writes counted in one frame", model.writes - writes));
      if (kind == "low" && model.low_searches != searches + 1)
        fail($sformatf("%0d low-energy searches counted in one frame",
                       model.low_searches - searches));
      if (kind == "low" && third != 0) begin
        measured_searches++;
        measured_pj += model.low_energy_pj - energy;
        $display("search %0d matches %0d energy_pj %.6f", measured_searches,
                 model.low_matches - rows, model.low_energy_pj - energy);
      end
    end

    if (measured_searches > 0)
      $display("energy_le_pj = %.6f", measured_pj / measured_searches);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
