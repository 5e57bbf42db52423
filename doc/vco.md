# Test oscillator

## 1 Design

The test oscillator is a differential LC oscillator drawn from kit devices
around the specification's inductor fixture. It serves two purposes. It
gives the largest single-ended tank amplitude Va that the junction rule of
varbank_lin must hold, and it compares the control-line phase noise of
varbank_lin with that of varbank_conv. tank/vco.py writes both decks,
benches/amplitude.sp and benches/vco.sp, from the sizing record.

Each tank node, p and n, carries one bank from the node to the tuning line,
so the differential tank sees half of one bank's C. An nMOS cross-coupled
pair drives the tank, its tail comes from a one-to-four nMOS mirror, and the
mirror's reference current flows from vreg through an rppd resistor. The
inductor's centre tap sits on vreg, so the tank DC follows vreg as in the
customer's oscillator.

The table below gives the elements of one oscillator.

| Element | Device | Size | Role |
|---|---|---|---|
| l_p, l_n | ideal L | 1.5 nH per side | inductor fixture |
| r_p, r_n | ideal R | 3.927 Ω per side | fixture loss, Q = 12 at 5 GHz |
| xm_p, xm_n | sg13_lv_nmos | 40 fingers of 2 µm, L = 0.13 µm | cross-coupled pair |
| xm_tail | sg13_lv_nmos | 20 fingers of 2 µm, L = 0.5 µm | tail |
| xm_mirror | sg13_lv_nmos | 5 fingers of 2 µm, L = 0.5 µm | mirror reference |
| xr_reference | rppd | w = 2 µm, l = 27 µm | reference current |

The kit has no inductor model, so the inductor is an ideal L with an ideal
series R, the specification's test fixture. Its Q of 12 at 5 GHz is the
project's own choice for a spiral of this size, not a kit figure. No ideal
element sits in a bank.

The tail current and the pair were set from the amplitude runs of section
3. A pair of 20 fingers drawing about 1.5 mA from vreg at tt drove the tank at
0.1 V tuning to 0.52 V at ff_cold, which would put varbank_lin's junctions
0.43 V forward, and at ss_hot and ff_hot it did not start at the top of the
tuning range. The pair of 40 fingers raises gm per unit of current, and the
longer reference resistor lowers the current drawn from vreg to 0.98 mA at
tt, of which the tail carries four fifths, so the
largest amplitude stays near 0.35 V while the oscillator starts at every
corner and tuning point.

## 2 Bank hookup

varbank_lin is an offset-biased bank, so the tank drives its SD pin, which
reaches each unit through a coupler, and the tuning line drives its G pin.
varbank_conv has its gates on the tank and its source-drains on the tuning
line. Both banks take VDD from the 1.2 V rail and VSS from ground, and each
varbank_lin instance carries its island diodes from cells/varbank_lin.wells.spice,
renamed to the instance.

## 3 Tank amplitude

### 3.1 Method

The amplitude bench runs the varbank_lin oscillator from a small kick at
each of five tuning voltages for 20 ns and reads half the peak-to-peak of p
and of n over the last 3 ns. At ss_hot and 1.1 V, where the oscillator is
slowest to grow, its amplitude over the first and last ns of that window
differed by 3 % in a 25 ns run of the same core, so 20 ns holds every point near its final
amplitude. `make amplitude` runs the bench at the three locked corners,
both crossings and both high-rail corners through signoff/amplitude.toml.

### 3.2 Result

The table below gives the single-ended amplitude in V from `signoff sim
signoff/amplitude.toml amplitude` of 2026-12-25 02:06 on the working tree
of the change "The ratio held with slow cold transistors on the high rail,
and varbank_lin resized".

| Corner | 0.1 V | 0.35 V | 0.6 V | 0.85 V | 1.1 V | Largest |
|---|---|---|---|---|---|---|
| tt | 0.307 | 0.242 | 0.183 | 0.157 | 0.138 | 0.307 |
| ss_hot | 0.236 | 0.170 | 0.129 | 0.099 | 0.089 | 0.236 |
| ff_cold | 0.359 | 0.303 | 0.237 | 0.207 | 0.181 | 0.359 |
| ss_cold | 0.318 | 0.263 | 0.188 | 0.160 | 0.139 | 0.318 |
| ff_hot | 0.248 | 0.174 | 0.141 | 0.113 | 0.107 | 0.248 |
| ss_cold_high | 0.346 | 0.292 | 0.213 | 0.189 | 0.161 | 0.346 |
| ss_cold_high_wcs | 0.299 | 0.246 | 0.171 | 0.154 | 0.127 | 0.299 |

The amplitude falls with the tuning voltage, since the bank's Q and the
tank's parallel resistance fall as its C rises. The largest amplitude is
0.359 V at ff_cold and 0.1 V. Rounded up, it sets the Va = 0.36 V of both
junction benches. The sizing study still takes 0.35 V, the rounded
amplitude of attempt 5, which read 0.348 V at the same point in the run of
2026-12-24 15:25 on the tree of the commit "varbank_lin redrawn with its
couplers off the feed strings, and sized by column generation". The bank
drawn now has less C at 0.1 V and a higher Q, so its tank swings further.
At ss_hot and 1.1 V the oscillator runs at 0.089 V, where attempt 5 gave
0.027 V.

