* Core run for the model fit
.include header.spice
.include cells.spice
.include ../circuits/rgc_tia.spice
.include lib/photodiode.sp
Vq vq 0 1.2
Vfar far 0 1.2
Iref vq iref dc 50u
Rref vq iref 1meg
* The whole amplifier is simulated, so that the core's pins see their real source and load.
Xdut inp inn outp outn iref bp bn bp bn x2p x2n x2p x2n vbi vbi ocp ocn ocp ocn vdd vdd 0 rgc_tia_open
Xpd pdp j far 0 photodiode
Xpadn pdn 0 pad
Xload outp outn 0 outload
Vdd vdd 0 {vdd}
Ipd far j dc 12u ac 1

* PIN CURRENTS
Vsp pdp inp 0
Vsn pdn inn 0

* OUTPUT IMPEDANCE AT X2
Ix2 x2n x2p dc 0 ac 0
.control
* OPERATING POINT
op
if length(v(inp)) < 1
  echo "core: operating point failed"
  quit 1
end
let vinp = v(inp)
let vinn = v(inn)
let vx2p = v(x2p)
let vx2n = v(x2n)
echo "vinp = $&vinp"
echo "vinn = $&vinn"
echo "vx2p = $&vx2p"
echo "vx2n = $&vx2n"

* PHOTOCURRENT DRIVE
ac dec 40 1e3 20e9
let ip = i(vsp)
let in = i(vsn)
let x2d = v(x2p) - v(x2n)
let outd = v(outp) - v(outn)
wrdata core_ac.dat v(inp) v(inn) ip in x2d outd

* CURRENT INTO X2
alter @ipd[acmag] = 0
alter @ix2[acmag] = 1
ac dec 10 1e6 1e9
let zx2 = v(x2p) - v(x2n)
wrdata core_zx2.dat zx2
alter @ix2[acmag] = 0
alter @ipd[acmag] = 1

* NOISE
noise v(outp,outn) Ipd dec 40 1e6 2e9 1
setplot previous
wrdata core_noise.dat inoise_spectrum
.endc
.end
