* ac: transimpedance, bandwidth, peaking and DC levels of the whole amplifier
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
save v(outp) v(outn) v(inp) v(xdut.xcore.d1p) v(xdut.xcore.d1n) v(xdut.x2p) v(xdut.x2n) v(xdut.bp)
op
let ok_op = length(v(inp))
if ok_op > 0
  print v(xdut.xcore.d1p) v(xdut.xcore.d1n) v(xdut.x2p) v(xdut.x2n) v(inp) v(xdut.bp)
  echo "d1p_v = $&v(xdut.xcore.d1p)"
  echo "d1n_v = $&v(xdut.xcore.d1n)"
  echo "x2p_v = $&v(xdut.x2p)"
  echo "x2n_v = $&v(xdut.x2n)"
  echo "inp_v = $&v(inp)"
  echo "g1p_v = $&v(xdut.bp)"
end
ac dec 50 1e6 20e9
let zt = db(v(outp)-v(outn))
let z10 = 0
let bw = -1
let pk = -1
meas ac z10 find zt at=10e6
meas ac bw when zt=z10-3 fall=1
meas ac zmax max zt
if z10 > 0
  echo "zt_dbohm = $&z10"
  let pk = zmax - z10
  if pk < 0
    let pk = 0
  end
  echo "peaking_db = $&pk"
end
if bw > 0
  let bwm = bw/1e6
  echo "bw_mhz = $&bwm"
end
wrdata zt.dat zt
.endc
.end
