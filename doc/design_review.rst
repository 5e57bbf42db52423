=====================================
yarrow-tank Design Review Table
=====================================

1 Scope
=======

This table holds every finding of the design review, *Design review of the
varactor bank plan*, together with its third turn, *Review of the change to
global sizing*, and every case of the second review, *Cases from a second
review of the plan*. Each row gives the failing case, its severity, the fix,
and the test or run that covers it, or "not covered yet" with the step of
work that will cover it. Steps are named after the order of work of the
architecture, *Linearized MOS Varactor Bank for IHP SG13G2*, section 9. The
first layout step, the sizing study step, the C-V benches step and the Q
bench step are done. Step 7, further attempts on the slope rows, has the
slope bound, the offset-biased bank of the mixed-integer program, drawn and
measured, the benches that run on both linearized banks, and the choice of
the architecture, section 1.9. That choice moved the offset-biased bank into
varbank_lin and the body-biased bank into varbank_rival, in the commit
"varbank_lin becomes the offset-biased bank, the body-biased bank becomes
varbank_rival". Step 5 has the mc bench and the mismatch study, the test
oscillator with its amplitude and vco benches, and the ladder's noise share.

The figures of this table come from the runs below, unless a row names
another run. The clean-clone, fault and datasheet runs were made before the
swap, when varbank_lin was the body-biased bank, and a row that quotes them
says so.

.. list-table:: Runs
   :header-rows: 1
   :widths: 25 75

   * - Name
     - Run
   * - clean-clone run
     - ``bash .ci/run`` on a fresh clone of commit 237837a with an empty
       HOME on 2026-12-23, which ends in ``signoff run
       signoff/varbank.toml``. Its per-corner figures are read from
       build/signoff/varbank/spec/values.csv.
   * - fault runs
     - ``signoff sim signoff/varbank.toml cv`` at the three corners on
       2026-12-23 in two fresh clones of commit 237837a, one with
       tests/faults/tap_short.patch applied and one with
       tests/faults/half_width.patch, after ``make layouts``.
   * - datasheet run
     - ``make datasheet`` of 2026-12-23, named in doc/varbank_lin.md,
       section 8. Its rfmode=1 ratio_1g of each bank at each corner equals
       that of the clean-clone run to the four digits that the datasheet
       gives.
   * - comparison run
     - ``make compare`` of 2026-12-24 03:24 on the tree of commit 197504a,
       "Merge branch 'benches'", before the swap, whose figures
       doc/varbank_lin.md, section 7, gives. In it varbank_lin is the
       body-biased bank and varbank_rival the offset-biased one.
   * - swap sign-off run
     - ``signoff run signoff/varbank.toml`` of 2026-12-24 03:57 on the
       working tree of the swap, with C_typ at 637.29 fF. It ended in
       SIGNOFF OPEN. doc/varbank_lin.md, section 6, gives its figures.
   * - crossing run
     - ``signoff run signoff/varbank_crossings.toml -j 2`` of 2026-12-24
       04:12 on the working tree of the swap, recorded in doc/crossings.md.
   * - swap datasheet run
     - ``make -o layouts datasheet`` of 2026-12-24 04:15 on the working
       tree of the swap, named in doc/varbank_lin.md, section 4, which
       wrote build/datasheet/tables.md.

2 Findings of the design review
===============================

The table below gives findings 1 to 8 of the design review, *Design review of
the varactor bank plan*, with the severity that review assigned.

