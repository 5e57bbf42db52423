# yarrow-tank

LC-tank blocks on IHP SG13G2 for oscillators that tune with an inversion-mode
MOS varactor. The first release is a linearized varactor bank. Its units are
isolated-body sg13_lv_nmos devices, and an rppd ladder biases each unit's body
so that the unit C-V curves step along the tuning axis. A conventional bank of
equal width serves as the reference, and varpair holds two units for matching.

## 1 Cells

The layout library draws three cells from the sizing record in
design/varbank.toml. The record is still the initial one, set before the
sizing study.

| Cell | Content | Pins |
|---|---|---|
| varbank_lin | six units of 18 fingers of 2 um at L = 0.22 um, each in two half-unit islands in common-centroid order, a dummy half at each end, an rppd ladder on the rail with taps from 0 to 0.36 V, a ptap ring on VSS and an NWell ring on VDD | G, SD, VDD, VSS |
| varbank_conv | the same row and rings with the units in the plain substrate and their bodies on VSS | G, SD, VDD, VSS |
| varpair | two units of varbank_lin's row in the order A B B A, with separate source-drain pins | G, SDA, SDB, VDD, VSS |

The body nets of varbank_lin carry the labels B1 to B6 in the top cell. B1
sits on the ladder's 0 V end, so it is the VSS net.

## 2 Use

Two commands serve the project.

| Command | Action |
|---|---|
| `make` | creates .venv on first use, draws every layout into build/gds and writes every schematic into cells/ |
| `make test` | runs the pytest suites and the guard-ring check, then `signoff run signoff/varbank.toml` |

`bash .ci/run` installs what the run needs, prints the open items of
signoff/pending and calls `make test`.

## 3 Tools

The project needs these tools on PATH, and the IHP SG13G2 kit (ihp-sg13g2)
under `$PDK_ROOT`.

| Tool | Use |
|---|---|
| signoff | the project's sign-off: kit DRC, LVS with Magic and netgen, extraction, benches and faults |
| ngspice, magic, netgen, klayout, openvaf | run by signoff and by later benches and views |
| Python 3.11 or newer | the `tank` package, with klayout 0.30.12, numpy and pytest from pyproject.toml |

Only a run of `signoff run signoff/varbank.toml` whose last line reads
SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
stands on a row of signoff/pending, and no release is cut while that list
holds a row.

Every package that the specification names was served. klayout is pinned to
0.30.12, a 0.30 release.

## 4 Repository

| Path | Content |
|---|---|
| tank/ | kit access, layout primitives, bank generators, the guard-ring check |
| design/varbank.toml | the sizing record |
| cells/ | SPICE schematics generated from the record, one device per finger |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| doc/ | the design review table |
| tests/ | pytest suites, and planted faults in tests/faults |
