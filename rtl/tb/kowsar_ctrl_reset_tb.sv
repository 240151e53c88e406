// kowsar_ctrl reset bench: no output may be unknown once reset is asserted
`timescale 1ns / 1ps

module kowsar_ctrl_reset_tb;

  localparam real HALF = 20.833;
  localparam int  REPORT_LIMIT = 20;

  logic       clk = 1'b0;
  logic       clock_running = 1'b0;
  logic       rst_n = 1'b1;
  logic       pd = 1'b0;
  logic       dec = 1'bx;
  logic       track, cmp_clk, az, c1_track, xfer, refresh, clear, done;
  logic [7:0] dac, code;

  kowsar_ctrl dut (.*);

  always #(HALF) if (clock_running) clk = ~clk;

  // Comparator stand-in. Its latch powers up unknown and only takes a value
  // when cmp_clk first fires, as the transistor latch does.
  int seed = 11;

  always @(posedge cmp_clk)
    dec <= $random(seed) & 1;

  // unknown output bits, counted at each check
  int unknown_outputs = 0;
  int checks = 0;

  function automatic void check_known(string when);
    logic [25:0] outputs = {track, dac, cmp_clk, az, c1_track, xfer, refresh, clear, code, done};

    checks++;
    for (int i = 0; i < $bits(outputs); i++)
      if (outputs[i] === 1'bx || outputs[i] === 1'bz) begin
        unknown_outputs++;
        if (unknown_outputs <= REPORT_LIMIT)
          $display("UNKNOWN %0.1f ns (%s): outputs = %b", $realtime, when, outputs);
      end
  endfunction

  task automatic check_half_cycles(int count, string when);
    repeat (count) begin
      @(clk);
      #10 check_known(when);
    end
  endtask

  initial begin
    // reset with the clock stopped
    #3 rst_n = 1'b0;
    #5 check_known("reset, clock stopped");
    #20 check_known("reset, clock stopped");

    // clock starts inside reset
    clock_running = 1'b1;
    check_half_cycles(6, "reset, clock running");

    // release between edges
    #3 rst_n = 1'b1;
    check_half_cycles(3 * 24, "after rst_n release");

    // power-down and release
    #2 pd = 1'b1;
    #5 check_known("power-down");
    check_half_cycles(8, "power-down");
    #4 pd = 1'b0;
    check_half_cycles(2 * 24, "after pd release");

    // both at once, released apart
    #6 rst_n = 1'b0;
    pd = 1'b1;
    #5 check_known("rst_n and pd");
    check_half_cycles(4, "rst_n and pd");
    rst_n = 1'b1;
    check_half_cycles(4, "pd alone");
    pd = 1'b0;
    check_half_cycles(2 * 24, "after both released");

    // clock stopped in a low half, reset asserted and released while it stands
    @(negedge clk) clock_running = 1'b0;
    #7 rst_n = 1'b0;
    #5 check_known("reset, clock stopped again");
    #30 rst_n = 1'b1;
    #5 check_known("released, clock stopped");
    #30 clock_running = 1'b1;
    check_half_cycles(2 * 24, "after release with the clock stopped");

    // one-cycle rst_n pulse
    @(negedge clk) #3 rst_n = 1'b0;
    check_half_cycles(2, "one-cycle reset");
    rst_n = 1'b1;
    check_half_cycles(2 * 24, "after one-cycle reset");

    $display("%0d checks of %0d output bits", checks, 26);
`ifdef GATES
    $display("gate_unknown_outputs = %0d", unknown_outputs);
`else
    $display("unknown_outputs = %0d", unknown_outputs);
`endif
    $finish;
  end

  // Bound the run by cycles so a stopped clock still ends it.
  initial begin
    #(HALF * 2 * 12 * 30);
    $fatal(1, "reset bench ran past its cycle limit");
  end

endmodule
