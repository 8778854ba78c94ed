* loop: loop gain of the R_f loop (x2/fb) and the RGC local loop (b/g1), both halves, by
* Middlebrook's voltage injection: a 0 V DC AC source in series between each pin pair (the other
* pairs joined through 0 V sources), so the DC point is unchanged; T = -v(after)/v(before).
.include lib/photodiode.sp
Vdd vdd 0 {vdd}
Vq vq 0 1.2
Vfar far 0 1.2
Iref vq iref dc 50u
Rref vq iref 1meg
Xpd inp j far 0 photodiode
Ipd far j dc 12u
Xpadn inn 0 pad
Xload outp outn 0 outload
* the leaves of rgc_tia, with its wire loads
Xcore inp inn bp bn g1p g1n x2p x2n fbp fbn vbp vbn vdd 0 rgc_core
Xls   x2p x2n lop lon vbn vbp vbc vdd 0 lshift
Xbuf  lop lon outp outn vbn vdd 0 cml_buf
Xbias iref vbn vbp vbc vdd 0 bias
XCwx2p x2p 0 cparasitic c=8f
XCwx2n x2n 0 cparasitic c=8f
XCwbp bp 0 cparasitic c=1.5f
XCwbn bn 0 cparasitic c=1.5f
XCwlop lop 0 cparasitic c=5f
XCwlon lon 0 cparasitic c=5f
XCwvbn vbn 0 cparasitic c=30f
XCwvbp vbp 0 cparasitic c=30f
XCwvbc vbc 0 cparasitic c=30f
XCwop outp 0 cparasitic c=12f
XCwon outn 0 cparasitic c=12f
* probes: (pin before) -> (pin after)
Vfp x2p fbp dc 0 ac 0
Vfn x2n fbn dc 0 ac 0
Vgp bp g1p dc 0 ac 0
Vgn bn g1n dc 0 ac 0
.control
save v(x2p) v(fbp) v(x2n) v(fbn) v(bp) v(g1p) v(bn) v(g1n) v(xcore.d1p)
op
echo "x2p with probe: $&v(x2p)  d1p: $&v(xcore.d1p)"
let worst_rf = 999
let worst_rgc = 999
foreach src Vfp Vfn Vgp Vgn
  alter $src acmag = 1
  ac dec 50 1e6 50e9
  if $src eq Vfp
    let t = -v(fbp)/v(x2p)
  end
  if $src eq Vfn
    let t = -v(fbn)/v(x2n)
  end
  if $src eq Vgp
    let t = -v(g1p)/v(bp)
  end
  if $src eq Vgn
    let t = -v(g1n)/v(bn)
  end
  let tdb = db(t)
  let tph = 180/pi*cph(t)
  let fu = -1
  meas ac fu when tdb=0 fall=1
  if fu > 0
    meas ac phu find tph at=fu
    let pm = 180 + phu
    if pm > 180
      let pm = pm - 360
    end
    if $src eq Vfp
      if pm < worst_rf
        let worst_rf = pm
      end
    end
    if $src eq Vfn
      if pm < worst_rf
        let worst_rf = pm
      end
    end
    if $src eq Vgp
      if pm < worst_rgc
        let worst_rgc = pm
      end
    end
    if $src eq Vgn
      if pm < worst_rgc
        let worst_rgc = pm
      end
    end
  else
    echo "no unity-gain crossing for $src"
    if $src eq Vfp
      let worst_rf = -999
    end
    if $src eq Vfn
      let worst_rf = -999
    end
    if $src eq Vgp
      let worst_rgc = -999
    end
    if $src eq Vgn
      let worst_rgc = -999
    end
  end
  alter $src acmag = 0
end
if worst_rf > -999
  if worst_rf < 999
    echo "pm_rf_deg = $&worst_rf"
  end
end
if worst_rgc > -999
  if worst_rgc < 999
    echo "pm_rgc_deg = $&worst_rgc"
  end
end
.endc
.end
