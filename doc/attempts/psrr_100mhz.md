# Supply rejection at 100 MHz

The locked row asks 30 dB from vdd to the differential output at 100 MHz, at the worst of 12
fixed-seed mismatch samples at each corner, with 12 uA of DC photocurrent on `inp`. The first
circuit gave 12.3 dB (ss_cold, sample 9). Three attempts went into the back end, one into the RGC
input's supply path, two into the offset-cancellation loop (an ideal one for analysis, then the
transistor loop) and four into the input's supply paths. The row is still missed, at 26.0 dB at
ss_cold, sample 2, in the whole run with the drawn core. The input node now carries -52 dB of vdd
or less, and the back end's share is -37.4 dB or lower at every sample. The differential current
at `d1`, where gain2's offset meets the slope of I1's g_ds, sets the row ("What bounds the row").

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

## Attempt 5: an ideal offset loop (first attempt of the offset-cancellation issue)

This attempt is analysis. The offset loop in it is a scratch deck with ideal parts (behavioural
sources and an ideal capacitor), never part of the IP or of a committed bench, and no circuit was
changed. It asks what the back end's share becomes once a loop balances the back end, and it
measures the core's two suspected paths on their own. The split-supply bench that came out of it
is committed as the `psrr` bench.

### The ideal loop

A scratch copy of the `psrr` deck adds a loop of three voltage-controlled current sources: 1 mS
from (outp - outn) into 2 nF (1 TOhm to ground), and 10 uA/V from that node out of `d1p` and into
`d1n`. It nulls each sample's own DC output offset with 12 uA on `inp` (below 1 uV in every
sample), with -0.3 to 8.8 uA drawn from `d1p` and given to `d1n`. Its crossover sets the
transimpedance's low cutoff at 11 to 19 kHz, and the phase there (+38 to +42 degrees, where a
reversed sign would give about +135) shows negative feedback. At 100 MHz the loop's own current
makes -77 to -80 dB of the output, so it leaves the supply response alone.

Runs: `signoff sim` of a scratch configuration that includes `signoff/rgc_tia.toml` and adds the
scratch deck as a bench (not committed), 12 samples at each of tt, ss_hot, ss_cold and ff_cold
with signoff's seeds. The core is the drawn core's extraction (kind models, layout key), and
lshift, cml_buf and bias are their schematics, as in the locked run. With the loop's gain at zero
the same deck gives the bench's own figures (14.52 dB at ss_cold, sample 12).

### How the shares are measured

The top level now gives the back end a supply pin of its own (`vdd_back` on `rgc_tia_open`, which
`rgc_tia` joins to `vdd`), so one instance carries every run and the draws of each sample are those
of the locked bench. The shares are measured at 100 MHz, each in its own AC run:

- Core and back end. AC 1 on `vdd` (core and bias) and on `vdd_back` (lshift and cml_buf), one at
  a time. They add exactly to the whole figure. `vbp` feeds lshift alone but comes from bias, so
  its ripple would stand in both shares with opposite signs. A test current at `vbp` gives the
  output per volt of `vbp`, and that times the `vbp` ripple of the core's run moves to the back
  end. This gives what the earlier split with a second copy of bias gave, without another
  instance.
- Photodiode path. The photodiode's current reaches `inp` through its 25 Ohm alone. A photocurrent
  run gives the output per ampere through that resistor, and the share is that times the current
  through it in the core's run, both taken from v(j) - v(inp).
