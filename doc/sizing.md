# Sizing

Every size in `circuits/` comes from a script in `sizing/` that reads the project's gm/ID tables.
`make gmid` makes the tables by sweeping the kit's sg13_lv devices in ngspice at the four locked
corners, at six lengths, three Vds and three Vsb, with the overlap capacitances in columns of their
own. `make sizing` prints each script's page. The numbers below are the pages' output unless a run
is named.

The tables are taken on 10 um fingers, and the kit's current density changes with finger width. At
the same Vgs, an nMOS at L = 0.5 um carries 16 % more a micrometre on 10 um fingers than on 5 um
ones, and a pMOS at L = 1 um carries 35 % less on 25.8 um fingers than on 10.4 um ones. Every
mirror pair therefore shares its finger width, and the core devices stay near 10 um a finger.

## RGC input (`sizing/rgc_core.py`)

The stack of M2 and M1 sets the input's levels. At ss_cold the booster M2 (L = 0.3 um, gm/ID 19)
puts `in` at 0.39 V, and M1 (L = 0.2 um, gm/ID 18, with its body effect) puts `g1` at 0.89 V. A
device between vdd and `g1` would have only 0.2 V, and its drain capacitance to vdd would inject
inside the RGC loop. `g1` is therefore AC-coupled from the booster's drain through 1 pF and takes
its DC from `vbg` through 15 kOhm ("Changes to the planned architecture", AC-coupled g1). The
booster load drives `d2`, which sits at 0.4 to 0.7 V, and keeps 0.41 V of Vsd or more.

| Device | W / L (um) | ng | Current | gm/ID at tt | Reason |
|---|---|---|---|---|---|
| XM2 | 135.6 / 0.3 | 12 | 0.3 mA | 19 | booster, C_gs2 = 187 fF under C_T/3 = 567 fF |
| XM1 | 96 / 0.2 | 12 | 0.3 mA | 18 | common gate, sized for a low Vgs1 under `vbg` and for R_in |
| XML | 51.6 / 1 | 6 | 0.3 mA | 5 | booster load, little drain capacitance to vdd |
| XIB | 30 / 0.5 | 6 | 0.3 mA | about 10 | six fingers of the iref diode, exact mirror |
| XI1 | 27 / 0.5 | 6 | 0.3 mA | 5 | d1 source, low gm for noise and short L for little C at d1 |
| XRB | rppd 2 / 3.8 | | | | R_b = 526 Ohm, A_b = 3 |
| XCC, XRG | cap_cmim 25.8 x 25.8, rhigh 0.5 / 4.53 | | | | 1 pF, 15 kOhm |

