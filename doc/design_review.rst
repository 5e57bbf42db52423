=====================================
yarrow-tank Design Review Table
=====================================

1 Scope
=======

This table holds every finding of the plan's review, *Design review of the
varactor bank plan*, together with its third turn, *Review of the change to
global sizing*, and every case of the plan's second review, *Cases from a
second review of the plan*. Each row gives the failing case, its severity, the
fix, and the test or run that covers it, or "not covered yet" with the step of
work that will cover it. Steps are named after the order of work in section 9
of *Linearized MOS Varactor Bank for IHP SG13G2*, the plan. The first layout
step, the sizing study step, the C-V benches step and the Q bench step are
done. Step 7, further attempts on the slope rows, has the slope bound and a
sized offset-biased bank, which is not drawn as a cell yet.

The figures of this table come from the runs below, unless a row names
another run.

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

2 Findings of the plan review
=============================

The table below gives findings 1 to 8 of *Design review of the varactor bank
plan*, sections 1 to 8, with the severity that review assigned.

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
       fast_hot, and judges cmid_corner on each candidate before the choice
       (doc/sizing.md, section 4). The cv bench holds the tank pin of the
       extracted varbank_lin at vreg, and in the clean-clone run its
       cmid_dev reads 8.78 % at ss_hot and 9.36 % at ff_cold against
       C_typ. The extracted bank at the crossings ss_cold and ff_hot is run
       once outside CI from signoff/varbank_crossings.toml
       (doc/crossings.md). There cmid_dev
       misses at ss_cold with 12.03 %, so the row stays open under
       study:crossings.
   * - 2
     - Signoff extracts and simulates one device per finger with
       pre_layout=0, while the plan sized one multi-finger device and set
       rfmode=1 only in the q bench. At L = 0.18 µm the ratio read 2.31 in
       the sizing form and 1.96 in the extracted form, which fails ratio_1g
       before wiring, and Q read 12 on one 18-finger device against 45 per
       finger.
     - High
     - Every stage simulates the extracted form (ng = 1, repeated instances,
       pre_layout=0) with rfmode=1 in every bench, and units are drawn with
       the kit's rfnmos PCell. The initial L is 0.22 µm, and the datasheet
       reports the ratio in both model forms.
     - Covered. The units are drawn
       with the kit's rfnmos PCell, and cells/varbank_lin.spice,
       cells/varbank_conv.spice and cells/varpair.spice write one
       sg13_lv_nmos instance per finger (ng=1, rfmode=1, no m). The LVS of
       ``signoff run signoff/varbank.toml`` matches them finger by finger.
       The sizing simulates the same per-finger form (doc/sizing.md). The
       cv, cvrival, cvconv and charge benches run on the extracted netlist,
       whose every finger carries rfmode=1 and pre_layout=0, and
       doc/varbank_lin.md, section 4, gives ratio and slope of every bank
       at every corner in both model forms from the datasheet run.
       varbank_lin reads a ratio_1g of 2.49 to 2.59 with rfmode=1 and 1.86
       to 1.93 with rfmode=0. The q, qrival and qconv benches take Q from
       .ac at 5 GHz on the same per-finger netlists, extracted with wiring
       resistance (parasitics = "rc" on every cell).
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
       third attempt of ``make sizing``, and the study predicts the slope
       deviation of both linearized banks with every tap short and every
       halved unit (doc/sizing.md, section 6). signoff/varbank.toml plants
       tap_short twice, failing lvs and spec:slope_1g, and half_width once,
       failing spec:slope_1g, from tests/faults/tap_short.patch and
       tests/faults/half_width.patch. In the clean-clone run the lvs entry
       catches the short. The clean varbank_lin reads a slope_dev_1g of
       140.9, 109.8 and 193.0 % at tt, ss_hot and ff_cold there, and the
       fault runs read 141.5, 108.9 and 195.0 % with the tap short and
       143.9, 109.6 and 198.2 % with the halved U3. The two slope entries
       can catch nothing while the row is missed, so
       varbank:faults:tap_short and varbank:faults:half_width stay in
       signoff/pending. The same fault runs move cmid_dev to 0.76 % at tt
       with the tap short, and to 4.32 % at tt and 12.67 % at ss_hot with
       the halved U3, past the limits of cmid_typical and cmid_corner. The
       tap_short_cmid and half_width_cmid entries of signoff/varbank.toml
       plant the same patches and fail spec:cmid_typical, and both catch
       their fault in the clean-clone run. tests/test_faults.py
       checks that every patch applies without fuzz or offset and starts by
       saying it is a deliberate test bug.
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
       trough, vreg/2 less the 0.3 V swing, and the junction bench of
       signoff/varbank.toml holds the tank node at vreg less the swing in
       its DC sweep and swings it by 0.3 V around vreg in three transients.
       tests/test_benches.py checks the bench's post script against hand
       values. In arrangement A the bodies follow the swing (case 1 of the
       second review, section 4), and the bench reads 7 to 8 mV under the
       sizing's prediction at each corner (doc/sizing.md, section 7).
   * - 5
     - A test VCO with 216 varactor fingers ran at about 1 to 1.8 s of wall
       time per simulated ns. A direct 1 MHz spectrum needs 5 to 10 µs per
       VCO, which takes 1.5 to 5 h against signoff's 30-minute run limit.
     - Medium to high
     - CI runs a few hundred nanoseconds per VCO and derives L(1 MHz) =
       S_f/(2 fm²) from the period sequence, checked against
       KVCO² Sv/(2 fm²). A 10 µs run with the Verilog-A models is made once
       outside CI and recorded.
     - Not covered yet. Mismatch and vco bench step.
   * - 6
     - The hand formula for R had units of Ω·m. Corrected to the channel
       term alone it gave Q 164 where the RF model gives 53, because RGO
       (40 Ω per instance) and RSHG dominate, and no channel formula holds
       near threshold at mid-tune.
     - Medium
     - Q is compared at the strong-inversion end of the grid with R = Rch/12
       + RGO + RSHG·W/(12·L) per finger, never on the multi-finger form.
     - Covered. tests/test_hand_q.py drives one 30-finger unit of the
       extracted varpair (tests/fixtures/varpair.rc.spice, with wiring
       resistance) at 5 GHz with its gate at 1.20 V and its source-drain at
       0.1 V, the strong-inversion end of the grid at tt. The simulation
       reads Q 50.4 and C 128.2 fF. The hand value takes Vth 0.438 V and
       the channel conductance from one finger's operating point, RGO
       40 Ω and RSHG 3 Ω/sq from the card of sg13g2_lv_nmos_psp_rf, and
       1.87 Ω of gate and source-drain wiring read from the fixture's
       resistors. It gives 77.5 Ω per finger and Q 55.7, 10.5 % above the
       simulation, and the test allows 20 %. A factor of 2 in R, RGO
       counted once per unit or the wiring left out each fail it. The
       agreement is partly a cancellation. The card adds RINT/(W·L),
       43.4 Ω per finger, which the formula leaves out, while the channel
       term loads only the intrinsic part of C and counts for less than
       Rch/12. test_card_gate_resistance_holds_a_contact_term_the_hand_formula_leaves_out
       holds the card's 87.75 Ω per finger against the operating point.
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
       under the 20 µA limit.

