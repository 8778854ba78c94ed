* Model eye at 1 Gb/s
.include header.spice
.include model.spice
.include lib/photodiode.sp
.include prbs15_1g.sp
* iref is driven as in the transistor benches, although the model leaves it unused.
Vq vq 0 1.2
Vfar far 0 1.2
Iref vq iref dc 50u
Rref vq iref 1meg
Ndut inp inn outp outn iref vdd 0 rgc_fit
Xpd inp j far 0 photodiode
Xsrc far j prbs15_1g
Xpadn inn 0 pad
Xload outp outn 0 outload
Vdd vdd 0 {vdd}
.save v(outp) v(outn)
* With the default vntol the run stopped on a timestep too small at ss_hot, on the states of the
* fit to the fixed-load gain2.
.options interp vntol=1e-7
.control
tran 20p 32800n 0 20p
if length(time) < 2
  echo "model_eye: tran did not finish"
  quit 1
end
let tend = time[length(time)-1]
if tend < 32800n*0.999
  echo "model_eye: tran stopped early"
  quit 1
end
wrdata eye15.dat v(outp)-v(outn)
.endc
.end
