# dhara-front datasheet

dhara-front is a fully differential regulated-cascode (RGC) transimpedance amplifier for the receive
side of a 1 Gb/s optical link. It takes the current of a 1 pF photodiode on `inp`, leaves the unused
input `inn` with its own pad and no dummy capacitor, and drives a CML output into 100 Ω
differential. It is built from sg13_lv MOS, rppd, rhigh and cap_cmim of the IHP SG13G2 kit, runs
from 1.08 to 1.32 V over 0 to 85 °C, and draws 14.84 mW at tt (`power` bench of the whole run
below). It ports the RGC amplifier of Park, Lee and Yoo ("1-Gb/s 80-dBΩ fully differential CMOS
transimpedance amplifier in multichip on oxide technology for optical interconnects", IEEE Journal
of Solid-State Circuits, 2004), a 2.5 V design in 0.25 µm CMOS, to 1.2 V.

The transistor circuit meets every binding row of its specification at the four locked corners
except supply rejection at 100 MHz, which reaches 14.5 dB against 30 dB (ss_cold, mismatch sample
12, whole run). The section on supply rejection below says why. The Verilog-A model and its rows are
described in their own section.

## Block diagram

```
            vdd ─────────────┬──────────────┬──────────────┐
 PD 1 pF+25Ω    ┌────────────┴─────────┐ ┌──┴─────────┐ ┌──┴──────────┐
 pad 0.7 pF ─inp┤ rgc_core (drawn)     ├─┤ lshift     ├─┤ cml_buf     ├─outp ┐ 0.7 pF pads,
 pad 0.7 pF ─inn┤ RGC input + gain2, ×2├─┤ cascoded   ├─┤ pre-driver, ├─outn ┘ 100 Ω differential
                │ common-mode loop     │ │ pair, rppd │ │ rppd loads  │
                └─────┬────────────────┘ └──┬─────────┘ └──┬──────────┘
   iref ──► bias ─────┴── vbn vbi vbb vrb vbg; vbp ────────┘          vss
```

Each half of `rgc_core` has the common-gate input M1 and the common-source booster M2, whose drain
drives M1's gate through a 1 pF coupling capacitor. The booster has a long-L pMOS load and R_b to
a quiet level. IB sinks the input's bias current and I1 feeds M1's drain `d1`. The second stage
gain2 (M5 with a threshold-loss-compensated load and R_f from `x2` back to `d1`) follows. A slow
common-mode loop trims I1 so that R_f carries no common-mode current. `lshift` is an nMOS pair
cascoded into rppd loads, and `cml_buf` is a degenerated pre-driver and an 8 mA output pair. `bias`
makes every line from the 50 µA on `iref`.

## Pins

| Pin | Direction | Function |
|---|---|---|
| `inp` | in | photodiode anode, photocurrent into the pin |
| `inn` | in | unused input, its own pad only |
| `outp`, `outn` | out | CML outputs into 100 Ω differential |
| `iref` | in | 50 µA reference current, sunk by the amplifier |
| `vdd` | supply | 1.08 to 1.32 V |
| `vss` | supply | ground |

## Operating conditions

| Parameter | Condition |
|---|---|
| Supply | 1.08 to 1.32 V |
| Temperature | 0 to 85 °C |
| Reference current | 50 µA into `iref`, from a source with 1 MΩ in parallel |
| Photodiode on `inp` | 1 pF with 25 Ω in series, plus 0.7 pF of pad and ESD |
| Unused input `inn` | 0.7 pF of pad and ESD, no dummy capacitor |
| Photocurrent | 2.5 µA ("0") to 21.5 µA ("1"), 12 µA average, 80 ps edges |
| Data | 1 Gb/s NRZ, PRBS-7 on the transistors and PRBS-15 on the model |
| Load | 100 Ω between `outp` and `outn`, 0.7 pF of pad on each |

The four locked corners:

| Corner | MOS | vdd (V) | Temperature (°C) | rppd and cap_cmim |
|---|---|---|---|---|
| tt | tt | 1.2 | 27 | typical |
| ss_hot | ss | 1.08 | 85 | wcs |
| ss_cold | ss | 1.08 | 0 | wcs |
| ff_cold | ff | 1.32 | 0 | bcs |

