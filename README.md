# yarrow-tank

LC-tank blocks on IHP SG13G2 for oscillators that tune with an inversion-mode
MOS varactor. The first release is a linearized varactor bank. Its units are
isolated-body sg13_lv_nmos devices, each in its own p-well island, and an
rppd ladder biases them so that the unit C-V curves step along the tuning
axis. A conventional bank of equal width serves as the reference, and
varpair holds two units for matching.

## 1 Cells

The layout library draws four cells from the sizing record in
design/varbank.toml, which the sizing study writes. The study is in
doc/sizing.md, and the datasheet doc/varbank_lin.md gives the choice between
the two linearized banks with the figures of both. A bank's units may differ
in fingers and L. The halves of one row then differ in height only, stand on
one baseline and share their NWell walls, and the dummies take the first
unit's size.

| Cell | Content | Pins |
|---|---|---|
| varbank_lin | the offset-biased bank in arrangement O, three units of 32 fingers of 2 um at L from 0.22 to 0.30 um, each in two half-unit islands in common-centroid order with a dummy half at each end. Each unit has its own cap_cmim from SD to its source-drain net, and its source-drain and body are each fed from one tap of an rppd ladder on the rail through a string of ten rppd segments. A ptap ring on VSS and an NWell ring on VDD enclose the bank | G, SD, VDD, VSS |
| varbank_rival | the body-biased bank in arrangement A in the same kind of row, five units of 14 to 30 fingers at L from 0.15 to 0.30 um with their bodies on ladder taps from 0.024 to 0.336 V | G, SD, VDD, VSS |
| varbank_conv | varbank_lin's units in the plain substrate with their bodies on VSS, in one row with dummies and the same rings | G, SD, VDD, VSS |
| varpair | two equal units of the record's pair size in the order A B B A, with separate source-drain pins | G, SDA, SDB, VDD, VSS |

In arrangement O the tank drives SD and the tuning line drives G. In
arrangement A, and in varbank_conv and varpair, the tank drives G and the
tuning line drives SD. varbank_lin labels its body nets B1 upwards and its
source-drain nets S1 upwards, none of them VSS, since even a 0 V unit is fed
through its strings. varbank_rival draws one body line per distinct tap and
labels it in the top cell with the body net of the first unit on that tap,
so units that share a tap share one net. A line on the ladder's 0 V end is
the VSS net.

## 2 Use

These commands serve the project.

| Command | Action |
|---|---|
| `make` | creates .venv on first use, draws every layout into build/gds, writes every schematic into cells/ and compiles the Verilog-A models into build/models |
| `make test` | builds the LEF abstracts and the models, runs the pytest suites, the guard-ring check and the Vth-shift test, then `signoff run signoff/varbank.toml` |
| `make lef` | writes the LEF abstract of every cell from its GDS with Magic into build/lef. The sign-off compares them with the committed lef/, so a layout change needs the new files copied there |
| `make models` | compiles models/varbank_lin.va and models/varbank_conv.va with openvaf into build/models. `python -m tank.vamodel fixture` and `fit` refit them after new cv and q runs |
| `make views` | netlists schematics/tank_test.sch with xschem in batch mode into build/views and checks varbank_lin's pins. `python -m tank.views` rewrites the symbols in symbols/ |
| `make plot` | reruns the cv benches of the three banks at tt and writes doc/cv_tt.svg |
| `python -m tank.spectrum` | runs the test oscillator for 10 µs at tt with the Verilog-A models of both banks and reads L(1 MHz) from the phase spectrum, into build/spectrum. It gates nothing |
| `make sizing` | reruns the sizing study and sizes the offset-biased bank by column generation and a mixed-integer program over every legal whole unit, with the slope judged at the locked corners and the ratio held at the crossings and on the high rail as well, rewrites design/varbank.toml and redraws the cells |
| `make bound` | bounds the slope deviation of each arrangement by a linear program over unit curves, with and without each parasitic, on each locked corner and at each frequency, and sizes an offset-biased bank over both sets of corners, into build/sizing/bound.md |
| `make wide` | sizes the offset-biased bank by column generation over every legal whole unit and prints the relaxed figures beside the drawn bank, into build/sizing/wide.md, leaving the record as it is |
| `make breakdown` | breaks the C on each inner node of varbank_lin down by carrier from its extraction, into build/breakdown/breakdown.md |
| `make extraction` | fits the unit model of the offset-biased banks to the extraction of the banks of design/calibration.toml, each drawn in the place of the record's offset-biased bank, rewrites design/offset_extraction.toml, and compares the model with the extraction of the record's own offset-biased bank |
| `make vth-shift` | runs the sizing code's Vth-shift test alone |
| `make typical` | rewrites C_typ in doc/varbank_lin.typ from the cv bench at tt |
| `make datasheet` | writes the datasheet's C-V tables of every bank in both model forms, the spread of \|dC/dV\| over 0.2 to 1.0 V and the Q tables to build/datasheet/tables.md |
| `make areas` | compares the junction areas of the extracted varbank_rival and varbank_lin with the drawn diffusion, and runs their C and Q benches with the areas as extracted and with each finger's as and ps copied from its ad and pd, into build/areas |
| `make compare` | runs every bench of varbank_lin on both linearized banks, each in its own hookup, with each bank's supply pushing and ladder noise, and writes the figures, their limits and the bank that section 1.9 of the architecture picks to build/compare/report.md. It gates nothing, and fails when a bench is missing or a run fails |
| `make mismatch` | runs the junction, cv and ladder benches of varbank_lin at ff_cold and tt and cvrival at tt over 40 mismatch samples each, and prints the spread of every figure and the samples outside a binding row. It gates nothing, and fails when a sample prints no figure |
| `make amplitude` | runs the test oscillator on varbank_lin at the three locked corners, both crossings and both high-rail corners over five tuning voltages and prints each single-ended tank amplitude and the largest, Va. It gates nothing |
| `make settling` | measures the time constant of every feed of varbank_lin and compares its junction bench's recentred cycle with a run of 2 µs at tt, which settles every feed, into build/settling |

