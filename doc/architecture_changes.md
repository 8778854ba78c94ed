# Changes to the planned architecture

The first two changes below, on the RGC input and the bias lines, came out of sizing the core from
the gm/ID tables (`sizing/rgc_core.py`). Both were measured on the schematic before they were kept,
and each has its own review, whose cases stand in "Design review". The last two, gain2's loads and
the booster's supply, came out of the supply-rejection work and were measured in its attempt
record and in the whole run.

## AC-coupled g1 in place of the level-shift follower

The plan moved M1's gate `g1` about 0.4 V above the booster's drain with a pMOS source follower, so
that the booster load keeps 0.4 V of Vsd ("Design review", cases C1 and P1). The follower needs a
current source between vdd and `g1`, and `g1` sits at 0.85 to 0.95 V at ss_cold. That source has
0.13 to 0.2 V of Vsd, so it must run in weak inversion at long L, and its drain capacitance to vdd
then injects inside the RGC loop. From the tables (pMOS, L = 0.5 um, gm/ID 12, 0.2 V) the source's
|g_ds + jwC_d| is about 0.75 /V of its current at 100 MHz. With the follower's gm/ID of 10 and A_b
of 3, this puts v(in)/v(vdd) near -35 dB, against the -42.5 dB that supply rejection needs.

We feed `g1` instead through a coupling capacitor from the booster's drain `d2`:

- `XCC` (1 pF cap_cmim) runs from `d2` to pin `b`, which the top level joins to `g1`.
- `XRG` (15 kOhm rhigh) runs from `b` to `vbg`. `vbg` is a quiet vss-referenced level made in
  `bias` by a copy of the M1 and M2 stack at the core's current densities, decoupled by 2 pF and
  filtered once more by 16 kOhm and 1 pF ("Design review", case A1).
- `d2` gets its DC from `R_b` to `vrb` as planned, and the booster load (`XML`, pMOS, L = 1 um,
  gm/ID 5) keeps 0.41 to 0.96 V of Vsd over the corners.

No device stands between vdd and `g1`. Below about 2.5 MHz (1/(2 pi R_g (1 + A_b) C_c)) the RGC
loop has no gain, and the input is a plain common gate. This does not touch the transimpedance,
because the 1.7 pF at the input is an open circuit there next to 1/gm1. The capacitive division
C_c/(C_c + C_g1) costs about 15 % of A_b.

The stack still sets one headroom. The source of the `vbg` branch (`XPg`) sits under `vbg`, which
reaches 0.89 V at ss_cold, so it runs in weak inversion (gm/ID 20, Vdsat 0.12 V) on a gate line of
its own (`vbw`).

The ports change. `rgc_in` gains `vbg` (`in d1 b g1 vbn vbi vbb vrb vbg vdd vss`), and so do
`rgc_core` and `bias`. `bias` makes `vbg` and `vbw`.

## A common-mode loop on vbi in place of the replica alone

The plan asked for |I1 - IB| <= 2 % of IB from one replica in `bias` whose drain sits at a copy of
`in`, with the vbi diode at I1's Vsd. I1 at gm/ID 5 (noise, case P3) needs a Vsg of 0.79 V at
ss_cold, so its diode sits at 0.29 V, below the copy of `in` (0.39 to 0.43 V). Current cannot flow
from the diode down into a replica whose drain is held higher. With the replica's drain on the
diode instead, the first run of this core measured I1 - IB of +5 % at tt, -4.8 % at ss_cold and
+14 % at ff_cold, because the replica and IB see different Vds.

We keep the replica, which sets vbi to within those errors at power-up, and add a slow common-mode
loop in `rgc_core`:

- Four small nMOS sense the common modes of `fb` (= `x2`) and of `d1`.
- A push-pull mirror pair turns their difference into a current of a few uA into the vbi line.
- `XRv` (36 kOhm) with vbi's 2 pF decoupling sets the loop's dominant pole.

The loop holds the common-mode current in R_f near zero. With its DC gain of 7 to 10 it leaves part
of the replica's error. The last whole run puts the common-mode current in R_f at -4 uA (tt) to
-7 uA (ff_cold), at most 2.3 % of IB, and `x2` within 50 mV of `d1` on each half at every corner.
The loop senses `fb` rather than `x2`, so that the loop-break bench, which opens `x2`/`fb`, leaves
it closed on the loaded side alone.

| Figure (schematic, `signoff run signoff/rgc_tia.toml`) | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| I1 - IB, inp half (%, ac) | -0.8 | -2.5 | -2.6 | +0.5 |
| x2 - d1, inp and inn half (mV, ac) | -36, +6 | -21, +25 | -18, +27 | -46, -7 |
| start-up (ns, power) | 201 | 274 | 305 | 143 |

The loop bench breaks the loop at its own output pin `cmo` ("Design review", case D1). Its
crossover is 7 to 17 MHz with 59 to 77 degrees of margin at the four corners (`loop`, whole run,
extracted core), against the 10 to 15 MHz and 85 degrees estimated by hand (case A2).

## The offset loop's common mode and sense point

The plan has the error amplifier's push-pull output current integrate on a capacitor between the
sink gates, with each gate fed from a `vbs` line in `bias` through a large resistor. That resistor
must be large for the loop's DC gain (the residual offset) and small for the gates' common mode.
Any mismatch between the push and pull halves (1 % of a few uA) flows through it, and at 1 MOhm it
moves both sinks by several uA. We keep the differential capacitor and take the common mode from
the sinks themselves:

