# Output range under mismatch

There is no offset trim, and the photodiode sits on `inp` alone, so the outputs carry the
amplifier's own offset plus the 12 uA average photocurrent times the transimpedance. This record
(review case S1) measures both on fixed-seed mismatch samples and sets them against the linear range
of each stage. `make mismatch` remakes it: the tables below are written by `python3 -m dhara.records
mismatch`, and the text describes the run of the commit that holds them.

## Runs

Every figure below comes from configuration `rgc_tia_records`
(`signoff/records/rgc_tia_records.toml`, which includes the locked configuration whole), with the
drawn core's extraction (capacitance only) and the schematics of lshift, cml_buf and bias, at
ss_hot and ff_cold, with 12 mismatch samples a corner. Sample
k is the run with seed k, so a row names its run by configuration, bench, corner and sample. Three
benches run on every sample:

- `eye`, the locked 1 Gb/s PRBS-7 eye (19 uA peak-to-peak on a 12 uA average, `inp` only). The
  record takes opening, jitter, bit errors and midline from each run's `eye.dat` with `dhara.eye`,
  and stops if they differ from what the bench's post printed. The midline is the output's offset.
- `ac`, for the transimpedance at 10 MHz of the same sample.
- `transfer` (`signoff/records/transfer.sp`), a DC sweep of the photocurrent on `inp` from −80 to
  100 uA that writes the differential `x2`, `lop` and outputs. Its post prints, for each node, the
  balance point (the photocurrent at which the node reads zero), the node's offset with no
  photocurrent, its shift at 12 uA, its levels at 2.5 and 21.5 uA, and its 1 dB window: the
  photocurrent about the balance point over which the node's swing stays within 1 dB of the
  small-signal gain times the current. The margin is how far the "0" (2.5 uA) and "1" (21.5 uA) lie
  inside that window, the worse of the two. signoff runs no nominal transfer beside samples, so the
  nominal row comes from a run without samples.

A seed gives the same draw in all three decks: `x2` at 12 uA from `ac` and from `transfer` agree
within 1 uV in every run, and each eye's midline lies within 0.9 mV of the mean of the transfer's
"0" and "1" levels. Note that both corners use seeds 1 to 12, so their samples share their draws and
are not independent of each other.

## Eye on each sample

<!-- records:eye -->
| Corner | Sample | Opening (mV) | Jitter (ps) | Bit errors | Midline (mV) | Zt at 10 MHz (dBOhm) | Eye rows |
|---|---|---|---|---|---|---|---|
| ss_hot | nominal | 104.2 | 86.6 | 0 | 67.1 | 75.06 | holds |
| ss_hot | 1 (seed 1) | 91.5 | 111.2 | 0 | 97.8 | 73.91 | holds |
| ss_hot | 2 (seed 2) | 111.8 | 72.0 | 0 | 43.7 | 75.69 | holds |
| ss_hot | 3 (seed 3) | 123.6 | 42.7 | 0 | 3.8 | 76.60 | holds |
| ss_hot | 4 (seed 4) | 104.9 | 81.6 | 0 | 58.4 | 75.13 | holds |
| ss_hot | 5 (seed 5) | 107.8 | 70.9 | 0 | 40.5 | 75.37 | holds |
| ss_hot | 6 (seed 6) | 112.0 | 72.8 | 0 | 47.2 | 75.70 | holds |
| ss_hot | 7 (seed 7) | 116.2 | 58.1 | 0 | 31.3 | 76.03 | holds |
| ss_hot | 8 (seed 8) | 110.9 | 67.7 | 0 | 38.3 | 75.62 | holds |
| ss_hot | 9 (seed 9) | 105.6 | 88.3 | 0 | 67.4 | 75.19 | holds |
| ss_hot | 10 (seed 10) | 95.3 | 89.5 | 0 | 65.7 | 74.31 | holds |
| ss_hot | 11 (seed 11) | 113.9 | 72.1 | 0 | 49.1 | 75.87 | holds |
| ss_hot | 12 (seed 12) | 100.5 | 96.1 | 0 | 78.0 | 74.72 | holds |
| ff_cold | nominal | 125.1 | 54.4 | 0 | 80.3 | 76.64 | holds |
| ff_cold | 1 (seed 1) | 108.6 | 74.2 | 0 | 113.3 | 75.36 | holds |
| ff_cold | 2 (seed 2) | 135.8 | 39.5 | 0 | 51.7 | 77.38 | holds |
| ff_cold | 3 (seed 3) | 153.3 | 9.5 | 0 | -6.1 | 78.47 | holds |
| ff_cold | 4 (seed 4) | 127.6 | 48.5 | 0 | 66.9 | 76.83 | holds |
| ff_cold | 5 (seed 5) | 130.4 | 37.0 | 0 | 42.7 | 77.02 | holds |
| ff_cold | 6 (seed 6) | 135.5 | 40.6 | 0 | 53.7 | 77.34 | holds |
| ff_cold | 7 (seed 7) | 144.1 | 26.5 | 0 | 30.7 | 77.90 | holds |
| ff_cold | 8 (seed 8) | 136.1 | 33.9 | 0 | 39.6 | 77.39 | holds |
| ff_cold | 9 (seed 9) | 126.5 | 53.5 | 0 | 76.1 | 76.74 | holds |
| ff_cold | 10 (seed 10) | 114.2 | 54.0 | 0 | 71.4 | 75.87 | holds |
| ff_cold | 11 (seed 11) | 139.2 | 37.9 | 0 | 52.5 | 77.62 | holds |
| ff_cold | 12 (seed 12) | 115.7 | 66.7 | 0 | 103.4 | 75.89 | holds |
<!-- records:end -->

