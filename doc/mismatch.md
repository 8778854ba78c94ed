# Output range under mismatch

There is no offset trim, and the photodiode sits on `inp` alone. The offset-cancellation loop takes
the 12 uA average photocurrent and the amplifier's own offset out at `d1`, so the outputs sit within
a few mV of balance. This record ("Design review", case S1) measures what is left on fixed-seed
mismatch samples and sets the data's levels against the linear range of each stage.

`make mismatch` remakes the record. The tables are written by `python3 -m dhara.records mismatch`,
and the text describes the run of the commit that holds them.

## Runs

Every figure below comes from configuration `rgc_tia_records`
(`signoff/records/rgc_tia_records.toml`, which includes the locked configuration whole). The core
is the drawn core's extraction (capacitance only), and lshift, cml_buf, bias and offset_loop are
their schematics. The runs are at ss_hot and ff_cold, with 12 mismatch samples a corner. Sample k
is the run with seed k, so a row names its run by configuration, bench, corner and sample. Three
benches run on every sample:

- `eye`, the locked 1 Gb/s PRBS-7 eye (19 uA peak-to-peak on a 12 uA average, `inp` only). The
  record takes opening, jitter, bit errors and midline from each run's `eye.dat` with `dhara.eye`,
  and stops if they differ from what the bench's post printed. The midline is the output's offset.
- `ac`, for the transimpedance at 10 MHz of the same sample.
- `transfer` (`signoff/records/transfer.sp`), a DC sweep of the photocurrent on `inp` from −80 to
  100 uA that writes the differential `x2`, `lop` and outputs.

A closed loop would null the DC transfer, so `transfer` holds the offset loop for the sweep, with
its sink gates at their operating point with 12 uA. The sweep then shows each stage about the
data's own average. Its post prints these figures for each node:

- the balance point, the photocurrent at which the node reads zero
- the node's offset with no photocurrent, and its shift at 12 uA
- its levels at 2.5 and 21.5 uA
- its 1 dB window, the photocurrent about the balance point over which the node's swing stays
  within 1 dB of the small-signal gain times the current

The margin is how far the "0" (2.5 uA) and "1" (21.5 uA) lie inside that window, the worse of the
two. signoff runs no nominal transfer beside samples, so the nominal row comes from a run without
samples.

A seed gives the same draw in all three decks. `x2` at 12 uA from `ac` and from `transfer` agree
within 1 uV in every run, and each eye's midline lies within 0.9 mV of the mean of the transfer's
"0" and "1" levels. Note that both corners use seeds 1 to 12, so their samples share their draws and
are not independent of each other.

## Eye on each sample

<!-- records:eye -->
| Corner | Sample | Opening (mV) | Jitter (ps) | Bit errors | Midline (mV) | Zt at 10 MHz (dBOhm) | Eye rows |
|---|---|---|---|---|---|---|---|
| ss_hot | nominal | 114.0 | 41.5 | 0 | 1.5 | 76.08 | holds |
| ss_hot | 1 (seed 1) | 114.9 | 41.7 | 0 | -0.4 | 76.16 | holds |
| ss_hot | 2 (seed 2) | 114.5 | 44.4 | 0 | -1.0 | 76.14 | holds |
| ss_hot | 3 (seed 3) | 108.7 | 43.3 | 0 | 1.5 | 75.67 | holds |
| ss_hot | 4 (seed 4) | 115.7 | 43.1 | 0 | 1.4 | 76.22 | holds |
| ss_hot | 5 (seed 5) | 110.0 | 42.2 | 0 | 0.4 | 75.75 | holds |
| ss_hot | 6 (seed 6) | 112.8 | 41.8 | 0 | 3.9 | 75.97 | holds |
| ss_hot | 7 (seed 7) | 114.6 | 43.7 | 0 | -0.2 | 76.15 | holds |
| ss_hot | 8 (seed 8) | 117.6 | 42.3 | 0 | 3.4 | 76.35 | holds |
| ss_hot | 9 (seed 9) | 112.8 | 41.8 | 0 | 2.7 | 75.99 | holds |
| ss_hot | 10 (seed 10) | 110.1 | 43.5 | 0 | -0.5 | 75.78 | holds |
| ss_hot | 11 (seed 11) | 108.8 | 44.0 | 0 | 3.7 | 75.66 | holds |
| ss_hot | 12 (seed 12) | 108.9 | 41.7 | 0 | 2.6 | 75.66 | holds |
| ff_cold | nominal | 136.8 | 26.9 | 0 | 0.8 | 78.06 | holds |
| ff_cold | 1 (seed 1) | 137.8 | 26.1 | 0 | -0.9 | 78.10 | holds |
| ff_cold | 2 (seed 2) | 137.4 | 27.0 | 0 | -1.5 | 78.12 | holds |
| ff_cold | 3 (seed 3) | 128.0 | 28.5 | 0 | 0.9 | 77.38 | holds |
| ff_cold | 4 (seed 4) | 139.4 | 29.1 | 0 | 0.4 | 78.24 | holds |
| ff_cold | 5 (seed 5) | 131.4 | 25.9 | 0 | -0.6 | 77.62 | holds |
| ff_cold | 6 (seed 6) | 136.6 | 27.0 | 0 | 2.8 | 78.02 | holds |
| ff_cold | 7 (seed 7) | 137.6 | 26.5 | 0 | -0.6 | 78.09 | holds |
| ff_cold | 8 (seed 8) | 141.3 | 27.0 | 0 | 2.3 | 78.35 | holds |
| ff_cold | 9 (seed 9) | 135.0 | 26.6 | 0 | 2.0 | 77.91 | holds |
| ff_cold | 10 (seed 10) | 130.6 | 26.3 | 0 | -1.1 | 77.64 | holds |
| ff_cold | 11 (seed 11) | 129.6 | 28.4 | 0 | 3.0 | 77.51 | holds |
| ff_cold | 12 (seed 12) | 129.6 | 25.6 | 0 | 1.9 | 77.51 | holds |
<!-- records:end -->

