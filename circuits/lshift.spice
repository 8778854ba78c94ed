* lshift: level shifter from the core (x2 at 0.62-0.70 V) up to the cml_buf pre-driver (lop near
* vdd - 0.17 V). Inverting: x2p up, lop down. Sizes from sizing/back_end.py.
.subckt lshift x2p x2n lop lon vbp vdd vss
* A folded output cannot rise above 0.64 V at ss_cold, where cml_buf needs 0.9 V or more, so the
* pair is cascoded straight into loads to vdd.

* TAIL LINE
* 25 uA from vbp into a diode at 1.05 uA/um (Vdsat 0.11-0.14 V, below vbn's 0.17-0.22 V). The
* mirror's Vsd carries the supply ripple, so the tail sees the diode through a 4 MHz filter.
XMb  vbt vbp vdd vdd sg13_lv_pmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMd  vbt vbt vss vss sg13_lv_nmos w=24u l=0.5u ng=2 as=8.16p ad=4.56p ps=49.4u pd=24.8u
XRt  vbt vbf vss rhigh w=0.5u l=6.08u
XCt  vbf vss cap_cmim w=36.5u l=36.5u
* tail: 0.41 mA, 12 um fingers as in XMd
XMt  tl vbf vss vss sg13_lv_nmos w=432u l=0.5u ng=36 as=85.7p ad=82.1p ps=470u pd=446u

* PAIR AND CASCODES
* pair: gm/ID 17.5, 0.24 mA each; W keeps the tail 60 mV over Vdsat at ss_hot
XM1  sp x2p tl vss sg13_lv_nmos w=64u l=0.2u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
XM2  sn x2n tl vss sg13_lv_nmos w=64u l=0.2u ng=8 as=14.6p ad=12.2p ps=83.6u pd=67u
* cascodes: gm/ID 10, 0.17 mA each. With the bleeds the pair's drain gain is still 1.8 to 2, so
* each x2 carries about 38 fF of the pair's Cgd in Miller.
XM3  lop vdf sp vss sg13_lv_nmos w=11u l=0.2u ng=2 as=3.74p ad=2.09p ps=23.4u pd=11.8u
XM4  lon vdf sn vss sg13_lv_nmos w=11u l=0.2u ng=2 as=3.74p ad=2.09p ps=23.4u pd=11.8u
* The cascode gates sit on vdd through a 2 MHz filter. At DC the cascode Vds is Vgs3 minus the
* load drop at every supply; at 100 MHz the pair's drains stay still while the loads ripple.
XRf  vdd vdf vss rhigh w=0.5u l=12.25u
XCf  vdf vss cap_cmim w=36.5u l=36.5u
* bleed: 50 uA each from vbp, so that R_d carries less DC for its gain
XM5  sp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u
XM6  sn vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.4u pd=10.8u

* LOADS
* R_d: 1.0 kOhm, gain 4.1 (hand figure) and a 0.17 V drop
XRdp vdd lop vss rppd w=1u l=3.66u
XRdn vdd lon vss rppd w=1u l=3.66u
.ends lshift
