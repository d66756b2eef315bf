// -----------------------------------------------------------------------------
// islqcam_model.sv   real-number model of the CAM macro
// -----------------------------------------------------------------------------

`timescale 1ns/1ps

module islqcam_model #(
  // SAE rising edge to MATCH, ns
  // 0.91 ns puts MATCH 4.66 ns after the cycle-0 edge of a fast search, the
  // transistor figure at typ. The low-energy search uses the same amplifiers.
  parameter real MATCH_DELAY_FAST = 0.91,
  parameter real MATCH_DELAY_LOW  = 0.91,

  // low-energy search by block, pJ: a fixed part, and each row by its result
  // The defaults are the fit to the 1-word and 2-word cores at typ and the
  // registers' simulation at typ. The lowe bench passes those of its corner.
  parameter real LOW_ARRAY_FIXED_PJ                = 0.0003,
  parameter real LOW_ARRAY_MATCH_PJ                = 0.0010,
  parameter real LOW_ARRAY_MISMATCH_PJ             = 0.0667,
  parameter real LOW_SENSE_AMPLIFIERS_FIXED_PJ     = 0.0067,
  parameter real LOW_SENSE_AMPLIFIERS_MATCH_PJ     = 0.1342,
  parameter real LOW_SENSE_AMPLIFIERS_MISMATCH_PJ  = 0.1333,
  parameter real LOW_COLUMNS_FIXED_PJ              = 0.6960,
  parameter real LOW_COLUMNS_MATCH_PJ              = -0.0051,
  parameter real LOW_COLUMNS_MISMATCH_PJ           = -0.0051,
  parameter real LOW_WORDLINES_FIXED_PJ            = 0.0000,
  parameter real LOW_WORDLINES_MATCH_PJ            = 0.0000,
  parameter real LOW_WORDLINES_MISMATCH_PJ         = 0.0000,
  parameter real LOW_SEQUENCER_BUFFERS_FIXED_PJ    = 1.2821,
  parameter real LOW_SEQUENCER_BUFFERS_MATCH_PJ    = 0.0626,
  parameter real LOW_SEQUENCER_BUFFERS_MISMATCH_PJ = 0.0626,
  parameter real LOW_POWER_CLOCK_FIXED_PJ          = 0.2171,
  parameter real LOW_POWER_CLOCK_MATCH_PJ          = 0.0907,
  parameter real LOW_POWER_CLOCK_MISMATCH_PJ       = 0.0907,
  parameter real LOW_POWER_CLOCK_GATES_FIXED_PJ    = 0.7604,
  parameter real LOW_POWER_CLOCK_GATES_MATCH_PJ    = 0.0013,
  parameter real LOW_POWER_CLOCK_GATES_MISMATCH_PJ = 0.0013,
  parameter real LOW_REGISTERS_PJ                  = 17.27,

  // fast search by block, pJ
  parameter real FAST_SENSE_PJ        = 2.01,
  parameter real FAST_RESTORE_PJ      = 1.15,
  parameter real FAST_BUFFERS_PJ      = 3.79,
  parameter real FAST_LADDER_PJ       = 5.45,
  parameter real FAST_GATE_DRIVE_PJ   = 0.83,
  parameter real FAST_COLUMNS_PJ      = 0.69,
  parameter real FAST_REGISTERS_PJ    = 2.20,

  // write by block, pJ
  // No write has been measured on transistors, so these stay at zero until a
  // bench sets them.
  parameter real WRITE_SENSE_PJ       = 0.0,
  parameter real WRITE_RESTORE_PJ     = 0.0,
  parameter real WRITE_BUFFERS_PJ     = 0.0,
  parameter real WRITE_LADDER_PJ      = 0.0,
  parameter real WRITE_GATE_DRIVE_PJ  = 0.0,
  parameter real WRITE_COLUMNS_PJ     = 0.0,
  parameter real WRITE_REGISTERS_PJ   = 0.0
) (
  input  logic        CLK,
  input  logic        RSTN,
  input  logic        MODE,
  input  logic        SRCH,
  input  logic        WE,
  input  logic [15:0] KEY,
  input  logic [15:0] KMASK,
  input  logic [3:0]  WADDR,
  input  logic [15:0] WDATA,
  input  logic [15:0] WCARE,
  output logic [15:0] MATCH,
  output logic        VALID
);

  localparam int WORDS = 16;

  // ---------------------------------------------------------------------------
  // Sequencer
  // ---------------------------------------------------------------------------

  logic [4:0] pcs_select, pcc_select;
  logic       fast, wr_en, wl_en, pre_n, eval, sae, clr, sl_en;

  seq sequencer (
    .CLK   (CLK),
    .RSTN  (RSTN),
    .MODE  (MODE),
    .SRCH  (SRCH),
    .WE    (WE),
    .PCS_S (pcs_select),
    .PCC_S (pcc_select),
    .FAST  (fast),
    .WR_EN (wr_en),
    .WL_EN (wl_en),
    .PRE_N (pre_n),
    .EVAL  (eval),
    .SAE   (sae),
    .CLR   (clr),
    .SL_EN (sl_en),
    .VALID (VALID)
  );

  // ---------------------------------------------------------------------------
  // Array
  // ---------------------------------------------------------------------------

  // key and mask latches
  // The column latches are transparent while SL_EN is low and close as it
  // rises at the edge that takes the request. Sampling at every edge with
  // SL_EN low gives the same key without a race against SL_EN.
  logic [15:0] key, key_mask;

  always @(posedge CLK)
    if (!sl_en) begin
      key      <= KEY;
      key_mask <= KMASK;
    end

  // stored words
  // WDATA and WCARE are not latched, so the selected word follows them for
  // as long as its word line is high.
  logic [15:0] data [WORDS];
  logic [15:0] care [WORDS];

  always @(wl_en or WADDR or WDATA or WCARE)
    if (wl_en) begin
      data[WADDR] = WDATA;
      care[WADDR] = WCARE;
    end

  // compare
  // A bit matches when it is stored X, masked or equal to the key.
  function automatic logic [WORDS-1:0] compare();
    logic [WORDS-1:0] match;
    for (int word = 0; word < WORDS; word++)
      match[word] = &(~care[word] | key_mask | ~(data[word] ^ key));
    return match;
  endfunction

  // sense amplifiers and output latches
  always @(posedge sae)
    if (fast)
      MATCH <= #(MATCH_DELAY_FAST) compare();
    else
      MATCH <= #(MATCH_DELAY_LOW) compare();

  // ---------------------------------------------------------------------------
  // Energy
  // ---------------------------------------------------------------------------

  // low-energy search: the fixed parts, each row by its result, the registers
  localparam real LOW_FIXED_PJ = LOW_ARRAY_FIXED_PJ + LOW_SENSE_AMPLIFIERS_FIXED_PJ
                                 + LOW_COLUMNS_FIXED_PJ + LOW_WORDLINES_FIXED_PJ
                                 + LOW_SEQUENCER_BUFFERS_FIXED_PJ + LOW_POWER_CLOCK_FIXED_PJ
                                 + LOW_POWER_CLOCK_GATES_FIXED_PJ + LOW_REGISTERS_PJ;

  localparam real LOW_MATCH_PJ = LOW_ARRAY_MATCH_PJ + LOW_SENSE_AMPLIFIERS_MATCH_PJ
                                 + LOW_COLUMNS_MATCH_PJ + LOW_WORDLINES_MATCH_PJ
                                 + LOW_SEQUENCER_BUFFERS_MATCH_PJ + LOW_POWER_CLOCK_MATCH_PJ
                                 + LOW_POWER_CLOCK_GATES_MATCH_PJ;

  localparam real LOW_MISMATCH_PJ = LOW_ARRAY_MISMATCH_PJ + LOW_SENSE_AMPLIFIERS_MISMATCH_PJ
                                    + LOW_COLUMNS_MISMATCH_PJ + LOW_WORDLINES_MISMATCH_PJ
                                    + LOW_SEQUENCER_BUFFERS_MISMATCH_PJ
                                    + LOW_POWER_CLOCK_MISMATCH_PJ
                                    + LOW_POWER_CLOCK_GATES_MISMATCH_PJ;

  function automatic real low_search_pj(input int matched);
    return LOW_FIXED_PJ + matched * LOW_MATCH_PJ + (WORDS - matched) * LOW_MISMATCH_PJ;
  endfunction

  localparam real FAST_SEARCH_PJ = FAST_SENSE_PJ + FAST_RESTORE_PJ + FAST_BUFFERS_PJ
                                   + FAST_LADDER_PJ + FAST_GATE_DRIVE_PJ + FAST_COLUMNS_PJ
                                   + FAST_REGISTERS_PJ;

  localparam real WRITE_PJ = WRITE_SENSE_PJ + WRITE_RESTORE_PJ + WRITE_BUFFERS_PJ
                             + WRITE_LADDER_PJ + WRITE_GATE_DRIVE_PJ + WRITE_COLUMNS_PJ
                             + WRITE_REGISTERS_PJ;

  int  low_searches    = 0;
  int  low_matches     = 0;
  int  fast_searches   = 0;
  int  writes          = 0;
  real low_energy_pj   = 0.0;
  real fast_energy_pj  = 0.0;
  real write_energy_pj = 0.0;
  real total_energy_pj = 0.0;

  // Operations are counted at SAE and at the word line, so a frame that a
  // reset cuts short before them adds nothing. low_matches counts the rows
  // that matched, over all low-energy searches.
  //
  // The compare result goes through a variable, because Icarus 13 counts the
  // ones of a function's result wrongly (23 for a 16-bit all-ones result).
  logic [WORDS-1:0] compared;
  int               rows;

  always @(posedge sae)
    if (fast) begin
      fast_searches++;
      fast_energy_pj  += FAST_SEARCH_PJ;
      total_energy_pj += FAST_SEARCH_PJ;
    end else begin
      compared = compare();
      rows     = $countones(compared);
      low_searches++;
      low_matches     += rows;
      low_energy_pj   += low_search_pj(rows);
      total_energy_pj += low_search_pj(rows);
    end

  always @(posedge wl_en) begin
    writes++;
    write_energy_pj += WRITE_PJ;
    total_energy_pj += WRITE_PJ;
  end

endmodule
