// Testbench of the TAUSH model: clocked trip search, delay against overdrive and the noisy-ramp chatter record.
`timescale 1ns / 1ps

module taush_model_tb;

  real vsense = 0.25, vref = 0.25;
  logic clk = 1'b0, en = 1'b0, noisy = 1'b0;
  logic out;
  integer sample = 0;
  real sample_time = 0.0;

  taush_model dut (.vsense(vsense), .vref(vref), .clk(clk), .en(en), .noisy(noisy), .out(out));

  // CLOCK
  // Sample k is taken on the falling edge at k us, as in the transistor benches.
  always begin
    #500 clk = 1'b1;
    #500 clk = 1'b0;
    sample = sample + 1;
    sample_time = $realtime;
  end

  // Every read is a capture of OUT, 450 ns after its sampling edge, and an unknown value stops the run.
  task automatic read_out(output logic state);
    @(negedge clk);
    #450;
    if ($isunknown(out)) $fatal(1, "model: OUT is %b at %0t", out, $time);
    state = out;
  endtask

  // TRIP SEARCH
  // The same clocked bisection as the transistor benches: brackets of 0 to 25 mV (upper) and -25 mV to 0
  // (lower), widened to the 40 mV span when a search closes on an end it never tested, 0.1 mV resolution,
  // shared samples and restore samples, at most 60 samples.
  task automatic trip_search(input real reference, output real upper, output real lower, output integer faults);
    real span = 40.0e-3, bracket = 25.0e-3, resolution = 0.1e-3;
    real upper_lo, upper_hi, lower_lo, lower_hi, x;
    integer kind, target, upper_done, lower_done, samples;
    logic state;
    upper_lo = 0.0; upper_hi = bracket;
    lower_lo = -bracket; lower_hi = 0.0;
    upper_done = 0; lower_done = 0; faults = 0; samples = 0;
    kind = 0; target = 0;
    vref = reference;
    x = -span;
    vsense = reference + x;
    while (upper_done + lower_done < 2) begin
      read_out(state);
      samples++;
      if (kind == 0 && state != target) faults++;
      if (kind == 1) if (state) upper_hi = x; else upper_lo = x;
      if (kind == 2) if (!state) lower_lo = x; else lower_hi = x;
      if (upper_hi - upper_lo <= resolution) begin
        upper_done = 1;
        if (upper_hi == bracket) begin upper_hi = span; upper_done = 0; end
        if (upper_lo == 0.0) begin upper_lo = -span; upper_done = 0; end
      end
      if (lower_hi - lower_lo <= resolution) begin
        lower_done = 1;
        if (lower_hi == 0.0) begin lower_hi = span; lower_done = 0; end
        if (lower_lo == -bracket) begin lower_lo = -span; lower_done = 0; end
      end

      kind = 0;
      if (!state) begin
        if (!upper_done) begin kind = 1; x = (upper_lo + upper_hi) / 2; end
        else begin target = 1; x = span; end
      end else begin
        if (!lower_done) begin kind = 2; x = (lower_lo + lower_hi) / 2; end
        else begin target = 0; x = -span; end
      end
      vsense = reference + x;
      if (samples > 60) begin faults++; upper_done = 1; lower_done = 1; end
    end
    if (upper_hi >= span || upper_lo <= -span || lower_hi >= span || lower_lo <= -span) faults++;
    upper = (upper_lo + upper_hi) / 2;
    lower = (lower_lo + lower_hi) / 2;
    $display("model_trip vref=%0.4f upper_mv=%0.5f lower_mv=%0.5f samples=%0d faults=%0d",
             reference, upper * 1.0e3, lower * 1.0e3, samples, faults);
  endtask

  // DELAY AGAINST OVERDRIVE
  // One sample at the given source levels; the time from its sampling edge to the OUT edge is printed.
  task automatic timed_sample(input real sense, input real reference, input string direction, input string start,
                              input real overdrive);
    real edge_time;
    logic state;
    vsense = sense;
    vref = reference;
    @(negedge clk);
    edge_time = -1.0;
    fork
      begin @(out) edge_time = $realtime - sample_time; end
      #990;
    join_any
    disable fork;
    // An edge that has not come before the next sample is printed as none, and the run goes on to the chatter
    // record, which a detector without hysteresis must fail.
    if (edge_time < 0.0)
      $display("model_delay edge=%s start=%s overdrive_mv=%0.4f ns=none", direction, start, overdrive * 1.0e3);
    else
      $display("model_delay edge=%s start=%s overdrive_mv=%0.4f ns=%0.3f", direction, start, overdrive * 1.0e3, edge_time);
    #10;
  endtask

  // Waits for the next sampling edge with the sources set, so that the next sample holds them.
  task automatic set_sample(input real sense, input real reference);
    vsense = sense;
    vref = reference;
    @(negedge clk);
    #450;
    if ($isunknown(out)) $fatal(1, "model: OUT is %b at %0t", out, $time);
  endtask

  // CHATTER RECORD
  // A slow ramp through both trip points and back with the noise on, and the OUT edges counted each way.
  task automatic chatter(input real reference, input integer samples);
    integer rising = 0, falling = 0;
    logic state, last;
    real x, step;
    noisy = 1'b1;
    step = 80.0e-3 / (samples / 2);
    vref = reference;
    x = -40.0e-3;
    vsense = reference + x;
    read_out(last);
    for (int i = 0; i < samples; i++) begin
      x = (i < samples / 2) ? x + step : x - step;
      vsense = reference + x;
      read_out(state);
      if (state && !last) rising++;
      if (!state && last) falling++;
      last = state;
    end
    noisy = 1'b0;
    $display("model_chatter vref=%0.4f samples=%0d rising=%0d falling=%0d", reference, samples, rising, falling);
  endtask

  // RUN
  real upper_low, lower_low, upper_mid, lower_mid, upper_high, lower_high;
  real reference_low, reference_mid, reference_high;
  integer faults_low, faults_mid, faults_high, records;
  real overdrives [0:5];

  initial begin
    if (!$value$plusargs("low=%f", reference_low)) $fatal(1, "model: +low= missing");
    if (!$value$plusargs("mid=%f", reference_mid)) $fatal(1, "model: +mid= missing");
    if (!$value$plusargs("high=%f", reference_high)) $fatal(1, "model: +high= missing");
    if (!$value$plusargs("records=%d", records)) $fatal(1, "model: +records= missing");
    overdrives[0] = 0.1e-3; overdrives[1] = 0.3e-3; overdrives[2] = 1.0e-3;
    overdrives[3] = 3.0e-3; overdrives[4] = 10.0e-3; overdrives[5] = 50.0e-3;

    // EN rises before the first sample, as in the transistor benches
    #300 en = 1'b1;

    trip_search(reference_low, upper_low, lower_low, faults_low);
    trip_search(reference_high, upper_high, lower_high, faults_high);
    trip_search(reference_mid, upper_mid, lower_mid, faults_mid);

    set_sample(reference_mid - 40.0e-3, reference_mid);
    foreach (overdrives[i]) begin
      timed_sample(reference_mid + upper_mid + overdrives[i], reference_mid, "rising", "band", overdrives[i]);
      timed_sample(reference_mid + lower_mid - overdrives[i], reference_mid, "falling", "band", overdrives[i]);
    end
    set_sample(reference_low, reference_high);
    timed_sample(reference_mid + upper_mid + 5.0e-3, reference_mid, "rising", "far", 5.0e-3);
    set_sample(reference_high, reference_low);
    timed_sample(reference_mid + lower_mid - 5.0e-3, reference_mid, "falling", "far", 5.0e-3);

    chatter(reference_mid, records);
    $finish;
  end

endmodule
