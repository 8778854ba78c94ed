.subckt rgc_tia_open inp inn outp outn iref bp bn g1p g1n x2p x2n fbp fbn cmo vbi olp oln ocp ocn vdd vdd_back vss
* The back end and the offset loop have a supply pin of their own, vdd_back, for the psrr bench's
* split. Keep the instances in this order, because it sets each mismatch sample's draws.

* BLOCKS
Xcore inp inn bp bn g1p g1n x2p x2n fbp fbn cmo ocp ocn vbn vbi vbb vrb vbg vdb vdd vss rgc_core
Xls   x2p x2n lop lon vbp vdd_back vss lshift
Xbuf  lop lon outp outn vbn vdd_back vss cml_buf
Xbias iref vbn vbp vbi vbb vrb vbg vbs vdb vdd vss bias
Xloop outp outn olp oln vbs vbn vdd_back vss offset_loop

* WIRE LOADS
* About 0.1 fF/um of Metal2-3 over field. The core stands at the input pads with bias below it and
* lshift above it, cml_buf and offset_loop beside lshift; the core's lengths run from its drawn pins
* ("Layout of rgc_core").
* inputs to their pads: 17 um each
XCwinp inp vss cparasitic c=1.7f
XCwinn inn vss cparasitic c=1.7f
* core to lshift: 21 um each side
XCwx2p x2p vss cparasitic c=2.1f
XCwx2n x2n vss cparasitic c=2.1f
* loop-break straps beside the core's pins: b-g1 and x2-fb 1.8 um, cmo-vbi 0.8 um
XCwbp bp vss cparasitic c=0.2f
XCwbn bn vss cparasitic c=0.2f
XCwfbp fbp vss cparasitic c=0.2f
XCwfbn fbn vss cparasitic c=0.2f
XCwcmo cmo vss cparasitic c=0.1f
* lshift to cml_buf: 40 um each side
XCwlop lop vss cparasitic c=5f
XCwlon lon vss cparasitic c=5f
* bias to the core: vbn 149 um, vbi 227 um, vbb 107 um, vrb 96 um, vbg 97 um, vdb 104 um
XCwvbn vbn vss cparasitic c=14.9f
XCwvbi vbi vss cparasitic c=22.7f
XCwvbb vbb vss cparasitic c=10.7f
XCwvrb vrb vss cparasitic c=9.6f
XCwvbg vbg vss cparasitic c=9.7f
XCwvdb vdb vss cparasitic c=10.4f
* bias to the back end and the offset loop: vbn 250 um on, vbp 250 um, vbs 250 um
XCwvbn2 vbn vss cparasitic c=25f
XCwvbp vbp vss cparasitic c=30f
XCwvbs vbs vss cparasitic c=25f
* buffer outputs to their pads: 80 um each side, wide Metal3
XCwop outp vss cparasitic c=12f
XCwon outn vss cparasitic c=12f
* outputs to the offset loop's filter: 40 um each side
XCwsp outp vss cparasitic c=4f
XCwsn outn vss cparasitic c=4f
* offset loop to the sink gates in the core: 146 um each side
XCwocp ocp vss cparasitic c=14.6f
XCwocn ocn vss cparasitic c=14.6f
.ends rgc_tia_open

* TOP
* The loop bench opens the pin pairs that this joins.
.subckt rgc_tia inp inn outp outn iref vdd vss
Xo inp inn outp outn iref bp bn bp bn x2p x2n x2p x2n vbi vbi ocp ocn ocp ocn vdd vdd vss rgc_tia_open
.ends rgc_tia
