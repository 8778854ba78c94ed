# Crossings

The locked corners move process, supply, temperature and passives together. The crossings take
them apart. They set the passives against the transistors, put fast MOS and heat at the low supply,
and skew n against p. Each of the whole circuit's short benches runs once at each crossing, outside
CI, with tt beside them as the reference.

`make crossings` remakes this record. The tables are written by `python3 -m dhara.records
crossings`, and the text describes the run of the commit that holds them.

## Runs

Every figure comes from configuration `rgc_tia_records` (`signoff/records/rgc_tia_records.toml`,
which includes the locked configuration whole and adds the corners below), with no mismatch. The
core is the drawn core's extraction (capacitance only), and lshift, cml_buf and bias are their
schematics. The benches are the locked decks `ac`, `noise`, `loop`, `power` and `eye`, and
`transfer` (`signoff/records/transfer.sp`, the DC sweep of the photocurrent described in "Output
range under mismatch", Runs). Each run is named by bench and crossing. The levels and device
margins come from `margins` (`benches/margins.sp`) on the schematic, because the extraction
renumbers the core's devices and adds capacitance only.

| Crossing | MOS | vdd (V) | Temperature (C) | rppd and cap_cmim |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 | 0 | bcs |
| ff_hot_lv | ff | 1.08 | 85 | typ |
| ss_hot_bcs | ss | 1.08 | 85 | bcs |
| ff_cold_wcs | ff | 1.32 | 0 | wcs |
| sf_tt | sf | 1.2 | 27 | typ |
| fs_tt | fs | 1.2 | 27 | typ |

The HBT corner stays typical, since the circuit has no HBT. The eye is not a short bench, but it
takes only about 1.5 min a run and is run too. The `psrr` and `eye1g25` benches were not run here.

## Rows

<!-- records:rows -->
| Row | Limit | tt | ss_cold_bcs | ff_hot_lv | ss_hot_bcs | ff_cold_wcs | sf_tt | fs_tt |
|---|---|---|---|---|---|---|---|---|
| zt_10mhz | >= 72 dBohm | 76.28 | 72.94 | 74.64 | **70.64, missed** | 79.85 | 76.15 | 76.62 |
| bw_3db | >= 550 MHz | 790 | 741 | 688 | 632 | 887 | 798 | 788 |
| peaking | <= 1.5 dB | 0.38 | 0.32 | 0.22 | 0.18 | 0.57 | 0.38 | 0.39 |
| noise_in | <= 0.5 uA | 0.422 | 0.425 | 0.468 | 0.492 | 0.393 | 0.423 | 0.421 |
| pm_rf_loop | >= 50 deg | 92.1 | 92.4 | 94.0 | 92.8 | 93.2 | 93.1 | 91.1 |
| pm_rgc_loop | >= 45 deg | 91.3 | 92.8 | 96.8 | 98.4 | 86.7 | 91.0 | 91.3 |
| startup | <= 1000 ns | 339 | 280 | 305 | 248 | 455 | 337 | 342 |
| power | <= 16 mW (at tt) | 14.84 | 11.71 | 13.42 | 12.10 | 18.23 | 14.65 | 15.05 |
| eye_open | >= 50 mV | 120.0 | 82.0 | 99.9 | 63.5 | 180.5 | 118.1 | 124.7 |
| eye_jitter | <= 176 ps | 69.0 | 57.4 | 66.7 | 51.9 | 110.8 | 67.7 | 72.0 |
| function | <= 0 errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
<!-- records:end -->

One row is missed, at one crossing:

- `zt_10mhz` gives 70.64 dBOhm at ss_hot_bcs against 72. The plan expected slow MOS at 85 C with
  fast passives to lose about 4.5 dB from tt. The `ac` bench measures 5.64 dB (76.28 at tt), and
  the DC transfer at 12 uA measures 5.55 dB.

Every other row holds at every crossing. Power is a row at tt alone, so the other columns are
printed and not judged. ff_cold_wcs draws 18.2 mW. The least bandwidth is 632 MHz (ss_hot_bcs),
the largest noise 0.492 uA (ss_hot_bcs) and the largest jitter 110.8 ps (ff_cold_wcs).

## Gain of each stage

The stage gains are incremental, at the 12 uA average, from `transfer`. gain2 is taken from the
photocurrent to `x2`, lshift from `x2` to `lop` and cml_buf from `lop` to the outputs.

<!-- records:stages -->
| Stage (transfer) | tt | ss_cold_bcs | ff_hot_lv | ss_hot_bcs | ff_cold_wcs | sf_tt | fs_tt |
|---|---|---|---|---|---|---|---|
| gain2 (kOhm) | 2.16 | 1.83 | 2.11 | 1.84 | 2.44 | 2.15 | 2.17 |
| gain2, change from tt (dB) | 0.00 | -1.42 | -0.20 | -1.38 | 1.08 | -0.04 | 0.04 |
| lshift (V/V) | 3.47 | 2.90 | 3.28 | 2.60 | 4.48 | 3.44 | 3.55 |
| lshift, change from tt (dB) | 0.00 | -1.55 | -0.50 | -2.52 | 2.21 | -0.09 | 0.19 |
| cml_buf (V/V) | 0.86 | 0.82 | 0.77 | 0.71 | 0.88 | 0.86 | 0.87 |
| cml_buf, change from tt (dB) | 0.00 | -0.32 | -0.96 | -1.65 | 0.20 | 0.00 | 0.11 |
| whole (kOhm) | 6.41 | 4.39 | 5.30 | 3.38 | 9.58 | 6.32 | 6.66 |
| whole, change from tt (dB) | 0.00 | -3.28 | -1.65 | -5.55 | 3.49 | -0.13 | 0.33 |
| lop 1 dB window (uA) | -45.9 to 45.5 | -45.6 to 46.4 | -53.2 to 53.3 | -56.7 to 58.2 | -39.7 to 39.3 | -45.4 to 45.1 | -45.8 to 45.3 |
| out 1 dB window (uA) | -20.0 to 20.0 | -24.9 to 25.3 | -23.1 to 23.3 | -31.9 to 32.7 | -13.1 to 13.1 | -20.0 to 20.1 | -19.5 to 19.5 |
| out at "0" / "1" (mV) | 18.2 / 137.8 | 11.9 / 94.2 | 14.6 / 113.8 | 8.9 / 72.5 | 32.3 / 210.9 | 18.0 / 135.8 | 19.1 / 143.2 |
| out full switch (mV) | 220.6 | 178.3 | 205.5 | 167.4 | 258.4 | 216.9 | 225.2 |
| out margin (uA) | -1.5 | 3.8 | 1.8 | 11.2 | -8.4 | -1.4 | -2.0 |
<!-- records:end -->

### Transimpedance at ss_hot_bcs

Every margin that `margins` prints holds at this crossing. The loss is therefore the gm·R budget of
the plan, and it falls on every stage:

- gain2 loses 1.38 dB (R_f at bcs, and the self-biased M5 at lower current).
- lshift loses 2.52 dB (its pair's gm on a tail mirrored from iref, times R_d at bcs).
- cml_buf loses 1.65 dB (the degenerated pre-driver and the output pair, both gm·R).

None of these currents follows rppd, so the gains move as gm·R with gm at slow MOS and 85 C and R
at bcs. The back end's linear range, which the jitter row needed, costs gain here. R_f at 3.3 kOhm
(for bandwidth with the drawn core) leaves tt at 76.28 dBOhm, and the crossing misses by 1.36 dB.

Tail currents that follow a V/R_ppd reference would take the passive share out of lshift and
cml_buf ("Design review", case B3). They are not built, and the miss is listed in
`signoff/pending`.

### Jitter at ff_cold_wcs

This crossing has the most gain (79.85 dBOhm). The "1" level reaches 211 mV of cml_buf's 258 mV
full switch, and the output's 1 dB window shrinks to ±13 uA about the balance point. The jitter is
110.8 ps, inside the row. The least-gain crossing (ss_hot_bcs) has the least opening, 63.5 mV.

## Levels and margins

<!-- records:levels -->
| Level (margins, schematic) | Half | tt | ss_cold_bcs | ff_hot_lv | ss_hot_bcs | ff_cold_wcs | sf_tt | fs_tt |
|---|---|---|---|---|---|---|---|---|
| g1 (V) | p | 0.757 | 0.881 | 0.583 | 0.778 | 0.699 | 0.809 | 0.707 |
| g1 (V) | n | 0.757 | 0.881 | 0.583 | 0.778 | 0.699 | 0.809 | 0.707 |
| d1 (V) | p | 0.659 | 0.674 | 0.569 | 0.639 | 0.665 | 0.690 | 0.628 |
| d1 (V) | n | 0.648 | 0.663 | 0.558 | 0.629 | 0.653 | 0.679 | 0.617 |
| x2 (V) | p | 0.627 | 0.666 | 0.534 | 0.629 | 0.619 | 0.659 | 0.596 |
| x2 (V) | n | 0.653 | 0.688 | 0.559 | 0.651 | 0.648 | 0.684 | 0.622 |
| d2 (V) | p | 0.382 | 0.477 | 0.225 | 0.368 | 0.349 | 0.426 | 0.340 |
| d2 (V) | n | 0.390 | 0.483 | 0.233 | 0.375 | 0.359 | 0.434 | 0.348 |
| Booster load Vsd (V) | p | 0.818 | 0.603 | 0.855 | 0.712 | 0.971 | 0.774 | 0.860 |
| Booster load Vsd (V) | n | 0.810 | 0.597 | 0.847 | 0.705 | 0.961 | 0.766 | 0.852 |
| M1 Vds - Vdsat (mV) | p | 190 | 170 | 154 | 153 | 222 | 201 | 180 |
| M1 Vds - Vdsat (mV) | n | 181 | 162 | 145 | 144 | 213 | 192 | 170 |
| IB Vds - Vdsat (mV) | p | 151 | 212 | 46 | 124 | 145 | 174 | 129 |
| IB Vds - Vdsat (mV) | n | 148 | 210 | 43 | 121 | 142 | 172 | 126 |
| Load Vsd - Vsdsat (mV) | p | 467 | 308 | 468 | 354 | 606 | 425 | 507 |
| Load Vsd - Vsdsat (mV) | n | 459 | 302 | 460 | 347 | 597 | 418 | 499 |
| I1 Vsd - Vsdsat (mV) | p | 231 | 110 | 174 | 96 | 363 | 201 | 261 |
| I1 Vsd - Vsdsat (mV) | n | 242 | 120 | 185 | 107 | 374 | 212 | 272 |
| IB (uA) | p | 290 | 289 | 287 | 287 | 292 | 290 | 290 |
| IB (uA) | n | 289 | 288 | 286 | 286 | 292 | 289 | 289 |
| I1 - IB (%) | p | -0.8 | -3.3 | -0.5 | -3.0 | 0.2 | -0.9 | -0.8 |
| I1 - IB (%) | n | -0.5 | -3.0 | -0.1 | -2.6 | 0.5 | -0.6 | -0.5 |
| lshift tail Vds (mV) |  | 226 | 199 | 215 | 209 | 251 | 229 | 222 |
| cml_buf tail Vds (mV) |  | 396 | 261 | 352 | 283 | 520 | 378 | 416 |
<!-- records:end -->

Every device that `margins` reports keeps the plan's 50 mV of Vds − Vdsat except IB at ff_hot_lv,
with 46 mV (`inp` half) and 43 mV (`inn` half). Fast MOS at 85 C gives the booster M2 its lowest
Vgs at its fixed 0.3 mA. `in` then falls near 0.26 V, under the plan's window of 0.32 to 0.42 V,
while IB's Vdsat rises. IB stays saturated and no row moves, but the plan's margin rule is missed
there (listed in `signoff/pending`).

The booster load keeps at least 0.60 V of Vsd (ss_cold_bcs), and I1 − IB stays within 3.3 % of IB.

## Loops

<!-- records:loops -->
| Loop (loop) | tt | ss_cold_bcs | ff_hot_lv | ss_hot_bcs | ff_cold_wcs | sf_tt | fs_tt |
|---|---|---|---|---|---|---|---|
| R_f, inp half (deg) | 94.8 | 95.3 | 98.1 | 97.5 | 94.2 | 95.8 | 93.9 |
| R_f, inn half (deg) | 92.1 | 92.4 | 94.0 | 92.8 | 93.2 | 93.1 | 91.1 |
| R_f crossover, inp half (MHz) | 455 | 428 | 407 | 389 | 498 | 456 | 456 |
| R_f crossover, inn half (MHz) | 540 | 507 | 488 | 470 | 580 | 542 | 541 |
| RGC, inp half (deg) | 91.3 | 92.8 | 96.8 | 98.4 | 86.7 | 91.0 | 91.3 |
| RGC, inn half (deg) | 94.4 | 98.2 | 100.9 | 104.7 | 87.7 | 94.0 | 94.5 |
| RGC crossover, inp half (MHz) | 456 | 413 | 366 | 321 | 588 | 462 | 456 |
| RGC crossover, inn half (MHz) | 683 | 594 | 545 | 452 | 892 | 693 | 682 |
<!-- records:end -->

The R_f and RGC loops keep at least 86 degrees at every crossing. The least margins are at
ff_cold_wcs, the crossing with the most gain, and at fs_tt.
