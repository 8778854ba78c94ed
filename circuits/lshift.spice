* lshift: folded level shifter between the RGC core (x2 at 0.55-0.75 V) and cml_buf.
* nMOS pair on a vbn tail, folded into pMOS cascodes (gate vbc) fed by vbp sources, split rppd
* loads R_d per side to a common R_c to vss. 2.2 mA. Inverting: x2p up -> lop down.
.subckt lshift x2p x2n lop lon vbn vbp vbc vdd vss
* tail: 1 mA at the contract density 10 uA/um, L = 0.5 um -> W = 100 um (ng = 10)
XMt tl vbn vss vss sg13_lv_nmos w=100u l=0.5u ng=10 as=34p ad=34p ps=120u pd=120u
* input pair: 0.5 mA each, L = 0.3 um (matching), gm ~6 mS at gm/ID ~12
XM1 fp x2p tl vss sg13_lv_nmos w=40u l=0.3u ng=8 as=13.6p ad=13.6p ps=47u pd=47u
XM2 fn x2n tl vss sg13_lv_nmos w=40u l=0.3u ng=8 as=13.6p ad=13.6p ps=47u pd=47u
* pMOS sources: 1.1 mA (0.5 input + 0.6 cascode) at 5 uA/um, L = 0.5 um -> W = 220 um
XM3 fp vbp vdd vdd sg13_lv_pmos w=220u l=0.5u ng=22 as=75p ad=75p ps=260u pd=260u
XM4 fn vbp vdd vdd sg13_lv_pmos w=220u l=0.5u ng=22 as=75p ad=75p ps=260u pd=260u
* pMOS cascodes: 0.6 mA each; x2p's fold node feeds lop (inverting)
XM5 lop vbc fp vdd sg13_lv_pmos w=60u l=0.5u ng=6 as=20p ad=20p ps=70u pd=70u
XM6 lon vbc fn vdd sg13_lv_pmos w=60u l=0.5u ng=6 as=20p ad=20p ps=70u pd=70u
* split loads: R_d ~600 Ohm per side (sets the differential gain), R_c common sets the CM
XRdp lop cm vss rppd w=1u l=2.2u
XRdn lon cm vss rppd w=1u l=2.2u
XRc  cm vss vss rppd w=2u l=2.6u
.ends lshift
