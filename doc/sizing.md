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
booster load runs from `vdb`, the filtered booster supply, and drives `d2`. The page takes `d2` at
`vrb` (0.39 to 0.48 V), which leaves the load 0.52 V of Vsd or more.

| Device | W / L (um) | ng | Current | gm/ID at tt | Reason |
|---|---|---|---|---|---|
| XM2 | 135.6 / 0.3 | 12 | 0.3 mA | 19 | booster, C_gs2 = 187 fF under C_T/3 = 567 fF |
| XM1 | 96 / 0.2 | 12 | 0.3 mA | 18 | common gate, sized for a low Vgs1 under `vbg` and for R_in |
| XML | 51.6 / 1 | 6 | 0.3 mA | 5 | booster load on `vdb`, little drain capacitance |
| XIB | 30 / 0.5 | 6 | 0.3 mA | about 10 | six fingers of the iref diode, exact mirror |
| XI1 | 51.6 / 1 | 6 | 0.3 mA | 5 | d1 source, low gm for noise and L = 1 um for a flat gds at d1 |
| XRB | rppd 2 / 3.8 | | | | R_b = 526 Ohm, gm2 R_b = 3 at tt |
| XCC, XRG | cap_cmim 25.8 x 25.8, rhigh 0.5 / 4.53 | | | | 1 pF, 15 kOhm |

The input does not follow the three noise-matching conditions of the RGC noise equation. The
first, C_gs2 = C_in + C_sb1 + C_d,IB, would add 1.7 pF at the input and cost the bandwidth ("Design
review", case R2), so C_gs2 is held under C_T/3. C_gs1 (105 fF) and C_gd2 (81 fF) come out close
without being aimed at, and M1 is sized by headroom and R_in. The third condition belongs to gain2.

Small-signal estimates of the page for the `inp` half are given below. A_b is gm2 times the
resistance at `d2`, taken across C_c onto `g1`, so it sits under the gm2 R_b = 3 of the sizing. The
last column is the booster load's own path (its gds and drain capacitance) before the filter of
`vdb`.

| Corner | gm1 (mS) | A_b | C_in (pF) | Q | R_in (Ohm) | v(in)/v(vdd) from the load (dB) |
|---|---|---|---|---|---|---|
| tt | 5.28 | 2.21 | 2.05 | 0.79 | 57 | -47.9 |
| ss_hot | 4.74 | 1.93 | 2.04 | 0.73 | 70 | -43.5 |
| ss_cold | 5.67 | 2.38 | 2.06 | 0.83 | 51 | -45.6 |
| ff_cold | 5.60 | 2.36 | 2.07 | 0.82 | 52 | -48.5 |

The page's DC levels in V, with `d1` estimated from gain2's M5 and `d2` taken at `vrb`:

| Corner | vbn | in | g1 | d1 | d2 | vdb |
|---|---|---|---|---|---|---|
| tt | 0.424 | 0.322 | 0.741 | 0.577 | 0.425 | 1.116 |
| ss_hot | 0.459 | 0.334 | 0.772 | 0.605 | 0.460 | 0.996 |
| ss_cold | 0.481 | 0.391 | 0.887 | 0.643 | 0.481 | 0.996 |
| ff_cold | 0.384 | 0.290 | 0.671 | 0.535 | 0.385 | 1.236 |

Vds - Vdsat at each corner in mV, from the page. The last four columns are bias devices: the IB
replica of the vbi line (XIBr), the vbg source (XPg), the copy of M2 that draws the vbb diode's
current (XM2b) and vrb's source (XPr).

| Corner | XM2 | XM1 | XML | XIB | XI1 | XIBr | XPg | XM2b | XPr |
|---|---|---|---|---|---|---|---|---|---|
| tt | 298 | 122 | 372 | 132 | 303 | 280 | 338 | 254 | 372 |
| ss_hot | 316 | 123 | 178 | 114 | 116 | 70 | 167 | 60 | 178 |
| ss_cold | 367 | 132 | 209 | 217 | 129 | 124 | 81 | 98 | 209 |
| ff_cold | 265 | 119 | 552 | 114 | 485 | 473 | 538 | 440 | 552 |

The margins of XML, XM2b and XPr take the drop on `vdb`. XM2b's drain is `vbb`, which falls with
`vdb`, so it is the tightest device of the page at ss_hot ("Design failures", item 43).

Beside the margins the page solves each half's DC point from the replica stack, with the booster's
current taken from `in` and the load's from the vbb copy. The solve puts `d2` 43 to 130 mV above
the operating point of the margins bench below (the most at ss_hot), because the tables hold one
finger width ("Design failures", item 7).

In simulation `d2` sits off `vrb` by (I_L - I2) R_b, and M1's margin depends on gain2's `d1`. The
`margins` bench therefore prints every margin from the operating point, with 12 uA on `inp`. The
figures below are for the `inp` half (`signoff sim signoff/records/rgc_tia_records.toml margins
--schematic`, the four corners). The `inn` half is within 6 mV of them.

| Corner | d1 (V) | d2 (V) | vdb (V) | XM1 (mV) | XIB (mV) | XML (mV) | XI1 (mV) | XM2b (mV) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.608 | 0.370 | 1.102 | 142 | 147 | 392 | 270 | 207 |
| ss_hot | 0.623 | 0.320 | 0.994 | 138 | 123 | 328 | 99 | 75 |
| ss_cold | 0.653 | 0.440 | 1.001 | 151 | 211 | 276 | 121 | 134 |
| ff_cold | 0.580 | 0.369 | 1.207 | 141 | 140 | 485 | 435 | 328 |

`vdb` drops 79 to 113 mV from vdd in this run, against the page's 84 mV at 0.7 mA. The drop
follows the loads' current, which the page's DC solve puts at 242 to 379 uA a load.

### Bias lines

`bias` makes each line from one replica, built from fingers of its core device at a sixth of a
half's current.

- `vbi` is I1's gate, a pMOS diode (XPi, one I1 finger, 8.6 um at L = 1 um) whose current a replica
  of IB draws, together with a sixth of one offset sink. The core's common-mode loop trims the line
  through 36 kOhm, which with the line's 2.8 pF (2 pF of cap_cmim and I1's gates) sets that loop's
  dominant pole (1.58 MHz). The page gives the loop a gain of 5.7 to 8.8 and a crossover of 8.9 to
  13.9 MHz.
