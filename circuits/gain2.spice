* gain2: one half of the second stage. x2 and fb are separate pins for the loop-break bench.
* Sizes from sizing/back_end.py.
.subckt gain2 d1 x2 fb vbn vdd vss
* M5: gm/ID 8, 0.46 mA at tt; L = 0.13 um keeps d1 = Vgs5 at 0.63-0.68 V (d1 window)
XM5  x2 d1 vss vss sg13_lv_nmos w=10.5u l=0.13u ng=2 as=3.57p ad=2p ps=22.4u pd=11.3u

XM7  x2 vbl vdd vdd sg13_lv_pmos w=60u l=0.3u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u
XMbp vbl vbl vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMbn vbl vbn vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XCb  vdd vbl cap_cmim w=18u l=18u

* R_f: 3.3 kOhm, for bandwidth and a lighter "1" level once the core is drawn
XRF  fb d1 vss rppd w=1u l=12.56u
.ends gain2
