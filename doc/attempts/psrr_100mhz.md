# Supply rejection at 100 MHz

The locked row asks 30 dB from vdd to the differential output at 100 MHz, at the worst of 12
fixed-seed mismatch samples at each corner, with 12 uA of DC photocurrent on `inp`. The first
circuit gave 12.3 dB (ss_cold, sample 9). After three attempts on the back end and one on the
RGC input's supply path the row is still missed: 14.5 dB at ss_cold, sample 12, in the whole run
with the drawn core.

## How the shares were measured

The `psrr` bench prints each stage's differential ripple, but not where it enters. For each
sample we ran a scratch copy of the bench's deck with two supplies: one for `rgc_core` and `bias`,
one for `lshift`, `cml_buf` and a second copy of `bias` that feeds lshift's `vbp`. AC 1 on one
supply at a time gives each share by superposition, and the two shares add to the bench's own
figure within 0.3 dB. A finer split with a third supply for each cml_buf stage was tried first,
but it moved the common mode of one stage against its neighbour's supply and gave shares that
cancelled, so only the two-way split is quoted.

First circuit, ss_cold, 12 samples (dB of vdd at 100 MHz, schematic):

| Figure | Range |
|---|---|
| total at the output (`psrr_db` with its sign changed) | -12.3 to -22.7 |
| core share at the output | -21.2 to -34.0 |
| back-end share at `lop` | -12.3 to -24.4 |
| back-end share at the output | -12.9 to -18.9 |
| `x2` common mode | -6.7 to -6.9, of which -8.2 from the back end's supply (sample 9) |

Two findings came out of this split:

- The -6.3 dB of `x2` common mode at tt is not gain2's TLC load. The core's own supply puts
  -22 dB there. The rest came from cml_buf: the pre-driver's loads tie its output common mode to
  vdd, the output pair's sources follow, and the output tail's Cgd (600 um at L = 0.5 um) kicked
  `vbn` by -29 dB, which drives IB in both core halves and gain2's follower sinks.