2.1 Items checked and holding
-----------------------------

Section 9 of *Design review of the varactor bank plan* lists six items that
were worked and hold as planned. The table below gives how each is covered.

.. list-table:: Items checked and holding
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Covered by
   * - The isolated p-well extracts as its own net in Magic.
     - Covered. The LVS of varbank_lin under signoff extracts each unit's
       body as its own net (B2 to B6, and B1 on VSS at the 0 V tap) and
       matches the schematic.
   * - alterparam with rfmode=1 takes effect.
     - No longer needed. No bench or sizing deck switches rfmode by
       alterparam. Every finger's instance carries rfmode=1, and ``make
       datasheet`` reruns the C benches with the instance parameter rewritten
       to rfmode=0. The two forms differ by up to 100 fF at 0.1 V
       (doc/varbank_lin.md, section 4), so the parameter takes effect.
   * - The .ac C and a slow-ramp C agree within 2.5 %.
     - Covered by the charge_check row. The charge bench of ``signoff run
       signoff/varbank.toml`` reads a largest difference of 0.448 % at tt
       on the extracted varbank_lin. It integrates with Gear, since the
       trapezoidal rule let the RF model's non-quasi-static nodes ring and
       put the ramp C up to 70 % high in strong inversion.
   * - Six islands, walls, ladder and ring take about 1,000 to 2,000 µm².
     - Covered by the area row of signoff, which passes with
       varbank_lin.area_um2 = 2972.6 µm² against at most 20000 µm² in the
       clean-clone run. The drawn cell is larger than the estimate because
       it also holds an NWell guard ring, a row of fourteen half-unit
       islands and the line routing.
   * - 40 seeds on a per-finger varpair gave σ = 0.32 %.
     - Not covered yet. Mismatch and vco bench step.
   * - The ladder's tap noise at 1 MHz is thermal, about 16 nV/√Hz.
     - Not covered yet. Mismatch and vco bench step.

