# Output range under mismatch

There is no offset trim, and the photodiode sits on `inp` alone, so the outputs carry the
amplifier's own offset plus the 12 uA average photocurrent times the transimpedance. This record
(review case S1) measures both on fixed-seed mismatch samples and sets them against the linear range
of each stage. `make mismatch` remakes it: the tables below are written by `python3 -m dhara.records
mismatch`, and the text describes the run of the commit that holds them.

## Runs

Every figure below comes from configuration `rgc_tia_records`
(`signoff/records/rgc_tia_records.toml`, which includes the locked configuration whole), on the
schematic netlists of every block, at ss_hot and ff_cold, with 12 mismatch samples a corner. Sample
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
| ss_hot | nominal | 110.0 | 136.8 | 0 | 74.7 | 75.65 | holds |
| ss_hot | 1 (seed 1) | 110.6 | 143.6 | 0 | 80.8 | 75.58 | holds |
| ss_hot | 2 (seed 2) | 93.8 | 155.2 | 0 | 88.6 | 74.27 | holds |
| ss_hot | 3 (seed 3) | 108.1 | 137.0 | 0 | 69.2 | 75.64 | holds |
| ss_hot | 4 (seed 4) | 82.9 | 190.1 | 0 | 103.6 | 73.01 | miss: eye_jitter |
| ss_hot | 5 (seed 5) | 97.9 | 165.1 | 0 | 91.9 | 74.49 | holds |
| ss_hot | 6 (seed 6) | 113.9 | 126.8 | 0 | 67.5 | 76.02 | holds |
| ss_hot | 7 (seed 7) | 85.2 | 170.9 | 0 | 96.7 | 73.31 | holds |
| ss_hot | 8 (seed 8) | 101.6 | 137.9 | 0 | 73.3 | 75.00 | holds |
| ss_hot | 9 (seed 9) | 92.1 | 168.6 | 0 | 96.5 | 73.92 | holds |
| ss_hot | 10 (seed 10) | 135.7 | 106.5 | 0 | 54.3 | 77.60 | holds |
| ss_hot | 11 (seed 11) | 89.6 | 172.4 | 0 | 96.2 | 73.73 | holds |
| ss_hot | 12 (seed 12) | 81.7 | 170.5 | 0 | 100.0 | 72.91 | holds |
| ff_cold | nominal | 128.2 | 102.2 | 0 | 86.7 | 76.82 | holds |
| ff_cold | 1 (seed 1) | 118.7 | 114.9 | 0 | 102.0 | 76.01 | holds |
| ff_cold | 2 (seed 2) | 103.7 | 121.0 | 0 | 106.1 | 74.79 | holds |
| ff_cold | 3 (seed 3) | 125.4 | 104.3 | 0 | 79.7 | 76.63 | holds |
| ff_cold | 4 (seed 4) | 88.7 | 149.4 | 0 | 121.9 | 73.28 | holds |
| ff_cold | 5 (seed 5) | 108.2 | 128.3 | 0 | 108.8 | 75.11 | holds |
| ff_cold | 6 (seed 6) | 137.1 | 88.6 | 0 | 72.6 | 77.55 | holds |
| ff_cold | 7 (seed 7) | 91.3 | 132.5 | 0 | 115.7 | 73.58 | holds |
| ff_cold | 8 (seed 8) | 118.1 | 101.2 | 0 | 83.4 | 76.10 | holds |
| ff_cold | 9 (seed 9) | 95.0 | 136.6 | 0 | 119.5 | 73.90 | holds |
| ff_cold | 10 (seed 10) | 170.3 | 63.7 | 0 | 49.1 | 79.62 | holds |
| ff_cold | 11 (seed 11) | 98.5 | 131.3 | 0 | 111.0 | 74.27 | holds |
| ff_cold | 12 (seed 12) | 84.1 | 135.3 | 0 | 121.2 | 72.84 | holds |
<!-- records:end -->

