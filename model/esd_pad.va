// ------------------------------------------------------------------------------
// esd_pad.va    gate-coupled input pad protection
// ------------------------------------------------------------------------------

module nampad_esd_pad(pad, prot, vdd, vss);
  inout pad, prot, vdd, vss;
  electrical pad, prot, vdd, vss;
  electrical gate_n, gate_p, junction_n, junction_p, junction_p2;

`include "devices.va"

  // series resistor
  parameter real rs         = 2.5     from (0:inf);    // Ohm

  // pull-down to VSS
  parameter real beta_n     = 1.0     from (0:inf);    // A/V^2
  parameter real vt_n       = 0.7;                     // V
  parameter real slope_n    = 1.3     from [1:inf);    // subthreshold factor
  parameter real theta_n    = 0.5     from [0:inf);    // 1/V
  parameter real vsat_n     = 1.0     from (0:inf);    // V
  parameter real lambda_n   = 0.0     from [0:inf);    // 1/V
  parameter real couple_n   = 15e-12  from [0:inf);    // F, PROT to gate
  parameter real cgate_n    = 5e-12   from [0:inf);    // F, gate to VSS
  parameter real cinv_n     = 0.0     from [0:inf);    // F, inverted channel to VSS
  parameter real rgate_n    = 7e3     from (0:inf);    // Ohm
  parameter real beta_nc    = 0.1     from [0:inf);    // A/V^2, gate clamp

  // pull-up to VDD
  parameter real beta_p     = 0.5     from (0:inf);    // A/V^2
  parameter real vt_p       = 0.7;                     // V, magnitude
  parameter real slope_p    = 1.3     from [1:inf);
  parameter real theta_p    = 0.5     from [0:inf);    // 1/V
  parameter real vsat_p     = 1.0     from (0:inf);    // V
  parameter real lambda_p   = 0.0     from [0:inf);    // 1/V
  parameter real couple_p   = 20e-12  from [0:inf);    // F, PROT to gate
  parameter real cgate_p    = 5e-12   from [0:inf);    // F, gate to VDD
  parameter real cinv_p     = 0.0     from [0:inf);    // F, inverted channel to VDD
  parameter real rgate_p    = 5.1e3   from (0:inf);    // Ohm
  parameter real beta_pc    = 0.03    from [0:inf);    // A/V^2, gate clamp

  // drain junctions
  // The P+ drain in its n-well is also the emitter of a substrate PNP, so a
  // share of its forward current leaves through VSS. The share falls at high
  // injection. Two branches in parallel follow the soft knee of the kit's
  // drain junction and PNP.
  parameter real is_n       = 1e-12   from (0:inf);    // A
  parameter real emission_n = 1.0     from (0:inf);
  parameter real rjunction_n = 1.0    from (0:inf);    // Ohm
  parameter real is_p       = 1e-12   from (0:inf);    // A
  parameter real emission_p = 1.0     from (0:inf);
  parameter real rjunction_p = 1.0    from (0:inf);    // Ohm
  parameter real is_p2      = 1e-9    from (0:inf);    // A
  parameter real emission_p2 = 2.0    from (0:inf);
  parameter real rjunction_p2 = 10.0  from (0:inf);    // Ohm
  parameter real share_sub  = 0.4     from [0:1);      // collector share at low current
  parameter real knee_sub   = 1.0     from (0:inf);    // A, share halves here

  // capacitance
  parameter real cprot      = 2e-12   from [0:inf);    // F, PROT to VSS
  parameter real crail      = 5e-12   from [0:inf);    // F, VDD to VSS

  real ut, forward, share;

  analog begin
    ut = $vt;

    // series resistor
    I(pad, prot) <+ V(pad, prot) / rs;

    // pull-down and its coupled gate
    I(prot, vss)   <+ ekv(V(gate_n, vss), V(prot, vss), 0.0,
                          beta_n, vt_n, slope_n, theta_n, vsat_n, lambda_n, ut);
    I(prot, gate_n) <+ couple_n * ddt(V(prot, gate_n));
    I(gate_n, vss) <+ cgate_n * ddt(V(gate_n, vss)) + V(gate_n, vss) / rgate_n;
    // The inverted channel adds its charge to the gate above vt, which
    // weakens the coupling once the pull-down conducts.
    I(gate_n, vss) <+ ddt(cinv_n * softplus(V(gate_n, vss) - vt_n, 2.0 * slope_n * ut));
    I(gate_n, vss) <+ ekv(0.0, V(gate_n, vss), 0.0,
                          beta_nc, vt_n, slope_n, theta_n, vsat_n, 0.0, ut);

    // pull-up and its coupled gate, mirrored about VDD
    I(vdd, prot)   <+ ekv(V(vdd, gate_p), V(vdd, prot), 0.0,
                          beta_p, vt_p, slope_p, theta_p, vsat_p, lambda_p, ut);
    I(prot, gate_p) <+ couple_p * ddt(V(prot, gate_p));
    I(gate_p, vdd) <+ cgate_p * ddt(V(gate_p, vdd)) + V(gate_p, vdd) / rgate_p;
    I(vdd, gate_p) <+ ddt(cinv_p * softplus(V(vdd, gate_p) - vt_p, 2.0 * slope_p * ut));
    I(vdd, gate_p) <+ ekv(0.0, V(vdd, gate_p), 0.0,
                          beta_pc, vt_p, slope_p, theta_p, vsat_p, 0.0, ut);

    // drain junctions
    I(vss, junction_n) <+ V(vss, junction_n) / rjunction_n;
    I(junction_n, prot) <+ junction(V(junction_n, prot), is_n, emission_n, ut);

    I(prot, junction_p)  <+ V(prot, junction_p) / rjunction_p;
    I(prot, junction_p2) <+ V(prot, junction_p2) / rjunction_p2;
    forward = junction(V(junction_p, vdd), is_p, emission_p, ut)
              + junction(V(junction_p2, vdd), is_p2, emission_p2, ut);
    share = share_sub / (1.0 + sqrt(softplus(forward, 1e-6) / knee_sub));
    I(junction_p, vdd)  <+ (1.0 - share) * junction(V(junction_p, vdd), is_p, emission_p, ut);
    I(junction_p, vss)  <+ share * junction(V(junction_p, vdd), is_p, emission_p, ut);
    I(junction_p2, vdd) <+ (1.0 - share) * junction(V(junction_p2, vdd), is_p2, emission_p2, ut);
    I(junction_p2, vss) <+ share * junction(V(junction_p2, vdd), is_p2, emission_p2, ut);

    // capacitance
    I(prot, vss) <+ cprot * ddt(V(prot, vss));
    I(vdd, vss)  <+ crail * ddt(V(vdd, vss));
  end
endmodule
