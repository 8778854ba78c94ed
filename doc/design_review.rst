Design review
=============

The plan (the specification and the architecture with its budgets) was reviewed before design work,
with only the requirements and the plan as input. Each finding of that review (cases R1 to R9) came
with its failing case, was checked against the plan's own numbers, and was fixed in the plan before
circuits were written. No limit was eased.

The other cases come from later reviews and from measurement:

- S1 to S3, a second review of the plan, read along with the first circuit.
- C1 to C9, measured on the first circuit.
- P1 to P5, a review of the revised plan.
- A1 to A5, a review of the changes that the circuits make to the plan ("Changes to the planned
  architecture"), made by hand calculation with the requirements, the plan and the change as input.
- B1 to B5, a fresh review of the back end's changes, made the same way.
- M1 to M3, the model's own, measured while it was built.
- D1 to D3, a review of the drawn channel.
- N1, N2 and N4, a review of the plan's next steps. N3 and N5 concern the four-channel array and
  join the table when it is built.

The last column names what in this project covers each case. Where that is not built yet,
``signoff/pending`` lists it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Test or run that covers it
   * - R1
     - vdd ripple at 100 MHz. An rppd booster load puts v(in) ≈ v(vdd)/(1+A_b) on the input node,
       which drives jω·1 pF·v(in) through the photodiode on ``inp`` alone. Rejection is −2 to +8 dB
       against ≥ 30 dB.
     - blocker
     - The booster load is a pMOS current source on ``vbp`` (decoupled to vdd). The photodiode's
       far end sits on a quiet bench bias.
     - ``psrr`` bench (``psrr_db`` and ``vin_db``), row ``psrr_100mhz``, with 12 fixed-seed
       mismatch samples at every corner.
   * - R2
     - Input pole. 25 Ω·1 pF + 35 Ω·1.7 pF alone puts it at 2.1 GHz, and C_gs2 brings it to
       1.1–1.8 GHz. The RGC loop sits near 2.3 GHz with ≥ 70 fF at ``b``. The plan had claimed
       3 GHz for both.
     - major
     - Re-budgeted at 1.7 and 2.5 GHz. M2 is sized by bandwidth and noise (C_gs2 ≤ C_T/3).
     - ``ac`` bench, row ``bw_3db`` at every corner (ss_hot worst).
   * - R3
     - A cml_buf of gain 1.0 into 37.5 Ω loads ``lop`` with 130–400 fF. With R_L ≈ 900 Ω the
       lshift pole falls to 0.4–1.4 GHz and the chain below 550 MHz.
     - blocker
     - cml_buf gain ≈ 0.65 (≈ 50 fF input), and lshift with split rppd loads.
     - ``ac`` bench, row ``bw_3db``.
   * - R4
     - The gain table multiplied to 74.2 dBΩ, not 75. Slow MOS at 85 °C with fast passives loses
       ≈ 4.5 dB.
     - major
     - tt target ≥ 76.5 dBΩ, and the crossings run before the corners close.
     - ``ac`` bench, row ``zt_10mhz`` at four corners. ``make crossings`` ("Crossings") gives
       70.64 dBΩ at slow MOS, 85 °C and fast passives, listed in ``signoff/pending``
       (``crossings-zt``).
   * - R5
     - An rppd IB follows V(in) and the res corner while I1 follows iref. Up to 176 µA of
       difference saturates gain2.
     - major
     - IB is a saturated nMOS sink on ``vbn``. I1 is a pMOS source on ``vbp``, whose diode current
       is drawn by an nMOS replica of IB's branch in ``bias``.
     - ``ac`` bench, which prints the DC levels of ``d1`` and ``x2`` per half. Rows
       ``function_tt`` and ``function``.
   * - R6
     - At 75 dBΩ the "1" level is 64 % of cml_buf's full switch.
     - minor
     - Full switch ≥ 1.5 × the "1" level at tt.
     - ``eye`` bench, rows ``eye_open`` and ``function`` at ff_cold.
   * - R7
     - ss_hot noise under-counted (R_f once, later stages, an rppd booster's falling current,
       C_gs2 ≈ C_in).
     - major
     - Noise re-budgeted, booster current fixed by its pMOS source, and C_gs2 ≤ C_T/3.
     - ``noise`` bench, row ``noise_in`` at every corner, with device contributions in its log at
       tt.
   * - R8
     - A gain2 that never starts on the supply ramp would pass every row.
     - major
     - Locked row ``startup``.
     - ``power`` bench (``startup_ns``), row ``startup`` at every corner. See also S3.
   * - R9
     - A current-source booster load raises A_b and the resistance at ``b``, which gives Q ≈ 1.6
       and ≈ 36° of margin against 45°.
     - major
     - Hold the RGC loop's Q ≤ 0.7 by the C at ``b`` and A_b, or a resistor from ``b``.
     - ``loop`` bench, row ``pm_rgc_loop`` at every corner (ff_cold worst).
   * - S1
     - No offset trim. Four separate 0.5 mA sources (IB, I1 of each half) with 0.8 % sigma give a
       differential I1 − IB error of 24 µA at 3 sigma. With the bad sign the "1" level reaches
       314 mV at 6.9 kΩ, past cml_buf's 221 mV full switch, and the opening falls to about 55 mV.
       No eye row ran with mismatch.
     - major
     - The offset budget per stage and the eye per sample are in "Output range under mismatch".
       The back end gained linear range (case B2, and attempt 1 of "Eye jitter at 1 Gb/s").
     - Project rows ``eye_open_mismatch`` and ``function_mismatch`` (12 samples at ss_hot and
       ff_cold, every whole run). ``make mismatch`` records opening, jitter, errors and offsets.
   * - S2
     - A long-L pMOS booster load in moderate inversion carries about 130 fF to vdd, which injects
       at ``b``. v(in)/v(vdd) is ≈ −35 dB where −42.5 dB is needed, so rejection is ≈ 22 dB.
     - blocker
     - Still open. The first-cut load gives psrr −4.9 dB at worst (ss_cold, mismatch sample 4).
       The load's capacitance to vdd is to be held near 40 fF, or its ripple cancelled at ``b``.
     - ``psrr`` bench (``vin_db``), row ``psrr_100mhz``, listed in ``signoff/pending``.
   * - S3
     - With no photocurrent both gain2 halves start together, so a stalled or drifting second stage
       leaves ``lop`` = ``lon`` and each output at its correct level. A short ``startup_ns`` would
       then pass while the stage is not working.
     - major
     - The ``power`` bench prints ``startup_ns`` only once the outputs settle near their operating
       point, and judges a photocurrent step after the ramp against the DC transfer (case N1).
     - ``power`` bench, row ``startup``, and its step check.
   * - C1
     - ss_cold, first circuit. ``g1`` sits at 1.063 V on 1.08 V, the booster load is in triode
       (17 mV) and the RGC is a plain common gate. The bandwidth is 229 MHz at ss_hot.
     - blocker
     - The stack is sized from the tables (M2 L = 0.3 um gm/ID 19, M1 L = 0.2 um gm/ID 18), and
       ``g1`` is AC-coupled from the booster's drain with its DC from ``vbg`` ("Changes to the
       planned architecture", AC-coupled g1). No device stands between vdd and ``g1``, and the
       load keeps 0.41 V or more.
     - ``sizing/rgc_core.py`` (stack and margins at four corners, in ``make sizing``).
       ``make margins`` prints ``g1``, the load's Vsd and margin, and M1's and IB's margins per
       half at every corner.
   * - C2
     - tt noise 1.008 uA. Per-half replicas, unfiltered and mirrored x5, made 60 % of the noise.
     - major
     - One replica per line in ``bias``, lines decoupled by 2 pF cap_cmim and shared by both halves.
     - ``noise`` row at every corner. The five largest contributors at tt stand in "Sizing", Noise.
   * - C3
     - PSRR -4.9 dB at ss_cold. The dead booster put vdd on ``in``, and a second path ran through
       the common mode of ``x2`` and mismatch.
     - blocker
     - C1 first. Still open, with ``vin_db`` at -39 dB at tt and ``x2cm_db`` at -6.3 dB
       (``signoff/pending``).
     - ``psrr`` prints ``vin_db``, ``x2cm_db`` and the differential at ``x2``, ``d1`` and ``lop``
       per sample.
   * - C4
     - ``loop`` gave no figure and would have computed 1/T.
     - major
     - Rewritten with Tian's double injection. ``dhara.loop`` takes T from the ac vectors, with
       tests of a known loop, both orders of the halves and a Nyquist check. The probes are 0 V and
       0 A at DC, and the bench prints ``x2`` and ``d1`` with them in place.
     - ``loop`` rows at every corner, and ``tests/test_loop.py``.
   * - C5
     - tt. ``x2`` sits 0.17 V below ``d1``, with I1 - IB of about 30 uA.
     - major
     - A common-mode loop trims vbi ("Changes to the planned architecture"). The common-mode
       current in R_f is at most 2.3 % of IB, and ``x2`` lies within 50 mV of ``d1`` at every
       corner.
     - ``make margins`` prints ``ib_ua`` and ``i1_minus_ib_pct`` per half from the device currents.
   * - C6
     - ss_cold. The cml_buf tail has 69 mV of Vds, and the lshift gain is 2.3.
     - major
     - Back end resized from the tables (``sizing/back_end.py``).
     - ``ac`` and ``make margins`` print the tail Vds of lshift and cml_buf at every corner.
   * - C7
     - ``make results`` failed on a fresh clone (``doc/img`` missing).
     - minor
     - The plot targets make their folder, and CI runs the main job inside ``make test``.
     - ``.ci/run``.
   * - C8
     - Sizes typed as estimates, with no sizing script.
     - major
     - ``sizing/rgc_core.py`` and ``sizing/back_end.py`` read the tables, and the circuits carry
       their sizes. "Sizing" keeps the page.
     - ``make sizing`` in CI.
   * - C9
     - The crossings had not run.
     - major
     - Run on the drawn core. Every row holds at every crossing except the transimpedance at slow
       MOS, 85 °C and fast passives (70.64 dBΩ). IB keeps 43 mV at fast MOS, 85 °C and 1.08 V.
     - ``make crossings`` ("Crossings"), with the misses in ``signoff/pending``
       (``crossings-zt``, ``crossings-ib-margin``).
   * - P1
     - ss_cold and ss_hot. The booster load on I1's gate line, with 0.18 V of Vsd, gives
       v(in)/v(vdd) near -27 dB.
     - blocker
     - The load has its own line (``vbb``), L = 1 um at gm/ID 5, and 0.41 to 0.96 V of Vsd. The
       sizing page computes -46 to -48 dB from the load alone. The line's own ripple, the divider of
       its capacitance to ground against its decoupling, put the whole circuit at -39 dB. 6.5 pF of
       pMOS gate on ``vbb`` (sized on the page) gives -44.7 to -43.9 dB at tt and -43.1 to -42.0 dB
       at ss_cold over 12 samples (``psrr``, schematic, "Design failures", item 15).
     - ``psrr`` (``vin_db``) at every corner, 12 samples.
   * - P2
     - One replica leaves I1 - IB at +10 to +12 % because its drain sits at vbp, not at ``in``.
     - major
     - A replica with its drain at a copy of ``in`` is not possible with I1 at gm/ID 5, because its
       diode sits below ``in`` at ss_cold. The common-mode loop replaces it ("Changes to the
       planned architecture").
     - ``make margins`` (``i1_minus_ib_pct`` per half).
   * - P3
     - ss_hot noise 0.50 to 0.55 uA.
     - major
     - I2 = 0.3 mA at gm/ID 19, I1 at gm/ID 5, IB an exact mirror of the iref diode.
     - ``noise`` row at every corner.
   * - P4
     - A_b about 19 with C_gs1 across ``b``-``in`` gives Q about 2.2.
     - major
     - R_b to the quiet level ``vrb`` for A_b = 3. The sizing page gives Q 0.85 to 0.95.
     - ``loop`` (``pm_rgc_deg``, both halves), ``ac`` (``peaking_db``).
   * - P5
     - ss_hot. ``in`` at 0.32 V leaves IB 33 mV of margin.
     - minor
     - IB at the iref diode's density (gm/ID about 10), with a margin of 0.11 V or more at every
       corner.
     - ``make sizing`` and ``make margins`` (``ib_margin``) at every corner.
   * - A1
     - Architecture change (AC-coupled ``g1``), every corner, 100 MHz. XPg's drain capacitance puts
       -20 dB of vdd on the replica stack, which reaches ``in`` through ``vbg`` and R_g and through
       the copy of ``in`` that sets vbb. With the booster load, v(in)/v(vdd) is -36 dB by hand.
     - blocker
     - ``vbg`` and the copy of ``in`` reach the core through 16 kOhm and 1 pF, which took
       ``vin_db`` at tt from -36.8 to -39.0 dB (``psrr``, no mismatch). vbb has 6.5 pF of
       decoupling, and the booster loads, vbb and vrb's source now run from the filtered ``vdb``,
       which puts ``vin_db`` at -52.0 dB or lower at every corner and sample (whole run, attempt 8
       of the attempt record "Supply rejection at 100 MHz").
     - ``psrr`` (``vin_db``) at every corner, and row ``psrr_100mhz`` in ``signoff/pending``.
   * - A2
     - No loop-break shows the common-mode loop's stability. By hand its crossover is 10 to
       15 MHz with about 85 degrees.
     - minor
     - The loop is broken at its own output (``cmo`` to ``vbi``, case D1) and swept from 1 kHz.
       Its crossover is 7 to 17 MHz with 59.2 to 76.5 degrees (whole run, extracted core), lower
       than the hand estimate. The first stand-in, both R_f breaks driven together, reads the R_f
       loops' common mode instead (98 to 100 degrees) and stays printed only.
     - ``loop`` (``pm_cm_deg`` on the ``cmo`` break), project row ``pm_cm_loop`` at every corner,
       and the ``power`` bench's photocurrent step.
   * - A3
     - The loop is judged on I1 - IB, which it sets to minus half the photocurrent (2 %) by
       design, and the text claimed 0.5 % and 25 mV.
     - minor
     - The text now gives the common-mode R_f current (at most 2.3 % of IB) and x2 - d1 (within
       50 mV) from the whole run.
     - ``make margins`` prints ``i1_minus_ib_pct``, and ``ac`` ``d1`` and ``x2``, per half.
   * - A4
     - M2's current is set by ``vbg`` - Vgs1 and no longer follows the load. R_b carries up to
       66 uA (22 % of I2, where the plan allowed 5 %), and vrb rises to 0.53 V at ff_cold.
     - minor
     - Margins hold (the load keeps 0.26 V or more). The sizing page now solves each half's DC
       point from the replica stack, but its one-finger-width tables leave it up to 180 uA of I2
       from the circuit at ff_cold, so the bench's figures stand.
     - ``make margins`` prints ``d2`` and the load's margin per half. Listed in
       ``signoff/pending`` (``sizing-page-model``).
   * - A5
     - The sizing page's RGC estimates use C_g1 where C_in/(1+A) belongs and leave out M1's body
       effect and the division across C_c. Its noise figure (0.52 uA at ss_hot) reads high, and
       its A_b and R_in differ from the circuit.
     - minor
     - The page takes A_b across C_c, R_in with M1's body effect and M1's noise through
       C_in/(1 + A_b). Its noise estimate now reads 0.53 uA at ss_hot against the noise bench's
       figure, so the page stays a guide.
     - ``make sizing``, listed in ``signoff/pending`` (``sizing-page-model``).
   * - B1
     - lshift, tt, 100 MHz. Its tail line had no decoupling, so the tail rippled by 0.74 mA/V, and
       the 12 uA offset (pair split 159/255 uA) turned about 0.11 mA/V of it differential.
       ``lodm_db`` was -16 to -31 dB over 12 seeds at each of four corners, where the plan held the
       conversion to -45 dB.
     - blocker
     - The tail gate sits behind a 4 MHz filter and the cascode gates on a 2 MHz filter from vdd.
       lshift's own share at ``lop`` is -42 to -50 dB (split decks, ss_cold). The offset-cancellation
       loop now balances the back end, whose share is -37.4 dB or lower at every sample.
     - ``psrr`` (``lodm_db`` per sample, ``share_backend_db``), and row ``psrr_100mhz`` in
       ``signoff/pending`` with ten recorded attempts (attempt record "Supply rejection at
       100 MHz").
   * - B2
     - The 90 um output pair needs 255 to 286 mV for a 95/5 split, and the pre-driver gave 202 to
       246 mV. The full switch was 140 to 207 mV against the plan's 217, with 203 ps of jitter at
       fast MOS, 0 °C and 1.32 V with slow passives.
     - major
     - Degenerated pre-driver with a zero and an output stage of 8 mA into 97.5 Ohm (258 mV of
       full switch at that crossing). R_f at 3.3 kOhm lowers the "1". Jitter is 54 to 102 ps at
       the corners and 110.8 ps at that crossing.
     - ``eye`` at four corners (``eye_jitter``), ``make crossings`` and ``make mismatch``.
   * - B3
     - Slow MOS at 85 °C with fast passives. Every gain is gm·R with gm on iref currents, and R_f
       at 3.3 kOhm takes 0.7 dB more, for about 71 dBΩ by hand against 72.
     - major
     - Not fixed, because tail currents from a V/rppd reference are not built. Measured 70.64 dBΩ.
     - ``make crossings``, and ``crossings-zt`` in ``signoff/pending``.
   * - B4
     - gain2's follower sink XM9s keeps 54 mV at ss_hot when balanced and about 23 mV at the "1"
       level, under the 50 mV rule, and no bench printed the back end's margins.
     - minor
     - None needed, since the device stays saturated and no row moves. The margins are now printed.
     - ``make margins`` prints XM9s per half, lshift's pair and tail and cml_buf's tails (53 mV
       for XM9s at ss_hot at the 12 uA average).
   * - B5
     - The bleeds leave lshift's pair with a drain gain of 1.8 to 2, so each ``x2`` carries about
       38 fF of Miller capacitance, and the back end's sizing page leaves C_x2 out of gain2's pole.
     - minor
     - The circuit's comment now gives the real gain. The page still leaves C_x2 out, so its gain2
       pole reads high.
     - ``ac`` (``bw_3db``) at four corners with the drawn core, 652 MHz at ss_hot.
   * - M1
     - Model bandwidth. The model is composed from blocks fitted in runs of their own, so a block
       run whose source, load or operating point differs from the whole amplifier's gives a model
       that agrees with its blocks and not with the transistors. cml_buf's gain at the 12 uA
       average is 0.859 against 0.955 balanced (tt), so a balanced run would put the model 0.9 dB
       high.
     - major
     - The core's run is the whole amplifier, so its pins see the photodiode and lshift. lshift
       runs at the core's ``x2`` levels through the core's output resistance, and cml_buf at
       lshift's output levels through lshift's. cml_buf's linear gain is its gain at that point
       over the tanh's slope there. The model reads 3.2 to 3.8 % under the transistors' bandwidth
       at the four corners (``model``, extracted core).
     - Row ``model_bw`` at four corners (``model`` bench), and ``tests/test_fit.py`` (a known
       two-pole response with a zero recovered within 2 %, pole order and gain checked, the
       compiled model against the product of its blocks, missing and garbled outputs).
   * - M2
     - The eye on the model. PRBS-15 holds runs of 15 bits, so its spectrum reaches 30 kHz, far
       under the 5 MHz where the fit starts. The model leaves out the common-mode loop that lifts
       R_in to 117 Ohm at 1 MHz (59 Ohm at 10 MHz), and the transistors' transimpedance is
       0.12 dB lower at 1 MHz than at 10 MHz (tt). A model eye could also pass with a circuit
       whose own eye fails.
     - minor
     - None needed for the eye, since 0.12 dB is 1.4 % of the "1" level. The model carries the
       circuit's own bandwidth, so a slower circuit shows in the model's jitter. An R_f length
       slip to 8.5 kOhm reads 250 to 332 ps of model jitter at the four corners (extracted core).
     - Rows ``model_eye_open`` and ``model_eye_jitter`` at four corners, the planted fault
       ``rf_length_slip`` (caught by ``model_eye_jitter``), and ``tests/test_prbs.py`` and
       ``tests/test_eye.py`` (PRBS-15 period and run lengths, the PRBS-15 eye's known answers).
   * - M3
     - Model noise. The f² term, first written as a noise voltage on an internal node and carried
       to ``inp`` through ``ddt``, read 5.3 times low in ngspice's ``.noise`` ("Design failures",
       item 24).
     - minor
     - Written as a flicker term of exponent -2 on the input branch. The model's rms noise from
       10 to 700 MHz reads 3 to 4 % over the transistors' at the four corners.
     - The ``model`` bench prints ``noise_model_ua`` beside ``noise_transistor_ua`` at every
       corner. No row judges the model's noise.
   * - D1
     - The common-mode loop's phase-margin row read another loop. Driving both ``x2``/``fb``
       probes also opens the common mode of the two R_f loops, whose crossover (446 MHz, 96.6 deg
       at ss_cold) was taken for the common-mode loop's. The sweeps also started at 1 MHz, above
       that loop's dominant pole.
     - serious
     - The common-mode loop's output is its own core pin ``cmo``, which ``rgc_tia`` joins to
       ``vbi`` by a 0.8 um strap. The loop bench breaks it there, and every break sweeps from
       1 kHz. The both-R_f drive stays printed as ``pm_cm_both_deg`` (98 to 100 deg). The loop's
       own margin is 59.2 to 76.5 deg at a crossover of 7 to 17 MHz (extracted core), where case
       A2 had estimated 85 deg at 10 to 15 MHz by hand.
     - ``loop`` (``pm_cm_deg``, ``fu_cm_mhz``), project row ``pm_cm_loop`` at every corner, and
       ``tests/test_loop.py`` (the row reads its own break, in both orders).
   * - D2
     - The ``b``–``g1`` join was costed as 10 um (1.5 fF) at the top, but the drawn pins stood
       about 165 um apart. That is about 17 fF on M1's gate, inside the RGC loop, on a wire
       crossing the p half's spines.
     - serious
     - The core was redrawn with the booster (XCC, R_b, R_g, ML, M2) under M1, so that the ``b``
       spine ends 1.8 um from ``g1``'s pin. The top-level strap is 1.8 um of Metal3 (0.2 fF) a
       half. ``b`` and ``g1`` with the strap carry 31.9 / 32.5 fF (p / n). Every top-level wire
       load in ``circuits/rgc_tia.spice`` is re-estimated from the drawn pin positions, with its
       length beside it ("Layout of rgc_core", Pins and straps).
     - ``loop`` (``pm_rgc_deg``) and ``ac`` (``bw_mhz``) at every corner on the extraction.
   * - D3
     - The halves were not drawn alike on gain2's load lines. The shared spines stood on the p side
       only, and ``vbl`` to vss read 20.7 against 11.1 fF, ``vbl``–``ca`` 10.7 against 1.8 fF and
       ``gt`` to vdd 5.1 against 11.4 fF. This is a supply path that needs no mismatch.
     - serious
     - Shared spines mirrored on both sides, the channels drawn so that p and n see the same
       neighbours, and the halves taking the upper track in turn. Every p/n pair of nets agrees
       within 0.98 fF in total and in each coupling (``signoff extract signoff/rgc_core.toml
       rgc_core``). ``x2dm_db`` of the nominal circuit at tt went from -35.0 to -37.0 dB on the
       extraction, against -38.2 dB on the schematic (``psrr --samples 0``).
     - ``psrr`` (``x2dm_db``) on the nominal circuit, extracted against schematic, and the pair
       table in "Layout of rgc_core", Symmetry of the halves.
   * - N1
     - The offset loop's time constant breaks every transient that does not start settled. The
       ``power`` bench has 12 uA on ``inp`` from t = 0, and settling 36 mV to 5 mV in 1 us needs
       f_hp of at least 313 kHz. The model's PRBS-15 opens with 15 ones.
     - blocker
     - f_hp held between 0.35 and 1 MHz, and every PRBS stimulus starts at its pattern's average,
       so that the eyes' operating points leave the loop settled. The ``power`` bench judges its
       step 5 to 15 ns after a 0.2 ns edge, against the DC transfer with the loop held times the
       droop computed from the measured cutoff (``dhara/startup.py``). The loop only starts to
       acquire once the back end settles, near 250 ns, so start-up holds f_hp at about 490 kHz or
       more at ss_hot. The model's PRBS-15 jitter holds it near 680 kHz at ss_cold. The cutoff is
       493 to 1417 kHz, over 1 MHz at ff_cold after four attempts (attempt record "Low cutoff of
       the transimpedance").
     - ``ac`` (``fhp_khz``) with project rows ``fhp_low`` and ``fhp_high`` (pending), row
       ``startup`` (406 to 897 ns), ``model`` (jitter 161 to 170 ps), and
       ``tests/test_startup.py`` and ``tests/test_prbs.py``.
   * - N2
     - The supply-rejection budget did not add up at the worst sample. Ideal cancellation gave
       -36.5 dB on one sample but -20.8 dB on another. Four input paths at -60 dB add in phase to
       -48 dB. A differential current at ``d1`` (I1's ripple times its mismatch) is invisible to
       ``vin_db``.
     - blocker
     - A scratch deck with an ideal loop (analysis only) took the back end to -40.8 dB at the worst
       sample, so cml_buf did not change. The ``psrr`` bench now splits the supply (``vdd_back``
       of ``rgc_tia_open``) and prints the back end's and the core's shares, the photodiode path
       and the current at ``d1`` from a Norton run. With the transistor loop the back end is
       -37.9 dB or lower at every sample, and the row, 21.0 dB, was set by the core's share
       (photodiode path -23.2 dB, ``d1`` -27.3 dB at ss_cold). Four attempts on the input's paths
       (gain2's fixed loads, the filtered ``vdb``, I1 at L = 1 um, gain2 at twice the area) took
       ``vin_db`` to -52.0 dB or lower and the photodiode path to -37.8 dB. The ``d1`` share,
       gain2's offset times the slope of I1's g_ds, stays at -26.3 dB, and the row at 26.0 dB.
     - ``psrr`` at every corner with 12 samples (``share_backend_db``, ``share_pd_db``,
       ``share_d1_db``, ``d1_current_na``), row ``psrr_100mhz`` in ``signoff/pending``, and
       attempts 5 to 10 of the attempt record "Supply rejection at 100 MHz".
   * - N4
     - The planted fault "sense inputs swapped" cannot be caught by ``ac`` or ``eye``, since the
       balanced state is a DC solution for either sign.
     - major
     - The balanced state is a DC solution, but with the photocurrent on ``inp`` alone ngspice's
       operating point lands latched at most corners, with the sink gates about 1 V apart. The
       loop bench's break then finds no loop gain (or an encircling one) and prints no
       ``pm_oc_deg``. signoff counts that as an error rather than a caught fault, so the fault is
       aimed at the residual offset, which reads 0.17 to 0.24 V.
     - ``[[fault]]`` ``offset_loop_sense_swap`` on row ``offset_residual``. ``loop`` prints no
       ``pm_oc_deg`` on the patched copy. ``tests/test_loop.py`` (positive feedback gives no
       figure).
