.subckt logdet inp inn det ib vdd vss

* BIAS FROM IB
XMIB ib ib vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u ; 10 uA diode, two 2u fingers, L 2u for matching
XMPR nref ib vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u ; 10 uA to the rectifier tail reference
XMNR nref nref vss vss sg13_lv_nmos w=10u l=2u ng=5 ad=3.4p as=3.4p pd=23.4u ps=23.4u ; gm/ID 14, five 2u fingers so one finger gives 2 uA
XMPV vb ib vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u ; 10 uA into the input bias replica
XMNV vb vb nv vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; stage pair density, so pair sources sit 0.2 V up
XRV nv vss vss rppd w=0.5u l=38.46u b=0 ; 0.2 V of tail headroom
XCV vb vss cap_cmim w=25.8u l=25.8u
XMPW vr ib vdd vdd sg13_lv_pmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; 5 uA, one finger of MIB
XRW vr vss vss rppd w=0.5u l=192.3u b=0 ; vr 0.5 V, scales with rppd like R2
XCR vr vss cap_cmim w=25.8u l=25.8u

* CONSTANT-GM BIAS FOR THE LIMITERS
* The stage pairs copy MB1 at the same density, so their gm follows 1/RB and the
* stage gain is set by the ratio RL/RB at every corner. The tails are 2u long and
* mirror MBT, because 0.5u tails changed their current with the source swing of a
* limiting pair and left a common-mode step on the coupling caps after each amplitude step.
XMB1 nb nb vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; gm/ID 15 at 8.6 uA, unit finger of the stage pair
XMB2 pg nb sb vss sg13_lv_nmos w=10u l=0.5u ng=4 ad=3.4p as=3.4p pd=22.7u ps=22.7u ; four fingers of MB1
XRB sb vss vss rppd w=0.5u l=15.38u b=0 ; sets 8.6 uA and gm
XMB3 pg pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; gm/ID 11, L 1u for output resistance
XMB4 nb pg vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMB5 nt pg vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; half of MB4, 4.3 uA
XMBT nt nt vss vss sg13_lv_nmos w=5u l=2u ng=1 ad=1.7p as=1.7p pd=10.7u ps=10.7u ; tail reference, L 2u
XMS1 pg sx nb vss sg13_lv_nmos w=1u l=0.5u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; start-up kick, off once nb is up
XMS2 sx vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; weak pull-up, well under 1 uA
XMS3 sx nb vss vss sg13_lv_nmos w=2u l=0.5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; pulls sx low when the loop runs

* INPUT COUPLING
* Cin with Csh attenuates the input 5 dB, which centres 0.3 to 50 mV on the rectifier
* chain. Corner 65 to 95 kHz over the corners.
XCINP inp ip1 cap_cmim w=25.8u l=25.8u
XCINN inn in1 cap_cmim w=25.8u l=25.8u
XCSHP ip1 vss cap_cmim w=18.3u l=18.3u
XCSHN in1 vss cap_cmim w=18.3u l=18.3u
XRINP ip1 vb vss rppd w=0.5u l=2500u b=0
XRINN in1 vb vss rppd w=0.5u l=2500u b=0

* LIMITER 1
* Every stage output carries 150 fF, so the stage bandwidth is set near 25 MHz rather
* than by wiring. Without it the switching edges of a fully limited chain fall below
* 1 ns, and a transient with a 10 ns step limit stops on timestep too small.
XMLP1 op1 ip1 s1 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u ; gm/ID 15, L 0.5u, copies MB1
XMLN1 on1 in1 s1 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMLT1 s1 nt vss vss sg13_lv_nmos w=18u l=2u ng=4 ad=6.12p as=6.12p pd=38.7u ps=38.7u ; 3.6 times MBT, about 15.5 uA as the 0.5u tails carried
XRLP1 vdd op1 vss rppd w=0.5u l=67.31u b=0 ; gain 10.3 dB, limits near 0.5 V differential
XRLN1 vdd on1 vss rppd w=0.5u l=67.31u b=0
XCLP1 op1 vss cap_cmim w=10u l=10u ; 150 fF, stage pole near 25 MHz
XCLN1 on1 vss cap_cmim w=10u l=10u
* COUPLING AND RECTIFIER 1
* RB returns each input to vb and sets the common-mode time constant (about 3.4 us). RS
* senses the input common mode on cm for the reference MR3 and carries no DC current,
* so a common-mode shift stored on the coupling caps never unbalances the rectifier.
* RB in parallel with RS gives the 190 kHz corner. An amplitude drop at a zero crossing
* leaves an offset on these caps, which decays with this corner and sets much of the
* settling after a falling step. A higher corner costs chain gain at fast_hot, where
* rhigh is lowest, and with it the linearity at the low end. Both are rhigh because the
* side-wall and area capacitance of MOhm rppd lines loads ip and in, and lags cm.
XCCP2 op1 ip2 cap_cmim w=36.5u l=36.5u
XCCN2 on1 in2 cap_cmim w=36.5u l=36.5u
XRBP2 ip2 vb vss rhigh w=0.5u l=617u b=0 ; 1.7 MOhm, common-mode return
XRBN2 in2 vb vss rhigh w=0.5u l=617u b=0
XRSP2 ip2 cm2 vss rhigh w=0.5u l=206u b=0 ; 0.56 MOhm, common-mode sense
XRSN2 in2 cm2 vss rhigh w=0.5u l=206u b=0
XMR1_1 na ip2 sr1 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; gm/ID 25, weak inversion for the lowest knee
XMR2_1 na in2 sr1 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR3_1 nb3 cm2 sr1 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.4u ps=17.4u ; two fingers, half the tail at rest
XMRT1 sr1 nref vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; one finger of MNR, 2 uA

