* transfer: DC transfer from the photocurrent on inp to the differential x2, lop and outputs
.include ../../circuits/rgc_tia.spice
.include ../../benches/lib/photodiode.sp
* Keep the instances in the order of the ac and eye decks: a seed then draws the same mismatch in
* all three, and the mismatch record joins their figures by sample.
Vq vq 0 1.2
Vfar far 0 1.2
Iref vq iref dc 50u
Rref vq iref 1meg
Xdut inp inn outp outn iref vdd 0 rgc_tia
Xpd inp j far 0 photodiode
Xpadn inn 0 pad
Xload outp outn 0 outload
Vdd vdd 0 {vdd}
Ipd far j dc 12u
.control
* The sweep reaches past cml_buf's full switch on both sides, so the saturated levels show.
dc Ipd -80u 100u 0.5u
if length(v(inp)) < 361
  echo "transfer: dc sweep did not finish"
  quit 1
end
wrdata transfer.dat v(xdut.x2p)-v(xdut.x2n) v(xdut.xo.lop)-v(xdut.xo.lon) v(outp)-v(outn)
.endc
.end
