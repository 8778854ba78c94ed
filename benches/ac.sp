* Transimpedance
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
* OPERATING POINT
op
if length(v(inp)) < 1
  echo "ac: operating point failed"
  quit 1
end

* DC LEVELS
* Only nets are read, because the extracted core renumbers its devices. make margins prints the
* devices' margins from the schematic.
let g1_p = v(xdut.bp)
let d1_p = v(xdut.xo.xcore.d1p)
let x2_p = v(xdut.x2p)
let g1_n = v(xdut.bn)
let d1_n = v(xdut.xo.xcore.d1n)
let x2_n = v(xdut.x2n)
echo "g1_p = $&g1_p"
echo "d1_p = $&d1_p"
echo "x2_p = $&x2_p"
echo "g1_n = $&g1_n"
echo "d1_n = $&d1_n"
echo "x2_n = $&x2_n"

* BACK END
let ls_tail_vds = @n.xdut.xo.xls.xmt.nsg13_lv_nmos[vds]
let buf_tail_vds = @n.xdut.xo.xbuf.xmt.nsg13_lv_nmos[vds]
echo "ls_tail_vds = $&ls_tail_vds"
echo "buf_tail_vds = $&buf_tail_vds"

* TRANSIMPEDANCE
* Start the sweep at 1 kHz, below the offset loop's high-pass. dhara.lowcut reads the low cutoff
* from zt.dat.
save v(outp) v(outn)
ac dec 50 1e3 20e9
let zt = db(v(outp)-v(outn))
let bw = 0
meas ac z10 find zt at=10e6
meas ac zmax max zt
meas ac bw when zt=z10-3 fall=last

if z10 > 0
  echo "zt_dbohm = $&z10"
  let pk = zmax - z10
  if pk < 0
    let pk = 0
  end
  echo "peaking_db = $&pk"
  if bw > 0
    let bwm = bw/1e6
    echo "bw_mhz = $&bwm"
  end
end
wrdata zt.dat zt
.endc
.end
