# Eye jitter at 1 Gb/s

The locked row holds the peak-to-peak jitter at the eye's own midline to 176 ps, on the PRBS-7 eye
with 19 uA peak-to-peak on a 12 uA average into `inp` alone. The last whole run before this work
missed it at ss_cold (179.4 ps). The row was met in the first attempt, at all four corners.

## Cause

We split the eye by edge before changing anything. A scratch copy of the `eye` deck at ss_cold
saved the differential node of every stage (`d1`, `x2`, `lop`, the pre-driver output `pp`, `out`).
Each midline crossing was matched to the input edge that caused it, by sense and by the run length
before it. Delays are from the input's bit boundary.

| Stage (ss_cold, schematic, first circuit) | Mean delay, rising (ps) | Mean delay, falling (ps) | Rising minus falling (ps) | Spread of rising edges (ps) | Spread of falling edges (ps) | Jitter (ps) |
|---|---|---|---|---|---|---|
| `d1` | 313 | 318 | -6 | 21 | 24 | 29 |
| `x2` | 446 | 449 | -2 | 21 | 25 | 25 |
| `lop` | 546 | 569 | -22 | 25 | 26 | 47 |
| `pp` | 555 | 657 | -102 | 29 | 23 | 127 |
| `out` | 560 | 713 | -153 | 31 | 22 | 179 |

The intersymbol part stays near 25 ps through the whole chain. Duty-cycle distortion makes the
rest, and it appears in the pre-driver and the output stage. A DC sweep of the photocurrent on the
`ac` deck (ss_cold) shows why. At 21.5 uA the pre-driver pair carried 0.686 and 0.048 mA of its
0.73 mA, and the output pair 4.77 and 0.65 mA of 5.4 mA. The "1" level had steered almost the whole
tail in both stages, while the "0" level sat near balance. The output level at the 12 uA average
stood 15.8 % of the swing above the midpoint of the two levels, so rising edges crossed the eye's
midline early and falling edges late.

## Attempt 1: a back end with linear range for the offset (met)

The offset cannot be removed in the back end without a DC offset-cancellation loop, which the
plan leaves for later work (the attempt record "Supply rejection at 100 MHz" says what such a loop
would break). We gave each compressing stage more range instead:

- The output stage runs 8 mA into R_L = 97.5 Ohm in place of 6 mA into 130 Ohm. The full switch
  grows from 217 to 264 mV with the same output common mode, and the "1" level uses 0.54 of it
  (sizing page).
- The pre-driver runs 1.2 mA on two tails with R_dp = 97 Ohm between their sources, and
  R_p = 200 Ohm. The degeneration spreads the pair's linear range, and the smaller R_p keeps the
  output tail's margin at ss_hot. Its gain is 1.05 at DC.
- R_dp is bypassed by 2.7 pF (zero near 610 MHz), which returns the pre-driver's gain to 1.4 above
  800 MHz and lifts the chain's bandwidth.
- The lshift pair is 64 um (gm/ID 17.5) with R_d = 1.0 kOhm, which keeps lshift's gain and moves
  its tail to 60 mV over Vdsat at ss_hot.

The DC sweep at ss_cold now puts the 12 uA level 9.4 % above the midpoint (6.7 % at tt). The same
edge split on the final circuit (ss_cold, schematic) gives:

| Stage | Rising minus falling (ps) | Spread of rising edges (ps) | Spread of falling edges (ps) | Jitter (ps) |
|---|---|---|---|---|
| `lop` | -26 | 23 | 22 | 48 |
| `pp` | -60 | 29 | 25 | 86 |
| `out` | -96 | 31 | 24 | 123 |

Figures from `signoff sim signoff/rgc_tia.toml ac eye --corner tt,ss_hot,ss_cold,ff_cold` and
`signoff sim signoff/rgc_tia.toml power noise loop eye1g25` (schematic) are these:

