=====================================
yarrow-tank Design Review Table
=====================================

1 Scope
=======

This table holds every finding of the plan's review, *Design review of the
varactor bank plan*, and every case of a second review of the plan, *Linearized
MOS Varactor Bank for IHP SG13G2*. Each row gives the failing case, its
severity, the fix, and the test or run that covers it, or "not covered yet"
with the step of work that will cover it. Steps are named after the order of
work in section 9 of the plan. The first layout step, the sizing study step,
the C-V benches step and the Q bench step are done.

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
       extracted varbank_lin at vreg, and in ``signoff run
       signoff/varbank.toml`` of 2026-12-23 its cmid_dev reads 8.98 % at
       ss_hot and 9.56 % at ff_cold against C_typ. The extracted bank at the
       crossings ss_cold and ff_hot is run once outside CI from
       signoff/varbank_crossings.toml (doc/crossings.md). There cmid_dev
       misses at ss_cold with 12.07 %, so the row stays open under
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
       at every corner in both model forms from ``make datasheet``.
       varbank_lin reads a ratio_1g of 2.55 to 2.65 with rfmode=1 and 1.88
       to 1.96 with rfmode=0. The q, qrival and qconv benches take Q from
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
       tests/faults/half_width.patch. In ``signoff run
       signoff/varbank.toml`` of 2026-12-23 the lvs entry catches the short.
       The clean varbank_lin reads a slope_dev_1g of 139.4, 109.4 and
       191.1 % at tt, ss_hot and ff_cold, the tap short 141.1, 108.6 and
       193.7 %, and the halved U3 143.6, 109.2 and 198.1 %. The two slope
       entries can catch nothing while the row is missed, so
       varbank:faults:tap_short and varbank:faults:half_width stay in
       signoff/pending. tests/test_faults.py checks that every patch
       applies and starts by saying it is a deliberate test bug.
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
       signoff/varbank.toml holds the tank node at vreg less the swing.
       tests/test_benches.py checks the bench's post script against hand
       values, and the bench's figure on the drawn bank equals the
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
     - Covered. tests/test_hand_q.py drives one 26-finger unit of the
       extracted varpair (tests/fixtures/varpair.rc.spice, with wiring
       resistance) at 5 GHz with its gate at 1.20 V and its source-drain at
       0.1 V, the strong-inversion end of the grid at tt. The simulation
       reads Q 52.5 and C 111.5 fF. The hand value takes Vth 0.438 V and
       the channel conductance from one finger's operating point, RGO
       40 Ω and RSHG 3 Ω/sq from the card of sg13g2_lv_nmos_psp_rf, and
       1.95 Ω of gate and source-drain wiring read from the fixture's
       resistors. It gives 77.5 Ω per finger and Q 57.9, 10 % above the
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
       signoff/varbank.toml`` reads a largest difference of 0.466 % at tt
       on the extracted varbank_lin. It integrates with Gear, since the
       trapezoidal rule let the RF model's non-quasi-static nodes ring and
       put the ramp C up to 70 % high in strong inversion.
   * - Six islands, walls, ladder and ring take about 1,000 to 2,000 µm².
     - Covered by the area row of signoff, which passes with
       varbank_lin.area_um2 = 2802.6 µm² against at most 20000 µm² in
       ``signoff run signoff/varbank.toml`` of 2026-12-23. The
       drawn cell is larger than the estimate because it also holds an
       NWell guard ring, a row of fourteen half-unit islands and the line
       routing.
   * - 40 seeds on a per-finger varpair gave σ = 0.32 %.
     - Not covered yet. Mismatch and vco bench step.
   * - The ladder's tap noise at 1 MHz is thermal, about 16 nV/√Hz.
     - Not covered yet. Mismatch and vco bench step.

3 Cases of the second review
============================

A second review found three cases by reading the plan and the specification,
with nothing simulated. Each case holds for the plan as read. The sizing code
now carries the rules of the first two cases, and the third stays open under
a narrowed row of signoff/pending. The table below gives each case with the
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
     - Covered, in the sizing, which is the only place where arrangement O
       is judged on the junction row, because varbank_lin is in arrangement
       A. tank/sizing.py runs each O finger with a 0.3 V sine on its tank
       through the cmim and takes the most forward bias of the source-drain
       to body and body to nBuLay junctions over the last nanosecond of
       3 ns at tune voltages of 0.1, 0.6 and 1.1 V.
       tests/test_sizing.py::test_o_junction_under_swing_matches_the_small_signal_divider
       compares it with an AC run of the same finger within 5 %. The
       chosen rival reaches 0.230 V in that run. A junction bench for an O bank in
       varbank_lin would need the same transient.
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
       and the cv, cvrival, charge, q and qrival benches include them. With the wells
       cvrival reads a ratio_1g of 1.87 to 1.98 over the corners in
       ``signoff run signoff/varbank.toml`` of 2026-12-23, under the 2.0 of
       the stretch row, and the sizing had predicted 2.00 to 2.13. The sizing's own well
       model loses most of each finger's sidewall and leaves the well out of
       arrangement A, pending row study:sizing:o_well_cap.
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

4 Observations from the Q bench step
====================================

The Q bench step turned up two facts that no review named. The table below
gives them with what was done.

.. list-table:: Observations
   :header-rows: 1
   :widths: 45 55

   * - Observation
     - Action
   * - Magic writes each extracted finger with as=0 and ps=0, giving the
       shared source and drain strips to one finger's ad and pd. The kit's
       sg13_lv_nmos subcircuit takes as=0 as absent and recomputes both as
       and ad as w·z1, 0.68 µm² a side, about 3.6 times the drawn junction
       area per finger.
     - Noted in the pending row stretch:rival, since arrangement O puts the
       source and drain on the tank side. A scratch rerun on 2026-12-23 of signoff's
       cvrival and qrival decks at tt with as set to 1e-18 read a ratio_1g of 2.09
       against 2.01 and Q 13.0 against 11.8 on the earlier rival wiring.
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
       then reads 25.9 to 30.9 and qrival 17.4 to 20.1 over the corners in
       ``signoff run signoff/varbank.toml`` of 2026-12-23.

5 Keeping the table
===================

A row stays in this table once it is entered, and its entry in the column
"Covered by" changes as the work proceeds. "Covered" means that the named test
or run was done in full, and "partly covered" names the part that was done and
the step that will cover the rest.
