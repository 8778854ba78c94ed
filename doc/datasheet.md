# dhara-front datasheet

dhara-front is a fully differential regulated-cascode (RGC) transimpedance amplifier for the receive
side of a 1 Gb/s optical link. It takes the current of a 1 pF photodiode on `inp`, leaves the unused
input `inn` with its own pad and no dummy capacitor, and drives a CML output into 100 Ω
differential. It is built from sg13_lv MOS, rppd, rhigh and cap_cmim of the IHP SG13G2 kit, runs
from 1.08 to 1.32 V over 0 to 85 °C, and draws 15.1 mW at tt (`power` bench of the whole run
below).

It ports the RGC amplifier of Park, Lee and Yoo ("1-Gb/s 80-dBΩ fully differential CMOS
transimpedance amplifier in multichip on oxide technology for optical interconnects", IEEE Journal
of Solid-State Circuits, 2004), a 2.5 V design in 0.25 µm CMOS, to 1.2 V.

The transistor circuit meets every binding row of its specification at the four locked corners
except supply rejection at 100 MHz, which reaches 26.0 dB against 30 dB (ss_cold, mismatch sample
2, whole run). The section on supply rejection below says why. A DC offset-cancellation loop holds
the outputs balanced. Its low cutoff meets the 350 kHz floor but stands at 1352 kHz at ff_cold,
over the 1 MHz that the plan allows. The Verilog-A model and its rows are described in their own
section.

## Block diagram

```
            vdd ─────────────┬──────────────┬──────────────┬────────────────┐
 PD 1 pF+25Ω    ┌────────────┴─────────┐ ┌──┴─────────┐ ┌──┴───────────┐    │
 pad 0.7 pF ─inp┤ rgc_core (drawn)     ├─┤ lshift     ├─┤ cml_buf      ├─outp─┬──► 100 Ω diff
 pad 0.7 pF ─inn┤ RGC input + gain2, ×2├─┤ cascoded   ├─┤ pre-driver + ├─outn─┤
                │ common-mode loop,    │ │ pair, rppd │ │ 8 mA stage   │      │
                │ offset sinks at d1   │ └────────────┘ └──────────────┘      │
                └──▲──────────▲────────┘                                      │
                ocp│      ocn │◄──────────── offset_loop ◄────────────────────┘
   iref ──► bias ── vbn vbi vbb vrb vbg vdb vbp vbs                           vss
```

Each half of `rgc_core` has the common-gate input M1 and the common-source booster M2, whose drain
drives M1's gate through a 1 pF coupling capacitor. The booster has a long-L pMOS load on a
filtered supply `vdb` and R_b to a quiet level. IB sinks the input's bias current and I1 feeds M1's
drain `d1`. The second stage gain2 follows, M5 with a fixed pMOS source and R_f from `x2` back to
`d1`, with a resistor R_L between the halves' `x2` as its differential load. A slow
common-mode loop trims I1 so that R_f carries no common-mode current. `lshift` is an nMOS pair
cascoded into rppd loads, and `cml_buf` is a degenerated pre-driver and an 8 mA output pair. The
offset loop senses the outputs and steers two degenerated sinks at the `d1` nodes, which takes the
12 µA average and the amplifier's own offset out of every stage. `bias` makes every line from the
50 µA on `iref`.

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
| Photodiode on `inp` | 1 pF with 25 Ω in series, plus 0.7 pF of pad and ESD; its cathode on a quiet, decoupled bias, not on vdd |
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

There is no offset trim. The offset-cancellation loop below nulls the output's DC, so the 12 µA
average on `inp` and the amplifier's own offset leave a few mV at the outputs. Eyes are still
judged about their own midline.

## Offset-cancellation loop

The 12 µA average photocurrent enters `inp` alone, so without a loop it moves the outputs by about
70 mV, and each mismatch sample adds its own offset. The loop removes both.

An nMOS pair in `offset_loop` senses `outp − outn` behind a 10 kΩ filter, and its push-pull
outputs charge a 3.9 pF capacitor between the gates of two degenerated nMOS sinks in the core
(20 µA each on 7.5 kΩ). The sinks draw their difference from the `d1` nodes, where a current acts
just as input current does, so every stage of the chain sits balanced at DC. One sink unit on each
gate holds the gates' common mode, and the sinks carry 40 µA together at any difference. `bias`
adds a sixth of one sink's current to I1's replica, so that I1 feeds the sinks.

