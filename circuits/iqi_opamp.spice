.subckt iqi_opamp inp inn outp outn vcm ib vdd vss
* BIAS
XMB0 ib ib vss vss sg13_lv_nmos w=10u l=1u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMBP pb ib vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPB pb pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMT tail ib vss vss sg13_lv_nmos w=55u l=1u ng=11 as=11.2p ad=11.2p ps=64.48u pd=64.48u

* CASCODE BIAS
* The NMOS cascode gate sits a diode drop above the tail, so the input pair keeps its drain
* voltage as the input common mode moves with the supply.
XMPR vcn pb vdd vdd sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNR vcn vcn tail vss sg13_lv_nmos w=1.2u l=2u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMBC vcp ib vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMPC1 zc vcp vdd vdd sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPC2 vcp vcp zc vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u

* INPUT STAGE
XM1 s1p inp tail vss sg13_lv_nmos w=40u l=2u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
XM2 s1n inn tail vss sg13_lv_nmos w=40u l=2u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
XM3 d1p vcn s1p vss sg13_lv_nmos w=40u l=0.5u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
XM4 d1n vcn s1n vss sg13_lv_nmos w=40u l=0.5u ng=4 as=9.1p ad=9.1p ps=51.82u pd=51.82u
XM5 d1p vcp l1p vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
XM6 d1n vcp l1n vdd sg13_lv_pmos w=80u l=0.5u ng=8 as=16.7p ad=16.7p ps=93.34u pd=93.34u
XML1 l1p x vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=10.25p ad=10.25p ps=59.1u pd=59.1u
XML2 l1n x vdd vdd sg13_lv_pmos w=50u l=0.5u ng=10 as=10.25p ad=10.25p ps=59.1u pd=59.1u

* START-UP PULL
* With both outputs at 0 V the CMFB turns the loads off, and these sinks pull the output-stage
* gates low so the outputs rise.
XMS1 d1p ib vss vss sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2 d1n ib vss vss sg13_lv_nmos w=1u l=3u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* OUTPUT STAGE
XMOP opd d1p vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6 as=10.32p ad=10.32p ps=58.58u pd=58.58u
XMON ond d1n vdd vdd sg13_lv_pmos w=48u l=0.5u ng=6 as=10.32p ad=10.32p ps=58.58u pd=58.58u
XMSP opd ib vss vss sg13_lv_nmos w=50u l=1u ng=10 as=10.25p ad=10.25p ps=59.1u pd=59.1u
XMSN ond ib vss vss sg13_lv_nmos w=50u l=1u ng=10 as=10.25p ad=10.25p ps=59.1u pd=59.1u
* The loop benches inject across these two resistors, so both loops are probed in place.
XROP opd outp vss rppd w=1u l=1u
XRON ond outn vss rppd w=1u l=1u

* COMPENSATION, INTO THE CASCODE SOURCES
XCCP opd zp cap_cmim w=28.28u l=28.28u
XCCN ond zn cap_cmim w=28.28u l=28.28u
XRZP zp s1p vss rppd w=1u l=19.19u
XRZN zn s1n vss rppd w=1u l=19.19u

* COMMON-MODE FEEDBACK
XRCP outp cms vss rppd w=0.5u l=196.6u
XRCN outn cms vss rppd w=0.5u l=196.6u
XMCTA ca ib vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMCTB cb ib vss vss sg13_lv_nmos w=5u l=1u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XRDEG ca cb vss rppd w=0.5u l=78.50u
XMCA x cms ca vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMCB cmd vcm cb vss sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
XMPD xu x vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMPDC x vcp xu vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u
XMPE cdu cmd vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=2.65p ad=2.65p ps=16.06u pd=16.06u
XMPEC cmd vcp cdu vdd sg13_lv_pmos w=16u l=0.5u ng=2 as=4.24p ad=4.24p ps=25.06u pd=25.06u

* WIRE LOADS
XWD1P d1p vss cparasitic c=10f
XWD1N d1n vss cparasitic c=10f
XWS1P s1p vss cparasitic c=5f
XWS1N s1n vss cparasitic c=5f
XWX x vss cparasitic c=10f
XWTAIL tail vss cparasitic c=5f
XWCA ca vss cparasitic c=3f
XWCB cb vss cparasitic c=3f
XWOPD opd vss cparasitic c=10f
XWOND ond vss cparasitic c=10f
XWOUTP outp vss cparasitic c=10f
XWOUTN outn vss cparasitic c=10f
XWCMS cms vss cparasitic c=5f
.ends
