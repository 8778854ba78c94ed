* Operating-point margins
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
Ipd far j dc 12u
.control
* OPERATING POINT
* Run with --schematic (make margins), because the device probes name the schematic's instances.
* The capacitance-only extraction leaves this point as it is.
op
if length(v(inp)) < 1
  echo "margins: operating point failed"
  quit 1
end

* DC LEVELS, P HALF
let g1 = v(xdut.bp)
let d1 = v(xdut.xo.xcore.d1p)
let x2 = v(xdut.x2p)
let d2 = v(xdut.xo.xcore.xhp.d2)
let load_vsd = v(xdut.xo.vdb) - d2
let m1_margin = @n.xdut.xo.xcore.xhp.xm1.nsg13_lv_nmos[vds] - @n.xdut.xo.xcore.xhp.xm1.nsg13_lv_nmos[vdss]
let ib_margin = @n.xdut.xo.xcore.xhp.xib.nsg13_lv_nmos[vds] - @n.xdut.xo.xcore.xhp.xib.nsg13_lv_nmos[vdss]
let load_margin = abs(@n.xdut.xo.xcore.xhp.xml.nsg13_lv_pmos[vds]) - abs(@n.xdut.xo.xcore.xhp.xml.nsg13_lv_pmos[vdss])
let i1_margin = abs(@n.xdut.xo.xcore.xhp.xi1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xo.xcore.xhp.xi1.nsg13_lv_pmos[vdss])
let ib_ua = @n.xdut.xo.xcore.xhp.xib.nsg13_lv_nmos[ids] * 1e6
let i1_ua = abs(@n.xdut.xo.xcore.xhp.xi1.nsg13_lv_pmos[ids]) * 1e6
let i1_minus_ib_pct = 100 * (i1_ua - ib_ua) / ib_ua
let is_ua = @n.xdut.xo.xcore.xmsp.nsg13_lv_nmos[ids] * 1e6
let is_margin = @n.xdut.xo.xcore.xmsp.nsg13_lv_nmos[vds] - @n.xdut.xo.xcore.xmsp.nsg13_lv_nmos[vdss]
echo "g1_p = $&g1"
echo "d1_p = $&d1"
echo "x2_p = $&x2"
echo "d2_p = $&d2"
echo "load_vsd_p = $&load_vsd"
echo "m1_margin_p = $&m1_margin"
echo "ib_margin_p = $&ib_margin"
echo "load_margin_p = $&load_margin"
echo "i1_margin_p = $&i1_margin"
echo "ib_ua_p = $&ib_ua"
echo "i1_minus_ib_pct_p = $&i1_minus_ib_pct"
echo "sink_ua_p = $&is_ua"
echo "sink_margin_p = $&is_margin"

* DC LEVELS, N HALF
let g1 = v(xdut.bn)
let d1 = v(xdut.xo.xcore.d1n)
let x2 = v(xdut.x2n)
let d2 = v(xdut.xo.xcore.xhn.d2)
let load_vsd = v(xdut.xo.vdb) - d2
let m1_margin = @n.xdut.xo.xcore.xhn.xm1.nsg13_lv_nmos[vds] - @n.xdut.xo.xcore.xhn.xm1.nsg13_lv_nmos[vdss]
let ib_margin = @n.xdut.xo.xcore.xhn.xib.nsg13_lv_nmos[vds] - @n.xdut.xo.xcore.xhn.xib.nsg13_lv_nmos[vdss]
let load_margin = abs(@n.xdut.xo.xcore.xhn.xml.nsg13_lv_pmos[vds]) - abs(@n.xdut.xo.xcore.xhn.xml.nsg13_lv_pmos[vdss])
let i1_margin = abs(@n.xdut.xo.xcore.xhn.xi1.nsg13_lv_pmos[vds]) - abs(@n.xdut.xo.xcore.xhn.xi1.nsg13_lv_pmos[vdss])
let ib_ua = @n.xdut.xo.xcore.xhn.xib.nsg13_lv_nmos[ids] * 1e6
let i1_ua = abs(@n.xdut.xo.xcore.xhn.xi1.nsg13_lv_pmos[ids]) * 1e6
let i1_minus_ib_pct = 100 * (i1_ua - ib_ua) / ib_ua
let is_ua = @n.xdut.xo.xcore.xmsn.nsg13_lv_nmos[ids] * 1e6
let is_margin = @n.xdut.xo.xcore.xmsn.nsg13_lv_nmos[vds] - @n.xdut.xo.xcore.xmsn.nsg13_lv_nmos[vdss]
echo "g1_n = $&g1"
echo "d1_n = $&d1"
echo "x2_n = $&x2"
echo "d2_n = $&d2"
echo "load_vsd_n = $&load_vsd"
echo "m1_margin_n = $&m1_margin"
echo "ib_margin_n = $&ib_margin"
echo "load_margin_n = $&load_margin"
echo "i1_margin_n = $&i1_margin"
echo "ib_ua_n = $&ib_ua"
echo "i1_minus_ib_pct_n = $&i1_minus_ib_pct"
echo "sink_ua_n = $&is_ua"
echo "sink_margin_n = $&is_margin"

