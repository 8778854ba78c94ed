* Supply rejection at 100 MHz
.include ../circuits/rgc_tia.spice
.include lib/photodiode.sp
Vq vq 0 1.2
Vfar far 0 1.2
Iref vq iref dc 50u
Rref vq iref 1meg
Xdut inp inn outp outn iref bp bn bp bn x2p x2n x2p x2n vbi vbi ocp ocn ocp ocn vdd vdd_back 0 rgc_tia_open
Xpd inp j far 0 photodiode
Xpadn inn 0 pad
Xload outp outn 0 outload
Ipd far j dc 12u ac 0

* SUPPLY
* The core and bias sit on vdd, the back end and the offset loop on vdd_back, at the same DC.
Vdd vdd 0 dc {vdd} ac 1
Vback vdd_back 0 dc {vdd} ac 1

* TEST CURRENTS
Ivbp 0 xdut.vbp dc 0 ac 0
Id1p 0 xdut.xcore.d1p dc 0 ac 0
Id1n 0 xdut.xcore.d1n dc 0 ac 0

* HOLDS
* Open until the Norton run, where each becomes 1 F to ground. d1 and every net across its devices
* (M1's source and gate, R_f's far end) then stand still at 100 MHz.
Chinp inp hinp 1e-21
Vhinp hinp 0 0
Chinn inn hinn 1e-21
Vhinn hinn 0 0
Chbp bp hbp 1e-21
Vhbp hbp 0 0
Chbn bn hbn 1e-21
Vhbn hbn 0 0
Chx2p x2p hx2p 1e-21
Vhx2p hx2p 0 0
Chx2n x2n hx2n 1e-21
Vhx2n hx2n 0 0
Chd1p xdut.xcore.d1p hd1p 1e-21
Vhd1p hd1p 0 0
Chd1n xdut.xcore.d1n hd1n 1e-21
Vhd1n hd1n 0 0

.control
save v(outp) v(outn) v(inp) v(inn) v(j) v(vdd) v(x2p) v(x2n) v(xdut.lop) v(xdut.lon)
save v(xdut.vbp) v(xdut.xcore.d1p) v(xdut.xcore.d1n) i(vhd1p) i(vhd1n)

* WHOLE SUPPLY (ac1)
ac dec 20 1e6 10e9
let pr = db(v(vdd)/(v(outp)-v(outn)))
let vi = db(v(inp)/v(vdd))
let x2cm = db((v(x2p)+v(x2n))/2/v(vdd))
let x2dm = db((v(x2p)-v(x2n))/v(vdd))
let lodm = db((v(xdut.lop)-v(xdut.lon))/v(vdd))
let d1dm = db((v(xdut.xcore.d1p)-v(xdut.xcore.d1n))/v(vdd))
let vindm = db((v(inp)-v(inn))/v(vdd))
meas ac psrr find pr at=100e6
meas ac vin find vi at=100e6
meas ac x2c find x2cm at=100e6
meas ac x2d find x2dm at=100e6
meas ac lod find lodm at=100e6
meas ac d1d find d1dm at=100e6
meas ac vind find vindm at=100e6
echo "psrr_db = $&psrr"
echo "vin_db = $&vin"
echo "x2cm_db = $&x2c"
echo "x2dm_db = $&x2d"
echo "lodm_db = $&lod"
echo "d1dm_db = $&d1d"
echo "vindm_db = $&vind"
wrdata psrr.dat pr

* ONE SUPPLY AT A TIME (ac2 core and bias, ac3 back end)
alter Vback acmag = 0
ac lin 1 100e6 100e6
let out = v(outp)-v(outn)
let rs = v(j)-v(inp)
let vbp = v(xdut.vbp)
alter Vdd acmag = 0
alter Vback acmag = 1
ac lin 1 100e6 100e6
let out = v(outp)-v(outn)
alter Vback acmag = 0

* VBP LINE (ac4)
* vbp feeds lshift alone but comes from bias on the core's supply, so its ripple would stand in
* both shares with opposite signs. The output per volt of vbp times the core run's vbp ripple is
* moved to the back end.
alter Ivbp acmag = 1
ac lin 1 100e6 100e6
let out = v(outp)-v(outn)
let vbp = v(xdut.vbp)
alter Ivbp acmag = 0

* PHOTOCURRENT (ac5)
* The photodiode's current reaches inp through its 25 Ohm alone. The output per ampere of it is
* this run's output over its v(j) - v(inp), in which Rs cancels.
alter Ipd acmag = 1
ac lin 1 100e6 100e6
let out = v(outp)-v(outn)
let rs = v(j)-v(inp)
alter Ipd acmag = 0

* CURRENT INTO D1 (ac6 d1p, ac7 d1n)
alter Id1p acmag = 1
ac lin 1 100e6 100e6
let out = v(outp)-v(outn)
alter Id1p acmag = 0
alter Id1n acmag = 1
ac lin 1 100e6 100e6
let out = v(outp)-v(outn)
alter Id1n acmag = 0

* NORTON RUN AT D1 (ac8)
alter Chinp = 1
alter Chinn = 1
alter Chbp = 1
alter Chbn = 1
alter Chx2p = 1
alter Chx2n = 1
alter Chd1p = 1
alter Chd1n = 1
alter Vdd acmag = 1
ac lin 1 100e6 100e6
let jp = i(vhd1p)
let jn = i(vhd1n)

* SHARES
let vbpshare = ac4.out/ac4.vbp*ac2.vbp
let core = ac2.out - vbpshare
let back = ac3.out + vbpshare
let pd = ac5.out*ac2.rs/ac5.rs
let d1 = ac6.out*jp + ac7.out*jn
let core_db = db(core)
let back_db = db(back)
let pd_db = db(pd)
let d1_db = db(d1)
let d1_na = 1e9*mag(jp-jn)
echo "share_core_db = $&core_db"
echo "share_backend_db = $&back_db"
echo "share_pd_db = $&pd_db"
echo "share_d1_db = $&d1_db"
echo "d1_current_na = $&d1_na"
.endc
.end
