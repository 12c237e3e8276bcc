.subckt iqi_dac ip in qp qn isp isn iop ion qsp qsn qop qon a0t a1t a2t a3t a4t a0b a1b a2b a3b a4b p0t p1t p2t p3t p4t p0b p1b p2b p3b p4b vss
* OWN PATHS
XRINI1 ip isn vss rppd w=2u l=123.57u ; 16k own-path input, G = 1.585 with the 25.4k feedback
XRINI2 in isp vss rppd w=2u l=123.57u
XRINQ1 qp qsn vss rppd w=2u l=123.57u
XRINQ2 qn qsp vss rppd w=2u l=123.57u

* FEEDBACK
XRFI1 ion isn vss rppd w=2u l=196.01u ; 25.4k feedback
XCFI1 ion isn cap_cmim w=23.09u l=23.09u ; 0.8 pF across Rf cancels the switch capacitance on the summing node
XRFI2 iop isp vss rppd w=2u l=196.01u
XCFI2 iop isp cap_cmim w=23.09u l=23.09u
XRFQ1 qon qsn vss rppd w=2u l=196.01u
XCFQ1 qon qsn cap_cmim w=23.09u l=23.09u
XRFQ2 qop qsp vss rppd w=2u l=196.01u
XCFQ2 qop qsp cap_cmim w=23.09u l=23.09u

* PHASE DAC, Q INTO I
XRBPQ pqp0 pqn0 vss rppd w=0.5u l=90.70u ; attenuator shunt across the pair, full scale w R/Rin = 0.136
* ladder from qp, weight (code - 16)/16 into isn
XRPQPA0 qp pqpa0 vss rppd w=0.5u l=98.20u ; 50k ladder unit R, two in series for 2R
XRPQPA1 pqpa0 pqp0 vss rppd w=0.5u l=98.20u
XRPQPS0 pqp0 pqp1 vss rppd w=0.5u l=98.20u
XRPQPS1 pqp1 pqp2 vss rppd w=0.5u l=98.20u
XRPQPS2 pqp2 pqp3 vss rppd w=0.5u l=98.20u
XRPQPS3 pqp3 pqp4 vss rppd w=0.5u l=98.20u
XRPQPL4A pqp0 pqpm4 vss rppd w=0.5u l=98.20u
XRPQPL4B pqpm4 pqpe4 vss rppd w=0.5u l=98.20u
XMPQP4P pqpe4 p4t isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u ; steering switch, 22/2u, Ron R/60 at slow_cold with the channel at 0.54 V
XMPQP4N pqpe4 p4b isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPQPL3A pqp1 pqpm3 vss rppd w=0.5u l=98.20u
XRPQPL3B pqpm3 pqpe3 vss rppd w=0.5u l=98.20u
XMPQP3P pqpe3 p3t isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPQP3N pqpe3 p3b isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPQPL2A pqp2 pqpm2 vss rppd w=0.5u l=98.20u
XRPQPL2B pqpm2 pqpe2 vss rppd w=0.5u l=98.20u
XMPQP2P pqpe2 p2t isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPQP2N pqpe2 p2b isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPQPL1A pqp3 pqpm1 vss rppd w=0.5u l=98.20u
XRPQPL1B pqpm1 pqpe1 vss rppd w=0.5u l=98.20u
XMPQP1P pqpe1 p1t isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPQP1N pqpe1 p1b isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPQPL0A pqp4 pqpm0 vss rppd w=0.5u l=98.20u
XRPQPL0B pqpm0 pqpe0 vss rppd w=0.5u l=98.20u
XMPQP0P pqpe0 p0t isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPQP0N pqpe0 p0b isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPQPTA pqp4 pqpmt vss rppd w=0.5u l=98.20u
XRPQPTB pqpmt isp vss rppd w=0.5u l=98.20u
* ladder from qn, weight (code - 16)/16 into isp
XRPQNA0 qn pqna0 vss rppd w=0.5u l=98.20u
XRPQNA1 pqna0 pqn0 vss rppd w=0.5u l=98.20u
XRPQNS0 pqn0 pqn1 vss rppd w=0.5u l=98.20u
XRPQNS1 pqn1 pqn2 vss rppd w=0.5u l=98.20u
XRPQNS2 pqn2 pqn3 vss rppd w=0.5u l=98.20u
XRPQNS3 pqn3 pqn4 vss rppd w=0.5u l=98.20u
XRPQNL4A pqn0 pqnm4 vss rppd w=0.5u l=98.20u
XRPQNL4B pqnm4 pqne4 vss rppd w=0.5u l=98.20u
XMPQN4P pqne4 p4t isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPQN4N pqne4 p4b isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPQNL3A pqn1 pqnm3 vss rppd w=0.5u l=98.20u
XRPQNL3B pqnm3 pqne3 vss rppd w=0.5u l=98.20u
XMPQN3P pqne3 p3t isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPQN3N pqne3 p3b isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPQNL2A pqn2 pqnm2 vss rppd w=0.5u l=98.20u
XRPQNL2B pqnm2 pqne2 vss rppd w=0.5u l=98.20u
XMPQN2P pqne2 p2t isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPQN2N pqne2 p2b isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPQNL1A pqn3 pqnm1 vss rppd w=0.5u l=98.20u
XRPQNL1B pqnm1 pqne1 vss rppd w=0.5u l=98.20u
XMPQN1P pqne1 p1t isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPQN1N pqne1 p1b isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPQNL0A pqn4 pqnm0 vss rppd w=0.5u l=98.20u
XRPQNL0B pqnm0 pqne0 vss rppd w=0.5u l=98.20u
XMPQN0P pqne0 p0t isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPQN0N pqne0 p0b isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPQNTA pqn4 pqnmt vss rppd w=0.5u l=98.20u
XRPQNTB pqnmt isn vss rppd w=0.5u l=98.20u

