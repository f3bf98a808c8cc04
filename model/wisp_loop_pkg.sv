// ==============================================================================
// wisp_loop_pkg.sv : WISP-RAIL loop model equations
// ==============================================================================

package wisp_loop_pkg;

  // ----------------------------------------------------------------------------
  // Droop
  // ----------------------------------------------------------------------------

  // The array stays put for latency decisions and then climbs one unit a
  // decision until it carries the step.
  function automatic real droop(real step, real latency, real cap, real rate, real unit);
    return step * latency / (cap * rate) + step * step / (2.0 * cap * rate * unit);
  endfunction

  // Ballasted units carry more current as VOUT falls, linearly over the droop.
  function automatic real unit_at(real vout, real unit_nominal, real unit_slope, real vout_nominal);
    return unit_nominal + unit_slope * (vout_nominal - vout);
  endfunction

  // Droop with the unit current taken at the VOUT of the droop's own peak.
  // The unit moves by a few percent over the droop, so the iteration settles
  // in a handful of passes.
  function automatic real droop_at_peak(real step, real latency, real cap, real rate,
                                        real unit_nominal, real unit_slope, real vout_nominal);
    real depth;
    depth = droop(step, latency, cap, rate, unit_nominal);
    for (int pass = 0; pass < 50; pass++)
      depth = droop(step, latency, cap, rate,
                    unit_at(vout_nominal - depth, unit_nominal, unit_slope, vout_nominal));
    return depth;
  endfunction

  // ----------------------------------------------------------------------------
  // Current efficiency
  // ----------------------------------------------------------------------------

  function automatic real efficiency(real load, real quiescent);
    return 100.0 * load / (load + quiescent);
  endfunction

endpackage
