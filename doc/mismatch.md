# Unit mismatch and the banks under mismatch

## 1 Mismatch model

The kit's mismatch libraries give each device instance its own draw. signoff
runs a sample with the kit's corner sections that end in `_mismatch` and a
fixed seed, the sample's number, so a sample repeats from run to run. The
extracted netlists write every finger as its own sg13_lv_nmos instance, and
every rppd segment as its own rppd, so each finger and each segment draws
apart from its neighbours.

The table below gives the spreads that the kit's cards set for the devices
of these banks. W and L are those of one instance in µm, and each spread is
one sigma.

| Device | Parameter | Sigma | Card |
|---|---|---|---|
| sg13_lv_nmos | delvto | 3.9 mV / sqrt(W L) | sg13g2_moslv_mismatch.lib |
| sg13_lv_nmos | factuo | 0.5 % / sqrt(W L) | sg13g2_moslv_mismatch.lib |
| sg13_lv_nmos | w | 4 nm | sg13g2_moslv_mismatch.lib |
| sg13_lv_nmos | l | 2 nm | sg13g2_moslv_mismatch.lib |
| rppd | sheet resistance | 1.5 % | resistors_mod_mismatch.lib |
| rppd | w and l | 10 nm each | resistors_mod_mismatch.lib |
| cap_cmim | C per area | 1 % / sqrt(W L) | capacitors_mod_mismatch.lib |

The ladder and
the couplers set every bias and coupling of varbank_lin, while the fingers
set the shape of each unit's C-V curve.

## 2 Unit mismatch

### 2.1 Bench

The mc bench holds varpair, two units of 32 fingers of 2 µm at L = 0.30 µm,
the size of varbank_lin's unit U1. Both gates sit on the tank at vreg with
1 V of AC, and SDA and SDB sit on their own sources at the tuning voltage,
0.6 V. Each source carries one unit's current, so the bench reads CA and CB
at 1 GHz apart and prints unit_mismatch = 100 (CA − CB) / mean(CA, CB). CI
runs it through signoff at tt with the 40 samples of the mismatch row, whose
sigma must stay at or below 1 %. The row is a stretch row and gates nothing.

### 2.2 Result

The table below gives the 40 samples of `signoff sim signoff/varbank.toml mc
--corner tt` of 2026-12-24 14:59 on the tree of the commit "varbank_lin
redrawn with its couplers off the feed strings, and sized by column
generation", whose per-sample figures are committed as
tests/fixtures/mc_tt.txt.

| Figure | Mean | σ | Least | Greatest |
|---|---|---|---|---|
| CA | 246.29 fF | 0.394 fF | 245.28 fF | 247.24 fF |
| CB | 246.12 fF | 0.402 fF | 245.03 fF | 247.13 fF |
| unit_mismatch | 0.067 % | 0.235 % | −0.325 % | 0.640 % |

The row reads σ = 0.235 % against at most 1 %, so it is met with a factor of
4.25 to spare. At L = 0.22 µm, the size of varpair before the sizing of
2026-12-24 at 0.35 V, the same bench read 0.307 %.

### 2.3 Hand value

Each finger of a unit draws delvto, w and l apart, so each spread of the
unit's C adds over its N = 32 fingers in quadrature. The threshold term uses
the unit's whole gate area, since N fingers of area W L average to
AVT / sqrt(N W L). A delvto shift acts as a gate shift of the opposite sign,
so the unit's dC/dVth is minus its dC/dVG at 0.6 V, simulated on unit A of
the extracted varpair at tt with the gate 5 mV either side of vreg. The
length and width terms use dc/dL and dc/dW of one finger, simulated with L
and W 2 nm and 4 nm either side of the drawn size.

