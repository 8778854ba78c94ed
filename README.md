# dhara-front: a differential RGC transimpedance amplifier on IHP SG13G2

dhara-front is the receive front end of a 1 Gb/s optical link: a fully differential
regulated-cascode (RGC) transimpedance amplifier in sg13_lv MOS on IHP SG13G2, 1.08 to 1.32 V,
0 to 85 °C, aimed at ≥ 72 dBΩ and ≥ 550 MHz from a 1 pF photodiode, with no dummy capacitor on the
unused input. It ports the RGC amplifier of Park, Lee and Yoo ("1-Gb/s 80-dBΩ fully differential
CMOS transimpedance amplifier in multichip on oxide technology for optical interconnects", IEEE
Journal of Solid-State Circuits, 2004) from 2.5 V to 1.2 V.

**Status: first cut, not signed off.** Every block exists as first-cut transistors, but the whole
amplifier is far from its limits: its first whole run met function_tt, function and peaking on the schematic; the other rows miss.
`signoff/pending` lists every row and every part not built, with its reason.

## Block diagram

```
            vdd ─────────────┬──────────────┬──────────────┐
 PD 1 pF+25Ω    ┌────────────┴─────────┐ ┌──┴─────────┐ ┌──┴─────────┐
 pad 0.7 pF ─inp┤ rgc_core             ├─┤ lshift     ├─┤ cml_buf    ├─outp ┐ 0.7 pF pads,
 pad 0.7 pF ─inn┤ RGC input + gain2, ×2├─┤ folded     ├─┤ rppd loads ├─outn ┘ 100 Ω differential
                └─────┬────────────────┘ └──┬─────────┘ └──┬─────────┘
   iref ──► bias ─────┴── vbn, vbp, vbc ────┴──────────────┘          vss
```

Circuits (`circuits/`, hand-written SPICE, one block a file): `rgc_in` (M1 common gate, M2 booster
with a pMOS current-source load, IB sink, I1 source), `gain2` (M5, TLC load M7 with follower M9,
R_f), `rgc_core` (both halves), `lshift`, `cml_buf`, `bias`, and the top `rgc_tia`.

## Results

First whole run: `signoff run signoff/rgc_tia.toml` (configuration rgc_tia, kind models, four corners, schematic netlists), worst over corners:

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| zt_10mhz | ≥ 72 dBΩ | 64.8 (ff_cold) | missed |
| bw_3db | ≥ 550 MHz | 228.6 (ss_hot) | missed |
| peaking | ≤ 1.5 dB | 1.15 (ff_cold) | met |
| noise_in | ≤ 0.5 µA | 1.126 (ss_hot) | missed |
| eye_jitter | ≤ 176 ps | 191.5 (ss_hot) | missed |
| eye_open | ≥ 50 mV | 15.7 (ss_hot) | missed |
| eye_1g25 (stretch) | ≥ 25 mV | 7.8 (ss_hot) | missed |
| function_tt, function | 0 errors | 0 | met |
| psrr_100mhz | ≥ 30 dB | −4.9 (ss_cold, sample 4) | missed |
| pm_rf_loop, pm_rgc_loop | ≥ 50°, ≥ 45° | no value (bench error) | open |
| startup, power | ≤ 1000 ns, ≤ 16 mW | bench not written | open |
| model rows | | model not built | open |

## Set-up and commands

Tools the project needs: ngspice, the IHP SG13G2 kit under `PDK_ROOT` (default `/opt/pdk`),
Python 3 with the packages of `requirements.txt`, GNU make, and `signoff`, the project's sign-off
command. Only a last line of `SIGNOFF PASS` from `signoff` is signed off; `SIGNOFF OPEN` means that
everything that failed stands in `signoff/pending`.

    make results     # the main job: every bench at every corner through signoff, the results table
    make test        # the tests: the Python measurements' pytest suite, then signoff run

`.ci/run` installs what these use and runs `make test`.

## Documents

- `doc/design_review.rst`: the review of the plan, each case with the test or run that covers it.
- `doc/failures.md`: design failures met, with cause and fix.
