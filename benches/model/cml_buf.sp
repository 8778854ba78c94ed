* cml_buf run for the model fit
.include header.spice
.include cells.spice
.include lib/photodiode.sp
.include fit_dc.spice
Vq vq 0 1.2
Iref vq iref dc 50u
Rref vq iref 1meg
Vdd vdd 0 {vdd}
Xbias iref vbn vbp vbi vbb vrb vbg vdd vdb vdd 0 bias
Xbuf lop lon outp outn vbn vdd 0 cml_buf
Xload outp outn 0 outload

* DRIVE AT LSHIFT'S OUTPUT
Vdrive drive 0 dc 0 ac 1
Bsp sp 0 v = {vlop} + v(drive)/2
Bsn sn 0 v = {vlon} - v(drive)/2
Rsp sp lop {rlo}
Rsn sn lon {rlo}

* WIRE LOADS
XCwlop lop 0 cparasitic c=5f
XCwlon lon 0 cparasitic c=5f
XCwop outp 0 cparasitic c=12f
XCwon outn 0 cparasitic c=12f

* OUTPUT IMPEDANCE
Iout outn outp dc 0 ac 0
.control
* OPERATING POINT
op
if length(v(outp)) < 1
  echo "cml_buf: operating point failed"
  quit 1
end
let voutp = v(outp)
let voutn = v(outn)
echo "voutp = $&voutp"
echo "voutn = $&voutn"

* GAIN
ac dec 40 1e6 20e9
let lod = v(lop) - v(lon)
let outd = v(outp) - v(outn)
wrdata cml_buf_ac.dat lod outd

* LIMITING
dc Vdrive -0.6 0.6 0.005
let lod = v(lop) - v(lon)
let outd = v(outp) - v(outn)
wrdata cml_buf_dc.dat lod outd

* CURRENT INTO THE OUTPUT
alter @vdrive[acmag] = 0
alter @iout[acmag] = 1
ac dec 10 1e6 1e9
let zout = v(outp) - v(outn)
wrdata cml_buf_zout.dat zout
.endc
.end
