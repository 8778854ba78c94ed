* bias: reference for all blocks of dhara-front (vbn, vbp, vbc), 125 uA total of the 0.5 mA budget.
* iref (50 uA from the bench through 1 MOhm) sinks into an nMOS diode; vbn is its gate through a
* 1 kOhm / cap_cmim low-pass. No zero-current state: the diode current is forced from outside,
* and every other branch is a mirror of it, so it starts with the supply ramp.
.subckt bias iref vbn vbp vbc vdd vss
* nMOS reference diode: contract density 10 uA/um at L = 0.5 um -> W = 5 um for 50 uA
XMn0 iref vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
* gate filter (no DC current): rppd 1 kOhm with the vbn decoupling cap below
XRf iref vbn vss rppd w=0.5u l=1.9u
* vbn decoupling: 20 x 20 um cap_cmim = 0.6 pF to vss
XCn vbn vss cap_cmim w=20u l=20u
* vbp branch: 50 uA sink (W = 5 um on vbn) into the pMOS diode at 5 uA/um -> W = 10 um
XMn1 vbp vbn vss vss sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.7u pd=10.7u
XMp1 vbp vbp vdd vdd sg13_lv_pmos w=10u l=0.5u ng=2 as=1.7p ad=1.7p ps=11.4u pd=11.4u
* vbp decoupling to vdd: 0.6 pF
XCp vdd vbp cap_cmim w=20u l=20u
* vbc for lshift's pMOS cascodes: 25 uA sink into a pMOS diode run at 4x the cascode's density
* (W/L one quarter), so vbc sits about one extra overdrive below the cascode source.
XMn2 vbc vbn vss vss sg13_lv_nmos w=2.5u l=0.5u ng=1 as=0.85p ad=0.85p ps=5.7u pd=5.7u
XMp2 vbc vbc vdd vdd sg13_lv_pmos w=0.6u l=0.5u ng=1 as=0.2p ad=0.2p ps=1.9u pd=1.9u
XCc vbc vss cap_cmim w=10u l=10u
.ends bias
