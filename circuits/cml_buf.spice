* cml_buf: CML output buffer into the 100 Ohm differential termination and 0.7 pF pads.
* nMOS pair on a 6 mA vbn tail, R_L ~140 Ohm rppd to vdd. Non-inverting from (lop-lon) to
* (outp-outn): outp is the drain of the device whose gate is lon.
.subckt cml_buf lop lon outp outn vbn vdd vss
* tail: 6 mA at 10 uA/um, L = 0.5 um -> W = 600 um (ng = 60)
XMt tl vbn vss vss sg13_lv_nmos w=600u l=0.5u ng=60 as=204p ad=204p ps=700u pd=700u
* pair: 3 mA each; gm ~18 mS for gain 0.65 into R_L || 50 Ohm; minimum L for a small input cap
XM1 outp lon tl vss sg13_lv_nmos w=120u l=0.13u ng=24 as=41p ad=41p ps=146u pd=146u
XM2 outn lop tl vss sg13_lv_nmos w=120u l=0.13u ng=24 as=41p ad=41p ps=146u pd=146u
* loads ~140 Ohm: 0.42 V drop at 3 mA, outputs ~0.78 V at tt
XRp vdd outp vss rppd w=4u l=2u
XRn vdd outn vss rppd w=4u l=2u
.ends cml_buf