| Figure | tt | ss_hot | ss_cold | ff_cold | Run |
|---|---|---|---|---|---|
| Low cutoff of the transimpedance (kHz) | 856 | 502 | 699 | 1352 | `ac` |
| Loop phase margin (deg) | 88.7 | 89.7 | 89.0 | 87.7 | `loop` |
| Output offset, 12 mismatch samples (mV) | | −0.9 to 7.0 | | −1.3 to 5.7 | `offset` |
| Start-up with 12 µA present (ns) | 645 | 963 | 897 | 435 | `power` |

Start-up is counted from the start of a 100 ns vdd ramp with the 50 µA already flowing into
`iref`, and ends when `d1`, `x2` and both outputs are each within 5 mV of their settled values. A
reference current that ramps up with vdd makes start-up slower, and at ss_hot it then takes longer
than 1 µs.

Every figure is from the whole run (drawn core extracted, the other blocks from their schematics).
On the circuit before the supply-rejection changes the loop's crossover was 0.46 to 1.33 MHz, its
nominal offset 1.06 to 1.81 mV, and it added 29 to 56 nA of noise in quadrature (compared with a
scratch top level without the loop). Those three were not run again.

The loop draws 0.11 mA. Its range reaches ±40 µA of difference, twice what the average and three
sigma of the offset need.

The loop's cutoff is one time constant. After power-up it must acquire about 20 mV a side once
the back end settles, which sets the cutoff's floor near 500 kHz at ss_hot (963 ns of start-up at
502 kHz). The data it passes
droops by 2π · f_hp · t of the step over a run of length t, so a run of N equal bits at 1 Gb/s
keeps 1 − 2π · f_hp · N · 1 ns of its level. With f_hp at 1.35 MHz, a 15-bit run (PRBS-15) droops
13 % and a 7-bit run (PRBS-7) 6 %. Over a long pattern the droops add up to a baseline wander,
which is what sets the model's PRBS-15 jitter (164.7 to 173.7 ps) against the transistors' PRBS-7
eye (30.4 to 53.0 ps). For a droop of at most 10 % at the highest cutoff, runs should stay within
11 bits.


## Results at every corner

<!-- generated by `make datasheet` (dhara/sheet.py) from the last whole run: results -->
| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Differential transimpedance at 10 MHz | at least 72 | 77.718 | dBohm | ss_hot | 77.718 | 80.391 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| -3 dB bandwidth of the transimpedance | at least 550 | 632.32 | MHz | ss_hot | 632.32 | 825.83 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Transimpedance peaking above its 10 MHz value | at most 1.5 | 0.34404 | dB | ss_cold | 0.00523 | 0.34404 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Input-referred noise current, 10 to 700 MHz, rms | at most 0.5 | 0.4692 | uA | ss_hot | 0.4003 | 0.4692 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Peak-to-peak jitter at the eye's own midline, 1 Gb/s PRBS-7 | at most 176 | 53 | ps | ss_hot | 30.4 | 53 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Vertical eye opening, differential, 1 Gb/s PRBS-7 | at least 50 | 133.1 | mV | ss_hot | 133.1 | 171.2 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Vertical eye opening, differential, 1.25 Gb/s PRBS-7 (stretch) | at least 25 | 127.2 | mV | ss_hot | 127.2 | 172.7 | met on the schematic (stretch) | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Bit errors over the PRBS-7 record at typical | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Bit errors over the PRBS-7 record | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Supply-to-differential-output rejection at 100 MHz, worst mismatch sample | at least 30 | 25.952 | dB | ss_cold sample 2 | 25.952 | 46.262 | missed on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Phase margin of the R_f loop, worse half | at least 50 | 72.81 | deg | ff_cold | 72.81 | 76.5 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Phase margin of the RGC local loop, worse half | at least 45 | 86.34 | deg | ff_cold | 86.34 | 95.9 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Time for the outputs to settle after vdd ramps up from 0 V | at most 1000 | 963 | ns | ss_hot | 434.7 | 963 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Supply power at typical | at most 16 | 15.1 | mW | tt | 15.1 | 15.1 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Model bandwidth against the transistors, relative error | at most 10 | 1.7082 | % | ss_hot | 0.05822 | 1.7082 | met on the schematic | model, fitted to the run's blocks |
| Vertical eye opening of the model, 1 Gb/s PRBS-15 | at least 50 | 114 | mV | ss_hot | 114 | 146.8 | met on the schematic | model, fitted to the run's blocks |
| Peak-to-peak jitter of the model's eye, 1 Gb/s PRBS-15 | at most 176 | 173.66 | ps | ff_cold | 164.72 | 173.66 | met on the schematic | model, fitted to the run's blocks |
| Phase margin of the common-mode loop, broken at its own output (cmo to vbi) | at least 45 | 68.23 | deg | ff_cold | 68.23 | 80.43 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Phase margin of the offset-cancellation loop, broken at the sink gates | at least 60 | 87.69 | deg | ff_cold | 87.69 | 89.67 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Low cutoff of the transimpedance, lower bound | at least 350 | 501.7 | kHz | ss_hot | 501.7 | 1351.5 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Low cutoff of the transimpedance, upper bound | at most 1000 | 1351.5 | kHz | ff_cold | 501.7 | 1351.5 | missed on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Differential output offset with 12 uA DC on inp, worst of 12 mismatch samples | at least -10, at most 10 | 6.9687 | mV | ss_hot sample 6 | -1.2525 | 6.9687 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Vertical eye opening, 1 Gb/s PRBS-7, worst of 12 mismatch samples | at least 50 | 128.1 | mV | ss_hot sample 7 | 128.1 | 156.9 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
| Bit errors over the PRBS-7 record, worst of 12 mismatch samples | at most 0 | 0 | errors | ss_hot sample 1 | 0 | 0 | met on the schematic | rgc_core extracted; bias, cml_buf, lshift, offset_loop schematic |
<!-- end of generated results -->

