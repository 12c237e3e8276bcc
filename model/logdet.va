// Log detector on the residual at the output: log law with floor and top, ripple, noise and its output filter.
`include "disciplines.vams"

module logdet_phasor(out_re, out_im, noise_re, noise_im, det);
  input out_re, out_im, noise_re, noise_im;
  output det;
  electrical out_re, out_im, noise_re, noise_im, det, first, second;

  parameter real det_at_1v = 1.0;            // det for 1 V peak on the log line
  parameter real slope = 0.015;              // V/dB
  parameter real floor_v = 1e-4 from (0:inf); // input where the law flattens at the bottom
  parameter real top_v = 0.2 from (0:inf);    // input where it flattens at the top
  parameter real ripple = 0.0;               // peak, at twice the tone, sampled once a step
  parameter real tau = 0.5e-6 from (0:inf);  // each of the two output-filter poles

  real residual_re, residual_im, amplitude, effective, target;

  analog begin
    // NOISE AT THE DETECTOR INPUT
    residual_re = V(out_re) + V(noise_re);
    residual_im = V(out_im) + V(noise_im);

    // LOG LAW
    // log() is the base-10 logarithm in Verilog-A.
    amplitude = sqrt(residual_re*residual_re + residual_im*residual_im);
    effective = sqrt(amplitude*amplitude + floor_v*floor_v);
    effective = 1.0 / (1.0/effective + 1.0/top_v);
    target = det_at_1v + slope*20.0*log(effective);

    // The ripple is sampled at the same point of the clock each step, so it turns with the image's phase.
    target = target + ripple*cos(2.0*atan2(residual_im, residual_re + 1e-30));

    // OUTPUT FILTER, TWO POLES
    I(first) <+ V(first) - target + tau*ddt(V(first));
    I(second) <+ V(second) - V(first) + tau*ddt(V(second));
    V(det) <+ V(second);
  end
endmodule