* SINK SHARE OF I1
* I1 carries IB and the sinks' common-mode current, less half the photocurrent of its own half.
* I1 - IB - I_s is therefore -6 uA here by design, and the common-mode loop trims the rest.
let i1_sum = abs(@n.xdut.xo.xcore.xhp.xi1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xo.xcore.xhn.xi1.nsg13_lv_pmos[ids])
let ib_sum = @n.xdut.xo.xcore.xhp.xib.nsg13_lv_nmos[ids] + @n.xdut.xo.xcore.xhn.xib.nsg13_lv_nmos[ids]
let is_sum = @n.xdut.xo.xcore.xmsp.nsg13_lv_nmos[ids] + @n.xdut.xo.xcore.xmsn.nsg13_lv_nmos[ids]
let vdb = v(xdut.xo.vdb)
let vbb_copy_margin = @n.xdut.xo.xbias.xm2b.nsg13_lv_nmos[vds] - @n.xdut.xo.xbias.xm2b.nsg13_lv_nmos[vdss]
echo "vdb = $&vdb"
echo "vbb_copy_margin = $&vbb_copy_margin"
let trim_pct = 100 * (i1_sum - ib_sum - is_sum + 12u) / ib_sum
let share_ua = @n.xdut.xo.xbias.xsa.nsg13_lv_nmos[ids] * 1e6
echo "i1_ib_is_trim_pct = $&trim_pct"
echo "vbi_share_ua = $&share_ua"

* BACK END
let ls_tail_vds = @n.xdut.xo.xls.xmt.nsg13_lv_nmos[vds]
let buf_tail_vds = @n.xdut.xo.xbuf.xmt.nsg13_lv_nmos[vds]
echo "ls_tail_vds = $&ls_tail_vds"
echo "buf_tail_vds = $&buf_tail_vds"
let m7_margin_p = abs(@n.xdut.xo.xcore.xgp.xm7.nsg13_lv_pmos[vds]) - abs(@n.xdut.xo.xcore.xgp.xm7.nsg13_lv_pmos[vdss])
let m7_margin_n = abs(@n.xdut.xo.xcore.xgn.xm7.nsg13_lv_pmos[vds]) - abs(@n.xdut.xo.xcore.xgn.xm7.nsg13_lv_pmos[vdss])
let m5_ua = @n.xdut.xo.xcore.xgp.xm5.nsg13_lv_nmos[ids] * 1e6
let ls_tail_margin = @n.xdut.xo.xls.xmt.nsg13_lv_nmos[vds] - @n.xdut.xo.xls.xmt.nsg13_lv_nmos[vdss]
let ls_pair_margin_p = @n.xdut.xo.xls.xm1.nsg13_lv_nmos[vds] - @n.xdut.xo.xls.xm1.nsg13_lv_nmos[vdss]
let ls_pair_margin_n = @n.xdut.xo.xls.xm2.nsg13_lv_nmos[vds] - @n.xdut.xo.xls.xm2.nsg13_lv_nmos[vdss]
let pre_tail_margin = @n.xdut.xo.xbuf.xmpt.nsg13_lv_nmos[vds] - @n.xdut.xo.xbuf.xmpt.nsg13_lv_nmos[vdss]
let buf_tail_margin = @n.xdut.xo.xbuf.xmt.nsg13_lv_nmos[vds] - @n.xdut.xo.xbuf.xmt.nsg13_lv_nmos[vdss]
echo "m7_margin_p = $&m7_margin_p"
echo "m7_margin_n = $&m7_margin_n"
echo "m5_ua_p = $&m5_ua"
echo "ls_tail_margin = $&ls_tail_margin"
echo "ls_pair_margin_p = $&ls_pair_margin_p"
echo "ls_pair_margin_n = $&ls_pair_margin_n"
echo "pre_tail_margin = $&pre_tail_margin"
echo "buf_tail_margin = $&buf_tail_margin"

