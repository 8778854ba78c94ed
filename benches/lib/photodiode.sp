* PHOTODIODE
* The bench drives the photocurrent from far into j (I far j ...), so that a positive current flows
* into inp. far is held on a quiet bench bias.
.subckt photodiode pad j far vss
Cj  j far 1p
Rs  j pad 25
Cpd pad vss 0.7p
.ends photodiode

* UNUSED INPUT PAD
* Its own pad and ESD only, with no dummy photodiode capacitance.
.subckt pad pad vss
Cpd pad vss 0.7p
.ends pad

* OUTPUT PADS AND TERMINATION
.subckt outload outp outn vss
Cpp outp vss 0.7p
Cpn outn vss 0.7p
Rt  outp outn 100
.ends outload