* PHASE DAC, I INTO Q
XRBPI pip0 pin0 vss rppd w=0.5u l=90.70u
* ladder from ip, weight (code - 16)/16 into qsn
XRPIPA0 ip pipa0 vss rppd w=0.5u l=98.20u
XRPIPA1 pipa0 pip0 vss rppd w=0.5u l=98.20u
XRPIPS0 pip0 pip1 vss rppd w=0.5u l=98.20u
XRPIPS1 pip1 pip2 vss rppd w=0.5u l=98.20u
XRPIPS2 pip2 pip3 vss rppd w=0.5u l=98.20u
XRPIPS3 pip3 pip4 vss rppd w=0.5u l=98.20u
XRPIPL4A pip0 pipm4 vss rppd w=0.5u l=98.20u
XRPIPL4B pipm4 pipe4 vss rppd w=0.5u l=98.20u
XMPIP4P pipe4 p4t qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPIP4N pipe4 p4b qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPIPL3A pip1 pipm3 vss rppd w=0.5u l=98.20u
XRPIPL3B pipm3 pipe3 vss rppd w=0.5u l=98.20u
XMPIP3P pipe3 p3t qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPIP3N pipe3 p3b qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPIPL2A pip2 pipm2 vss rppd w=0.5u l=98.20u
XRPIPL2B pipm2 pipe2 vss rppd w=0.5u l=98.20u
XMPIP2P pipe2 p2t qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPIP2N pipe2 p2b qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPIPL1A pip3 pipm1 vss rppd w=0.5u l=98.20u
XRPIPL1B pipm1 pipe1 vss rppd w=0.5u l=98.20u
XMPIP1P pipe1 p1t qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPIP1N pipe1 p1b qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPIPL0A pip4 pipm0 vss rppd w=0.5u l=98.20u
XRPIPL0B pipm0 pipe0 vss rppd w=0.5u l=98.20u
XMPIP0P pipe0 p0t qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPIP0N pipe0 p0b qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPIPTA pip4 pipmt vss rppd w=0.5u l=98.20u
XRPIPTB pipmt qsp vss rppd w=0.5u l=98.20u
* ladder from in, weight (code - 16)/16 into qsp
XRPINA0 in pina0 vss rppd w=0.5u l=98.20u
XRPINA1 pina0 pin0 vss rppd w=0.5u l=98.20u
XRPINS0 pin0 pin1 vss rppd w=0.5u l=98.20u
XRPINS1 pin1 pin2 vss rppd w=0.5u l=98.20u
XRPINS2 pin2 pin3 vss rppd w=0.5u l=98.20u
XRPINS3 pin3 pin4 vss rppd w=0.5u l=98.20u
XRPINL4A pin0 pinm4 vss rppd w=0.5u l=98.20u
XRPINL4B pinm4 pine4 vss rppd w=0.5u l=98.20u
XMPIN4P pine4 p4t qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPIN4N pine4 p4b qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPINL3A pin1 pinm3 vss rppd w=0.5u l=98.20u
XRPINL3B pinm3 pine3 vss rppd w=0.5u l=98.20u
XMPIN3P pine3 p3t qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPIN3N pine3 p3b qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPINL2A pin2 pinm2 vss rppd w=0.5u l=98.20u
XRPINL2B pinm2 pine2 vss rppd w=0.5u l=98.20u
XMPIN2P pine2 p2t qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPIN2N pine2 p2b qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPINL1A pin3 pinm1 vss rppd w=0.5u l=98.20u
XRPINL1B pinm1 pine1 vss rppd w=0.5u l=98.20u
XMPIN1P pine1 p1t qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPIN1N pine1 p1b qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPINL0A pin4 pinm0 vss rppd w=0.5u l=98.20u
XRPINL0B pinm0 pine0 vss rppd w=0.5u l=98.20u
XMPIN0P pine0 p0t qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMPIN0N pine0 p0b qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRPINTA pin4 pinmt vss rppd w=0.5u l=98.20u
XRPINTB pinmt qsn vss rppd w=0.5u l=98.20u