- The sinks are six 1 um fingers (W = 6 um, L = 1 um) on R_s = 7.5 kOhm. In `offset_loop` one such
  finger on 45 kOhm hangs on each sink gate (`XUp`, `XUn`), with their drains joined into a pMOS
  diode. The summed current is mirrored to the nMOS sinks at the amplifier's outputs, so the gates'
  common mode settles where each unit carries a sixth of 20 uA. The sinks then carry 40 uA
  together whatever the difference. The output nodes see only device output resistance in the
  difference, which gives the loop a DC gain of 72 to 163.
- `vbs` is now the units' pMOS line, an output of `offset_loop`. `bias` takes one finger of it into
  a small mirror that adds I_s/6 to the vbi diode, so that I1 feeds the sinks.
- 0.5 pF from each gate to vss sets the common mode's own dominant pole (crossover near 4 MHz),
  below the poles of its two diode lines.

The loop senses the buffer outputs rather than `lop`/`lon`, for three reasons:

- The outputs carry cml_buf's own offset, which is what turns its tails' supply ripple
  differential. cml_buf's offset alone reaches about 11 mV at the outputs on the mismatch samples.
- The residual offset is judged at the outputs.
- A sense pair at `lop` would also load lshift's output, whose pole sets the chain's bandwidth.

The outputs sit at 0.68 to 0.92 V, so the pair is nMOS in weak inversion (W = 60 um, L = 1 um),
behind a 10 kOhm filter that keeps its 0.3 pF off the outputs.

The low cutoff follows the loop's crossover, Zt G_s g / (2 pi C). Every factor falls at 85 C or at
the slow corner:

- the transimpedance at the outputs (cml_buf's gain, 2.6 dB from 0 to 85 C)
- the sinks' transconductance (rppd wcs)
- the pair's transconductance, and 1/C (cap_cmim wcs)

Two locked rows bound the cutoff from inside the plan's 0.35 to 1 MHz:

- Start-up needs about 490 kHz at ss_hot, because the loop starts to acquire only once the back
  end settles (near 250 ns).
- The model's PRBS-15 eye carries the high-pass's baseline wander, whose jitter passes 176 ps near
  800 kHz at ss_cold.

The pair is therefore degenerated by 3.6 kOhm of rhigh at gm R of about 2.2. Its gain follows 1/R,
and rhigh's -2300 ppm/K lifts it at 85 C, so ss_cold sits 1.38 times over ss_hot in place of 1.68.
rhigh's wider corner moves ff_cold up to 1417 kHz, over the window's top (attempt record "Low
cutoff of the transimpedance", whose attempts include a tail that tracks temperature).

## Fixed loads and a differential R_L in gain2 in place of the TLC load

The plan keeps the original's gain2, M5 with a threshold-loss-compensated (TLC) load whose gate
follows `x2` through M9. That load is a diode to vdd for the common mode as well as for the
signal, so vdd ripple drives its whole gm into `x2`'s common mode. R_f carries that mode to `d1`,
and M1's g_ds carries it to the input, where the photodiode's 1 pF turns it into signal. At
ss_cold this path alone put -48.7 dB of vdd on `inp` (attempt record "Supply rejection at
100 MHz", "Where the input's ripple enters").

Each half of gain2 now has a fixed pMOS source (`XM7`, 120 um, L = 0.3 um, 0.6 mA) on its own vbl
line, which follows vdd, so the source passes only its g_ds and drain capacitance. The
differential load is `XRL` (3.9 kOhm of rppd between `x2p` and `x2n`) in `rgc_core`, and M5 is
21 um at 0.6 mA. The common mode of `x2` has no load of its own. The common-mode loop on vbi sets
it at DC through R_f, as it did before.

- The sizing page (`sizing/back_end.py`) sizes R_L for A = gm5 (R_L/2 || r_o) = 6.4 at tt and
  prints each source's ripple current (the "GAIN2 SUPPLY PATH" table).
- M5 and the sources run at twice the first cut's area and current. gain2's input offset sets
  `d1p` - `d1n`, which turns I1's g_ds into a differential ripple current, and the larger M5 also
  lowers the noise and lifts the bandwidth.
- The TLC load held the gain by a ratio of two gm. Here the gain follows gm5 times R_L, and rppd
  spreads by about 20 % over the corners, which the `ac` rows cover.

## A filtered supply for the booster loads

The booster loads, their vbb diode with its decoupling, and vrb's source run from `vdb`, a pin of
`bias` and `rgc_core`. `bias` makes `vdb` from vdd through 120 Ohm of rppd with 72 pF of nMOS gate
to ground, which passes -15 dB of vdd ripple at 100 MHz. Because vbb and vrb refer to `vdb`, the
loads pass `vdb`'s ripple alone, and the RGC loop sees -56 dB or less of vdd from them by the
sizing page (`sizing/rgc_core.py`, "Booster supply vdb"). The drop, 84 mV at 0.7 mA, comes from
the loads' Vsd, which had 0.3 V or more to spare. vrb's source became a copy of the vbb diode on
`vdb` in place of a copy of I1's line on vdd, which had put vdd on `d2` through R_b. The
capacitor takes 6,540 um² of gate in `bias`, which is not drawn yet.