3 Findings of the review of the change to global sizing
=======================================================

The table below gives findings 10 to 15 of *Review of the change to global
sizing*, sections 10 to 15, with the severity that review assigned. The
change puts a linear program over single-unit C-V curves in place of the
sizing study's local search. The slope bound and the sized offset-biased
bank of that change are done (doc/sizing.md, sections 11 to 13). Drawing
that bank and the benches that run on both linearized banks belong to step
7 of the plan, further attempts on the slope rows.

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
     - Partly covered. The sizing judges every O candidate in a 3 ns
       transient with a 0.3 V sine on the tank, as for case 1 of the second
       review (section 4), and the chosen varbank_rival reaches 0.230 V
       there (doc/sizing.md, section 5). It judges each body by that
       transient but does not yet set it from the two fractions. The
       junction bench of signoff/varbank.toml serves varbank_lin, whose tank
       drives only gates, and stays a DC sweep. No junction bench runs on an
       O bank. Step 7 writes the transient bench with the benches that run
       on both linearized banks.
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
     - Not covered yet. The charge bench runs on varbank_lin, which has no
       coupler or feed on its tank pin, and reads 0.448 % at tt in the
       clean-clone run. No charge bench runs on varbank_rival. Step 7
       writes one with the stated ramp and its one-unit check.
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
       section 12, with a unit model fitted by ``make extraction`` to two
       extracted banks (section 13). Its own extraction, which the fit never
       saw, reads ratio_1g 2.129 to 2.178 against 2.118 to 2.167 predicted.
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
       as a bound on summed conductance with the drawn rival's 1.14 Ω of
       wiring (doc/sizing.md, section 12). tests/test_program.py holds the
       unit count, a fixed C of each unit that counts once per unit, a
       fixed loss, and a known mix in pairs. The first bank of the program
       was extracted and the model fitted to it (section 13), and the bank
       sized once more. That bank is not drawn as a cell, its area enters
       as an estimate only, and R_g comes from varbank_rival, not from a
       layout of its own size. Step 7 draws it and measures it on every
       row.
   * - 14
     - The junction, charge, ladder and area rows run on varbank_lin alone,
       so the other bank's eligibility under section 1.9 of the plan is only
       known after it has been renamed. A swap would also leave C_typ, the
       faults, varpair, the views and the model on the old bank.
     - Serious
     - A make target runs every bench of varbank_lin on both linearized
       banks and prints the figures without gating. A swap lands as one
       change that moves C_typ, the faults, varpair, the symbol, the LEF and
       the model.
     - Not covered yet. signoff/varbank.toml runs only the cvrival and
       qrival benches on varbank_rival, and no make target runs the other
       benches on it. Step 7 adds the target and makes the choice.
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
     - Not covered yet. Neither figure is measured for either bank. Step 7
       reports both beside the figures of finding 14, and the mismatch and
       vco bench step measures the ladder-noise share in the test VCO.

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
       are not entered as sign-off figures.

4 Cases of the second review
============================