No sample closes and none errs: the least opening is 81.7 mV (ss_hot, sample 12), against 50 mV. One
sample misses the jitter limit: ss_hot sample 4 gives 190.1 ps against 176 ps, and five more at
ss_hot lie between 165 and 173 ps. The opening is set by DC compression, not by intersymbol
interference, since it lies within 2.5 mV of the transfer's "1" level less its "0" level in every
run. The samples whose balance point moves toward negative photocurrent (the offset adds to the "1")
lose opening and gain jitter, and sample 10, whose offset goes the other way, gains opening and
loses jitter.

## Offset of each stage on each sample

<!-- records:offset -->
| Corner | Sample | Balance (uA) | Core (uA) | lshift (uA) | cml_buf (uA) | x2 (mV) | lop (mV) | out (mV) | out at "0" / "1" (mV) | out 1 dB window (uA) | lop margin (uA) | out margin (uA) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_hot | nominal | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 19.4 / 130.3 | -13.8 to 14.0 | 19.7 | -7.5 |
| ss_hot | 1 | -0.8 | -1.5 | 0.8 | -0.1 | -4.0 | 5.7 | 6.3 | 26.1 / 136.1 | -14.1 to 13.2 | 19.2 | -8.3 |
| ss_hot | 2 | -3.1 | -2.4 | 0.0 | -0.8 | -6.4 | 19.7 | 22.7 | 40.7 / 136.5 | -16.8 to 11.8 | 16.3 | -9.7 |
| ss_hot | 3 | 0.6 | -0.4 | 0.8 | 0.3 | -1.2 | -2.9 | -4.8 | 14.2 / 124.5 | -13.1 to 14.2 | 19.7 | -7.3 |
| ss_hot | 4 | -5.6 | -4.1 | -1.0 | -0.5 | -11.0 | 46.3 | 43.5 | 61.4 / 145.4 | -18.9 to 8.2 | 16.3 | -13.3 |
| ss_hot | 5 | -3.0 | -4.6 | 1.7 | 0.0 | -12.4 | 26.3 | 23.4 | 42.7 / 141.2 | -16.5 to 10.6 | 16.1 | -10.9 |
| ss_hot | 6 | 1.2 | 2.0 | -0.8 | 0.0 | 5.5 | -10.9 | -9.3 | 10.0 / 125.3 | -12.5 to 15.2 | 21.7 | -6.3 |
| ss_hot | 7 | -4.9 | -3.4 | -1.5 | 0.1 | -9.2 | 42.2 | 35.9 | 53.3 / 139.8 | -19.1 to 9.2 | 14.8 | -12.3 |
| ss_hot | 8 | -0.5 | -1.4 | 0.4 | 0.5 | -3.8 | 8.5 | 3.5 | 21.8 / 125.0 | -15.5 to 13.3 | 17.6 | -8.2 |
| ss_hot | 9 | -4.1 | -5.6 | 1.6 | -0.2 | -15.0 | 34.5 | 31.7 | 50.2 / 142.8 | -18.1 to 9.6 | 16.2 | -11.9 |
| ss_hot | 10 | 4.1 | 2.4 | 2.3 | -0.6 | 6.4 | -42.2 | -34.0 | -13.3 / 122.8 | -9.3 to 17.6 | 24.2 | -3.9 |
| ss_hot | 11 | -4.3 | -4.6 | 0.8 | -0.5 | -12.5 | 33.3 | 32.7 | 50.9 / 141.4 | -18.1 to 9.6 | 15.4 | -11.9 |
| ss_hot | 12 | -5.8 | -6.3 | 0.3 | 0.2 | -16.9 | 50.0 | 41.6 | 58.4 / 141.4 | -19.7 to 9.0 | 13.0 | -12.5 |
| ff_cold | nominal | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 | 23.4 / 150.9 | -12.6 to 12.6 | 22.2 | -8.9 |
| ff_cold | 1 | -2.1 | -2.9 | 0.9 | -0.1 | -6.7 | 18.4 | 20.4 | 43.9 / 161.4 | -14.3 to 10.5 | 20.7 | -11.0 |
| ff_cold | 2 | -3.9 | -3.2 | 0.0 | -0.7 | -7.5 | 28.0 | 34.0 | 55.0 / 157.9 | -16.6 to 9.6 | 17.6 | -11.9 |
| ff_cold | 3 | 0.5 | -0.6 | 0.8 | 0.3 | -1.4 | -2.3 | -4.5 | 18.1 / 142.5 | -12.0 to 12.9 | 22.3 | -8.6 |
| ff_cold | 4 | -6.2 | -4.6 | -1.1 | -0.5 | -10.8 | 54.4 | 57.5 | 78.2 / 166.2 | -18.3 to 6.1 | 18.2 | -15.4 |
| ff_cold | 5 | -3.5 | -5.3 | 1.8 | 0.0 | -12.4 | 32.3 | 32.9 | 55.7 / 162.9 | -15.9 to 8.8 | 18.1 | -12.7 |
| ff_cold | 6 | 2.0 | 3.0 | -0.9 | 0.0 | 7.0 | -18.7 | -18.7 | 4.6 / 141.5 | -10.6 to 14.6 | 24.9 | -6.9 |
| ff_cold | 7 | -5.8 | -4.1 | -1.7 | 0.0 | -9.7 | 51.8 | 50.7 | 70.7 / 161.3 | -18.9 to 7.0 | 16.0 | -14.5 |
| ff_cold | 8 | -0.4 | -1.3 | 0.4 | 0.5 | -3.1 | 7.7 | 3.3 | 24.9 / 142.7 | -14.3 to 12.2 | 20.0 | -9.3 |
| ff_cold | 9 | -5.6 | -7.2 | 1.8 | -0.2 | -16.7 | 49.4 | 51.7 | 72.9 / 166.9 | -18.3 to 6.8 | 17.3 | -14.7 |
| ff_cold | 10 | 5.9 | 4.0 | 2.5 | -0.6 | 9.2 | -61.1 | -59.0 | -34.6 / 134.6 | -6.3 to 18.0 | 28.7 | -3.5 |
| ff_cold | 11 | -4.6 | -5.1 | 1.0 | -0.5 | -12.0 | 37.5 | 41.4 | 62.6 / 160.2 | -17.4 to 8.0 | 17.4 | -13.5 |
| ff_cold | 12 | -7.2 | -7.7 | 0.3 | 0.1 | -18.0 | 64.2 | 61.0 | 79.7 / 163.3 | -20.0 to 6.2 | 13.8 | -15.3 |
<!-- records:end -->