.. list-table:: Findings 1 to 8
   :header-rows: 1
   :widths: 6 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - In arrangement A the gates sat on VDD through the centre tap, so a 10 %
       supply step moved the C-V curve by about 0.11 V. C(0.6 V) moved −18 to
       −23 % at ss_hot, +12 to +14 % at ff_cold and −35 to −42 % at the
       slow-cold crossing, against the 12 % limit of cmid_corner.
     - High
     - The tank DC comes from the regulated supply vreg (1.20 V ±2.5 %), a
       parameter of every corner, while the ladder stays on the 1.2 V rail at
       ±10 %. The sizing judges cmid_corner at every corner and crossing
       before it chooses an arrangement.
     - Partly covered. ``make sizing`` simulates every family with the tank
       DC from vreg at the three corners and at the crossings slow_cold and
       fast_hot. Its local search judges cmid_corner on each candidate of
       attempts 1 to 3 (doc/sizing.md, section 4). The mixed-integer program
       that sized varbank_lin fixes C at tt only and does not judge
       cmid_corner, and the choice of the comparison run judged it on the
       extracted banks at the three locked corners only. The cv bench holds
       the tank pin of the extracted varbank_lin at vreg. In the swap
       sign-off run its cmid_dev reads 0.48 % at ss_hot and 1.96 % at
       ff_cold against C_typ, and in the crossing run 8.42 % at ss_cold and
       7.97 % at ff_hot, all within the 12 % of cmid_corner
       (doc/crossings.md). The body-biased bank missed the row at ss_cold
       with 12.03 % in the crossing run of 2026-12-23, as varbank_lin, and no
       bench now reads its cmid_dev. Step 7 is left to judge cmid_corner in
       the program.
   * - 2
     - Signoff extracts and simulates one device per finger with
       pre_layout=0, while the architecture sized one multi-finger device
       and set rfmode=1 only in the q bench. At L = 0.18 µm the ratio read
       2.31 in the sizing form and 1.96 in the extracted form, which fails
       ratio_1g before wiring, and Q read 12 on one 18-finger device
       against 45 per finger.
     - High
     - Every stage simulates the extracted form (ng = 1, repeated instances,
       pre_layout=0) with rfmode=1 in every bench, and units are drawn with
       the kit's rfnmos PCell. The initial L is 0.22 µm, and the datasheet
       reports the ratio in both model forms.
     - Covered. The units are drawn with the kit's rfnmos PCell,
       and cells/varbank_lin.spice, cells/varbank_rival.spice,
       cells/varbank_conv.spice and cells/varpair.spice write one
       sg13_lv_nmos instance per finger (ng=1, rfmode=1, no m). The LVS of
       the swap sign-off run matches them finger by finger. The sizing
       simulates the same per-finger form (doc/sizing.md). The cv, cvrival,
       cvconv and charge benches run on the extracted netlist, whose every
       finger carries rfmode=1 and pre_layout=0, as all 104 fingers of the
       extracted varbank_lin of the crossing run do. The q, qrival and qconv
       benches take Q from .ac at 5 GHz on the same per-finger netlists,
       extracted with wiring resistance (parasitics = "rc" on every cell).
       doc/varbank_lin.md, section 4, gives ratio and slope of every bank
       at every corner in both model forms from the swap datasheet run.
       There the offset-biased varbank_lin reads a ratio_1g of 2.105 to
       2.159 with rfmode=1 and 1.716 to 1.748 with rfmode=0, so it meets
       the ratio rows only in the RF model's reading. The body-biased bank,
       now varbank_rival, reads 2.491 to 2.588 and 1.858 to 1.929. That
       section was read in the working tree on 2026-12-24, before it was
       committed, and its figures were checked against the run's
       build/datasheet/tables.md.
   * - 3
     - In arrangement A the body steps are compressed by n′/(1 + n′), so
       adjacent transitions fell 6.5 to 7 mV apart and the slope deviation
       read 190 % at tt. Neither tap_short nor half_width moved it by more
       than 3.4 points, and the locked pending list had no
       varbank:faults:NAME rows for them.
     - High
     - Arrangement O enters the sizing study from its first run, and the
       sizing predicts the slope deviation with each slope fault applied.
       The locked pending list holds varbank:faults:tap_short and
       varbank:faults:half_width until a slope row is met.
     - Covered as far as the missed slope row allows. Arrangement O is the
       third and fourth attempt of the sizing, and the study predicts the
       slope deviation of both linearized banks with every tap short and
       every halved unit, and for the offset-biased bank the shift of C at
       tt (doc/sizing.md, section 6). signoff/varbank.toml plants tap_short
       twice, failing lvs and spec:slope_1g, and half_width once, failing
       spec:slope_1g, from tests/faults/tap_short.patch and
       tests/faults/half_width.patch. Since the swap the patches short U2's
       tap of varbank_lin to U1's at the ladder's 0 V end and halve U3 from
       32 to 16 fingers with its cmim kept. In the swap sign-off run the lvs
       entry catches the short, and the clean varbank_lin reads a slope_1g
       of 71.4, 58.9 and 77.2 % at tt, ss_hot and ff_cold. The study
       predicts 120.6 and 122.8 % at 1 and 5 GHz with the tap short and
       127.4 and 123.8 % with the halved U3, worst over its five corners,
       against 97.3 % clean. No fault run has measured the slope of the
       offset-biased bank under either patch. The two slope entries can
       catch nothing while the row is missed, so varbank:faults:tap_short
       and varbank:faults:half_width stay in signoff/pending. The
       tap_short_cmid and half_width_cmid entries of signoff/varbank.toml
       plant the same patches and fail spec:cmid_typical. In the swap
       sign-off run they catch their faults at 4.44 % and 10.53 % at tt,
       where the study predicts 4.49 % and 12.23 %. Before the swap the
       fault runs measured the body-biased bank, then varbank_lin, under the
       patches of that time. They read a slope_dev_1g of 141.5, 108.9 and
       195.0 % with the tap short and 143.9, 109.6 and 198.2 % with the
       halved U3, against 140.9, 109.8 and 193.0 % clean in the clean-clone
       run. tests/test_faults.py checks that every patch applies without
       fuzz or offset and starts by saying it is a deliberate test bug, and
       it passed on the working tree of the swap on 2026-12-24.
   * - 4
     - The nMOS-pair core holds the tank at VDD, where a unit in arrangement
       C never inverts (ratio 1.08). With the tank at 0.3 V, the body at
       0.6 V and a 0.3 V swing, each source and drain is 0.6 V forward at
       the trough while the DC junction bench reports 0.3 V.
     - Medium
     - The vco core matches the arrangement. Every junction on the tank node
       is checked at the trough, so the body is at most (tank DC − Va) +
       0.3 V, and the junction bench sets the tank node to its DC minus Va.
     - Covered. The sizing checks arrangement C's source and drain at the
       trough, vreg/2 less the 0.3 V swing. The junction bench of the
       body-biased bank, benches/junctionrival.sp since the swap, holds the
       tank node at vreg less the swing in its DC sweep and swings it by
       0.3 V around vreg in three transients. It runs in ``make compare``,
       not in the sign-off. The junction bench of the offset-biased
       varbank_lin swings the tank pin by 0.3 V at every grid point
       (finding 10). tests/test_benches.py checks both post scripts against
       hand values. In arrangement A the bodies follow the swing (case 1 of
       the second review, section 4), and the comparison run reads the
       body-biased bank 7 to 8 mV under the sizing's prediction at each
       corner (doc/sizing.md, section 7).
   * - 5
     - A test VCO with 216 varactor fingers ran at about 1 to 1.8 s of wall
       time per simulated ns. A direct 1 MHz spectrum needs 5 to 10 µs per
       VCO, which takes 1.5 to 5 h against signoff's 30-minute run limit.
     - Medium to high
     - CI runs a few hundred nanoseconds per VCO and derives L(1 MHz) =
       S_f/(2 fm²) from the period sequence, checked against
       KVCO² Sv/(2 fm²). A 10 µs run with the Verilog-A models is made once
       outside CI and recorded.
     - Covered. The vco bench runs both test oscillators at tt in
       one transient of 200 periods after start-up and three KVCO windows,
       and derives L(1 MHz) from the period sequence. It took 11 min 17 s of wall
       time in ``signoff sim signoff/varbank.toml vco --corner tt`` of
       2026-12-24 09:48 on an idle machine. tests/test_hand_vco.py compares each
       bank's figure with KVCO² Sv/(2 fm²) on the committed edges of that
       run within 1.5 dB (doc/vco.md, sections 4 to 6). Two 10 µs runs with
       the Verilog-A models, ``python -m tank.spectrum`` of 2026-12-24 10:45
       and 10:53, read a reduction of 8.8 and 9.2 dB over 3 to 10 MHz
       against the CI form's 9.31 dB, and 12.3 and 6.9 dB over 0.7 to
       1.4 MHz, where a 10 µs record leaves about 1.7 dB of scatter and
       trnoise does not repeat (doc/vco.md, section 7).
   * - 6
     - The hand formula for R had units of Ω·m. Corrected to the channel
       term alone it gave Q 164 where the RF model gives 53, because RGO
       (40 Ω per instance) and RSHG dominate, and no channel formula holds
       near threshold at mid-tune.
     - Medium
     - Q is compared at the strong-inversion end of the grid with R = Rch/12
       + RGO + RSHG·W/(12·L) per finger, never on the multi-finger form.
     - Covered. tests/test_hand_q.py drives one unit of the extracted
       varpair (tests/fixtures/varpair.rc.spice, with wiring resistance),
       32 fingers at L = 0.22 µm, the size of varbank_lin's U2, at 5 GHz
       on its source-drain, the tank pin of arrangement O. Its gate sits
       1.028 V over source-drain and body, as U2 sees the strong-inversion
       end of the grid at tt on its 0.072 V tap. In the test's worked
       numbers the simulation reads Q 33.19 and C 204.94 fF. The hand value
       takes Vth 0.3640 V and the channel conductance from one finger's
       operating point, RGO 40 Ω and RSHG 3 Ω/sq from the card of
       sg13g2_lv_nmos_psp_rf, and 1.805 Ω of gate and source-drain wiring
       read from the fixture's resistors. It gives 86.46 Ω per finger and
       Q 34.46, 3.8 % above the simulation, and the test allows 20 %. A
       factor of 2 in R, RGO counted once per unit or the wiring left out
       each fail it. The agreement is partly a cancellation. The card's
       gate resistance per finger is 72.56 Ω, with RINT/(W·L) of 29.60 Ω
       that the formula leaves out, while the channel term counts for
       23.35 Ω where Rch/12 gives 44.19 Ω.
       test_card_gate_resistance_holds_a_contact_term_the_hand_formula_leaves_out
       holds the card's figure against the operating point. The 14 tests of
       tests/test_hand_q.py passed on the working tree of the swap on
       2026-12-24. Before the swap the same check ran on a unit of 30
       fingers at L = 0.15 µm.
   * - 7
     - With the sign of VSB inverted the sweep forward-biases source and
       drain by up to 1.3 V. The Vth measure fails from 0.8 to 1.0 V forward
       and √(2φF + VSB) has no real value below about −0.8 V, so the run
       stops on an error that signoff does not count as a catch.
     - Medium
     - The sizing code refuses any body bias more than 0.3 V forward. It
       reports that refusal, or a failed measure, as a failure of the
       Vth-shift test with that test's own message, which the fault's
       ``says`` names.
     - Covered. tank/sizing.py refuses a sweep point more than 0.3 V
       forward and turns a failed deck into the Vth-shift failure
       (tests/test_sizing.py::test_inverted_body_bias_is_refused and
       test_failed_simulation_is_a_failed_vth_shift_test). The vsb_sign
       fault of signoff/varbank.toml applies tests/faults/vsb_sign.patch
       and runs ``make vth-shift``, which must print "Vth-shift test
       failed".
   * - 8
     - A ladder of 80 kΩ nominal falls to 71.3 kΩ at the bcs corner and
       −40 °C (234 Ω per square) and draws 18.5 µA at 1.32 V, a margin of
       7.5 % where 20 % was planned.
     - Medium
     - The nominal ladder is at least 89 kΩ (about 342 squares), and the tap
       resistance and noise are restated at that value.
     - Covered. tests/test_varbank.py::test_ladder_matches_hand_calculation
       checks 50 rppd segments of w 0.5 µm and l 3.4 µm at 93.3 kΩ nominal
       from the PCell parameters against a hand calculation within 1 %, and
       test_segment_resistance_matches_ngspice compares one segment's
       formula with an ngspice operating point of the kit's rppd model
       within 1 %. tests/test_benches.py::test_ladder_bench_matches_the_hand_value_at_ff_cold
       compares the ladder bench on the extracted varbank_lin at ff_cold
       with a hand value of 15.64 µA within 2 %, which leaves 22 % margin
       under the 20 µA limit. The ladder bench reads 15.53 µA at ff_cold on
       the offset-biased varbank_lin in the swap sign-off run, as it read on
       the body-biased bank before the swap.

