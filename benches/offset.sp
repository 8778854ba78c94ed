* Output offset
.include ../circuits/rgc_tia.spice
.include lib/photodiode.sp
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
op
if length(v(inp)) < 1
  echo "offset: operating point failed"
  quit 1
end
let offset_mv = 1000 * (v(outp) - v(outn))
let ocd_mv = 1000 * (v(xdut.ocp) - v(xdut.ocn))
echo "offset_mv = $&offset_mv"
echo "ocd_mv = $&ocd_mv"
.endc
.end
