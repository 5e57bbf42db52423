# Crossing corners of the varactor banks

## 1 Crossings

The crossings are corners that pair the transistors with the opposite
temperature or supply, and the resistors and capacitors with the opposite
process. ss_cold takes slow transistors at −40 °C with fast passives.
ff_hot takes fast transistors at 125 °C and the low rail with slow passives.
CI runs signoff/varbank.toml at the three locked corners only. The plan
(section 2.1 of the architecture) runs the crossings once outside CI, from
signoff/varbank_crossings.toml, so that they do not add to the CI budget.
This document records that run.

signoff/varbank_crossings.toml includes the locked limits and adds the two
crossing corners. It repeats the library, cells and benches of
signoff/varbank.toml and holds no fault. It does not include
signoff/varbank.toml, because that file's faults would come with it, and an
including file cannot drop them. signoff runs every corner of the locked
limits as well, so the run also gives tt, ss_hot and ff_cold.

## 2 Corners

The table below gives the corners of the run. The crossings take the slow
corner's rail and vreg. Each crossing also sets the kit's bipolar (hbt)
models opposite to the transistors, which has no effect, because no cell
holds a bipolar.

| Corner | Run by | Process | vdd | vreg | Temperature | res | cap |
|---|---|---|---|---|---|---|---|
| ss_cold | crossings only | ss | 1.08 V | 1.17 V | −40 °C | bcs | bcs |
| ff_hot | crossings only | ff | 1.08 V | 1.17 V | 125 °C | wcs | wcs |
| tt | CI and crossings | tt | 1.20 V | 1.20 V | 27 °C | typ | typ |
| ss_hot | CI and crossings | ss | 1.08 V | 1.17 V | 125 °C | wcs | wcs |
| ff_cold | CI and crossings | ff | 1.32 V | 1.23 V | −40 °C | bcs | bcs |

## 3 Run

The figures come from one run on 2026-12-23, in a copy of /work/main taken
at commit e2112c4 with uncommitted changes. The changes were the work in
progress on Q: the three q benches and their post script, the Q measurement
code, parasitics = "rc" on every cell, and the new gate and trunk wiring.

    cp -a /work/main /tmp/crossings && cd /tmp/crossings && make layouts && signoff run signoff/varbank_crossings.toml

signoff 1.6c took 236 s. drc, lvs and pex passed, spec failed, and the last
line read SIGNOFF FAIL. lock was not applicable, since the copy has no
../shared beside it. spec noted that no bench measured varpair and that
mismatch was not simulated. The run's doc/varbank_lin.typ still held the earlier
C_typ of 625.82 fF. Section 6 gives the mid-tune rows again with C_typ
refreshed.

The values come from build/signoff/varbank_crossings/spec/values.csv of the
run. ladder_current is rounded to five figures, as signoff's table.md
prints it.

## 4 Binding rows

The table below gives every binding row at every corner of the run. A dash
marks a corner at which the row is not measured.

| Row | Figure | Limit | ss_cold | ff_hot | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| ratio_1g | cv.ratio_1g | ≥ 2.0 | 2.5252 | 2.5447 | 2.5381 | 2.4859 | 2.5817 |
| ratio_5g | cv.ratio_5g | ≥ 2.0 | 2.5264 | 2.5452 | 2.5389 | 2.486 | 2.5831 |
| slope_1g | cv.slope_dev_1g | ≤ 15 % | 153.82 missed | 144.25 missed | 139.41 missed | 109.45 missed | 191.03 missed |
| slope_5g | cv.slope_dev_5g | ≤ 15 % | 156.45 missed | 144.26 missed | 138.9 missed | 110.4 missed | 189.79 missed |
| q_mid | q.q_mid_5g | ≥ 15 | 23.326 | 28.161 | 29.098 | 25.919 | 30.921 |
| cmid_corner | cv.cmid_dev | ≤ 12 % | 10.352 | 5.3398 | 1.9496 | 7.0279 | 11.513 |
| cmid_typical | cv.cmid_dev | ≤ 0.5 %, tt only | – | – | 1.9496 missed | – | – |
| ladder_current | ladder.i_ladder | ≤ 20 µA | 12.704 | 10.383 | 12.765 | 10.383 | 15.527 |
| area | varbank_lin.area_um2 | ≤ 20000 µm² | 2802.6, one layout for every corner | | | | |
| junction | junction.forward | ≤ 0.3 V | 0.2243 | 0.2242 | 0.2603 | 0.2242 | 0.2963 |
| charge_check | charge.dev | ≤ 5 %, tt only | – | – | 0.4656 | – | – |