2.1 Items checked and holding
-----------------------------

Section 9 of the design review, *Design review of the varactor bank plan*,
lists six items that were worked and hold as planned. The table below gives
how each is covered.

.. list-table:: Items checked and holding
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Covered by
   * - The isolated p-well extracts as its own net in Magic.
     - Covered. The LVS of varbank_lin in the swap sign-off run extracts
       each unit's body as its own net, B1 to B4, each fed from its ladder
       tap through its own rppd string, and matches the schematic. Before
       the swap the body-biased bank matched with its bodies B2 to B6 and
       B1 on VSS at the 0 V tap.
   * - alterparam with rfmode=1 takes effect.
     - No longer needed. No bench or sizing deck switches rfmode by
       alterparam. Every finger's instance carries rfmode=1, and ``make
       datasheet`` reruns the C benches with the instance parameter rewritten
       to rfmode=0. In the swap datasheet run the two forms differ at
       0.1 V by 41 to 43 fF on varbank_lin and by up to 137 fF on
       varbank_conv (doc/varbank_lin.md, section 4), so the parameter takes
       effect.
   * - The .ac C and a slow-ramp C agree within 2.5 %.
     - Covered by the charge_check row. The charge bench of the swap
       sign-off run reads a largest difference of 1.157 % at tt on the
       extracted varbank_lin. Its ramp is 20 ps, not slow, since in
       arrangement O the feeds hold the source-drain and body nets through
       a slow ramp (finding 11). The body-biased bank, with no feed on its
       tank pin, read 0.448 % in the clean-clone run and the comparison run.
       Both benches integrate with Gear, since the trapezoidal rule let the
       RF model's non-quasi-static nodes ring and put the ramp C up to 70 %
       high in strong inversion.
   * - Six islands, walls, ladder and ring take about 1,000 to 2,000 µm².
     - Covered by the area row of signoff, which passes with
       varbank_lin.area_um2 = 13458.6 µm² against at most 20000 µm² in the
       swap sign-off run. The offset-biased bank is far larger than the
       item's estimate for six islands. Each of its units also carries a
       cmim of up to 50.54 µm side and two feed strings. The body-biased
       bank, now
       varbank_rival, measures 2972.6 µm², larger than the estimate because
       it also holds an NWell guard ring, a row of fourteen half-unit
       islands and the line routing.
   * - 40 seeds on a per-finger varpair gave σ = 0.32 %.
     - Covered. The mismatch row of signoff reads the mc bench on varpair
       over 40 fixed seeds at tt in CI. ``signoff sim signoff/varbank.toml
       mc --samples 40`` of 2026-12-24 read σ = 0.307 %, against at most
       1 %. tests/test_hand_mismatch.py compares the 40 samples with the
       hand value from the kit's mismatch card, 0.300 %, within a factor of
       1.3 either way, and checks that each slip of a factor of 2 in the
       hand value falls outside it (doc/mismatch.md, section 2).
   * - The ladder's tap noise at 1 MHz is thermal, about 16 nV/√Hz.
     - Covered outside CI. The laddernoise bench stands in the sign-off's
       cells beside the vco bench and prints the ladder's noise referred to
       the tuning line against the loop-filter resistor's density. No row
       reads it, so ``signoff run`` skips it and says so, and a [[goal]] on
       its figure was refused in a trial run, as the run had not measured
       it. ``signoff sim signoff/varbank.toml
       laddernoise`` of 2026-12-24 09:19 read 12.78 nV/√Hz at tt against
       12.77 nV/√Hz for the loop filter, a share of +0.01 dB, and +0.93 dB at
       ss_hot. The ladder of varbank_lin thus adds as much control-line noise
       as a 10 kΩ loop-filter resistor. tests/test_bias.py checks the share
       just either side of 0 dB.