The start-up row ("Time for the outputs to settle after vdd ramps up from 0 V") is counted as the
offset-cancellation loop's section states under its table.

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
ss_hot is the slowest corner at 632.3 MHz and the lowest at 77.72 dBΩ. ss_cold peaks most, by
0.34 dB. Below 1 MHz the offset loop's high-pass sets in, and each legend gives its cutoff.

### Input-referred noise

![Input-referred noise current at the four corners](img/inoise_corners.png)

Input-referred noise current density (`noise` bench, .noise with the photodiode source as input,
four corners). The legend gives the rms current from 10 to 700 MHz that the bench's post printed.
It ranges from 0.400 µA (ff_cold) to 0.469 µA (ss_hot). Above about 300 MHz the density rises
as the f² terms of the RGC noise equation take over (Park, Lee and Yoo, equation (2)).

### Supply rejection

![Supply rejection at the four corners](img/psrr_corners.png)

Rejection from `vdd` to `outp − outn` (`psrr` bench, 12 mismatch samples a corner, four corners),
with the locked 30 dB at 100 MHz marked. The whole run has no nominal psrr run. signoff runs a
bench without mismatch only for a row without samples, and the psrr bench's only row has 12. It
writes the samples as `psrr/CORNER_sample_K` (seed K) and would write a nominal run as
`psrr/CORNER`. The solid curve of each corner is therefore the median of its 12 samples, and the
dashed curve the sample that `values.csv` names worst at 100 MHz (sample 2 at every corner in
this run). `dhara/plots.py` draws the nominal run instead wherever a whole run has one.

The row is missed at ss_cold and ss_hot, 26.0 dB at worst (ss_cold, sample 2), and met at tt
and ff_cold (33.6 and 34.9 dB at worst). The bench splits the supply between the core with `bias`
and the back end with the offset loop, and prints each share at the output:

- The input node carries -52.0 dB of vdd or less at every sample (`vin_db`), so the photodiode
  path stays at -37.8 dB or lower. gain2's fixed loads, the booster loads on the filtered `vdb`
  and I1 at L = 1 um brought it there from -37.2 dB.
- The back end's share is -37.4 dB or lower at every sample.
- The differential current at `d1` sets the row, up to 4.3 uA per volt and -26.3 dB at the
  output. gain2's input offset puts `d1p` and `d1n` apart, and I1's g_ds, 0.1 V over its Vdsat,
  differs between the halves by that offset times its slope.

The attempt record "Supply rejection at 100 MHz" gives the ten attempts and what bounds the row.

### Eye at 1 Gb/s

![1 Gb/s eye at tt](img/eye_tt.png)

![1 Gb/s eye at the least opening](img/eye_worst.png)

