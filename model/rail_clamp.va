// ------------------------------------------------------------------------------
// rail_clamp.va    RC-triggered VDD to VSS clamp
// ------------------------------------------------------------------------------

module nampad_rail_clamp(vdd, vss);
  inout vdd, vss;
  electrical vdd, vss;
  electrical detect, hold, gate, junction_c;

`include "devices.va"

  // transient detector
  parameter real tau_detect = 1.1e-6  from (0:inf);    // s
  parameter real cdetect    = 5e-12   from (0:inf);    // F
  parameter real trip       = 0.3     from (0:1);      // share of VDD at which the chain lets go
  parameter real trip_width = 0.05    from (0:inf);    // V

  // hold timer
  // The follower charges hold to VDD less one threshold while the detector
  // fires. The NOR keeps the clamp on while hold stays within vhold of VDD.
  parameter real tau_hold   = 1.5e-6  from (0:inf);    // s
  parameter real chold      = 2e-12   from (0:inf);    // F
  parameter real garm       = 1e-3    from [0:inf);    // A/V
  parameter real varm       = 0.9;                     // V
  parameter real vhold      = 0.7;                     // V
  parameter real hold_width = 0.05    from (0:inf);    // V

  // driver chain
  // Its pull-up and pull-down conductance grows with the square of VDD above
  // vdrive and turns linear above vsat_drive, which sets the delay of the
  // first nanoseconds of a zap.
  parameter real kdrive     = 0.05    from (0:inf);    // A/V^3
  parameter real vdrive     = 0.6;                     // V
  parameter real vsat_drive = 1.0     from (0:inf);    // V
  parameter real drive_width = 0.15   from (0:inf);    // V, weak-inversion tail
  parameter real cgate      = 13e-12  from (0:inf);    // F

  // clamp
  parameter real beta_c     = 2.0     from (0:inf);    // A/V^2
  parameter real vt_c       = 0.7;                     // V
  parameter real slope_c    = 1.3     from [1:inf);
  parameter real theta_c    = 0.5     from [0:inf);    // 1/V
  parameter real vsat_c     = 1.0     from (0:inf);    // V
  parameter real lambda_c   = 0.0     from [0:inf);    // 1/V
  parameter real is_c       = 1e-12   from (0:inf);    // A, drain junction
  parameter real emission_c = 1.0     from (0:inf);
  parameter real rjunction_c = 1.0    from (0:inf);    // Ohm
  parameter real crail      = 5e-12   from [0:inf);    // F

  real ut, supply, fired, held, on, overdrive, drive, top, drive_up;

  analog begin
    ut = $vt;
    supply = V(vdd, vss);

    // transient detector
    I(vdd, detect) <+ V(vdd, detect) * cdetect / tau_detect;
    I(detect, vss) <+ cdetect * ddt(V(detect, vss));
    fired = step(trip * supply - V(detect, vss), trip_width);

    // hold timer
    I(vdd, hold) <+ garm * fired * softplus(supply - varm - V(hold, vss), 0.05);
    I(hold, vss) <+ chold * ddt(V(hold, vss)) + V(hold, vss) * chold / tau_hold;
    held = step(V(hold, vss) - supply + vhold, hold_width);

    // driver chain
    on = 1.0 - (1.0 - fired) * (1.0 - held);
    // A gate left above a falling rail turns the pull-up on in reverse, so the
    // pull-up's drive is set by the higher of VDD and the gate.
    overdrive = softplus(supply - vdrive, drive_width);
    drive = kdrive * overdrive * overdrive / (1.0 + overdrive / vsat_drive);
    top = 0.5 * (supply + V(gate, vss) + sqrt(pow(supply - V(gate, vss), 2) + 1e-4));
    overdrive = softplus(top - vdrive, drive_width);
    drive_up = kdrive * overdrive * overdrive / (1.0 + overdrive / vsat_drive);
    I(vdd, gate) <+ drive_up * on * V(vdd, gate);
    I(gate, vss) <+ drive * (1.0 - on) * V(gate, vss) + cgate * ddt(V(gate, vss));

    // The driver has no conductance at zero supply, so 1 nS keeps the gate
    // defined there.
    I(gate, vss) <+ 1e-9 * V(gate, vss);

    // clamp
    // Below VSS the drain junction conducts beside the channel, which the
    // gate then turns on in reverse.
    I(vdd, vss) <+ ekv(V(gate, vss), supply, 0.0,
                       beta_c, vt_c, slope_c, theta_c, vsat_c, lambda_c, ut);
    I(vss, junction_c) <+ V(vss, junction_c) / rjunction_c;
    I(junction_c, vdd) <+ junction(V(junction_c, vdd), is_c, emission_c, ut);
    I(vdd, vss) <+ crail * ddt(supply);
  end
endmodule