There is no offset trim. The 12 µA average on `inp` alone shifts the differential output by 12 µA
times the transimpedance, so eyes are judged about their own midline.

## Results at every corner

<!-- integrator:results -->
<!-- integrator:end -->

## Curves

Every curve below comes from one whole run, `signoff run signoff/rgc_tia.toml` (configuration
rgc_tia, the four locked corners), the run that `make results` makes. In that run the core is
simulated from the Magic extraction of the drawn layout (capacitance only), and lshift, cml_buf
and bias from their schematics. signoff's `values.csv` calls such a mixed run "schematic", so each
plot's title gives that word and adds "rgc_core extracted" from the netlists of the run. The
legends take their figures from the run's `values.csv`.

`make datasheet` draws every PNG here with `dhara/plots.py`. It reads
`build/signoff/rgc_tia/spec`, refuses a partial run, and stops with one line naming the file when
an input is missing or garbled.

### Transimpedance

![Transimpedance at the four corners](img/zt_corners.png)

Differential transimpedance from the photocurrent to `outp − outn` (`ac` bench, tt, ss_hot,
ss_cold and ff_cold). The 10 MHz value and the −3 dB bandwidth of each corner stand in the legend.
ss_hot is the slowest corner at 651.6 MHz and the lowest at 75.06 dBΩ. ss_cold peaks most, by
0.64 dB.

### Input-referred noise

![Input-referred noise current at the four corners](img/inoise_corners.png)

Input-referred noise current density (`noise` bench, .noise with the photodiode source as input,
four corners). The legend gives the rms current from 10 to 700 MHz that the bench's post printed.
It ranges from 0.399 µA (ff_cold) to 0.478 µA (ss_hot). Above about 300 MHz the density rises
as the f² terms of the RGC noise equation take over (Park, Lee and Yoo, equation (2)).

### Supply rejection

![Supply rejection at the four corners](img/psrr_corners.png)

Rejection from `vdd` to `outp − outn` (`psrr` bench, 12 mismatch samples a corner, four corners),
with the locked 30 dB at 100 MHz marked. The whole run has no nominal psrr run. signoff runs a
bench without mismatch only for a row without samples, and the psrr bench's only row has 12. It
writes the samples as `psrr/CORNER_sample_K` (seed K) and would write a nominal run as
`psrr/CORNER`. The solid curve of each corner is therefore the median of its 12 samples, and the
dashed curve the sample that `values.csv` names worst at 100 MHz (sample 12 at every corner in
this run). `dhara/plots.py` draws the nominal run instead wherever a whole run has one. For
reference, `signoff sim signoff/rgc_tia.toml psrr --samples 0` (the same decks, no mismatch) gives
19.7, 19.6, 16.6 and 19.9 dB at 100 MHz at tt, ss_hot, ss_cold and ff_cold. That sim is not
plotted.