The input does not follow the three noise-matching conditions of the RGC noise equation. The
first, C_gs2 = C_in + C_sb1 + C_d,IB, would add 1.7 pF at the input and cost the bandwidth ("Design
review", case R2), so C_gs2 is held under C_T/3. C_gs1 (105 fF) and C_gd2 (81 fF) come out close
without being aimed at, and M1 is sized by headroom and R_in. The third condition belongs to gain2.

Small-signal estimates of the page for the `inp` half:

| Corner | gm1 (mS) | A_b | C_in (pF) | Q | R_in (Ohm) | v(in)/v(vdd) from the load (dB) |
|---|---|---|---|---|---|---|
| tt | 5.28 | 3.0 | 2.05 | 0.91 | 47 | -47.1 |
| ss_hot | 4.74 | 2.6 | 2.04 | 0.85 | 59 | -46.0 |
| ss_cold | 5.67 | 3.3 | 2.06 | 0.95 | 42 | -47.5 |
| ff_cold | 5.60 | 3.2 | 2.07 | 0.95 | 42 | -47.7 |

Vds - Vdsat at each corner in mV, from the page, which prints the bias replicas too:

| Corner | XM2 | XM1 | XML | XIB | XI1 | XPg |
|---|---|---|---|---|---|---|
| tt | 298 | 122 | 456 | 132 | 303 | 338 |
| ss_hot | 316 | 123 | 263 | 114 | 116 | 167 |
| ss_cold | 367 | 132 | 294 | 217 | 129 | 81 |
| ff_cold | 265 | 119 | 636 | 114 | 485 | 538 |

The page takes `d2` at `vrb` for these margins. Beside them it solves each half's DC point from the
replica stack, with the booster's current taken from `in` and the load's from the vbb copy. The
solve misses the circuit by up to 180 uA of I2 at ff_cold, because the tables hold one finger width
("Design failures", item 7).

In simulation `d2` sits off `vrb` by (I_L - I2) R_b, and M1's margin depends on gain2's `d1`. The
`ac` bench therefore prints every margin from the operating point. At ss_hot it gives M1 81 mV and
the load 288 mV (schematic, `signoff sim signoff/rgc_tia.toml ac --corner ss_hot`).

### Bias lines

`bias` makes each line from one replica, built from fingers of its core device at a sixth of a
half's current. Every line is decoupled by 2 pF of cap_cmim.

- `vbi` is I1's gate, a pMOS diode whose current a replica of IB draws. The core's common-mode loop
  trims the line through 36 kOhm.
- `vbg` is g1's DC level, made by a copy of the M1 and M2 stack. Its source runs in weak inversion
  (L = 1 um, gm/ID 20, 280 um) on a line of its own, `vbw`, because `vbg` reaches 0.89 V at
  ss_cold. The source's drain capacitance puts vdd on the stack, so `vbg` and the stack's copy of
  `in` leave through 16 kOhm and 1 pF filters.
- `vbb` is the booster load's gate, a pMOS diode whose current a copy of M2 draws. At 100 MHz the
  diode no longer holds the line, and the line's ripple against vdd is set by the divider of its
  90 fF to ground (the loads' Cgd to `d2`) against its decoupling. The page sizes that decoupling
  for -52 dB of v(in)/v(vdd) from this path, which gives 6.5 pF of pMOS gate (300 um at L = 2 um)
  in place of cap_cmim.
- `vrb` is R_b's quiet level, an nMOS diode at gm/ID 10.

### Noise

| Input-referred noise (uA rms) | tt | ss_hot |
|---|---|---|
| Page, RGC input and R_f | 0.47 | 0.53 |
| `noise` bench, whole amplifier (schematic) | 0.420 | 0.476 |

The page refers M1's channel noise through C_in/(1 + A_b). The bench figures are from
`signoff sim signoff/rgc_tia.toml noise --corner C`. The five largest contributors to the output
noise power at tt, over the bench's sweep (1 MHz to 2 GHz), are these:

| Contributor | Share (%) |
|---|---|
| I1 of the inn half | 17.6 |
| IB of the inn half | 17.5 |
| I1 of the inp half | 14.6 |
| IB of the inp half | 14.3 |
| M2 of the inp half | 7.8 |

The two current sources of each half make two thirds of the noise. They are the first place to
look for more margin.

## Back end (`sizing/back_end.py`)

### gain2

gain2 is sized around its DC point. R_f carries almost no DC current, so `d1` equals Vgs5, and the
self-bias solves vdd = Vgs5 + Vsg7 - Vgs9 with I5 = I7 + I7c.

- M5 runs at gm/ID 8 and 0.46 mA, with L = 0.13 um and W = 10.5 um. This puts `d1` at 0.64 V at
  tt, 0.63 V at ss_hot, 0.67 V at ss_cold and 0.64 V at ff_cold.
- The follower M9 runs 46 uA at gm/ID 18.5 and holds M7's gate at 0.26 to 0.32 V.
- A TLC load alone gave A of only 2 at 1.08 V. The load M7 (gm/ID 3.4, 0.27 mA) therefore shares
  I5 with a fixed source M7c (0.2 mA) on a filtered line of each half's own, and A = gm5/gL = 3.4.

Equation (1) of the original gives 1116 MHz with R_f = 3.3 kOhm (969 MHz at the first 3.8 kOhm),
short of the plan's 1.2 GHz. R_f was lowered to 3.3 kOhm for the bandwidth that the drawn core took
("Design failures", item 20).

### lshift and cml_buf

lshift is an nMOS pair (64 um, gm/ID 17.2, 0.24 mA each) cascoded straight into 1.0 kOhm loads to
vdd, with 50 uA bleeds at the cascode sources. For supply rejection, the cascode gates sit on vdd
through a 2 MHz filter and the tail gate behind a 4 MHz filter. Its gain is 4.1, and its pole is
at 1.82 GHz on 88 fF at `lop`.

cml_buf has two stages:

- A pre-driver with two 0.6 mA tails and 97 Ohm between the pair's sources, bypassed by 2.7 pF for
  a zero at 608 MHz. Its loads are 200 Ohm, and its gain is 1.16.
- An output stage of 8 mA into R_L = 97.5 Ohm (gm/ID 8.8).

The full switch is 264 mV, 1.84 times the "1" level at 76.5 dBOhm. The "1" uses 0.52 of the
pre-driver's reach and 0.54 of the output's. Both cml_buf tails sit on their own copy of `vbn`
behind 10 kOhm and 1 pF.

### Margins and budgets

The page prints every device's Vds - Vdsat at the four corners. The tightest are the lshift tail
and the follower sink at ss_hot. The page marks as SHORT the budgets it misses:

| Budget | Page | Budget value |
|---|---|---|
| gain2 bandwidth by equation (1) | 1.12 GHz | 1.2 GHz |
| lshift pole | 1.82 GHz | 2.5 GHz |
| cml_buf current, with the pre-driver | 9.2 mA | 6.0 mA |

These stay budgets, because the whole chain meets its bandwidth row with the drawn core (652 MHz at
ss_hot).

Note that the 12 uA average on `inp` alone shifts the output by 12 uA times the transimpedance, so
the "1" level sits off the balance point of every back-end stage. The first back end compressed
there (110 mV of 170 mV of reach at ss_cold) and made 179 ps of jitter. The linear range above was
sized for it (attempt record "Eye jitter at 1 Gb/s").

## Offset-cancellation loop (`sizing/offset_loop.py`)

Two sinks at `d1` take the DC photocurrent and the amplifier's own offset, so that R_f and the back
end carry no DC difference. The error amplifier senses the buffer outputs and integrates their
difference onto a capacitor between the sink gates. The loop's crossover is the transimpedance's
low cutoff, Zt G_s g / (2 pi C), where G_s is the sinks' degenerated transconductance and g the
error amplifier's.

| Device | Size (W / L um, ng) | Current | Reason |
|---|---|---|---|
| XMSp/XMSn (core) | 6 / 1, 6, on 7.5 kOhm rppd | 20 uA each | 40 nA of noise for both, 5.5 fF at `d1`, six units for the replicas |
| XT | 5 / 0.5, 1 | 50 uA | one finger of the vbn diode |
| XA/XB | 60 / 1, 6, 3.6 kOhm rhigh in each source | 25 uA | weak inversion under 0.68 V outputs, gm R about 2.2 so that the pair follows 1/R, whose -2300 ppm/K lifts the loop's gain at 85 C where Zt falls |
| XPad, XPax (a side) | 40 / 1, 10 and 20 / 1, 5 | 17 and 8 uA | diode and cross-coupled device, differential gain 3 |
| XPao/XPbo | 8 / 1, 2 | 3.3 uA | outputs into the sink gates |
| XNp/XNn | 2 / 2, 2, on 60 kOhm rhigh | 3.3 uA | output sinks on the common-mode line, degenerated for the DC gain |
| XUp/XUn | 1 / 1, 1, on 45 kOhm rppd | 3.3 uA | one sink unit on each gate, the common-mode sense |
| XPc, XPc2, XNd | 8 / 2, 2; 4 / 2, 1; 2 / 2, 2 | 6.7, 3.3, 3.3 uA | the units' pMOS line `vbs` and the line to the output sinks |
| XCLa/XCLb | cap_cmim 33.2 um, two swapped | 3.3 pF | the loop capacitor, set for about 490 kHz at ss_hot |
| XCp/XCn | cap_cmim 18.3 um | 0.5 pF each | the common mode's own pole, crossover near 4 MHz |
| XRfp/XRfn | rhigh 10 kOhm | | keeps the pair's 0.3 pF off the outputs |
| XSp, XSd, XSa (bias) | 4 / 2, 1; 1 / 1, 1 | 3.3 uA | I_s/6 into the vbi diode, so that I1 feeds the sinks |

The units hold the gates' common mode. Their summed current is mirrored to the output sinks and
settles where each unit carries a sixth of 20 uA, so the sinks carry 40 uA together at any
difference. The range reaches 40 uA on one sink with 59 mV of margin at ss_hot. The difference that
is needed (27 uA) takes the lower output sink into triode, which lowers the DC gain there. The loop
draws 0.11 mA at tt, including the sinks' 40 uA through I1.

The page takes the outputs' common mode from the margins bench (`out_cm`), because the back end's
page puts it 30 to 50 mV lower and the pair's tail margin sits under it.

### Results

The figures below are from the whole run (`signoff run signoff/rgc_tia.toml`, drawn core
extracted, the other blocks from their schematics). The offset row's samples are 12 fixed seeds.

| Figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| crossover `fu_oc_mhz` (loop) | 0.81 | 0.46 | 0.64 | 1.33 |
| phase margin `pm_oc_deg` (loop) | 88.8 | 90.0 | 89.3 | 87.7 |
| low cutoff `fhp_khz` (ac) | 871 | 493 | 679 | 1417 |
| residual offset, nominal (offset, mV) | 1.37 | 1.81 | 1.79 | 1.06 |
| residual offset, 12 samples (offset, mV) | | -1.3 to 4.4 (both corners) | | |
| start-up (power, ns) | 601 | 897 | 847 | 406 |
| noise added in quadrature (noise, nA) | 40 | 56 | 29 | 40 |

The noise row compares the `noise` bench with a scratch copy of the top level without the loop and
with the sinks off, at the same corner and on the same extraction.

The cutoff spreads 2.9:1 and misses the 1 MHz budget at ff_cold (attempt record "Low cutoff of the
transimpedance"). The pair's rhigh degeneration brings ss_cold down to 1.38 times ss_hot, which
keeps the model's PRBS-15 jitter under 176 ps there.
