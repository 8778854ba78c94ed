* rgc_in: one half of the regulated-cascode input stage.
* M1 common gate (in -> d1), M2 common-source booster (in -> b) with a pMOS current-source load
* whose gate is vbp (decoupled to vdd, so it follows vdd), IB nMOS sink at the input on vbn,
* I1 pMOS source at d1 mirrored from a replica of IB's own branch (|I1 - IB| small, R5).
* b and g1 are separate pins (loop-break pair); the top level joins them.
* Junction terms: as = ad = W*0.3u, ps = pd = 2*(W/ng + 0.3u)*ng (one strip per finger).
.subckt rgc_in in d1 b g1 vbp vbn vdd vss
* M1: 0.5 mA, L = 0.2 um (short for C_gs1 small, above minimum for output resistance)
XM1  d1 g1 in vss sg13_lv_nmos w=20u l=0.2u ng=4 as=6p ad=6p ps=42.4u pd=42.4u
* M2: booster, 0.3 mA, L = 0.3 um (reverse short-channel lowers Vth, keeps in near 0.4 V);
* W held small so C_gs2 stays well under C_T/3
XM2  b in vss vss sg13_lv_nmos w=24u l=0.3u ng=4 as=7.2p ad=7.2p ps=50.4u pd=50.4u
* XML: booster load, 0.3 mA at the vbp density (5 uA/um at L = 0.5 um)
XML  b vbp vdd vdd sg13_lv_pmos w=60u l=0.5u ng=6 as=18p ad=18p ps=123.6u pd=123.6u
* XIB: input sink, 0.5 mA at the vbn density (10 uA/um at L = 0.5 um)
XIB  in vbn vss vss sg13_lv_nmos w=50u l=0.5u ng=5 as=15p ad=15p ps=103u pd=103u
* replica of IB's branch at 1/5 (0.1 mA) into a pMOS diode; XI1 mirrors it x5 to d1
XIBr pr vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
XI1r pr pr vdd vdd sg13_lv_pmos w=20u l=0.5u ng=2 as=6p ad=6p ps=41.2u pd=41.2u
XI1  d1 pr vdd vdd sg13_lv_pmos w=100u l=0.5u ng=10 as=30p ad=30p ps=206u pd=206u
.ends rgc_in
