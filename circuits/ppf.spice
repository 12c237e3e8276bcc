.subckt ppf ip in qp qn ifp ifn qfp qfn ib vdd vss

* SECTION 1, POLE 0.42 MHZ
XR1ip ip s1ip vss rppd w=2u l=309.3u b=0 ; 40k, W 2u for matching
XC1ipa s1ip qp cap_cmim w=56.14u l=56.14u ; 9.47 pF in two plates, side under 75u
XC1ipb s1ip qp cap_cmim w=56.14u l=56.14u
XR1qp qp s1qp vss rppd w=2u l=309.3u b=0
XC1qpa s1qp in cap_cmim w=56.14u l=56.14u
XC1qpb s1qp in cap_cmim w=56.14u l=56.14u
XR1in in s1in vss rppd w=2u l=309.3u b=0
XC1ina s1in qn cap_cmim w=56.14u l=56.14u
XC1inb s1in qn cap_cmim w=56.14u l=56.14u
XR1qn qn s1qn vss rppd w=2u l=309.3u b=0
XC1qna s1qn ip cap_cmim w=56.14u l=56.14u
XC1qnb s1qn ip cap_cmim w=56.14u l=56.14u

* SECTION 2, POLE 0.70 MHZ
XR2ip s1ip s2ip vss rppd w=2u l=309.3u b=0
XC2ip s2ip s1qp cap_cmim w=61.5u l=61.5u ; 5.68 pF
XR2qp s1qp s2qp vss rppd w=2u l=309.3u b=0
XC2qp s2qp s1in cap_cmim w=61.5u l=61.5u
XR2in s1in s2in vss rppd w=2u l=309.3u b=0
XC2in s2in s1qn cap_cmim w=61.5u l=61.5u
XR2qn s1qn s2qn vss rppd w=2u l=309.3u b=0
XC2qn s2qn s1ip cap_cmim w=61.5u l=61.5u

* SECTION 3, POLE 1.2 MHZ
XR3ip s2ip s3ip vss rppd w=2u l=309.3u b=0
XC3ip s3ip s2qp cap_cmim w=46.96u l=46.96u ; 3.32 pF
XR3qp s2qp s3qp vss rppd w=2u l=309.3u b=0
XC3qp s3qp s2in cap_cmim w=46.96u l=46.96u
XR3in s2in s3in vss rppd w=2u l=309.3u b=0
XC3in s3in s2qn cap_cmim w=46.96u l=46.96u
XR3qn s2qn s3qn vss rppd w=2u l=309.3u b=0
XC3qn s3qn s2ip cap_cmim w=46.96u l=46.96u

* SECTION 4, POLE 2.2 MHZ
XR4ip s3ip s4ip vss rppd w=2u l=309.3u b=0
XC4ip s4ip s3qp cap_cmim w=34.67u l=34.67u ; 1.81 pF
XR4qp s3qp s4qp vss rppd w=2u l=309.3u b=0
XC4qp s4qp s3in cap_cmim w=34.67u l=34.67u
XR4in s3in s4in vss rppd w=2u l=309.3u b=0
XC4in s4in s3qn cap_cmim w=34.67u l=34.67u
XR4qn s3qn s4qn vss rppd w=2u l=309.3u b=0
XC4qn s4qn s3ip cap_cmim w=34.67u l=34.67u

* BIAS
XMPB ib ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 10u reference, ib near 0.5 V at slow_cold
XMPM nbias ib vdd vdd sg13_lv_pmos w=10u l=1u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMNB nbias nbias vss vss sg13_lv_nmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; sink master

* FOLLOWERS
XMFIP vdd s4ip ifp vss sg13_lv_nmos w=20u l=2u ng=2 ad=5.1p as=5.1p pd=31.02u ps=31.02u ; gm/ID near 25, L 2u for flicker noise
XMFIN vdd s4in ifn vss sg13_lv_nmos w=20u l=2u ng=2 ad=5.1p as=5.1p pd=31.02u ps=31.02u
XMFQP vdd s4qp qfp vss sg13_lv_nmos w=20u l=2u ng=2 ad=5.1p as=5.1p pd=31.02u ps=31.02u
XMFQN vdd s4qn qfn vss sg13_lv_nmos w=20u l=2u ng=2 ad=5.1p as=5.1p pd=31.02u ps=31.02u
XMSIP ifp nbias vss vss sg13_lv_nmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u ; 10u, Vdsat near 0.1 V, 0.22 V left at slow_cold
XMSIN ifn nbias vss vss sg13_lv_nmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMSQP qfp nbias vss vss sg13_lv_nmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u
XMSQN qfn nbias vss vss sg13_lv_nmos w=10u l=4u ng=1 ad=3.4p as=3.4p pd=20.68u ps=20.68u

* WIRE LOADS
XCW1ip s1ip vss cparasitic c=10f
XCW1qp s1qp vss cparasitic c=10f
XCW1in s1in vss cparasitic c=10f
XCW1qn s1qn vss cparasitic c=10f
XCW2ip s2ip vss cparasitic c=10f
XCW2qp s2qp vss cparasitic c=10f
XCW2in s2in vss cparasitic c=10f
XCW2qn s2qn vss cparasitic c=10f
XCW3ip s3ip vss cparasitic c=10f
XCW3qp s3qp vss cparasitic c=10f
XCW3in s3in vss cparasitic c=10f
XCW3qn s3qn vss cparasitic c=10f
XCW4ip s4ip vss cparasitic c=10f
XCW4qp s4qp vss cparasitic c=10f
XCW4in s4in vss cparasitic c=10f
XCW4qn s4qn vss cparasitic c=10f
XCWifp ifp vss cparasitic c=5f
XCWifn ifn vss cparasitic c=5f
XCWqfp qfp vss cparasitic c=5f
XCWqfn qfn vss cparasitic c=5f
XCWib ib vss cparasitic c=5f
XCWnbias nbias vss cparasitic c=5f

.ends ppf
