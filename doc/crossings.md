# Crossings

The locked corners move process, supply, temperature and passives together. The crossings below take
them apart: passives against transistors, fast and hot at the low supply, and the n/p skews. Each of
the whole circuit's short benches runs once at each crossing, outside CI, with tt beside them as the
reference. `make crossings` remakes this record: the tables are written by `python3 -m dhara.records
crossings`, and the text describes the run of the commit that holds them.

## Runs

Every figure comes from configuration `rgc_tia_records` (`signoff/records/rgc_tia_records.toml`,
which includes the locked configuration whole and adds the corners below), on the schematic netlists
of every block, with no mismatch. The benches are the locked decks `ac`, `noise`, `loop`, `power`
and `eye`, and `transfer` (`signoff/records/transfer.sp`, the DC sweep of the photocurrent described
in the mismatch record), each run named by bench and crossing.

| Crossing | MOS | vdd (V) | Temperature (C) | rppd and cap_cmim |
|---|---|---|---|---|
| ss_cold_bcs | ss | 1.08 | 0 | bcs |
| ff_hot_lv | ff | 1.08 | 85 | typ |
| ss_hot_bcs | ss | 1.08 | 85 | bcs |
| ff_cold_wcs | ff | 1.32 | 0 | wcs |
| sf_tt | sf | 1.2 | 27 | typ |
| fs_tt | fs | 1.2 | 27 | typ |

The HBT corner stays typical, since the circuit has no HBT. The eye is not a short bench, but it
takes about 30 s a run, so it runs too. The `psrr` and `eye1g25` benches were not run here.

## Rows

<!-- records:rows -->
| Row | Limit | tt | ss_cold_bcs | ff_hot_lv | ss_hot_bcs | ff_cold_wcs | sf_tt | fs_tt |
|---|---|---|---|---|---|---|---|---|
| zt_10mhz | >= 72 dBohm | 76.53 | 73.77 | 75.34 | **71.78, missed** | 78.06 | 76.39 | 76.80 |
| bw_3db | >= 550 MHz | 677 | 661 | 583 | 563 | 744 | 682 | 677 |
| peaking | <= 1.5 dB | 0.02 | 0.01 | 0.01 | 0.01 | 0.06 | 0.02 | 0.02 |
| noise_in | <= 0.5 uA | 0.419 | 0.419 | 0.461 | 0.480 | 0.393 | 0.420 | 0.418 |
| pm_rf_loop | >= 50 deg | 89.9 | 92.3 | 94.6 | 94.4 | 84.7 | 90.8 | 89.1 |
| pm_rgc_loop | >= 45 deg | 88.1 | 91.8 | 96.4 | 99.2 | 80.1 | 88.0 | 87.9 |
| startup | <= 1000 ns | 201 | 201 | 192 | 188 | 208 | 198 | 204 |
| power | <= 16 mW (at tt) | 11.99 | 9.39 | 10.83 | 9.71 | 14.86 | 11.86 | 12.14 |
| eye_open | >= 50 mV | 124.1 | 89.4 | 105.3 | 69.0 | 160.1 | 121.9 | 128.2 |
| eye_jitter | <= 176 ps | 124.4 | 94.7 | 111.8 | 72.7 | **203.2, missed** | 122.7 | 130.7 |
| function | <= 0 errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
<!-- records:end -->

Two rows are missed, each at one crossing:

- `zt_10mhz` gives 71.78 dBOhm at ss_hot_bcs against 72. The plan expected slow MOS at 85 C with
  fast passives to lose about 4.5 dB from tt; the `ac` bench measures 4.75 dB (76.53 at tt), and the
  DC transfer at 12 uA 4.66 dB.
- `eye_jitter` gives 203.2 ps at ff_cold_wcs against 176.

Every other row holds at every crossing. Power is a row at tt alone, so the other columns are
printed and not judged. The least bandwidth is 563 MHz (ss_hot_bcs, 2.4 % above the row), and the
largest noise 0.480 uA (ss_hot_bcs).

## Gain of each stage

