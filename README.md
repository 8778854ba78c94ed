# dhara-front: a differential RGC transimpedance amplifier on IHP SG13G2

dhara-front is the receive front end of a 1 Gb/s optical link: a fully differential
regulated-cascode (RGC) transimpedance amplifier in sg13_lv MOS on IHP SG13G2, 1.08 to 1.32 V,
0 to 85 °C, for at least 72 dBΩ and 550 MHz from a 1 pF photodiode with no dummy capacitor on the
unused input. It ports the RGC amplifier of Park, Lee and Yoo ("1-Gb/s 80-dBΩ fully differential
CMOS transimpedance amplifier in multichip on oxide technology for optical interconnects", IEEE
Journal of Solid-State Circuits, 2004) from 2.5 V to 1.2 V.

**Status: not signed off.** Every block is transistors sized from the project's gm/ID tables, and
the core (both RGC inputs, both second stages and the common-mode loop) is drawn, DRC-clean and
LVS-matched (`signoff run signoff/rgc_core.toml` ends SIGNOFF PASS). With the drawn core's
extraction in every bench, the whole amplifier meets 12 of its 13 binding transistor rows at every
corner. Supply rejection misses after four recorded attempts, and the Verilog-A model and the datasheet are
not built yet. `signoff/pending` lists each of these with its figure and reason.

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

Each half of `rgc_core`: M1 common gate (source at the input), M2 common-source booster whose drain
drives M1's gate through a 1 pF coupling capacitor, a long-L pMOS booster load, R_b to a quiet
level, the sink IB and the source I1, then gain2 (M5 with a TLC load and R_f). A slow common-mode
loop sets I1 so that R_f carries no common-mode current. `doc/architecture_changes.md` explains
where this departs from the plan and why.

| Pin | Direction | Function |
|---|---|---|
| `inp` | in | photodiode anode (photocurrent into the pin) |
| `inn` | in | unused input, its own pad only |
| `outp`, `outn` | out | CML outputs into 100 Ω differential |
| `iref` | in | 50 µA reference current sunk by the amplifier |
| `vdd`, `vss` | supply | 1.08 to 1.32 V |

Inner bias lines of the core (`rgc_core` ports): `vbn` (IB), `vbi` (I1), `vbb` (booster load),
`vrb` (R_b's level), `vbg` (M1's gate DC).

## Results

Last whole run: `signoff run signoff/rgc_tia.toml` (configuration rgc_tia, kind models, corners
tt, ss_hot, ss_cold, ff_cold). The core is simulated from its Magic extraction of the drawn layout
(capacitance only), and lshift, cml_buf and bias from their schematics; signoff's table calls such a
mixed run "on the schematic". Supply rejection runs 12 mismatch samples a corner, and the two
mismatch rows 12 samples at ss_hot and ff_cold. The model's three rows are not measured until the
model is built, and the last three rows are the project's own.

