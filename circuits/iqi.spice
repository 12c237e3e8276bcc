.subckt iqi ip in qp qn iop ion qop qon a0 a1 a2 a3 a4 p0 p1 p2 p3 p4 vcm ibi ibq vdd vss
* OP-AMPS
* Inverting summers: the I op-amp's outn is iop, so the block is non-inverting.
XOPI isp isn ion iop vcm ibi vdd vss iqi_opamp
XOPQ qsp qsn qon qop vcm ibq vdd vss iqi_opamp

* RESISTOR NETWORK AND DACS
XDAC ip in qp qn isp isn iop ion qsp qsn qop qon
+ a0t a1t a2t a3t a4t a0b a1b a2b a3b a4b p0t p1t p2t p3t p4t p0b p1b p2b p3b p4b vss iqi_dac

* SWITCH DRIVERS
XIA0B a0b a0 vdd vss sg13g2_inv_1
XIA0T a0t a0b vdd vss sg13g2_inv_1
XIA1B a1b a1 vdd vss sg13g2_inv_1
XIA1T a1t a1b vdd vss sg13g2_inv_1
XIA2B a2b a2 vdd vss sg13g2_inv_1
XIA2T a2t a2b vdd vss sg13g2_inv_1
XIA3B a3b a3 vdd vss sg13g2_inv_1
XIA3T a3t a3b vdd vss sg13g2_inv_1
XIA4B a4b a4 vdd vss sg13g2_inv_1
XIA4T a4t a4b vdd vss sg13g2_inv_1
XIP0B p0b p0 vdd vss sg13g2_inv_1
XIP0T p0t p0b vdd vss sg13g2_inv_1
XIP1B p1b p1 vdd vss sg13g2_inv_1
XIP1T p1t p1b vdd vss sg13g2_inv_1
XIP2B p2b p2 vdd vss sg13g2_inv_1
XIP2T p2t p2b vdd vss sg13g2_inv_1
XIP3B p3b p3 vdd vss sg13g2_inv_1
XIP3T p3t p3b vdd vss sg13g2_inv_1
XIP4B p4b p4 vdd vss sg13g2_inv_1
XIP4T p4t p4b vdd vss sg13g2_inv_1
.ends
