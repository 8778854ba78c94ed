* Eye at 1.25 Gb/s
.include ../circuits/rgc_tia.spice
.include lib/photodiode.sp
.include lib/prbs7_1g25.sp
Vdd vdd 0 {vdd}
Vq vq 0 1.2
Vfar far 0 1.2
Iref vq iref dc 50u
Rref vq iref 1meg
Xdut inp inn outp outn iref vdd 0 rgc_tia
Xpd inp j far 0 photodiode
Xsrc far j prbs7_1g25
Xpadn inn 0 pad
Xload outp outn 0 outload
.save v(outp) v(outn)
.control
tran 5p 233.2n 0 5p
if length(time) < 2
  echo "eye: tran did not finish"
  quit 1
end
let tend = time[length(time)-1]
if tend < 233.2n*0.999
  echo "eye: tran stopped early"
  quit 1
end
wrdata eye.dat v(outp)-v(outn)
.endc
.end
