# Port order of the logic under d_cosim

The first mixed run of iqcal under d_cosim left every code at zero. The wrapper `iqcal_cosim` takes one input vector `{fell, rst_n, clk}` and gives one output vector `{done, phase_code, amp_code}`, and the d_cosim instance listed its nodes from bit 0 up. ngspice's Verilator shim maps the first listed node to the most significant bit, so the clock went to `fell` and the logic never saw an edge.

The benches now list the nodes MSB first (`[fell rst_n clk]` and `[done p4 .. p0 a4 .. a0]`), and the wrapper's first line says so. A digital-only run with `fell` tied low then stepped each axis +1, back, -1 and back, and finished after 15 steps at mid-code, as the search should.
