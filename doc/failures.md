# Design failures

Figures are from the schematic. The run is named where it was a committed bench, and "scratch deck"
means a deck outside the project.

1. **gain2 follower M9 too weak.** M9 at L = 0.13 um could not carry its sink current. Its
   short-channel Vth of about 0.5 V was above the Vgs it had, so M7's gate fell to ground.
   Fixed with M9 at L = 0.3 um, 18.5 um and gm/ID 18.5. Its sink keeps 54 mV or more at every
   corner (`sizing/back_end.py`).
2. **x2 sat 0.17 V below d1.** I1 - IB of about 30 uA flowed through R_f, because the replica sink
   that set I1 had its drain 0.6 V above IB's. Fixed by the common-mode loop (item 9).
3. **vdd on the input node.** |v(in)/v(vdd)| was -11 dB at 100 MHz in a scratch deck with the first
   cut. The first cause was the dead booster ("Design review", case C1), fixed by the new stack.
   Still open at -39 dB at tt (`psrr`, no mismatch) against -42.5 dB, after filtering the replica
   lines (case A1), and listed in `signoff/pending`. Quieting one supply path at a time in a
   scratch deck gave -40 dB from the booster load with its line and -38 dB from I1 with its line,
   with a common mode of 0.5 V/V at `x2`.
4. **cml_buf tail in triode.** A folded lshift output can rise to 0.64 V at most at ss_cold, where
   the cml_buf pair needs 0.95 V. Fixed with lshift cascoded into loads to vdd and a pre-driver in
   cml_buf. The tail keeps 59 mV at ss_hot.
5. **lshift gain low** (2.3 V/V against 3.7). Fixed with a low-Vdsat tail line, 50 uA bleeds and
   R_d = 1.1 kOhm, which give 9.9 to 11.6 dB.
6. **The level-shift follower of the plan cannot keep vdd off the input.** Its current source sits
   between vdd and `g1` with 0.13 to 0.2 V at ss_cold, so it must run at long L in weak inversion.
   Its drain capacitance then injects inside the RGC loop, about -35 dB of v(in)/v(vdd) from the
   tables. Fixed by AC-coupling `g1` ("Changes to the planned architecture", AC-coupled g1).
7. **Mirrors off by the finger width.** At equal Vgs, an nMOS at L = 0.5 um carried 12.8 uA/um on a
   5 um finger and 14.9 uA/um on a 10 um finger, and a pMOS at L = 1 um 4.2 uA/um on 25.8 um
   fingers against 6.5 uA/um on 10.4 um ones (scratch deck, tt). IB came out at 346 uA and the
   booster load 35 % short. Fixed by giving every mirror pair one finger width.
8. **A TLC load alone gives A of about 2 at 1.08 V.** The follower's sink holds M7's gate 0.26 V
   above ground and caps its drive. Fixed by taking 40 % of I5 from a fixed source on a filtered
   line.
9. **I1 - IB off by +5 %, -4.8 % and +14 % (tt, ss_cold, ff_cold).** A replica whose drain must sit
   at a copy of `in` cannot feed I1's diode, which sits below `in` at ss_cold with I1 at gm/ID 5.
   With the replica's drain on the diode instead, the two sinks see different Vds (`ac`, first run
   of the new core). Fixed in part by a common-mode loop that trims vbi. By design it sets I1 - IB
   to minus half the photocurrent, and its finite gain leaves the rest. With the offset sinks'
   share of I1 budgeted in the vbi replica, the common-mode current left in R_f is -1.0 to +2.8 %
   of IB (`make margins`, `i1_ib_is_trim_pct`, schematic). This is over the plan's 2 % at ff_cold
   and is listed as `i1-ib` in `signoff/pending`.
10. **The R_f loop-break read 450 degrees at ff_cold.** The common-mode loop first sensed `x2`, on
    the driving side of the break, and closed through the open stage. The return ratio rang near
    245 MHz. Fixed by sensing `fb`, and `dhara.loop` refuses a 1 + T that winds about the origin.
