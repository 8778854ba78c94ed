* Model AC and noise
.include header.spice
.include model.spice
.include lib/photodiode.sp
* iref is driven as in the transistor benches, although the model leaves it unused.
Vq vq 0 1.2
Vfar far 0 1.2
Iref vq iref dc 50u
Rref vq iref 1meg
Ndut inp inn outp outn iref vdd 0 rgc_fit
Xpd inp j far 0 photodiode
Xpadn inn 0 pad
Xload outp outn 0 outload
Vdd vdd 0 {vdd}
Ipd far j dc 12u ac 1
.control
* OPERATING POINT
op
if length(v(inp)) < 1
  echo "model_ac: operating point failed"
  quit 1
end

* TRANSIMPEDANCE
ac dec 40 1e3 20e9
let zt = v(outp) - v(outn)
wrdata model_zt.dat zt

* NOISE
noise v(outp,outn) Ipd dec 40 1e6 2e9 1
setplot previous
wrdata model_noise.dat inoise_spectrum
.endc
.end