* LIMITER 2
XMLP2 op2 ip2 s2 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMLN2 on2 in2 s2 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMLT2 s2 nt vss vss sg13_lv_nmos w=18u l=2u ng=4 ad=6.12p as=6.12p pd=38.7u ps=38.7u
XRLP2 vdd op2 vss rppd w=0.5u l=67.31u b=0
XRLN2 vdd on2 vss rppd w=0.5u l=67.31u b=0
XCLP2 op2 vss cap_cmim w=10u l=10u
XCLN2 on2 vss cap_cmim w=10u l=10u
* COUPLING AND RECTIFIER 2
XCCP3 op2 ip3 cap_cmim w=36.5u l=36.5u
XCCN3 on2 in3 cap_cmim w=36.5u l=36.5u
XRBP3 ip3 vb vss rhigh w=0.5u l=617u b=0
XRBN3 in3 vb vss rhigh w=0.5u l=617u b=0
XRSP3 ip3 cm3 vss rhigh w=0.5u l=206u b=0
XRSN3 in3 cm3 vss rhigh w=0.5u l=206u b=0
XMR1_2 na ip3 sr2 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR2_2 na in3 sr2 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR3_2 nb3 cm3 sr2 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XMRT2 sr2 nref vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* LIMITER 3
XMLP3 op3 ip3 s3 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMLN3 on3 in3 s3 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMLT3 s3 nt vss vss sg13_lv_nmos w=18u l=2u ng=4 ad=6.12p as=6.12p pd=38.7u ps=38.7u
XRLP3 vdd op3 vss rppd w=0.5u l=67.31u b=0
XRLN3 vdd on3 vss rppd w=0.5u l=67.31u b=0
XCLP3 op3 vss cap_cmim w=10u l=10u
XCLN3 on3 vss cap_cmim w=10u l=10u
* COUPLING AND RECTIFIER 3
XCCP4 op3 ip4 cap_cmim w=36.5u l=36.5u
XCCN4 on3 in4 cap_cmim w=36.5u l=36.5u
XRBP4 ip4 vb vss rhigh w=0.5u l=617u b=0
XRBN4 in4 vb vss rhigh w=0.5u l=617u b=0
XRSP4 ip4 cm4 vss rhigh w=0.5u l=206u b=0
XRSN4 in4 cm4 vss rhigh w=0.5u l=206u b=0
XMR1_3 na ip4 sr3 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR2_3 na in4 sr3 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR3_3 nb3 cm4 sr3 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XMRT3 sr3 nref vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* LIMITER 4
XMLP4 op4 ip4 s4 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMLN4 on4 in4 s4 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMLT4 s4 nt vss vss sg13_lv_nmos w=18u l=2u ng=4 ad=6.12p as=6.12p pd=38.7u ps=38.7u
XRLP4 vdd op4 vss rppd w=0.5u l=67.31u b=0
XRLN4 vdd on4 vss rppd w=0.5u l=67.31u b=0
XCLP4 op4 vss cap_cmim w=10u l=10u
XCLN4 on4 vss cap_cmim w=10u l=10u
* COUPLING AND RECTIFIER 4
XCCP5 op4 ip5 cap_cmim w=36.5u l=36.5u
XCCN5 on4 in5 cap_cmim w=36.5u l=36.5u
XRBP5 ip5 vb vss rhigh w=0.5u l=617u b=0
XRBN5 in5 vb vss rhigh w=0.5u l=617u b=0
XRSP5 ip5 cm5 vss rhigh w=0.5u l=206u b=0
XRSN5 in5 cm5 vss rhigh w=0.5u l=206u b=0
XMR1_4 na ip5 sr4 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR2_4 na in5 sr4 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR3_4 nb3 cm5 sr4 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XMRT4 sr4 nref vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* LIMITER 5
XMLP5 op5 ip5 s5 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMLN5 on5 in5 s5 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMLT5 s5 nt vss vss sg13_lv_nmos w=18u l=2u ng=4 ad=6.12p as=6.12p pd=38.7u ps=38.7u
XRLP5 vdd op5 vss rppd w=0.5u l=67.31u b=0
XRLN5 vdd on5 vss rppd w=0.5u l=67.31u b=0
XCLP5 op5 vss cap_cmim w=10u l=10u
XCLN5 on5 vss cap_cmim w=10u l=10u
* COUPLING AND RECTIFIER 5
XCCP6 op5 ip6 cap_cmim w=36.5u l=36.5u
XCCN6 on5 in6 cap_cmim w=36.5u l=36.5u
XRBP6 ip6 vb vss rhigh w=0.5u l=617u b=0
XRBN6 in6 vb vss rhigh w=0.5u l=617u b=0
XRSP6 ip6 cm6 vss rhigh w=0.5u l=206u b=0
XRSN6 in6 cm6 vss rhigh w=0.5u l=206u b=0
XMR1_5 na ip6 sr5 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR2_5 na in6 sr5 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR3_5 nb3 cm6 sr5 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XMRT5 sr5 nref vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* LIMITER 6
XMLP6 op6 ip6 s6 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMLN6 on6 in6 s6 vss sg13_lv_nmos w=2.5u l=0.5u ng=1 ad=0.85p as=0.85p pd=5.68u ps=5.68u
XMLT6 s6 nt vss vss sg13_lv_nmos w=18u l=2u ng=4 ad=6.12p as=6.12p pd=38.7u ps=38.7u
XRLP6 vdd op6 vss rppd w=0.5u l=67.31u b=0
XRLN6 vdd on6 vss rppd w=0.5u l=67.31u b=0
XCLP6 op6 vss cap_cmim w=10u l=10u
XCLN6 on6 vss cap_cmim w=10u l=10u
* COUPLING AND RECTIFIER 6
XCCP7 op6 ip7 cap_cmim w=36.5u l=36.5u
XCCN7 on6 in7 cap_cmim w=36.5u l=36.5u
XRBP7 ip7 vb vss rhigh w=0.5u l=617u b=0
XRBN7 in7 vb vss rhigh w=0.5u l=617u b=0
XRSP7 ip7 cm7 vss rhigh w=0.5u l=206u b=0
XRSN7 in7 cm7 vss rhigh w=0.5u l=206u b=0
XMR1_6 na ip7 sr6 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR2_6 na in7 sr6 vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMR3_6 nb3 cm7 sr6 vss sg13_lv_nmos w=8u l=0.5u ng=2 ad=2.72p as=2.72p pd=17.4u ps=17.4u
XMRT6 sr6 nref vss vss sg13_lv_nmos w=2u l=2u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* CURRENT SUM
* det = vr + R2 (3/16 sum(I1+I2) - 8/16 sum(I3)), so det rises with amplitude and sits
* near 0.15 V with no signal.
XMSA1 na na vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 ad=21.8p as=21.8p pd=139u ps=139u ; gm/ID 25 at 6 uA, sixteen 4u fingers
XMSA2 nc na vdd vdd sg13_lv_pmos w=12u l=0.5u ng=3 ad=4.08p as=4.08p pd=26u ps=26u ; 3/16 of the I1+I2 sum
XMSC1 nc nc vss vss sg13_lv_nmos w=2u l=5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gm/ID 10, L 5u for output resistance
XMSC2 p nc vss vss sg13_lv_nmos w=2u l=5u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSB1 nb3 nb3 vdd vdd sg13_lv_pmos w=64u l=0.5u ng=16 ad=21.8p as=21.8p pd=139u ps=139u ; as MSA1
XMSB2 p nb3 vdd vdd sg13_lv_pmos w=32u l=0.5u ng=8 ad=10.9p as=10.9p pd=69.4u ps=69.4u ; 8/16 of the I3 sum

