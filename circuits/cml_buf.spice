.subckt cml_buf lop lon outp outn vbn vdd vss

* TAIL LINE
* The tails take their own copy of vbn behind 10 kOhm and 1 pF. Their drains carry the supply
* ripple, and through their Cgd it reached vbn, the core's IB and gain2.
XRl  vbn vbl vss rhigh w=0.5u l=2.99u
XCl  vbl vss cap_cmim w=25.8u l=25.8u

* PRE-DRIVER
* It keeps the output pair's 0.3 pF off lop and holds that pair's input common mode near vdd. The
* pair is degenerated with a split tail for a linear range, because the 12 uA average on inp alone
* puts the "1" level far up the transfer. XCdp restores the gain above 800 MHz.
XMpt  tpp vbl vss vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u  ; 0.6 mA
XMpt2 tpn vbl vss vss sg13_lv_nmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.2u pd=64.6u
XMp1 pn lop tpp vss sg13_lv_nmos w=33u l=0.13u ng=6 as=7.92p ad=6.27p ps=46.9u pd=35.3u       ; gm/ID 11
XMp2 pp lon tpn vss sg13_lv_nmos w=33u l=0.13u ng=6 as=7.92p ad=6.27p ps=46.9u pd=35.3u
XRdp tpp tpn vss rppd w=2u l=0.54u                                                           ; 97 Ohm
XCdp tpp tpn cap_cmim w=42.4u l=42.4u                                                        ; zero at 610 MHz
XRpp vdd pp vss rppd w=2u l=1.33u                                                            ; R_p 200 Ohm, output tail margin
XRpn vdd pn vss rppd w=2u l=1.33u
XCwp pp vss cparasitic c=2f
XCwn pn vss cparasitic c=2f

* OUTPUT STAGE
XMt  tl vbl vss vss sg13_lv_nmos w=800u l=0.5u ng=160 as=154p ad=152p ps=871u pd=861u      ; 8 mA, 1.8 times the "1" level
XM1  outn pp tl vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=140u pd=129u      ; gm/ID 8.8, input CM at ss_cold
XM2  outp pn tl vss sg13_lv_nmos w=120u l=0.13u ng=24 as=24.3p ad=22.8p ps=140u pd=129u
XRp  vdd outp vss rppd w=4u l=1.29u                                                          ; R_L 97.5 Ohm
XRn  vdd outn vss rppd w=4u l=1.29u
.ends cml_buf
