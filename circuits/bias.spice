.subckt bias ibias vcm ib_iqi_i ib_iqi_q ib_ppf ib_outamp ib_logdet ib_holdcmp vdd vss

* REFERENCE DIODE
XMREF ibias ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u ; gm/ID 10 at 10 uA, L 2u for matching and output resistance

* The reference line spans the chip, so it is decoupled against coupling from switching blocks.
XCREF ibias vss cap_cmim w=25.8u l=25.8u ; 1 pF

* MIRROR OUTPUTS, 10 UA EACH
XM1 pref ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM3 ib_ppf ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM4 ib_outamp ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM5 ib_logdet ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u
XM6 ib_holdcmp ibias vss vss sg13_lv_nmos w=4u l=2u ng=1 ad=1.36p as=1.36p pd=8.68u ps=8.68u

* SOURCED OUTPUTS, 10 UA EACH
* The interpolator op-amps take their reference into an NMOS diode.
XCPREF vdd pref cap_cmim w=25.8u l=25.8u ; 1 pF to the PMOS source rail
XMPREF pref pref vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u ; gm/ID 10 at 10 uA
XMP1 ib_iqi_i pref vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u
XMP2 ib_iqi_q pref vdd vdd sg13_lv_pmos w=8u l=2u ng=1 ad=2.72p as=2.72p pd=16.7u ps=16.7u

* MID-SUPPLY REFERENCE
* Gates only hang on vcm, so 2.5 uA through the divider is enough; the cap keeps supply ripple off it.
XRTOP vdd vcm vss rhigh w=0.5u l=86u b=0 ; about 280k each side
XRBOT vcm vss vss rhigh w=0.5u l=86u b=0
XCVCM vcm vss cap_cmim w=20u l=20u ; 0.6 pF, corner near 2 MHz with 140k

* WIRE LOADS
XCW0 ibias vss cparasitic c=10f
XCW1 ib_iqi_i vss cparasitic c=20f
XCW2 ib_iqi_q vss cparasitic c=20f
XCW3 ib_ppf vss cparasitic c=20f
XCW4 ib_outamp vss cparasitic c=20f
XCW5 ib_logdet vss cparasitic c=30f
XCW6 ib_holdcmp vss cparasitic c=30f
XCW7 vcm vss cparasitic c=40f
XCW8 pref vss cparasitic c=10f

.ends bias
