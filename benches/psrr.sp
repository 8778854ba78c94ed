* psrr: supply rejection of the whole amplifier; AC 1 on vdd alone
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
Vdd vdd 0 dc {vdd} ac 1
Ipd far j dc 12u
.control
save v(outp) v(outn) v(inp) v(vdd)
ac dec 50 1e6 10e9
let pr = db(v(vdd)/(v(outp)-v(outn)))
let vi = db(v(inp)/v(vdd))
let psrr = -999
let vin = -999
meas ac psrr find pr at=100e6
meas ac vin find vi at=100e6
if psrr > -999
  echo "psrr_db = $&psrr"
end
if vin > -999
  echo "vin_db = $&vin"
end
.endc
.end