PRBS-7 eye at 1 Gb/s, `outp − outn` folded on two bit periods about the eye centre after the
first 30 ns (`eye` bench, noiseless transient). The upper plot is tt, and the lower one is the
corner with the least opening among the four, picked from `values.csv` (ss_hot in this run,
133.1 mV and 53.0 ps, also the most jitter). The horizontal line is the eye's own midline, which the
offset loop holds within a few mV of zero.

### Layout

![rgc_core layout](img/rgc_core_layout.png)

The drawn core holds both RGC inputs, both gain2 stages, the common-mode loop and the offset sinks
in 64.8 × 250.3 µm (`make layout-png`, which `make datasheet` runs). "Layout of rgc_core" gives its
floorplan and matching.

## Verilog-A model

The behavioural view, `model/rgc_tia.va`, has the top level's pins in its order (`inp inn outp
outn iref vdd vss`), so a link bench can put it in place of the transistors. `iref` is unused
inside, and the model benches drive it as the transistor benches do. OpenVAF compiles it, and ngspice
loads it as an OSDI device. It reads as its equations:

- Each input is `c_in ‖ r_hf ‖ (r_b + s·l_b)`. The RGC input is 1/gm1 (`r_hf`) once the booster
  has no gain, the booster's loop lowers it to `r_hf ‖ r_b` at low frequency, and `l_b` says how
  that loop's gain falls. The input's DC level is `v_in0`.
- The difference of the two pin currents passes through three blocks, core (pin current to `x2`),
  lshift and cml_buf, each `K (1 + b1 p + b2 p²) / (1 + a1 p + a2 p² + a3 p³)` with p = s·t0 and
  t0 = 1/(2π · 1 GHz), written as `ddt` state equations.
- cml_buf's limiting is `v_lim · tanh(v / v_lim)` of the differential output.
- The offset loop is a lossy integrator from that output back to the input current,
  `oc_g / (1 + s · oc_tz)`, subtracted from the pin currents' difference.
- The output is two loads `r_l` to vdd and a tail `i_t` whose split puts the limited voltage
  across `2 r_l ‖ 100 Ω`.
- The input-referred noise current on `inp` is a white term and an f² term. The f² term is the
  current of a noise voltage across the input capacitance, written as a flicker term of exponent
  −2 ("Design failures", item 24).

The model is fitted at each corner from the blocks' own runs (`dhara/fit.py`, decks in
`benches/model/`):

- The core's run is the whole amplifier, so that the core's pins see the photodiode and lshift. It
  gives the input impedance, the core's transfer from the pin current to `x2`, the input-referred
  noise density and the whole amplifier's bandwidth, against which the model is judged.
- lshift runs at the core's `x2` levels through the core's output resistance, loaded by cml_buf
  and the termination.
- cml_buf runs at lshift's output levels through lshift's output resistance, into the termination.
  A differential DC sweep gives the tanh's `v_lim`, and its linear gain is its small-signal gain
  at the operating point divided by the tanh's slope there.
- The offset loop is fitted first, from the whole amplifier's transimpedance from 1 kHz to 3 MHz,
  as `K (1 + s·tz) / (1 + T0 + s·tz)`. Its loop gain T0 over the chain's own DC gain is `oc_g`, and
  the core's transfer is fitted with that high-pass divided out.
- Each block takes the lowest order, up to two zeros and three poles, that is stable and within
  2 % of its run from 5 MHz to 4 GHz, or else its best stable fit. The input impedance is fitted
  from 50 MHz to 5 GHz (below 50 MHz the common-mode loop lifts R_in, which the model leaves out),
  and the noise from 10 MHz to 1 GHz. The worst error of each corner's fits stands in the table of
  parameters below.

The `model` bench (`python3 -m dhara.model`) then runs the model's AC and noise in the bench of the
`ac` and `noise` rows, and a 1 Gb/s PRBS-15 eye on the model alone (32,767 bits judged after 30 ns,
19 µA peak-to-peak on 12 µA, 80 ps edges, from `dhara/prbs.py`). Its PRBS-15 stimulus starts at the
pattern's average, as the transistor eyes' do, so that the loop starts settled. Its rows are in the
table of results above. In the whole run the model compares with the transistors at the same corner
as follows:

| Figure | Model against the transistors |
|---|---|
| Bandwidth | within 0.06 to 1.7 % (transistors 632 to 826 MHz) |
| Transimpedance at 10 MHz | within 0.23 dB |
| Low cutoff | within 2.1 % (483 against 493 kHz at ss_hot, previous circuit, not re-run) |
| rms noise, 10 to 700 MHz | 3 to 4 % over (0.498 against 0.484 µA at ss_hot, previous circuit, not re-run) |

The model has no supply pin behaviour beyond its loads, so it says nothing about supply rejection
or start-up.

The planted fault `rf_length_slip` (R_f at 32.56 µm in place of 12.56 µm, schematic and layout)
shows what the model is for. The transistors then give 369 to 464 MHz, the model follows them
within 5.4 %, and its PRBS-15 jitter reads 250 to 332 ps against the 176 ps limit, so the row
`model_eye_jitter` fails at every corner.

### Eye of the model, PRBS-15

![PRBS-15 eye of the model at tt](img/eye15_tt.png)

![PRBS-15 eye of the model at the least opening](img/eye15_worst.png)

The model's PRBS-15 eye at 1 Gb/s (`model` bench), at tt and at the corner with the least model
opening in `values.csv`, folded as the transistor eyes are. The title gives the opening and jitter
that the model bench printed.

### Parameters per corner

Fitted in the whole run above (`model` bench, `model.json` of each corner). Poles and zeros are
written as −Re(s)/2π ± j Im(s)/2π in GHz, so a negative figure lies in the right half plane.

<!-- generated by `make datasheet` (dhara/sheet.py) from the last whole run: model parameters -->
| Parameter | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| R_in at DC, r_hf ‖ r_b (Ω) | 54.4 | 68.9 | 52.4 | 47.2 |
| r_hf, r_b (Ω) | 132, 93 | 158, 122 | 137, 85 | 114, 81 |
| l_b (nH) | 57.9 | 91.0 | 58.7 | 42.2 |
| c_in (fF) | 315 | 309 | 300 | 329 |
| v_in0 (V) | 0.332 | 0.337 | 0.382 | 0.312 |
| core gain, pin current to x2 (Ω) | -2581 | -2741 | -2775 | -2363 |
| core poles (GHz) | 2.06, 0.895 ± j0.765 | 1.7, 0.803 ± j0.673 | 2.32, 0.784 ± j0.676 | 2.12, 1.03 ± j0.86 |
| core zeros (GHz) | -2.88 ± j8.97 | -2.26 ± j9.17 | -2.79 ± j9.15 | -3.36 ± j9 |
| lshift gain | -3.488 | -3.166 | -3.554 | -3.721 |
| lshift poles (GHz) | 9.22, 2.02 | 8.02, 1.88 | 8.49, 1.83 | 10.1, 2.2 |
| lshift zeros (GHz) | -14.7 | -12.8 | -13.3 | -16.8 |
| cml_buf linear gain | 0.954 | 0.864 | 1.031 | 0.994 |
| cml_buf poles (GHz) | 10.3, 2.96, 0.753 | 9.7, 2.93, 0.643 | 9.82, 2.78, 0.653 | 6.1, 3.83, 0.814 |
| cml_buf zeros (GHz) | 0.566, -34.3 | 0.489, -32.4 | 0.482, -34.1 | 0.63 |
| offset loop's DC gain T0 | 75 | 48 | 67 | 99 |
| offset loop's own pole (kHz) | 11.20 | 10.06 | 10.19 | 13.57 |
| low cutoff of the transistors (kHz) | 856 | 502 | 699 | 1351 |
| v_lim (mV) | 253 | 241 | 243 | 262 |
| r_l (Ω), i_t (mA) | 80.4, 9.99 | 87.3, 9.20 | 90.1, 8.64 | 73.6, 10.88 |
| white noise (pA/√Hz) | 13.96 | 14.29 | 13.49 | 13.96 |
| f² noise at 1 GHz (pA/√Hz) | 21.60 | 28.07 | 21.51 | 17.93 |
| worst transfer fit error (%) | 5.0 (input) | 5.7 (input) | 6.3 (input) | 7.5 (input) |
| noise density fit error (%) | 16.3 | 17.9 | 17.1 | 14.7 |
<!-- end of generated model parameters -->

## Changes from the 0.25 µm original

The original ran from 2.5 V and reached 80 dBΩ, 670 MHz with 1 pF, 0.54 µA of average input noise
from 10 to 700 MHz and 27 mW (Park, Lee and Yoo, Section III). At 1.2 V we keep its RGC input, its
second stage with R_f taken from M5's drain, and its device names (gain2's TLC load became fixed sources and R_L, "Changes to the planned architecture"). Four things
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
1.7 pF at the input is an open circuit next to 1/gm1. The RGC loop keeps 86.3 to 95.9 degrees of
phase margin in the whole run. The `vbg` branch that copies the stack in `bias` reaches 0.89 V at
ss_cold, so its source runs in weak inversion on a line of its own ("Design failures", item 12).

### rppd in place of the linear-mode pMOS feedback resistor

The original made R_f from a pMOS in its linear region (Park, Lee and Yoo, Section II). Here R_f is
one rppd a half, 1 µm × 12.56 µm for 3.3 kΩ. The specification asks for the kit's resistors
wherever the kit has them ("dhara-front: specification", The check), and at 1.2 V a linear-mode
pMOS has little overdrive to work with.

R_f joins `x2` to `d1`, and `d1` sits at 0.63 to 0.68 V (`ac`, whole run). A pMOS with its gate
on vss would see about 0.65 V of Vsg against a |Vth| of 0.36 to 0.47 V ("Kit, simulator and
sign-off notes", Kit), which leaves 0.2 to 0.3 V of overdrive. Its resistance would follow Vth and
mobility over the corners and move with the 63 mV of signal between "0" and "1" (19 µA × 3.3 kΩ).
This is a hand estimate, and no pMOS R_f was simulated. rppd moves by about ±10 % between its bcs
and wcs corners and not with the signal, and its thermal noise is 4kT/R.

R_f now moves with the other rppd loads while every gm follows the fixed `iref`. Slow MOS at 85 °C
with fast passives gave 70.64 dBΩ against 72 ("Crossings", Rows), a miss listed as pending, on
the circuit before the supply-rejection changes, not run since.

### M2 sized by bandwidth and noise

The original's first noise-matching condition sets C_gs2 ≈ C_in + C_sb1 + C_d,IB (Park, Lee and
Yoo, Section II). Here it would add about 1.7 pF to the input and cost the bandwidth ("Design
review of the architecture plan", case R2). M2 is held under a third of the total input
capacitance instead: 135.6 µm at L = 0.3 µm, 0.3 mA at gm/ID 19, with C_gs2 = 187 fF against
C_T/3 = 567 fF ("Sizing", RGC input). The second condition (C_gs1 ≈ C_gd2) comes close without
being aimed at, with 105 fF against 81 fF.

The noise stays inside its row, 0.400 to 0.469 µA from 10 to 700 MHz over the corners (whole run),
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
("Design failures", item 21). The whole run gives 30.4 to 53.0 ps, now with the offset loop
balancing the chain. cml_buf alone takes 9.2 mA ("Sizing", Back end), about 11 mW of the 15.1 mW
at tt. The whole amplifier draws a little over half of the original's 27 mW.

### What the extraction moved

The drawn core adds 39 fF of wiring and sink drain on each `d1`, 38 to 39 fF on each `x2` and
50 fF on each booster drain ("Layout of rgc_core", Wiring capacitance), where the schematic had
estimated 4 fF on `d1`. The first drawn core dropped the bandwidth at ss_hot from 568 to 520 MHz.
The circuit gave the margin back with I1 at L = 0.5 µm and R_f at 3.3 kΩ in place of 3.8 kΩ, which
cost 0.7 dB of transimpedance ("Design failures", item 20).

On the circuit before the supply-rejection changes (before gain2's fixed loads, `vdb` and I1 at
L = 1 µm), the `ac` bench was run on the core's schematic (`signoff sim signoff/rgc_tia.toml ac
--schematic`, four corners) beside that circuit's whole run with the extracted core. The table is
that circuit's and was not run again on the current one:

| Corner | Bandwidth, schematic (MHz) | Bandwidth, extracted (MHz) | Zt at 10 MHz, schematic / extracted (dBΩ) | Peaking, schematic / extracted (dB) |
|---|---|---|---|---|
| tt | 840.9 | 764.0 | 77.63 / 77.61 | 0.11 / 0.07 |
| ss_hot | 705.1 | 632.9 | 76.10 / 76.08 | 0.16 / 0.16 |
| ss_cold | 816.3 | 727.3 | 78.68 / 78.66 | 0.42 / 0.38 |
| ff_cold | 941.5 | 867.4 | 78.07 / 78.06 | 0.02 / 0.02 |

On that circuit the extraction took 8 to 11 % of the bandwidth at every corner. It left the 10 MHz
transimpedance within 0.02 dB, since it adds capacitance only.
