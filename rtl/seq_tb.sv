// -----------------------------------------------------------------------------
// seq_tb.sv   self-checking testbench of the sequencer
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

// The frame tables and the checker below are shared with the macro model's
// testbench, which includes this file with SEQ_CHECK_ONLY defined to leave
// out the stimulus module.

// -----------------------------------------------------------------------------
// Binding frame tables
// -----------------------------------------------------------------------------

package seq_frames;

  // level codes of the one-hot step selects
  localparam logic [4:0] VSS   = 5'b00001;
  localparam logic [4:0] T1    = 5'b00010;
  localparam logic [4:0] T2    = 5'b00100;
  localparam logic [4:0] T3    = 5'b01000;
  localparam logic [4:0] VDDPC = 5'b10000;

  typedef enum { NONE, WRITE, FAST, LOW, TURN } frame_t;

  typedef struct packed {
    logic [4:0] pcs;
    logic [4:0] pcc;
    logic       fast;
    logic       wr_en;
    logic       wl_en;
    logic       pre_n;
    logic       eval;
    logic       sae;
    logic       clr;
    logic       sl_en;
    logic       valid;
  } outputs_t;

  // Written from islqcam/frames.py by scripts/make_tanks_bench.py, which also
  // writes the select waveforms of the tanks and switches benches.
  `include "rtl/frame_tables.svh"

  function automatic int frame_length(input frame_t kind);
    case (kind)
      WRITE:   return WRITE_CYCLES;
      FAST:    return FAST_CYCLES;
      LOW:     return LOW_CYCLES;
      TURN:    return 1;
      default: return 1;
    endcase
  endfunction

  function automatic outputs_t idle_row(input logic fast);
    outputs_t row = '0;
    row.pcs  = VSS;
    row.pcc  = VSS;
    row.fast = fast;
    row.clr  = fast;
    return row;
  endfunction

  function automatic outputs_t model_row(input frame_t kind, input int cycle,
                                         input logic fast);
    outputs_t row;
    case (kind)
      WRITE:   row = write_row(cycle);
      FAST:    row = fast_row(cycle);
      LOW:     row = low_row(cycle);
      TURN:    begin row = idle_row(1'b1); row.sl_en = 1'b1; end
      default: row = idle_row(fast);
    endcase
    return row;
  endfunction

  function automatic int level(input logic [4:0] select);
    case (select)
      VSS:     return 0;
      T1:      return 1;
      T2:      return 2;
      T3:      return 3;
      VDDPC:   return 4;
      default: return -1;
    endcase
  endfunction

  function automatic string frame_name(input frame_t kind);
    case (kind)
      WRITE:   return "write";
      FAST:    return "fast search";
      LOW:     return "low-energy search";
      TURN:    return "turn";
      default: return "idle";
    endcase
  endfunction

  // One step at a time, or VSS, T2 and VDDPC on the fast switch set.
  function automatic logic legal_step(input logic [4:0] earlier, input logic [4:0] later,
                                      input logic fast);
    int change = level(later) - level(earlier);
    if (change < 0)
      change = -change;
    return change <= 1 || (fast && change == 2);
  endfunction

endpackage

// -----------------------------------------------------------------------------
// Checker against the tables and the sequence rules
// -----------------------------------------------------------------------------

module seq_check (
  input logic       CLK,
  input logic       RSTN,
  input logic       MODE,
  input logic       SRCH,
  input logic       WE,
  input logic [4:0] PCS_S,
  input logic [4:0] PCC_S,
  input logic       FAST_O,
  input logic       WR_EN,
  input logic       WL_EN,
  input logic       PRE_N,
  input logic       EVAL,
  input logic       SAE,
  input logic       CLR,
  input logic       SL_EN,
  input logic       VALID
);

  import seq_frames::*;

  int failures        = 0;
  int unknown_outputs = 0;
  int frames          = 0;
  int checked         = 0;

  task automatic fail(input string what);
    failures++;
    if (failures <= 40)
      $display("FAIL at %0t ps: %s", $time, what);
  endtask

  // reference model
  // Requests are taken only between frames. WE wins over SRCH, and a fast
  // search that follows a low-energy frame waits one cycle with FAST set.
  frame_t   kind      = NONE;
  int       cycle     = 0;
  logic     fast_held = 1'b1;
  outputs_t expected;

  // Advances the model at a rising edge, with the inputs seen before it.
  task automatic model_edge(input logic we, input logic srch, input logic mode);
    if (kind != NONE && cycle + 1 < frame_length(kind)) begin
      cycle++;
    end else if (kind == TURN) begin
      kind  = FAST;
      cycle = 0;
      frames++;
    end else if (we) begin
      kind  = WRITE;
      cycle = 0;
      frames++;
    end else if (srch && mode) begin
      kind  = LOW;
      cycle = 0;
      frames++;
    end else if (srch && !fast_held) begin
      kind  = TURN;
      cycle = 0;
    end else if (srch) begin
      kind  = FAST;
      cycle = 0;
      frames++;
    end else begin
      kind  = NONE;
      cycle = 0;
    end
    expected  = model_row(kind, cycle, fast_held);
    fast_held = expected.fast;
  endtask

  task automatic model_reset();
    kind      = NONE;
    cycle     = 0;
    fast_held = 1'b1;
    expected  = idle_row(1'b1);
  endtask

  function automatic outputs_t observed();
    outputs_t row;
    row.pcs   = PCS_S;
    row.pcc   = PCC_S;
    row.fast  = FAST_O;
    row.wr_en = WR_EN;
    row.wl_en = WL_EN;
    row.pre_n = PRE_N;
    row.eval  = EVAL;
    row.sae   = SAE;
    row.clr   = CLR;
    row.sl_en = SL_EN;
    row.valid = VALID;
    return row;
  endfunction

  outputs_t previous, before_previous;
  logic     have_previous = 1'b0;

  task automatic check_cycle();
    outputs_t now = observed();
    checked++;

    if ($isunknown(now)) begin
      unknown_outputs++;
      fail($sformatf("unknown output %b", now));
    end

    if (now !== expected)
      fail($sformatf("%s cycle %0d: got pcs %b pcc %b fast %b wr %b wl %b pre_n %b eval %b sae %b clr %b sl_en %b valid %b, expected pcs %b pcc %b fast %b wr %b wl %b pre_n %b eval %b sae %b clr %b sl_en %b valid %b",
                     frame_name(kind), cycle,
                     now.pcs, now.pcc, now.fast, now.wr_en, now.wl_en,
                     now.pre_n, now.eval, now.sae, now.clr, now.sl_en, now.valid,
                     expected.pcs, expected.pcc, expected.fast, expected.wr_en,
                     expected.wl_en, expected.pre_n, expected.eval,
                     expected.sae, expected.clr, expected.sl_en, expected.valid));

    if (level(now.pcs) < 0 || level(now.pcc) < 0)
      fail("step select not one-hot");

    // rule 2
    if (level(now.pcc) > level(now.pcs))
      fail("PCC above PCS");

    if (now.fast && (now.pcs == T1 || now.pcs == T3 || now.pcc == T1 || now.pcc == T3))
      fail("fast switch set asked for T1 or T3");

    // rule 3
    if (!now.pre_n && (now.eval || now.pcc != VSS))
      fail("PRE_N low with EVAL high or PCC off VSS");

    // rules 4 and 5
    if (now.fast && now.eval && now.pcc != VDDPC)
      fail("EVAL high before PCC reached its last step");
    if (!now.fast && now.eval && (now.pcc != VSS || !now.pre_n))
      fail("bucket reset with PCC off VSS or PRE_N low");
    if (now.clr && now.pcc != VSS)
      fail("compare-node clear on with PCC off VSS");
    if (!now.fast && now.clr)
      fail("compare-node clear on in low-energy mode");

    // rule 6 and the write header
    if (now.wr_en && now.pcc != VSS)
      fail("PCC off VSS in a write frame");
    if (now.wl_en && (!now.wr_en || now.pcs != VDDPC))
      fail("WL_EN high without WR_EN and PCS at VDDPC");

    if (have_previous) begin
      if (now.pcc != previous.pcc && level(now.pcc) > level(previous.pcc)
          && level(now.pcc) > level(previous.pcs))
        fail("PCC rose to a level that PCS had not held");
      if (!legal_step(previous.pcs, now.pcs, previous.fast && now.fast))
        fail("PCS skipped a step");
      if (!legal_step(previous.pcc, now.pcc, previous.fast && now.fast))
        fail("PCC skipped a step");

      if (!now.fast && now.pcc != previous.pcc && level(now.pcc) > level(previous.pcc)
          && now.pcs != VDDPC && level(now.pcs) - level(now.pcc) < 2)
        fail("PCC less than two steps behind PCS on a low-energy rise");
      if (now.fast) begin
        if (now.sae && !previous.sae && !(previous.eval && now.eval))
          fail("SAE rose without EVAL high for a cycle");
        if (!now.eval && previous.eval && !(previous.sae || now.sae))
          fail("EVAL fell before SAE rose");
        if (!now.eval && previous.eval && have_previous && before_previous.sae)
          fail("EVAL fell later than the edge after SAE rose");
      end else if (now.sae && !previous.sae
                   && !(previous.pcc == VDDPC && before_previous.pcc != VDDPC))
        fail("low-energy SAE not one cycle after PCC reached VDDPC");
      if (!now.pre_n && previous.pcc != VSS)
        fail("PRE_N low while PCC was still falling");

      if (now.wl_en && previous.pcs != VDDPC)
        fail("WL_EN high before PCW reached VDDPC");
      if (now.wr_en != previous.wr_en
          && (now.pcs != VSS || previous.pcs != VSS || previous.wl_en))
        fail("WR_EN changed with PCW off VSS or WL_EN high");

      if (now.fast != previous.fast
          && (now.pcs != VSS || now.pcc != VSS || previous.pcs != VSS || previous.pcc != VSS))
        fail("FAST changed off VSS");

      if ((now.pcs != VSS || previous.pcs != VSS) && !now.sl_en)
        fail("key latch open while PCS is off VSS");
    end

    before_previous = previous;
    previous        = now;
    have_previous   = 1'b1;
  endtask

  // Called by the stimulus while RSTN is low.
  // The outputs are copied to a variable first, because Icarus 13 took
  // $isunknown(observed()) in this condition as true, with every output
  // known, when the model's testbench called the task.
  task automatic check_reset();
    outputs_t now = observed();
    if ($isunknown(now)) begin
      unknown_outputs++;
      fail("unknown output in reset");
    end
    if (PCS_S !== VSS || PCC_S !== VSS || WR_EN !== 0 || WL_EN !== 0 || PRE_N !== 0
        || EVAL !== 0 || SAE !== 0 || SL_EN !== 0 || VALID !== 0 || FAST_O !== 1)
      fail("outputs not at their reset levels");
  endtask

  // Outputs are registered, so they may change only at a rising edge or
  // on reset.
  realtime last_edge = 0;
  realtime last_reset = 0;

  always @(posedge CLK) last_edge = $realtime;

  always @(negedge RSTN) begin
    last_reset    = $realtime;
    have_previous = 1'b0;
    model_reset();
  end

  always @(PCS_S or PCC_S or FAST_O or WR_EN or WL_EN or PRE_N or EVAL or SAE or CLR
           or SL_EN or VALID)
    if ($realtime != last_edge && $realtime != last_reset && $realtime > 0)
      fail("output changed between clock edges");

  // Inputs are sampled by the model just before each edge, and the outputs
  // are checked at the falling edge in the middle of each cycle.
  initial model_reset();

  always @(posedge CLK) begin
    if (RSTN) begin
      model_edge(WE, SRCH, MODE);
    end
  end

  always @(negedge CLK) begin
    if (RSTN)
      check_cycle();
  end

endmodule

`ifndef SEQ_CHECK_ONLY

