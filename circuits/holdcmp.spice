.subckt holdcmp det clk fell ib vdd vss

* REFERENCE AND BIAS
XMIB ib ib vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u ; 10 uA diode, L 2u for matching
XCIB vdd ib cap_cmim w=18.3u l=18.3u ; 0.5 pF to the PMOS source rail keeps clock and comparator kick off the bias line
XMPR vref ib vdd vdd sg13_lv_pmos w=4u l=2u ng=2 ad=1.36p as=1.36p pd=9.36u ps=9.36u ; 10 uA copy
XMNR vref vref vss vss sg13_lv_nmos w=1u l=4u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; L 4u puts vref near 0.70 V at every corner, where the PMOS switches still conduct at slow_cold
XCREF vref vss cap_cmim w=18.3u l=18.3u ; 0.5 pF, matches CO in the hold for the comparator kick
XMPB nb ib vdd vdd sg13_lv_pmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 2.5 uA
XMNB nb nb vss vss sg13_lv_nmos w=1u l=2u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XCNB nb vss cap_cmim w=10u l=10u ; keeps the comparator kick off the preamplifier tail

* CLOCK AND TRACK TIMING
* trk falls a few gates after the rising clk edge and rises again once the StrongARM has
* decided after the falling edge: trk = NOR(ck, und), where und = NOR(rst, set) is high
* while both StrongARM outputs are still high. No node of the timing moves slowly, so no
* gate sits in its high-gain region for long while the comparator holds a decision. The
* StrongARM clock sclk is NAND(ck, trkb), so the comparator resets only once the hold has
* opened and evaluates at the falling edge.
XICK1N clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum inverter
XICK1P clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XICK2N ck clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XICK2P ck clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNTRKN1 trkn ck vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNTRKN2 trkn und vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNTRKP1 ntrk_mid ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the inverter PMOS for the series pair
XNTRKP2 trkn und ntrk_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XITRK1N trkb trkn vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XITRK1P trkb trkn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XITRK2N trk trkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XITRK2P trk trkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSCKN1 sclk ck nsck_mid vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; twice the inverter NMOS for the series pair
XSCKN2 nsck_mid trkb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSCKP1 sclk ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSCKP2 sclk trkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* HOLD
* Live det reaches x through CS. While tracking, the preamplifier output drives x and xr is
* reset to vref, so CS stores det less the preamplifier offset and CF is emptied. After the
* rising edge x is a virtual ground and o = o_track - (CS/CF)(det - held det). RISO and CDET
* make det look like ground to the switch charge, and xr carries the same CS and CF as x
* (CD, CFR), so the charge is common mode.
XRISO det detl vss rppd w=0.5u l=19.23u b=0 ; isolates the detector output from CDET
XCDET detl vss cap_cmim w=51.6u l=51.6u
XCS detl x cap_cmim w=18.3u l=18.3u ; hold capacitor
XCD xr vss cap_cmim w=18.3u l=18.3u ; matches CS
XCF x ofb cap_cmim w=2.9u l=2.9u ; 12.6 fF, CS/CF 40 and 30 with the loop's own gain
XCFR xr vrr cap_cmim w=2.9u l=2.9u ; matches CF
XRFB o ofb vss rppd w=1u l=3.5u b=0 ; loop-probe resistor, about 1k
XRFR vref vrr vss rppd w=1u l=3.5u b=0 ; matches RFB
XMSN1 x trk ofb vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u ; transmission gates, 1u keeps the switch pole above 25 MHz at slow_cold
XMSP1 x trkb ofb vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSN2 xr trk vrr vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSP2 xr trkb vrr vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* PREAMPLIFIER
* Closed in unity gain through RFB while tracking and through CF in the hold, where o follows
* det's present step within about 0.3 us instead of integrating it over the high half. Its
* gain divides the StrongARM offset, and its own offset is stored on CS. Both input branches
* are mirrored into the output branch, so o sits at vref clear of the input pair, and its
* NMOS side is cascoded for gain.
XMAT tail nb vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; 10 uA tail sets the hold bandwidth
XMA1 pa xr tail vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; gm/ID about 16
XMA2 pb x tail vss sg13_lv_nmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMA3 pa pa vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMA5 o pa vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; L 2u sets the output resistance
XMA4 pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; inside the loop, short for a fast mirror
XMA6 nm pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMA7 nm nm vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMA8 oc nm vss vss sg13_lv_nmos w=2u l=1u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMA9 o vref oc vss sg13_lv_nmos w=4u l=0.5u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cascode, its gate at the output level
XCO o vss cap_cmim w=18.3u l=18.3u ; 0.5 pF, matches CREF

