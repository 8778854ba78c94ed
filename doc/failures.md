# Design failures

Each met while designing, with its cause and fix. All were seen in scratch decks at tt (schematic).

1. **gain2 follower M9 too weak.** M9 (W 4 µm, L 0.13 µm) could not carry its 0.1 mA sink: the
   short-channel Vth (about 0.5 V) is above its available Vgs of about 0.47 V, so M7's gate fell to
   about 0 V and M5 ran at 0.38 mA. Fix so far: M9 widened to 20 µm; M7's gate is still 0.04 V.
   Next: a longer L for M9 (reverse short-channel effect lowers Vth). Open.
2. **x2 sits 0.17 V below d1.** I1 − IB = 29 µA plus the 12 µA average photocurrent flows through
   R_f; the mismatch comes from the replica sink's drain sitting about 0.6 V above IB's drain at
   `in`. Fix (not done): hold the replica's drain at a level matched to `in`, or longer sinks. Open.
3. **|v(in)/v(vdd)| = −11.1 dB at 100 MHz** against −42.5 dB needed (second review case S2). Cause
   not found; the scratch deck used a stand-in bias and a 60 µm booster load. Open.
4. **cml_buf tail in triode.** A 30 µm, L 0.13 µm pair at 3 mA needed a large Vgs at a lop common
   mode of 0.668 V, leaving 36 mV on the tail (4.46 mA against 8.8 mA). Fix so far: pair widened to
   120 µm, lshift common mode raised to 0.715 V; tail Vds now 0.12 V, still low. Open.
5. **lshift gain low**: 2.3 V/V against 3.7; the pair's gm stays under 6 mS at 0.5 mA with
   W 24–40 µm, L 0.3 µm. Open.
