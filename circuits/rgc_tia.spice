* rgc_tia: the whole fully differential RGC transimpedance amplifier (top level, not a leaf).
* Joins the core's loop-break pin pairs (b-g1, x2-fb) and the four leaf blocks; carries the
* estimated wire loads of the nets between blocks (the kit's cparasitic, one per net). signoff
* supplies the leaves rgc_core, lshift, cml_buf and bias; decks .include this file.
*
* Wire loads, estimated from a floorplan with the core at the pads, lshift and cml_buf in a row
* beside it and bias below: about 0.1 fF/um of Metal2-3 over field, plus via and fringe.
.subckt rgc_tia inp inn outp outn iref vdd vss
Xcore inp inn bp bn bp bn x2p x2n x2p x2n vbp vbn vdd vss rgc_core
Xls   x2p x2n lop lon vbn vbp vbc vdd vss lshift
Xbuf  lop lon outp outn vbn vdd vss cml_buf
Xbias iref vbn vbp vbc vdd vss bias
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
XCwvbc vbc vss cparasitic c=30f
* buffer outputs to their pads: 80 um each side, wide Metal3
XCwop outp vss cparasitic c=12f
XCwon outn vss cparasitic c=12f
.ends rgc_tia