- The current at `d1` (review case N2). A Norton run drives the core's supply with `d1` and every
  net across `d1`'s devices held at AC ground by 1 F (open at DC): `inp`, `inn`, `bp`/`bn` (M1's
  gates) and `x2p`/`x2n` (R_f's far ends). The currents into the two `d1` holds are then what the
  supply pushes into `d1` directly, through I1 (its source and its gate line `vbi`) and through
  `d1`'s coupling to vdd. Two runs without holds inject 1 A into `d1p` and into `d1n` and give the
  output per ampere from each. The share is the sum of the two products. It holds both modes,
  because the common-mode current (80 to 125 uA/V a side) reaches the output through the halves'
  mismatch. The differential current is printed on its own.

Only nets of `rgc_core` are reached, so the probe works on the extraction. In the scratch deck the
same Norton run held and injected at all eight nets (`inp`, `bp`, `d1p`, `x2p` and their twins),
and the eight products plus the output with everything held gave the core's share to within
1e-9 dB. The same deck compared the `vbp` move with a second copy of bias on `vdd_back` (the
method of the first section). The back end's shares agree within 2.7 dB at levels of -41
to -56 dB, and within 1.1 dB at each corner's worst sample. Without the move they were up to 8 dB
apart.

### Results with the ideal loop

dB of vdd at the output at 100 MHz (`psrr_db` is the total with its sign changed). The current
at `d1` is the difference of the two holds' currents in the Norton run, in nA per volt of vdd.
Sample 1 is each corner's worst total and sample 11 each corner's worst back end.

| Corner | Sample | Total | Back end | Core | Photodiode path | `d1` | Current at `d1` |
|---|---|---|---|---|---|---|---|
| ss_cold | 1 | -18.6 | -49.7 | -18.4 | -23.4 | -30.3 | 2670 |
| ss_cold | 9 | -20.7 | -45.6 | -20.5 | -23.5 | -31.0 | 780 |
| ss_cold | 11 | -20.8 | -40.8 | -20.7 | -23.4 | -31.0 | 1970 |
| ss_cold | 12 | -20.5 | -43.0 | -20.2 | -23.2 | -32.1 | 1220 |
| tt | 1 | -22.4 | -49.8 | -22.1 | -26.4 | -41.8 | 330 |
| tt | 11 | -23.1 | -42.1 | -23.1 | -26.4 | -38.9 | 760 |
| ss_hot | 1 | -21.1 | -49.0 | -20.8 | -25.2 | -33.4 | 2650 |
| ss_hot | 11 | -22.6 | -42.0 | -22.6 | -25.1 | -33.2 | 2100 |
| ff_cold | 1 | -23.9 | -49.7 | -23.5 | -28.0 | -45.2 | 380 |
| ff_cold | 11 | -23.9 | -42.2 | -23.9 | -28.0 | -42.5 | 530 |

Over all 48 samples (same runs):

| Corner | Total | Back end | Core | Photodiode path | `d1` | Current at `d1` | `vin_db` |
|---|---|---|---|---|---|---|---|
| tt | -24.6 to -22.4 | -53.9 to -42.1 | -24.2 to -22.1 | -27.3 to -26.0 | -45.2 to -33.9 | 330 to 2120 | -40.6 to -40.2 |
| ss_hot | -23.5 to -21.1 | -54.8 to -42.0 | -23.2 to -20.8 | -25.9 to -24.9 | -39.1 to -25.6 | 700 to 7080 | -38.0 to -37.5 |
| ss_cold | -21.7 to -18.6 | -54.1 to -40.8 | -21.4 to -18.4 | -24.4 to -23.0 | -38.0 to -23.5 | 780 to 6940 | -38.8 to -38.1 |
| ff_cold | -25.9 to -23.9 | -52.5 to -42.2 | -25.2 to -23.5 | -28.9 to -27.6 | -49.5 to -35.8 | 380 to 1070 | -42.7 to -42.3 |

The same samples without a loop, from the committed bench (`signoff sim signoff/rgc_tia.toml psrr
--corner tt,ss_hot,ss_cold,ff_cold --samples 12`, same netlists), where sample 12 is each corner's
worst:

| Corner | Sample | Total | Back end | Core | Photodiode path | `d1` | Current at `d1` |
|---|---|---|---|---|---|---|---|
| ss_cold | 1 | -15.7 | -16.1 | -26.5 | -27.2 | -37.7 | 4720 |
| ss_cold | 9 | -16.8 | -20.0 | -22.4 | -25.0 | -29.3 | 4690 |
| ss_cold | 11 | -19.2 | -24.1 | -21.9 | -24.1 | -29.0 | 4880 |
| ss_cold | 12 | -14.5 | -17.3 | -22.6 | -25.9 | -30.1 | 5320 |
| tt | 12 | -17.3 | -19.7 | -25.5 | -28.3 | -40.2 | 1230 |
| ss_hot | 12 | -17.9 | -21.1 | -23.8 | -26.6 | -29.5 | 4930 |
| ff_cold | 12 | -17.0 | -19.2 | -26.7 | -30.1 | -46.8 | 580 |

What the runs show:

- The loop takes the back end's share from -14 to -24 dB to -40.8 dB at the worst sample
  (ss_cold, sample 11) and -42.0 to -42.2 dB at the other corners. That is inside the plan's
  -37 dB, so cml_buf was not changed.
- The core's share now sets the total, and the loop makes it worse by up to 8 dB (sample 1 at
  ss_cold, -26.5 to -18.4 dB). Without the loop, sample 1's 133 mV output offset compresses the
  back end, and the transimpedance at 100 MHz reads 75.0 dBOhm against 78.7 with the loop, so
  every share of the core was read through a lower gain. The worst total with the ideal loop is
  -18.6 dB (`psrr_db` 18.6 dB, ss_cold, sample 1).
