// kowsar_ctrl bench: phases, codes and clear around the real-number model
`timescale 1ns / 1ps

module kowsar_ctrl_tb;

  localparam real HALF = 20.833;
  localparam real LSB = 2.4 / 256.0;
  localparam real SETTLE = 10.0;
  localparam int  REPORT_LIMIT = 20;
  localparam int  HOLD_CYCLES = 24;

  logic       clk = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       dec;
  logic       track, cmp_clk, az, c1_track, xfer, refresh, clear, done;
  logic [7:0] dac, code;

  kowsar_ctrl dut (.*);

  always #(HALF) clk = ~clk;

  // model with ideal blocks, no offset and no noise
  // The FIR is held in clear while known answers are checked, so each code
  // depends on its own input alone.
  localparam real TOP_GAIN = 0.9;
  localparam real ZERO = 256.0 / 272.0;

  real  vin = 0.0;
  logic hold_clear = 1'b1;

  kowsar_model analog (
    .vin(vin), .track(track), .dac(dac), .cmp_clk(cmp_clk),
    .c1_track(c1_track), .clear(clear | hold_clear), .dec(dec)
  );

  initial begin
    for (int index = 0; index < 8; index++)
      analog.weight[index] = 2.0 ** index;
    analog.weight_dummy      = 1.0;
    analog.reference         = 1.2;
    analog.top_gain          = TOP_GAIN;
    analog.zero              = ZERO;
    analog.fir_offset        = 0.0;
    analog.comparator_offset = 0.0;
    analog.comparator_noise  = 0.0;
    analog.input_noise       = 0.0;
    analog.feedback_noise    = 0.0;
    analog.seed              = 1;
  end

  // check bookkeeping
  int failures = 0;
  int passes = 0;

  function automatic void check(string name, logic [7:0] got, logic [7:0] want);
    if (got === want) begin
      passes++;
      return;
    end
    failures++;
    if (failures <= REPORT_LIMIT)
      $display("FAIL %0.1f ns: %s = %0d, expected %0d", $realtime, name, got, want);
  endfunction

  // input stimulus, -1 marks an input checked only against the ideal code
  real input_volts[$];
  int  input_codes[$];

  function automatic void add_input(real volts, int known_code = -1);
    input_volts.push_back(volts);
    input_codes.push_back(known_code);
  endfunction

  function automatic int ideal_code(real volts);
    real steps = volts / LSB;
    int  code_value = $rtoi(steps + 1000.0) - 1000 + 128;
    return code_value < 0 ? 0 : code_value > 255 ? 255 : code_value;
  endfunction

  // expected sequence
  // The controller leaves reset at the second rising edge after release
  // (two-flop synchronizer) and holds for HOLD_CYCLES, so k0 of the first
  // conversion starts at edge HOLD_CYCLES + 2 and k1 at the edge after it.
  localparam int FIRST_K0 = HOLD_CYCLES + 2;
  localparam int FIRST_DONE = FIRST_K0 + 11;

  logic       held;
  logic       in_hold;
  logic       hold_refresh;
  int         edges_since_release;
  int         k;
  logic       expect_clear;
  logic [7:0] trial_words[8];
  real        effective;
  logic [7:0] expect_code;
  logic [7:0] last_code;
  logic       have_last_code = 1'b0;
  int         known_code;
  int         conversions_checked = 0;
  int         known_checked = 0;

  assign held = !rst_n || pd;
  assign in_hold = !held && edges_since_release < FIRST_K0;
  assign hold_refresh = !held && edges_since_release >= 3 && edges_since_release < FIRST_K0;

  function automatic void start_conversion(logic after_release);
    logic [7:0] word = 8'd0;
    real        volts = input_volts.size() ? input_volts.pop_front() : 0.0;

    known_code = input_codes.size() ? input_codes.pop_front() : -1;
    vin = volts;
    expect_clear = after_release || (have_last_code && (last_code == 8'd0 || last_code == 8'd255));

    // The model's ideal: the SAR resolves the input less the fed-back
    // residue, a*Vres[n-1]/g.
    if (!expect_clear && !hold_clear)
      volts -= ZERO / TOP_GAIN * analog.residue;
    effective = volts;
    for (int t = 0; t < 8; t++) begin
      trial_words[t] = word | (8'h80 >> t);
      if (volts >= (real'(trial_words[t]) - 128.0) * LSB)
        word = trial_words[t];
    end
    expect_code = word;
  endfunction

  // edge counts over one conversion, to catch glitches between samples
  int cmp_rises, refresh_rises, az_rises, c1_rises, done_rises;
  int track_falls, xfer_falls, clear_falls;

  always @(posedge cmp_clk)  cmp_rises++;
  always @(posedge refresh)  refresh_rises++;
  always @(posedge az)       az_rises++;
  always @(posedge c1_track) c1_rises++;
  always @(posedge done)     done_rises++;
  always @(negedge track)    track_falls++;
  always @(negedge xfer)     xfer_falls++;
  always @(negedge clear)    clear_falls++;

  function automatic void clear_counts();
    {cmp_rises, refresh_rises, az_rises, c1_rises, done_rises} = '0;
    {track_falls, xfer_falls, clear_falls} = '0;
  endfunction

  function automatic void check_counts();
    check("cmp_clk rises", cmp_rises, 8);
    check("refresh rises", refresh_rises, 8);
    check("az rises", az_rises, 1);
    check("c1_track rises", c1_rises, 1);
    check("done rises", done_rises, 1);
    check("track falls", track_falls, 1);
    check("xfer falls", xfer_falls, 1);
    check("clear falls", clear_falls, expect_clear);
  endfunction

  // The hold refreshes in every cycle but its first, and nothing else moves.
  int holds_checked = 0;

  function automatic void check_hold_counts();
    check("hold refresh rises", refresh_rises, HOLD_CYCLES - 1);
    check("hold cmp_clk rises", cmp_rises, 0);
    check("hold az rises", az_rises, 0);
    check("hold c1_track rises", c1_rises, 0);
    check("hold done rises", done_rises, 0);
    check("hold track falls", track_falls, 0);
    holds_checked++;
  endfunction

  // latency from release to the first done, in rising clock edges
  logic waiting_first_done = 1'b0;
  int   latencies_checked = 0;

  always @(posedge held) waiting_first_done = 1'b1;

  always @(posedge done)
    if (waiting_first_done) begin
      waiting_first_done = 1'b0;
      check("first done edge", edges_since_release, FIRST_DONE);
      latencies_checked++;
    end

  // The first edge or assertion while held starts the sequence again.
  logic in_reset = 1'b0;

  always @(posedge clk or posedge held)
    if (held) begin
      if (!in_reset) begin
        in_reset = 1'b1;
        edges_since_release = 0;
        k = 0;
        have_last_code = 1'b0;
        start_conversion(1'b1);
        clear_counts();
      end
    end else begin
      in_reset = 1'b0;
      edges_since_release++;
      if (edges_since_release == FIRST_K0) begin
        check_hold_counts();
        clear_counts();
      end
      if (edges_since_release > FIRST_K0) begin
        k = (k == 11) ? 0 : k + 1;
        if (k == 0) begin
          check_counts();
          start_conversion(1'b0);
          clear_counts();
        end
      end
    end

  // code at k11
  always @(posedge clk) begin
    #(SETTLE);
    if (!held && edges_since_release > FIRST_K0 && k == 11) begin
      if (known_code >= 0) begin
        check("known code", code, known_code[7:0]);
        known_checked++;
      end
      check("ideal code", code, ideal_code(effective));
      conversions_checked++;
      last_code = code;
      have_last_code = 1'b1;
    end
  end

  // phases against the conversion timing table, once in each half cycle
  function automatic void check_phases(logic low_half);
    logic trials = k >= 2 && k <= 9;

    check("track", track, k <= 1);
    check("xfer", xfer, k <= 1);
    check("clear", clear, k <= 1 && expect_clear);
    check("az", az, k >= 2 && k <= 10);
    check("c1_track", c1_track, (k >= 2 && k <= 10) || (k == 11 && !low_half));
    check("refresh", refresh, (trials || hold_refresh) && !low_half);
    check("cmp_clk", cmp_clk, trials && low_half);
    check("done", done, k == 11 && !in_hold);
    if (trials)
      check("dac", dac, trial_words[k - 2]);
    else if (k >= 10)
      check("dac", dac, expect_code);
    if (k == 11)
      check("code", code, expect_code);
    else if (have_last_code)
      check("code", code, last_code);
  endfunction

  always @(posedge clk) begin
    #(SETTLE);
    check_phases(1'b0);
  end

  always @(negedge clk) begin
    #(SETTLE);
    check_phases(1'b1);
  end

  // reset values, checked before the next clock edge
  task automatic check_reset_values(string cause);
    #5;
    check({cause, " track"}, track, 1'b1);
    check({cause, " xfer"}, xfer, 1'b1);
    check({cause, " clear"}, clear, 1'b1);
    check({cause, " az"}, az, 1'b0);
    check({cause, " c1_track"}, c1_track, 1'b0);
    check({cause, " refresh"}, refresh, 1'b0);
    check({cause, " cmp_clk"}, cmp_clk, 1'b0);
    check({cause, " done"}, done, 1'b0);
  endtask

  task automatic wait_conversions(int count);
    repeat (count * 12) @(posedge clk);
  endtask

  // stimulus
  int seed = 7;

  initial begin
    // known answers, with each end code followed by mid-scale
    add_input(0.0, 128);
    add_input(0.0047, 128);
    add_input(-0.004, 127);
    add_input(1.25, 255);
    add_input(0.001, 128);
    add_input(-1.25, 0);
    add_input(0.0, 128);
    add_input(1.19, 254);
    add_input(-1.19, 1);
    add_input(1.08, 243);
    add_input(-1.08, 12);
    add_input(0.5, 181);
    add_input(-0.7, 53);
    add_input((127.0 + 0.25) * LSB, 255);
    add_input((-128.0 + 0.25) * LSB, 0);
    add_input(0.2, 149);
    for (int i = 0; i < 24; i++)
      add_input((int'($unsigned($random(seed)) % 2600) - 1300) * 1.0e-3);

    #1 rst_n = 1'b0;
    repeat (3) @(posedge clk);
    #7 rst_n = 1'b1;
    wait_conversions(43);

    // power-down in the middle of the trials
    repeat (5) @(posedge clk);
    add_input(0.3);
    add_input(1.3, 255);
    add_input(0.0, 128);
    #3 pd = 1'b1;
    check_reset_values("pd");
    repeat (4) @(posedge clk);
    #5 pd = 1'b0;
    wait_conversions(7);

    // asynchronous reset in a high half, then overrange low
    repeat (7) @(posedge clk);
    add_input(-1.0);
    add_input(-1.3, 0);
    add_input(-0.01, 126);
    add_input(0.62, 194);
    #4 rst_n = 1'b0;
    check_reset_values("rst_n");
    repeat (2) @(negedge clk);
    #3 rst_n = 1'b1;
    wait_conversions(7);

    // FIR on from a reset, with an overrange among random inputs
    repeat (3) @(posedge clk);
    for (int i = 0; i < 12; i++)
      add_input((int'($unsigned($random(seed)) % 2200) - 1100) * 1.0e-3);
    add_input(1.3, 255);
    add_input(0.0, 128);
    for (int i = 0; i < 14; i++)
      add_input((int'($unsigned($random(seed)) % 200) - 100) * 1.0e-4);
    #4 rst_n = 1'b0;
    hold_clear = 1'b0;
    check_reset_values("rst_n, FIR on");
    repeat (2) @(negedge clk);
    #3 rst_n = 1'b1;
    wait_conversions(31);

    if (conversions_checked < 40 || known_checked < 20 || holds_checked < 4 || latencies_checked < 4) begin
      failures++;
      $display("FAIL only %0d conversions, %0d known answers, %0d holds and %0d latencies checked",
               conversions_checked, known_checked, holds_checked, latencies_checked);
    end
    $display("%0d conversions checked, %0d against known answers", conversions_checked, known_checked);
    $display("%0d holds checked, first done %0d rising clock edges after each release",
             holds_checked, FIRST_DONE);
`ifdef GATES
    $display("gate_failures = %0d", failures);
`else
    $display("failures = %0d", failures);
`endif
    $display("%0d passed, %0d failed", passes, failures);
    $finish;
  end

  // Bound the run by cycles so a hung sequence still ends.
  initial begin
    repeat (12 * 130) @(posedge clk);
    $fatal(1, "bench ran past its cycle limit");
  end

endmodule