* THIRD-ORDER FILTER
* Current-input multiple-feedback low-pass: a real pole near 265 kHz at p, and a pair
* near 345 kHz with Q 0.73 around the op-amp. Noise bandwidth about 245 kHz.
* The six values were tuned together on this transistor filter, driven by the recorded
* rectifier current of the 3 to 30 mV steps at slow_cold and fast_hot, so they include
* the op-amp's finite gain and the resistors' own capacitance. The settling depends on
* the overshoot of the pair just cancelling the tail of the real pole, so retune all six
* together rather than scaling one.
XCP p vss cap_cmim w=70.77u l=70.77u
XRP p t vss rppd w=0.5u l=273.47u b=0
XCT t vss cap_cmim w=50.54u l=50.54u
XR3 t sum vss rppd w=0.5u l=421.16u b=0
XR2 t det vss rppd w=0.5u l=500u b=0 ; transimpedance, sets the slope
XC2 det sum cap_cmim w=18.04u l=18.04u

* OP-AMP
XMO1 o1 sum os vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; gm/ID 22 at 3 uA
XMO2 o2 vr os vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMOT os nref vss vss sg13_lv_nmos w=6u l=2u ng=3 ad=2.04p as=2.04p pd=14u ps=14u ; three fingers of MNR, 6 uA
XMO3 o1 o1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; gm/ID 12
XMO4 o2 o1 vdd vdd sg13_lv_pmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMO5 do o2 vdd vdd sg13_lv_pmos w=16u l=1u ng=8 ad=5.44p as=5.44p pd=37.4u ps=37.4u ; gm/ID 16, low saturation voltage for the det top
XMO6 do nref vss vss sg13_lv_nmos w=12u l=2u ng=6 ad=4.08p as=4.08p pd=28.1u ps=28.1u ; six fingers of MNR, 12 uA
XRZ o2 oz vss rppd w=0.5u l=19.23u b=0 ; nulling resistor, above 1/gm of MO5
XCM oz do cap_cmim w=29.09u l=29.09u ; GBW about 6 MHz
XRO do det vss rppd w=1u l=1u b=0 ; loop probe point, 0.33 kOhm