* AMPLITUDE DAC, I
XRBAI aip0 ain0 vss rppd w=0.5u l=99.33u ; amplitude attenuator shunt, full scale 0.144
* ladder from ip, weight (code - 16)/16 into isn
XRAIPA0 ip aipa0 vss rppd w=0.5u l=98.20u
XRAIPA1 aipa0 aip0 vss rppd w=0.5u l=98.20u
XRAIPS0 aip0 aip1 vss rppd w=0.5u l=98.20u
XRAIPS1 aip1 aip2 vss rppd w=0.5u l=98.20u
XRAIPS2 aip2 aip3 vss rppd w=0.5u l=98.20u
XRAIPS3 aip3 aip4 vss rppd w=0.5u l=98.20u
XRAIPL4A aip0 aipm4 vss rppd w=0.5u l=98.20u
XRAIPL4B aipm4 aipe4 vss rppd w=0.5u l=98.20u
XMAIP4P aipe4 a4t isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAIP4N aipe4 a4b isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAIPL3A aip1 aipm3 vss rppd w=0.5u l=98.20u
XRAIPL3B aipm3 aipe3 vss rppd w=0.5u l=98.20u
XMAIP3P aipe3 a3t isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAIP3N aipe3 a3b isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAIPL2A aip2 aipm2 vss rppd w=0.5u l=98.20u
XRAIPL2B aipm2 aipe2 vss rppd w=0.5u l=98.20u
XMAIP2P aipe2 a2t isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAIP2N aipe2 a2b isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAIPL1A aip3 aipm1 vss rppd w=0.5u l=98.20u
XRAIPL1B aipm1 aipe1 vss rppd w=0.5u l=98.20u
XMAIP1P aipe1 a1t isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAIP1N aipe1 a1b isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAIPL0A aip4 aipm0 vss rppd w=0.5u l=98.20u
XRAIPL0B aipm0 aipe0 vss rppd w=0.5u l=98.20u
XMAIP0P aipe0 a0t isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAIP0N aipe0 a0b isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAIPTA aip4 aipmt vss rppd w=0.5u l=98.20u
XRAIPTB aipmt isp vss rppd w=0.5u l=98.20u
* ladder from in, weight (code - 16)/16 into isp
XRAINA0 in aina0 vss rppd w=0.5u l=98.20u
XRAINA1 aina0 ain0 vss rppd w=0.5u l=98.20u
XRAINS0 ain0 ain1 vss rppd w=0.5u l=98.20u
XRAINS1 ain1 ain2 vss rppd w=0.5u l=98.20u
XRAINS2 ain2 ain3 vss rppd w=0.5u l=98.20u
XRAINS3 ain3 ain4 vss rppd w=0.5u l=98.20u
XRAINL4A ain0 ainm4 vss rppd w=0.5u l=98.20u
XRAINL4B ainm4 aine4 vss rppd w=0.5u l=98.20u
XMAIN4P aine4 a4t isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAIN4N aine4 a4b isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAINL3A ain1 ainm3 vss rppd w=0.5u l=98.20u
XRAINL3B ainm3 aine3 vss rppd w=0.5u l=98.20u
XMAIN3P aine3 a3t isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAIN3N aine3 a3b isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAINL2A ain2 ainm2 vss rppd w=0.5u l=98.20u
XRAINL2B ainm2 aine2 vss rppd w=0.5u l=98.20u
XMAIN2P aine2 a2t isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAIN2N aine2 a2b isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAINL1A ain3 ainm1 vss rppd w=0.5u l=98.20u
XRAINL1B ainm1 aine1 vss rppd w=0.5u l=98.20u
XMAIN1P aine1 a1t isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAIN1N aine1 a1b isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAINL0A ain4 ainm0 vss rppd w=0.5u l=98.20u
XRAINL0B ainm0 aine0 vss rppd w=0.5u l=98.20u
XMAIN0P aine0 a0t isp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAIN0N aine0 a0b isn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAINTA ain4 ainmt vss rppd w=0.5u l=98.20u
XRAINTB ainmt isn vss rppd w=0.5u l=98.20u