The table is signoff's own (`build/signoff/rgc_tia/spec/table.md` of that run, copied here):

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Differential transimpedance at 10 MHz | at least 72 | 75.061 | dBohm | ss_hot | 75.061 | 76.985 | met on the schematic |
| -3 dB bandwidth of the transimpedance | at least 550 | 651.59 | MHz | ss_hot | 651.59 | 903.99 | met on the schematic |
| Transimpedance peaking above its 10 MHz value | at most 1.5 | 0.64103 | dB | ss_cold | 0.3066 | 0.64103 | met on the schematic |
| Input-referred noise current, 10 to 700 MHz, rms | at most 0.5 | 0.4776 | uA | ss_hot | 0.3985 | 0.4776 | met on the schematic |
| Peak-to-peak jitter at the eye's own midline, 1 Gb/s PRBS-7 | at most 176 | 101.8 | ps | ss_cold | 54.42 | 101.8 | met on the schematic |
| Vertical eye opening, differential, 1 Gb/s PRBS-7 | at least 50 | 104.2 | mV | ss_hot | 104.2 | 128.8 | met on the schematic |
| Vertical eye opening, differential, 1.25 Gb/s PRBS-7 (stretch) | at least 25 | 99.28 | mV | ss_hot | 99.28 | 125.9 | met on the schematic (stretch) |
| Bit errors over the PRBS-7 record at typical | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| Bit errors over the PRBS-7 record | at most 0 | 0 | errors | tt | 0 | 0 | met on the schematic |
| Supply-to-differential-output rejection at 100 MHz, worst mismatch sample | at least 30 | 14.518 | dB | ss_cold sample 12 | 14.518 | 25.273 | missed on the schematic |
| Phase margin of the R_f loop, worse half | at least 50 | 92.07 | deg | tt | 92.07 | 93 | met on the schematic |
| Phase margin of the RGC local loop, worse half | at least 45 | 88.91 | deg | ff_cold | 88.91 | 96.13 | met on the schematic |
| Time for the outputs to settle after vdd ramps up from 0 V | at most 1000 | 443.2 | ns | ss_cold | 290.9 | 443.2 | met on the schematic |
| Supply power at typical | at most 16 | 14.84 | mW | tt | 14.84 | 14.84 | met on the schematic |
| Model bandwidth against the transistors, relative error | at most 10 |  | % |  |  |  | not measured |
| Vertical eye opening of the model, 1 Gb/s PRBS-15 | at least 50 |  | mV |  |  |  | not measured |
| Peak-to-peak jitter of the model's eye, 1 Gb/s PRBS-15 | at most 176 |  | ps |  |  |  | not measured |
| Phase margin of the common-mode loop (both R_f breaks driven together) | at least 45 | 96.55 | deg | ss_cold | 96.55 | 97.55 | met on the schematic |
| Vertical eye opening, 1 Gb/s PRBS-7, worst of 12 mismatch samples | at least 50 | 91.54 | mV | ss_hot sample 1 | 91.54 | 153.3 | met on the schematic |
| Bit errors over the PRBS-7 record, worst of 12 mismatch samples | at most 0 | 0 | errors | ss_hot sample 1 | 0 | 0 | met on the schematic |

`signoff run signoff/rgc_core.toml` holds the drawn core to DRC (the kit's KLayout deck), LVS
(Magic and netgen) and one row of its own: the core's transimpedance from `inp` to `x2p − x2n` at
10 MHz into lshift, at least 64.5 dBΩ (the plan's core budget less its 4.5 dB crossing allowance).
`doc/img/zt.png` and `doc/img/eye.png` are the transimpedance and the 1 Gb/s eye at tt from the
whole run, made by `make results`, and `doc/img/rgc_core_layout.png` is the drawn core
(`make layout-png`).

![rgc_core layout](doc/img/rgc_core_layout.png)

## Set-up and commands

Tools the project needs: ngspice, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`),
Python 3 with the packages of `requirements.txt` (KLayout's among them, for the layout), GNU make,
and `signoff`, the project's sign-off command, which runs Magic, netgen and KLayout's DRC itself. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

    make results     # the main job: every bench at every corner through signoff, the table, the PNGs
    make test        # the tests: the measurements' pytest suite, every sizing page, the margins, then the main job

`.ci/run` installs what these use and runs `make test`. Other targets:

| Target | What it does |
|---|---|
| `make gmid` | gm/ID tables of the kit's sg13_lv devices, read by the sizing pages |
| `make sizing` | every block's sizing page, with every device's Vds − Vdsat at the four corners |
| `make margins` | the device margins at the operating point, four corners, schematic |
| `make layout` | the drawn core, `build/gds/rgc_core.gds` (KLayout PCells) |
| `make mismatch` | outside CI: the eye and each stage's offset on 12 samples at ss_hot and ff_cold (`doc/mismatch.md`) |
| `make crossings` | outside CI: the short benches at the crossings of the ranges (`doc/crossings.md`) |

## Documents

- `doc/sizing.md`: the sizing of each block, its numbers from `sizing/`.
- `doc/architecture_changes.md`: where the circuits depart from the plan, and why.
- `doc/design_review.rst`: the reviews of the plan and of the circuits, each case with the test or
  run that covers it.
- `doc/failures.md`: design failures met, with cause and fix.
- `doc/layout.md`: the drawn core's floorplan, matching and extraction.
- `doc/mismatch.md`, `doc/crossings.md`: the records outside CI.
- `doc/attempts/`: the recorded attempts on rows that were missed.
