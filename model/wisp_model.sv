// ==============================================================================
// wisp_model.sv : loop model droop and efficiency from fitted figures
// ==============================================================================

module wisp_model;
  import wisp_loop_pkg::*;

  real step, latency, cap, rate, unit_nominal, unit_slope, vout_nominal;
  real load, quiescent;
  real depth;

  // a fitted figure from the command line, which must be there
  function automatic real fitted(string name);
    real value;
    if (!$value$plusargs({name, "=%f"}, value))
      $fatal(1, "no +%s= given", name);
    return value;
  endfunction

  initial begin
    step         = fitted("step");
    latency      = fitted("latency");
    cap          = fitted("cap");
    rate         = fitted("rate");
    unit_nominal = fitted("unit");
    unit_slope   = fitted("unit_slope");
    vout_nominal = fitted("vout");
    load         = fitted("load");
    quiescent    = fitted("quiescent");

    if (step <= 0.0 || cap <= 0.0 || rate <= 0.0 || unit_nominal <= 0.0 || load <= 0.0 || quiescent < 0.0)
      $fatal(1, "a fitted figure is out of range");

    depth = droop_at_peak(step, latency, cap, rate, unit_nominal, unit_slope, vout_nominal);
    $display("model_droop_mv = %.6e", 1.0e3 * depth);
    $display("model_unit_ua = %.6e", 1.0e6 * unit_at(vout_nominal - depth, unit_nominal, unit_slope, vout_nominal));
    $display("model_efficiency_pct = %.6e", efficiency(load, quiescent));
    $finish(0);
  end
endmodule