## 4 Control-line phase noise

### 4.1 Method

The vco bench holds both oscillators in one transient at tt. Each runs at
the tuning voltage that centres its small-signal resonance between its
resonances at 0.1 and 1.1 V, which the deck finds from an .ac sweep of the
tank over eleven tuning voltages before the transient. The run then has
four parts on a fixed time axis.

1. Start-up from a kick, 8 ns.
2. Three windows of 5 ns at the centre less, plus and less 10 mV, each after
   2 ns of settling. KVCO is the middle window's frequency less the mean of
   the outer two, over 20 mV, so a linear drift cancels. A step of 25 mV
   read both gains within 1 % of these.
3. A noise record of 200 periods at the centre.

The tuning line carries noise of the density that `.noise` gives for a
10 kΩ rppd, the loop-filter resistor of benches/filter.cir, at 1 MHz. The
noise is a fixed-seed Gaussian sequence held for 100 ps, one PWL source per
tuning line, whose one-sided density is 2 σ² times the hold. The sequence
is scaled to unit variance, since its 467 samples would otherwise stray
from it by several per cent. trnoise does
not repeat from run to run, and a chain of sources in series took the
varbank_conv oscillator three to four times the Newton iterations per
step, so the deck writes the sequence itself.

The post script reads the rising zero crossings of p − n. Each period's
frequency averages the held noise over the period, so S_f = 2 T var(f_k) /
(1 − hold / 3T), after a quadratic fit takes out the slow drift of the fed
nets. That factor holds for a hold whose phase within the period spreads
evenly. Both periods, 211 and 196 ps, lie off a whole number of holds, so
the phase runs through many cycles over the record. A synthetic oscillator
whose period was exactly two holds, aligned with them, read 20 % high. The noiseless KVCO windows show the period jitter of the integration
itself, which the script takes off S_f. L(1 MHz) = S_f / (2 fm²), and
cl_noise_reduction is L of varbank_conv less L of varbank_lin.

### 4.2 Result

The table below gives the figures of the vco bench in `signoff run
signoff/varbank.toml` of 2026-12-25 02:02 on the working tree of the change
"The ratio held with slow cold transistors on the high rail, and
varbank_lin resized". KVCO is the oscillator's gain, df/dV of the tuning
line, and its sign follows the bank's hookup.

| Figure | varbank_lin | varbank_conv |
|---|---|---|
| centre tuning voltage | 0.4760 V | 0.7563 V |
| frequency in the noise record | 4.871 GHz | 5.145 GHz |
| KVCO | −2102 MHz/V | 5054 MHz/V |
| single-ended amplitude | 0.211 V | 0.251 V |
| L(1 MHz), measured | −93.56 dBc/Hz | −86.37 dBc/Hz |
| L(1 MHz), hand value | −94.44 dBc/Hz | −86.82 dBc/Hz |
| jitter floor taken off, as L(1 MHz) | −112.72 dBc/Hz | −108.61 dBc/Hz |

The loop-filter density is 12.77 nV/√Hz. cl_noise_reduction reads
7.19 dB against at least 6 dB, so the stretch row cl_noise is met, and the
hand values give 8.38 dB. The reduction is that of the gains, since both
oscillators carry the same noise on their tuning lines. varbank_lin's gain
at its centre is 2.4 times lower than varbank_conv's at its own. Attempt 5
read 11.48 dB at −1573 MHz/V in the sign-off run of 2026-12-24 15:02 on the
tree of the commit "varbank_lin redrawn with its couplers off the feed
strings, and sized by column generation". Attempt 4 read 9.31 dB at
−2016 MHz/V in `signoff sim
signoff/varbank.toml vco --corner tt` of 2026-12-24 09:48 on the tree of the
commit "Test LC oscillator, tank amplitude over corners, and control-line
noise", whose figures tests/fixtures/vco_tt.txt keeps for the hand check of
section 5.

The gain that the noise sees is the one the windows measure, 10 mV either
side of the centre over 5 ns. In varbank_lin the feeds hold each unit's
source-drain node with time constants of 14 to 430 ns, so within a window,
and over a 1 MHz cycle in part, the node is held by its coupler and
capacitances rather than its tap. The windows and the noise therefore see
the same gain, which need not equal the static dC/dV of the cv bench. That
difference was not measured.

The ladder of varbank_lin adds control-line noise of its own, which this
bench does not inject. The laddernoise bench, which stands beside it in the
sign-off's cells, refers the ladder's noise to the tuning line at 0.6 V. No
row reads it, so `signoff run` skips it, and `signoff sim` runs it. The
12.78 nV/√Hz that it read at tt on attempt 4 does not hold for the bank
drawn now, and the datasheet, section 11, gives its run on that bank. No
run has measured the ladder's share of this bench's phase noise at the
centre tuning voltage.

## 5 Hand check

