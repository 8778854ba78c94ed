* rgc_tia: the whole amplifier, top level (signoff supplies the leaves; decks include this file)
.subckt rgc_tia_open inp inn outp outn iref bp bn g1p g1n x2p x2n fbp fbn cmo vbi olp oln ocp ocn vdd vss
Xcore inp inn bp bn g1p g1n x2p x2n fbp fbn cmo ocp ocn vbn vbi vbb vrb vbg vdd vss rgc_core
Xls   x2p x2n lop lon vbp vdd vss lshift
Xbuf  lop lon outp outn vbn vdd vss cml_buf
Xloop outp outn olp oln vbs vbn vdd vss offset_loop
Xbias iref vbn vbp vbi vbb vrb vbg vbs vdd vss bias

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
* offset loop beside cml_buf: 40 um from the outputs to its filter, 200 um from its outputs to the
* sink gates in the core, 250 um of its sink line to bias; the common-mode loop's join at the core
XCwsp outp vss cparasitic c=4f
XCwsn outn vss cparasitic c=4f
XCwocp ocp vss cparasitic c=20f
XCwocn ocn vss cparasitic c=20f
XCwvbs vbs vss cparasitic c=25f
XCwcmo cmo vss cparasitic c=1.5f
.ends rgc_tia_open

* The loop-break pin pairs joined. The loop bench opens them on rgc_tia_open.
.subckt rgc_tia inp inn outp outn iref vdd vss
Xo inp inn outp outn iref bp bn bp bn x2p x2n x2p x2n vbi vbi ocp ocn ocp ocn vdd vss rgc_tia_open
.ends rgc_tia
