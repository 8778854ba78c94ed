* Transimpedance of the drawn core
.include ../circuits/bias.spice
.include ../circuits/lshift.spice
.include lib/photodiode.sp
Vq vq 0 1.2
Vfar far 0 1.2
Iref vq iref dc 50u
Rref vq iref 1meg
* The offset loop is left out. Its sinks are held off (gates at 0), as is their share of I1 in bias
* (vbs at vdd).
Xcore inp inn bp bn bp bn x2p x2n x2p x2n vbi 0 0 vbn vbi vbb vrb vbg vdb vdd 0 rgc_core
Xbias iref vbn vbp vbi vbb vrb vbg vdd vdb vdd 0 bias
Xls x2p x2n lop lon vbp vdd 0 lshift
Xpd inp j far 0 photodiode
Xpadn inn 0 pad
Vdd vdd 0 {vdd}
Ipd far j dc 12u ac 1
.control
* OPERATING POINT
op
if length(v(inp)) < 1
  echo "core_zt: operating point failed"
  quit 1
end
let x2p_dc = v(x2p)
let x2n_dc = v(x2n)
echo "x2p_v = $&x2p_dc"
echo "x2n_v = $&x2n_dc"

* TRANSIMPEDANCE AT 10 MHZ
save v(x2p) v(x2n)
ac dec 20 1e6 100e6
let zt = mag(v(x2p) - v(x2n))
meas ac z10 find zt at=10e6
if z10 > 0
  let zdb = 20 * log10(z10)
  echo "zt_dbohm = $&zdb"
end
.endc
.end