The hand value of each bank is KVCO² Sv / (2 fm²), with KVCO from the three
windows and Sv the square of the loop-filter density. tests/test_hand_vco.py
recomputes both figures from the edges of the run of section 4.2, committed
as tests/fixtures/vco_tt.txt, and requires them within 1.5 dB, under the
3 dB of a factor of 2 in S_f. It checks that each bank's figure lies more
than 1.5 dB from the other bank's hand value, and that a hand value with
S_f doubled or halved, without the 2 of 2 fm², or with KVCO in rad/s per V
falls outside.

## 6 Run time

The vco bench took 11 min 17 s of wall time in the run of 2026-12-24 09:48
on attempt 4, on one ngspice thread with KLU on an otherwise idle machine,
against the 30 minutes that its entry in signoff/varbank.cells.toml allows.
In the sign-off run of attempt 5,
with two other sizing and characterisation runs sharing the machine, its
deck was written at 15:03:31 and its raw file at 15:17:02, 13 min 31 s. In
the sign-off run of section 4.2 the amplitude, datasheet, junction-area and
junction runs and a pytest run shared the machine, ten to twelve ngspice
processes on eight cores, and ngspice reported 1761 s of transient
analysis, 29 min 21 s. The bench needs a machine that it does not share
with that much. Most of that time is the transient of both oscillators, 75.7 ns with steps of at most 5 ps. The run's length is fixed
by the number of periods of the noise record at the lowest frequency that
the stop time allows for, 4.5 GHz. A run whose oscillator comes out slower
has fewer periods than the record needs, and its post script fails.

An earlier run with noise held for 50 ps and 84.5 ns of transient took
15 min 3 s, with a pytest run sharing the machine for part of it, so the
windows and the margin of the stop time were shortened and the hold
doubled before this timing.

## 7 Spectrum with the Verilog-A models

`python -m tank.spectrum` runs the test oscillator for 10 µs at tt with the
Verilog-A model of each bank in place of the extracted bank, at the centre
tuning voltage of section 4.2. The tuning line carries white noise from
trnoise at the loop-filter density, sampled every 50 ps. The excess phase
at each rising crossing of p − n is taken against a linear fit of the
crossing times. Its spectrum is the Welch average of 2.5 µs Hann segments
of the phase steps, divided by the response of the difference. L is S_φ/2,
averaged after scaling by f² over 0.7 to 1.4 MHz and, as a cross-check,
over 3 to 10 MHz.

The table below gives the two runs of 2026-12-24 10:45 and 10:53 on the
tree of the commit "Views: xschem symbols, LEF abstracts, Verilog-A models
and the C-V plot". Each took about 4.5 min of wall time on one ngspice
thread per bank. L is in dBc/Hz.

| Run | Band | varbank_lin | varbank_conv | cl_noise_reduction |
|---|---|---|---|---|
| 10:45 | 0.7 to 1.4 MHz | −94.82 | −82.49 | 12.33 dB |
| 10:53 | 0.7 to 1.4 MHz | −93.54 | −86.62 | 6.92 dB |
| 10:45 | 3 to 10 MHz | −94.52 | −85.70 | 8.82 dB |
| 10:53 | 3 to 10 MHz | −94.06 | −84.89 | 9.18 dB |

The two runs differ because trnoise did not repeat under any seed setting
of ngspice 45 that was tried. On synthetic phase random walks of the same
length, the 1 MHz band scattered by 1.7 dB (1σ) and the 3 to 10 MHz band
by 0.7 dB. The wider band agrees with the 9.31 dB that attempt 4 read in the CI form, while a
single 1 MHz reading does not test it. The models' tuning gain is their
static dC/dV, −2164 and 6133 MHz/V at the centres in 100 ns runs at ±10 mV,
7 % above and 4 % below the gains of section 4.2, and the models hold none
of varbank_lin's feed time constants. Noiseless runs of the same decks put
the integration floor at least 25 dB under both readings.

## 8 Runs

The table below gives the runs that this document quotes.

| Run | Date | Sections |
|---|---|---|
| `signoff sim signoff/amplitude.toml amplitude` | 2026-12-25 02:06 | 3.2 |
| `signoff run signoff/varbank.toml`, its vco bench | 2026-12-25 02:02 | 4.2, 6 |
| `signoff sim signoff/amplitude.toml amplitude`, attempt 5 | 2026-12-24 15:25 | 3.2 |
| `signoff run signoff/varbank.toml`, its vco bench, attempt 5 | 2026-12-24 15:02 | 4.2, 6 |
| `signoff sim signoff/amplitude.toml amplitude`, attempt 4 | 2026-12-24 09:05 | 3.2 |
| amplitude probes of the first core, in build/probe | 2026-12-24 08:44 to 08:58 | 1 |
| `signoff sim signoff/varbank.toml vco --corner tt`, attempt 4 | 2026-12-24 09:48 | 4.2, 5, 6 |
| `signoff sim signoff/varbank.toml vco --corner tt`, the earlier record | 2026-12-24 09:28 | 6 |
| `signoff sim signoff/varbank.toml laddernoise`, attempt 4 | 2026-12-24 09:19 | 4.2 |
| `python -m tank.spectrum`, two runs with noise and one without, attempt 4 | 2026-12-24 10:45, 10:53 and 11:01 | 7 |