The row is missed at every corner, 14.5 dB at worst (ss_cold, sample 12). Two paths set it, as
the attempt record "Supply rejection at 100 MHz" shows (sections "Combined result" and "Why the
row is out of reach in the back end"):

- cml_buf's tails turn their own supply ripple into differential current under the 12 µA offset,
  −14 to −21 dB at the output.
- Ripple on the input node drives the photodiode's 1 pF, which the amplifier takes as signal. With
  `vin_db` at −37.5 to −42.8 dB this alone caps the row near 22 dB.

Closing the row needs the input's supply path at −45 dB and the DC offset-cancellation loop that
the plan leaves for later work.

### Eye at 1 Gb/s

![1 Gb/s eye at tt](img/eye_tt.png)

![1 Gb/s eye at the least opening](img/eye_worst.png)

PRBS-7 eye at 1 Gb/s, `outp − outn` folded on two bit periods about the eye centre after the
first 30 ns (`eye` bench, noiseless transient). The upper plot is tt, and the lower one is the
corner with the least opening among the four, picked from `values.csv` (ss_hot in this run,
104.2 mV and 86.6 ps). ss_cold has the most jitter, 101.8 ps. The horizontal line is the eye's
own midline, which the 12 µA average and the amplifier's own offset lift above zero.

### Eye of the model, PRBS-15

The model bench writes `eye15.dat` (32,767 bits at 1 Gb/s, judged after 30 ns) for each corner,
and `make datasheet` then draws `img/eye15_tt.png` and `img/eye15_worst.png`, the latter at the
corner with the least model opening in `values.csv`. The whole run above has no model bench yet,
so the target stops at this step and names the missing file. The traces are folded as the
transistor eyes are, and the title gives the opening and jitter that the model bench printed.

### Layout

![rgc_core layout](img/rgc_core_layout.png)

The drawn core, both RGC inputs, both gain2 stages and the common-mode loop, 62.1 × 244.5 µm
(`make layout-png`, which `make datasheet` runs). "Layout of rgc_core" gives its floorplan and
matching.

## Verilog-A model

<!-- integrator:model-parameters -->
<!-- integrator:end -->

## Changes from the 0.25 µm original

The original ran from 2.5 V and reached 80 dBΩ, 670 MHz with 1 pF, 0.54 µA of average input noise
from 10 to 700 MHz and 27 mW (Park, Lee and Yoo, Section III). At 1.2 V we keep its RGC input, its
second stage with TLC loads and R_f taken from M5's drain, and its device names. Four things
changed, and the drawn core's extraction moved the bandwidth.

### The booster's headroom at 1.2 V

M1's gate `g1` sits at Vgs2 + Vgs1, with M1's body effect, above ground, and the booster's load
needs its own Vsd under `g1`. The plan held `g1` at least 0.15 V under vdd at 1.08 V and 0 °C
("dhara-front: architecture", DC level plan). The first circuit put `g1` at 1.063 V on 1.08 V at
ss_cold. Its booster load sat in triode with 17 mV, the RGC was a plain common gate, and the
bandwidth at ss_hot was 229 MHz ("Design review of the architecture plan", Review of the first
circuit, case C1).

The stack was then sized from the project's gm/ID tables ("Sizing", RGC input):

- M2 at L = 0.3 µm and gm/ID 19 puts the input at 0.39 V at ss_cold.
- M1 at L = 0.2 µm and gm/ID 18 with its body effect puts `g1` at 0.89 V at ss_cold. The whole
  run's `ac` bench gives 0.757, 0.778, 0.881 and 0.699 V at tt, ss_hot, ss_cold and ff_cold.
- The plan's pMOS follower, which lifted `g1` one Vsg above the booster's drain, is gone. Its
  current source would have had 0.13 to 0.2 V between vdd and `g1` at ss_cold, and its drain
  capacitance would have put v(in)/v(vdd) near −35 dB. `g1` is AC-coupled instead from the
  booster's drain through 1 pF of cap_cmim and takes its DC from `vbg` through 15 kΩ, so no device
  stands between vdd and `g1` ("Changes to the planned architecture", AC-coupled g1).
- The booster load (pMOS, L = 1 µm, gm/ID 5) keeps 0.41 to 0.96 V of Vsd over the corners.
  R_b (526 Ω of rppd) to the quiet level `vrb` sets A_b to 3 and the loop's Q to 0.85 to 0.95.

The coupling costs about 15 % of A_b, and the RGC loop has no gain below about 2.5 MHz, where the
1.7 pF at the input is an open circuit next to 1/gm1. The RGC loop keeps 88.9 to 96.1 degrees of
phase margin in the whole run. The `vbg` branch that copies the stack in `bias` reaches 0.89 V at
ss_cold, so its source runs in weak inversion on a line of its own ("Design failures", item 12).

### rppd in place of the linear-mode pMOS feedback resistor

The original made R_f from a pMOS in its linear region (Park, Lee and Yoo, Section II). Here R_f is
one rppd a half, 1 µm × 12.56 µm for 3.3 kΩ. The specification asks for the kit's resistors
wherever the kit has them ("dhara-front: specification", The check), and at 1.2 V a linear-mode
pMOS has little overdrive to work with. R_f joins `x2` to `d1`, and `d1` sits at 0.63 to 0.68 V
(`ac`, whole run). A pMOS with its gate on vss would see about 0.65 V of Vsg against a |Vth| of
0.36 to 0.47 V ("Kit, simulator and sign-off notes", Kit), which leaves 0.2 to 0.3 V of
overdrive. Its resistance would follow Vth and mobility over the corners and move with the 63 mV
of signal between "0" and "1" (19 µA × 3.3 kΩ). This is a hand estimate, and no pMOS R_f was
simulated. rppd moves by about ±10 % between its bcs and wcs corners and not with the signal, and
its thermal noise is 4kT/R.

R_f now moves with the other rppd loads while every gm follows the fixed `iref`. Slow MOS at 85 °C
with fast passives gives 70.64 dBΩ against 72 ("Crossings", Rows), a miss listed as pending.

### M2 sized by bandwidth and noise

The original's first noise-matching condition sets C_gs2 ≈ C_in + C_sb1 + C_d,IB (Park, Lee and
Yoo, Section II). Here it would add about 1.7 pF to the input and cost the bandwidth ("Design
review of the architecture plan", case R2). M2 is held under a third of the total input
capacitance instead: 135.6 µm at L = 0.3 µm, 0.3 mA at gm/ID 19, with C_gs2 = 187 fF against
C_T/3 = 567 fF ("Sizing", RGC input). The second condition (C_gs1 ≈ C_gd2) comes close without
being aimed at, with 105 fF against 81 fF.

The noise stays inside its row, 0.399 to 0.478 µA from 10 to 700 MHz over the corners (whole run),
against 0.5 µA and the original's measured 0.54 µA. At tt the four current sources IB and I1 make
about two thirds of the output noise power and M2 of the `inp` half 7.8 % ("Sizing", Noise), so
the booster is not where the noise comes from.

### A CML output in place of the original's buffer

The original followed the second stage with a folded-cascode level shifter and a CML stage with
shunt-peaking inductor loads (Park, Lee and Yoo, Section II), and its planar spiral inductors sat
on the oxidized substrate of the module beside the chip (Section III). The specification asks for
a resistively loaded CML buffer here. At 1.08 V a folded output reaches 0.64 V at most at ss_cold,
where the CML pair needs 0.95 V ("Design failures", item 4). We use:

- lshift, an nMOS pair cascoded straight into 1.0 kΩ rppd loads to vdd, with its cascode gates and
  tail gate filtered for supply rejection.
- A degenerated pre-driver in cml_buf, two 0.6 mA tails with 97 Ω between the sources, bypassed by
  2.7 pF for a zero near 610 MHz. The zero does the inductors' work, and the degeneration gives
  the linear range that the 12 µA offset needs.
- An output pair of 8 mA into 97.5 Ω rppd loads, 264 mV of full switch, 1.84 times the "1" level.

With the first back end, which compressed at the "1" level, the jitter at ss_cold was 179 ps
("Design failures", item 21). The whole run gives 54.4 to 101.8 ps. cml_buf alone takes 9.2 mA
("Sizing", Back end), about 11 mW of the 14.84 mW at tt. The whole amplifier draws a little over
half of the original's 27 mW.

### What the extraction moved

The drawn core adds 35 to 37 fF of wiring on each `d1`, 28 to 30 fF on each `x2` and 56 to 60 fF
on each booster drain ("Layout of rgc_core", Wiring capacitance), where the schematic had
estimated 4 fF on `d1`. The first drawn core dropped the bandwidth at ss_hot from 568 to 520 MHz.
The circuit gave the margin back with I1 at L = 0.5 µm and R_f at 3.3 kΩ in place of 3.8 kΩ, which
cost 0.7 dB of transimpedance ("Design failures", item 20).

For the current circuit we ran the `ac` bench on the core's schematic (`signoff sim
signoff/rgc_tia.toml ac --schematic`, four corners) beside the whole run's extracted core:

| Corner | Bandwidth, schematic (MHz) | Bandwidth, extracted (MHz) | Zt at 10 MHz, schematic / extracted (dBΩ) | Peaking, schematic / extracted (dB) |
|---|---|---|---|---|
| tt | 862.3 | 789.7 | 76.30 / 76.28 | 0.34 / 0.38 |
| ss_hot | 719.3 | 651.6 | 75.08 / 75.06 | 0.33 / 0.38 |
| ss_cold | 829.9 | 747.4 | 77.00 / 76.99 | 0.60 / 0.64 |
| ff_cold | 974.4 | 904.0 | 76.65 / 76.64 | 0.27 / 0.31 |

The extraction takes 7 to 10 % of the bandwidth at every corner and adds about 0.04 dB of peaking.
It leaves the 10 MHz transimpedance within 0.02 dB, since it adds capacitance only.