The figures of this section are those of varpair at L = 0.30 µm, on the
uncommitted tree over the commit "Spectrum of the 10 us run with the
Verilog-A models, and the datasheet completed". The samples come from
`signoff sim signoff/varbank.toml mc --corner tt --out build/pairfix -j 2`
of 2026-12-24 14:59, whose per-sample figures are committed as
tests/fixtures/mc_tt.txt. The sensitivities come from the extracted varpair
of that run, which `signoff extract` writes alike and which is committed as
tests/fixtures/varpair.rc.spice, and
`.venv/bin/python -m pytest -q tests/test_hand_mismatch.py tests/test_hand_q.py`
of 2026-12-24 15:08 repeats them.

The table below gives the terms. sigma(mismatch) = 100 sqrt(2) σ_C / C.

| Term | Sensitivity | Spread | σ of the unit's C |
|---|---|---|---|
| threshold | dC/dVG = 202.99 fF/V per unit | AVT / sqrt(32 × 2 × 0.30) = 0.890 mV | 0.181 fF |
| length | dc/dL = 2.774e-8 F/m per finger | 2 nm per finger, over sqrt(32) | 0.314 fF |
| width | dc/dW = 2.996e-9 F/m per finger | 4 nm per finger, over sqrt(32) | 0.068 fF |
| all | | | 0.368 fF |

With C = 246.27 fF the hand value is σ = 0.212 %. The 40 samples read
0.235 %, so the hand value lies a factor 1.11 under them. A sigma over 40
samples is about 11 % uncertain, so that gap is about one standard error.
`signoff sim signoff/varbank.toml mc --corner tt --samples 200 --out
build/pairmc200 -j 2` of 2026-12-24 15:01 reads 0.212 % over 200 samples,
whose first 40 are those above. The length term leads, because dc/dL is
2.77e-8 F/m where c/L is 2.46e-8 F/m, since the threshold also falls as L
grows at 0.30 µm. The mobility spread is left out, as C at 1 GHz hardly
depends on it.

tests/test_hand_mismatch.py repeats the simulated sensitivities, reads the
spreads from the kit's card, and requires the hand value within a factor of
1.3 of the 40 samples either way. Each slip that the test lists falls
outside that factor, a hand value doubled or halved, one finger's threshold
spread taken for the whole unit, one length draw shared by the unit's
fingers, and the threshold term alone.

## 3 Banks under mismatch

### 3.1 Runs

`make mismatch` runs `signoff sim` of the junction, cv and ladder benches of
varbank_lin at ff_cold and tt, and of cvrival at tt, each over 40 samples,
and prints the spread of every figure with the samples that break a binding
row. ff_cold is the corner of the highest junction figure and of the worst
slope deviation. The run of this section is `make -o layouts mismatch` of
2026-12-24 07:36 on the tree of the commit "Monte Carlo mismatch of the
units, and the banks under mismatch". Its junction bench swung the tank by
0.3 V, before the test oscillator of doc/vco.md set Va to 0.35 V. Its banks
are those of that commit, attempt 4 as varbank_lin and the body-biased bank
before its sizing at 0.35 V. `make mismatch` has not been run on the banks
drawn now, so this section does not describe them.

### 3.2 Spread

The table below gives the spread of each figure over the 40 samples of every
run. The junction figure is in V, C in fF, the ladder current in µA, and the
slope deviation and cmid_dev in per cent.

