* cml_buf: CML output buffer into the 100 Ohm differential termination and 0.7 pF pads.
* Non-inverting from (lop - lon) to (outp - outn). Sizes from sizing/back_end.py.
.subckt cml_buf lop lon outp outn vbn vdd vss
* TAIL LINE
* The tails get their own copy of vbn behind 10 kOhm and 1 pF. Their drains carry the supply
* ripple, and through their Cgd it reached vbn, the core's IB and gain2 (x2 common mode -6.8 dB
* of vdd at 100 MHz). The gates draw no current, so vbl sits at vbn.
XRl  vbn vbl vss rhigh w=0.5u l=2.99u
XCl  vbl vss cap_cmim w=25.8u l=25.8u

* PRE-DRIVER
* Isolates the output pair's 0.3 pF from lop and holds its input common mode near vdd.
* The 12 uA average on inp alone puts the "1" level far up the transfer, so the pair is
* degenerated (linear range, eye jitter) with a split tail. XCdp places a zero at 610 MHz, which
* restores the gain above 800 MHz and widens the chain's bandwidth.
* tails: 0.6 mA each on vbl
XMpt  tpp vbl vss vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
XMpt2 tpn vbl vss vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
* pair: gm/ID 11, 0.6 mA each
XMp1 pn lop tpp vss sg13_lv_nmos w=33u l=0.13u ng=6 as=7.92p ad=6.27p ps=46.9u pd=35.3u
XMp2 pp lon tpn vss sg13_lv_nmos w=33u l=0.13u ng=6 as=7.92p ad=6.27p ps=46.9u pd=35.3u
* R_dp: 97 Ohm, gain 1.05 at DC and 1.4 above the zero
XRdp tpp tpn vss rppd w=2u l=0.54u
XCdp tpp tpn cap_cmim w=42.4u l=42.4u
* R_p: 200 Ohm, 0.12 V drop keeps the output tail's margin at ss_hot
XRpp vdd pp vss rppd w=2u l=1.33u
XRpn vdd pn vss rppd w=2u l=1.33u
XCwp pp vss cparasitic c=2f
XCwn pn vss cparasitic c=2f

* OUTPUT STAGE
* tail: 8 mA on vbl, full switch 8 mA x (R_L || 50 Ohm) = 264 mV, 1.8 times the "1" level
XMt  tl vbl vss vss sg13_lv_nmos w=800u l=0.5u ng=160 as=154p ad=152p ps=871u pd=861u
* pair: gm/ID 8.8, 4 mA each; W set by the input common mode at ss_cold
XM1  outn pp tl vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=140u pd=129u
XM2  outp pn tl vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=140u pd=129u
* R_L: 97.5 Ohm, outputs at 0.65 V at ss_cold
XRp  vdd outp vss rppd w=4u l=1.29u
XRn  vdd outn vss rppd w=4u l=1.29u
.ends cml_buf