3 Findings of the review of the change to global sizing
=======================================================

The table below gives findings 10 to 15 of the design review, *Review of the
change to global sizing*, with the severity that review assigned. The change
puts a linear program over single-unit C-V curves in place of the sizing
study's local search. The slope bound and the offset-biased bank of the
mixed-integer program, drawn and measured, are done (doc/sizing.md, sections
11 to 13). So are the benches that run on both linearized banks, ``make
compare`` and the swap, under step 7 of the architecture, further attempts
on the slope rows.

.. list-table:: Findings 10 to 15
   :header-rows: 1
   :widths: 6 26 8 26 26

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10
     - The couplers of arrangement O block DC, so a DC sweep with the tank
       pin at its DC less Va leaves every source-drain on its tap and shows
       no forward bias. In operation the source-drain follows about 0.9 of
       the swing and the body 0.1 to 0.2 of it. A body on its source-drain
       tap then reaches 0.28 to 0.34 V forward at Va = 0.4 V, and a body set
       0.3 V forward reaches 0.6 V.
     - Serious
     - In arrangement O the junction bench is a settled transient with a
       sine of amplitude Va on the tank pin, and it reads the peak forward
       bias of every junction. The sizing places each body by the fractions
       of the swing that its source-drain and body follow.
     - Partly covered. benches/junction.sp, the junction bench of
       signoff/varbank.toml, now serves the offset-biased varbank_lin in
       arrangement O. At every point of the tuning grid it swings the tank
       pin by a 0.3 V sine at 5 GHz around vreg and reads every
       source-drain to body and body to nBuLay junction. The feeds hold the
       nets for 14 to 430 ns, so each point runs two cycles from its
       operating point and the post script recentres the last cycle of
       every fed net on that point. The settling check, ``make settling``,
       holds that recentred cycle against a long run at tt. Its run of
       0.5 µs at 0.1 V, ``python -m tank.settling --stop 5e-7`` of
       2026-12-24 on the commit "Unit model record names the calibration
       banks as its source", read 0.2471 V against the bench's 0.2457 V,
       with every net's mean within 1.2 mV of its operating point but the
       slow source-drain nets still moving, so the settled figure is not
       yet known (doc/varbank_lin.md, section 9.3).
       tests/test_benches.py::test_junction_bench_reads_the_hand_value_of_a_linear_offset_bank
       runs the bench on a linear two-unit stand-in against its hand value
       within 0.5 mV, and it passed on the working tree of the swap on
       2026-12-24. In the swap sign-off run the junction row is met at
       0.2457, 0.2421 and 0.2479 V at tt, ss_hot and ff_cold, and in the
       crossing run at 0.2414 and 0.2476 V at ss_cold and ff_hot. The
       sizing still judges each O unit's finger in a 3 ns transient at
       tuning voltages of 0.1, 0.6 and 1.1 V only, and predicts 0.235 to
       0.244 V for varbank_lin. It puts each body on its unit's
       source-drain tap and does not set it from the two fractions.
   * - 11
     - A source-drain node fed from its tap through tens of kΩ has a time
       constant of several ns with its coupler and unit. A ramp that is not
       much shorter lets the tap hold the node, so the ramp charges the
       coupler alone. At a 1 ns ramp the ramp C differs from the .ac C by
       the order of 50 %, and charge_check, once met, would fail CI after a
       swap of the banks.
     - Serious
     - With couplers and feeds the ramp is shorter than a hundredth of the
       slowest feed's time constant, which the bench states, and the check
       is repeated on a one-unit case.
     - Covered. benches/charge.sp now runs on the offset-biased
       varbank_lin. It ramps the tank by 20 mV in 20 ps and integrates over
       a window of 110 ps, and it states both against the feeds' time
       constants, 14.5 ns for B1, the fastest, to 429.9 ns for S2, the
       slowest. Ramp and window stay under a hundredth of the fastest and so
       of every feed. tests/test_charge.py repeats the check on one
       offset-biased unit of eight fingers behind its cmim, with feeds of
       11.7 and 103 ns. With the bench's ramp and window its ramp C is held
       within the 5 % of charge_check of its .ac C, and a ramp a hundred
       times slower must read more than 20 % high. Both passed on the
       working tree of the swap on 2026-12-24. In the swap sign-off run
       charge_check is met at 1.157 % at tt.
   * - 12
     - At the 15.2 % optimum of the linear program the ratio is exactly 2.00
       at ss_hot. A real cap_cmim in series with its bottom plate takes that
       mix to about 1.83, and the kit's default junction areas in the
       extracted netlist take it lower still.
     - Serious
     - The program's dictionary is built in the form that the sign-off
       measures, with default junction areas, the extracted cmim, taps as
       fractions of the rail, wells, feeds and wiring. The bound is reported
       at a ratio of exactly 2.0, and the drawn bank is sized with a stated
       margin.
     - Covered. ``python -m tank.sizing bound`` bounds the slope by a
       linear program over dictionaries in the families' form at a ratio of
       exactly 2.0, with and without each parasitic (doc/sizing.md, section
       11). The O families carry the kit's cap_cmim, both feeds, the island
       diode, wiring and taps that follow the corner's rail, and their
       fingers carry no as or ad, so the model gives them the same default
       junction areas as the extracted fingers. The drawn bank of
       ``make sizing`` holds the ratio at 2.1, the margin of doc/sizing.md,
       section 12, with a unit model fitted by ``make extraction`` to three
       extracted banks (section 13). The bank that it sized on that model,
       now varbank_lin, was never seen by the fit. In the swap sign-off run
       it reads ratio_1g 2.105 to 2.159 and ratio_5g 2.113 to 2.161 against
       2.109 to 2.164 predicted for the lower of the two.
       tests/test_program.py recovers a known mix, refuses a ratio of 1.99
       and takes 2.01 in the bound and in the drawn bank, and
       tests/test_extraction.py recovers a known inner C and checks the
       unit model against a hand calculation. The well model of the
       families still drops most of each island's sidewall, pending row
       study:sizing:o_well_cap, which the unit model's fit absorbs for the
       banks it has seen.
   * - 13
     - Slope and ratio do not change when every finger count is scaled, so
       the program sets no bank size. Q through the gate wiring goes with
       ω R_g C_bank², each unit used carries a fixed island, coupler and
       feed, a basic solution can use dozens of units, and common-centroid
       halves need finger pairs.
     - Serious
     - The bank's C at tt and 0.6 V is fixed first, and R_g is taken from a
       layout of that size, so that Q becomes a linear bound. The drawn
       bank comes from a mixed-integer program with finger pairs and one
       binary for each unit used, and it is extracted and sized once more.
     - Partly covered. tank/program.py sizes the bank from integer counts
       of whole units of even finger counts, at most 8 units, with C at tt
       and 0.6 V fixed, each unit's fixed inner C, C and loss, and the Q row
       as a bound on summed conductance with the 1.14 Ω of wiring of the
       bank then drawn as varbank_rival (doc/sizing.md, section 12). tests/test_program.py holds the
       unit count, a fixed C of each unit that counts once per unit, a
       fixed loss, and a known mix in pairs. The first bank of the program
       was drawn, extracted and added to the fit (section 13), and the bank
       sized once more. That second bank is drawn as varbank_lin and
       measured on every row in the swap sign-off run, with an area of
       13458.6 µm² against 13064 µm² estimated. R_g is still the 1.14 Ω of
       the offset-biased bank of attempt 3 as drawn, not taken from a
       layout of the bank's own size. The drawn bank reads q_mid 18.13 to
       20.22 against 16.4 to 18.1 predicted. Step 7 takes R_g from the
       drawn bank.
   * - 14
     - The junction, charge, ladder and area rows run on varbank_lin alone,
       so the other bank's eligibility under the architecture, section 1.9,
       is only known after it has been renamed. A swap would also leave
       C_typ, the faults, varpair, the views and the model on the old bank.
     - Serious
     - A make target runs every bench of varbank_lin on both linearized
       banks and prints the figures without gating. A swap lands as one
       change that moves C_typ, the faults, varpair, the symbol, the LEF and
       the model.
     - Partly covered. ``make compare`` runs every bench of varbank_lin on
       both linearized banks, each in its own hookup, through
       signoff/compare.toml, and prints the figures without gating. In the
       comparison run both banks met every other binding row at every
       corner, and it took the offset-biased bank, at 77.8 % worst slope
       deviation against 193.0 % (doc/varbank_lin.md, section 7). The swap
       is one change of the working tree. It moves C_typ from 645.06 to
       637.29 fF by ``make typical``, the tap_short and half_width patches
       onto the offset-biased bank, varpair to two units of 32 fingers at
       L = 0.22 µm, the record's [pair], and the benches. The symbol, the
       LEF and the Verilog-A model came after the swap and are written for
       the offset-biased varbank_lin: the symbol from the cell's port
       table, the LEF from its GDS under signoff's rebuilt check, and the
       model from its extracted tt runs. A layout change without new LEF
       files fails signoff's rebuilt check. tests/test_vamodel.py compares
       the model with the committed fit input, not with the live bank, so a
       later swap must rerun ``python -m tank.vamodel fixture`` and ``fit``
       and would not be caught by that test alone.
   * - 15
     - In arrangement O the taps and the rail move the C-V one to one. The
       tap noise of about 14 to 19 nV/√Hz enters unfiltered at 1 MHz, 18 to
       21 dB above its share in the body-biased bank, and supply pushing
       grows by the same factor, while the cl_noise row counts only the
       control line.
     - Minor
     - The ladder-noise share and the supply pushing of both banks are
       reported and weighed in the choice of section 1.9 and in the
       datasheet.
     - Partly covered. The pushing and laddernoise benches of ``make
       compare`` and their rival forms report both figures for both banks
       beside the figures of finding 14. In the comparison run the
       offset-biased bank's pushing against tuning reads −0.119 to −0.124
       against −0.012 to −0.016 for the body-biased bank, and its ladder
       noise 12.7 to 14.2 nV/√Hz against 0.75 to 1.36 nV/√Hz, 20 to 25 dB
       more. tests/test_bias.py checks the noise bench against the hand
       density of one unit and the pushing figure against the sum over the
       biased nets of both banks at tt, and both passed on the working tree
       of the swap on 2026-12-24. doc/sizing.md, section 5, and the
       datasheet's section on the choice, doc/varbank_lin.md, section 7,
       give both figures beside the choice. Neither weighs them, since the
       rule of the architecture, section 1.9, chooses by the slope rows
       alone. The datasheet section was read in the working tree on
       2026-12-24, before it was committed. The laddernoise bench now prints
       its share against the loop-filter resistor, +0.01 dB at tt in
       ``signoff sim``, though no CI row reads it, so the ladder about doubles the
       control-line noise power of varbank_lin's oscillator (doc/vco.md,
       section 4.2).