* WIRE LOADS
XCW0 inp vss cparasitic c=10f
XCW1 inn vss cparasitic c=10f
XCW2 ib vss cparasitic c=5f
XCW3 nref vss cparasitic c=20f
XCW4 vb vss cparasitic c=20f
XCW5 nv vss cparasitic c=2f
XCW6 vr vss cparasitic c=10f
XCW7 nb vss cparasitic c=20f
XCW8 pg vss cparasitic c=3f
XCW9 sb vss cparasitic c=2f
XCW10 sx vss cparasitic c=2f
XCW11 ip1 vss cparasitic c=3f
XCW12 in1 vss cparasitic c=3f
XCW13 op1 vss cparasitic c=5f
XCW14 on1 vss cparasitic c=5f
XCW15 s1 vss cparasitic c=2f
XCW16 ip2 vss cparasitic c=3f
XCW17 in2 vss cparasitic c=3f
XCW18 cm2 vss cparasitic c=2f
XCW19 sr1 vss cparasitic c=2f
XCW20 op2 vss cparasitic c=5f
XCW21 on2 vss cparasitic c=5f
XCW22 s2 vss cparasitic c=2f
XCW23 ip3 vss cparasitic c=3f
XCW24 in3 vss cparasitic c=3f
XCW25 cm3 vss cparasitic c=2f
XCW26 sr2 vss cparasitic c=2f
XCW27 op3 vss cparasitic c=5f
XCW28 on3 vss cparasitic c=5f
XCW29 s3 vss cparasitic c=2f
XCW30 ip4 vss cparasitic c=3f
XCW31 in4 vss cparasitic c=3f
XCW32 cm4 vss cparasitic c=2f
XCW33 sr3 vss cparasitic c=2f
XCW34 op4 vss cparasitic c=5f
XCW35 on4 vss cparasitic c=5f
XCW36 s4 vss cparasitic c=2f
XCW37 ip5 vss cparasitic c=3f
XCW38 in5 vss cparasitic c=3f
XCW39 cm5 vss cparasitic c=2f
XCW40 sr4 vss cparasitic c=2f
XCW41 op5 vss cparasitic c=5f
XCW42 on5 vss cparasitic c=5f
XCW43 s5 vss cparasitic c=2f
XCW44 ip6 vss cparasitic c=3f
XCW45 in6 vss cparasitic c=3f
XCW46 cm6 vss cparasitic c=2f
XCW47 sr5 vss cparasitic c=2f
XCW48 op6 vss cparasitic c=5f
XCW49 on6 vss cparasitic c=5f
XCW50 s6 vss cparasitic c=2f
XCW51 ip7 vss cparasitic c=3f
XCW52 in7 vss cparasitic c=3f
XCW53 cm7 vss cparasitic c=2f
XCW54 sr6 vss cparasitic c=2f
XCW55 na vss cparasitic c=20f
XCW56 nb3 vss cparasitic c=20f
XCW57 nc vss cparasitic c=3f
XCW58 p vss cparasitic c=5f
XCW59 t vss cparasitic c=5f
XCW60 sum vss cparasitic c=3f
XCW61 o1 vss cparasitic c=3f
XCW62 o2 vss cparasitic c=3f
XCW63 os vss cparasitic c=3f
XCW64 oz vss cparasitic c=2f
XCW65 det vss cparasitic c=10f
XCW66 nt vss cparasitic c=20f
XCW67 do vss cparasitic c=3f
.ends logdet