No sample closes, none errs and none misses the jitter limit. The least opening is 108.7 mV
(ss_hot, sample 3) and the largest jitter 44.4 ps (ss_hot, sample 2), against 50 mV and 176 ps.
Every midline lies within 4 mV of zero, so the samples no longer differ by their offset. The opening
spreads by 9 mV at ss_hot (17 mV at ff_cold) through each sample's transimpedance alone. Before the
loop the same samples spread from 91.5 to 123.6 mV, with jitter up to 111.2 ps.

The whole run holds the opening and the bit errors of these samples as project rows
(`eye_open_mismatch`, `function_mismatch`), and the outputs' residual offset as `offset_residual`.

## Offset of each stage on each sample

Balance is the photocurrent at which the outputs read zero with the loop held at its 12 uA point.
It is 12 uA less the residual offset referred to the input. The Core, lshift and cml_buf columns
split it by stage:

- the core's share is the balance point of `x2`
- lshift's share is the balance point of `lop` less that of `x2`
- cml_buf's share is the balance point of the outputs less that of `lop`

The core's share holds the loop's correction, 12 uA plus the core's own offset. The back end's
shares are the back end's own offsets, which the loop corrects at `d1` as well. The three mV
columns are the differential at each node with no photocurrent, so they are mostly the 12 uA
shift.

