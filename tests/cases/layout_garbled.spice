* gain2 with a width that cannot be read
.subckt gain2 d1 x2 fb vbn vdd vss
XM5  x2 d1 vss vss sg13_lv_nmos w=10,5u l=0.13u ng=2
XM7  x2 gt vdd vdd sg13_lv_pmos w=8u l=0.3u ng=1
XM9  vdd x2 gt vss sg13_lv_nmos w=18.5u l=0.3u ng=2
XM9s gt vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1
XM7c x2 vbl vdd vdd sg13_lv_pmos w=37u l=0.3u ng=4
XMbp vbl vbl vdd vdd sg13_lv_pmos w=5u l=0.3u ng=1
XMbn vbl vbn vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1
XCb  vdd vbl cap_cmim w=18u l=18u
XRF  fb d1 vss rppd w=1u l=12.56u
.ends gain2
