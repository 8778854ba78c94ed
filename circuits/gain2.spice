* gain2: one half of the second stage. M5 common source (gate d1), TLC load M7 (pMOS) whose gate
* is driven by source follower M9 (with its sink XM9s) from x2; R_f (rppd) from fb back to d1.
* x2 and fb are separate pins (loop-break pair); the top level joins them.
.subckt gain2 d1 x2 fb vbn vdd vss
* M5: 0.8 mA, L = 0.13 um (high short-channel Vth sets d1 above in + 0.15 V)
XM5  x2 d1 vss vss sg13_lv_nmos w=32u l=0.13u ng=8 as=9.6p ad=9.6p ps=68.8u pd=68.8u
* M7: TLC load, strong inversion (Vsg7 = vdd - x2 + Vgs9) so gm7 ~ gm5/3
XM7  x2 gt vdd vdd sg13_lv_pmos w=5u l=0.13u ng=1 as=1.5p ad=1.5p ps=10.6u pd=10.6u
* M9: follower from x2 to M7's gate, 0.1 mA
XM9  vdd x2 gt vss sg13_lv_nmos w=20u l=0.13u ng=4 as=6p ad=6p ps=42.4u pd=42.4u
* XM9s: follower sink, 0.1 mA at the vbn density
XM9s gt vbn vss vss sg13_lv_nmos w=10u l=0.5u ng=1 as=3p ad=3p ps=20.6u pd=20.6u
* XRF: R_f ~ 4 kOhm, rppd 260 ohm/sq -> 15.4 squares at w = 1 um
XRF  fb d1 vss rppd w=1u l=15.4u
.ends gain2