3.1 Slope bound and junction areas
----------------------------------

Two further items of the change are named here with the run or test that
covers them. The table below gives both.

.. list-table:: Slope bound and junction areas
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Covered by
   * - The slope bound of each arrangement, with and without each
       parasitic.
     - ``make bound`` of doc/sizing.md, section 11, which names its run.
       It proves 43.8 % for arrangement O over the locked corners at both
       frequencies and 91.7 % over the corners and crossings, and no
       arrangement comes under the 15 % of the slope rows. The program is
       tested in tests/test_program.py.
   * - The 'tool:' row tool:junction_areas, for the as=0 ps=0 fingers of
       the extracted netlists.
     - ``make areas`` of doc/sizing.md, section 10, the project's own
       check, which compares the written and drawn junction areas and runs
       the C and Q benches on a copy with the drawn areas. It is tested in
       tests/test_areas.py. Its figures stand beside the sign-off ones and
       are not entered as sign-off figures. Its run was made before the
       swap, on the banks of that time, and no run on the swapped cells is
       given here.

4 Cases of the second review
============================

A second review found three cases by reading the architecture and the
specification, with nothing simulated. Each case holds for the architecture
as read, and the first also held for the body-biased bank as first drawn.
The sizing code and the junction benches now carry the rule of the first
case, the sizing carries the rule of the second, and the third stays open
under a narrowed row of signoff/pending. The table below gives each case
with the severity judged here and the rule it sets.

