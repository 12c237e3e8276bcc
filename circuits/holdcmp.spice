.subckt holdcmp det clk fell ib vdd vss

* TRACK REFERENCE
XMIB ib ib vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u ; 10 uA diode, L 2u for matching
XMPR vref ib vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u ; 10 uA copy
XMNR vref vref vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; gm/ID 6, vref about 0.58 V, tracks the StrongARM input threshold
XCREF vref vss cap_cmim w=25.8u l=25.8u ; absorbs switch charge while tracking

* CLOCK AND TRACK TIMING
* trk falls three gates after the rising clk edge, after the comparator has started its
* reset, so the reset kick lands on vref and not on the held nodes. It rises again about
* 100 ns after the falling edge, set by RDL and CDL.
XICK1N clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum inverter
XICK1P clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XICK2N ck clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XICK2P ck clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XRDL ck rc vss rppd w=0.5u l=211.5u b=0 ; 0.69 RC is about 75 ns, plus the slow threshold crossing
XCDL rc vss cap_cmim w=25.8u l=25.8u
XIDL1N rcb rc vss vss sg13_lv_nmos w=0.5u l=1u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; L 1u limits crowbar current on the slow edge
XIDL1P rcb rc vdd vdd sg13_lv_pmos w=1u l=1u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIDL2N ckd rcb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIDL2P ckd rcb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNTRKN1 trkn ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNTRKN2 trkn ckd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNTRKP1 ntrk_mid ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the inverter PMOS for the series pair
XNTRKP2 trkn ckd ntrk_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XITRK1N trkb trkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XITRK1P trkb trkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XITRK2N trk trkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XITRK2P trk trkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* HOLD
* Live det reaches x through CS, and x is reset to vref while tracking. After the rising
* edge x = vref + (det - held det), and xr holds vref. RISO and CDET make det look like
* ground to the comparator kick, and CD matches CS in series with CDET, so the kick and
* the switch charge are common mode.
XRISO det detl vss rppd w=0.5u l=19.23u b=0 ; isolates the detector output from CDET
XCDET detl vss cap_cmim w=51.6u l=51.6u
XCS detl x cap_cmim w=18.3u l=18.3u ; hold capacitor
XCD xr vss cap_cmim w=17.2u l=17.2u ; CS in series with CDET
XMSN1 x trk vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; transmission gates, minimum size for low charge
XMSP1 x trkb vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSN2 xr trk vref vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMSP2 xr trkb vref vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* STRONGARM COMPARATOR
* Evaluates while clk is low and resets while clk is high. o2 falls when x < xr.
XMCT tail clkb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; clocked tail
XMC1 d1 x tail vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; input pair, L 0.26u for lower kick
XMC2 d2 xr tail vss sg13_lv_nmos w=2u l=0.26u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMC3 o1 o2 d1 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; cross-coupled pair
XMC4 o2 o1 d2 vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMC5 o1 o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMC6 o2 o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMC7 o1 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset of all four nodes, no memory between decisions
XMC8 o2 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC9 d1 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC10 d2 clkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OUTPUT LATCH
* Equal inverters load o1 and o2. Driving the latch gates directly gave a state-dependent
* load and a decision that followed the previous one.
XIO1N rst o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIO1P rst o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIO2N set o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIO2P set o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNL1N1 fell rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNL1N2 fell fellb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNL1P1 nl1_mid rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNL1P2 fell fellb nl1_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNL2N1 fellb set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNL2N2 fellb fell vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNL2P1 nl2_mid set vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XNL2P2 fellb fell nl2_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u

* WIRE LOADS
XCW0 det vss cparasitic c=20f
XCW1 clk vss cparasitic c=10f
XCW2 fell vss cparasitic c=20f
XCW3 ib vss cparasitic c=5f
XCW4 vref vss cparasitic c=10f
XCW5 clkb vss cparasitic c=5f
XCW6 ck vss cparasitic c=5f
XCW7 rc vss cparasitic c=3f
XCW8 rcb vss cparasitic c=2f
XCW9 ckd vss cparasitic c=3f
XCW10 trkn vss cparasitic c=2f
XCW11 trkb vss cparasitic c=5f
XCW12 trk vss cparasitic c=5f
XCW13 ntrk_mid vss cparasitic c=1f
XCW14 detl vss cparasitic c=5f
XCW15 x vss cparasitic c=3f
XCW16 xr vss cparasitic c=3f
XCW17 tail vss cparasitic c=2f
XCW18 d1 vss cparasitic c=2f
XCW19 d2 vss cparasitic c=2f
XCW20 o1 vss cparasitic c=3f
XCW21 o2 vss cparasitic c=3f
XCW22 rst vss cparasitic c=2f
XCW23 set vss cparasitic c=2f
XCW24 fellb vss cparasitic c=3f
XCW25 nl1_mid vss cparasitic c=1f
XCW26 nl2_mid vss cparasitic c=1f
.ends holdcmp
