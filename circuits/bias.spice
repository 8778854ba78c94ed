.subckt bias iref vbn vbp vbi vbb vrb vbg vbs vdb vdd vss

* REFERENCE DIODE
XMn0 iref vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u      ; 10 uA/um
XRf  iref vbn vss rppd w=0.5u l=1.9u
XCn  vbn vss cap_cmim w=36.6u l=36.6u                                                       ; 2 pF

* LSHIFT LINE
XMn1 vbp vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMp1 vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
XCp  vdd vbp cap_cmim w=20u l=20u

* VBI LINE
* Each replica carries a sixth of a half's current on one finger of its core device. The vbid
* diode's current is drawn by a copy of IB and by a sixth of one offset sink, so that I1 also feeds
* the sinks. The core's common-mode loop trims vbi through XRv, whose pole with XCi is that loop's
* dominant pole.
XIBr vbid vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPi  vbid vbid vdd vdd sg13_lv_pmos w=8.6u l=1u ng=1 as=2.92p ad=2.92p ps=17.88u pd=17.88u  ; one I1 finger
XRv  vbid vbi vss rhigh w=0.5u l=11.02u                                                      ; 36 kOhm
XCi  vdd vbi cap_cmim w=36.6u l=36.6u

* SINKS' SHARE
XSp  sd vbs vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u         ; one XPc finger
XSd  sd sd vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSa  vbid sd vss vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; I_s/6, 3.3 uA

* VBG LINE
* A copy of the M1 and M2 stack at their core densities sets g1's DC. The stack reaches 0.89 V at
* ss_cold, so its source runs in weak inversion (gm/ID 20, Vdsat 0.12 V) on a line of its own.
XNw  vbw vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XPw  vbw vbw vdd vdd sg13_lv_pmos w=280u l=1u ng=20 as=57.12p ad=53.2p ps=314.16u pd=287.6u
XCw  vdd vbw cap_cmim w=20u l=20u
XPg  vbgr vbw vdd vdd sg13_lv_pmos w=280u l=1u ng=20 as=57.12p ad=53.2p ps=314.16u pd=287.6u
XM1g vbgr vbgr ing vss sg13_lv_nmos w=16u l=0.2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XM2g ing ing vss vss sg13_lv_nmos w=22.6u l=0.3u ng=2 as=7.68p ad=4.29p ps=46.56u pd=23.36u
XCg  vbgr vss cap_cmim w=36.6u l=36.6u
* XPg's drain capacitance puts -20 dB of vdd on the stack, so vbg and the copy of in reach the core
* through 10 MHz filters. The gates behind them draw no current.
XRgf vbgr vbg vss rhigh w=0.5u l=4.84u                                                       ; 16 kOhm
XCgf vbg vss cap_cmim w=25.8u l=25.8u                                                        ; 1 pF
XRif ing ingf vss rhigh w=0.5u l=4.84u
XCif ingf vss cap_cmim w=25.8u l=25.8u

* VBB LINE
* The booster loads, their vbb diode and vrb's source run from vdb, so the loads see vdb's ripple
* alone. XM2b, a copy of M2 at in's level, draws the diode's current.
XM2b vbb ingf vss vss sg13_lv_nmos w=22.6u l=0.3u ng=2 as=7.68p ad=4.29p ps=46.56u pd=23.36u
XPb  vbb vbb vdb vdb sg13_lv_pmos w=8.6u l=1u ng=1 as=2.92p ad=2.92p ps=17.88u pd=17.88u    ; one ML finger
* The loads' Cgd ties vbb to the quiet d2, so the line needs 6.5 pF to vdb to follow it at 100 MHz.
XCb  vdb vbb vdb vdb sg13_lv_pmos w=300u l=2u ng=30 as=60p ad=57p ps=332u pd=311.4u

* VRB LINE
XPr  vrb vbb vdb vdb sg13_lv_pmos w=8.6u l=1u ng=1 as=2.92p ad=2.92p ps=17.88u pd=17.88u    ; a copy of XPb
XMr  vrb vrb vss vss sg13_lv_nmos w=4.9u l=0.5u ng=1 as=1.67p ad=1.67p ps=10.48u pd=10.48u  ; gm/ID 10
XCr  vrb vss cap_cmim w=36.6u l=36.6u

* BOOSTER SUPPLY
* vdb drops 84 mV from vdd at 0.7 mA and passes -15 dB of its ripple at 100 MHz. The decoupling is
* nMOS gate, which stays inverted at vdb's 1 V.
XRD  vdd vdb vss rppd w=4u l=1.58u                                                           ; 120 Ohm
XCD  vss vdb vss vss sg13_lv_nmos w=3270u l=2u ng=327 as=622.8p ad=622.8p ps=3404.56u pd=3404.56u ; 72 pF
.ends bias