- `vbg` is g1's DC level, made by a copy of the M1 and M2 stack. Its source runs in weak inversion
  (L = 1 um, gm/ID 20, 280 um) on a line of its own, `vbw`, because `vbg` reaches 0.89 V at
  ss_cold. The source's drain capacitance puts vdd on the stack, so `vbg` and the stack's copy of
  `in` leave through 16 kOhm and 1 pF filters (10 MHz).
- `vbb` is the booster loads' gate, a pMOS diode (XPb, one ML finger) on `vdb` whose current XM2b
  draws. At 100 MHz the diode no longer holds the line, and the line's ripple against its supply is
  set by the divider of its 90 fF to ground (the loads' Cgd to `d2`, the copy's drain and the wire)
  against its decoupling. The page sizes that decoupling for -52 dB of v(in)/v(vdd) from this path,
  which gives 6.5 pF of pMOS gate (XCb, 300 um at L = 2 um). Its source, drain and bulk are on
  `vdb`, so the line follows the loads' own supply.
- `vrb` is R_b's quiet level, an nMOS diode at gm/ID 10. Its current comes from XPr, a copy of XPb
  on `vdb`.
- `vdb` is the booster supply. The two booster loads, the vbb diode and XPr run from it, so the
  loads see the ripple of `vdb` alone, and its filter scales the whole booster path. It is taken
  from vdd through XRD (rppd 4 / 1.58 um, 120 Ohm), which drops 84 mV at 0.7 mA on the page, with
  XCD to ground. XCD is nMOS gate (3270 um at L = 2 um, 327 fingers), which stays inverted at the
  line's 1 V and gives 72.6 pF at its least density, against 72.5 pF needed for the -56 dB budget
  of this path.

The page's booster supply table, v(in)/v(vdd) at 100 MHz from the loads and `vbb` before and after
the filter of `vdb`:

| Corner | vdb (V) | XML margin (mV) | Before (dB) | Filter (dB) | After (dB) |
|---|---|---|---|---|---|
| tt | 1.116 | 372 | -44.5 | -14.9 | -59.4 |
| ss_hot | 0.996 | 178 | -41.1 | -14.9 | -56.0 |
| ss_cold | 0.996 | 209 | -42.6 | -14.9 | -57.5 |
| ff_cold | 1.236 | 552 | -44.8 | -14.9 | -59.7 |

The drop costs the loads' margin and, through `vbb`, that of XM2b. R_D's noise moves `vdb`, which
both loads share, so it reaches the output as common mode.

### I1 at d1

I1 passes gds times the vdd ripple into `d1`, and the halves differ by the slope of gds times the
offset that the offset loop leaves at `d1`. The page takes that offset at 13 mV (gain2's own
offset in the worst `psrr` sample at ss_cold) and compares the current difference with 1413 nA/V,
which is -40 dB at the chain's 77 dBOhm at 100 MHz. A longer I1 at the same gm/ID has a flatter
gds, so L = 1 um was taken:

