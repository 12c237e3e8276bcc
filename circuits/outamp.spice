.subckt outamp_core sump sumn op on cms vcm ib vdd vss

* BIAS
XMB ib ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 10u reference
XMBN nb ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 10u copies
XMNB nb nb vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; sink master
XMBC vbnc ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMNC vbnc vbnc nr vss sg13_lv_nmos w=10u l=0.5u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; cascode density
XRNC nr vss vss rppd w=1u l=67.6u b=0 ; 17.5k, sets 0.175 V on the sinks
XRPC vdd pr vss rppd w=1u l=54.2u b=0 ; 14k, sets 0.14 V on the top sources
XMPD vbpc vbpc pr vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=5.1p as=5.1p pd=31.02u ps=31.02u ; cascode density
XMNP vbpc nb vss vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* INPUT PAIR
XMT tail ib vdd vdd sg13_lv_pmos w=100u l=1u ng=10 ad=18.7p as=18.7p pd=113.74u ps=113.74u ; 100u, 0.3 V left at slow_cold
XM1 fn sump tail tail sg13_lv_pmos w=96u l=0.5u ng=8 ad=18.36p as=18.36p pd=111.06u ps=111.06u ; gm/ID 18, own well
XM2 fp sumn tail tail sg13_lv_pmos w=96u l=0.5u ng=8 ad=18.36p as=18.36p pd=111.06u ps=111.06u

* FOLDED CASCODE
XMSN fn nb vss vss sg13_lv_nmos w=80u l=1u ng=8 ad=15.3p as=15.3p pd=93.06u ps=93.06u ; 80u, Vdsat 0.11 to 0.16 V
XMSP fp nb vss vss sg13_lv_nmos w=80u l=1u ng=8 ad=15.3p as=15.3p pd=93.06u ps=93.06u
XMCN on vbnc fn vss sg13_lv_nmos w=30u l=0.5u ng=3 ad=6.8p as=6.8p pd=41.36u ps=41.36u ; gm/ID 22, Vdsat 0.1 V at slow_cold
XMCP op vbnc fp vss sg13_lv_nmos w=30u l=0.5u ng=3 ad=6.8p as=6.8p pd=41.36u ps=41.36u
XMQN on vbpc tn vdd sg13_lv_pmos w=60u l=0.5u ng=6 ad=11.9p as=11.9p pd=72.38u ps=72.38u ; gm/ID 18, Vdsat 0.11 V at slow_cold
XMQP op vbpc tp vdd sg13_lv_pmos w=60u l=0.5u ng=6 ad=11.9p as=11.9p pd=72.38u ps=72.38u
XMTN tn pcm vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6 ad=11.9p as=11.9p pd=72.38u ps=72.38u ; 30u, set by the CMFB
XMTP tp pcm vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6 ad=11.9p as=11.9p pd=72.38u ps=72.38u

* COMMON-MODE FEEDBACK
XMCT ct nb vss vss sg13_lv_nmos w=20u l=1u ng=2 ad=5.1p as=5.1p pd=31.02u ps=31.02u ; 20u
XMC1 cd cms ct vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; weak inversion, 0.2 V tail at slow_cold
XMC2 pcm vcm ct vss sg13_lv_nmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMD1 cd cd vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=5.1p as=5.1p pd=31.02u ps=31.02u ; balances XMD2
XMD2 pcm pcm vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 ad=5.1p as=5.1p pd=31.02u ps=31.02u ; 1:3 to the top sources

* WIRE LOADS
XCW1 nb vss cparasitic c=10f
XCW2 vbnc vss cparasitic c=10f
XCW3 vbpc vss cparasitic c=10f
XCW4 nr vss cparasitic c=2f
XCW5 pr vss cparasitic c=2f
XCW6 tail vss cparasitic c=5f
XCW7 fn vss cparasitic c=5f
XCW8 fp vss cparasitic c=5f
XCW9 tn vss cparasitic c=5f
XCW10 tp vss cparasitic c=5f
XCW11 ct vss cparasitic c=2f
XCW12 cd vss cparasitic c=2f
XCW13 pcm vss cparasitic c=5f
XCW14 ib vss cparasitic c=5f
.ends outamp_core

.subckt outamp_network ip in op on sump sumn cms vss

* GAIN SETTING
XRIP ip sump vss rppd w=1u l=141u b=0 ; 36.5k, the follower adds about 3.5k
XRIN in sumn vss rppd w=1u l=141u b=0
XRFP on sump vss rppd w=1u l=766u b=0 ; 198k, 12 dB for the channel from the mixer source
XRFN op sumn vss rppd w=1u l=766u b=0
XCFP on sump cap_cmim w=7u l=7u ; 75f, cancels the input-pair pole at the summing node
XCFN op sumn cap_cmim w=7u l=7u

* OUTPUT COMMON-MODE SENSE
XRSP op cms vss rppd w=0.5u l=1929u b=0 ; 1M
XRSN on cms vss rppd w=0.5u l=1929u b=0
XCSP op cms cap_cmim w=7u l=7u
XCSN on cms cap_cmim w=7u l=7u

* WIRE LOADS
XCW1 sump vss cparasitic c=5f
XCW2 sumn vss cparasitic c=5f
XCW3 op vss cparasitic c=10f
XCW4 on vss cparasitic c=10f
XCW5 cms vss cparasitic c=5f
XCW6 ip vss cparasitic c=10f
XCW7 in vss cparasitic c=10f
.ends outamp_network

.subckt outamp ip in op on vcm ib vdd vss
Xcore sump sumn op on cms vcm ib vdd vss outamp_core
Xnetwork ip in op on sump sumn cms vss outamp_network
.ends outamp
