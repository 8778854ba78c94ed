* rgc_core: both halves of the RGC input stage and gain2 (the drawn leaf).
.subckt rgc_core inp inn bp bn g1p g1n x2p x2n fbp fbn vbp vbn vdd vss
XHp inp d1p bp g1p vbp vbn vdd vss rgc_in
XGp d1p x2p fbp vbn vdd vss gain2
XHn inn d1n bn g1n vbp vbn vdd vss rgc_in
XGn d1n x2n fbn vbn vdd vss gain2
* d1 runs 40 um from M1 to M5 and R_f
XCwd1p d1p vss cparasitic c=4f
XCwd1n d1n vss cparasitic c=4f
.ends rgc_core
