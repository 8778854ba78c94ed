* bias: reference lines of dhara-front from the bench's iref (50 uA)
.subckt bias iref vbn vbp vbi vbb vrb vbg vbs vdb vdd vss
* REFERENCE DIODE
XMn0 iref vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u      ; 10 uA/um
XRf  iref vbn vss rppd w=0.5u l=1.9u
XCn  vbn vss cap_cmim w=36.6u l=36.6u                                                       ; 2 pF

* LSHIFT LINE
XMn1 vbp vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMp1 vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
XCp  vdd vbp cap_cmim w=20u l=20u

* CORE LINES
* Each replica carries a sixth of a half's current on fingers of its core device, so the ratios hold.
* vbi: I1's line, its diode current drawn by a replica of IB and by a sixth of one offset sink's
* current, so that I1 also feeds the sinks. The core's common-mode loop trims the line through XRv,
* whose pole with XCi is that loop's dominant pole.
XIBr vbid vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPi  vbid vbid vdd vdd sg13_lv_pmos w=8.6u l=1u ng=1 as=2.92p ad=2.92p ps=17.88u pd=17.88u
XRv  vbid vbi vss rhigh w=0.5u l=11.02u                                                      ; 36 kOhm
XCi  vdd vbi cap_cmim w=36.6u l=36.6u

* sinks' share: one finger of the offset loop's vbs diode carries one sink unit, I_s/6 (sizing/offset_loop.py)
XSp  sd vbs vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; one finger of XPc
XSd  sd sd vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSa  vbid sd vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; 3.3 uA, I_s/6

* vbg: g1's DC, a copy of the M1 and M2 stack at their core densities. The stack reaches 0.89 V at
* ss_cold, so its source runs in weak inversion (gm/ID 20, Vdsat 0.12 V) on a line of its own, vbw.
XNw  vbw vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPw  vbw vbw vdd vdd sg13_lv_pmos w=280u l=1u ng=20 as=57.12p ad=53.2p ps=314.16u pd=287.6u
XCw  vdd vbw cap_cmim w=20u l=20u
XPg  vbgr vbw vdd vdd sg13_lv_pmos w=280u l=1u ng=20 as=57.12p ad=53.2p ps=314.16u pd=287.6u
XM1g vbgr vbgr ing vss sg13_lv_nmos w=16u l=0.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM2g ing ing vss vss sg13_lv_nmos w=22.6u l=0.3u ng=2 as=7.68p ad=4.29p ps=46.56u pd=23.36u
XCg  vbgr vss cap_cmim w=36.6u l=36.6u
* XPg's drain capacitance puts -20 dB of vdd on the stack, so vbg and the copy of in reach the core
* through RC filters (16 kOhm, 1 pF, 10 MHz). The gates behind them draw no current.
XRgf vbgr vbg vss rhigh w=0.5u l=4.84u
XCgf vbg vss cap_cmim w=25.8u l=25.8u
XRif ing ingf vss rhigh w=0.5u l=4.84u
XCif ingf vss cap_cmim w=25.8u l=25.8u

* vbb: the booster load's line, its current drawn by a copy of M2 at in's level
XM2b vbb ingf vss vss sg13_lv_nmos w=22.6u l=0.3u ng=2 as=7.68p ad=4.29p ps=46.56u pd=23.36u
XPb  vbb vbb vdb vdb sg13_lv_pmos w=8.6u l=1u ng=1 as=2.92p ad=2.92p ps=17.88u pd=17.88u
* The loads' Cgd ties vbb to the quiet d2, so at 100 MHz the line follows vdd only as well as its
* decoupling outweighs that: 6.5 pF of pMOS gate (S, D, B on vdd) holds the ripple near -37 dB.
XCb  vdb vbb vdb vdb sg13_lv_pmos w=300u l=2u ng=30 as=60p ad=57p ps=332u pd=311.4u

* vrb: R_b's quiet level, an nMOS diode at gm/ID 10
XPr  vrb vbb vdb vdb sg13_lv_pmos w=8.6u l=1u ng=1 as=2.92p ad=2.92p ps=17.88u pd=17.88u
XMr  vrb vrb vss vss sg13_lv_nmos w=4.9u l=0.5u ng=1 as=1.67p ad=1.67p ps=10.48u pd=10.48u
XCr  vrb vss cap_cmim w=36.6u l=36.6u

* BOOSTER SUPPLY
XRD  vdd vdb vss rppd w=4u l=1.58u
XCD  vss vdb vss vss sg13_lv_nmos w=3270u l=2u ng=327 as=622.8p ad=622.8p ps=3404.56u pd=3404.56u
.ends bias
