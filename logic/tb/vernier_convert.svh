// ==============================================================================
// vernier_convert.svh    vernier conversion of two triggered rings
// ==============================================================================
// Included inside a module that defines LAPS_MAX.

  task automatic convert(input real interval, input real period_a, input real period_b,
                         output int laps, output real time_ps);
    real first_b;
    real edge_a;
    real phase;
    first_b = interval + period_b / 2.0;
    laps    = -1;
    time_ps = 0.0;
    for (int lap = 0; lap < LAPS_MAX && laps < 0; lap++) begin
      edge_a = period_a / 2.0 + lap * period_a;
      phase  = edge_a - first_b;
      if (phase >= 0.0 && phase - period_b * $floor(phase / period_b) < period_b / 2.0) begin
        laps    = int'($floor((phase + period_b / 2.0) / period_b));
        time_ps = edge_a;
      end
    end
  endtask
