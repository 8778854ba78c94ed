* rgc_tia: the whole amplifier, top level (signoff supplies the leaves; decks include this file)
.subckt rgc_tia_open inp inn outp outn iref bp bn g1p g1n x2p x2n fbp fbn vdd vdd_back vss
* The back end has a supply pin of its own, vdd_back, so that the psrr bench can split the supply.
* rgc_tia joins it to vdd. The instances keep their order, which sets each mismatch sample's draws.
Xcore inp inn bp bn g1p g1n x2p x2n fbp fbn vbi vss vss vbn vbi vbb vrb vbg vdd vss rgc_core
Xls   x2p x2n lop lon vbp vdd_back vss lshift
Xbuf  lop lon outp outn vbn vdd_back vss cml_buf
Xbias iref vbn vbp vbi vbb vrb vbg vdd vss bias

* WIRE LOADS
* About 0.1 fF/um of Metal2-3 over field, with the core at the pads, lshift and cml_buf in a row
* beside it and bias below.
* core to level shifter: 60 um each side
XCwx2p x2p vss cparasitic c=8f
XCwx2n x2n vss cparasitic c=8f
* the top-level joins of the RGC loop pins b-g1: 10 um each
XCwbp bp vss cparasitic c=1.5f
XCwbn bn vss cparasitic c=1.5f
* level shifter to buffer: 40 um each side
XCwlop lop vss cparasitic c=5f
XCwlon lon vss cparasitic c=5f
* bias distribution: 250 um runs to all blocks
XCwvbn vbn vss cparasitic c=30f
XCwvbp vbp vss cparasitic c=30f
* core lines: 150 um each
XCwvbi vbi vss cparasitic c=18f
XCwvbb vbb vss cparasitic c=18f
XCwvrb vrb vss cparasitic c=18f
XCwvbg vbg vss cparasitic c=18f
* buffer outputs to their pads: 80 um each side, wide Metal3
XCwop outp vss cparasitic c=12f
XCwon outn vss cparasitic c=12f
.ends rgc_tia_open

* The loop-break pin pairs and the two supply pins joined. The loop bench opens the pin pairs on
* rgc_tia_open.
.subckt rgc_tia inp inn outp outn iref vdd vss
Xo inp inn outp outn iref bp bn bp bn x2p x2n x2p x2n vdd vdd vss rgc_tia_open
.ends rgc_tia
