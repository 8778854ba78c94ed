# Layout of rgc_core

`layout/rgc_core.py` draws the core with the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, rppd,
rhigh, cap_cmim), one PCell a unit, and draws every wire itself. It writes
`build/gds/rgc_core.gds`, and with `--png` also `doc/img/rgc_core_layout.png`:

    python3 layout/rgc_core.py [--png]    # or: klayout -zz -r layout/rgc_core.py

The script reads every device's sizes and nets from `circuits/rgc_in.spice`, `circuits/gain2.spice`
and `circuits/rgc_core.spice`, and keeps only the number of PCells or segments each device is drawn
as. A new size is an edit of the netlist alone, and a new device takes an entry in that table and
its name in a row. The build stops with an error if a device has no entry, an entry has no device,
or a netlist line cannot be read.

![rgc_core layout](img/rgc_core_layout.png)

## Floorplan

The core is 64.8 x 250.3 um (16,207 um², `signoff run signoff/rgc_core.toml`). Twelve rows are
stacked from the bottom, each centred on the vertical axis between the halves:

| Row | Devices | Kind | Rail |
|---|---|---|---|
| 1 | XCC p, n | cap_cmim | |
| 2 | R_b, R_g | rppd, rhigh | vss |
| 3 | ML | pMOS | vdb |
| 4 | M2 | nMOS | vss |
| 5 | IB around M1 | nMOS | vss |
| 6 | Na, Mbn, Ca, Cb of both halves | nMOS | vss |
| 7 | M5, with the offset sink MS between its PCells | nMOS | vss |
| 8 | R_t, R_s, R_f, R_L | rhigh, rppd | vss |
| 9 | I1 | pMOS | vdd |
| 10 | M7 | pMOS | vdd |
| 11 | Mbp, Pa, Pb, Pb2, Pa2 | pMOS | vdd |
| 12 | XCb p, n | cap_cmim | |

The booster (XCC, R_b, R_g, ML and M2) sits under M1, so that `b` ends beside `g1` and `d2` spans
four rows instead of twelve. Its capacitors face up, with their channel between the plates and
row 2. ML's sources, ties and n-well are on vdb, the booster loads' filtered supply, which comes in
from bias. That n-well stands alone, about 110 um below the vdd n-well that rows 9 to 11 share.

Every MOS row has its own ring of ties on Metal1. Above each row runs a channel of Metal2 tracks.
Each device terminal climbs to its track on a Metal3 jumper (Metal4 for the capacitors), and
Metal4 spines join the tracks of a net across rows. The spines of d1p and d1n stand 1.2 um either
side of the axis, and the rows they cross leave the axis open for them.