* Another 0.5 pF on o while tracking keeps the unity-gain loop's margin; in the hold it is
* switched off, which halves the hold's time constant.
XCOT ot vss cap_cmim w=18.3u l=18.3u
XMSN5 o trk ot vss sg13_lv_nmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMSP5 o trkb ot vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u

* STRONGARM COMPARATOR
* Evaluates while sclk is high. o2 falls when vref < o, that is when det fell.
XMCT tail_c sclk vss vss sg13_lv_nmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; clocked tail
XMC1 d1 vref tail_c vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u ; input pair, sized for matching against the hold's gain of 30
XMC2 d2 o tail_c vss sg13_lv_nmos w=8u l=1u ng=1 ad=2.72p as=2.72p pd=16.68u ps=16.68u
XMC3 o1 o2 d1 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; cross-coupled pair, L 1u for matching
XMC4 o2 o1 d2 vss sg13_lv_nmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMC5 o1 o2 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMC6 o2 o1 vdd vdd sg13_lv_pmos w=4u l=1u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMC7 o1 sclk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; reset of all four nodes, no memory between decisions
XMC8 o2 sclk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC9 d1 sclk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMC10 d2 sclk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u

* OUTPUT LATCH
* Equal inverters load o1 and o2. Driving the latch gates directly gave a state-dependent
* load and a decision that followed the previous one.
XIO1N rst o1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIO1P rst o1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIO2N set o2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XIO2P set o2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 ad=0.34p as=0.34p pd=2.68u ps=2.68u
XUNDN1 und rst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u ; decision detect, the same gate on rst and set
XUNDN2 und set vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 ad=0.17p as=0.17p pd=1.68u ps=1.68u
XUNDP1 und_mid rst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u ; twice the inverter PMOS for the series pair
XUNDP2 und set und_mid vdd sg13_lv_pmos w=2u l=0.13u ng=1 ad=0.68p as=0.68p pd=4.68u ps=4.68u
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
XCW7 und vss cparasitic c=3f
XCW8 und_mid vss cparasitic c=1f
XCW10 trkn vss cparasitic c=2f
XCW11 trkb vss cparasitic c=5f
XCW12 trk vss cparasitic c=5f
XCW13 ntrk_mid vss cparasitic c=1f
XCW14 detl vss cparasitic c=5f
XCW15 x vss cparasitic c=3f
XCW16 xr vss cparasitic c=3f
XCW17 tail_c vss cparasitic c=2f
XCW18 d1 vss cparasitic c=2f
XCW19 d2 vss cparasitic c=2f
XCW20 o1 vss cparasitic c=3f
XCW21 o2 vss cparasitic c=3f
XCW22 rst vss cparasitic c=2f
XCW23 set vss cparasitic c=2f
XCW24 fellb vss cparasitic c=3f
XCW25 nl1_mid vss cparasitic c=1f
XCW26 nl2_mid vss cparasitic c=1f
XCW27 nb vss cparasitic c=3f
XCW28 sclk vss cparasitic c=5f
XCW29 nsck_mid vss cparasitic c=1f
XCW30 ofb vss cparasitic c=2f
XCW31 vrr vss cparasitic c=2f
XCW32 o vss cparasitic c=5f
XCW33 pa vss cparasitic c=3f
XCW34 pb vss cparasitic c=3f
XCW35 nm vss cparasitic c=3f
XCW36 oc vss cparasitic c=2f
XCW37 tail vss cparasitic c=3f
XCW38 ot vss cparasitic c=2f
.ends holdcmp