11. **Start-up of 1.3 us at ss_cold.** vbi's decoupling to vdd lifts the line with the ramp, and
    200 kOhm of loop resistor took microseconds to pull it down while I1 stayed off. A pair of
    diode clamps did not help, because their body effect held them off. Fixed with 36 kOhm and a
    common-mode transconductor five times stronger. Start-up is 147 to 361 ns (`power`).
12. **The vbg branch source in triode at ss.** The M1 and M2 replica stack reached 0.95 V at
    ss_cold, which left its gm/ID-5 source 0.13 V. Fixed by running the source in weak inversion
    on its own line (`vbw`) and moving M1 and M2 to gm/ID 18 and 19, which lowers the stack by
    0.06 V.
13. **The power bench's step check failed at every corner.** A 9.5 uA step moved the output by
    47 mV where the small-signal Zt predicted 64 mV, because the back end compresses at the "1"
    level. Fixed in the bench, whose expected step is now the DC transfer between the two
    photocurrents.
14. **A vbn mirror line for cml_buf at L = 0.2 um** lost 20 % of its current at low Vds, and a
    0.1 mA lshift bleed cut one cascode off under the photocurrent offset. Both were dropped.
15. **v(in)/v(vdd) at -39 dB against -42.5 (case P1).** The booster load's gate line, vbb, followed
    vdd only through its 2 pF of decoupling, against about 90 fF to ground (the loads' Cgd to the
    quiet `d2`, the replica's drain, the wire). This gave -27 dB of ripple at 100 MHz, where the
    diode's 4 kOhm no longer holds the line. The psrr deck with vdd split into groups, one driven
    at a time, put -40.4 dB of v(in) on the load and its line and -52 to -65 dB on every other
    group. Fixed with 6.5 pF of pMOS gate on vbb, sized on the sizing page from that divider.
    v(in) is -44 dB at tt.
16. **Bandwidth 562 MHz at ss_hot, 2 % over the row, with the wire loads still estimated.** Adding
    20 fF on each `d1` and 15 fF on each `x2` cost 29 MHz (scratch deck, ss_hot), so the drawn core
    would have missed. The x2 node alone reached 613 MHz, and d1 carried I1's 43 fF of drain and
    overlap. Fixed in part with I1 at L = 0.5 um (27 um, same gm/ID), which gives 593 MHz at
    ss_hot.
17. **Transimpedance 71.78 dBOhm with slow MOS at 85 C, 1.08 V and fast passives** (crossing
    ss_hot_bcs, `make crossings`, `ac`, schematic), 4.75 dB under tt. Every gain is gm·R with gm
    on currents mirrored from the fixed iref, so rppd at bcs and gm at slow and hot fall together.
    lshift loses 2.48 dB, gain2 1.30 dB and cml_buf 0.89 dB (`transfer`). Open, because tt sits at
    the plan's 76.5 dBOhm and leaves nothing for this crossing. More gain at tt, or lshift and
    cml_buf currents that track rppd, would close it ("Crossings").
18. **Eye jitter 203.2 ps with fast MOS at 0 C, 1.32 V and slow passives** (crossing ff_cold_wcs,
    `eye`), and 190.1 ps on mismatch sample 4 at ss_hot (`make mismatch`). cml_buf compresses the
    "1" and not the "0". Its 1 dB window is ±8 to ±14 uA of photocurrent about the balance point,
    and the "1" lies 21.5 uA from it with no offset, and up to 7.2 uA further with the amplifier's
    offset (IB mismatch). The pre-driver's 243 mV swing cannot steer the output pair fully, so the
    full switch is 140 to 207 mV over the crossings, where the plan has 217. Fixed by the back end
    of item 21 ("Design review", case B2), with 110.8 ps at that crossing (`make crossings`) and
    111.2 ps at worst over the mismatch samples at ss_hot (`make mismatch`), both inside the row.
19. **IB at 43 mV of Vds − Vdsat with fast MOS at 85 C and 1.08 V** (crossing ff_hot_lv, `ac`).
    M2 has its lowest Vgs there, so `in` falls to 0.264 V, under the plan's 0.32 V, while IB's
    Vdsat rises to 0.217 V. IB stays saturated and no row moves. Open.
20. **Bandwidth 520 MHz at ss_hot with the first drawn core** (`signoff sim signoff/rgc_tia.toml ac`,
    extracted, I1 still at L = 1 um). The drawn core adds 35 to 37 fF on each `d1` (8 fF of it
    coupling to `inp` inside M1's own Metal1), 28 to 30 fF on each `x2` and 56 to 60 fF on each
    `d2`, against 4 fF of estimated wire load on `d1`. A first layout gave 477 MHz, and drains
    joined beside the gates with the d1 spines on the axis gave 520. Fixed by the circuit with I1
    at L = 0.5 um (551 MHz) and R_f at 3.3 kOhm (581 MHz, 0.7 dB less transimpedance).
21. **Eye jitter 179 ps at ss_cold.** Splitting the eye by edge showed 153 ps between the mean
    rising and falling delays at the output, against about 25 ps of intersymbol spread. The "1"
    level steered nearly the whole tail of the pre-driver and of the output stage, so the eye's
    midline sat low on their transfer. Fixed with an output stage of 8 mA into 97.5 Ohm and a
    degenerated pre-driver with a zero, which give 122.9 ps (`eye`, ss_cold).
22. **cml_buf kicked vbn.** The output tail's Cgd coupled the pre-driver's supply ripple into `vbn`
    at -29 dB, and `vbn` moved the core's IB and gain2's sinks. The `x2` common mode was -6.8 dB of
    vdd at ss_cold, of which the core's own supply made -22 dB (split-supply scratch deck). Fixed
    by putting cml_buf's tails on their own copy of `vbn` behind 10 kOhm and 1 pF. Note that
    `vin_db` rose by 1.5 dB, since the kick had cancelled part of the input's ripple.
23. **A cascoded pre-driver looked 10 dB better in supply rejection.** Its pair was in triode at
    every corner (Vds - Vdsat down to -63 mV), and the triode pair's drain conductance cancelled
    the output stage's conversion. With the pair saturated the gain was gone. Not kept. Margins
    are now checked on the `ac` operating point before a supply-rejection figure is trusted.
24. **The model's f² noise read 5.3 times low, or 1.45 times high.** The first model carried the f²
    term as a white noise voltage on an internal node, driven into `inp` through a capacitor
    (`ddt`). In ngspice's `.noise` the term came out 5.3 times under the fitted density with the
    noise lines last in the analog block, and 1.45 times over with them first. The white term
    beside it was right, and the same lines in a two-node test module were right too. Fixed by
    writing the f² term as a `flicker_noise` of exponent -2 on the input branch, which reads 1.3 %
    over the fitted density at 631 MHz (`model` bench, tt, with the output termination adding its
    own noise).
25. **A fault's layout build failed in CI** (`signoff run signoff/rgc_tia.toml`, faults). With two
    faults that rebuild the core, signoff ran `python3 layout/rgc_core.py` twice at once. The kit's
    PCell library writes its preprocessed modules to fixed names in the temporary folder and
    deletes them after loading, so one build deleted the other's file
    (`/tmp/via_stack_code_pre.py`). Fixed by giving the library a temporary folder of its own in
    each build. Two builds at once then give the same layout as one (KLayout's layout comparison).
26. **The n half's pins were open in LVS** ("port bn lacks 1 cap_cmim top plate") after the core was
    redrawn for cases D2 and D3 of "Design review". The n spines took their p twin's height range,
    and the n straps' labels stood at the p track's height, while the n tracks sit at other
    heights. Fixed by spanning both spines of a pair over the union of their ranges and labelling
    each pin on its own track.
27. **Shielded channels added 8 to 10 fF on each `d1` and 11 fF on each `x2`.** The first redraw put
    rail tracks right beside every `d1` and `x2` track. Fixed with an empty track on either side of
    `d1` and `x2` and the rail only between the p and n tracks. `d1` then gained 3.4 and 4.5 fF
    over the old core, sinks included (`signoff extract signoff/rgc_core.toml rgc_core`). A vss
    spine between the two `d1` spines was tried as well. It cut `d1p`–`d1n` from 3.0 to 0.7 fF but
    added 2.7 fF to vss on each, and the bandwidth at ss_hot did not move (643.1 against 643.3 MHz,
    scratch deck), so it was not kept.
28. **p and n still differed by 2.2 fF on `d1` and 3.3 fF on `x2`** in the redraw, because the n
    track always took the upper height in the interleaved rows and its jumpers were longer. Fixed
    by letting the halves take the upper track in turn, row by row.
29. **`inp` to vss differed by 1.17 fF between the halves**, because IB's p PCells stood outermost,
    next to the dummies and the ring. Fixed by placing IB's n half outermost, still
    common-centroid. Every p/n pair of nets now agrees within 0.98 fF, in total and in each
    coupling ("Layout of rgc_core", Symmetry of the halves).
30. **A two-way supply split put the back end's share up to 8 dB wrong.** Bias's `vbp` line sits on
    the core's supply but drives lshift's pMOS on the back end's, so its ripple stood in both shares
    with opposite signs. Fixed in the `psrr` bench, which measures the `vbp` term (output per volt
    of `vbp` times the core run's `vbp` ripple) and moves it to the back end's share.
31. **The record's second copy of bias moved the total by up to 0.5 dB**, more than the 0.3 dB the
    record quoted, through the copy's own mismatch draws. Fixed with one `bias` and one amplifier
    with the back end on its own supply pin (`vdd_back` of `rgc_tia_open`), so the shares add
    exactly to the whole figure. The instance order of `rgc_tia_open` is kept, since it sets each
    sample's draws.
32. **The offset loop peaked Zt by 1.3 to 1.7 dB near 1.6 MHz** (1.70 dB at ss_cold, `ac`,
    schematic) with a 100 kOhm, 0.25 pF filter at the error amplifier's input. The filter's pole,
    2 to 3 MHz with the pair's capacitance, sat just above the loop's crossover. Fixed with 10 kOhm
    and no filter capacitor, which puts the pole near 50 MHz.
33. **Start-up took 1434 ns at ss_hot** (crossover 0.27 MHz) and 1018 ns at ss_cold with an
    undegenerated pair, whose crossover spread 3.1:1. The loop only starts to acquire once the back
    end settles, near 250 ns. Fixed with a degenerated pair and the crossover set for ss_hot
    (attempt record "Low cutoff of the transimpedance"). ff_cold's cutoff stays over 1 MHz.
34. **Split tails with a resistor between the sources turned tail mismatch into offset** in the
    error amplifier, 4.1 mV rms and 9.4 mV worst at ss_hot (`offset`, 12 samples, schematic).
    Fixed with a common tail and a resistor in each source.
35. **The bias share device had negative Vds - Vdsat at ss** on L = 2 um and 60 kOhm, because the
    vbi diode sits at 0.29 V there. Fixed with one finger of the units' pMOS line mirrored into an
    undegenerated L = 1 um pair.
36. **The sink gates' common-mode impedance peaked four times near 30 MHz**, where the common-mode
    line crossed at its own diode poles. Fixed with 0.5 pF from each gate to vss, for a crossover
    near 4 MHz.
37. **The loop's phase at 10 MHz lifted the 10 MHz Zt by 0.45 dB**, so the bandwidth row read
    824 MHz against 868 with the sink gates held (tt, schematic). Fixed in part by the 10 kOhm
    filter and L = 1 um loads (0.27 dB).
38. **A failed `meas` for `fhp` in `ac` made signoff discard zt, bw and peaking** on the sense-swap
    fault's copy. Fixed by reading the cutoff from the bench's `zt.dat` in its post, `dhara.lowcut`
    (the tested `fit.low_cutoff`), which prints no figure when the sweep never rises through it.
39. **The eye's jitter read 208 ps at tt with the loop** (scratch run before the stimulus change).
    The deck solved its operating point at the stimulus' first value, 21.5 uA, and the loop drifted
    to the average during the 284 ns record. Fixed by starting every PRBS stimulus at its own
    average (`dhara/prbs.py`), which gives 26 to 42 ps at the four corners.
40. **The model's PRBS-15 jitter reached 180.5 ps at ss_cold** (`model`, attempt 3 of the attempt
    record "Low cutoff of the transimpedance"), over the locked 176 ps. The high-pass's baseline
    wander grows with the cutoff, and the cutoff at ss_cold stood 1.68 times that at ss_hot, which
    the start-up row holds up. Fixed by rhigh degeneration in the error amplifier, which gives
    1.38 times and 167.2 ps.
41. **The power bench's step read 6 to 10 % over the expected value** once the expected value took
    the droop from the loop's small-signal cutoff (20 to 60 ns after an 80 ns ramp, with ff_cold
    failing at 10.2 %). Just after the step the chain sits at the "1" level, where its gain is 9 to
    11 % lower than at 12 uA, and the loop's own poles near 40 to 50 MHz delay its answer. Fixed in
    the bench. The ratio of the two held gains scales the cutoff, and the step, now a 0.2 ns edge,
    is judged 5 to 15 ns after it (2.6 to 5.8 % over, `power`, extracted).
42. **The mismatch record's DC transfer read nonsense with the loop closed** (`make mismatch`). The
    loop nulls the DC transfer, so every stage's balance point and window came out at the sweep's
    ends. Fixed in `signoff/records/transfer.sp`, which holds the sink gates at their 12 uA
    operating point for the sweep, as the `power` bench does for its expected step.
43. **The booster supply's drop took the vbb copy to 39 mV of margin at ss_hot** on the sizing page,
    with 150 Ohm in front of vdb. XM2b, the copy of M2 that draws the vbb diode's current, has its
    drain at vbb, which falls with vdb. Fixed with 120 Ohm (84 mV at 0.7 mA), which leaves 60 mV on
    the page and 75 mV at the operating point (`margins`, schematic).
44. **gain2's new load source was drawn on 10 um fingers against its 5 um vbl diode**, the mismatch
    of item 7 again. Fixed with twelve 5 um fingers.
45. **More decoupling on vbi broke the common-mode loop or the start-up row.** 8 pF of pMOS gate on
    vbi took `vin_db` 4 to 6 dB lower, but with R_v cut to 9 kOhm, to keep the loop's pole, the
    loop's DC gain fell with it and the trim left 6.0 % of IB in R_f at ff_cold (`margins`). With
    R_v at 36 kOhm the loop slowed and start-up took 1042 ns at ss_hot (`power`, schematic). Not
    kept. I1 at L = 1 um alone brought `vin_db` under -55 dB.
46. **The model's PRBS-15 jitter reached 187.7 ps at ff_cold** after attempts 7 to 10 of the
    supply-rejection record (whole run, extracted), over the locked 176 ps. gain2's higher gain lifted
    the transimpedance by 1.5 dB at ss_hot, and the offset loop's crossover, and with it the low cutoff
    (590 to 1587 kHz), rose by the same factor. Fixed with 1.97 pF a side on the loop capacitor in
    place of 1.65 pF, which gives 502 to 1352 kHz, 164.7 to 173.7 ps of model jitter and 963 ns of
    start-up at ss_hot (`ac`, `model`, `power`, extracted).