// -----------------------------------------------------------------------------
// Sequencer testbench
// -----------------------------------------------------------------------------

module seq_tb;

  import seq_frames::*;

  localparam int PERIOD = 1250;

  logic CLK  = 1'b0;
  logic RSTN = 1'b0;
  logic MODE = 1'b0;
  logic SRCH = 1'b0;
  logic WE   = 1'b0;

  logic [4:0] PCS_S, PCC_S;
  logic       FAST_O, WR_EN, WL_EN, PRE_N, EVAL, SAE, CLR, SL_EN, VALID;

  seq dut (
    .CLK   (CLK),
    .RSTN  (RSTN),
    .MODE  (MODE),
    .SRCH  (SRCH),
    .WE    (WE),
    .PCS_S (PCS_S),
    .PCC_S (PCC_S),
    .FAST  (FAST_O),
    .WR_EN (WR_EN),
    .WL_EN (WL_EN),
    .PRE_N (PRE_N),
    .EVAL  (EVAL),
    .SAE   (SAE),
    .CLR   (CLR),
    .SL_EN (SL_EN),
    .VALID (VALID)
  );

  seq_check check (
    .CLK    (CLK),
    .RSTN   (RSTN),
    .MODE   (MODE),
    .SRCH   (SRCH),
    .WE     (WE),
    .PCS_S  (PCS_S),
    .PCC_S  (PCC_S),
    .FAST_O (FAST_O),
    .WR_EN  (WR_EN),
    .WL_EN  (WL_EN),
    .PRE_N  (PRE_N),
    .EVAL   (EVAL),
    .SAE    (SAE),
    .CLR    (CLR),
    .SL_EN  (SL_EN),
    .VALID  (VALID)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  // Requests are set up half a cycle before their edge and held one cycle.
  task automatic request(input frame_t what);
    @(negedge CLK);
    WE   <= (what == WRITE);
    SRCH <= (what == FAST || what == LOW);
    MODE <= (what == LOW);
    @(negedge CLK);
    WE   <= 1'b0;
    SRCH <= 1'b0;
  endtask

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge CLK);
  endtask

  // One operation, followed by the given number of idle cycles.
  task automatic operation(input frame_t what, input int gap);
    int length = frame_length(what);
    if (what == FAST && !check.fast_held)
      length++;
    request(what);
    wait_cycles(length - 2 + gap);
  endtask

  task automatic reset_pulse();
    @(negedge CLK);
    RSTN <= 1'b0;
    @(negedge CLK);
    check.check_reset();
    RSTN <= 1'b1;
  endtask

  initial begin
    integer seed;
    int     pick, gap;
    seed = 7;

    // reset
    repeat (3) @(negedge CLK);
    check.check_reset();
    RSTN <= 1'b1;
    wait_cycles(3);

    // single operations with idle cycles between
    operation(WRITE, 2);
    operation(FAST, 2);
    operation(LOW, 2);
    operation(FAST, 2);

    // back to back, as the macro benches run them
    repeat (3) operation(WRITE, 0);
    repeat (3) operation(FAST, 0);
    repeat (2) operation(LOW, 0);
    operation(FAST, 0);
    operation(LOW, 0);
    operation(WRITE, 0);
    operation(LOW, 0);
    operation(WRITE, 0);
    operation(FAST, 0);

    // MODE and requests that change during a frame are ignored
    request(LOW);
    wait_cycles(5);
    MODE <= 1'b0;
    SRCH <= 1'b1;
    @(negedge CLK);
    SRCH <= 1'b0;
    WE   <= 1'b1;
    @(negedge CLK);
    WE   <= 1'b0;
    wait_cycles(24);
    request(FAST);
    wait_cycles(2);
    MODE <= 1'b1;
    WE   <= 1'b1;
    wait_cycles(2);
    WE   <= 1'b0;
    wait_cycles(8);

    // WE and SRCH together
    @(negedge CLK);
    WE   <= 1'b1;
    SRCH <= 1'b1;
    MODE <= 1'b1;
    @(negedge CLK);
    WE   <= 1'b0;
    SRCH <= 1'b0;
    MODE <= 1'b0;
    wait_cycles(10);

    // reset in the middle of a low-energy frame, then work again
    request(LOW);
    wait_cycles(12);
    reset_pulse();
    wait_cycles(2);
    operation(FAST, 0);
    operation(WRITE, 0);

    // random operations and gaps
    repeat (300) begin
      pick = $unsigned($random(seed)) % 3;
      gap  = ($unsigned($random(seed)) % 4 == 0) ? $unsigned($random(seed)) % 3 : 0;
      operation(pick == 0 ? WRITE : pick == 1 ? FAST : LOW, gap);
    end

    wait_cycles(4);
    if (check.checked < 1000)
      check.fail($sformatf("only %0d cycles checked", check.checked));
    $display("frames = %0d", check.frames);
    $display("cycles = %0d", check.checked);
    $display("unknown_outputs = %0d", check.unknown_outputs);
    $display("failures = %0d", check.failures);
    $finish;
  end

endmodule

`endif
