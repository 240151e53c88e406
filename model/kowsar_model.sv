// Kowsar's analog side as real numbers, one conversion cycle-true to the
// controller. The top plates hold g*(vdac - vin) plus what the FIR leaves
// on them, a*Vres[n-1] and its offset, the comparator decides on them with
// its own offset and noise, and C1 takes their last value as the next
// residue. Each noise enters at the node where it is sampled.
`timescale 1ns / 1ps

module kowsar_model (
  input  real        vin,
  input  logic       track,
  input  logic [7:0] dac,
  input  logic       cmp_clk,
  input  logic       c1_track,
  input  logic       clear,
  output logic       dec = 1'b0
);

  // parameters, set by the bench before the first conversion
  real weight [8];           // bit weights in 1/256 of the sampling capacitance
  real weight_dummy;
  real reference;            // differential reference, V
  real top_gain;             // g = Csample/(Csample + Cparasitic + C1)
  real zero;                 // a, top plates after C1 rejoins per volt of residue
  real fir_offset;           // top plates at zero residue, V
  real comparator_offset;    // inp - inn at which dec rises, V
  real comparator_noise;     // rms per decision, V
  real input_noise;          // kT/C of the sampling capacitance, rms V
  real feedback_noise;       // OTA and C1 noise held on the top plates, rms V
  integer seed;

  function automatic real gaussian(real sigma);
    return sigma * $dist_normal(seed, 0, 1000000) / 1.0e6;
  endfunction

  // CDAC level of a word, referred to the input
  function automatic real dac_level(logic [7:0] word);
    real units = -weight_dummy;
    for (int index = 0; index < 8; index++)
      units += word[index] ? weight[index] : -weight[index];
    return reference * units / 256.0;
  endfunction

  // conversion state
  real  sampled_input;
  real  feedback;
  real  residue = 0.0;
  real  top_plates;
  logic clear_seen = 1'b0;

  function automatic real top_level(logic [7:0] word);
    return top_gain * (dac_level(word) - sampled_input) + feedback;
  endfunction

  always @(posedge clear) clear_seen = 1'b1;

  // sampling, at the fall of track
  // A clear leaves the OTA in unity gain, so the top plates start from the
  // FIR's offset alone and the old residue is dropped.
  always @(negedge track) begin
    sampled_input = vin + gaussian(input_noise);
    if (clear_seen || clear)
      feedback = fir_offset + gaussian(feedback_noise);
    else
      feedback = zero * residue + fir_offset + gaussian(feedback_noise);
    clear_seen = 1'b0;
  end

  // comparator, inp on topn and inn on topp
  always @(posedge cmp_clk) begin
    top_plates = top_level(dac);
    dec <= #2 (-top_plates - comparator_offset + gaussian(comparator_noise)) >= 0.0;
  end

  // residue, when C1 leaves the top plates
  always @(negedge c1_track)
    residue = top_level(dac);

endmodule
