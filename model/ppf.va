// Polyphase filter and output amplifier at one frequency, as responses to the two sequences.
`include "disciplines.vams"

module ppf_phasor(io_re, io_im, qo_re, qo_im, out_re, out_im);
  input io_re, io_im, qo_re, qo_im;
  output out_re, out_im;
  electrical io_re, io_im, qo_re, qo_im, out_re, out_im;

  parameter real hp_re = 1.0, hp_im = 0.0;   // wanted sequence, Q lags I
  parameter real hm_re = 0.0, hm_im = 0.0;   // image sequence, Q leads I

  real xp_re, xp_im, xm_re, xm_im;

  analog begin
    // SEQUENCES: x+ = (Io + j Qo)/2, x- = (Io - j Qo)/2
    xp_re = 0.5*(V(io_re) - V(qo_im));
    xp_im = 0.5*(V(io_im) + V(qo_re));
    xm_re = 0.5*(V(io_re) + V(qo_im));
    xm_im = 0.5*(V(io_im) - V(qo_re));

    V(out_re) <+ hp_re*xp_re - hp_im*xp_im + hm_re*xm_re - hm_im*xm_im;
    V(out_im) <+ hp_re*xp_im + hp_im*xp_re + hm_re*xm_im + hm_im*xm_re;
  end
endmodule
