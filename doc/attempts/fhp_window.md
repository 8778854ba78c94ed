# Low cutoff of the transimpedance

The offset-cancellation loop puts a high-pass on the transimpedance. The project rows `fhp_low` and
`fhp_high` hold its cutoff between 350 kHz and 1 MHz at every corner (`ac`, `fhp_khz`). Two locked
rows bound it from inside that window:

- The start-up row (`power`, 1000 ns) has 12 uA on `inp` from t = 0. The back end settles near
  250 ns after the ramp starts, and only then does the loop see the offset, so each output must
  then move about 20 mV to within 5 mV of its final value. At ss_hot this needs a cutoff of about
  490 kHz or more (896 ns at 493 kHz).
- The model's PRBS-15 eye (`model`, jitter at most 176 ps) carries the baseline wander of the
  high-pass. Its jitter grows with the cutoff, and at ss_cold it passes 176 ps near 800 kHz
  (180.5 ps at 830 kHz, 166.8 ps at 666 kHz, `model` bench).

The row `fhp_high` is missed at ff_cold after four attempts, and stands in `signoff/pending`.

## Attempt 1: an undegenerated pair on a vbn tail (rejected)

The first error amplifier was an nMOS pair without degeneration. Its crossover spread 3.1:1 over
the corners, and with ss_hot at 0.27 MHz the start-up took 1434 ns there and 1018 ns at ss_cold
(`power`, schematic). Raising the crossover to lift ss_hot put ff_cold far over 1 MHz.

## Attempt 2: a tail that follows temperature (rejected)

A tail current set by a Vgs difference across rppd was meant to lift the pair's gain at 85 C,
where the transimpedance falls. The difference rose 19 % from 0 to 85 C, but it stood 25 % higher
at ff than at ss, so the spread grew to 3.4 to 3.5:1 (sizing page and `ac`, schematic).

## Attempt 3: a degenerated pair, centred for ss_hot (rejected)

A common tail with 0.8 kOhm of rppd in each source gave these figures (`signoff sim
signoff/rgc_tia.toml ac` on the drawn core's extraction):

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| fhp_khz | 905 | 494 | 830 | 1371 |
| start-up (ns, `power`) | 588 | 901 | 749 | 415 |
| model PRBS-15 jitter (ps, `model`) | 163.6 | 170.4 | 180.5 | 165.2 |

The start-up row held, but the model's jitter at ss_cold passed the locked 176 ps. The spread from
ss_hot to ss_cold, 1.68, is mostly temperature. The transimpedance at the outputs falls 2.6 dB from
0 to 85 C (cml_buf's gain, while the core's own 67.3 dBOhm stays within 0.1 dB), and the pair's
and the sinks' transconductances fall with it.

## Attempt 4: rhigh degeneration (kept)

The pair's degeneration became 3.6 kOhm of rhigh (w 4 um) at half the current, so that gm R is
about 2.2 and the pair's transconductance follows 1/R. rhigh's -2300 ppm/K lowers R at 85 C, which
takes back part of the transimpedance's fall. The loop capacitor was resized so that ss_hot stays
near 490 kHz (`sizing/offset_loop.py`, every margin at least 55 mV on the page). The runs are
those of attempt 3:

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| fhp_khz | 871 | 493 | 679 | 1417 |
| start-up (ns, `power`) | 601 | 897 | 847 | 406 |
| model PRBS-15 jitter (ps, `model`) | 161.0 | 169.5 | 167.2 | 167.5 |

The ratio of ss_cold to ss_hot fell from 1.68 to 1.38, and every locked row holds. The ratio of
ff_cold to ss_hot rose from 2.78 to 2.87, because rhigh's corner (1020 to 1700 Ohm/sq) is wider than
rppd's.

## What bounds the row

With ss_hot held at 490 kHz by the start-up row, `fhp_high` needs a spread of at most 2.04 from
ss_hot to ff_cold. Three factors outside the error amplifier already give 1.92 there:

- the transimpedance at the outputs (2.0 dB, 1.25 times)
- the sinks' transconductance through R_s and their gm (1.26 times)
- the loop capacitor's corner (1.22 times)

That leaves 6 % for the error amplifier, against 1.22 for any resistor of the kit between its
corners.

These changes would move the row:

- A fast-acquire mode after power-up and enable, which the plan leaves for later work, would take
  the start-up row off the loop's cutoff, and the window would then take the spread.
- Sensing `lop`/`lon` instead of the outputs would remove cml_buf's share of the spread (1.2 dB of
  the 2.0), but cml_buf's own offset (up to 1.8 uA referred to the input, about 11 mV at the
  outputs, "Output range under mismatch") would then stay in the residual, against the 10 mV row.
- MOS gate capacitance in place of cap_cmim would remove the capacitor's corner, at the cost of a
  gate line to one rail at the sink gates.

The best figure is 1417 kHz at ff_cold (`signoff sim signoff/rgc_tia.toml ac --corner ff_cold`,
drawn core extracted, lshift, cml_buf, bias and offset_loop from their schematics).