The other spines stand beside the rows. They are placed once for the p half and the shared nets
on the left, and then mirrored. An n net stands where its p twin stands, and every shared net (the
rails, the bias lines, the common-mode loop's nets) has a spine on both sides. The bandwidth nets
take the innermost places. The spines of vdd, vss and vdb are 1 um wide, because vdb carries the
current of both booster loads.

## Channels

A channel holds one track a net, with the bandwidth nets nearest the devices.

- In a mirrored row, a p track and its n twin share one height, p on the left and n on the right.
- In a row whose halves interleave (A B B A), each pair takes two heights between tracks of the
  rail, so that p and n have the same neighbours. The halves take the upper track in turn, row by
  row, to even out the jumpers' lengths.
- d1 and x2 keep an empty track on either side, and where their halves interleave, the rail runs
  between their p and n tracks as well.
- A pair that crosses the axis is drawn to the mirror image of its twin's extent as well.

## Matching

- Mirrored rows are symmetric about the axis. Every device of one half faces its twin, and the
  jumpers of an n unit are the mirror image of those of its p twin. Shared devices take the side
  of the half they stand in.
- M1, M2, IB, I1, ML, M5 and M7 are each split into two PCells a half and placed
  common-centroid. IB wraps M1 as B A . A B, with the n half of IB outermost, which evens out the
  two inputs' capacitance to the ring. M2, ML and M7 are placed A B B A. M7's fingers are 5 um,
  as are those of its diode Mbp.
- The offset sinks stand between M5's PCells, each next to an M5 of its own half and mirrored
  about the axis. R_s stands beside R_f in row 8, and R_L's segments stand on the axis side of R_f.
- Each matched row ends in a dummy of its neighbour's finger width and length, with gate, source
  and drain on the rail, so LVS drops it. Row 8 ends in R_t's two segments, with rppd dummies
  between them and R_s.
- The MIMs sit in two rows, p left and n right, symmetric about the axis.
- All PCells keep one orientation.

R_f is one rppd a half. Two segments in series would add a second pair of contact heads, about 70
Ohm (1.8 %) on 3.3 kOhm, which the LVS length check would not see. R_L (3.9 kOhm, rppd 1 / 15 um,
from `x2p` to `x2n`) takes that cost, also about 1.8 %, to be symmetric. It is drawn as two 7.5 um
segments in row 8, one each side of the axis, each from its own half's `x2` at the top to a common
middle node at the foot. The extracted core carries both segments, so the core row includes the
extra heads.

## Pins and straps

The ports are labelled on their spines (Metal4), on the left for p and shared nets and on the
right for n nets. Shared nets can be reached on either side. Three pin pairs are loop breaks. The
level above joins each pair by a strap on Metal3, so that the loop bench can still open each loop
there.

| Pins | Where (um) | Strap |
|---|---|---|
| `bp`, `g1p` | `b` spine top at (-20.63, 100.38), `g1` at (-22.43, 100.38) | 1.8 um, 0.2 fF |
| `bn`, `g1n` | `b` spine top at (20.63, 101.03), `g1` at (22.43, 101.03) | 1.8 um, 0.2 fF |
| `x2p`, `fbp` (`x2n`, `fbn` mirrored) | side by side from y = 138.4 to 165.9, at x = -22.20 and -24.00 | 1.8 um, 0.2 fF |
| `cmo`, `vbi` (both sides) | (-28.30, 188.52) and (-29.10, 188.52) | 0.8 um, 0.1 fF |

The `b` spine runs from the capacitors' channel up to M1's row and ends beside the stub of `g1`.
The join of `b` to `g1` therefore stands inside the core in effect, and its 70 um of wire are in
the extraction ("Design review", case D2). The `n` pair stands one track (0.65 um) higher than the
`p` pair, because M1's halves interleave and `g1n` takes the upper of the two `g1` tracks there.
The `x2` spines reach the top edge, at x = ±22.20, for lshift above the core.

The other pins stand at their rows. The origin is at the middle of the core's bottom edge.

| Pins | x (um) | y (um) |
|---|---|---|
| `inp`, `inn` | ∓24.23 | 78.5 to 103.0 |
| `vbn` | ±20.63 | 104.3 to 117.4 |
| `vdb` | ±17.81 | 55.3 to 57.3 |
| `vbb` | ±16.66 | 57.9 |
| `vrb` | ±11.05 | 41.2 |
| `vbg` | ±10.15 | 41.8 |
| `ocp`, `ocn` | ∓19.00 | 143.0 |

The wires that join the core to its neighbours were estimated for this floorplan, with the
neighbours placed as follows:

- the input pads beside the core at the height of row 5, 10 um from its sides
- bias below the core, with its outputs at (±10, -10)
- lshift above the core, with its inputs at (∓10, 260.1), 9.8 um above the top edge
- offset_loop above the core beside lshift, with its outputs at (∓37, 270.1) and `ocp` and `ocn`
  routed down the core's two sides

The routes run on Metal3 1.5 um outside the core's edges and enter on Metal3 at the pin's height.
They are costed at 0.1 fF/um over field. The `vdb` route carries both booster loads' current and
will be wider than the others, so its figure is a floor, and any excess only adds to the line's
decoupling.

| Wire | Length (um) | Estimate (fF) |
|---|---|---|
| `x2p`, `x2n` to lshift | 22 each | 2.2 each |
| `bp` to `g1p`, `bn` to `g1n` | 1.8 each | 0.2 each |
| `x2p` to `fbp`, `x2n` to `fbn` | 1.8 each | 0.2 each |
| `cmo` to `vbi` | 0.8 | 0.1 |
| `ocp`, `ocn` to offset_loop | 145 each | 14.5 each |
| `inp`, `inn` to their pads | 18 each | 1.8 each |
| `vbn` (the core's branch) | 151 | 15.1 |
| `vbi` | 227 | 22.7 |
| `vbb` | 109 | 10.9 |
| `vrb` | 98 | 9.8 |
| `vbg` | 99 | 9.9 |
| `vdb` | 106 | 10.6 |

The lengths were measured from the pins of `build/gds/rgc_core.gds` by these rules (a scratch
script). The `ocp` and `ocn` wires add to the loop capacitor at the sinks' gates, and the wires of
the bias lines add to their decoupling in bias.

Note that the wire loads of the top level (`circuits/rgc_tia.spice`) are still those of the core at
62.6 um wide. They are up to 2 um a wire (0.2 fF) shorter than the table, except `ocp` and `ocn`,
which they carry 1 um longer.

## Results

`signoff run signoff/rgc_core.toml` (configuration rgc_core, kind analog, the four locked corners)
gives SIGNOFF PASS.

| Check | Result |
|---|---|
| drc | no violation in the kit's KLayout decks, main and maximal (density and antennas not run) |
| lvs | 44 devices and 21 ports match |
| pex | 811 fF of wiring capacitance (capacitance only), 16,207 um² |
| faults | `tests/faults/core_m5_gate_on_g1.patch` caught by lvs |

The core row comes from `benches/core_zt.sp`. It runs the extracted core biased by `bias`, with
the photodiode model on `inp` and a pad on `inn`, loaded by `lshift`, and with the sinks' gates on
vss. Figures of the same run:

| Corner | Zt, inp to x2p - x2n at 10 MHz (extracted) |
|---|---|
| tt | 68.29 dBOhm |
| ss_hot | 68.91 |
| ss_cold | 68.98 |
| ff_cold | 67.45 |

The bar is 64.5 dBOhm (the reason stands beside it in `signoff/rgc_core.toml`). At tt the core
sits 0.8 dB under the plan's typical budget of 69.1 dBOhm. R_f at 3.3 kOhm against 4 kOhm in the
plan costs 1.7 dB, and gain2's A of 6.4, against the 3 that the budget assumes, gives back 1.2 dB.

## Wiring capacitance

The figures are from the extraction of the same run (Magic, capacitance only), which
`signoff extract signoff/rgc_core.toml rgc_core` also writes to `build/extracted/rgc_core.spice`.
A total holds every coupling capacitor of the net. Part of it is the PCells' own Metal1 strips (d1
to inp in M1 alone is about 8 fF), which the models leave out when `pre_layout=0`. The wiring
totals 811 fF.

| Net | p / n (fF) |
|---|---|
| inp / inn | 52.0 / 52.2 |
| d1 | 39.7 / 39.8 |
| g1 | 15.7 / 16.3 |
| b | 16.1 / 16.1 |
| d2 | 50.0 / 49.8 |
| x2 | 38.8 / 38.0 |
| fb | 13.5 / 13.6 |
| vbl | 67.6 / 67.5 |

- d1 totals 39.7 and 39.8 fF with I1 at 51.6 um and L = 1 um. Its coupling to `x2` of its own
  half, which M5 multiplies, is 1.7 and 1.4 fF.
- x2 totals 38.8 and 38.0 fF. Of this, 16.9 and 16.6 fF is to vdd, mostly at the drains of M7,
  which has 24 fingers a half.
- vdb (shared) totals 38.8 fF, of which 22.9 fF is to vbb (ML's gates) and 7.6 and 7.5 fF to
  `d2p` and `d2n`.

## Symmetry of the halves

The same extraction compares p against n in a pair table read from
`build/extracted/rgc_core.spice` by a scratch script (fF). "To the other half" sums the couplings to the other half's
nets other than the twin. The last column is the largest difference over the total and every
coupling to another net (each supply, each bias line, each shared net, each net of the other half).

| Pair | Total | To vss | To vdd and vdb | To bias lines | To the other half | Between the pair | Largest p - n |
|---|---|---|---|---|---|---|---|
| inp / inn | 52.0 / 52.2 | 26.0 / 26.1 | 0.0 / 0.0 | 3.5 / 3.3 | 0.3 / 0.5 | 7.7 | 0.19 |
| d1p / d1n | 39.7 / 39.8 | 11.8 / 11.5 | 5.7 / 5.7 | 2.8 / 3.3 | 0.7 / 0.3 | 2.8 | 0.55 |
| bp / bn | 16.1 / 16.1 | 9.0 / 9.0 | 0.1 / 0.1 | 0.3 / 0.3 | 0.1 / 0.0 | 1.0 | 0.05 |
| g1p / g1n | 15.7 / 16.3 | 8.7 / 8.6 | 0.0 / 0.0 | 0.1 / 0.1 | 0.2 / 0.2 | 2.0 | 0.55 |
| d2p / d2n | 50.0 / 49.8 | 26.1 / 26.0 | 7.6 / 7.5 | 2.7 / 2.8 | 0.1 / 0.1 | 5.2 | 0.15 |
| x2p / x2n | 38.8 / 38.0 | 12.2 / 12.3 | 16.9 / 16.6 | 0.0 / 0.0 | 0.3 / 0.4 | 0.3 | 0.81 |
| fbp / fbn | 13.5 / 13.6 | 5.9 / 5.9 | 0.0 / 0.0 | 0.1 / 0.1 | 0.0 / 0.0 | 0.0 | 0.07 |
| vblp / vbln | 67.6 / 67.5 | 15.3 / 15.5 | 24.2 / 24.3 | 2.4 / 2.5 | 0.1 / 0.1 | 4.1 | 0.49 |
| sp / sn | 11.1 / 11.1 | 5.6 / 5.7 | 0.2 / 0.2 | 0.0 / 0.0 | 0.1 / 0.1 | 0.0 | 0.08 |
| ocp / ocn | 9.4 / 9.2 | 4.4 / 4.5 | 0.0 / 0.0 | 0.0 / 0.0 | 0.1 / 0.1 | 0.0 | 0.24 |

Every pair agrees within 1 fF in total and in each coupling. The worst pair is x2, at 0.81 fF in
total. The largest single differences are `d1` to `g1` (1.89 against 2.43 fF), `d1` to vbi (2.70
against 3.23 fF) and `vbl` to `x2` (3.90 against 3.41 fF, in M7's A B B A row). The sums to the
other half of d1 differ by 0.4 fF.
The layout before the offset sinks differed by up to 10.7 fF (`vbl` to `ca`, "Design review",
case D3).

## Bandwidth and supply rejection with the drawn core

The figures in this section were taken on the previous circuit (gain2 with its TLC load, I1 at
L = 0.5 um, the booster loads on vdd) and its layout. The whole run has not been repeated on the present netlists and layout.

The first cut of that layout had the sinks at four fingers, no offset loop and the old top-level
wire loads (8 fF on each `x2`, 1.5 fF on each `b`). The same benches as on the layout before it
(no sinks, booster at the top) gave these figures (`signoff sim signoff/rgc_tia.toml`, core
extracted, lshift, cml_buf and bias from their schematics):

| Figure | Layout with the booster at the top | First cut with the booster under M1 |
|---|---|---|
| `ac` bw, ss_hot | 651.6 MHz | 639.6 MHz |
| `ac` bw, tt | 789.7 MHz | 774.3 MHz |
| `ac` Zt at 10 MHz, ss_hot | 75.06 dBOhm | 75.05 dBOhm |
| `loop` pm_rgc, ff_cold | 88.9 deg | 89.4 deg |
| `loop` pm_rgc, ss_cold | 90.2 deg | 90.7 deg |
| `psrr` x2dm_db, tt (`--samples 0`) | -35.0 dB | -37.0 dB |
| `psrr` x2dm_db, ss_cold (`--samples 0`) | -32.3 dB | -33.4 dB |

On the schematic, x2dm_db was -38.2 dB at tt and -34.3 dB at ss_cold, with or without the sinks.
It is not zero there because the photodiode loads `inp` alone. A scratch deck (analysis only) set
every coupling capacitor of the extraction to the mean of its p and n values, and tt then gave
-37.4 dB. The halves' remaining differences therefore account for 0.4 dB, and the extra wiring
itself for the rest. The sinks' devices, held off, cost 3.1 MHz at ss_hot (a scratch deck without
them).

With the six-finger sinks, the offset loop and the wire loads from the drawn pins, the whole run
(`signoff run signoff/rgc_tia.toml`) gave 632.9 MHz at ss_hot and 764.0 MHz at tt, 89.8 to 96.9
degrees for the RGC loop, and an `x2dm_db` of -37.1 dB at tt and -34.9 dB at ss_cold on the nominal
circuit (`psrr --samples 0`).

The first drawn core missed the bandwidth row at ss_hot (477 MHz, then 520 MHz once the drains and
d1's spines were moved), and the circuit then gave the margin ("Design failures", item 20).
