// Real-number model of the TAUSH threshold detector, its parameters read from a file.
`timescale 1ns / 1ps

module taush_model #(
  parameter string PARAMS = "taush_params.txt"
) (
  input  real  vsense,  // V, at the pin
  input  real  vref,    // V, at the pin
  input  logic clk,     // high tracks, the falling edge samples
  input  logic en,
  input  logic noisy,   // kT/C and preamp noise on each sample
  output logic out
);

  // PARAMETERS
  // Levels are the reference levels of the three-point tables. Trip points are on the held difference, so
  // the pedestals move the input trip points as the level changes.
  typedef enum int {
    LEVEL_LOW, LEVEL_MID, LEVEL_HIGH,
    UPPER_LOW, UPPER_MID, UPPER_HIGH,              // V
    LOWER_LOW, LOWER_MID, LOWER_HIGH,              // V
    PEDESTAL_SENSE_LOW, PEDESTAL_SENSE_MID, PEDESTAL_SENSE_HIGH, // V, held less input
    PEDESTAL_REF_LOW, PEDESTAL_REF_MID, PEDESTAL_REF_HIGH,
    DROOP_SENSE, DROOP_REF,                        // V/s
    HOLD_READ,                                     // s into hold, where the pedestal was read
    HOLD_END,                                      // s into hold, the end of the hold phase
    KTC_RMS,                                       // V, one hold capacitor
    INPUT_NOISE_RMS,                               // V, preamp, input-referred
    RISE_FIXED, RISE_TAU, RISE_KNEE,               // s, s, V
    FALL_FIXED, FALL_TAU, FALL_KNEE,
    FAR_RISE, FAR_FALL,                            // s, extra delay after a far sample
    NEAR_DISTANCE, FAR_DISTANCE,                   // V, previous sample from the trip point crossed
    SEED,
    NAMES
  } name_t;

  real value [0:NAMES-1];
  integer seed;

  function automatic int index_of(input string key);
    name_t name;
    name = name.first();
    for (int i = 0; i < NAMES; i++) begin
      if (name.name() == key) return i;
      name = name.next();
    end
    return -1;
  endfunction

  // Every name must be given exactly once with a number, so a short or garbled file stops the run.
  initial begin : read_parameters
    integer file, fields, index, seen [0:NAMES-1];
    string line, key;
    real number;
    name_t name;
    for (int i = 0; i < NAMES; i++) seen[i] = 0;
    file = $fopen(PARAMS, "r");
    if (file == 0) $fatal(1, "taush_model: cannot open %s", PARAMS);
    while ($fgets(line, file) != 0) begin
      if (line.len() < 2 || line.substr(0, 0) == "#") continue;
      fields = $sscanf(line, "%s %f", key, number);
      if (fields != 2) $fatal(1, "taush_model: unreadable line in %s: %s", PARAMS, line);
      index = index_of(key);
      if (index < 0) $fatal(1, "taush_model: unknown parameter %s in %s", key, PARAMS);
      value[index] = number;
      seen[index]++;
    end
    $fclose(file);
    name = name.first();
    for (int i = 0; i < NAMES; i++) begin
      if (seen[i] != 1) $fatal(1, "taush_model: %s given %0d times in %s", name.name(), seen[i], PARAMS);
      name = name.next();
    end
    seed = $rtoi(value[SEED]);
  end

  // EQUATIONS
  // Through the three levels
  function automatic real level_table(input real x, input int first);
    real x0, x1, x2;
    x0 = value[LEVEL_LOW];
    x1 = value[LEVEL_MID];
    x2 = value[LEVEL_HIGH];
    return value[first] * (x - x1) * (x - x2) / ((x0 - x1) * (x0 - x2))
         + value[first + 1] * (x - x0) * (x - x2) / ((x1 - x0) * (x1 - x2))
         + value[first + 2] * (x - x0) * (x - x1) / ((x2 - x0) * (x2 - x1));
  endfunction

  function automatic real gaussian(input real rms);
    return rms * $dist_normal(seed, 0, 1000000) * 1.0e-6;
  endfunction

  // Regenerative decision: fixed part plus tau ln(1 + knee / overdrive)
  function automatic real decision_time(input real fixed, input real tau, input real knee, input real overdrive);
    return fixed + tau * $ln(1.0 + knee / overdrive);
  endfunction

  // Share of the far-end recovery, none at the near distance and all of it at the far one
  function automatic real far_share(input real distance);
    real share;
    share = (distance - value[NEAR_DISTANCE]) / (value[FAR_DISTANCE] - value[NEAR_DISTANCE]);
    return share < 0.0 ? 0.0 : (share > 1.0 ? 1.0 : share);
  endfunction

  // Held value at a time t into hold, as the pedestal and droop give it
  function automatic real held(input real vin, input int pedestal, input real droop, input real t);
    return vin + level_table(vin, pedestal) + droop * (t - value[HOLD_READ]);
  endfunction

  // SAMPLE AND DECIDE
  // The decision is taken on the held difference at HOLD_READ into hold. Droop after that moves
  // the held nodes but not the decision, and held_difference_end shows it.
  logic state = 1'b0;
  real difference, previous = 0.0, threshold, delay, held_difference_end;

  initial out = 1'b0;

  always @(negedge en) begin
    state = 1'b0;
    out <= 1'b0;
  end

  always @(negedge clk) if (en) begin
    difference = held(vsense, PEDESTAL_SENSE_LOW, value[DROOP_SENSE], value[HOLD_READ])
               - held(vref, PEDESTAL_REF_LOW, value[DROOP_REF], value[HOLD_READ]);
    held_difference_end = difference + (value[DROOP_SENSE] - value[DROOP_REF]) * (value[HOLD_END] - value[HOLD_READ]);
    if (noisy) difference = difference + gaussian(value[KTC_RMS]) - gaussian(value[KTC_RMS])
                          + gaussian(value[INPUT_NOISE_RMS]);

    if (!state && difference > level_table(vref, UPPER_LOW)) begin
      threshold = level_table(vref, UPPER_LOW);
      delay = decision_time(value[RISE_FIXED], value[RISE_TAU], value[RISE_KNEE], difference - threshold)
            + far_share(threshold - previous) * value[FAR_RISE];
      state = 1'b1;
      out <= #(delay * 1.0e9) 1'b1;
    end else if (state && difference < level_table(vref, LOWER_LOW)) begin
      threshold = level_table(vref, LOWER_LOW);
      delay = decision_time(value[FALL_FIXED], value[FALL_TAU], value[FALL_KNEE], threshold - difference)
            + far_share(previous - threshold) * value[FAR_FALL];
      state = 1'b0;
      out <= #(delay * 1.0e9) 1'b0;
    end
    previous = difference;
  end

endmodule
