.subckt offset_loop outp outn ocp ocn vbs vbn vdd vss
* The loop senses the buffer outputs, so that cml_buf's own offset is nulled with the rest.

* INPUT FILTER
* Its pole near 50 MHz and that of a/b near 40 MHz set the loop's phase at 10 MHz, where the
* high-pass still lifts the transimpedance by 0.2 to 0.35 dB.
XRfp outp sp vss rhigh w=0.5u l=2.99u                                                         ; 10 kOhm
XRfn outn sn vss rhigh w=0.5u l=2.99u

* SENSE PAIR
XT   tl vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u            ; one vbn finger, 50 uA
XA   a sp sa vss sg13_lv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u             ; weak inversion under 0.65 V at ss_cold
XRsa sa tl vss rhigh w=4u l=10.26u                                                              ; 3.6 kOhm, its -2300 ppm/K lifts the gain at 85 C
XB   b sn sb vss sg13_lv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.9u pd=62.3u
XRsb sb tl vss rhigh w=4u l=10.26u

* LOADS
* Cross-coupled at half the diodes' width, which triples the differential gain to the outputs.
XPad a a vdd vdd sg13_lv_pmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XPax a b vdd vdd sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u
XPbd b b vdd vdd sg13_lv_pmos w=40u l=1u ng=10 as=8.8p ad=7.6p ps=52.4u pd=43.8u
XPbx b a vdd vdd sg13_lv_pmos w=20u l=1u ng=5 as=4.4p ad=4.4p ps=26.2u pd=26.2u

* OUTPUTS
XPao ocp a vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u            ; 3.3 uA, outp up takes ocp up
XPbo ocn b vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XNp  ocp nd np vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u            ; 0.2 V on XRnp for the DC gain
XRnp np vss vss rhigh w=0.5u l=18.43u                                                          ; 60 kOhm
XNn  ocn nd nn vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XRnn nn vss vss rhigh w=0.5u l=18.43u

* LOOP CAPACITOR
* It sits between the sink gates, so that the gates rise together at power-up and the loop starts
* balanced. The two caps swap plates to keep the halves alike.
XCLa ocp ocn cap_cmim w=36.2u l=36.2u                                                          ; 1.97 pF each
XCLb ocn ocp cap_cmim w=36.2u l=36.2u
XCp  ocp vss cap_cmim w=18.3u l=18.3u                                                          ; 0.5 pF
XCn  ocn vss cap_cmim w=18.3u l=18.3u

* COMMON MODE
* XUp and XUn are single fingers of the sinks. Their summed current fixes the gates' common mode
* where the sinks carry 20 uA each, whatever the difference, and returns through XPc2 and XNd to the
* output sinks. bias copies the sinks' share of I1 from vbs.
XUp  vbs ocp up vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRup up vss vss rppd w=0.5u l=88.34u                                                           ; 45 kOhm, six times R_s
XUn  vbs ocn un vss sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRun un vss vss rppd w=0.5u l=88.34u
XPc  vbs vbs vdd vdd sg13_lv_pmos w=8u l=2u ng=2 as=2.72p ad=1.52p ps=17.4u pd=8.76u
XPc2 nd vbs vdd vdd sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XNd  nd nd rd vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u
XRnd rd vss vss rhigh w=0.5u l=18.43u
.ends offset_loop
