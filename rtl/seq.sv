// -----------------------------------------------------------------------------
// seq.sv   power-clock, precharge and sense sequencer
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

// -----------------------------------------------------------------------------
// Clock gate
// -----------------------------------------------------------------------------

// The kit's latch-based gate in synthesis, and a model of it in simulation.
module seq_clock_gate (
  input  logic CLK,
  input  logic ENABLE,
  output logic GCLK
);

`ifdef SYNTHESIS
  sg13g2_lgcp_1 gate (
    .CLK  (CLK),
    .GATE (ENABLE),
    .GCLK (GCLK)
  );
`else
  logic enabled;

  always @(CLK or ENABLE)
    if (!CLK)
      enabled = ENABLE;

  assign GCLK = CLK & enabled;
`endif

endmodule

// -----------------------------------------------------------------------------
// Sequencer
// -----------------------------------------------------------------------------

module seq (
  input  logic       CLK,
  input  logic       RSTN,
  input  logic       MODE,
  input  logic       SRCH,
  input  logic       WE,
  output logic [4:0] PCS_S,
  output logic [4:0] PCC_S,
  output logic       FAST,
  output logic       WR_EN,
  output logic       WL_EN,
  output logic       PRE_N,
  output logic       EVAL,
  output logic       SAE,
  output logic       CLR,
  output logic       SL_EN,
  output logic       VALID
);

  // ---------------------------------------------------------------------------
  // Levels
  // ---------------------------------------------------------------------------

  localparam logic [4:0] VSS   = 5'b00001;
  localparam logic [4:0] T2    = 5'b00100;
  localparam logic [4:0] VDDPC = 5'b10000;

  // Gray count of the idle low-energy cycles
  localparam logic [1:0] TAIL_FIRST = 2'b00;
  localparam logic [1:0] TAIL_LAST  = 2'b10;

  // ---------------------------------------------------------------------------
  // State
  // ---------------------------------------------------------------------------

  // The outputs carry most of the frame position. The phase is the cycle's
  // parity, down marks the falling half of a low-energy search, and the tail
  // counts the idle cycles 24 to 31 of the low-energy period. No frame is in
  // progress in the cycles in which a request is taken. The search flags hold
  // the decode of FAST, SL_EN and WR_EN, which the gate enables cannot wait for.
  logic       frame;
  logic       fast_search;
  logic       low_search;
  logic       phase;
  logic       down;
  logic [1:0] tail;

  logic pcs_vss, pcs_t1, pcs_t2, pcs_t3, pcs_top;
  logic pcc_vss, pcc_t1, pcc_t2, pcc_t3, pcc_top;

  assign {pcs_top, pcs_t3, pcs_t2, pcs_t1, pcs_vss} = PCS_S;
  assign {pcc_top, pcc_t3, pcc_t2, pcc_t1, pcc_vss} = PCC_S;

  // kind of frame
  logic idle, low_busy, tail_busy, fast_busy, write_busy, ready_fast;

  assign idle       = !frame;
  assign low_busy   = low_search;
  assign tail_busy  = frame && !SL_EN;
  assign fast_busy  = fast_search;
  assign write_busy = WR_EN;
  assign ready_fast = !frame && FAST;

  // requests
  logic request, start_fast, start_low;

  assign request    = SRCH || WE;
  assign start_fast = SRCH && !WE && !MODE;
  assign start_low  = SRCH && !WE && MODE;

  // ---------------------------------------------------------------------------
  // Cycles in which each register group changes
  // ---------------------------------------------------------------------------

  // The enables are decoded from registered state alone, because a request
  // arrives too late for a gate. Between frames the groups that change at a
  // frame's first edge are clocked on every edge, and the request selects
  // their next values instead.
  logic pcs_change, pcc_change, control_change, sense_change;

  assign pcs_change =
      (low_busy && !phase && (pcs_t1 || pcs_t2 || pcs_t3 || (pcs_vss && !down)
                              || (pcs_top && pcc_t3 && down)))
   || (write_busy && ((pcs_vss && !phase) || pcs_t2 || (pcs_top && phase && !WL_EN)))
   || (fast_busy && ((pcs_vss && phase) || pcs_t2 || (pcs_top && pcc_t2 && VALID)));

  assign pcc_change =
      (pcc_vss && pcs_t2 && !down && !phase && !WR_EN)
   || (low_busy && !phase && !pcc_vss)
   || (fast_busy && (pcc_t2 || (pcc_top && phase)));

  // The flag down is set only in a low-energy search, so it needs no decode.
  assign control_change =
      (pcs_t1 && !down && !phase)
   || (pcs_vss && down && !(phase && PRE_N))
   || (tail_busy && !phase && (tail == TAIL_LAST))
   || (write_busy && pcs_vss && phase)
   || (fast_busy && (pcs_t2 || (pcs_vss && !PRE_N && !phase)));

  assign sense_change =
      EVAL || SAE || VALID
   || (pcc_top && phase)
   || (!FAST && pcs_t2 && !down && phase)
   || (pcs_vss && down && phase)
   || (tail_busy && phase)
   || (write_busy && pcs_top && !phase)
   || (fast_busy && pcc_t2 && pcs_top);

  logic pcs_enable, pcc_enable, control_enable, sense_enable;

  assign pcs_enable     = pcs_change || ready_fast;
  assign pcc_enable     = pcc_change;
  assign control_enable = control_change || idle;
  assign sense_enable   = sense_change;

  // ---------------------------------------------------------------------------
  // Next values
  // ---------------------------------------------------------------------------

  // Each value below is the register's next value in the cycles in which its
  // group is clocked, and is not used in the others.
  logic [4:0] pcs_next, pcc_next;
  logic       phase_next, pcs_rise;

  assign pcs_rise = write_busy ? phase : !PRE_N;

  assign pcs_next = idle ? (start_fast ? T2 : VSS)
                  : FAST ? (pcs_t2 ? (pcs_rise ? VDDPC : VSS) : T2)
                  : down ? {1'b0, pcs_top, pcs_t3, pcs_t2, pcs_t1}
                  : {pcs_t3, pcs_t2, pcs_t1, pcs_vss, 1'b0};

  assign pcc_next = fast_busy ? (pcc_t2 ? (VALID ? VSS : VDDPC) : T2)
                  : down ? {1'b0, pcc_top, pcc_t3, pcc_t2, pcc_t1}
                  : {pcc_t3, pcc_t2, pcc_t1, pcc_vss, 1'b0};

  // A fast search after a low-energy one spends one turn cycle at VSS first,
  // because FAST must change while PCS and PCC are at VSS and the fast frame
  // leaves VSS at its first edge. The turn cycle has an odd phase, which sets
  // it apart from cycle 6 of a fast search.
  assign phase_next = idle ? (start_fast && !FAST) : !phase;

  logic fast_next, wr_en_next, pre_n_next, clr_next, sl_en_next, frame_next;
  logic fast_search_next, low_search_next;

  always_comb begin
    if (idle) begin
      frame_next       = request;
      fast_next        = WE || (SRCH ? !MODE : FAST);
      wr_en_next       = WE;
      pre_n_next       = 1'b0;
      sl_en_next       = request;
      fast_search_next = start_fast;
      low_search_next  = start_low;
    end else begin
      frame_next       = !tail_busy && !(pcs_vss && FAST);
      fast_next        = FAST;
      wr_en_next       = write_busy && !pcs_vss;
      pre_n_next       = fast_busy ? (pcs_t2 ^ PRE_N) : (low_busy && pcs_t1);
      sl_en_next       = !tail_busy && !(pcs_vss && (FAST || phase));
      fast_search_next = fast_search && sl_en_next;
      low_search_next  = low_search && sl_en_next;
    end
  end

  // Between operations the clear follows FAST, so that it is set ahead of a
  // fast search and never toggles in low-energy mode.
  assign clr_next = fast_next && !pre_n_next;

  logic       eval_next, sae_next, valid_next, down_next, wl_en_next;
  logic [1:0] tail_next;

  // The low-energy bucket reset sits in cycle 4, just before PCC leaves VSS,
  // because a floating VGW leaks up to about half a volt between searches.
  assign eval_next  = fast_busy ? (EVAL ? !phase : (pcc_t2 && pcs_top && !VALID))
                    : (!FAST && pcs_t2 && !down && phase);
  assign sae_next   = fast_busy ? EVAL : (pcc_top && !SAE);
  assign valid_next = fast_busy ? (EVAL && phase) : SAE;
  assign down_next  = !fast_busy && (pcc_top || (down && PRE_N));
  assign wl_en_next = write_busy && pcs_top && !WL_EN;
  assign tail_next  = tail_busy ? {tail[0], !tail[1]} : TAIL_FIRST;

  // ---------------------------------------------------------------------------
  // Clock gates
  // ---------------------------------------------------------------------------

  logic pcs_clock, pcc_clock, control_clock, sense_clock;

  seq_clock_gate pcs_gate (
    .CLK    (CLK),
    .ENABLE (pcs_enable),
    .GCLK   (pcs_clock)
  );

  seq_clock_gate pcc_gate (
    .CLK    (CLK),
    .ENABLE (pcc_enable),
    .GCLK   (pcc_clock)
  );

  seq_clock_gate control_gate (
    .CLK    (CLK),
    .ENABLE (control_enable),
    .GCLK   (control_clock)
  );

  seq_clock_gate sense_gate (
    .CLK    (CLK),
    .ENABLE (sense_enable),
    .GCLK   (sense_clock)
  );

  // ---------------------------------------------------------------------------
  // Registers
  // ---------------------------------------------------------------------------

  // timebase
  // Ungated and without reset, because a gate would be open on every edge
  // anyway and every frame sets the phase at its first edge.
  always_ff @(posedge CLK)
    phase <= phase_next;

  // step selects
  always_ff @(posedge pcs_clock or negedge RSTN)
    if (!RSTN)
      PCS_S <= VSS;
    else
      PCS_S <= pcs_next;

  always_ff @(posedge pcc_clock or negedge RSTN)
    if (!RSTN)
      PCC_S <= VSS;
    else
      PCC_S <= pcc_next;

  // frame controls
  always_ff @(posedge control_clock or negedge RSTN)
    if (!RSTN) begin
      frame       <= 1'b0;
      fast_search <= 1'b0;
      low_search  <= 1'b0;
      FAST  <= 1'b1;
      WR_EN <= 1'b0;
      PRE_N <= 1'b0;
      CLR   <= 1'b1;
      SL_EN <= 1'b0;
    end else begin
      frame       <= frame_next;
      fast_search <= fast_search_next;
      low_search  <= low_search_next;
      FAST  <= fast_next;
      WR_EN <= wr_en_next;
      PRE_N <= pre_n_next;
      CLR   <= clr_next;
      SL_EN <= sl_en_next;
    end

  // evaluation, sensing, word line and the low-energy count
  always_ff @(posedge sense_clock or negedge RSTN)
    if (!RSTN) begin
      EVAL  <= 1'b0;
      SAE   <= 1'b0;
      VALID <= 1'b0;
      WL_EN <= 1'b0;
      down  <= 1'b0;
    end else begin
      EVAL  <= eval_next;
      SAE   <= sae_next;
      VALID <= valid_next;
      WL_EN <= wl_en_next;
      down  <= down_next;
    end

  // No reset, because the tail is read only in the idle low-energy cycles and
  // every clocking before them clears it.
  always_ff @(posedge sense_clock)
    tail <= tail_next;

endmodule
