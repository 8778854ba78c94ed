* lshift run for the model fit
.include header.spice
.include cells.spice
.include lib/photodiode.sp
.include fit_dc.spice
Vq vq 0 1.2
Iref vq iref dc 50u
Rref vq iref 1meg
Vdd vdd 0 {vdd}
Xbias iref vbn vbp vbi vbb vrb vbg vdd vdb vdd 0 bias
Xls x2p x2n lop lon vbp vdd 0 lshift
Xbuf lop lon outp outn vbn vdd 0 cml_buf
Xload outp outn 0 outload

* DRIVE AT THE CORE'S OUTPUT
Vsp sp 0 dc {vx2p} ac 0.5
Vsn sn 0 dc {vx2n} ac 0.5 180
Rsp sp x2p {rx2}
Rsn sn x2n {rx2}

* WIRE LOADS
XCwx2p x2p 0 cparasitic c=8f
XCwx2n x2n 0 cparasitic c=8f
XCwlop lop 0 cparasitic c=5f
XCwlon lon 0 cparasitic c=5f
XCwop outp 0 cparasitic c=12f
XCwon outn 0 cparasitic c=12f

* OUTPUT IMPEDANCE AT LO
Ilo lon lop dc 0 ac 0
.control
* OPERATING POINT
op
if length(v(lop)) < 1
  echo "lshift: operating point failed"
  quit 1
end
let vlop = v(lop)
let vlon = v(lon)
echo "vlop = $&vlop"
echo "vlon = $&vlon"

* GAIN
ac dec 40 1e6 20e9
let x2d = v(x2p) - v(x2n)
let lod = v(lop) - v(lon)
wrdata lshift_ac.dat x2d lod

* CURRENT INTO LO
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0
alter @ilo[acmag] = 1
ac dec 10 1e6 1e9
let zlo = v(lop) - v(lon)
wrdata lshift_zlo.dat zlo
.endc
.end
