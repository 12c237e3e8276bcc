.subckt rowiqtrim ip in qp qn outp outn ibias clk det fell a0 a1 a2 a3 a4 p0 p1 p2 p3 p4 vdd vss

* BIAS
XBIAS ibias vcm ib_iqi_i ib_iqi_q ib_ppf ib_outamp ib_logdet ib_holdcmp vdd vss bias

* SIGNAL PATH
XIQI ip in qp qn iop ion qop qon a0 a1 a2 a3 a4 p0 p1 p2 p3 p4 vcm ib_iqi_i ib_iqi_q vdd vss iqi
XPPF iop ion qop qon ifp ifn qfp qfn ib_ppf vdd vss ppf
XOUT ifp ifn outp outn vcm ib_outamp vdd vss outamp

* IMAGE INDICATOR
XDET outp outn det ib_logdet vdd vss logdet
XCMP det clk fell ib_holdcmp vdd vss holdcmp

* WIRE LOADS
* Block-to-block routes, estimated at 0.1 fF/um over the floorplan distances.
XCW1 iop vss cparasitic c=15f
XCW2 ion vss cparasitic c=15f
XCW3 qop vss cparasitic c=15f
XCW4 qon vss cparasitic c=15f
XCW5 ifp vss cparasitic c=20f
XCW6 ifn vss cparasitic c=20f
XCW7 qfp vss cparasitic c=5f
XCW8 qfn vss cparasitic c=5f
XCW9 outp vss cparasitic c=30f
XCW10 outn vss cparasitic c=30f
XCW11 det vss cparasitic c=10f
XCW12 vcm vss cparasitic c=40f
XCW13 clk vss cparasitic c=20f
XCW14 fell vss cparasitic c=10f

.ends rowiqtrim