| Row | tt | ss_hot | ss_cold | ff_cold | First circuit, worst |
|---|---|---|---|---|---|
| eye_jitter (ps) | 83.7 | 98.3 | 122.9 | 68.2 | 179.4 |
| eye_open (mV) | 133.9 | 118.0 | 142.6 | 139.0 | 110 |
| zt_10mhz (dBOhm) | 77.27 | 76.16 | 77.86 | 77.60 | 75.65 |
| bw_3db (MHz) | 770 | 638 | 734 | 874 | 562 |
| peaking (dB) | 0.19 | 0.20 | 0.37 | 0.14 | 0.03 |
| eye_1g25 opening (mV) | 133.4 | 109.4 | 140.1 | 139.3 | 91.6 |
| startup (ns) | 343 | 370 | 454 | 292 | 307 |

Power at tt is 14.84 mW (12.0 before), under the locked 16 mW and above the plan's 14.5 mW target.
Noise stays at 0.466 uA at ss_hot, and both loop margins stay above 92 degrees.

Some settings were tried on the way, in scratch decks:

- Source degeneration of the output stage alone (20 to 40 Ohm) moved the midline error at ss_cold
  only from 15.8 to 11.7 % and cost about 3 dB of transimpedance, so the pre-driver was the stage
  to fix.
- In an earlier setting of this attempt (R_d = 1.1 kOhm, 52 um pair), 3 pF across R_dp gave
  649 MHz at ss_hot but raised the jitter at ss_cold from 113 to 121 ps, so the zero was left near
  610 MHz.

The remaining jitter is still mostly duty-cycle distortion (96 of 123 ps at ss_cold), left by the
pre-driver, whose reach is bounded by the output tail's headroom at ss_hot.

## Attempt 2: bandwidth in the core (kept)

This attempt was made on the core in parallel with attempt 1, on the first back end. I1 moved to
L = 0.5 um at the same gm/ID (27 um in place of 51.6 um), which halves its capacitance at `d1`. The
bandwidth at ss_hot went from 562 to 593 MHz, and the jitter at ss_cold from 179.4 to 164.6 ps
(`signoff sim signoff/rgc_tia.toml eye --corner ss_cold`, schematic core). With the core drawn
(capacitance-only extraction, first back end), the bandwidth at ss_hot fell to 551 MHz and the
jitter at ss_cold rose to 192.7 ps, so this change alone did not hold the row.

## Attempt 3: R_f at 3.3 kOhm (kept)

R_f went from 3.8 to 3.3 kOhm, in the schematic and in the layout. The "1" level sits lower on the
back end's transfer, and the R_f loop is faster. With the drawn core and the first back end, the
jitter is as follows:

| Corner | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| Jitter (ps) | 101.5 | 115.9 | 148.3 | 81.6 |

The opening is 100.7 mV or more, the bandwidth 581 MHz at ss_hot and the transimpedance
74.8 dBOhm at ss_hot.

## Combined result

With attempts 1 to 3 and the drawn core, the two R_f values were run side by side (`signoff sim
signoff/rgc_tia.toml eye --corner tt,ss_hot,ss_cold,ff_cold`, 12 mismatch samples a corner):

| R_f | Jitter, nominal, worst (ps) | Jitter, 12 seeds at each of four corners (ps) | Opening, 12 seeds at each of four corners (mV) | bw_3db at ss_hot (MHz) | zt_10mhz at ss_hot (dBOhm) |
|---|---|---|---|---|---|
| 3.8 kOhm | 132.9 (ss_cold) | 63.9 to 187.2 | 95.4 to 153.6 | 613 | 76.03 |
| 3.3 kOhm | 101.8 (ss_cold) | 9.5 to 139.6 | 91.5 to 164.5 | 652 | 75.06 |

We kept 3.3 kOhm. The whole run (`signoff run signoff/rgc_tia.toml`) gives 54.4 to 101.8 ps over
the four corners, worst at ss_cold, and the row is met.
