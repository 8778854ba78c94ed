.subckt lshift x2p x2n lop lon vbp vdd vss
* A folded output cannot rise above 0.64 V at ss_cold, where cml_buf needs 0.9 V or more, so the
* pair is cascoded straight into loads to vdd. x2p up takes lop down.

* TAIL LINE
* The mirror's Vsd carries the supply ripple, so the tail sees its diode through a 4 MHz filter.
XMb  vbt vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u        ; 25 uA from vbp
XMd  vbt vbt vss vss sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.4u pd=24.8u      ; 1.05 uA/um, Vdsat under vbn's
XRt  vbt vbf vss rhigh w=0.5u l=6.08u
XCt  vbf vss cap_cmim w=36.5u l=36.5u
XMt  tl vbf vss vss sg13_lv_nmos w=432u l=0.5u ng=36 as=85.7p ad=82.1p ps=470u pd=446u     ; 0.41 mA, XMd's 12 um fingers

* PAIR
XM1  sp x2p tl vss sg13_lv_nmos w=64u l=0.2u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u          ; gm/ID 17.5, tail 60 mV clear at ss_hot
XM2  sn x2n tl vss sg13_lv_nmos w=64u l=0.2u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u

* CASCODES
* With the bleeds the pair's drain gain is still 1.8 to 2, so each x2 carries about 38 fF of the
* pair's Cgd in Miller. The gates sit on vdd through a 2 MHz filter, which keeps the pair's drains
* still at 100 MHz while the loads ripple.
XM3  lop vdf sp vss sg13_lv_nmos w=11u l=0.2u ng=2 as=3.74p ad=2.09p ps=23.4u pd=11.8u       ; gm/ID 10, 0.17 mA
XM4  lon vdf sn vss sg13_lv_nmos w=11u l=0.2u ng=2 as=3.74p ad=2.09p ps=23.4u pd=11.8u
XRf  vdd vdf vss rhigh w=0.5u l=12.25u
XCf  vdf vss cap_cmim w=36.5u l=36.5u

* BLEEDS
XM5  sp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u         ; 50 uA, less DC in R_d
XM6  sn vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* LOADS
XRdp vdd lop vss rppd w=1u l=3.66u                                                           ; R_d 1 kOhm, 0.17 V drop
XRdn vdd lon vss rppd w=1u l=3.66u
.ends lshift
