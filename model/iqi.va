// Interpolator at one frequency: Io = g[(1 + a) I + u Q] and Qo = g[(1 - a) Q + v I], a, u and v linear in the code bits.
`include "disciplines.vams"

module iqi_phasor(i_re, i_im, q_re, q_im, a0, a1, a2, a3, a4, p0, p1, p2, p3, p4,
                  io_re, io_im, qo_re, qo_im);
  input i_re, i_im, q_re, q_im, a0, a1, a2, a3, a4, p0, p1, p2, p3, p4;
  output io_re, io_im, qo_re, qo_im;
  electrical i_re, i_im, q_re, q_im, a0, a1, a2, a3, a4, p0, p1, p2, p3, p4;
  electrical io_re, io_im, qo_re, qo_im;

  parameter real vdd = 1.2;

  // PATH GAIN AT MID-CODE
  parameter real g_re = 1.0, g_im = 0.0;

  // AMPLITUDE SPLIT AND INJECTIONS AT CODE 0
  parameter real a_re = 0.0, a_im = 0.0;    // I/Q amplitude and lag split
  parameter real u_re = 0.0, u_im = 0.0;    // Q injected into Io
  parameter real v_re = 0.0, v_im = 0.0;    // I injected into Qo

  // STEP OF EACH BIT
  parameter real alpha0_re = 0.0, alpha0_im = 0.0, mu0_re = 0.0, mu0_im = 0.0, nu0_re = 0.0, nu0_im = 0.0;
  parameter real alpha1_re = 0.0, alpha1_im = 0.0, mu1_re = 0.0, mu1_im = 0.0, nu1_re = 0.0, nu1_im = 0.0;
  parameter real alpha2_re = 0.0, alpha2_im = 0.0, mu2_re = 0.0, mu2_im = 0.0, nu2_re = 0.0, nu2_im = 0.0;
  parameter real alpha3_re = 0.0, alpha3_im = 0.0, mu3_re = 0.0, mu3_im = 0.0, nu3_re = 0.0, nu3_im = 0.0;
  parameter real alpha4_re = 0.0, alpha4_im = 0.0, mu4_re = 0.0, mu4_im = 0.0, nu4_re = 0.0, nu4_im = 0.0;

  real b0, b1, b2, b3, b4, c0, c1, c2, c3, c4;
  real split_re, split_im, inj_i_re, inj_i_im, inj_q_re, inj_q_im;
  real own_i_re, own_i_im, own_q_re, own_q_im;
  real sum_i_re, sum_i_im, sum_q_re, sum_q_im;

  analog function real level;
    input v, high;
    real v, high;
    level = min(max(v / high, 0.0), 1.0);
  endfunction

  analog begin
    // CODE BITS
    b0 = level(V(a0), vdd); b1 = level(V(a1), vdd); b2 = level(V(a2), vdd);
    b3 = level(V(a3), vdd); b4 = level(V(a4), vdd);
    c0 = level(V(p0), vdd); c1 = level(V(p1), vdd); c2 = level(V(p2), vdd);
    c3 = level(V(p3), vdd); c4 = level(V(p4), vdd);

    // WEIGHTS
    split_re = a_re + b0*alpha0_re + b1*alpha1_re + b2*alpha2_re + b3*alpha3_re + b4*alpha4_re;
    split_im = a_im + b0*alpha0_im + b1*alpha1_im + b2*alpha2_im + b3*alpha3_im + b4*alpha4_im;
    inj_i_re = u_re + c0*mu0_re + c1*mu1_re + c2*mu2_re + c3*mu3_re + c4*mu4_re;
    inj_i_im = u_im + c0*mu0_im + c1*mu1_im + c2*mu2_im + c3*mu3_im + c4*mu4_im;
    inj_q_re = v_re + c0*nu0_re + c1*nu1_re + c2*nu2_re + c3*nu3_re + c4*nu4_re;
    inj_q_im = v_im + c0*nu0_im + c1*nu1_im + c2*nu2_im + c3*nu3_im + c4*nu4_im;
    own_i_re = 1.0 + split_re; own_i_im = split_im;
    own_q_re = 1.0 - split_re; own_q_im = -split_im;

    // SUMS BEFORE THE PATH GAIN
    sum_i_re = own_i_re*V(i_re) - own_i_im*V(i_im) + inj_i_re*V(q_re) - inj_i_im*V(q_im);
    sum_i_im = own_i_re*V(i_im) + own_i_im*V(i_re) + inj_i_re*V(q_im) + inj_i_im*V(q_re);
    sum_q_re = own_q_re*V(q_re) - own_q_im*V(q_im) + inj_q_re*V(i_re) - inj_q_im*V(i_im);
    sum_q_im = own_q_re*V(q_im) + own_q_im*V(q_re) + inj_q_re*V(i_im) + inj_q_im*V(i_re);

    V(io_re) <+ g_re*sum_i_re - g_im*sum_i_im;
    V(io_im) <+ g_re*sum_i_im + g_im*sum_i_re;
    V(qo_re) <+ g_re*sum_q_re - g_im*sum_q_im;
    V(qo_im) <+ g_re*sum_q_im + g_im*sum_q_re;
  end
endmodule
