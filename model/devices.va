// ------------------------------------------------------------------------------
// devices.va    charge-sheet MOS and junction functions of the model
// ------------------------------------------------------------------------------

// The functions are module scoped, so every module includes this file.

// Symmetric MOS current in the EKV form, with voltages taken from the bulk. The
// gate sets the pinch-off voltage vp = (vg - vt) / n. The forward and reverse
// charges go to n (vp - vs) in strong inversion and to an exponential of slope
// n in weak inversion, so one expression serves every region and either
// channel direction:
//   qf = 2 n ut ln(1 + exp((vp - vs) / 2 ut)),  qr likewise with vd
//   ids = beta / 2 n (qf^2 - qr^2) (1 + lambda |vds|)
//         / (1 + theta (qf + qr) / 2 + |qf - qr| / vsat)
// theta is the mobility loss with gate field, vsat the velocity saturation.
// The slope n also weighs the source and drain against the gate. A source
// below the bulk then lowers the threshold by (n - 1) |vs|, as in a pad whose
// drain swings past its own rail and becomes the source of a reversed channel.
analog function real ekv;
  input vg, vd, vs, beta, vt, n, theta, vsat, lambda, ut;
  real  vg, vd, vs, beta, vt, n, theta, vsat, lambda, ut;
  real  vp, xf, xr, qf, qr, vds, dq;
  begin
    vp = (vg - vt) / n;
    xf = (vp - vs) / (2.0 * ut);
    xr = (vp - vd) / (2.0 * ut);
    qf = (xf > 40.0) ? 2.0 * n * ut * xf : 2.0 * n * ut * ln(1.0 + exp(xf));
    qr = (xr > 40.0) ? 2.0 * n * ut * xr : 2.0 * n * ut * ln(1.0 + exp(xr));
    vds = sqrt((vd - vs) * (vd - vs) + 1.0e-4);
    dq = sqrt((qf - qr) * (qf - qr) + 1.0e-4);
    ekv = 0.5 * beta / n * (qf * qf - qr * qr) * (1.0 + lambda * vds)
          / (1.0 + 0.5 * theta * (qf + qr) + dq / vsat);
  end
endfunction

// Junction current, Is (exp(v / N ut) - 1)
// The exponential runs on as its tangent above 80, because analog functions
// may not call limexp.
analog function real junction;
  input v, is, emission, ut;
  real  v, is, emission, ut;
  real  x;
  begin
    x = v / (emission * ut);
    junction = is * (((x > 80.0) ? exp(80.0) * (x - 79.0) : exp(x)) - 1.0);
  end
endfunction

// Logistic step of width w around zero
analog function real step;
  input x, w;
  real  x, w;
  begin
    step = (x / w < -80.0) ? 0.0 : 1.0 / (1.0 + exp(-x / w));
  end
endfunction

// Smooth max(x, 0) of width w
analog function real softplus;
  input x, w;
  real  x, w;
  begin
    softplus = (x / w > 40.0) ? x : w * ln(1.0 + exp(x / w));
  end
endfunction