<!-- records:stages -->
| Stage (transfer) | tt | ss_cold_bcs | ff_hot_lv | ss_hot_bcs | ff_cold_wcs | sf_tt | fs_tt |
|---|---|---|---|---|---|---|---|
| gain2 (kOhm) | 2.54 | 2.18 | 2.49 | 2.19 | 2.86 | 2.53 | 2.55 |
| gain2, change from tt (dB) | 0.00 | -1.32 | -0.18 | -1.30 | 1.04 | -0.03 | 0.03 |
| lshift (V/V) | 3.53 | 2.95 | 3.35 | 2.66 | 4.53 | 3.49 | 3.61 |
| lshift, change from tt (dB) | 0.00 | -1.56 | -0.46 | -2.48 | 2.16 | -0.09 | 0.18 |
| cml_buf (V/V) | 0.73 | 0.75 | 0.69 | 0.66 | 0.60 | 0.73 | 0.74 |
| cml_buf, change from tt (dB) | 0.00 | 0.19 | -0.56 | -0.89 | -1.73 | -0.01 | 0.05 |
| whole (kOhm) | 6.58 | 4.83 | 5.73 | 3.85 | 7.79 | 6.48 | 6.79 |
| whole, change from tt (dB) | 0.00 | -2.69 | -1.21 | -4.66 | 1.46 | -0.14 | 0.26 |
| lop 1 dB window (uA) | -41.3 to 40.7 | -40.7 to 40.9 | -47.6 to 47.2 | -50.7 to 51.1 | -35.9 to 35.4 | -40.8 to 40.3 | -41.3 to 40.5 |
| out 1 dB window (uA) | -12.6 to 12.6 | -16.1 to 16.2 | -14.8 to 14.9 | -21.1 to 21.4 | -8.0 to 8.0 | -12.6 to 12.6 | -12.2 to 12.2 |
| out at "0" / "1" (mV) | 22.7 / 145.8 | 14.7 / 104.5 | 18.1 / 124.6 | 10.8 / 82.7 | 41.0 / 198.2 | 22.3 / 143.4 | 23.8 / 150.9 |
| out full switch (mV) | 176.0 | 146.4 | 165.4 | 139.5 | 207.3 | 172.7 | 180.0 |
| out margin (uA) | -8.9 | -5.3 | -6.6 | -0.1 | -13.5 | -8.9 | -9.3 |
<!-- records:end -->

The stage gains are incremental, at the 12 uA average, from `transfer`: gain2 from the photocurrent
to `x2`, lshift from `x2` to `lop`, cml_buf from `lop` to the outputs.

**Transimpedance at ss_hot_bcs.** Every margin that `ac` prints holds at this crossing (levels
below), so the loss is the gm·R budget of the plan, and it falls on every stage:

- lshift loses 2.48 dB. Its gain is the pair's gm times R_d. rppd at bcs takes 0.92 dB, and a
  scratch copy of the `ac` deck at the crossing gives the pair (lshift `XM1`) 2.73 mS on 172 uA,
  against 3.15 mS on 181 uA at tt, with the tail at 414 uA against 462 uA.
- gain2 loses 1.30 dB: R_f at bcs takes 0.92 dB, and the self-biased stage runs M5 at 307 uA against
  466 uA at tt (same scratch copy), so A = gm5/gL and A/(1 + A) fall.
- cml_buf loses 0.89 dB: its tail carries 5.59 mA against 6.00 mA at tt, and the output pair's gm
  falls from 32.0 to 26.3 mS, while R_L ∥ 50 Ohm follows rppd only in part.

None of these currents follows rppd, so the gains move as gm·R with gm at slow MOS and 85 C and R at
bcs. The row misses by 0.22 dB because tt sits at 76.53 dBOhm, at the plan's 76.5 dB target, and the
crossing takes 0.25 dB more than the plan's 4.5.

**Jitter at ff_cold_wcs.** This crossing has the most gain (78.06 dBOhm, rppd at wcs and M5 at
688 uA), so the "1" level reaches 198 mV of cml_buf's 207 mV full switch, and the output's 1 dB
window shrinks to ±8 uA about the balance point. The back end compresses the "1" and not the "0",
and the duty-cycle distortion that follows moves the midline crossings. This is the mechanism of the
`eye_jitter` row in `signoff/pending`, at its worst here; the least-gain crossing (ss_hot_bcs) has
the least jitter, 72.7 ps. The opening holds at every crossing, 69.0 mV at least.

## Levels and margins