No sample closes, none errs and none misses the jitter limit: the least opening is 91.5 mV and the
largest jitter 111.2 ps (both ss_hot, sample 1), against 50 mV and 176 ps. The samples whose balance
point moves toward negative photocurrent (the offset adds to the "1", samples 1 and 12) lose
opening and gain jitter, and sample 3, whose offset goes the other way, gains opening and loses
jitter. The whole run holds the opening and the bit errors of these samples as project rows
(`eye_open_mismatch`, `function_mismatch`).

## Offset of each stage on each sample

<!-- records:offset -->
| Corner | Sample | Balance (uA) | Core (uA) | lshift (uA) | cml_buf (uA) | x2 (mV) | lop (mV) | out (mV) | out at "0" / "1" (mV) | out 1 dB window (uA) | lop margin (uA) | out margin (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | nominal | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 15.5 / 119.9 | -21.8 to 22.2 | 25.3 | 0.7 |
| ss_hot | 1 | -6.0 | -5.1 | -0.8 | -0.1 | -11.6 | 43.1 | 37.5 | 52.5 / 144.5 | -28.0 to 15.7 | 20.2 | -5.8 |
| ss_hot | 2 | 4.3 | 4.0 | -0.8 | 1.1 | 9.2 | -22.9 | -27.3 | -11.6 / 100.4 | -18.4 to 25.8 | 28.5 | 4.3 |
| ss_hot | 3 | 11.3 | 9.7 | 1.0 | 0.7 | 21.9 | -81.1 | -73.1 | -57.7 / 66.2 | -10.3 to 31.9 | 36.6 | 10.4 |
| ss_hot | 4 | 1.5 | 0.4 | 0.8 | 0.3 | 0.9 | -8.4 | -9.0 | 6.3 / 111.6 | -20.8 to 23.5 | 25.7 | 2.0 |
| ss_hot | 5 | 4.6 | 3.9 | 0.6 | 0.2 | 8.7 | -31.6 | -27.8 | -12.8 / 95.0 | -17.6 to 26.6 | 30.4 | 5.1 |
| ss_hot | 6 | 3.8 | 1.6 | 2.8 | -0.7 | 3.7 | -33.0 | -23.7 | -8.0 / 103.7 | -17.3 to 25.7 | 29.4 | 4.2 |
| ss_hot | 7 | 6.6 | 6.5 | 0.8 | -0.7 | 14.7 | -52.1 | -41.9 | -26.3 / 90.2 | -15.2 to 29.0 | 31.8 | 7.5 |
| ss_hot | 8 | 5.2 | 7.0 | -1.9 | 0.1 | 15.8 | -36.7 | -31.7 | -16.5 / 94.2 | -16.5 to 27.4 | 31.7 | 5.9 |
| ss_hot | 9 | 0.1 | 1.0 | 0.6 | -1.6 | 2.2 | -11.9 | -0.4 | 15.2 / 120.9 | -20.3 to 22.7 | 26.9 | 1.2 |
| ss_hot | 10 | -0.6 | 0.8 | -1.6 | 0.2 | 1.7 | 6.1 | 3.7 | 18.1 / 114.2 | -22.9 to 21.8 | 23.7 | 0.3 |
| ss_hot | 11 | 3.7 | 6.0 | -1.6 | -0.8 | 13.8 | -32.5 | -23.4 | -7.4 / 106.8 | -17.3 to 25.9 | 30.7 | 4.4 |
| ss_hot | 12 | -2.1 | -5.7 | 1.8 | 1.8 | -12.9 | 27.5 | 13.1 | 28.6 / 128.9 | -25.3 to 19.3 | 21.2 | -2.2 |
| ff_cold | nominal | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 19.0 / 143.5 | -20.1 to 20.0 | 26.9 | -1.5 |
| ff_cold | 1 | -5.5 | -4.6 | -0.8 | -0.1 | -9.2 | 42.3 | 42.0 | 60.3 / 168.4 | -25.7 to 14.0 | 22.1 | -7.5 |
| ff_cold | 2 | 4.4 | 4.4 | -0.9 | 1.0 | 8.8 | -26.5 | -34.1 | -15.0 / 120.2 | -16.5 to 23.9 | 30.2 | 2.4 |
| ff_cold | 3 | 12.7 | 11.3 | 0.9 | 0.6 | 22.5 | -99.4 | -100.0 | -81.8 / 70.7 | -6.8 to 31.2 | 40.2 | 9.3 |
| ff_cold | 4 | 1.9 | 0.9 | 0.8 | 0.2 | 1.9 | -13.2 | -14.6 | 4.2 / 131.4 | -18.6 to 21.9 | 27.6 | 0.4 |
| ff_cold | 5 | 5.4 | 4.5 | 0.7 | 0.2 | 9.0 | -39.2 | -39.2 | -21.3 / 108.4 | -15.2 to 25.3 | 32.8 | 3.8 |
| ff_cold | 6 | 4.1 | 1.6 | 3.2 | -0.6 | 3.2 | -37.6 | -31.7 | -12.6 / 121.8 | -15.3 to 23.9 | 31.7 | 2.4 |
| ff_cold | 7 | 7.6 | 7.4 | 0.9 | -0.7 | 14.8 | -62.9 | -59.2 | -40.2 / 103.3 | -12.5 to 27.8 | 34.2 | 6.3 |
| ff_cold | 8 | 6.1 | 8.1 | -2.0 | 0.0 | 16.1 | -47.1 | -45.5 | -27.1 / 108.1 | -13.8 to 26.1 | 34.4 | 4.6 |
| ff_cold | 9 | 0.6 | 1.4 | 0.6 | -1.4 | 2.7 | -15.7 | -4.7 | 14.2 / 139.9 | -18.4 to 20.9 | 29.2 | -0.6 |
| ff_cold | 10 | 0.3 | 1.9 | -1.8 | 0.2 | 3.8 | -0.9 | -2.2 | 15.0 / 129.3 | -20.3 to 20.7 | 25.8 | -0.8 |
| ff_cold | 11 | 4.5 | 6.9 | -1.7 | -0.7 | 13.9 | -40.9 | -35.4 | -15.9 / 122.8 | -15.0 to 24.4 | 33.1 | 2.9 |
| ff_cold | 12 | -3.7 | -7.2 | 1.9 | 1.6 | -14.3 | 40.1 | 28.5 | 47.2 / 161.9 | -24.9 to 15.7 | 21.0 | -5.8 |
<!-- records:end -->

Balance is the photocurrent at which the outputs read zero, which is the amplifier's offset referred
to its input. Core, lshift and cml_buf split it by stage: the core's share is the balance point of
`x2`, lshift's is that of `lop` less that of `x2`, and cml_buf's is that of the outputs less that of
`lop`. The three mV columns are the differential at each node with no photocurrent.

## Offset budget

<!-- records:budget -->
| Corner | Stage (node) | Own offset, rms (uA) | Own offset, worst (uA) | Offset at node, rms (mV) | 12 uA shift at node (mV) | 1 dB range at node (mV) | Full switch, nominal / least (mV) | Margin, nominal (uA) | Margin, worst sample (uA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | RGC input and gain2 (x2) | 5.13 | 9.67 | 11.6 | -27.3 | past the sweep |  | >= 78.5 | >= 78.5 |
| ss_hot | lshift (lop) | 1.43 | 2.84 | 37.8 | 85.8 | -293.5 to 300.5 |  | 25.3 | 20.2 |
| ss_hot | cml_buf (out) | 0.88 | 1.79 | 32.2 | 72.1 | -120.9 to 123.1 | 205.8 / 193.7 | 0.7 | -5.8 |
| ff_cold | RGC input and gain2 (x2) | 5.90 | 11.28 | 11.7 | -23.9 | past the sweep |  | >= 78.5 | >= 78.5 |
| ff_cold | lshift (lop) | 1.53 | 3.16 | 45.8 | 91.5 | -336.7 to 331.0 |  | 26.9 | 21.0 |
| ff_cold | cml_buf (out) | 0.78 | 1.61 | 44.1 | 87.5 | -136.3 to 135.8 | 229.7 / 212.7 | -1.5 | -7.5 |
<!-- records:end -->

The hand budget below, from the kit's mismatch parameters, was made for the first back end, and it
agrees with the spread of the samples within a factor of 1.5 for the RGC input and gain2. The kit
gives a threshold sigma of 3.9 mV·um (nMOS) and 2.2 mV·um (pMOS) over the root of the gate area,
and 1.5 % of sheet resistance for each rppd with 0.01 um on its width and length. One sigma,
referred to the input at ss_hot, by hand:

| Stage | Largest terms | Sigma (uA) | Samples, rms (uA) |
|---|---|---|---|
| RGC input and gain2 | IB of each half (1.0 mV at gm/ID 10, 2.9 uA a half), M5 pair (4.7 mV at `x2`, 1.8 uA), I1 (0.5 uA a half) | 4.5 | 5.1 |
| lshift | pair (1.7 mV, 0.6 uA), R_d (1.8 % each on 0.19 V, 0.55 uA), bleeds (0.1 uA) | 0.85 | 1.4 |
| cml_buf | pre-driver pair (0.37 uA), R_L through the termination (0.32 uA), R_p (0.27 uA), output pair (0.17 uA) | 0.6 | 0.9 |

A current error in IB or I1 of one half enters `d1` exactly as photocurrent does, and the
common-mode loop removes only the part common to both halves, so IB's mismatch dominates. With R_f
at 3.3 kOhm the same current error is a larger share of the core's offset in uA than before. Twelve
samples fix an rms to about 20 %.

The stages compare as follows at ss_hot (ff_cold in parentheses):

- gain2 is linear past the sweep (±78 uA), so `x2` is never the limit.
- lshift keeps the "1" 25.3 uA (26.9 uA) inside its ±46 uA (±49 uA) window with no mismatch, and
  20.2 uA (21.0 uA) in the worst sample.
- cml_buf limits. Its 1 dB window is ±22 uA (±20 uA) about the balance point, so the "1" lies
  0.7 uA inside it (1.5 uA past it) with no mismatch, and 5.8 uA (7.5 uA) past it in the worst
  sample. The 12 uA average alone moves the outputs by 72 mV (88 mV), and the mismatch by 32 mV
  (44 mV) rms more. The eye holds because the back end's linear range now reaches close to the "1";
  the offset-cancellation loop of later work would bring the "1" well inside it.
