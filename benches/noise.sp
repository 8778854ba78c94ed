* Input-referred noise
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
Ipd far j dc 12u ac 1
.control
* The noise analysis runs on the default solver, not KLU.
noise v(outp,outn) Ipd dec 50 1e6 2e9 1
setplot noise1
wrdata inoise.dat inoise_spectrum
setplot noise2
print all
.endc
.end