- lshift turned its own load ripple into differential at -12 to -24 dB on `lop`, through the
  cascode gates on vdd (the pair's drains moved with vdd) and through its tail line, whose pMOS
  mirror from `vbp` rippled into the tail's gate.

## Attempt 1: isolate each stage's supply path (kept)

Changes, from the analysis above:

- cml_buf's tails take their own copy of `vbn` behind 10 kOhm and 1 pF, so their kick stays in
  cml_buf.
- lshift's cascode gates sit on vdd through a 2 MHz filter (40 kOhm, 2 pF), so the pair's drains
  stay still at 100 MHz, and its tail gate sees the line's diode through a 4 MHz filter.

Final circuit (with the eye-jitter changes), `signoff sim signoff/rgc_tia.toml psrr --corner
tt,ss_hot,ss_cold,ff_cold` (schematic, 12 samples a corner):

| Corner | psrr_db, worst (sample) | psrr_db range | x2cm_db | vin_db | lodm_db |
|---|---|---|---|---|---|
| tt | 16.5 | 16.5 to 23.6 | -16.5 to -15.8 | -38.4 to -37.8 | -26.4 to -23.6 |
| ss_hot | 17.0 | 17.0 to 22.9 | -24.1 to -20.8 | -37.3 to -36.6 | -24.9 to -22.2 |
| ss_cold | 13.6 (12) | 13.6 to 20.3 | -22.7 to -19.5 | -37.6 to -36.6 | -25.0 to -21.2 |
| ff_cold | 16.1 | 16.1 to 24.5 | -15.0 to -14.7 | -39.0 to -38.3 | -27.2 to -24.4 |

The first circuit gave 14.4, 15.1, 12.3 and 14.1 dB at these corners.

Shares at ss_cold, per sample (split decks, final circuit, dB of vdd):

| Sample | Core share at the output | Back-end share at `lop` | at `pp` | at the output | Total at the output | `x2` common mode |
|---|---|---|---|---|---|---|
| 1 | -24.2 | -46.5 | -21.6 | -16.0 | -13.8 | -20.7 |
| 2 | -25.2 | -45.5 | -22.3 | -16.1 | -14.3 | -21.4 |
| 3 | -24.6 | -48.1 | -23.5 | -17.3 | -15.3 | -19.8 |
| 4 | -28.0 | -44.4 | -21.3 | -15.4 | -14.7 | -19.8 |
| 5 | -26.6 | -42.5 | -20.5 | -15.0 | -13.7 | -20.5 |
| 6 | -22.7 | -48.3 | -28.5 | -21.3 | -20.5 | -22.7 |
| 7 | -26.3 | -46.8 | -23.3 | -17.0 | -15.3 | -20.6 |
| 8 | -25.9 | -47.9 | -23.5 | -17.2 | -16.8 | -21.1 |
| 9 | -27.7 | -43.8 | -21.0 | -15.5 | -14.2 | -19.5 |
| 10 | -22.4 | -50.4 | -27.3 | -20.4 | -20.3 | -19.9 |
| 11 | -29.4 | -45.3 | -20.1 | -15.0 | -14.7 | -19.7 |
| 12 | -30.0 | -42.5 | -19.2 | -14.1 | -13.5 | -20.9 |

lshift now rejects its own supply (-42 to -50 dB at `lop`), and `x2` common mode fell by 13 to
16 dB. The row moved by about 1 dB only, because cml_buf turns its own supply ripple into
differential at -14 to -21 dB, and that share sets the total. Note that `vin_db` rose by about
1.5 dB at every corner: the old kick on `vbn` cancelled part of the input's ripple. A capacitor
from vdd to `vbn` (0.1 to 0.4 pF, scratch) did not bring it back.

No change to gain2 is proposed. With the kick gone, `x2` common mode is -15 to -24 dB, and the
core's share at `lop` follows the core's differential ripple times lshift's gain, so lshift turns
almost none of the common mode into differential.

## Attempt 2: cascoded pre-driver (rejected)

The pre-driver's pair got nMOS cascodes whose gates sit on vdd through a filter, to hold the pair's
drains still. In split decks this gave a back-end share of -23.5 to -35.5 dB at the output at
ss_cold and a total of -22.1 dB at worst (12 samples), and -24 to -26 dB at the other corners. The
`ac` operating point then showed the pre-driver's pair in triode at every corner (Vds - Vdsat of
-42 to -63 mV on the side that carries the photocurrent's offset): the cascode at L = 0.13 um
took too much of the headroom. With the cascode at L = 0.3 um (and R_p = 200 Ohm), both pairs were saturated (106 mV
or more), and the back-end share at the output fell back to -14.3 to -16.7 dB (samples 1, 9, 12).
The gain had come from the triode pair's drain conductance cancelling the output stage's
conversion, not from the cascode, so the change was dropped.

## Attempt 3: more tail headroom and separate tail lines (rejected)

The conversion in cml_buf comes from its tails. Their drains follow the input common mode, which
follows vdd, and at 0.25 to 0.4 V of Vds their output conductance is 0.5 to 0.65 of their current
per volt (`ac` operating point). Their Cgd also kicks the tail line. An imbalanced pair then turns
part of the tail's ripple into differential current, and the 12 uA average on `inp` alone keeps
the output pair at 5.15 and 1.98 mA at ss_cold.

We gave the tails more room (output pair at L = 0.2 um, so that the tail has 0.38 V at ss_cold
in place of 0.25 V), longer tails (L = 1 um), and separate lines for the two stages with 2 and
6 pF of decoupling. In split decks at ss_cold (samples 1, 9, 12) the back-end share at the output
moved from -14 to -17 dB to -17 to -21 dB. The wide output pair loads the pre-driver, and the
bandwidth fell to 533 to 542 MHz at ss_hot (`ac`), below the locked 550 MHz, so this was dropped.

## Attempt 4: the input's share, the vbb line (kept)

This attempt worked on the core and bias, before the back end's attempts were merged. A scratch
copy of the `psrr` deck (tt, no mismatch, schematic) split vdd into four supplies, one for each
group of devices, and drove one at a time:

| Group on its own supply | v(inp) / v(vdd) at 100 MHz (dB) |
|---|---|
| booster load and the vbb line (XML, XPb, vbb's decoupling) | -40.4 |
| I1, the vbi line, vrb's source, the common-mode loop | -54.1 |
| gain2, lshift, cml_buf (through `vbn` and `x2`) | -52.0 |
| the vbp and vbg lines | -65.3 |

The total was -39.0 dB. The vbb line rippled at -27 dB against vdd: at 100 MHz its diode (about
4 kOhm) no longer holds it, and its 2 pF of decoupling to vdd stands against about 90 fF to ground,
mostly the loads' Cgd to the quiet `d2`. Sweeps of that decoupling gave -39.0, -42.3 and -44.2 dB
of v(inp) with 2, 4 and 6 pF of cap_cmim, and -39.8, -43.2 and -46.1 dB with 20, 40 and 80 um of
pMOS gate at L = 10 um. The sizing page now sizes the line's decoupling from that divider for
-52 dB from this path: 6.5 pF of pMOS gate (300 um at L = 2 um).

With it, `signoff sim signoff/rgc_tia.toml psrr` (12 samples, schematic core, first back end) gave
`vin_db` of -44.7 to -43.9 dB at tt and -43.1 to -42.0 dB at ss_cold, and `psrr_db` of 13.7 to
23.8 dB at tt and 11.8 to 19.9 dB at ss_cold. The row stayed missed, because lshift turned the
common mode of `x2` into a differential -15 to -32 dB at `lop` (the back end's attempt 1 above
came after this).

## Combined result

With the back end's attempt 1, this attempt, the drawn core (extracted, capacitance only) and
R_f at 3.3 kOhm, the whole run (`signoff run signoff/rgc_tia.toml`, 12 samples a corner) gives:

| Corner | psrr_db | vin_db | x2cm_db | lodm_db |
|---|---|---|---|---|
| tt | 17.3 to 23.9 | -40.7 to -40.2 | -16.8 to -16.0 | -25.5 to -23.6 |
| ss_hot | 17.9 to 22.2 | -38.0 to -37.5 | -20.6 to -18.8 | -23.2 to -21.1 |
| ss_cold | 14.5 to 20.4 | -38.8 to -38.1 | -19.8 to -18.0 | -23.7 to -20.7 |
| ff_cold | 17.0 to 25.3 | -42.8 to -42.4 | -16.2 to -15.7 | -27.2 to -24.5 |

`vin_db` lost 3 to 4 dB when cml_buf's tails left `vbn`: the kick on `vbn` had cancelled part of
the input's ripple. The same four-way split on the merged circuit (tt, schematic core, no
mismatch) now gives -47.7 dB from the vbb line, -49.3 dB from the back end and gain2, -53.1 dB from
I1 and its lines and -66.8 dB from the vbp and vbg lines, nearly in phase, for -41.3 dB in all.
No single path is left to fix for the 4 to 8 dB that the row needs on the input side.

## Why the row is out of reach in the back end

Two experiments with ideal parts in scratch decks (analysis only, never for the IP) bound what is
left:

- cml_buf's four tails replaced by ideal current sources, on an intermediate setting of attempt 1
  (split tails in the output stage too): the back-end share at the output falls to -36.8 dB
  (ss_cold, sample 9), against -17.0 dB with real tails. The conversion is the tails'.
- Ideal DC currents at `lop` and `lon` that cancel the photocurrent's offset, so that every stage
  of cml_buf sits balanced (attempt 1 with R_d = 1.1 kOhm): the back-end share at the output falls
  to -20.8 to -36.5 dB (ss_cold, samples 12, 9, 1), and the midline error of the DC transfer falls
  to 1.5 %. Mismatch alone still leaves some samples near -21 dB.

The core's share sets a second limit. At ss_cold it reaches -22.4 dB at the output (sample 10),
so even a perfect back end would leave about 22 dB. That share is the photodiode current
jw 1 pF v(in). At 77.9 dBOhm (ss_cold) the row needs `vin_db` at -45 dB or lower, against -36.6 dB
now.

Meeting the row therefore needs both of these:

- The RGC input's supply path at -45 dB (core and bias).
- A DC offset-cancellation loop, which the plan lists as later work, with tails of higher
  impedance at 100 MHz than 1.08 V allows today. Such a loop breaks two locked benches as they
  stand: the `power` bench expects its photocurrent step to match the DC transfer, which the loop
  nulls, and requires the outputs settled within 1 us of the supply ramp. The `eye` bench starts
  from an operating point at the "1" level, where a slow loop would hold the wrong offset. The
  loop would need its own review and bench changes before it could be an attempt.

Best figure: 14.5 dB at ss_cold, sample 12 (whole run, `signoff run signoff/rgc_tia.toml`, drawn
core extracted, lshift, cml_buf and bias from their schematics).
