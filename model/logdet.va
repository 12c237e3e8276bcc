// Log detector on the residual at the output: log law with floor and top, ripple, noise and its output filter.
`include "disciplines.vams"

module logdet_phasor(out_re, out_im, noise, det);
  input out_re, out_im, noise;
  output det;
  electrical out_re, out_im, noise, det, first, second;

  parameter real det_at_1v = 1.0;            // det for 1 V peak on the log line
  parameter real slope = 0.015;              // V/dB
  parameter real floor_v = 1e-4 from (0:inf); // input where the law flattens at the bottom
  parameter real top_v = 0.2 from (0:inf);    // input where it flattens at the top
  parameter real ripple = 0.0;               // peak, at twice the tone, sampled once a step
  parameter real tau = 0.5e-6 from (0:inf);  // each of the two output-filter poles

  real amplitude, effective, target;

  analog begin
    // LOG LAW
    amplitude = sqrt(V(out_re)*V(out_re) + V(out_im)*V(out_im));
    effective = sqrt(amplitude*amplitude + floor_v*floor_v);
    effective = 1.0 / (1.0/effective + 1.0/top_v);
    target = det_at_1v + slope*20.0*log(effective)/ln(10.0);

    // The ripple is sampled at the same point of the clock each step, so it turns with the image's phase.
    target = target + ripple*cos(2.0*atan2(V(out_im), V(out_re) + 1e-30));

    // OUTPUT FILTER, TWO POLES
    I(first) <+ V(first) - target + tau*ddt(V(first));
    I(second) <+ V(second) - V(first) + tau*ddt(V(second));

    // The noise input is the in-phase noise at the detector's input over the filter's
    // noise bandwidth, so it is added after the filter, in dB of the residual.
    V(det) <+ V(second) + slope*20.0/ln(10.0)*V(noise)/effective;
  end
endmodule