* AMPLITUDE DAC, Q
XRBAQ aqp0 aqn0 vss rppd w=0.5u l=99.33u
* ladder from qp, weight (code - 16)/16 into qsp
XRAQPA0 qp aqpa0 vss rppd w=0.5u l=98.20u
XRAQPA1 aqpa0 aqp0 vss rppd w=0.5u l=98.20u
XRAQPS0 aqp0 aqp1 vss rppd w=0.5u l=98.20u
XRAQPS1 aqp1 aqp2 vss rppd w=0.5u l=98.20u
XRAQPS2 aqp2 aqp3 vss rppd w=0.5u l=98.20u
XRAQPS3 aqp3 aqp4 vss rppd w=0.5u l=98.20u
XRAQPL4A aqp0 aqpm4 vss rppd w=0.5u l=98.20u
XRAQPL4B aqpm4 aqpe4 vss rppd w=0.5u l=98.20u
XMAQP4P aqpe4 a4t qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAQP4N aqpe4 a4b qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAQPL3A aqp1 aqpm3 vss rppd w=0.5u l=98.20u
XRAQPL3B aqpm3 aqpe3 vss rppd w=0.5u l=98.20u
XMAQP3P aqpe3 a3t qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAQP3N aqpe3 a3b qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAQPL2A aqp2 aqpm2 vss rppd w=0.5u l=98.20u
XRAQPL2B aqpm2 aqpe2 vss rppd w=0.5u l=98.20u
XMAQP2P aqpe2 a2t qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAQP2N aqpe2 a2b qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAQPL1A aqp3 aqpm1 vss rppd w=0.5u l=98.20u
XRAQPL1B aqpm1 aqpe1 vss rppd w=0.5u l=98.20u
XMAQP1P aqpe1 a1t qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAQP1N aqpe1 a1b qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAQPL0A aqp4 aqpm0 vss rppd w=0.5u l=98.20u
XRAQPL0B aqpm0 aqpe0 vss rppd w=0.5u l=98.20u
XMAQP0P aqpe0 a0t qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAQP0N aqpe0 a0b qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAQPTA aqp4 aqpmt vss rppd w=0.5u l=98.20u
XRAQPTB aqpmt qsn vss rppd w=0.5u l=98.20u
* ladder from qn, weight (code - 16)/16 into qsn
XRAQNA0 qn aqna0 vss rppd w=0.5u l=98.20u
XRAQNA1 aqna0 aqn0 vss rppd w=0.5u l=98.20u
XRAQNS0 aqn0 aqn1 vss rppd w=0.5u l=98.20u
XRAQNS1 aqn1 aqn2 vss rppd w=0.5u l=98.20u
XRAQNS2 aqn2 aqn3 vss rppd w=0.5u l=98.20u
XRAQNS3 aqn3 aqn4 vss rppd w=0.5u l=98.20u
XRAQNL4A aqn0 aqnm4 vss rppd w=0.5u l=98.20u
XRAQNL4B aqnm4 aqne4 vss rppd w=0.5u l=98.20u
XMAQN4P aqne4 a4t qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAQN4N aqne4 a4b qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAQNL3A aqn1 aqnm3 vss rppd w=0.5u l=98.20u
XRAQNL3B aqnm3 aqne3 vss rppd w=0.5u l=98.20u
XMAQN3P aqne3 a3t qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAQN3N aqne3 a3b qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAQNL2A aqn2 aqnm2 vss rppd w=0.5u l=98.20u
XRAQNL2B aqnm2 aqne2 vss rppd w=0.5u l=98.20u
XMAQN2P aqne2 a2t qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAQN2N aqne2 a2b qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAQNL1A aqn3 aqnm1 vss rppd w=0.5u l=98.20u
XRAQNL1B aqnm1 aqne1 vss rppd w=0.5u l=98.20u
XMAQN1P aqne1 a1t qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAQN1N aqne1 a1b qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAQNL0A aqn4 aqnm0 vss rppd w=0.5u l=98.20u
XRAQNL0B aqnm0 aqne0 vss rppd w=0.5u l=98.20u
XMAQN0P aqne0 a0t qsn vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XMAQN0N aqne0 a0b qsp vss sg13_lv_nmos w=22u l=2u ng=2 as=5.83p ad=5.83p ps=34.06u pd=34.06u
XRAQNTA aqn4 aqnmt vss rppd w=0.5u l=98.20u
XRAQNTB aqnmt qsp vss rppd w=0.5u l=98.20u
.ends
