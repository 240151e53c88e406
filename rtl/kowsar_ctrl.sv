// Kowsar conversion controller. A phase counter runs the twelve clock
// cycles k0..k11 of one conversion: tracking and FIR transfer in k0 and k1,
// eight SAR trials in k2..k9 whose decisions are taken at each next rising
// edge, then the residue hold with the code and done in k11. After every
// release of rst_n or pd the controller first holds for HOLD_CYCLES with the
// FIR cleared and the CMFB refreshed in every cycle, so the first code that
// carries done is already valid. Every phase output comes from a flop, or
// from one gate of a flop and the clock, so the analog blocks never see a
// glitch.

module kowsar_ctrl #(
  // Two conversions: 23 refreshes take the common mode from the rail to
  // within 5 mV, and they cover the OTA's wake-up after pd.
  parameter int HOLD_CYCLES = 24
) (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       dec,
  output logic       track,
  output logic [7:0] dac,
  output logic       cmp_clk,
  output logic       az,
  output logic       c1_track,
  output logic       xfer,
  output logic       refresh,
  output logic       clear,
  output logic [7:0] code,
  output logic       done
);

  // reset synchronizer
  logic       reset_request_n;
  logic [1:0] reset_sync;
  logic       reset_n;

  assign reset_request_n = rst_n & ~pd;

  always_ff @(posedge clk or negedge reset_request_n)
    if (!reset_request_n) reset_sync <= 2'b00;
    else                  reset_sync <= {reset_sync[0], 1'b1};

  assign reset_n = reset_sync[1];

  // start-up hold
  logic [5:0] hold_count;
  logic       holding;

  assign holding = hold_count != 6'd0;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n)     hold_count <= 6'(HOLD_CYCLES);
    else if (holding) hold_count <= hold_count - 6'd1;

  // phase counter, parked at k0 through the hold
  logic [3:0] phase;
  logic [3:0] next_phase;

  always_comb
    if (holding)             next_phase = 4'd0;
    else if (phase >= 4'd11) next_phase = 4'd0;
    else                     next_phase = phase + 4'd1;

  // trial bit, one-hot over k2..k9
  logic [7:0] trial;

  always_comb
    if (phase >= 4'd2 && phase <= 4'd9) trial = 8'h80 >> (phase - 4'd2);
    else                                trial = 8'd0;

  // Reset leaves code at 0, so the hold and the first conversion after it
  // clear the FIR exactly as an overrange code does.
  logic overrange;

  assign overrange = (code == 8'd0) || (code == 8'd255);

  // rising-edge phases
  logic compare_enable;

  always_ff @(posedge clk or negedge reset_n)
    if (!reset_n) begin
      phase          <= 4'd0;
      track          <= 1'b1;
      clear          <= 1'b1;
      az             <= 1'b0;
      compare_enable <= 1'b0;
      dac            <= 8'd0;
      code           <= 8'd0;
      done           <= 1'b0;
    end else begin
      phase          <= next_phase;
      track          <= next_phase <= 4'd1;
      clear          <= next_phase <= 4'd1 && overrange;
      az             <= next_phase >= 4'd2 && next_phase <= 4'd10;
      compare_enable <= next_phase >= 4'd2 && next_phase <= 4'd9;
      done           <= next_phase == 4'd11;

      if (next_phase == 4'd2)
        dac <= 8'h80;
      else if (compare_enable)
        dac <= (dac & ~trial) | (dec ? trial : 8'd0) | (trial >> 1);

      if (next_phase == 4'd11)
        code <= dac;
    end

  // falling-edge phases
  logic refresh_enable;
  logic c1_hold;

  always_ff @(negedge clk or negedge reset_n)
    if (!reset_n) begin
      refresh_enable <= 1'b0;
      c1_hold        <= 1'b0;
    end else begin
      refresh_enable <= (phase >= 4'd1 && phase <= 4'd8) || hold_count > 6'd1;
      c1_hold        <= phase >= 4'd2 && phase <= 4'd10;
    end

  // gated phases
  // Each enable changes only while the clock level holds its gate off:
  // compare_enable after a rising edge, refresh_enable after a falling one.
  // az and c1_hold overlap by half a cycle at both ends, so c1_track holds
  // steady across the k2 fall and the k11 rise.
  assign cmp_clk  = ~clk & compare_enable;
  assign refresh  = clk & refresh_enable;
  assign c1_track = az | c1_hold;
  assign xfer     = track;

endmodule
