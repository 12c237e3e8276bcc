.subckt iqi_opamp inp inn outp outn vcm ib vdd vss
* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u ; 10 uA diode, two 5u fingers like every mirror here
XMBP pb ib vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA, one finger of the diode
XMPB pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA PMOS bias diode, L 1u for matching
XMT tail ib vss vss sg13_lv_nmos w=55u l=1u ng=11 as=11.2p ad=11.2p ps=64.48u pd=64.48u ; 55 uA tail, 11 fingers: pair plus cascode bias leg

* CASCODE BIAS
* The NMOS cascode gate sits a diode drop above the tail, so the input pair keeps its drain
* voltage as the input common mode moves with the supply.
XMPR vcn pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; 5 uA into the cascode bias diode
XMNR vcn vcn tail vss sg13_lv_nmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; narrow and long, a Vgs above the tail sets the cascode gate
XMBC vcp ib vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA for the PMOS cascode gate
XMPC1 zc vcp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; triode bottom device, low-voltage cascode bias
XMPC2 vcp vcp zc vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u ; wide, sets vcp a Vdsat above the load drains

* INPUT STAGE
XM1 s1p inp tail vss sg13_lv_nmos w=40u l=2u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u ; input pair, gm/ID about 17 at 25 uA, L 2u for headroom at slow_cold
XM2 s1n inn tail vss sg13_lv_nmos w=40u l=2u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
XM3 d1p vcn s1p vss sg13_lv_nmos w=40u l=0.5u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u ; NMOS cascode, L 0.5u, short for speed
XM4 d1n vcn s1n vss sg13_lv_nmos w=40u l=0.5u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
XM5 d1p vcp l1p vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u ; PMOS cascode of the loads, 8 fingers
XM6 d1n vcp l1n vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
XML1 l1p x vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=10.25p ad=10.25p ps=59.1u pd=59.1u ; first-stage load, 10 fingers of 5/0.5u, CMFB on its gate
XML2 l1n x vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=10.25p ad=10.25p ps=59.1u pd=59.1u

* START-UP PULL
* With both outputs at 0 V the CMFB turns the loads off, and these sinks pull the output-stage
* gates low so the outputs rise.
XMS1 d1p ib vss vss sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.5 uA start-up sink, long so it stays small
XMS2 d1n ib vss vss sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT STAGE
XMOP opd d1p vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6 as=10.32p ad=10.32p ps=58.58u pd=58.58u ; output stage, 60 uA, gm/ID about 13
XMON ond d1n vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6 as=10.32p ad=10.32p ps=58.58u pd=58.58u
XMSP opd ib vss vss sg13_lv_nmos w=50u l=1u ng=10 as=10.25p ad=10.25p ps=59.1u pd=59.1u ; 60 uA sink, 10 fingers of 5/1u
XMSN ond ib vss vss sg13_lv_nmos w=50u l=1u ng=10 as=10.25p ad=10.25p ps=59.1u pd=59.1u
* The loop benches inject across these two resistors, so both loops are probed in place.
XROP opd outp vss rppd w=1u l=1u ; loop-probe resistor, 0.33k
XRON ond outn vss rppd w=1u l=1u

* COMPENSATION, INTO THE CASCODE SOURCES
XCCP opd zp cap_cmim w=28.28u l=28.28u ; 1.2 pF Miller
XCCN ond zn cap_cmim w=28.28u l=28.28u
XRZP zp s1p vss rppd w=1u l=19.19u ; 5k zero resistor
XRZN zn s1n vss rppd w=1u l=19.19u

* COMMON-MODE FEEDBACK
XRCP outp cms vss rppd w=0.5u l=196.6u ; 100k output sense
XRCN outn cms vss rppd w=0.5u l=196.6u
XMCTA ca ib vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u ; 5 uA each side of the CMFB pair
XMCTB cb ib vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRDEG ca cb vss rppd w=0.5u l=78.50u ; 40k degeneration widens the CMFB range
XMCA x cms ca vss sg13_lv_nmos w=8u l=2u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u ; L 2u for offset, two fingers for a common-centroid pair
XMCB cmd vcm cb vss sg13_lv_nmos w=8u l=2u ng=2 as=2.12p ad=2.12p ps=13.06u pd=13.06u
XMPD xu x vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u ; CMFB diode, same fingers as the loads
XMPDC x vcp xu vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u ; cascoded like the loads it drives
XMPE cdu cmd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMPEC cmd vcp cdu vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u
.ends
