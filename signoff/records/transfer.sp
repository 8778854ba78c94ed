* transfer: DC transfer from the photocurrent on inp to the differential x2, lop and outputs, with the
* offset loop held at its 12 uA operating point
.include ../../circuits/rgc_tia.spice
.include ../../benches/lib/photodiode.sp
* Keep the instances in the order of the ac and eye decks: a seed then draws the same mismatch in
* all three, and the mismatch record joins their figures by sample.
Vq vq 0 1.2
Vfar far 0 1.2
Iref vq iref dc 50u
Rref vq iref 1meg
Xdut inp inn outp outn iref bp bn bp bn x2p x2n x2p x2n vbi vbi olp oln ocp ocn vdd vdd 0 rgc_tia_open
Xpd inp j far 0 photodiode
Xpadn inn 0 pad
Xload outp outn 0 outload
Vdd vdd 0 {vdd}
Ipd far j dc 12u

* OFFSET LOOP LINK
* The loop reaches the sink gates through 1 mOhm. For the sweep the links open and the gates stand
* at their 12 uA operating point, so the sweep shows each stage about the data's own average.
Rlkp olp ocp 1m
Rlkn oln ocn 1m
Rhdp ocp hdp 1e15
Rhdn ocn hdn 1e15
Vhdp hdp 0 dc 0
Vhdn hdn 0 dc 0
.control
op
if length(v(inp)) < 1
  echo "transfer: operating point failed"
  quit 1
end
let gate_p = v(ocp)
let gate_n = v(ocn)
set gp = "$&gate_p"
set gn = "$&gate_n"
alter Rlkp = 1e15
alter Rlkn = 1e15
alter Rhdp = 1m
alter Rhdn = 1m
alter Vhdp dc = $gp
alter Vhdn dc = $gn

* The sweep reaches past cml_buf's full switch on both sides, so the saturated levels show.
dc Ipd -80u 100u 0.5u
if length(v(inp)) < 361
  echo "transfer: dc sweep did not finish"
  quit 1
end
wrdata transfer.dat v(x2p)-v(x2n) v(xdut.lop)-v(xdut.lon) v(outp)-v(outn)
.endc
.end
