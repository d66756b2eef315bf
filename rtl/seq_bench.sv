// -----------------------------------------------------------------------------
// seq_bench.sv   self-checking testbench of the macro model
// -----------------------------------------------------------------------------

`timescale 1ps/1ps

// frame tables and sequencer checker, without the sequencer's own stimulus
`define SEQ_CHECK_ONLY
`include "rtl/seq_tb.sv"
`undef SEQ_CHECK_ONLY

module seq_bench;

  import seq_frames::*;

  localparam int    PERIOD  = 1250;
  localparam int    WORDS   = 16;
  localparam int    BITS    = 16;
  localparam string PATTERN = "tests/cases/search_pattern.txt";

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

  islqcam_model model (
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

  seq_check check (
    .CLK    (CLK),
    .RSTN   (RSTN),
    .MODE   (MODE),
    .SRCH   (SRCH),
    .WE     (WE),
    .PCS_S  (model.pcs_select),
    .PCC_S  (model.pcc_select),
    .FAST_O (model.fast),
    .WR_EN  (model.wr_en),
    .WL_EN  (model.wl_en),
    .PRE_N  (model.pre_n),
    .EVAL   (model.eval),
    .SAE    (model.sae),
    .CLR    (model.clr),
    .SL_EN  (model.sl_en),
    .VALID  (VALID)
  );

  always #(PERIOD / 2) CLK = ~CLK;

  // ---------------------------------------------------------------------------
  // Pattern
  // ---------------------------------------------------------------------------

  string words [$];
  string keys  [$];

  function automatic logic ternary(input string text);
    if (text.len() != BITS)
      return 1'b0;
    for (int index = 0; index < BITS; index++)
      if (text[index] != "0" && text[index] != "1" && text[index] != "X")
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic read_pattern();
    integer file;
    string  line, kind, bits, extra;
    int     number, fields;

    file = $fopen(PATTERN, "r");
    if (file == 0) begin
      check.fail($sformatf("cannot open %s", PATTERN));
      return;
    end

    number = 0;
    while ($fgets(line, file)) begin
      number++;
      for (int index = 0; index < line.len(); index++)
        if (line[index] == "#") begin
          line = line.substr(0, index - 1);
          break;
        end
      fields = $sscanf(line, "%s %s %s", kind, bits, extra);
      if (fields <= 0)
        continue;
      if (fields != 2 || !(kind == "word" || kind == "key") || !ternary(bits))
        check.fail($sformatf("%s line %0d: expected 'word BITS' or 'key BITS' with %0d of 0, 1 and X",
                             PATTERN, number, BITS));
      else if (kind == "word")
        words.push_back(bits);
      else
        keys.push_back(bits);
    end
    $fclose(file);

    if (words.size() != WORDS)
      check.fail($sformatf("%s: %0d words, expected %0d", PATTERN, words.size(), WORDS));
    if (keys.size() == 0)
      check.fail($sformatf("%s: no keys", PATTERN));
  endtask

  // ternary strings to pin levels, bit 15 first
  function automatic logic [15:0] data_bits(input string text);
    for (int index = 0; index < BITS; index++)
      data_bits[index] = text[BITS - 1 - index] == "1";
  endfunction

  function automatic logic [15:0] care_bits(input string text);
    for (int index = 0; index < BITS; index++)
      care_bits[index] = text[BITS - 1 - index] != "X";
  endfunction

  // ---------------------------------------------------------------------------
  // Expected matches
  // ---------------------------------------------------------------------------

  // words as the testbench has written them
  string stored [WORDS];

  function automatic logic [WORDS-1:0] expected_match(input string key);
    for (int word = 0; word < WORDS; word++) begin
      expected_match[word] = 1'b1;
      for (int index = 0; index < BITS; index++)
        if (stored[word][index] != "X" && key[index] != "X" && stored[word][index] != key[index])
          expected_match[word] = 1'b0;
    end
  endfunction

  // one entry for each search in flight, taken at its VALID
  logic [WORDS-1:0] pending_match [$];
  logic             pending_low   [$];
  string            pending_name  [$];

  int low_checked  = 0;
  int fast_checked = 0;

  always @(posedge VALID)
    if (pending_match.size() == 0) begin
      check.fail("VALID without a search");
    end else begin
      logic [WORDS-1:0] expected;
      string            name;
      expected = pending_match.pop_front();
      name     = pending_name.pop_front();
      if (pending_low.pop_front())
        low_checked++;
      else
        fast_checked++;
      if (MATCH !== expected)
        check.fail($sformatf("%s: MATCH %b, expected %b", name, MATCH, expected));
    end

  // MATCH is held from one sense to the next.
  realtime sae_time    = 0;
  realtime sense_delay = 0;

  always @(posedge model.sae) begin
    sae_time    = $realtime;
    sense_delay = 1000.0 * (model.fast ? model.MATCH_DELAY_FAST : model.MATCH_DELAY_LOW);
  end

  always @(MATCH)
    if ($realtime - sae_time - sense_delay > 1.0 || $realtime - sae_time - sense_delay < -1.0)
      check.fail($sformatf("MATCH changed %.0f ps after SAE, expected %.0f ps",
                           $realtime - sae_time, sense_delay));

  // ---------------------------------------------------------------------------
  // Stimulus
  // ---------------------------------------------------------------------------

  integer      seed       = 11;
  logic [15:0] key_levels = '0;
  int          writes     = 0;

  function automatic string random_ternary();
    string text = "";
    for (int index = 0; index < BITS; index++)
      case ($unsigned($random(seed)) % 3)
        0:       text = {text, "0"};
        1:       text = {text, "1"};
        default: text = {text, "X"};
      endcase
    return text;
  endfunction

  task automatic wait_cycles(input int count);
    repeat (count) @(negedge CLK);
  endtask

  // Inputs are set up half a cycle before the edge that takes the request
  // and held one cycle. After it, the key and mode pins are scrambled,
  // because the key latch and the sequencer must hold what they took.
  task automatic request_write(input int address, input string content);
    @(negedge CLK);
    WE    <= 1'b1;
    WADDR <= address;
    WDATA <= data_bits(content);
    WCARE <= care_bits(content);
    @(negedge CLK);
    WE    <= 1'b0;
    MODE  <= $random(seed);
    KEY   <= $random(seed);
    KMASK <= $random(seed);
  endtask

  // A masked key bit leaves KEY at the level of the last search, as in the
  // transistor benches. The write pins are scrambled too, because no word
  // line rises in a search.
  task automatic request_search(input int index, input logic low);
    string key = keys[index];
    @(negedge CLK);
    for (int bit_index = 0; bit_index < BITS; bit_index++)
      if (key[BITS - 1 - bit_index] != "X")
        key_levels[bit_index] = key[BITS - 1 - bit_index] == "1";
    SRCH  <= 1'b1;
    MODE  <= low;
    KEY   <= key_levels;
    KMASK <= ~care_bits(key);
    WADDR <= $random(seed);
    WDATA <= $random(seed);
    WCARE <= $random(seed);
    pending_match.push_back(expected_match(key));
    pending_low.push_back(low);
    if (low)
      pending_name.push_back($sformatf("low-energy search, key %0d", index));
    else
      pending_name.push_back($sformatf("fast search, key %0d", index));
    @(negedge CLK);
    SRCH  <= 1'b0;
    MODE  <= $random(seed);
    KEY   <= $random(seed);
    KMASK <= $random(seed);
    WDATA <= $random(seed);
  endtask

  // One operation, followed by the given number of idle cycles.
  task automatic write_word(input int address, input string content, input int gap);
    request_write(address, content);
    stored[address] = content;
    writes++;
    wait_cycles(WRITE_CYCLES - 2 + gap);
  endtask

  task automatic search(input int index, input logic low, input int gap);
    int length = low ? LOW_CYCLES : FAST_CYCLES;
    if (!low && !check.fast_held)
      length++;
    request_search(index, low);
    wait_cycles(length - 2 + gap);
  endtask

  task automatic every_key(input logic low, input int gap);
    for (int index = 0; index < keys.size(); index++)
      search(index, low, gap);
  endtask

  // A search cut short by reset never reaches VALID, so its entry goes.
  task automatic reset_pulse();
    @(negedge CLK);
    RSTN <= 1'b0;
    @(negedge CLK);
    check.check_reset();
    RSTN <= 1'b1;
    pending_match.delete();
    pending_low.delete();
    pending_name.delete();
  endtask

  initial begin
    int    pick, address;
    string content;

    read_pattern();

    // reset
    repeat (3) @(negedge CLK);
    check.check_reset();
    RSTN <= 1'b1;
    wait_cycles(3);

    if (words.size() == WORDS && keys.size() > 0) begin

      // every word, back to back
      for (int word = 0; word < WORDS; word++)
        write_word(word, words[word], 0);

      // every key in each mode, back to back
      every_key(1'b0, 0);
      every_key(1'b1, 0);

      // every key in both modes, a fast search right after each low-energy one
      for (int index = 0; index < keys.size(); index++) begin
        search(index, 1'b1, 0);
        search(index, 1'b0, 0);
      end

      // spaced operations
      for (int index = 0; index < keys.size(); index++) begin
        search(index, index % 2, 1 + index % 3);
        search(index, !(index % 2), 2);
      end

      // words rewritten between searches of alternating modes, then restored
      for (int word = 0; word < WORDS; word++) begin
        write_word(word, words[(word + 5) % WORDS], word % 2);
        search(word % keys.size(), word % 2, 0);
        search((word + 3) % keys.size(), !(word % 2), 0);
      end
      for (int word = 0; word < WORDS; word++)
        write_word(word, words[word], 0);

      // mode changes between operations
      search(0, 1'b1, 0);
      write_word(3, words[3], 0);
      search(1, 1'b0, 0);
      search(2, 1'b1, 0);
      write_word(7, words[7], 1);
      search(3, 1'b1, 0);
      search(4, 1'b0, 0);
      search(5, 1'b0, 3);
      search(6, 1'b1, 0);
      search(7, 1'b1, 0);
      search(0, 1'b0, 0);

      // reset in the middle of a low-energy search, before SAE
      request_search(2, 1'b1);
      wait_cycles(6);
      reset_pulse();
      wait_cycles(2);

      // the words are kept through reset
      every_key(1'b0, 0);
      every_key(1'b1, 0);

      // reset in a write frame before its word line rises, so the word stays
      request_write(0, words[1]);
      reset_pulse();
      wait_cycles(2);
      every_key(1'b1, 0);
      every_key(1'b0, 1);

      // random words, keys, modes and gaps
      for (int count = 0; count < 200; count++) begin
        pick = $unsigned($random(seed)) % 8;
        if (pick == 0) begin
          address = $unsigned($random(seed)) % WORDS;
          if ($unsigned($random(seed)) % 2)
            content = random_ternary();
          else
            content = words[$unsigned($random(seed)) % WORDS];
          write_word(address, content, $unsigned($random(seed)) % 3);
        end else begin
          search($unsigned($random(seed)) % keys.size(), pick % 2,
                 ($unsigned($random(seed)) % 4 == 0) ? $unsigned($random(seed)) % 3 : 0);
        end
      end

    end
    wait_cycles(4);

    // counts against the model
    if (pending_match.size() != 0)
      check.fail($sformatf("%0d searches without VALID", pending_match.size()));
    if (model.low_searches != low_checked || model.fast_searches != fast_checked)
      check.fail($sformatf("model counted %0d low-energy and %0d fast searches, %0d and %0d checked",
                           model.low_searches, model.fast_searches, low_checked, fast_checked));
    if (model.writes != writes)
      check.fail($sformatf("model counted %0d writes, %0d made", model.writes, writes));
    if (low_checked < 2 * keys.size() || fast_checked < 2 * keys.size())
      check.fail($sformatf("only %0d low-energy and %0d fast searches checked",
                           low_checked, fast_checked));

    $display("frames = %0d", check.frames);
    $display("cycles = %0d", check.checked);
    $display("searches = %0d", low_checked + fast_checked);
    $display("writes = %0d", writes);
    $display("unknown_outputs = %0d", check.unknown_outputs);
    if (model.low_searches > 0)
      $display("energy_le_pj = %.3f", model.low_energy_pj / model.low_searches);
    if (model.fast_searches > 0)
      $display("energy_fast_pj = %.3f", model.fast_energy_pj / model.fast_searches);
    if (model.writes > 0)
      $display("energy_write_pj = %.3f", model.write_energy_pj / model.writes);
    $display("energy_total_pj = %.3f", model.total_energy_pj);
    $display("failures = %0d", check.failures);
    $finish;
  end

endmodule