| Corner | dI at L = 0.5 um (nA/V) | dI at L = 1 um (nA/V) | Share at 0.5 um (dB) | Share at 1 um (dB) |
|---|---|---|---|---|
| tt | 3691 | 2861 | -31.7 | -33.9 |
| ss_hot | 4931 | 4179 | -29.1 | -30.6 |
| ss_cold | 3378 | 2491 | -32.4 | -35.1 |
| ff_cold | 3159 | 2393 | -33.0 | -35.4 |

The longer device gains 1.5 to 2.7 dB and still stays above -40 dB. It doubles I1's capacitance at
`d1` (33.1 to 34.0 fF against 17.3 to 17.8 fF) and leaves its margin and noise where they were
(6.18 against 6.21 pA/rtHz at tt).

### Noise

| Input-referred noise (uA rms) | tt | ss_hot |
|---|---|---|
| Page, RGC input and R_f | 0.47 | 0.53 |
| `noise` bench, whole amplifier (schematic, previous circuit) | 0.420 | 0.476 |

The page refers M1's channel noise through C_in/(1 + A_b). The bench figures are from
`signoff sim signoff/rgc_tia.toml noise --corner C` on the previous circuit (gain2 with its TLC
load, I1 at L = 0.5 um, the booster loads on vdd), and have not been re-run on the present one. On
that circuit, the five largest contributors to the output noise power at tt, over the bench's sweep
(1 MHz to 2 GHz), were these:

| Contributor | Share (%) |
|---|---|
| I1 of the inn half | 17.6 |
| IB of the inn half | 17.5 |
| I1 of the inp half | 14.6 |
| IB of the inp half | 14.3 |
| M2 of the inp half | 7.8 |

The two current sources of each half made two thirds of the noise. The page puts I1 at L = 1 um
within 0.5 % of its old noise current, so they stay the first place to look for more margin.

## Back end (`sizing/back_end.py`)

### gain2

Each half of gain2 is the common-source M5 under a fixed pMOS source M7, and the differential load
is R_L between `x2p` and `x2n`. A load tied to vdd as a diode (the earlier TLC load) passed gm of
the vdd ripple into the common mode of `x2`, which R_f carries to `d1` and M1's gds to the input. A
fixed source passes only its gds. Because no device ties the common mode of `x2` to vdd, the core's
common-mode loop sets it, and R_f carries no DC, so `x2` equals `d1`.

- M5 is 21 um at L = 0.13 um on four fingers, sized at gm/ID 9.5 for 0.6 mA. Its area was doubled
  at the same Vgs, because gain2's own offset sets the share of the supply path at `d1` (section I1
  at d1). The page solves M5 against the sources and puts `d1` at 0.601 V at tt, 0.625 V at ss_hot,
  0.660 V at ss_cold and 0.562 V at ff_cold, with 0.61 to 0.66 mA in M5.
- M7 is 120 um at L = 0.3 um, 24 fingers of 5 um, each a copy of its diode XMbp (one 5 um finger at
  25 uA from XMbn on `vbn`). Every half has its own line `vbl`. The diode holds it to vdd below
  the line's 77 MHz pole, and 0.49 pF of cap_cmim to vdd (XCb) above it.
- R_L is sized for A = gm5 (R_L/2 || r_o) = 6.4 at tt, which gives 3930 Ohm (rppd 1 / 15 um, XRL in
  `circuits/rgc_core.spice`). gain2's transimpedance is then 2709 Ohm.

Equation (1) of the original gives 1337 MHz with R_f = 3.3 kOhm (C_d1 152 fF, C_gs5 21 fF, C_gd5
12.7 fF), above the plan's 1.2 GHz. R_f had been lowered to 3.3 kOhm from 3.8 kOhm for the
bandwidth that the drawn core took ("Design failures", item 20).

The page's gain2 supply path at 100 MHz, per volt of vdd and for one half, is given below. The
source column is the current that M7 passes into `x2` (gds and drain capacitance), and the diode
column what the same device would pass as a TLC diode. `d1` is the voltage that gain2's loop leaves
there, and v(in) its share at the input through M1's gds.

| Corner | Source (uA) | Diode (uA) | d1 (mV) | v(in) (dB) |
|---|---|---|---|---|
| tt | 115.9 | 5707 | 19.4 | -70.4 |
| ss_hot | 146.2 | 4948 | 27.3 | -66.7 |
| ss_cold | 171.8 | 5636 | 29.0 | -67.7 |
| ff_cold | 123.5 | 6143 | 19.7 | -71.0 |

The fixed source passes 33 to 50 times less than a diode would, and the path stays 10 dB or more
under the booster's share after the filter of `vdb`.

### lshift and cml_buf

