// 16-bit quantiser written as continuous functions of its input, for d_cosim.
`include "disciplines.vams"

module quantiser(in, b0, b1, b2, b3, b4, b5, b6, b7, b8, b9, b10, b11, b12, b13, b14, b15);
  input in;
  output b0, b1, b2, b3, b4, b5, b6, b7, b8, b9, b10, b11, b12, b13, b14, b15;
  electrical in, b0, b1, b2, b3, b4, b5, b6, b7, b8, b9, b10, b11, b12, b13, b14, b15;

  parameter real vmin = 0.0;
  parameter real lsb = 1.2/65536 from (0:inf);
  parameter real high = 1.2;

  real code;

  analog function real bit_of;
    input value, k;
    real value, k;
    bit_of = floor(value / pow(2.0, k)) - 2.0*floor(value / pow(2.0, k + 1.0));
  endfunction

  analog begin
    // Half an LSB up, so an exact multiple cannot floor one code low
    code = floor((V(in) - vmin)/lsb + 0.5);
    code = min(max(code, 0.0), 65535.0);
    V(b0) <+ high*bit_of(code, 0);   V(b1) <+ high*bit_of(code, 1);
    V(b2) <+ high*bit_of(code, 2);   V(b3) <+ high*bit_of(code, 3);
    V(b4) <+ high*bit_of(code, 4);   V(b5) <+ high*bit_of(code, 5);
    V(b6) <+ high*bit_of(code, 6);   V(b7) <+ high*bit_of(code, 7);
    V(b8) <+ high*bit_of(code, 8);   V(b9) <+ high*bit_of(code, 9);
    V(b10) <+ high*bit_of(code, 10); V(b11) <+ high*bit_of(code, 11);
    V(b12) <+ high*bit_of(code, 12); V(b13) <+ high*bit_of(code, 13);
    V(b14) <+ high*bit_of(code, 14); V(b15) <+ high*bit_of(code, 15);
  end
endmodule