.. list-table:: Cases of the second review
   :header-rows: 1
   :widths: 5 27 14 30 24

   * - Case
     - Failing case
     - Severity
     - Fix and rule
     - Covered by
   * - 1
     - In arrangement O the tank reaches each unit's source-drain only
       through a cap_cmim, so a DC junction bench that sets the tank pin to
       its DC minus Va cannot move the internal source-drain node. With a
       0.1 V tap, the body at 0 V, Va 0.6 V and 80 % coupling, operation
       takes the internal node to −0.38 V, which is 0.38 V forward against
       the 0.3 V limit, while the DC bench reports −0.1 V.
     - High, because the binding junction row would pass on a bank whose
       junctions conduct in operation.
     - Arrangement O's junction figure comes from a settled transient with a
       sine of amplitude Va on SD. The figure is the largest instantaneous
       forward voltage at each unit's internal source-drain and body nodes,
       in the sizing and in the junction bench.
     - Partly covered. The case also holds for the bodies of arrangement
       A, which hang on ladder taps and follow the tank through the gate
       and wiring capacitance. On the first drawn body-biased bank, then
       varbank_lin, at ff_cold, a settled 1 GHz transient with a 0.3 V sine
       on the tank swung the top body 40 mV peak to peak and read 0.3164 V
       forward, where the DC sweep read 0.2963 V. The body-biased bank's
       junction bench, benches/junctionrival.sp since the swap, adds three
       such transients, at tuning voltages of 0.1, 0.6 and 1.1 V, to its DC
       sweep and saves every body that cells/varbank_rival.probes.spice
       lists. The sizing raises each arrangement A body by 0.09 of the
       swing, and the resized bank read 0.2556, 0.2207 and 0.2902 V at tt,
       ss_hot and ff_cold in the clean-clone run and in the comparison run
       (doc/sizing.md, section 7). That bench now runs in ``make compare``
       only. For arrangement O, tank/sizing.py runs each O finger with a
       0.3 V sine on its tank through the cmim and takes the most forward
       bias of the source-drain to body and body to nBuLay junctions over
       the last nanosecond of 3 ns at tune voltages of 0.1, 0.6 and 1.1 V.
       tests/test_sizing.py::test_o_junction_under_swing_matches_the_small_signal_divider
       compares it with an AC run of the same finger within 5 %. It
       predicts 0.235 to 0.244 V for varbank_lin. The junction bench of the
       offset-biased varbank_lin swings the tank pin at every grid point and
       saves every body and source-drain net that
       cells/varbank_lin.probes.spice lists. It reads 0.2421 to 0.2479 V in
       the swap sign-off run. Its two cycles per point are recentred rather
       than settled, and the check of that against a settled run of 2 µs is
       still running (finding 10).
   * - 2
     - Arrangement O puts the island's p-well to nBuLay and sidewall junction
       capacitance on the tank side when the body shares the source-drain
       tap. The wiring budget of the architecture, section 1.5, allows
       33 fF at L 0.21 µm or 93 fF at L 0.24 µm before the ratio falls
       under 2.0.
       At an assumed 0.5 fF/µm² the larger budget is about 16 µm² per
       half-unit island, less than a 2 µm finger island with its body ring
       needs, and the sizing simulates only finger devices.
     - High, because it can take arrangement O's ratio under 2.0 where the
       sizing does not look.
     - Every C and Q figure of arrangement O, in the sizing and in every C
       and Q bench, includes the well junction capacitance from kit data and
       the drawn island area. Where that capacitance takes the ratio under 2.0,
       the body is isolated from SD through a resistor.
     - Partly covered. Every arrangement O family of the sizing carries the
       kit's dpwdnw diode, with the body on its own feed resistor, and the
       layout of the offset-biased varbank_lin feeds source-drain and body
       through separate rppd strings. With the body on the source-drain net
       six equal units at tt read a ratio_1g of 1.36, and on its own feed
       1.90, in the sizing run of doc/sizing.md, section 4. Extraction
       writes no p-well to nBuLay diode, so tank.varbank writes one dpwdnw
       per drawn island, sized to its p-well area and perimeter, into
       cells/varbank_lin.wells.spice and cells/varbank_rival.wells.spice,
       and the C, Q, junction and charge benches of both banks include
       them. With the wells the offset-biased varbank_lin reads a ratio_1g
       of 2.105 to 2.159 in the swap sign-off run and 2.113 to 2.182 at the
       crossings, where the sizing predicts 2.109 to 2.181 for the lower of
       its two frequencies (doc/sizing.md, sections 5 and 13). Before the
       swap the offset-biased bank of attempt 3 read 1.96 to 2.07 with the
       wells in the clean-clone run, against 2.00 to 2.12 predicted. The
       sizing's own well model loses most of each finger's sidewall and
       leaves the well out of arrangement A, pending row
       study:sizing:o_well_cap. The unit model of the mixed-integer program
       takes up the difference for the three banks that it was fitted
       to.
   * - 3
     - Va comes from the vco bench, which runs after the sizing that needs it
       and only at tt. A fast-cold core that swings wider than the typical
       one can forward-bias a junction that the bench passed. In arrangement
       C with a top body tap of 0.40 V and Va 0.45 V at tt, ff_cold gives a
       tap of 0.44 V, a tank DC of 0.615 V and a true Va of 0.55 V, which is
       0.375 V forward while the bench reports 0.275 V.
     - Medium, because the excess is about 0.1 V and appears at the fast
       corners only.
     - Va is a fixed bound set in the sizing step. It is the largest
       single-ended amplitude of the test core with a simple tank at every
       corner and crossing over the tuning range. The sizing and the
       junction bench use that bound, and the vco step rechecks it.
     - Partly covered. The amplitude bench runs the test oscillator on
       varbank_lin at the three locked corners and both crossings over five
       tuning voltages, and ``signoff sim signoff/amplitude.toml amplitude``
       of 2026-12-24 09:05 read at most 0.343 V, at ff_cold and 0.1 V
       (doc/vco.md, section 3). Va = 0.35 V now drives both junction
       benches, and varbank_lin's junction row reads 0.2817 to 0.2888 V in
       ``signoff sim signoff/varbank.toml junction`` of 2026-12-24 10:02.
       The sizing takes the same Va. ``make sizing`` first stopped in the
       slope bound of arrangement O at that swing, and after the bound's
       program was mended (doc/sizing.md, section 11) it sized the record at
       0.35 V on 2026-12-24.

