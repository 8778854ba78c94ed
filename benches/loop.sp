* Loop gains
.include ../circuits/rgc_tia.spice
.include lib/photodiode.sp
Vq vq 0 1.2
Vfar far 0 1.2
Iref vq iref dc 50u
Rref vq iref 1meg
Xdut inp inn outp outn iref bp bn g1p g1n x2p x2n fbp fbn cmo vbi olp oln ocp ocn vdd vdd 0 rgc_tia_open
Xpd inp j far 0 photodiode
Ipd far j dc 12u
Xpadn inn 0 pad
Xload outp outn 0 outload
Vdd vdd 0 {vdd}

* TIAN PROBES, DRIVING SIDE FIRST
* The offset loop's two probes of each kind are driven in antiphase, because its break is
* differential.
Vrfp x2p fbp dc 0 ac 0
Vrfn x2n fbn dc 0 ac 0
Vrgp bp g1p dc 0 ac 0
Vrgn bn g1n dc 0 ac 0
Vcm  cmo vbi dc 0 ac 0
Vocp olp ocp dc 0 ac 0
Vocn oln ocn dc 0 ac 0 180
Irfp 0 fbp dc 0 ac 0
Irfn 0 fbn dc 0 ac 0
Irgp 0 g1p dc 0 ac 0
Irgn 0 g1n dc 0 ac 0
Icm  0 vbi dc 0 ac 0
Iocp 0 ocp dc 0 ac 0
Iocn 0 ocn dc 0 ac 0 180

.control
* OPERATING POINT
op
if length(v(inp)) < 1
  echo "loop: operating point failed"
  quit 1
end
let x2 = v(x2p)
let d1 = v(xdut.xcore.d1p)
let oc = v(ocp) - v(ocn)
echo "x2p_probed = $&x2"
echo "d1p_probed = $&d1"
echo "ocd_probed = $&oc"

* AC RUNS
* Every sweep starts at 1 kHz, below the poles of the slow loops.

* rf_p
alter Vrfp acmag = 1
ac dec 50 1e3 50e9
wrdata rf_p_v.dat v(x2p) v(fbp)
alter Vrfp acmag = 0
alter Irfp acmag = 1
ac dec 50 1e3 50e9
wrdata rf_p_i.dat i(Vrfp)
alter Irfp acmag = 0

* rf_n
alter Vrfn acmag = 1
ac dec 50 1e3 50e9
wrdata rf_n_v.dat v(x2n) v(fbn)
alter Vrfn acmag = 0
alter Irfn acmag = 1
ac dec 50 1e3 50e9
wrdata rf_n_i.dat i(Vrfn)
alter Irfn acmag = 0

* cm_both
* Both R_f breaks are driven together, which opens the common mode of the two R_f loops and also
* the common-mode loop through vbi. It is printed only, and cm below is the common-mode loop alone.
alter Vrfp acmag = 1
alter Vrfn acmag = 1
ac dec 50 1e3 50e9
wrdata cm_both_v.dat (v(x2p)+v(x2n))/2 (v(fbp)+v(fbn))/2
alter Vrfp acmag = 0
alter Vrfn acmag = 0
alter Irfp acmag = 1
alter Irfn acmag = 1
ac dec 50 1e3 50e9
wrdata cm_both_i.dat (i(Vrfp)+i(Vrfn))/2
alter Irfp acmag = 0
alter Irfn acmag = 0

* cm
alter Vcm acmag = 1
ac dec 50 1e3 50e9
wrdata cm_v.dat v(cmo) v(vbi)
alter Vcm acmag = 0
alter Icm acmag = 1
ac dec 50 1e3 50e9
wrdata cm_i.dat i(Vcm)
alter Icm acmag = 0

* oc
* Half the differences are written, so that the probe voltage and the injected current are 1 as in a
* single-ended break.
alter Vocp acmag = 1
alter Vocn acmag = 1
ac dec 50 1e3 50e9
wrdata oc_v.dat (v(olp)-v(oln))/2 (v(ocp)-v(ocn))/2
alter Vocp acmag = 0
alter Vocn acmag = 0
alter Iocp acmag = 1
alter Iocn acmag = 1
ac dec 50 1e3 50e9
wrdata oc_i.dat (i(Vocp)-i(Vocn))/2
alter Iocp acmag = 0
alter Iocn acmag = 0

* rgc_p
alter Vrgp acmag = 1
ac dec 50 1e3 50e9
wrdata rgc_p_v.dat v(bp) v(g1p)
alter Vrgp acmag = 0
alter Irgp acmag = 1
ac dec 50 1e3 50e9
wrdata rgc_p_i.dat i(Vrgp)
alter Irgp acmag = 0

* rgc_n
alter Vrgn acmag = 1
ac dec 50 1e3 50e9
wrdata rgc_n_v.dat v(bn) v(g1n)
alter Vrgn acmag = 0
alter Irgn acmag = 1
ac dec 50 1e3 50e9
wrdata rgc_n_i.dat i(Vrgn)
.endc
.end