slope_1g is missed at ss_cold with 153.82 % and at ff_hot with 144.25 %.
slope_5g is missed at ss_cold with 156.45 % and at ff_hot with 144.26 %.
Every other binding row is met at both crossings in this run. Section 6
shows that cmid_corner is missed at ss_cold once C_typ is refreshed.

cmid_typical is missed at tt with 1.9496 % because the run's C_typ was taken
from the cells before the wiring change. This miss is not a crossing's.

## 5 Stretch rows

The stretch rows below are reported and gate nothing. mismatch and cl_noise
are not measured, since the mc and vco benches are not written yet.

| Row | Figure | Limit | ss_cold | ff_hot | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|---|
| conv_ratio_1g | cvconv.ratio_1g | ≥ 2.0 | 2.4807 | 2.5052 | 2.4949 | 2.4455 | 2.5361 |
| conv_slope_1g | cvconv.slope_dev_1g | ≤ 15 % | 187.87 missed | 141.07 missed | 158.16 missed | 114.33 missed | 214.78 missed |
| conv_q_mid | qconv.q_mid_5g | ≥ 15 | 21.224 | 27.433 | 27.779 | 24.637 | 29.912 |
| rival_ratio_1g | cvrival.ratio_1g | ≥ 2.0 | 1.9771 missed | 2.0248 | 2.0083 | 1.9488 missed | 2.0564 |
| rival_slope_1g | cvrival.slope_dev_1g | ≤ 15 % | 96.015 missed | 51.599 missed | 72.367 missed | 49.371 missed | 93.488 missed |
| rival_q_mid | qrival.q_mid_5g | ≥ 15 | 12.481 missed | 10.485 missed | 11.84 missed | 11.134 missed | 12.034 missed |

## 6 Mid-tune C with C_typ refreshed

After the run, `make typical` in the same copy rewrote C_typ from the cv
bench at tt as 638.02 fF, the value that /work/main now holds. `signoff sim
signoff/varbank_crossings.toml cv` then gave the cmid_dev figures below on
the same netlists. The other cv figures did not change.

| Row | Limit | ss_cold | ff_hot | tt | ss_hot | ff_cold |
|---|---|---|---|---|---|---|
| cmid_corner | ≤ 12 % | 12.066 missed | 3.3256 | 0.00020214 | 8.8057 | 9.3806 |
| cmid_typical | ≤ 0.5 %, tt only | – | – | 0.00020214 | – | – |

With the refreshed C_typ, cmid_corner is missed at ss_cold with 12.066 %.
C at 0.6 V and 1 GHz is 561.03 fF at ss_cold against 638.02 fF at tt.

## 7 Misses at the crossings

Three binding rows are missed at a crossing.

| Row | ss_cold | ff_hot |
|---|---|---|
| slope_1g | 153.82 % | 144.25 % |
| slope_5g | 156.45 % | 144.26 % |
| cmid_corner, C_typ 638.02 fF | 12.066 % | met, 3.3256 % |

The lead must choose one remedy for each of them.

1. A row of the project's own configuration: a pending row under the
   crossings file's name, such as varbank_crossings:spec:slope_1g. The
   locked list holds no varbank_crossings row, so `signoff lock` fails with
   such a row in signoff/pending. The owners of /work/shared/lock would have
   to add it first.
2. The pending row study:crossings, kept open with its figures in place of
   "the crossings have not been run", for example: slope_1g misses at
   153.82 % (ss_cold) and 144.25 % (ff_hot), slope_5g at 156.45 % and
   144.26 %, cmid_corner at 12.066 % (ss_cold) with C_typ at 638.02 fF.

The slope rows miss at every corner, and varbank:spec:slope_1g* and
varbank:spec:slope_5g* already hold them open in CI. cmid_corner misses at
a crossing only.