5 Observations from the Q bench step
====================================

The Q bench step turned up two facts that no review named. The table below
gives them with what was done.

.. list-table:: Observations
   :header-rows: 1
   :widths: 45 55

   * - Observation
     - Action
   * - Magic writes each extracted finger with as=0 and ps=0, and only one
       terminal's share of the strips beside it on ad and pd, half the
       drawn diffusion. The kit's sg13_lv_nmos subcircuit takes as=0 as
       absent and recomputes both as and ad as w·z1, 0.68 µm² a side, 1.67
       times the drawn junction area of the offset-biased bank of attempt
       3, then varbank_rival, and 1.66 times that of the body-biased bank,
       then varbank_lin.
     - Noted in the pending rows stretch:rival and tool:junction_areas,
       since arrangement O puts the source and drain on the tank side.
       ``make areas`` compares the extracted areas with the drawn
       diffusion and runs the C and Q benches on a copy with each finger's
       as and ps copied from its ad and pd, which matches the drawing. Its
       run of doc/sizing.md, section 10, reads cvrival ratio_1g 2.095 at
       ss_hot on the copy against 1.962 as extracted. These are not
       sign-off figures. A scratch rerun on 2026-12-23 of
       signoff's cvrival and qrival decks at tt with as set to 1e-18 read a
       ratio_1g of 2.09 against 2.01 and Q 13.0 against 11.8 on the earlier
       rival wiring. The body-biased bank, whose tank drives only gates,
       moved from 2.538 to 2.548. The signed-off figures keep the netlist
       as signoff extracts it. Since the swap the offset-biased bank, with
       its source and drain on the tank side, is varbank_lin, and no run of
       ``make areas`` on the swapped cells is given here.
   * - The wiring resistance held most of the loss. The first layout read
       q_mid_5g 11.3 at tt, against 39 with the extracted resistors of G and
       SD set to 1 mΩ.
     - The generator now gives every half-unit one Metal2 gate pad along
       its whole gate-ring bar, a 3 µm gate bus of Metal2 and Metal3 fed from
       the middle, and in arrangements A and the conventional bank a
       source-drain trunk doubled on Metal5. Arrangement O's source-drain
       lines and coupler drops scale with each unit's coupler. In the
       clean-clone run, before the swap, the q bench then read 24.8 to 29.6
       on the body-biased bank and qrival 17.4 to 20.1 on the offset-biased
       bank of attempt 3. In the swap sign-off run q_mid reads 18.13 to
       20.22 on the offset-biased varbank_lin and rival_q_mid 24.77 to
       29.61 on the body-biased varbank_rival.

5.1 Observation beyond the locked corners
-----------------------------------------

.. list-table:: Observation
   :header-rows: 1
   :widths: 55 45

   * - Observation
     - Action
   * - Slow transistors at −40 °C on the 1.32 V rail, which no locked
       corner holds, put varbank_lin's top step above 1.1 V, and its ratio
       read 1.89.
     - CI runs that case, and the sizing holds the ratio there.

5.2 Observation on the datasheet
--------------------------------

.. list-table:: Observation
   :header-rows: 1
   :widths: 55 45

   * - Observation
     - Action
   * - The datasheet gave attempt 4's ladder noise for varbank_lin drawn
       now, and its operating conditions named no largest tank amplitude.
     - It gives the laddernoise run of the bank drawn now, and bounds the
       amplitude by the junction bench's swing.

6 Keeping the table
===================

A row stays in this table once it is entered, and its entry in the column
"Covered by" changes as the work proceeds. "Covered" means that the named test
or run was done in full, and "partly covered" names the part that was done and
the step that will cover the rest.
