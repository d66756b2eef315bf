// -----------------------------------------------------------------------------
// frame_tables.svh   binding frame tables of the sequencer
// -----------------------------------------------------------------------------

// Written by scripts/make_tanks_bench.py from islqcam/frames.py. Edit those,
// not this file.

  localparam int FAST_CYCLES  = 8;
  localparam int LOW_CYCLES   = 32;
  localparam int WRITE_CYCLES = 9;

  function automatic outputs_t fast_row(input int cycle);
    outputs_t row = '0;
    row.fast = 1'b1;
    case (cycle)
      0: begin row.pcs = T2; row.pcc = VSS; row.fast = 1'b1; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b1; row.sl_en = 1'b1; row.valid = 1'b0; end
      1: begin row.pcs = VDDPC; row.pcc = T2; row.fast = 1'b1; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      2: begin row.pcs = VDDPC; row.pcc = VDDPC; row.fast = 1'b1; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b1; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      3: begin row.pcs = VDDPC; row.pcc = VDDPC; row.fast = 1'b1; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b1; row.sae = 1'b1; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      4: begin row.pcs = VDDPC; row.pcc = T2; row.fast = 1'b1; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b1; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b1; end
      5: begin row.pcs = T2; row.pcc = VSS; row.fast = 1'b1; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      6: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b1; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b1; row.sl_en = 1'b1; row.valid = 1'b0; end
      7: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b1; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b1; row.sl_en = 1'b0; row.valid = 1'b0; end
      default: begin row.pcs = VSS; row.pcc = VSS; end
    endcase
    return row;
  endfunction

  function automatic outputs_t low_row(input int cycle);
    outputs_t row = '0;
    row.fast = 1'b0;
    case (cycle)
      0: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      1: begin row.pcs = T1; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      2: begin row.pcs = T1; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      3: begin row.pcs = T2; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      4: begin row.pcs = T2; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b1; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      5: begin row.pcs = T3; row.pcc = T1; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      6: begin row.pcs = T3; row.pcc = T1; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      7: begin row.pcs = VDDPC; row.pcc = T2; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      8: begin row.pcs = VDDPC; row.pcc = T2; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      9: begin row.pcs = VDDPC; row.pcc = T3; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      10: begin row.pcs = VDDPC; row.pcc = T3; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      11: begin row.pcs = VDDPC; row.pcc = VDDPC; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      12: begin row.pcs = VDDPC; row.pcc = VDDPC; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b1; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      13: begin row.pcs = VDDPC; row.pcc = T3; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b1; end
      14: begin row.pcs = VDDPC; row.pcc = T3; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      15: begin row.pcs = T3; row.pcc = T2; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      16: begin row.pcs = T3; row.pcc = T2; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      17: begin row.pcs = T2; row.pcc = T1; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      18: begin row.pcs = T2; row.pcc = T1; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      19: begin row.pcs = T1; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      20: begin row.pcs = T1; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      21: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      22: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b1; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      23: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b1; row.valid = 1'b0; end
      24: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b0; row.valid = 1'b0; end
      25: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b0; row.valid = 1'b0; end
      26: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b0; row.valid = 1'b0; end
      27: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b0; row.valid = 1'b0; end
      28: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b0; row.valid = 1'b0; end
      29: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b0; row.valid = 1'b0; end
      30: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b0; row.valid = 1'b0; end
      31: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b0; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b0; row.sl_en = 1'b0; row.valid = 1'b0; end
      default: begin row.pcs = VSS; row.pcc = VSS; end
    endcase
    return row;
  endfunction

  function automatic outputs_t write_row(input int cycle);
    outputs_t row = '0;
    row.fast = 1'b1;
    case (cycle)
      0: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b1; row.wr_en = 1'b1; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b1; row.sl_en = 1'b1; row.valid = 1'b0; end
      1: begin row.pcs = T2; row.pcc = VSS; row.fast = 1'b1; row.wr_en = 1'b1; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b1; row.sl_en = 1'b1; row.valid = 1'b0; end
      2: begin row.pcs = VDDPC; row.pcc = VSS; row.fast = 1'b1; row.wr_en = 1'b1; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b1; row.sl_en = 1'b1; row.valid = 1'b0; end
      3: begin row.pcs = VDDPC; row.pcc = VSS; row.fast = 1'b1; row.wr_en = 1'b1; row.wl_en = 1'b1; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b1; row.sl_en = 1'b1; row.valid = 1'b0; end
      4: begin row.pcs = VDDPC; row.pcc = VSS; row.fast = 1'b1; row.wr_en = 1'b1; row.wl_en = 1'b1; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b1; row.sl_en = 1'b1; row.valid = 1'b0; end
      5: begin row.pcs = VDDPC; row.pcc = VSS; row.fast = 1'b1; row.wr_en = 1'b1; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b1; row.sl_en = 1'b1; row.valid = 1'b0; end
      6: begin row.pcs = T2; row.pcc = VSS; row.fast = 1'b1; row.wr_en = 1'b1; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b1; row.sl_en = 1'b1; row.valid = 1'b0; end
      7: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b1; row.wr_en = 1'b1; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b1; row.sl_en = 1'b1; row.valid = 1'b0; end
      8: begin row.pcs = VSS; row.pcc = VSS; row.fast = 1'b1; row.wr_en = 1'b0; row.wl_en = 1'b0; row.pre_n = 1'b0; row.eval = 1'b0; row.sae = 1'b0; row.clr = 1'b1; row.sl_en = 1'b0; row.valid = 1'b0; end
      default: begin row.pcs = VSS; row.pcc = VSS; end
    endcase
    return row;
  endfunction