* OFFSET LOOP
let out_cm = (v(outp) + v(outn)) / 2
echo "out_cm = $&out_cm"
let ol_tail_margin = @n.xdut.xo.xloop.xt.nsg13_lv_nmos[vds] - @n.xdut.xo.xloop.xt.nsg13_lv_nmos[vdss]
let ol_pair_margin_p = @n.xdut.xo.xloop.xa.nsg13_lv_nmos[vds] - @n.xdut.xo.xloop.xa.nsg13_lv_nmos[vdss]
let ol_pair_margin_n = @n.xdut.xo.xloop.xb.nsg13_lv_nmos[vds] - @n.xdut.xo.xloop.xb.nsg13_lv_nmos[vdss]
let ol_out_margin_p = abs(@n.xdut.xo.xloop.xpao.nsg13_lv_pmos[vds]) - abs(@n.xdut.xo.xloop.xpao.nsg13_lv_pmos[vdss])
let ol_out_margin_n = abs(@n.xdut.xo.xloop.xpbo.nsg13_lv_pmos[vds]) - abs(@n.xdut.xo.xloop.xpbo.nsg13_lv_pmos[vdss])
let ol_cross_margin_p = abs(@n.xdut.xo.xloop.xpax.nsg13_lv_pmos[vds]) - abs(@n.xdut.xo.xloop.xpax.nsg13_lv_pmos[vdss])
let ol_cross_margin_n = abs(@n.xdut.xo.xloop.xpbx.nsg13_lv_pmos[vds]) - abs(@n.xdut.xo.xloop.xpbx.nsg13_lv_pmos[vdss])
let ol_sink_margin_p = @n.xdut.xo.xloop.xnp.nsg13_lv_nmos[vds] - @n.xdut.xo.xloop.xnp.nsg13_lv_nmos[vdss]
let ol_sink_margin_n = @n.xdut.xo.xloop.xnn.nsg13_lv_nmos[vds] - @n.xdut.xo.xloop.xnn.nsg13_lv_nmos[vdss]
let ol_unit_margin_p = @n.xdut.xo.xloop.xup.nsg13_lv_nmos[vds] - @n.xdut.xo.xloop.xup.nsg13_lv_nmos[vdss]
let ol_unit_margin_n = @n.xdut.xo.xloop.xun.nsg13_lv_nmos[vds] - @n.xdut.xo.xloop.xun.nsg13_lv_nmos[vdss]
let ol_copy_margin = abs(@n.xdut.xo.xloop.xpc2.nsg13_lv_pmos[vds]) - abs(@n.xdut.xo.xloop.xpc2.nsg13_lv_pmos[vdss])
let vbi_share_margin = @n.xdut.xo.xbias.xsa.nsg13_lv_nmos[vds] - @n.xdut.xo.xbias.xsa.nsg13_lv_nmos[vdss]
echo "ol_tail_margin = $&ol_tail_margin"
echo "ol_pair_margin_p = $&ol_pair_margin_p"
echo "ol_pair_margin_n = $&ol_pair_margin_n"
echo "ol_cross_margin_p = $&ol_cross_margin_p"
echo "ol_cross_margin_n = $&ol_cross_margin_n"
echo "ol_out_margin_p = $&ol_out_margin_p"
echo "ol_out_margin_n = $&ol_out_margin_n"
echo "ol_sink_margin_p = $&ol_sink_margin_p"
echo "ol_sink_margin_n = $&ol_sink_margin_n"
echo "ol_unit_margin_p = $&ol_unit_margin_p"
echo "ol_unit_margin_n = $&ol_unit_margin_n"
echo "ol_copy_margin = $&ol_copy_margin"
echo "vbi_share_margin = $&vbi_share_margin"

.endc
.end
