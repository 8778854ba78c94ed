.subckt rgc_core inp inn bp bn g1p g1n x2p x2n fbp fbn cmo ocp ocn vbn vbi vbb vrb vbg vdb vdd vss

* HALVES
XHp inp d1p bp g1p vbn vbi vbb vrb vbg vdb vdd vss rgc_in
XGp d1p x2p fbp vbn vdd vss gain2
XHn inn d1n bn g1n vbn vbi vbb vrb vbg vdb vdd vss rgc_in
XGn d1n x2n fbn vbn vdd vss gain2

* GAIN2 LOAD
XRL  x2p x2n vss rppd w=1u l=15u                                                           ; A = 6.4 at tt

* OFFSET SINKS
* The offset loop steers these at d1, where a current acts as input current. Six 1 um fingers
* let the loop's single-finger units copy a sixth of each.
XMSp d1p ocp sp vss sg13_lv_nmos w=6u l=1u ng=6 as=1.44p ad=1.14p ps=10.9u pd=8.28u         ; 20 uA, 5.5 fF at d1
XRSp sp vss vss rppd w=0.5u l=14.49u                                                          ; R_s 7.5 kOhm, noise
XMSn d1n ocn sn vss sg13_lv_nmos w=6u l=1u ng=6 as=1.44p ad=1.14p ps=10.9u pd=8.28u
XRSn sn vss vss rppd w=0.5u l=14.49u

* COMMON-MODE LOOP
* I1 and IB meet at d1 from unlike Vds, so no replica holds them within 2 % over the corners. The
* loop trims vbi until fb's common mode equals d1's, which zeroes the common-mode current in R_f.
* It senses fb rather than x2 to stay closed on the loaded side when the loop bench breaks x2/fb,
* and its output cmo is a pin for the same bench.
XCa1 ca fbp tcm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u         ; 1 uA, weak inversion
XCa2 ca fbn tcm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCb1 cb d1p tcm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XCb2 cb d1n tcm vss sg13_lv_nmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRt  tcm vss vss rhigh w=0.5u l=23.06u                                                         ; 4 uA at 0.3 V
XPa  ca ca vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPa2 na ca vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa  na na vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNa2 cmo na vss vss sg13_lv_nmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; fb up pulls vbi down
XPb  cb cb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XPb2 cmo cb vdd vdd sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u        ; d1 up pushes vbi up
.ends rgc_core
