* gain2: one half of the second stage. x2 and fb are separate pins for the loop-break bench.
* Sizes from sizing/back_end.py.
.subckt gain2 d1 x2 fb vbn vdd vss
* M5: gm/ID 8, 0.46 mA at tt; L = 0.13 um keeps d1 = Vgs5 at 0.63-0.68 V (d1 window)
XM5  x2 d1 vss vss sg13_lv_nmos w=10.5u l=0.13u ng=2 as=3.57p ad=2p ps=22.4u pd=11.3u

* TLC load: gm/ID 3.4, 0.27 mA; its gate follows x2 through M9 (gain A = gm5/gL)
XM7  x2 gt vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u
* M9: gm/ID 18.5 at 46 uA keeps gt above the sink's Vdsat + 50 mV at ss_hot
XM9  vdd x2 gt vss sg13_lv_nmos w=18.5u l=0.3u ng=2 as=6.29p ad=3.52p ps=38.4u pd=19.3u
XM9s gt vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u

* A TLC load alone gives A = 1.8 to 2.1 at 1.08 V, so 40 % of I5 comes from a fixed pMOS source
* (0.2 mA, gm/ID 8.9) whose only small-signal load on x2 is its gds. Its gate line is this half's
* own diode, fed from vbn and filtered at 77 MHz by XCb.
XM7c x2 vbl vdd vdd sg13_lv_pmos w=37u l=0.3u ng=4 as=9.8p ad=7.03p ps=57.6u pd=38.5u
XMbp vbl vbl vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMbn vbl vbn vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XCb  vdd vbl cap_cmim w=18u l=18u

* R_f: 3.3 kOhm, for bandwidth and a lighter "1" level once the core is drawn
XRF  fb d1 vss rppd w=1u l=12.56u
.ends gain2
