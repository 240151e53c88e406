// Controller around the model: a tone, a ramp or a level, one code a line
`timescale 1ns / 1ps

module kowsar_model_tb;

  localparam real HALF = 20.833;
  localparam real FULL_SCALE = 2.4;

  logic       clk = 1'b0;
  logic       rst_n = 1'b0;
  logic       pd = 1'b0;
  logic       dec;
  logic       track, cmp_clk, az, c1_track, xfer, refresh, clear, done;
  logic [7:0] dac, code;
  logic       hold_clear = 1'b0;
  real        vin = 0.0;

  kowsar_ctrl controller (.*);

  kowsar_model analog (
    .vin(vin), .track(track), .dac(dac), .cmp_clk(cmp_clk),
    .c1_track(c1_track), .clear(clear | hold_clear), .dec(dec)
  );

  always #(HALF) clk = ~clk;

  // parameters
  function automatic real required(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "no +%s", name);
    return value;
  endfunction

  localparam int LEVEL = 0, TONE = 1, RAMP = 2;

  string stimulus_name;
  int    stimulus;
  string output_path;
  integer conversions;
  real level, amplitude, cycles, period, ramp_from, ramp_to;
  integer output_file;

  initial begin
    for (int index = 0; index < 8; index++)
      analog.weight[index] = required($sformatf("weight%0d", index));
    analog.weight_dummy      = required("weight_dummy");
    analog.reference         = required("reference");
    analog.top_gain          = required("top_gain");
    analog.zero              = required("zero");
    analog.fir_offset        = required("fir_offset");
    analog.comparator_offset = required("comparator_offset");
    analog.comparator_noise  = required("comparator_noise");
    analog.input_noise       = required("input_noise");
    analog.feedback_noise    = required("feedback_noise");
    if (!$value$plusargs("seed=%d", analog.seed)) $fatal(1, "no +seed");
    if (!$value$plusargs("conversions=%d", conversions)) $fatal(1, "no +conversions");
    if (!$value$plusargs("out=%s", output_path)) $fatal(1, "no +out");
    if (!$value$plusargs("stimulus=%s", stimulus_name)) $fatal(1, "no +stimulus");
    hold_clear = $test$plusargs("hold_clear");
    if (stimulus_name == "level") begin
      stimulus = LEVEL;
      level = required("level");
    end else if (stimulus_name == "tone") begin
      stimulus = TONE;
      amplitude = required("amplitude");
      cycles    = required("cycles");
      period    = required("period");
    end else if (stimulus_name == "ramp") begin
      stimulus = RAMP;
      ramp_from = required("from");
      ramp_to   = required("to");
    end else
      $fatal(1, "unknown stimulus %s", stimulus_name);
    output_file = $fopen(output_path, "w");
    if (output_file == 0) $fatal(1, "cannot write %s", output_path);
  end

  // Input for conversion n, set as its tracking starts. The tone's phase
  // steps by conversions, not by time, so a whole number of cycles in a
  // period of conversions stays coherent whatever the clock.
  integer started = 0;

  function automatic real input_volts(integer index);
    case (stimulus)
      LEVEL:   return level * FULL_SCALE;
      TONE:    return amplitude * FULL_SCALE / 2.0 * $sin(2.0 * 3.14159265358979 * cycles * index / period);
      default: return (ramp_from + (ramp_to - ramp_from) * index / conversions) * FULL_SCALE;
    endcase
  endfunction

  always @(posedge track) begin
    vin = input_volts(started);
    started++;
  end

  // codes
  integer written = 0;

  always @(posedge done) begin
    #1;
    $fdisplay(output_file, "%0d", code);
    written++;
    if (written == conversions) begin
      $fclose(output_file);
      $finish;
    end
  end

  initial begin
    #(10 * HALF) rst_n = 1'b1;
  end

endmodule