A second review found three cases by reading the plan and the specification,
with nothing simulated. Each case holds for the plan as read, and the first
also held for the drawn varbank_lin. The sizing code and the junction bench
now carry the rule of the first case, the sizing carries the rule of the
second, and the third stays open under a narrowed row of signoff/pending. The table below gives each case with the
severity judged here and the rule it sets.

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
     - Covered. The case also holds for the bodies of arrangement A, which
       hang on ladder taps and follow the tank through the gate and wiring
       capacitance. On the first drawn varbank_lin at ff_cold, a settled
       1 GHz transient with a 0.3 V sine on the tank swung the top body
       40 mV peak to peak and read 0.3164 V forward, where the DC sweep
       read 0.2963 V. The junction bench now adds three such transients,
       at tuning voltages of 0.1, 0.6 and 1.1 V, to its DC sweep and saves
       the nets that cells/varbank_lin.probes.spice lists, every body and,
       in arrangement O, every source-drain net. The sizing raises each
       arrangement A body by 0.09 of the swing, and the resized
       varbank_lin reads 0.2556, 0.2207 and 0.2902 V at tt, ss_hot and
       ff_cold in the clean-clone run (doc/sizing.md, section 7). For
       arrangement O, tank/sizing.py runs each O finger with a 0.3 V sine
       on its tank through the cmim and takes the most forward bias of the
       source-drain to body and body to nBuLay junctions over the last
       nanosecond of 3 ns at tune voltages of 0.1, 0.6 and 1.1 V.
       tests/test_sizing.py::test_o_junction_under_swing_matches_the_small_signal_divider
       compares it with an AC run of the same finger within 5 %. The
       chosen rival reaches 0.230 V in that run. No junction bench runs on
       varbank_rival, since the junction row holds varbank_lin only.
   * - 2
     - Arrangement O puts the island's p-well to nBuLay and sidewall junction
       capacitance on the tank side when the body shares the source-drain
       tap. The wiring budget of the plan's section 1.5 allows 33 fF at
       L 0.21 µm or 93 fF at L 0.24 µm before the ratio falls under 2.0.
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
       rival's layout feeds source-drain and body through separate rppd
       strings. With the body on the source-drain net six equal units at tt
       read a ratio_1g of 1.36, and on its own feed 1.90, in the run of
       ``make sizing`` of doc/sizing.md. Extraction writes no p-well to
       nBuLay diode, so tank.varbank writes one dpwdnw per drawn island,
       sized to its p-well area and perimeter, into
       cells/varbank_lin.wells.spice and cells/varbank_rival.wells.spice,
       and the cv, cvrival, charge, q and qrival benches include them. With
       the wells cvrival reads a ratio_1g of 1.96 to 2.07 over the corners
       in the clean-clone run, under the 2.0 of the stretch row at ss_hot,
       where the sizing had predicted 2.00 to 2.12 (doc/sizing.md, section
       5). The sizing's own well model loses most of each finger's sidewall
       and leaves the well out of arrangement A, pending row
       study:sizing:o_well_cap.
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
     - Not covered yet. The sizing and the junction bench take a 0.3 V
       swing, and the test core that bounds it is not built, pending row
       study:sizing:amplitude. In arrangement A the tank drives only gates,
       so the swing moves no junction of varbank_lin.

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
       times the drawn junction area of varbank_rival and 1.66 times that
       of varbank_lin.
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
       rival wiring.
       varbank_lin, whose tank drives only gates, moved from 2.538 to 2.548.
       The signed-off figures keep the netlist as signoff extracts it.
   * - The wiring resistance held most of the loss. The first layout read
       q_mid_5g 11.3 at tt, against 39 with the extracted resistors of G and
       SD set to 1 mΩ.
     - The generator now gives every half-unit one Metal2 gate pad along
       its whole gate-ring bar, a 3 µm gate bus of Metal2 and Metal3 fed from
       the middle, and in arrangements A and the conventional bank a
       source-drain trunk doubled on Metal5. Arrangement O's source-drain
       lines and coupler drops scale with each unit's coupler. The q bench
       then reads 24.8 to 29.6 and qrival 17.4 to 20.1 over the corners in
       the clean-clone run.

6 Keeping the table
===================

A row stays in this table once it is entered, and its entry in the column
"Covered by" changes as the work proceeds. "Covered" means that the named test
or run was done in full, and "partly covered" names the part that was done and
the step that will cover the rest.