| Bench | Corner | Figure | Nominal | Mean | σ | Least | Greatest |
|---|---|---|---|---|---|---|---|
| junction | ff_cold | forward | 0.2479 | 0.2478 | 5.0e-05 | 0.2478 | 0.2479 |
| junction | tt | forward | 0.2457 | 0.2457 | 4.4e-05 | 0.2456 | 0.2458 |
| cv | ff_cold | ratio_1g | 2.159 | 2.158 | 0.0036 | 2.151 | 2.166 |
| cv | ff_cold | ratio_5g | 2.161 | 2.161 | 0.0042 | 2.152 | 2.170 |
| cv | ff_cold | slope_dev_1g | 77.15 | 77.16 | 0.37 | 76.84 | 79.29 |
| cv | ff_cold | slope_dev_5g | 77.75 | 77.83 | 0.69 | 77.23 | 80.91 |
| cv | ff_cold | cmid_ff | 649.8 | 649.6 | 0.91 | 647.3 | 652.0 |
| cv | ff_cold | cmid_dev | 1.959 | 1.930 | 0.144 | 1.574 | 2.303 |
| cv | tt | ratio_1g | 2.153 | 2.152 | 0.0018 | 2.149 | 2.157 |
| cv | tt | ratio_5g | 2.161 | 2.161 | 0.0020 | 2.157 | 2.166 |
| cv | tt | slope_dev_1g | 71.42 | 71.22 | 0.76 | 69.50 | 72.93 |
| cv | tt | slope_dev_5g | 74.20 | 74.06 | 0.67 | 72.40 | 75.61 |
| cv | tt | cmid_ff | 637.3 | 637.1 | 0.84 | 635.0 | 639.3 |
| cv | tt | cmid_dev | 0.0001 | 0.100 | 0.089 | 0.005 | 0.354 |
| ladder | ff_cold | i_ladder | 15.53 | 15.45 | 0.029 | 15.40 | 15.52 |
| ladder | tt | i_ladder | 12.77 | 12.70 | 0.024 | 12.66 | 12.76 |
| cvrival | tt | ratio_1g | 2.544 | 2.543 | 0.0020 | 2.539 | 2.549 |
| cvrival | tt | ratio_5g | 2.544 | 2.543 | 0.0020 | 2.540 | 2.549 |
| cvrival | tt | slope_dev_1g | 140.85 | 140.4 | 0.79 | 138.6 | 142.2 |
| cvrival | tt | slope_dev_5g | 140.2 | 139.8 | 0.78 | 138.0 | 141.7 |
| cvrival | tt | cmid_ff | 645.1 | 644.6 | 0.70 | 643.1 | 646.7 |

The nominal column is the run without mismatch that `signoff sim` makes
beside the samples. The junction figure moves by well under a millivolt,
because it follows the ladder taps and the swing, and the taps are ratios of
wide rppd segments. The mid-tune C moves by σ = 0.13 % of C_typ, the sum of
the units' own spreads. The slope deviation moves by under 1 point of σ,
against 62 points between it and the row.

Every ladder sample reads below the nominal run, by 0.5 % on average, at
both corners. The kit's mismatch section for rppd thus shifts the mean
resistance as well as spreading it. That shift was read from the run and
not traced further in the card. It moves every tap by the same fraction of
the rail, so it leaves the taps' ratios as they are.

### 3.3 Binding rows

No sample breaks a binding row that the nominal bank meets. The least
ratio is 2.149 against at least 2.0, the greatest junction figure 0.2479 V
against at most 0.3 V, the greatest cmid_dev 2.30 % against at most 12 % at
ff_cold and 0.354 % against at most 0.5 % at tt, and the greatest ladder
current 15.52 µA against at most 20 µA. The slope rows are missed by every
sample, as by the nominal bank, and stay open in signoff/pending with their
nominal figures. The design needs no change for mismatch.

The typical-C row keeps 0.146 % between its worst sample and its limit at
tt. The ss_hot corner, where the ratio is least at 2.105, was not run under
mismatch, and neither were the crossings of doc/crossings.md, where
cmid_corner reads 8.42 % at ss_cold against at most 12 %. Against those
margins of 0.105 and 3.6 %, the spreads read here, 0.004 in the ratio and
0.14 % in cmid_dev, would need some 25 σ to break either row.

## 4 Runs

The table below gives the runs that this document quotes.

| Run | Date | Sections |
|---|---|---|
| `signoff sim signoff/varbank.toml mc --corner tt` | 2026-12-24 14:59 | 2.2, 2.3 |
| `signoff sim signoff/varbank.toml mc --corner tt --samples 200` | 2026-12-24 15:01 | 2.3 |
| `pytest tests/test_hand_mismatch.py` | 2026-12-24 | 2.3 |
| `make -o layouts mismatch` | 2026-12-24 07:36 | 3 |
