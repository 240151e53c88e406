// kowsar_ctrl as d_cosim sees it in the converter benches
// The timescale must be set here, because without one the Icarus bridge in
// ngspice delivers no events. track, xfer and clear leave inverted, so that
// the 0 that d_cosim drives at the operating point is their reset value of 1.

`timescale 1ns / 1ps

module kowsar_ctrl_cosim (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       pd,
  input  logic       dec,
  output logic       track_n,
  output logic [7:0] dac,
  output logic       cmp_clk,
  output logic       az,
  output logic       c1_track,
  output logic       xfer_n,
  output logic       refresh,
  output logic       clear_n,
  output logic [7:0] code,
  output logic       done
);

  logic track;
  logic xfer;
  logic clear;

  kowsar_ctrl controller (
    .clk, .rst_n, .pd, .dec, .track, .dac, .cmp_clk, .az, .c1_track,
    .xfer, .refresh, .clear, .code, .done
  );

  assign track_n = ~track;
  assign xfer_n  = ~xfer;
  assign clear_n = ~clear;

endmodule