Balance is the photocurrent at which the outputs read zero, which is the amplifier's offset referred
to its input. Core, lshift and cml_buf split it by stage: the core's share is the balance point of
`x2`, lshift's is that of `lop` less that of `x2`, and cml_buf's is that of the outputs less that of
`lop`. The three mV columns are the differential at each node with no photocurrent.

## Offset budget

<!-- records:budget -->
| Corner | Stage (node) | Own offset, rms (uA) | Own offset, worst (uA) | Offset at node, rms (mV) | 12 uA shift at node (mV) | 1 dB range at node (mV) | Full switch, nominal / least (mV) | Margin, nominal (uA) | Margin, worst sample (uA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | RGC input and gain2 (x2) | 3.67 | -6.26 | 9.9 | -32.4 | past the sweep |  | >= 78.5 | >= 78.5 |
| ss_hot | lshift (lop) | 1.18 | 2.25 | 31.4 | 104.4 | -319.2 to 322.7 |  | 19.7 | 13.0 |
| ss_hot | cml_buf (out) | 0.39 | -0.75 | 27.9 | 85.6 | -96.0 to 96.9 | 165.1 / 158.5 | -7.5 | -13.3 |
| ff_cold | RGC input and gain2 (x2) | 4.55 | -7.70 | 10.6 | -28.0 | past the sweep |  | >= 78.5 | >= 78.5 |
| ff_cold | lshift (lop) | 1.30 | 2.48 | 40.7 | 108.9 | -364.2 to 356.8 |  | 22.2 | 13.8 |
| ff_cold | cml_buf (out) | 0.37 | -0.69 | 41.3 | 101.7 | -105.8 to 105.5 | 182.8 / 173.2 | -8.9 | -15.4 |
<!-- records:end -->

The budget from the kit's mismatch parameters agrees with the spread of the samples within a factor
of 1.5. The kit gives a threshold sigma of 3.9 mV·um (nMOS) and 2.2 mV·um (pMOS) over the root of
the gate area, and 1.5 % of sheet resistance for each rppd with 0.01 um on its width and length. One
sigma, referred to the input at ss_hot, by hand:

| Stage | Largest terms | Sigma (uA) | Samples, rms (uA) |
|---|---|---|---|
| RGC input and gain2 | IB of each half (1.0 mV at gm/ID 10, 2.9 uA a half), M5 pair (4.7 mV at `x2`, 1.8 uA), I1 (0.5 uA a half) | 4.5 | 3.7 |
| lshift | pair (1.7 mV, 0.6 uA), R_d (1.8 % each on 0.19 V, 0.55 uA), bleeds (0.1 uA) | 0.85 | 1.2 |
| cml_buf | pre-driver pair (0.37 uA), R_L through the termination (0.32 uA), R_p (0.27 uA), output pair (0.17 uA) | 0.6 | 0.4 |

A current error in IB or I1 of one half enters `d1` exactly as photocurrent does, and the
common-mode loop removes only the part common to both halves, so IB's mismatch dominates. Twelve
samples fix an rms to about 20 %.

The stages compare as follows at ss_hot (ff_cold in parentheses):

- gain2 is linear past the sweep (±80 uA), so `x2` is never the limit.
- lshift keeps the "1" 19.7 uA (22.2 uA) inside its ±41 uA window with no mismatch, and 13.0 uA
  (13.8 uA) in the worst sample.
- cml_buf limits. Its 1 dB window is ±14 uA (±12.6 uA) about the balance point, ±96 mV (±106 mV) at
  the outputs, so the "1" lies 7.5 uA (8.9 uA) past it with no mismatch, and 13.3 uA (15.4 uA) past
  it in the worst sample. The 12 uA average alone moves the outputs by 86 mV (102 mV), the mismatch
  by 28 mV (41 mV) rms more.
- cml_buf's full switch is 165 mV (183 mV), where the plan budgets 217 mV. In a scratch copy of the
  transfer deck at ss_hot with the pre-driver's outputs saved, the pre-driver saturates at 243 mV
  differential, and a scratch copy of the `ac` deck at ss_hot gives the output tail 5.5 mA, worth
  about 205 mV into R_L ∥ 50 Ohm. The output pair is never fully steered, so the pre-driver's swing
  sets the full switch.

Review case S1 had estimated 24 uA of offset at three sigma. The samples give 3.7 to 4.6 uA rms, so
three sigma is 11 to 14 uA, and the worst balance of the 24 runs (12 draws) is −7.2 uA (ff_cold,
sample 12). The eye holds its opening at that offset, but the jitter row does not hold at every
sample, because the back end compresses the "1" even with no mismatch (`signoff/pending`,
`eye_jitter`).

## What signoff gives

`signoff sim` with `--samples` prints each figure's least and greatest value and its sigma over the
samples, not the value of each sample, and `spec/values.csv` holds only the nominal row figures. The
record therefore reads each sample's run folder (its `eye.dat` and the `name = number` lines of its
logs). signoff runs no nominal run of a bench without rows when samples are asked for, and its rows
judge the nominal run alone, so no sample is held to the eye rows by signoff in this record.