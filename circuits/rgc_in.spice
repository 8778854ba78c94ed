.subckt rgc_in in d1 b g1 vbn vbi vbb vrb vbg vdb vdd vss

* CURRENT PATH
XM1  d1 g1 in vss sg13_lv_nmos w=96u l=0.2u ng=12 as=20.64p ad=18.24p ps=117.16u pd=100.56u ; gm/ID 18, low Vgs1 under vbg
XIB  in vbn vss vss sg13_lv_nmos w=30u l=0.5u ng=6 as=7.2p ad=5.7p ps=42.88u pd=32.28u     ; six iref fingers, 0.3 mA
XI1  d1 vbi vdd vdd sg13_lv_pmos w=51.6u l=1u ng=6 as=12.38p ad=9.8p ps=71.68u pd=53.88u  ; gm/ID 5 for noise, L 1 for a flat gds

* BOOSTER
XM2  d2 in vss vss sg13_lv_nmos w=135.6u l=0.3u ng=12 as=29.15p ad=25.76p ps=163.36u pd=140.16u ; gm/ID 19, C_gs2 under C_T/3
XML  d2 vbb vdb vdb sg13_lv_pmos w=51.6u l=1u ng=6 as=12.38p ad=9.8p ps=71.68u pd=53.88u   ; on the filtered vdb
XRB  d2 vrb vss rppd w=2u l=3.8u                                                            ; A_b = gm2 R_b = 3 sets the loop's Q

* G1 FEED
* g1 takes the booster's swing through XCC and its DC from vbg through XRG. No device may stand
* between vdd and g1, because a source there sat in 0.2 V at ss_cold and put vdd on in.
XCC  b d2 cap_cmim w=25.8u l=25.8u
XRG  b vbg vss rhigh w=0.5u l=4.53u
.ends rgc_in
