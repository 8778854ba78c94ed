.subckt gain2 d1 x2 fb vbn vdd vss

* GAIN STAGE
XM5  x2 d1 vss vss sg13_lv_nmos w=21u l=0.13u ng=4 as=5.57p ad=3.99p ps=33.62u pd=22.52u       ; gm/ID 9.5 at 0.6 mA, L 0.13 keeps d1 low

* LOAD SOURCE
* A fixed source passes only its gds of vdd ripple into x2. The differential load is XRL in
* rgc_core, so no device ties x2's common mode to vdd.
XM7  x2 vbl vdd vdd sg13_lv_pmos w=120u l=0.3u ng=24 as=24.3p ad=22.8p ps=139.72u pd=129.12u ; 0.6 mA, 24 XMbp fingers
XMbp vbl vbl vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMbn vbl vbn vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XCb  vdd vbl cap_cmim w=18u l=18u                                                           ; line pole 77 MHz

* FEEDBACK
* x2 and fb are separate pins so that the loop bench can break the loop between them.
XRF  fb d1 vss rppd w=1u l=12.56u                                                           ; R_f 3.3 kOhm
.ends gain2
