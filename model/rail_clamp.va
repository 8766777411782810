// ------------------------------------------------------------------------------
// rail_clamp.va    RC-triggered VDD to VSS clamp
// ------------------------------------------------------------------------------

module nampad_rail_clamp(vdd, vss);
  inout vdd, vss;
  electrical vdd, vss;
  electrical detect, hold, stage, gate, junction_c;

`include "devices.va"

  // transient detector
  parameter real tau_detect = 1.1e-6  from (0:inf);    // s
  parameter real cdetect    = 5e-12   from (0:inf);    // F
  parameter real trip       = 0.3     from (0:1);      // share of VDD at which the chain lets go
  parameter real trip_width = 0.05    from (0:inf);    // V

  // hold timer
  // The follower charges hold to VDD less one threshold while the detector
  // fires. The NOR keeps the clamp on while hold stays above trip_hold of VDD.
  parameter real tau_hold   = 1.5e-6  from (0:inf);    // s
  parameter real chold      = 2e-12   from (0:inf);    // F
  parameter real garm       = 1e-3    from [0:inf);    // A/V
  parameter real varm       = 0.9;                     // V
  parameter real trip_hold  = 0.44    from (0:1);      // share of VDD
  parameter real hold_width = 0.05    from (0:inf);    // V

  // driver chain
  // An unpowered chain wakes up on a fast VDD edge. A share of the edge
  // couples onto drive1 and the clamp gate at once, and drive1 then charges
  // through the weak first stage. The NOR turns the gate driver over only
  // once drive1 passes trip_stage of VDD plus vtrip_stage, and until then
  // its pull-down holds the gate against the coupled share.
  parameter real cstage       = 0.13e-12 from (0:inf);  // F, drive1
  parameter real couple_stage = 0.25     from [0:1);    // share of cstage to VDD
  parameter real kstage       = 1e-4     from (0:inf);  // A/V^2
  parameter real vstage       = 0.6      from [-1:2];   // V, first-stage threshold
  parameter real trip_stage   = 0.5      from [0:1];    // share of VDD
  parameter real vtrip_stage  = 0.35     from [-1:2];   // V
  parameter real stage_width  = 0.03     from (0:inf);  // V
  parameter real kdrive       = 0.025    from (0:inf);  // A/V^2
  parameter real vdrive       = 0.7      from [-1:2];   // V, driver threshold
  parameter real pull_down    = 0.1      from (0:inf);  // pull-down over pull-up strength
  parameter real drive_width  = 0.15     from (0:inf);  // V, weak-inversion tail
  parameter real cgate        = 13e-12   from (0:inf);  // F
  parameter real couple_gate  = 0.22     from [0:1);    // share of cgate to VDD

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

  real ut, supply, fired, held, stage_pull, switched, on, drive, top, drive_up;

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
    // The NOR's hold input switches at the same share of VDD on a powered edge
    // and on a falling rail. An unpowered rail starts with hold at 0 V, so the
    // clamp is not held on before the first stage has switched.
    held = step(V(hold, vss) - trip_hold * supply, hold_width);

    // first stage
    I(vdd, stage) <+ couple_stage * cstage * ddt(V(vdd, stage));
    I(stage, vss) <+ (1.0 - couple_stage) * cstage * ddt(V(stage, vss));
    stage_pull = kstage * softplus(supply - vstage, drive_width);
    I(vdd, stage) <+ stage_pull * fired * V(vdd, stage);
    I(stage, vss) <+ stage_pull * (1.0 - fired) * V(stage, vss);
    switched = step(V(stage, vss) - trip_stage * supply - vtrip_stage, stage_width);

    // NOR and gate driver
    on = 1.0 - (1.0 - switched) * (1.0 - held);
    // A gate left above a falling rail turns the pull-up on in reverse, so the
    // pull-up's drive is set by the higher of VDD and the gate.
    drive = kdrive * softplus(supply - vdrive, drive_width);
    top = 0.5 * (supply + V(gate, vss) + sqrt(pow(supply - V(gate, vss), 2) + 1e-4));
    drive_up = kdrive * softplus(top - vdrive, drive_width);
    I(vdd, gate) <+ drive_up * on * V(vdd, gate);
    I(gate, vss) <+ pull_down * drive * (1.0 - on) * V(gate, vss);
    I(vdd, gate) <+ couple_gate * cgate * ddt(V(vdd, gate));
    I(gate, vss) <+ (1.0 - couple_gate) * cgate * ddt(V(gate, vss));

    // Neither stage conducts at zero supply or below, so 1 nS keeps drive1
    // and the gate defined there.
    I(stage, vss) <+ 1e-9 * V(stage, vss);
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
