# Layout of rgc_core

`layout/rgc_core.py` draws the core with the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, rppd,
rhigh, cap_cmim), one PCell a unit, and draws every wire itself. It writes
`build/gds/rgc_core.gds` and `doc/img/rgc_core_layout.png`:

    python3 layout/rgc_core.py            # or: klayout -zz -r layout/rgc_core.py

Sizes and nets stand in one table at the top of the script, copied from `circuits/rgc_in.spice`,
`circuits/gain2.spice` and `circuits/rgc_core.spice`. A new size is an edit of that line, and a new
device is a line in the table and its name in a row.

![rgc_core layout](img/rgc_core_layout.png)

## Floorplan

The core is 62.1 x 244.5 um (15,186 um², `make layout`). Twelve rows are stacked from the bottom, each centred on the
vertical axis between the halves:

| Row | Devices | Kind |
|---|---|---|
| 1 | M2 | nMOS |
| 2 | IB around M1 | nMOS |
| 3 | Na, Mbn, M9s, Ca, Cb of both halves | nMOS |
| 4 | M9 around M5 | nMOS |
| 5 | R_f | rppd |
| 6 | I1 | pMOS |
| 7 | M7 around M7c | pMOS |
| 8 | Mbp, Pa, Pb of both halves | pMOS |
| 9 | ML | pMOS |
| 10 | R_b, R_g, R_t | rppd, rhigh |
| 11 | XCb p, n | cap_cmim |
| 12 | XCC p, n | cap_cmim |

Every MOS row has its own ring of ties on Metal1 (substrate ties around nMOS rows, n-well ties
around pMOS rows, one n-well over rows 6 to 9). Above each row runs a channel of Metal2 tracks, one
a net. Each device terminal climbs to its track on a Metal3 jumper (Metal4 for the capacitors),
and Metal4 spines join the tracks of a net across rows. The spines of d1p and d1n stand 1.2 um
either side of the axis, and the rows they land in leave the axis open for them. The other spines
stand beside the rows, p-half nets on the left and n-half nets on the right, with the bandwidth
nets innermost. Every port is labelled on its spine (Metal4) or, for a net of one row, on its track
(Metal2).

## Matching

- The halves are mirrored about the axis: every row is symmetric about it, the devices of one half
  face their twins, and the jumpers of an n-half unit are the mirror image of those of its p twin.
- M1, M2, IB, I1 and ML are each split into two PCells a half and placed A B B A about the axis.
  IB wraps M1 (B A . A B) and M9 wraps M5, so both of a nested pair are common-centroid too. M7c is
  A B B A, with M7 wrapped around it.
- Each matched row ends in a dummy of its neighbour's finger width and length, with gate, source
  and drain on the rail, so LVS drops it.
- R_f of the two halves sits side by side (p, n) between two dummy rppd, both ends on vss.
- The MIMs sit in two rows, p left and n right, symmetric about the axis.
- All PCells keep one orientation.

R_f is one rppd a half. Two segments in series would add a second pair of contact heads, about 70
Ohm (1.8 %) on 3.3 kOhm, which the LVS length check would not see.

## Results

`signoff run signoff/rgc_core.toml` (configuration rgc_core, kind analog, the four locked corners):
SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout decks (main and maximal; density and antennas not run) |
| lvs | 45 devices and 17 ports match |
| pex | 610 fF of wiring capacitance, capacitance only; 15,186 um² |
| faults | `tests/faults/core_m5_gate_on_g1.patch` caught by lvs |

The core row, `benches/core_zt.sp`: the extracted core biased by `bias`, the photodiode model on
`inp`, a pad on `inn`, loaded by `lshift`. Figures of the last run, with I1 at L = 0.5 um and R_f
at 3.3 kOhm:

| Corner | Zt, inp to x2p - x2n at 10 MHz (extracted) |
|---|---|
| tt | 66.82 dBOhm |
| ss_hot | 67.28 |
| ss_cold | 67.22 |
| ff_cold | 66.12 |

The bar is 64.5 dBOhm (the reason stands beside it in `signoff/rgc_core.toml`). The core sits
under the plan's typical budget of 69.1 dBOhm, because A is about 2.5 and R_f 3.3 kOhm, against
3 and 4 kOhm in the plan.

## Wiring capacitance

From `signoff extract signoff/rgc_core.toml rgc_core` (Magic, capacitance only). The total holds
every coupling capacitor of the net, and part of it is the PCells' own Metal1 strips (d1 to inp in
M1 alone is about 8 fF), which the models leave out when `pre_layout=0`.

| Net | Total (fF) | To vss (fF) |
|---|---|---|
| inp / inn | 45.0 / 40.0 | 20.2 / 16.4 |
| d1p / d1n | 36.9 / 35.4 | 10.9 / 8.4 |
| g1p / g1n | 9.7 / 9.1 | 4.0 / 3.3 |
| bp / bn | 15.0 / 14.9 | 7.4 / 7.4 |
| d2 (p / n) | 56.2 / 59.6 | 35.4 / 35.3 |
| x2p / x2n | 27.5 / 30.2 | 6.2 / 5.7 |
| fbp / fbn | 9.2 / 9.0 | 4.1 / 3.6 |
| gt (p / n) | 30.2 / 34.2 | 5.4 / 5.3 |

d2's spine runs nearly the height of the core, from M2 in the bottom row to XCC in the top row,
and XCC's bottom plate adds its Metal5 over the substrate.

## Bandwidth with the drawn core

The figures below are from the first drawn core (I1 at L = 1 um, R_f at 3.8 kOhm, the first back
end). The whole amplifier's `ac` bench was run outside the project's configuration, on a scratch
copy of `signoff/rgc_tia.toml` with the core's layout key and with the deck's per-device margin
lines taken out (they probe device names that an extracted netlist does not keep; they now stand in
`benches/margins.sp`, run on the schematic by `make margins`).

| Corner | bw, extracted core (MHz) | bw, schematic core (MHz) | Zt (dBOhm) |
|---|---|---|---|
| tt | 630 | 684 | 76.5 |
| ss_hot | 520 | 568 | 75.6 |
| ss_cold | 599 | 661 | 76.7 |
| ff_cold | 721 | 776 | 76.8 |

The drawn core misses the locked 550 MHz at ss_hot. The first layout gave 477 MHz there. The
wiring on d1 was found to cost most: with every wiring capacitor on d1 removed from the
extraction, ss_hot reached 556 MHz, and with those of any other net removed it moved by 11 MHz
at most. We then took the drains to bars beside the gates, put d1's tracks next to the devices,
moved d1's spines onto the axis and ran the rail's track between d1p and d1n, which gave 520 MHz.
With no wiring capacitance on d1 at all, the drawn core still reaches only 557 MHz at ss_hot, so
the margin must come from the circuit rather than from the wiring.

The circuit then gave it: I1 at L = 0.5 um, R_f at 3.3 kOhm and the back end's degenerated
pre-driver (failures 16, 20 and 21). The whole run (`signoff run signoff/rgc_tia.toml`, extracted
core) gives 652 MHz at ss_hot and 904 MHz at best.
