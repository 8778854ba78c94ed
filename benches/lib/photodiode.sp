* Bench parts around the amplifier (bench models, not IP): the photodiode, the input and output
* pads, and the output termination. From the specification's Bench conditions.
*
* photodiode: 1 pF junction from its anode j to its cathode far (held on a quiet bench bias);
* 25 ohm in series from j to the pad node; 0.7 pF of pad and ESD from the pad to vss.
* The bench drives the photocurrent from far into j (I far j ...), so a positive current
* flows into the amplifier's inp.
.subckt photodiode pad j far vss
Cj  j far 1p
Rs  j pad 25
Cpd pad vss 0.7p
.ends photodiode
*
* pad: the unused input's own pad and ESD, 0.7 pF to vss; no dummy photodiode capacitance.
.subckt pad pad vss
Cpd pad vss 0.7p
.ends pad
*
* outload: a 0.7 pF pad on each output and a 100 ohm differential termination.
.subckt outload outp outn vss
Cpp outp vss 0.7p
Cpn outn vss 0.7p
Rt  outp outn 100
.ends outload