<!-- records:offset -->
| Corner | Sample | Balance (uA) | Core (uA) | lshift (uA) | cml_buf (uA) | x2 (mV) | lop (mV) | out (mV) | out at "0" / "1" (mV) | out 1 dB window (uA) | lop margin (uA) | out margin (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | nominal | 11.7 | 11.7 | 0.0 | 0.0 | 26.2 | -82.7 | -69.5 | -55.4 / 58.9 | -10.3 to 34.1 | 36.7 | 12.6 |
| ss_hot | 1 | 12.0 | 11.9 | -0.2 | 0.3 | 26.8 | -83.8 | -72.0 | -57.8 / 57.6 | -9.5 to 34.3 | 36.3 | 12.0 |
| ss_hot | 2 | 12.1 | 13.6 | -0.9 | -0.6 | 30.8 | -90.4 | -72.4 | -58.3 / 57.0 | -9.4 to 34.7 | 35.8 | 11.9 |
| ss_hot | 3 | 11.7 | 10.1 | 1.5 | 0.1 | 22.7 | -79.9 | -66.3 | -52.8 / 56.2 | -10.7 to 33.5 | 36.4 | 12.0 |
| ss_hot | 4 | 11.7 | 12.2 | -1.3 | 0.8 | 27.4 | -77.9 | -70.8 | -56.4 / 59.7 | -10.8 to 33.3 | 37.0 | 11.8 |
| ss_hot | 5 | 11.9 | 13.3 | -1.6 | 0.2 | 29.7 | -81.2 | -67.7 | -54.1 / 55.5 | -10.8 to 34.1 | 36.3 | 12.6 |
| ss_hot | 6 | 11.3 | 11.4 | -0.1 | 0.0 | 25.3 | -77.1 | -66.5 | -52.3 / 60.7 | -11.5 to 34.4 | 36.4 | 12.9 |
| ss_hot | 7 | 12.0 | 10.2 | 1.4 | 0.5 | 22.6 | -81.5 | -71.4 | -57.3 / 57.4 | -9.8 to 34.5 | 37.0 | 12.3 |
| ss_hot | 8 | 11.4 | 11.9 | -0.7 | 0.3 | 26.4 | -80.4 | -69.9 | -55.3 / 62.6 | -10.4 to 33.3 | 36.8 | 11.8 |
| ss_hot | 9 | 11.5 | 9.9 | 1.5 | 0.1 | 22.1 | -78.9 | -67.4 | -53.5 / 59.4 | -10.6 to 34.5 | 36.8 | 13.0 |
| ss_hot | 10 | 12.0 | 10.7 | 1.1 | 0.3 | 24.2 | -81.8 | -69.2 | -55.6 / 55.1 | -10.4 to 34.8 | 35.8 | 12.9 |
| ss_hot | 11 | 11.3 | 10.0 | 1.1 | 0.1 | 22.5 | -76.3 | -64.3 | -50.6 / 58.5 | -11.7 to 33.5 | 35.5 | 12.0 |
| ss_hot | 12 | 11.5 | 13.7 | -1.1 | -1.1 | 30.6 | -86.9 | -64.9 | -51.5 / 57.5 | -10.0 to 35.3 | 34.4 | 12.5 |
| ff_cold | nominal | 11.9 | 11.9 | 0.0 | 0.0 | 23.5 | -90.0 | -86.2 | -69.1 / 71.0 | -8.2 to 31.9 | 38.5 | 10.4 |
| ff_cold | 1 | 12.1 | 12.0 | -0.2 | 0.3 | 23.9 | -90.7 | -88.2 | -71.1 / 69.8 | -7.7 to 32.0 | 38.7 | 10.2 |
| ff_cold | 2 | 12.2 | 13.7 | -1.0 | -0.5 | 27.3 | -96.8 | -88.8 | -71.7 / 69.3 | -7.7 to 32.3 | 39.0 | 10.2 |
| ff_cold | 3 | 11.8 | 10.3 | 1.5 | 0.0 | 20.4 | -86.5 | -79.9 | -63.9 / 66.1 | -8.8 to 31.6 | 37.8 | 10.1 |
| ff_cold | 4 | 11.9 | 12.3 | -1.2 | 0.8 | 24.6 | -85.9 | -88.5 | -71.0 / 72.0 | -8.6 to 31.1 | 38.3 | 9.6 |
| ff_cold | 5 | 12.0 | 13.7 | -1.9 | 0.2 | 27.0 | -88.3 | -83.5 | -67.1 / 66.4 | -8.6 to 32.0 | 38.2 | 10.5 |
| ff_cold | 6 | 11.6 | 11.7 | -0.1 | 0.0 | 23.2 | -85.2 | -84.2 | -66.9 / 72.8 | -9.1 to 32.2 | 37.4 | 10.7 |
| ff_cold | 7 | 12.1 | 10.1 | 1.5 | 0.5 | 19.8 | -87.5 | -87.5 | -70.5 / 69.9 | -7.8 to 32.2 | 38.9 | 10.3 |
| ff_cold | 8 | 11.7 | 12.2 | -0.8 | 0.2 | 24.1 | -88.8 | -87.8 | -70.0 / 74.7 | -8.3 to 31.1 | 39.8 | 9.6 |
| ff_cold | 9 | 11.7 | 10.0 | 1.6 | 0.1 | 19.9 | -86.2 | -83.5 | -66.7 / 71.2 | -8.5 to 32.4 | 37.9 | 10.9 |
| ff_cold | 10 | 12.1 | 10.7 | 1.3 | 0.2 | 21.3 | -88.3 | -84.2 | -67.8 / 66.0 | -8.7 to 32.7 | 37.0 | 11.2 |
| ff_cold | 11 | 11.5 | 10.2 | 1.2 | 0.1 | 20.3 | -83.2 | -79.4 | -63.0 / 69.0 | -9.7 to 31.4 | 36.4 | 9.9 |
| ff_cold | 12 | 11.7 | 13.9 | -1.1 | -1.1 | 27.5 | -93.7 | -79.8 | -63.7 / 68.2 | -8.2 to 33.1 | 36.8 | 10.7 |
<!-- records:end -->

## Offset budget

<!-- records:budget -->
| Corner | Stage (node) | Own offset, rms (uA) | Own offset, worst (uA) | Offset at node, rms (mV) | 12 uA shift at node (mV) | 1 dB range at node (mV) | Full switch, nominal / least (mV) | Margin, nominal (uA) | Margin, worst sample (uA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | RGC input and gain2 (x2) | 11.65 | 13.71 | 26.1 | -26.9 | past the sweep |  | >= 78.5 | >= 78.5 |
| ss_hot | lshift (lop) | 1.14 | -1.62 | 81.4 | 84.8 | -291.9 to 299.7 |  | 36.7 | 34.4 |
| ss_hot | cml_buf (out) | 0.49 | -1.12 | 68.6 | 71.4 | -120.5 to 122.9 | 205.9 / 195.6 | 12.6 | 11.8 |
| ff_cold | RGC input and gain2 (x2) | 11.82 | 13.91 | 23.5 | -23.8 | past the sweep |  | >= 78.5 | >= 78.5 |
| ff_cold | lshift (lop) | 1.23 | -1.86 | 88.5 | 91.1 | -333.8 to 327.8 |  | 38.5 | 36.4 |
| ff_cold | cml_buf (out) | 0.46 | -1.06 | 84.7 | 87.2 | -135.7 to 135.2 | 229.7 / 214.1 | 10.4 | 9.6 |
<!-- records:end -->

The hand budget below, from the kit's mismatch parameters, was made for the first back end. With
the loop held, the budget table's core column holds the loop's 12 uA correction. About the nominal
sample the core's own offset spans -1.8 to +2.0 uA (ss_hot). This is less than the hand budget's
sigma, because the loop's correction was set on each sample's own offset before the sweep. lshift
(1.1 uA rms against 0.85) and cml_buf (0.5 against 0.6) agree with the hand budget within a factor
of 1.5.

The kit gives a threshold sigma of 3.9 mV·um (nMOS) and 2.2 mV·um (pMOS) over the root of the gate
area, and 1.5 % of sheet resistance for each rppd with 0.01 um on its width and length. One sigma,
referred to the input at ss_hot, by hand:

| Stage | Largest terms | Sigma (uA) | Samples, rms (uA) |
|---|---|---|---|
| RGC input and gain2 | IB of each half (1.0 mV at gm/ID 10, 2.9 uA a half), M5 pair (4.7 mV at `x2`, 1.8 uA), I1 (0.5 uA a half) | 4.5 | 5.1 |
| lshift | pair (1.7 mV, 0.6 uA), R_d (1.8 % each on 0.19 V, 0.55 uA), bleeds (0.1 uA) | 0.85 | 1.4 |
| cml_buf | pre-driver pair (0.37 uA), R_L through the termination (0.32 uA), R_p (0.27 uA), output pair (0.17 uA) | 0.6 | 0.9 |

A current error in IB or I1 of one half enters `d1` just as photocurrent does. The common-mode
loop removes only the part common to both halves, so IB's mismatch dominates. With R_f at 3.3 kOhm
the same current error is a larger share of the core's offset in uA than before. Twelve samples fix
an rms to about 20 %.

The stages compare as follows at ss_hot (ff_cold in parentheses), with the loop held at its
12 uA point:

- gain2 is linear past the sweep (±78 uA), so `x2` is never the limit.
- lshift keeps the "1" 36.7 uA (38.5 uA) inside its window with no mismatch, and 34.4 uA (36.4 uA)
  in the worst sample.
- cml_buf still limits first, but its 1 dB window now stands about the average. The "1" lies
  12.6 uA (10.4 uA) inside it with no mismatch and 11.8 uA (9.6 uA) inside in the worst sample.
  Before the loop it lay 0.7 uA inside (1.5 uA past) with no mismatch and 5.8 uA (7.5 uA) past
  in the worst sample.
