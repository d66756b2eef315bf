// -----------------------------------------------------------------------------
// seq_cosim.sv   sequencer wrapper for ngspice d_cosim
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

// d_cosim takes the ports in declaration order and fills each vector from its
// leftmost bit. Both vectors are declared ascending, so node k of the instance's
// input or output list is pins[k] or outputs[k].
module seq_cosim (
  input  logic [0:4]  pins,
  output logic [0:18] outputs
);

  logic [4:0] pcs_select, pcc_select;
  logic       fast, wr_en, wl_en, pre_n, eval, sae, clr, sl_en, valid;

  seq sequencer (
    .CLK   (pins[0]),
    .RSTN  (pins[1]),
    .MODE  (pins[2]),
    .SRCH  (pins[3]),
    .WE    (pins[4]),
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
    .VALID (valid)
  );

  // PCS_S0 to PCS_S4, PCC_S0 to PCC_S4, then the single controls
  assign outputs = {pcs_select[0], pcs_select[1], pcs_select[2], pcs_select[3], pcs_select[4],
                    pcc_select[0], pcc_select[1], pcc_select[2], pcc_select[3], pcc_select[4],
                    fast, wr_en, wl_en, pre_n, eval, sae, clr, sl_en, valid};

endmodule