<!-- records:levels -->
| Level (ac) | Half | tt | ss_cold_bcs | ff_hot_lv | ss_hot_bcs | ff_cold_wcs | sf_tt | fs_tt |
|---|---|---|---|---|---|---|---|---|
| g1 (V) | p | 0.757 | 0.881 | 0.583 | 0.778 | 0.699 | 0.809 | 0.707 |
| g1 (V) | n | 0.757 | 0.881 | 0.583 | 0.778 | 0.699 | 0.809 | 0.707 |
| d1 (V) | p | 0.660 | 0.675 | 0.570 | 0.641 | 0.666 | 0.691 | 0.629 |
| d1 (V) | n | 0.647 | 0.664 | 0.558 | 0.629 | 0.653 | 0.678 | 0.616 |
| x2 (V) | p | 0.623 | 0.663 | 0.530 | 0.626 | 0.615 | 0.655 | 0.592 |
| x2 (V) | n | 0.654 | 0.689 | 0.560 | 0.652 | 0.649 | 0.685 | 0.623 |
| d2 (V) | p | 0.381 | 0.476 | 0.225 | 0.368 | 0.348 | 0.425 | 0.339 |
| d2 (V) | n | 0.389 | 0.483 | 0.233 | 0.374 | 0.359 | 0.434 | 0.347 |
| Booster load Vsd (V) | p | 0.819 | 0.604 | 0.855 | 0.712 | 0.972 | 0.775 | 0.861 |
| Booster load Vsd (V) | n | 0.811 | 0.597 | 0.847 | 0.706 | 0.961 | 0.766 | 0.853 |
| M1 Vds - Vdsat (mV) | p | 191 | 172 | 155 | 154 | 223 | 202 | 181 |
| M1 Vds - Vdsat (mV) | n | 180 | 162 | 144 | 145 | 212 | 191 | 170 |
| IB Vds - Vdsat (mV) | p | 151 | 212 | 46 | 124 | 145 | 174 | 129 |
| IB Vds - Vdsat (mV) | n | 148 | 210 | 43 | 121 | 142 | 172 | 126 |
| Load Vsd - Vsdsat (mV) | p | 467 | 308 | 468 | 354 | 607 | 426 | 508 |
| Load Vsd - Vsdsat (mV) | n | 459 | 302 | 460 | 348 | 597 | 418 | 499 |
| I1 Vsd - Vsdsat (mV) | p | 227 | 107 | 168 | 91 | 359 | 197 | 257 |
| I1 Vsd - Vsdsat (mV) | n | 239 | 118 | 181 | 103 | 372 | 209 | 269 |
| IB (uA) | p | 290 | 289 | 287 | 287 | 292 | 290 | 290 |
| IB (uA) | n | 289 | 288 | 286 | 286 | 292 | 289 | 289 |
| I1 - IB (%) | p | -0.8 | -2.9 | -0.5 | -2.7 | 0.1 | -0.9 | -0.8 |
| I1 - IB (%) | n | -0.6 | -2.6 | -0.2 | -2.3 | 0.3 | -0.6 | -0.6 |
| lshift tail Vds (mV) |  | 211 | 184 | 199 | 193 | 236 | 214 | 207 |
| cml_buf tail Vds (mV) |  | 408 | 270 | 361 | 291 | 535 | 389 | 427 |
<!-- records:end -->

Every device that `ac` reports keeps the plan's 50 mV of Vds − Vdsat except IB at ff_hot_lv, with
46 mV (`inp` half) and 43 mV (`inn` half). Fast MOS at 85 C gives the booster M2 its lowest Vgs at
its fixed 0.3 mA, so `in` falls to 0.264 V (scratch copy of the `ac` deck at the crossing), under
the plan's window of 0.32 to 0.42 V, while IB's Vdsat rises to 0.217 V. IB stays saturated, so no
row moves, but the plan's margin rule is missed there. The booster load keeps at least 0.60 V of Vsd
(ss_cold_bcs), and I1 − IB stays within 2.9 % of IB.

## Loops

<!-- records:loops -->
| Loop (loop) | tt | ss_cold_bcs | ff_hot_lv | ss_hot_bcs | ff_cold_wcs | sf_tt | fs_tt |
|---|---|---|---|---|---|---|---|
| R_f, inp half (deg) | 98.3 | 98.8 | 102.3 | 101.0 | 94.9 | 99.4 | 97.2 |
| R_f, inn half (deg) | 89.9 | 92.3 | 94.6 | 94.4 | 84.7 | 90.8 | 89.1 |
| R_f crossover, inp half (MHz) | 530 | 479 | 440 | 415 | 627 | 530 | 533 |
| R_f crossover, inn half (MHz) | 491 | 486 | 461 | 464 | 489 | 492 | 490 |
| RGC, inp half (deg) | 88.1 | 91.8 | 96.4 | 99.2 | 80.1 | 88.0 | 87.9 |
| RGC, inn half (deg) | 103.0 | 104.5 | 106.9 | 109.1 | 95.9 | 102.5 | 103.1 |
| RGC crossover, inp half (MHz) | 524 | 470 | 410 | 356 | 667 | 531 | 524 |
| RGC crossover, inn half (MHz) | 763 | 662 | 592 | 499 | 1091 | 778 | 760 |
<!-- records:end -->

The R_f and RGC loops keep at least 80 degrees at every crossing; the least margins are at
ff_cold_wcs, the crossing with the most gain.