- The photodiode path alone is -23.0 to -28.9 dB and lies within 40 degrees of the core's share.
  It follows `vin_db` and the transimpedance, so it caps the row near 23 dB at ss_cold until
  `vin_db` falls.
- The current at `d1` is 0.33 to 7.1 uA per volt differential, several times larger at the slow
  corners than at tt and ff_cold. Its share reaches -23.5 dB (ss_cold, sample 3), well above the
  plan's -40 dB.
- By the nets where it enters (the eight-net Norton run, ss_cold), the core's share splits into
  `x2` (gain2's loads) -24.3 to -27.4 dB, `d1` -23.5 to -38.0 dB, the booster's gate `g1` -27.7
  to -30.1 dB, `in` -41.7 to -45.7 dB and the rest with every net held -42.9 to -57.6 dB. The
  `g1` and `in` terms are the origin of the ripple on `inp` that the photodiode path turns into
  signal, so the two views overlap and do not add.

### The back end against a residual offset

A real loop leaves an output offset of its own (the plan allows 10 mV). The scratch loop was set
to hold a fixed differential offset in place of zero (ss_cold, 12 samples), and the back end's
share at the worst sample follows it:

| Residual output offset | Back end, worst of 12 (dB of vdd) |
|---|---|
| 0 | -40.8 |
| +3 mV / -3 mV | -39.8 / -38.2 |
| +5 mV / -5 mV | -38.2 / -36.8 |
| +10 mV / -10 mV | -35.0 / -34.0 |

So the back end meets its -37 dB only if the loop's residual offset stays within about 4 mV, or
cml_buf converts less. A Norton run inside cml_buf (holds at `lop`/`lon`, the pre-driver's tails,
its outputs `pp`/`pn`, the output tail and the tail line; ss_cold, exact two-way split without the
`vbp` move) shows where the residual acts. With no residual, lshift's outputs and the pre-driver's
loads lead (-39 to -69 and -47 to -57 dB) and the output stage is small (-64 to -79 dB). With
10 mV, the pre-driver loads' common-mode current (4.4 mA/V a side at `pp`/`pn`) converted by the
unbalanced output stage grows to -39 to -49 dB, the output tail's own ripple to -52 to -57 dB and
the output stage with its inputs held to -48 to -51 dB.

### What the row needs

With an ideal loop the row reaches 18.6 dB at ss_cold. Meeting 30 dB now needs the core's share
12 dB lower at ss_cold: `vin_db` near -50 dB (photodiode path near -35 dB), and the `x2` and `d1`
entries each near -40 dB. The offset loop itself must leave at most about 4 mV of output offset
(or cml_buf must convert less), and it stays open at 100 MHz easily.

## Attempt 6: the offset-cancellation loop as transistors (kept)

The loop of `circuits/offset_loop.spice` senses the buffer outputs, integrates their difference on
the capacitor between the two sink gates and steers the sinks at `d1` (`doc/sizing.md`). It leaves
-1.3 to +4.4 mV of output offset over 12 samples at ss_hot and ff_cold (row `offset_residual`),
inside the 4 mV or so that attempt 5 found the back end to need at all but one sample. The core
also changed with it: the sinks add 5 to 6 fF at each `d1`, and the halves are now drawn alike
(review case D3), which took `x2dm_db` of the nominal circuit at tt from -35.0 to -37.0 dB.

Whole run (`signoff run signoff/rgc_tia.toml`, `psrr` bench, drawn core extracted, lshift, cml_buf,
bias and offset_loop from their schematics, 12 samples a corner, dB of vdd at the output at
100 MHz; the current at `d1` in nA per volt of vdd):

| Corner | psrr_db | Back end | Core | Photodiode path | `d1` | Current at `d1` | `vin_db` |
|---|---|---|---|---|---|---|---|
| tt | 25.2 to 26.7 | -56.1 to -39.1 | -26.2 to -24.7 | -27.0 to -26.1 | -39.2 to -35.1 | 450 to 1540 | -40.3 to -39.9 |
| ss_hot | 23.5 to 25.5 | -60.3 to -38.1 | -25.1 to -23.0 | -25.9 to -25.2 | -36.5 to -29.8 | 650 to 5340 | -37.6 to -37.2 |
| ss_cold | 21.0 to 23.9 | -55.7 to -37.9 | -23.5 to -20.6 | -24.2 to -23.2 | -35.3 to -27.3 | 810 to 5230 | -38.4 to -37.8 |
| ff_cold | 27.0 to 28.3 | -55.0 to -39.9 | -27.7 to -26.0 | -28.3 to -27.5 | -41.0 to -36.3 | 360 to 740 | -42.4 to -42.0 |

At each corner's worst sample (sample 1 everywhere) the back end stands at -48.2 to -48.9 dB, and
the worst back end (sample 5) at -37.9 dB (ss_cold) to -39.9 dB (ff_cold). The row moved from 14.5
to 21.0 dB, 2.4 dB over the ideal loop's 18.6 dB at ss_cold. Attempt 5 ran on the previous drawn
core and wire loads, so the two runs differ in the core as well as in the loop, and the difference
was not split further. It is the core's share that remains:

- The photodiode path, -23.2 to -28.3 dB, follows `vin_db` and the transimpedance. It alone caps
  the row near 23 dB at ss_cold.
- The differential current at `d1` reaches 5.3 uA per volt at the slow corners and -27.3 dB at the
  output, against the plan's -40 dB.

The next issue's input paths are what the row needs: `vin_db` near -50 dB at every corner and the
`d1` share near -40 dB. The offset loop and the back end are no longer the limit.


## Where the input's ripple enters

This section is analysis for attempts 7 to 10. A scratch copy of the `psrr` deck (analysis only,
not committed) gave each group of devices a supply of its own, one at a time, on the nominal
schematic at ss_cold, and printed v(inp) with the common modes of `x2` and `d1`. Holding `x2` or
`d1` at AC ground (1 F) showed the way each group takes to the input.

| Group on its own supply | v(inp) / v(vdd) | Phase | Way in |
|---|---|---|---|
| booster loads, the vbb diode and its decoupling | -46.1 dB | -9 deg | `d2`, inside the RGC loop |
| I1, the vbi line and the common-mode loop | -49.2 dB | +15 deg | `d1`'s common mode (-18.4 dB of vdd) |
| vrb's source (XPr, in the group above) | -51.8 dB | | `vrb`, R_b and `d2` |
| gain2's loads (the TLC load M7 alone is -49.1 dB) | -48.7 dB | +29 deg | `x2`'s common mode (-10.6 dB), R_f, then `d1` |
| the vbp and vbg lines | -68.1 dB | | |
| the back end and the offset loop | -66.8 dB | | |

`d1`'s common mode reaches the input through M1's g_ds, 1/(gm1 (1 + A_b)) of it (-34.3 dB, from a
common-mode current injected at `d1`, whose common-mode impedance is 1.1 kOhm). Two findings set
the attempts:

- gain2's TLC load is a diode to vdd for the common mode too. Its gate follows `x2`, so vdd ripple
  drives its full gm (0.71 mS at ss_cold) into `x2`.
- I1's ripple current at `d1` is mostly its g_ds (77 uS at ss_cold, 0.1 V over its Vdsat), and the
  vbi line adds gm times its 2.7 % shortfall against vdd.

## Attempt 7: fixed loads and a differential R_L in gain2 (kept)

The TLC load and its follower M9 left gain2. Each half now has a pMOS source on its own vbl line,
which follows vdd, so vdd ripple passes only its g_ds, and an rppd R_L between `x2p` and `x2n` sets
the differential gain. The sizing page (`sizing/back_end.py`) prints the ripple current per half
against what a diode-connected load of the same size would pass (58 to 86 uA/V against 2.5 to
3.1 mA/V) and sizes R_L for A = gm5 (R_L/2 || r_o). The `psrr` bench (schematic, 12 samples a
corner), with R_L at 5.2 kOhm and 0.3 mA a half:

| Corner | psrr_db | vin_db | Back end | Photodiode path | `d1` | Current at `d1` (nA/V) |
|---|---|---|---|---|---|---|
| tt | 29.4 to 32.9 | -44.5 to -43.8 | -49.7 to -38.1 | -30.3 to -28.8 | -46.9 to -36.6 | 99 to 1313 |
| ss_hot | 27.9 to 30.9 | -42.2 to -41.4 | -50.8 to -37.1 | -29.8 to -28.3 | -43.9 to -31.6 | 563 to 3633 |
| ss_cold | 24.8 to 28.6 | -42.3 to -41.2 | -48.8 to -36.2 | -27.3 to -25.5 | -45.6 to -28.4 | 272 to 3313 |
| ff_cold | 30.9 to 35.0 | -46.5 to -45.8 | -48.5 to -39.3 | -31.4 to -29.9 | -50.5 to -38.2 | 100 to 894 |

The gain2 path fell from -48.7 to about -60 dB in the split deck. On the nominal schematic the
locked ac rows stayed met (76.5 dBOhm, 693 MHz and 0.59 dB at their worst corners).

## Attempt 8: the booster loads on a filtered supply (kept)

The booster loads, their vbb diode and its decoupling, and vrb's source now run from `vdb`, which
`bias` makes from vdd through 120 Ohm of rppd with 72 pF of nMOS gate to ground. vrb's source
became a copy of the vbb diode, so it refers to `vdb` as well. The sizing page
(`sizing/rgc_core.py`) takes the drop from the loads' margin (84 mV at 0.7 mA) and sizes the
capacitor for -56 dB from this path, from its own estimate of the path before the filter (-40.3 to
-44.8 dB, which adds the load's g_ds and vbb's shortfall in phase and so stands 4 dB above the
split deck's -46.1 dB). The drop first cost the vbb copy its margin ("Design failures", item 43).
Same bench and samples as attempt 7:

| Corner | psrr_db | vin_db | Back end | Photodiode path | `d1` | Current at `d1` (nA/V) |
|---|---|---|---|---|---|---|
| tt | 41.6 to 64.3 | -67.4 to -64.9 | -52.1 to -43.1 | -48.0 to -46.1 | -47.3 to -36.6 | 80 to 1273 |
| ss_hot | 36.0 to 48.2 | -55.7 to -54.0 | -51.7 to -41.2 | -42.2 to -40.0 | -43.7 to -31.7 | 370 to 3405 |
| ss_cold | 30.7 to 50.0 | -58.7 to -56.8 | -50.2 to -41.1 | -42.2 to -39.6 | -45.8 to -28.4 | 199 to 3117 |
| ff_cold | 43.6 to 62.2 | -88.4 to -76.9 | -53.0 to -43.4 | -52.2 to -50.2 | -51.0 to -38.1 | 92 to 886 |

`vin_db` now meets its -50 dB at every corner, and the photodiode path falls to -39.6 dB or
lower. The differential current at `d1` is what is left.

## Attempt 9: I1 at L = 1 um (kept)

In the worst sample of the `psrr` bench at the start of this work (ss_cold, sample 11, schematic),
`d1p` and `d1n` sat 13 mV apart, and I1's g_ds differed by 6.6 uS between the halves, the whole
6.3 uA/V at `d1`. I1 runs 0.1 V over its Vdsat, where g_ds falls steeply with Vsd, so the d1
offset that the offset loop leaves (gain2's own input offset) becomes a difference of g_ds. The
sizing page now prints that difference for a 13 mV offset from the tables (a chord over Vds 0.4
to 0.6 V) at L = 0.5 and 1 um, with its cost at `d1`:

| Corner | dI at L = 0.5 um | dI at L = 1 um | C at `d1`, 0.5 / 1 um | Noise, pA/rtHz |
|---|---|---|---|---|
| tt | 3691 nA/V | 2861 nA/V | 17.3 / 33.1 fF | 6.21 / 6.18 |
| ss_hot | 4931 | 4179 | 17.7 / 33.8 | 6.50 / 6.45 |
| ss_cold | 3378 | 2491 | 17.8 / 34.0 | 6.05 / 6.02 |
| ff_cold | 3159 | 2393 | 17.4 / 33.1 | 6.10 / 6.07 |

I1 went to L = 1 um at the same gm/ID (W = 51.6 um), which keeps its noise and margin and buys
about 2 dB. The `psrr` bench (schematic, 12 samples) gave 33.9 to 45.7 dB at ss_cold and 37.1 to
44.2 dB at ss_hot, with R_L at 7.8 kOhm for bandwidth. More decoupling on vbi was tried with it
and dropped ("Design failures", item 45).

The whole run with attempts 7 to 9 and the drawn core (`signoff run signoff/rgc_tia.toml`,
extracted) then gave 23.5 dB at ss_cold, sample 9, with six of the 48 samples under 30 dB:

| Corner | psrr_db | vin_db | Back end | Photodiode path | `d1` | Current at `d1` (nA/V) |
|---|---|---|---|---|---|---|
| tt | 32.8 to 42.7 | -61.6 to -60.4 | -48.5 to -41.4 | -45.2 to -43.8 | -42.4 to -33.0 | 331 to 1177 |
| ss_hot | 26.1 to 38.9 | -53.0 to -52.2 | -48.6 to -39.8 | -39.7 to -38.2 | -39.7 to -25.2 | 483 to 6237 |
| ss_cold | 23.5 to 38.5 | -56.2 to -55.4 | -48.0 to -40.5 | -40.0 to -38.3 | -38.1 to -22.9 | 409 to 5570 |
| ff_cold | 34.4 to 47.8 | -73.2 to -69.1 | -49.2 to -40.8 | -50.0 to -47.8 | -44.2 to -34.5 | 268 to 467 |

Every sample under 30 dB has its `d1` share at -22.9 to -27.7 dB. In sample 9 at ss_cold `d1p`
and `d1n` sit 17.8 mV apart with the outputs balanced, and I1's g_ds reads 45.0 and 50.9 uS.
That run also showed the extraction's cost. The bandwidth fell to 586 MHz and the noise rose to
0.492 uA at ss_hot, both still met.

## Attempt 10: gain2's offset at d1 (kept for its other figures)

The `d1` share scales with `d1p` - `d1n`, gain2's own input offset, so the tenth attempt aimed at
that offset. Twelve samples cannot rank such changes, because the sample draws move whenever the
device list changes, so each variant ran 40 samples at ss_cold (`psrr`, schematic, seeds 1 to 40):

| Variant | Worst | Tenth worst of 40 | Median | `d1` current, median / 90 % / max (nA/V) | Under 30 dB |
|---|---|---|---|---|---|
| attempt 9 | 23.0 | 27.8 | 35.9 | 1421 / 4066 / 5602 | 9 |
| one vbl line for both halves | 24.8 | 27.2 | 35.0 | 1526 / 4795 / 6634 | 10 |
| M5 21 um at 0.3 mA | 27.5 | 32.8 | 43.4 | 688 / 1760 / 1927 | 1 |
| M5 21 um and the sources at 0.6 mA (kept) | 24.0 | 29.6 | 39.2 | 1312 / 3399 / 4674 | 6 |

- The shared vbl line changed nothing and raised the peaking to 1.32 dB (`ac`, schematic), so it
  was dropped.
- M5 at 21 um with its current held lowers Vgs5, and `d1` with it, by about 55 mV. That gives I1
  55 mV more over its Vdsat and halves the current at `d1`. But `x2` follows `d1` through the
  common-mode loop, and lshift's tail fell to 6 mV of margin at ss_hot (`margins`, schematic), so
  this was not kept.
- M5 at 21 um with twice the current keeps every level. The offset falls only by the square root
  of the area, and the distribution moved little. It was kept because it lowers the noise and
  lifts the bandwidth, which the extraction of attempts 7 to 9 had cut to 1.6 % and 6.5 % of
  margin. The higher gain then lifted the offset loop's cutoff, and the loop capacitor grew to hold
  the model's jitter row ("Design failures", item 46).

The whole run with attempts 7 to 10 (`signoff run signoff/rgc_tia.toml`, drawn core extracted,
12 samples a corner) gives 26.0 dB at ss_cold, sample 2, the best figure so far:

| Corner | psrr_db | vin_db | Back end | Photodiode path | `d1` | Current at `d1` (nA/V) |
|---|---|---|---|---|---|---|
| tt | 33.6 to 43.0 | -61.0 to -59.4 | -49.9 to -39.3 | -43.9 to -42.9 | -43.4 to -33.1 | 268 to 1137 |
| ss_hot | 27.9 to 38.4 | -52.9 to -52.0 | -50.2 to -37.4 | -39.0 to -37.8 | -39.7 to -28.7 | 393 to 4257 |
| ss_cold | 26.0 to 37.9 | -56.4 to -55.0 | -48.9 to -37.6 | -39.1 to -38.0 | -38.2 to -26.3 | 404 to 4066 |
| ff_cold | 34.9 to 46.3 | -70.6 to -66.4 | -52.5 to -40.6 | -48.6 to -46.9 | -46.9 to -34.1 | 258 to 717 |

Six samples stay under 30 dB, samples 2, 4 and 8 at ss_cold and at ss_hot. Shares at ss_cold
(same run):

| Sample | psrr_db | Back end | Photodiode path | `d1` | Current at `d1` (nA/V) |
|---|---|---|---|---|---|
| 1 | 33.6 | -45.6 | -38.6 | -31.9 | 2500 |
| 2 | 26.0 | -40.7 | -38.7 | -28.6 | 4066 |
| 3 | 35.3 | -47.0 | -38.0 | -37.4 | 406 |
| 4 | 28.1 | -44.5 | -38.3 | -26.3 | 1745 |
| 5 | 37.9 | -46.3 | -38.6 | -38.2 | 404 |
| 6 | 34.5 | -46.6 | -38.4 | -34.6 | 879 |
| 7 | 32.0 | -42.3 | -39.1 | -32.0 | 1233 |
| 8 | 27.4 | -37.6 | -38.7 | -30.4 | 2346 |
| 9 | 35.2 | -48.9 | -38.1 | -32.9 | 2056 |
| 10 | 30.7 | -46.4 | -38.6 | -30.9 | 2094 |
| 11 | 37.3 | -46.8 | -38.6 | -35.0 | 1188 |
| 12 | 32.8 | -42.5 | -38.3 | -31.4 | 2304 |

## What bounds the row

Four attempts of this issue met every budget but one. `vin_db` is -52.0 dB or lower at every
corner and sample (budget -50 dB), the photodiode path -37.8 dB or lower, and the back end -37.4 dB
or lower. The differential current at `d1` still reaches -26.3 dB at the output against the
budget's -40 dB, and it sets the row. Its floor comes from three factors:

- gain2's input offset. The offset loop balances the outputs, so `d1p` - `d1n` is gain2's own
  offset, mostly M5's threshold (17.8 mV in the worst sample of attempt 9). M5 must stay at
  L = 0.13 um and small, because `d1`'s capacitance sets the bandwidth.
- The slope of I1's g_ds. I1 runs about 0.1 V over its Vdsat at the slow corners, where g_ds moves
  by 0.7 % per mV of Vsd. Its gm/ID of 5 is held by the noise row (0.469 uA against 0.5), and its
  Vsd by vdd - Vgs5 at 1.08 V.
- vdd itself across I1, because `d1` is quiet. Letting `d1` follow vdd would bring the ripple
  back to the input through M1's g_ds.

Each of these would move the row:

- About 50 mV more headroom for I1. A lower Vgs5 did this and halved the current at `d1` over 40
  samples, but it took lshift's tail below its margin, because `x2` sits at `d1`.
- A trim of gain2's offset, or a second loop that nulls `d1p` - `d1n`.
- A filtered source line for I1. At 0.6 mA and about 50 mV of drop, 10 dB at 100 MHz needs
  about 60 pF of gate.

The row stays pending with its best figure, 26.0 dB at ss_cold, sample 2. Over 40 samples at
ss_cold on the schematic, 6 fall under 30 dB.
