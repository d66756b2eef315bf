// -----------------------------------------------------------------------------
// seq.sv   power-clock, precharge and sense sequencer
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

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
  // Levels and operations
  // ---------------------------------------------------------------------------

  localparam logic [4:0] VSS   = 5'b00001;
  localparam logic [4:0] T1    = 5'b00010;
  localparam logic [4:0] T2    = 5'b00100;
  localparam logic [4:0] T3    = 5'b01000;
  localparam logic [4:0] VDDPC = 5'b10000;

  typedef enum logic [2:0] {
    IDLE,
    TURN,
    SEARCH_FAST,
    SEARCH_LOW,
    WRITE
  } operation_t;

  // last busy cycle of each frame, one idle cycle follows
  localparam logic [4:0] LAST_FAST  = 5'd6;
  localparam logic [4:0] LAST_LOW   = 5'd30;
  localparam logic [4:0] LAST_WRITE = 5'd7;

  operation_t operation, operation_next;
  logic [4:0] cycle, cycle_next;

  // ---------------------------------------------------------------------------
  // Frame control
  // ---------------------------------------------------------------------------

  // A fast search after a low-energy one spends one TURN cycle at VSS first,
  // because FAST must change while PCS and PCC are at VSS and the fast frame
  // leaves VSS at its first edge.
  always_comb begin
    operation_next = operation;
    cycle_next     = cycle + 5'd1;
    case (operation)
      IDLE: begin
        cycle_next = 5'd0;
        if (WE)
          operation_next = WRITE;
        else if (SRCH && MODE)
          operation_next = SEARCH_LOW;
        else if (SRCH && !FAST)
          operation_next = TURN;
        else if (SRCH)
          operation_next = SEARCH_FAST;
      end
      TURN: begin
        operation_next = SEARCH_FAST;
        cycle_next     = 5'd0;
      end
      SEARCH_FAST: if (cycle == LAST_FAST)  operation_next = IDLE;
      SEARCH_LOW:  if (cycle == LAST_LOW)   operation_next = IDLE;
      WRITE:       if (cycle == LAST_WRITE) operation_next = IDLE;
      default:     operation_next = IDLE;
    endcase
  end

  always_ff @(posedge CLK or negedge RSTN) begin
    if (!RSTN) begin
      operation <= IDLE;
      cycle     <= 5'd0;
    end else begin
      operation <= operation_next;
      cycle     <= cycle_next;
    end
  end

  // ---------------------------------------------------------------------------
  // Output tables
  // ---------------------------------------------------------------------------

  // Outputs are decoded from the next state and registered, so every output
  // changes at the edge that starts its cycle.
  logic [4:0] pcs_next, pcc_next;
  logic       fast_next, wr_en_next, wl_en_next, pre_n_next;
  logic       eval_next, sae_next, clr_next, sl_en_next, valid_next;

  always_comb begin
    pcs_next   = VSS;
    pcc_next   = VSS;
    fast_next  = FAST;
    wr_en_next = 1'b0;
    wl_en_next = 1'b0;
    pre_n_next = 1'b0;
    eval_next  = 1'b0;
    sae_next   = 1'b0;
    clr_next   = 1'b0;
    sl_en_next = 1'b0;
    valid_next = 1'b0;

    // Between operations the clear follows FAST, so that it is set ahead of
    // a fast search and never toggles in low-energy mode.
    case (operation_next)
      IDLE: clr_next = FAST;

      TURN: begin
        fast_next  = 1'b1;
        clr_next   = 1'b1;
        sl_en_next = 1'b1;
      end

      // fast search
      SEARCH_FAST: begin
        fast_next  = 1'b1;
        sl_en_next = 1'b1;
        case (cycle_next)
          5'd0:    pcs_next = T2;
          5'd1:    pcs_next = VDDPC;
          5'd2:    pcs_next = VDDPC;
          5'd3:    pcs_next = VDDPC;
          5'd4:    pcs_next = VDDPC;
          5'd5:    pcs_next = T2;
          default: pcs_next = VSS;
        endcase
        case (cycle_next)
          5'd1:    pcc_next = T2;
          5'd2:    pcc_next = VDDPC;
          5'd3:    pcc_next = VDDPC;
          5'd4:    pcc_next = T2;
          default: pcc_next = VSS;
        endcase
        pre_n_next = (cycle_next >= 5'd1) && (cycle_next <= 5'd5);
        eval_next  = (cycle_next == 5'd2) || (cycle_next == 5'd3);
        sae_next   = (cycle_next == 5'd3) || (cycle_next == 5'd4);
        clr_next   = (cycle_next == 5'd0) || (cycle_next >= 5'd6);
        valid_next = (cycle_next == 5'd4);
      end

      // low-energy search
      // Two cycles a step, each step on an odd cycle, and PCC two steps
      // behind PCS on the way up. EVAL marks the bucket reset window.
      SEARCH_LOW: begin
        fast_next  = 1'b0;
        sl_en_next = (cycle_next <= 5'd23);
        if      (cycle_next <= 5'd0)  pcs_next = VSS;
        else if (cycle_next <= 5'd2)  pcs_next = T1;
        else if (cycle_next <= 5'd4)  pcs_next = T2;
        else if (cycle_next <= 5'd6)  pcs_next = T3;
        else if (cycle_next <= 5'd14) pcs_next = VDDPC;
        else if (cycle_next <= 5'd16) pcs_next = T3;
        else if (cycle_next <= 5'd18) pcs_next = T2;
        else if (cycle_next <= 5'd20) pcs_next = T1;
        else                          pcs_next = VSS;
        if      (cycle_next <= 5'd4)  pcc_next = VSS;
        else if (cycle_next <= 5'd6)  pcc_next = T1;
        else if (cycle_next <= 5'd8)  pcc_next = T2;
        else if (cycle_next <= 5'd10) pcc_next = T3;
        else if (cycle_next <= 5'd12) pcc_next = VDDPC;
        else if (cycle_next <= 5'd14) pcc_next = T3;
        else if (cycle_next <= 5'd16) pcc_next = T2;
        else if (cycle_next <= 5'd18) pcc_next = T1;
        else                          pcc_next = VSS;
        pre_n_next = (cycle_next >= 5'd3) && (cycle_next <= 5'd22);
        eval_next  = (cycle_next == 5'd21);
        sae_next   = (cycle_next == 5'd12);
        valid_next = (cycle_next == 5'd13);
      end

      // write frame
      WRITE: begin
        fast_next  = 1'b1;
        sl_en_next = 1'b1;
        wr_en_next = 1'b1;
        clr_next   = 1'b1;
        case (cycle_next)
          5'd1:    pcs_next = T2;
          5'd2:    pcs_next = VDDPC;
          5'd3:    pcs_next = VDDPC;
          5'd4:    pcs_next = VDDPC;
          5'd5:    pcs_next = VDDPC;
          5'd6:    pcs_next = T2;
          default: pcs_next = VSS;
        endcase
        wl_en_next = (cycle_next == 5'd3) || (cycle_next == 5'd4);
      end

      default: ;
    endcase
  end

  // ---------------------------------------------------------------------------
  // Output registers
  // ---------------------------------------------------------------------------

  always_ff @(posedge CLK or negedge RSTN) begin
    if (!RSTN) begin
      PCS_S <= VSS;
      PCC_S <= VSS;
      FAST  <= 1'b1;
      WR_EN <= 1'b0;
      WL_EN <= 1'b0;
      PRE_N <= 1'b0;
      EVAL  <= 1'b0;
      SAE   <= 1'b0;
      CLR   <= 1'b1;
      SL_EN <= 1'b0;
      VALID <= 1'b0;
    end else begin
      PCS_S <= pcs_next;
      PCC_S <= pcc_next;
      FAST  <= fast_next;
      WR_EN <= wr_en_next;
      WL_EN <= wl_en_next;
      PRE_N <= pre_n_next;
      EVAL  <= eval_next;
      SAE   <= sae_next;
      CLR   <= clr_next;
      SL_EN <= sl_en_next;
      VALID <= valid_next;
    end
  end

endmodule