`make compare` first rewrites the pushing and ladder-noise decks from the
record, so that each follows its bank's arrangement. At 0.6 V and 1 GHz,
with vreg fixed, the pushing bench gives 100 (dC/dVDD)/C in %/V and
(dC/dVDD)/(dC/dVtune) in V/V. The ladder-noise bench gives the density on
the tuning line at 1 MHz that moves C as much as the thermal noise of the
bank's resistors does.

`bash .ci/run` installs what the run needs, prints the open items of
signoff/pending and calls `make test`. The sizing study runs ngspice decks
in parallel, one thread each, six at a time unless SIZING_JOBS says
otherwise, and keeps each deck's folder and results under build/sizing.

## 3 Tools

The project needs these tools on PATH, and the IHP SG13G2 kit (ihp-sg13g2)
under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: kit DRC, LVS with Magic and netgen, extraction, benches and faults |
| ngspice, magic, netgen, klayout, openvaf | run by signoff, by the benches and by the views' builds |
| xschem | netlists the test schematic against the symbols |
| Python 3.11 or newer | the `tank` package, with klayout 0.30.12, numpy, scipy, psutil and pytest from pyproject.toml |
| python3 with numpy | the benches' post scripts, which signoff starts as `python3` |

Only a run of `signoff run signoff/varbank.toml` whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on a row of signoff/pending, and no release is cut while that list
holds a row.

The kit's PCell library imports psutil, which pyproject.toml therefore
installs, although the package's own code does not use it. Without it the
library prints a warning for every PCell variant. `make` still prints
"Box.destroy: already destroyed!" a few times for each rfnmos variant. The
kit's PCell code calls destroy on boxes that it has already destroyed, and
its logger reports each second call and goes on. The warning remains
because it comes from the kit, and the cells drawn under it pass DRC and
LVS.

Every package that the specification names was served. klayout is pinned to
0.30.12, a 0.30 release.

## 4 Repository

| Path | Content |
|---|---|
| tank/ | kit access, layout primitives, bank generators, the guard-ring check, the junction-area check, the ngspice runner, the sizing study, the measurement code, the comparison of the linearized banks, the mismatch study, the test oscillator's decks and figures, the settling check of the offset-biased junction bench, the views' generators and the C-V plot |
| design/varbank.toml | the sizing record, written by tank.sizing |
| benches/ | the ngspice decks of the sign-off's benches and their post scripts, the pushing and ladder-noise decks that tank.compare writes from the record, and the vco and amplitude decks of the test oscillator that tank.vco writes |
| cells/ | SPICE schematics generated from the record, one device per finger, the island well diodes that the benches add to the extracted banks, and the nets that the junction bench saves |
| signoff/ | the sign-off configuration, the locked limits, the two corners of slow cold transistors on the high rail that the sign-off adds, the open items, compare.toml, which adds the comparison's benches to the sign-off's, and amplitude.toml, which runs the test oscillator's amplitude bench at the corners and crossings |
| symbols/, schematics/ | xschem symbols of the four cells, written by tank.views, and a test schematic of varbank_lin in a tank |
| lef/ | LEF abstracts of the four cells, written by tank.lef with Magic |
| models/ | Verilog-A C(V) models of varbank_lin and varbank_conv, written by tank.vamodel |
| doc/ | the datasheet of varbank_lin with its typical C and C-V plot, the test oscillator, the mismatch study, the crossing run, the records of the attempts on the slope rows and on the ratio at the high-rail corners under doc/attempts and the design review table |
| tests/ | pytest suites, and planted faults in tests/faults |