lshift is an nMOS pair (64 um, gm/ID 17.2, 0.24 mA each) cascoded straight into 1.0 kOhm loads to
vdd, with 50 uA bleeds at the cascode sources. For supply rejection, the cascode gates sit on vdd
through a 2 MHz filter and the tail gate behind a 4 MHz filter. Its gain is 4.1, and its pole is
at 1.82 GHz on 88 fF at `lop`.

cml_buf has two stages:

- A pre-driver with two 0.6 mA tails and 97 Ohm between the pair's sources, bypassed by 2.7 pF for
  a zero at 608 MHz. Its loads are 200 Ohm, and its gain is 1.05 at DC and 1.41 above 816 MHz.
- An output stage of 8 mA into R_L = 97.5 Ohm (gm/ID 8.8), with a gain of 1.16.

The full switch is 264 mV, 1.84 times the "1" level at 76.5 dBOhm. The "1" uses 0.52 of the
pre-driver's reach and 0.54 of the output's. Both cml_buf tails sit on their own copy of `vbn`
behind 10 kOhm and 1 pF.

### Margins and budgets

The page prints every device's Vds - Vdsat at the four corners. The tightest are the cml_buf tail
(51 mV) and the lshift tail (61 mV), both at ss_hot, and M7 keeps 226 mV or more. At the operating
point the `margins` bench gives the cml_buf tail 48 mV and the lshift tail 57 mV at ss_hot
(schematic), so the cml_buf tail sits 2 mV under the page's 50 mV there.

The page's supply current at tt, against each block's budget:

| Block | Page (mA) | Budget (mA) |
|---|---|---|
| gain2, both halves | 1.34 | 1.8 |
| lshift | 0.43 | 2.2 |
| cml_buf | 9.18 | 6.0 |

The page marks as SHORT the budgets it misses:

| Budget | Page | Budget value |
|---|---|---|
| lshift pole | 1.82 GHz | 2.5 GHz |
| cml_buf current, with the pre-driver | 9.2 mA | 6.0 mA |

These stay budgets. The whole chain's bandwidth row is judged by the whole run on the drawn core,
which has not been repeated on the present circuit.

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
| XA/XB | 60 / 1, 6, 3.6 kOhm rhigh in each source | 25 uA | weak inversion under 0.68 V outputs, gm R about 2.1 so that the pair follows 1/R, whose -2300 ppm/K lifts the loop's gain at 85 C where Zt falls |
| XPad, XPax (a side) | 40 / 1, 10 and 20 / 1, 5 | 17 and 8 uA | diode and cross-coupled device, differential gain 3 |
| XPao/XPbo | 8 / 1, 2 | 3.3 uA | outputs into the sink gates |
| XNp/XNn | 2 / 2, 2, on 60 kOhm rhigh | 3.3 uA | output sinks on the common-mode line, degenerated for the DC gain |
| XUp/XUn | 1 / 1, 1, on 45 kOhm rppd | 3.3 uA | one sink unit on each gate, the common-mode sense |
| XPc, XPc2, XNd | 8 / 2, 2; 4 / 2, 1; 2 / 2, 2 | 6.7, 3.3, 3.3 uA | the units' pMOS line `vbs` and the line to the output sinks |
| XCLa/XCLb | cap_cmim 36.2 um, two swapped | 3.9 pF | the loop capacitor, 468 kHz at ss_hot on the page |
| XCp/XCn | cap_cmim 18.3 um | 0.5 pF each | the common mode's own pole, crossover near 4 MHz |
| XRfp/XRfn | rhigh 10 kOhm | | keeps the pair's 0.3 pF off the outputs |
| XSp, XSd, XSa (bias) | 4 / 2, 1; 1 / 1, 1 | 3.3 uA | I_s/6 into the vbi diode, so that I1 feeds the sinks |

The units hold the gates' common mode. Their summed current is mirrored to the output sinks and
settles where each unit carries a sixth of 20 uA, so the sinks carry 40 uA together at any
difference. The range reaches 40 uA on one sink with 51 mV of margin at ss_hot. The difference that
is needed (27 uA) takes the lower output sink into triode, which lowers the DC gain there. The loop
draws 0.11 mA at tt, including the sinks' 40 uA through I1.

The page takes the outputs' common mode from the `margins` bench (`out_cm`, schematic), because the
pair's tail margin sits under it. The back end's page, which solves each stage on its own, puts it
28 and 40 mV lower at ss_hot and ss_cold and 11 and 49 mV higher at tt and ff_cold.

### Results

The figures below are from the whole run (`signoff run signoff/rgc_tia.toml`, drawn core
extracted, the other blocks from their schematics) on the previous circuit (gain2 with its TLC
load, I1 at L = 0.5 um, the booster loads on vdd) and its layout. They have not been re-run on the
present circuit. The offset row's samples are 12 fixed seeds.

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
