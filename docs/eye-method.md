# The eye transient's method: where its time goes, each lever held alone and together, the method taken

Issue 44. Every eye-type run (the eye bench and `eye --pex`, the trim, the Monte Carlo, the supply step, the
benches that compare levels) is an ngspice transient of the lane with the PRBS-7 input, since section 2.8 two: a
settling run that hands its state to the eye run. Its method is data in `spec/`: the settling run's bits and largest
step (`spec/design.yaml` `presettle_bits`, `presettle_max_step`), the eye run's settling bits (`settle_bits`), the
largest internal step (`tran_max_step`), which
vectors the deck keeps (`eye_save`), and, for the extracted lane, the R-C network's reduction by time constant
(`spec/process.yaml` `extraction.reduce_tau_s`, `reduce_max_degree`). The method before this issue is kept in
`spec/design.yaml` as `eye_method_reference` (254 settling bits, 3 ps, every node's waveform kept, no reduction),
and `dial-peak bench method` holds any method against it (`src/dial_peak/benches/method.py`):

- at tt, ss/85 C and ff/-40 C, on both levels (the schematic lane; the built lane's R-C netlist at the paired R-C
  corner, simplified as `spec/process.yaml` says), at 8 mA and 2 mA (modulation codes 15 and 0), at each level's
  pick and one neighbour (extracted: tt 5:6, ss85 3:4, ff-40 7:8, the picks of `tests/plans.py` PEX_PICKS;
  schematic: tt 7:8, ss85 4:5, ff-40 10:11, the 8 mA trim's picks of `tests/plans.py` STARTS), each level's own
  crossing-point (offset) code from the reference netlist's trim (+0 at every corner and level);
- in each row's unit: eye height in % of the netlist's own 2 x Imod, Dj in UI, the static Imod at the run's
  modulation code (modulation deck, DC) and the mean supply power;
- bounds `spec/design.yaml` `method_hold`: a method that changes one setting of the reference ("alone") within
  0.25 % of 2 x Imod, 0.003 UI, 0.25 % of Imod and of power; one that changes several ("together") within 0.5 %,
  0.005 UI, 0.5 %, 0.5 %; and at no point may the eye-height or Dj row's verdict turn. A point without a reference,
  a figure not measured, or no point at all is a miss.

Every eye deck ends with `rusage all`: ngspice's own accounting of the run (device evaluation "load", factorisation,
solve, truncation-error control, time points, iterations, equations, deck loading, peak size) is read back with every
run (`ngspice.Result.rusage`; a missing line is an error) and tabulated by the bench.

## 1. Where an eye transient's time goes

ngspice's own accounting of whole runs, the median over six 8 mA runs a level (three corners, two codes each) from
`dial-peak bench method` (2026-12-21, the build of `dial-peak build --lanes 1` on this code; the lane as drawn since
8c027e1), eight simulations side by side on the 8-core machine (their wall times read slower than on a free core,
the seconds of each part in proportion):

| method | level | runs | median transient s | ratio | time points | iterations | equations | load s | factor s | solve s | trunc s | deck loading s | peak MB |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| reference | schematic | 12 | 69 | 1.00 | 26628 | 75359 | 643 | 38 | 6 | 2 | 2 | 10.4 | 177 |
| reference | extracted | 12 | 1304 | 1.00 | 26628 | 75517 | 10884 | 685 | 274 | 57 | 69 | 12.8 | 2279 |
| save | schematic | 12 | 162 | 2.36 | 26628 | 75359 | 643 | 66 | 9 | 4 | 3 | 27.9 | 91 |
| save | extracted | 12 | 1284 | 0.99 | 26628 | 75517 | 10884 | 717 | 289 | 59 | 73 | 14.5 | 337 |
| settle=127 | schematic | 12 | 67 | 0.98 | 17753 | 50160 | 643 | 27 | 4 | 1 | 1 | 16.7 | 148 |
| settle=127 | extracted | 6 | 809 | 0.62 | 17753 | 50086 | 10884 | 426 | 156 | 33 | 43 | 9.1 | 1631 |
| step=6p | schematic | 12 | 37 | 0.53 | 13784 | 39713 | 643 | 18 | 3 | 1 | 1 | 10.5 | 135 |
| step=6p | extracted | 12 | 902 | 0.69 | 13784 | 39848 | 10884 | 473 | 195 | 40 | 48 | 18.7 | 1342 |
| reduce=1p | schematic | 12 | 69 | 1.00 | 26628 | 75359 | 643 | 38 | 6 | 2 | 2 | 10.4 | 177 |
| reduce=1p | extracted | 12 | 1174 | 0.90 | 26628 | 75534 | 6646 | 638 | 258 | 44 | 54 | 11.1 | 1412 |
| lib=section | schematic | 12 | 66 | 0.97 | 26628 | 75359 | 643 | 41 | 6 | 2 | 2 | 0.9 | 169 |
| all, 6 ps | schematic | 12 | 18 | 0.26 | 11443 | 32780 | 643 | 12 | 2 | 1 | 1 | 0.5 | 82 |
| all, 6 ps | extracted | 12 | 527 | 0.40 | 11443 | 32924 | 6646 | 301 | 125 | 21 | 25 | 2.9 | 327 |
| presettle=238/24p+settle=16 | schematic | 12 | 47 | 0.68 | 13000 | 38312 | 643 | 17 | 3 | 1 | 1 | 21.5 | 122 |
| presettle=238/24p+settle=16 | extracted | 12 | 780 | 0.60 | 13252 | 38666 | 10884 | 384 | 155 | 32 | 39 | 29.7 | 1070 |
| spec (the method taken, section 3) | schematic | 12 | 23 | 0.33 | 13000 | 38312 | 643 | 15 | 2 | 1 | 1 | 1.0 | 87 |
| spec (the method taken, section 3) | extracted | 12 | 517 | 0.40 | 13252 | 38679 | 6646 | 293 | 123 | 21 | 24 | 3.9 | 411 |

(The runs: `dial-peak bench method --build <the build> --imod 8 --methods save,settle=127,step=6p,reduce=1p,spec
--codes 'pex:tt=5:6,ss85=3:4,ff-40=7:8;sch:tt=7:8,ss85=4:5,ff-40=10:11'`, then `--imod 2 --methods save,reduce=1p,spec`
on both levels and `--imod both --methods save,settle=127,step=6p,lib=section,spec` on the schematic lane,
2026-12-21 06:30-10:05, each reusing the runs of the others (the run store); "spec" there was the method then in
force, "all, 6 ps" below. The last four rows: `--imod both --methods presettle=238/24p+settle=16,spec` on both
levels, 2026-12-21 13:17-14:08, six workers beside a CI run, the reference's runs reused from the store; each of
their rows is the settling run and the eye run together (ngspice's accounting of both, added; the peak the larger;
deck loading twice).
Wall times are of runs that shared the machine with seven to nine others and are no cost figure: the ratios of this
table are not the targets' (section 4). Runs: 6 a level at 8 mA, the schematic's 12 with 2 mA; "deck loading" is
ngspice's "Netlist loading time".)

- **Device evaluation ("load") is the largest part on both levels**: about 53 % of an extracted transient and 55 %
  of a schematic one. The extracted lane holds 665 device instances (Magic writes every finger as its own device)
  against the schematic's 75, and 10884 equations against 643.
- **Factorisation** is the second part of an extracted run (21 %; KLU); solve and truncation-error control 4-5 %
  each. Output and the rest: the remainder; keeping every node's waveform costs memory (2279 MB peak against 337 MB
  with the five vectors read) more than time (within the spread of the runs).
- **Reading the deck**: ngspice reads the files of *every* section of a `.lib` file it is given, not only the one
  named: with the kit's `sky130.lib.spice` a deck spends 10-13 s loading on this machine before it simulates
  anything (11 s median above, schematic; 13 s extracted). A file that holds the one section (section 2.6) loads in
  0.3-0.9 s (schematic) and 1.7-2.9 s (extracted, its own netlist).
- **How each part scales**: every part but loading scales with the time points: 26628 at 3 ps over 381 bits, 13784
  at 6 ps (0.52), 17753 over 254 bits at 3 ps (0.67), 9191 over 254 bits at 6 ps, 11443 over 317 bits at 6 ps (0.43; with 3 ps, the method taken, 22155 time points are expected: 0.83); the iterations with them (2.8-2.9
  a point at every step: a larger step costs no extra Newton iterations here). The transient is step-limited: the
  step control never takes a step longer than the largest allowed (the time points are the bits' length over the
  step, plus the input's edges). Load and factorisation per time point fall with the reduction of the R-C network
  (section 2.4), by less than its node count: 0.72 and 0.69 of the unreduced netlist's in the medians of the first
  six 8 mA runs, 0.93 and 0.94 over all twelve (run under other loads); 40 bits at tt side by side, 0.83 of the wall
  time (102.7 s against 123.5 s).

## 2. Each lever alone, then together (both levels, three corners, each row's unit)

The table gives each method's largest change at each corner, over the codes and set modulations run (the bench's
summary; every point is in its report). 8 mA: every method at both codes. 2 mA: see the notes under the table.

| method | level | corner | points | eye change (points) | Dj change UI | Imod change % | power change % | verdicts turned |
|---|---|---|---|---|---|---|---|---|
| save | schematic | tt | 4 | +0.000 | +0.0000 | +0.000 | +0.000 | 0 |
| save | schematic | ss85 | 4 | +0.000 | +0.0000 | +0.000 | +0.000 | 0 |
| save | schematic | ff-40 | 4 | +0.000 | +0.0000 | +0.000 | +0.000 | 0 |
| save | extracted | tt | 4 | +0.000 | +0.0000 | +0.000 | +0.000 | 0 |
| save | extracted | ss85 | 4 | +0.000 | +0.0000 | +0.000 | +0.000 | 0 |
| save | extracted | ff-40 | 4 | +0.000 | +0.0000 | +0.000 | +0.000 | 0 |
| settle=127 | schematic | tt | 4 | -0.047 | -0.0004 | +0.000 | -0.042 | 0 |
| settle=127 | schematic | ss85 | 4 | -0.064 | -0.0006 | +0.000 | -0.058 | 0 |
| settle=127 | schematic | ff-40 | 4 | +0.012 | -0.0003 | +0.000 | -0.018 | 0 |
| settle=127 | extracted | tt | 2 | +0.160 | -0.0028 | +0.000 | -0.075 | 0 |
| settle=127 | extracted | ss85 | 2 | +0.437 | -0.0009 | +0.000 | -0.109 | 0 |
| settle=127 | extracted | ff-40 | 2 | +0.084 | -0.0011 | +0.000 | -0.030 | 0 |
| step=6p | schematic | tt | 4 | -0.140 | -0.0004 | +0.000 | -0.001 | 0 |
| step=6p | schematic | ss85 | 4 | +0.078 | -0.0002 | +0.000 | -0.001 | 0 |
| step=6p | schematic | ff-40 | 4 | -0.209 | -0.0009 | +0.000 | +0.006 | 0 |
| step=6p | extracted | tt | 4 | -0.430 | -0.0021 | +0.000 | -0.001 | 0 |
| step=6p | extracted | ss85 | 4 | +0.072 | -0.0057 | +0.000 | -0.002 | 0 |
| step=6p | extracted | ff-40 | 4 | -0.246 | -0.0021 | +0.000 | -0.003 | 0 |
| reduce=1p | schematic | tt | 4 | +0.000 | +0.0000 | +0.000 | +0.000 | 0 |
| reduce=1p | schematic | ss85 | 4 | +0.000 | +0.0000 | +0.000 | +0.000 | 0 |
| reduce=1p | schematic | ff-40 | 4 | +0.000 | +0.0000 | +0.000 | +0.000 | 0 |
| reduce=1p | extracted | tt | 4 | -0.000 | +0.0000 | +0.000 | -0.000 | 0 |
| reduce=1p | extracted | ss85 | 4 | -0.001 | -0.0000 | +0.000 | +0.000 | 0 |
| reduce=1p | extracted | ff-40 | 4 | -0.000 | +0.0000 | +0.000 | -0.000 | 0 |
| lib=section | schematic | tt | 4 | +0.000 | +0.0000 | +0.000 | +0.000 | 0 |
| lib=section | schematic | ss85 | 4 | +0.000 | +0.0000 | +0.000 | +0.000 | 0 |
| lib=section | schematic | ff-40 | 4 | +0.000 | +0.0000 | +0.000 | +0.000 | 0 |
| all, 6 ps | schematic | tt | 4 | -0.156 | +0.0006 | +0.000 | -0.008 | 0 |
| all, 6 ps | schematic | ss85 | 4 | -0.075 | -0.0002 | +0.000 | -0.012 | 0 |
| all, 6 ps | schematic | ff-40 | 4 | -0.210 | -0.0009 | +0.000 | +0.003 | 0 |
| all, 6 ps | extracted | tt | 4 | -0.428 | -0.0021 | +0.000 | -0.016 | 0 |
| all, 6 ps | extracted | ss85 | 4 | +0.129 | -0.0052 | +0.000 | -0.026 | 0 |
| all, 6 ps | extracted | ff-40 | 4 | -0.289 | -0.0021 | +0.000 | -0.006 | 0 |

Points: both levels at 8 mA (two codes a corner) for every method; at 2 mA (the same codes) the schematic lane for
every method, the extracted lane for save, step=6p, reduce=1p and "all, 6 ps". **Not run**: settle=127 alone at 2 mA
on the extracted lane (its queued runs were lost to a cleaning slip in the run store's staging folder, 2026-12-21
08:13; section 2.2 reads the settling off the reference runs at 2 mA instead). "all, 6 ps" is every lever together
with 190 settling bits and the 6 ps step (`--methods spec` while the spec held 6 ps): it was the spec's method until
step=6p alone was found to miss at the extracted lane's 2 mA points (10:30); the method taken (section 3) keeps 3 ps
and was not run as a whole. The full point-by-point table is the bench's report (`build/reports/method.md`).

The verdicts (bounds: 'alone' for one setting changed, 'together' for the spec's method):

- save: holds at every point run
- settle=127: misses: extracted ss85 8 mA code 4: eye -21.493 % against -21.929 (+0.437 points)
- step=6p: misses: extracted tt 2 mA code 6: eye 56.404 % against 56.835 (-0.430 points); extracted ss85 2 mA code 3: Dj 0.7076 UI against 0.7134 (-0.0057)
- reduce=1p: holds at every point run
- lib=section: holds at every point run
- all, 6 ps: misses: extracted ss85 2 mA code 3: Dj 0.7082 UI against 0.7134 (-0.0052)

**The 6 ps step misses alone** at the extracted lane's 2 mA points: tt code 6 eye -0.430 points (56.404 % against
56.835 %), ss85 code 3 Dj -0.0057 UI (0.7076 against 0.7134, a closed eye); all levers together with it miss at that
ss85 point too (-0.0052 UI against the 0.005 together bound). No verdict turns at either (both points fail both rows
on both methods), but by the issue's rule the step is not taken: the method taken keeps 3 ps (section 3).

### 2.1 Saved vectors (`eye_save: read`)
The deck keeps only `v(outp) v(outn)`, the supply's branch and the load's sense sources (`eye.saved_vectors`): every
figure of every point is the same to all printed digits on both levels (it changes what ngspice stores, not what it
computes), and an extracted run peaks at 337 MB against 2279 MB (schematic 91 MB against 177 MB). Taken.

### 2.2 Settling bits (`settle_bits`)
Read off the reference runs, each a 381-bit waveform: the eye over the PRBS-7 period that follows `s` settling bits
is what a run stopping after `s + 127` bits computes (the same time points up to its stop). The changes from the
reference's 254:

| level | corner | Imod | code | 16 | 32 | 64 | 96 | 127 | 160 | 190 | 224 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| schematic | tt | 8 mA | 7 | -0.947 / +0.0064 | -0.688 / +0.0064 | -0.394 / +0.0055 | -0.118 / +0.0050 | -0.047 / +0.0001 | -0.028 / +0.0003 | -0.016 / +0.0003 | -0.003 / +0.0000 |
| schematic | tt | 8 mA | 8 | -0.816 / -0.0059 | -0.546 / -0.0004 | -0.335 / -0.0004 | -0.097 / -0.0004 | -0.039 / -0.0004 | -0.023 / +0.0000 | -0.013 / +0.0000 | -0.003 / +0.0000 |
| schematic | tt | 2 mA | 7 | -0.115 / -0.0018 | -0.078 / -0.0001 | -0.001 / -0.0001 | -0.003 / -0.0001 | -0.009 / -0.0001 | -0.003 / +0.0000 | +0.000 / +0.0000 | +0.231 / +0.0000 |
| schematic | tt | 2 mA | 8 | -0.107 / -0.0016 | -0.068 / -0.0001 | +0.004 / -0.0001 | -0.000 / -0.0001 | -0.008 / -0.0001 | -0.003 / +0.0000 | +0.000 / +0.0000 | +0.241 / +0.0000 |
| schematic | ss85 | 8 mA | 4 | -1.017 / -0.0058 | -0.721 / +0.0014 | -0.392 / +0.0014 | -0.172 / +0.0009 | -0.064 / -0.0006 | +0.006 / +0.0002 | -0.019 / +0.0002 | -0.007 / +0.0002 |
| schematic | ss85 | 8 mA | 5 | -0.169 / -0.0050 | -0.234 / -0.0001 | +0.013 / -0.0001 | +0.086 / -0.0001 | -0.001 / -0.0003 | -0.027 / +0.0000 | -0.001 / +0.0000 | +0.006 / +0.0000 |
| schematic | ss85 | 2 mA | 4 | -0.043 / -0.0014 | +0.010 / -0.0000 | -0.092 / -0.0000 | -0.038 / -0.0000 | -0.005 / -0.0000 | +0.093 / +0.0000 | -0.005 / +0.0000 | -0.002 / +0.0000 |
| schematic | ss85 | 2 mA | 5 | -0.062 / -0.0013 | -0.015 / -0.0001 | -0.082 / -0.0001 | -0.033 / -0.0001 | -0.002 / -0.0001 | +0.013 / +0.0000 | -0.005 / +0.0000 | -0.001 / +0.0000 |
| schematic | ff-40 | 8 mA | 10 | -0.563 / -0.0039 | -0.333 / -0.0003 | -0.173 / -0.0003 | -0.022 / -0.0003 | -0.012 / -0.0003 | -0.007 / +0.0000 | -0.006 / +0.0000 | -0.000 / +0.0000 |
| schematic | ff-40 | 8 mA | 11 | -0.237 / -0.0029 | +0.126 / -0.0002 | +0.062 / -0.0002 | +0.032 / -0.0002 | +0.012 / -0.0002 | +0.004 / +0.0000 | +0.002 / +0.0000 | +0.001 / +0.0000 |
| schematic | ff-40 | 2 mA | 10 | -0.070 / -0.0014 | -0.056 / -0.0000 | -0.019 / -0.0000 | -0.009 / -0.0000 | -0.002 / -0.0000 | -0.001 / +0.0000 | -0.000 / +0.0000 | -0.000 / +0.0000 |
| schematic | ff-40 | 2 mA | 11 | -0.056 / -0.0012 | -0.041 / -0.0000 | -0.015 / -0.0000 | -0.006 / -0.0000 | -0.002 / -0.0000 | -0.001 / +0.0000 | -0.000 / +0.0000 | -0.000 / +0.0000 |
| extracted | tt | 8 mA | 5 | -0.805 / +0.0071 | -0.432 / +0.0157 | -0.116 / +0.0105 | +0.163 / +0.0080 | +0.028 / -0.0002 | -0.003 / +0.0009 | +0.013 / +0.0009 | +0.011 / +0.0007 |
| extracted | tt | 8 mA | 6 | +0.964 / +0.0006 | +1.042 / +0.0006 | +0.566 / +0.0051 | +0.027 / +0.0000 | +0.160 / -0.0028 | +0.192 / -0.0028 | +0.044 / +0.0006 | -0.009 / +0.0000 |
| extracted | tt | 2 mA | 5 | -0.164 / -0.0016 | -0.174 / +0.0012 | -0.137 / +0.0012 | -0.040 / +0.0012 | -0.019 / -0.0002 | +0.074 / +0.0001 | -0.009 / +0.0001 | -0.002 / +0.0001 |
| extracted | tt | 2 mA | 6 | -0.082 / +0.0018 | -0.147 / +0.0018 | -0.041 / +0.0002 | +0.032 / -0.0010 | +0.025 / +0.0004 | +0.012 / -0.0001 | +0.002 / -0.0001 | +0.001 / -0.0001 |
| extracted | ss85 | 8 mA | 3 | +0.480 / -0.0052 | +1.384 / -0.0052 | +0.731 / +0.0039 | +0.164 / +0.0039 | +0.201 / -0.0009 | +0.223 / -0.0009 | +0.089 / +0.0005 | -0.004 / +0.0005 |
| extracted | ss85 | 8 mA | 4 | -0.117 / +0.0015 | +1.018 / +0.0011 | +0.360 / -0.0017 | +0.397 / -0.0045 | +0.437 / -0.0002 | +0.117 / -0.0002 | -0.008 / -0.0002 | -0.004 / -0.0007 |
| extracted | ss85 | 2 mA | 3 | -0.240 / +0.0004 | +0.031 / +0.0004 | +0.144 / +0.0035 | +0.002 / +0.0006 | -0.005 / +0.0006 | +0.012 / +0.0006 | +0.021 / +0.0009 | +0.006 / +0.0000 |
| extracted | ss85 | 2 mA | 4 | -0.890 / +0.0048 | +0.203 / +0.0032 | +0.139 / +0.0012 | +0.013 / -0.0015 | +0.042 / +0.0000 | +0.057 / +0.0000 | +0.023 / +0.0000 | -0.002 / -0.0001 |
| extracted | ff-40 | 8 mA | 7 | -0.959 / +0.0016 | -1.020 / +0.0094 | -0.626 / +0.0048 | -0.035 / +0.0048 | -0.001 / -0.0011 | -0.045 / +0.0001 | -0.044 / +0.0001 | -0.000 / +0.0001 |
| extracted | ff-40 | 8 mA | 8 | +0.255 / -0.0063 | +0.063 / -0.0006 | +0.128 / -0.0006 | +0.138 / -0.0006 | +0.084 / -0.0006 | +0.071 / +0.0000 | +0.024 / +0.0000 | +0.003 / +0.0000 |
| extracted | ff-40 | 2 mA | 7 | -0.156 / +0.0017 | -0.095 / +0.0003 | -0.103 / +0.0003 | -0.048 / +0.0003 | -0.016 / +0.0003 | +0.080 / +0.0000 | -0.004 / +0.0000 | -0.001 / +0.0000 |
| extracted | ff-40 | 2 mA | 8 | -0.159 / -0.0024 | -0.120 / -0.0001 | -0.076 / -0.0001 | -0.033 / -0.0001 | -0.011 / -0.0001 | +0.011 / +0.0000 | -0.003 / +0.0000 | -0.001 / +0.0000 |

(Each cell: the eye's change in points of % of 2 x Imod / Dj's change in UI, from the reference's 254 settling bits.)

Something in the lane settles over tens of nanoseconds (the eye moves by about 1 % of 2 x Imod over the first 32
bits at 8 mA, both levels). With 127 settling bits the schematic lane holds everywhere (0.064 points at most), but
the extracted lane's closed eye at ss85 code 4 moved by +0.437 points (and +0.504 with the other levers): past the
bound alone and together; 127 was not taken. 190 bits: within 0.09 points and 0.0009 UI at every point read (8 and 2 mA, both
levels). Taken then: 190 settling bits, 317 bits simulated where 381 were (0.83); since replaced by the settling
run of 2.8. A balanced start (the input
at its common mode until the first edge) was tried on the schematic lane at tt, ss85 and ff-40: it settles from the
other side (the eye reads high and falls) over as many bits, and was not taken.

### 2.3 Largest step (`tran_max_step`)
6 ps holds alone on the schematic lane at every point (0.209 points at most) and on the extracted lane at 8 mA
(0.246 points, ff-40 code 8), but misses on the extracted lane at 2 mA: tt code 6 -0.430 points, ss85 code 3 Dj
-0.0057 UI. 7 ps was run on the schematic lane (`--methods step=7p`) and missed at ff-40, 2 mA (-0.331 and -0.279
points). **Not taken: 3 ps stays.** A 6 ps step on the schematic lane alone (where it holds everywhere) with 3 ps on
the extracted lane would take half the schematic runs' time points; not done (the benches fill one method for both
levels). `tests/test_tran_step.py` holds the 3 ps step on a 64-bit run against 1 ps within 0.15 % of 2 x Imod and
fails 6 ps (as before this issue).

**5 ps, alone and with the method taken** (`dial-peak bench method --build <the build> --imod both --codes
'pex:tt=5:6,ss85=3:4,ff-40=7:8;sch:tt=7:8,ss85=4:5,ff-40=10:11' --methods
'step=5p,presettle=238/24p+settle=16+step=5p+save+reduce=1p+lib=section'`, 2026-12-21 17:15-18:19, the code of
bd794ac (a working tree with b448054's seed being written; its eye and modulation decks as at bd794ac), cores 2-7 with a CI profile on cores 0-1; the reference runs of section 2 reused from the run store). The
largest change at each corner, against the reference:

| method | level | corner | eye change (points) | Dj change UI | Imod change % | power change % | verdicts turned |
|---|---|---|---|---|---|---|---|
| step=5p | schematic | tt | -0.067 | -0.0006 | +0.000 | -0.000 | 0 |
| step=5p | schematic | ss85 | +0.050 | -0.0001 | +0.000 | -0.001 | 0 |
| step=5p | schematic | ff-40 | -0.162 | -0.0006 | +0.000 | +0.002 | 0 |
| step=5p | extracted | tt | **-0.267** (2 mA, code 6) | -0.0012 | +0.000 | -0.001 | 0 |
| step=5p | extracted | ss85 | +0.051 | **-0.0042** (2 mA, code 3) | +0.000 | -0.001 | 0 |
| step=5p | extracted | ff-40 | -0.123 | -0.0008 | +0.000 | -0.002 | 0 |
| the method taken with 5 ps | schematic | tt | -0.065 | -0.0006 | +0.000 | -0.001 | 0 |
| the method taken with 5 ps | schematic | ss85 | +0.050 | -0.0001 | +0.000 | +0.002 | 0 |
| the method taken with 5 ps | schematic | ff-40 | -0.162 | -0.0006 | +0.000 | +0.002 | 0 |
| the method taken with 5 ps | extracted | tt | -0.269 | -0.0012 | +0.000 | +0.004 | 0 |
| the method taken with 5 ps | extracted | ss85 | +0.050 | -0.0042 | +0.000 | +0.001 | 0 |
| the method taken with 5 ps | extracted | ff-40 | -0.121 | -0.0008 | +0.000 | +0.002 | 0 |

Alone, 5 ps misses its hold at two extracted 2 mA points: tt code 6, eye 56.568 % against 56.835 % (-0.267
points, bound 0.25) and ss85 code 3, Dj 0.7092 UI against 0.7134 (-0.0042, bound 0.003; an eye closed to -12 %,
where Dj is the crossing spread of a pattern that barely switches). With the method taken it stays inside the
together bounds (0.5 points, 0.005 UI) at every point, but a lever that misses alone is not taken: **3 ps stays.**
Its cost there, the median of 12 extracted runs: 16396 time points against 26628 (0.62), its wall time not
comparable (eight simulations of 1.5-2.3 GB on the machine at once: 1255 s against the reference's stored 1304 s).

### 2.4 The R-C network reduced by time constant (`reduce_tau_s`, `reduce_max_degree`)
`extraction.reduce`, TICER's quick-node elimination, after the 0.3 ohm shorting: a node no device, port or net name
holds, of time constant C/G below 1 ps, is taken out; its resistors become the star-mesh between its resistive
neighbours (exact at DC), its capacitance is shared to them by conductance. Nodes go fewest neighbours first; a node
with more than six resistive neighbours stays, bounding the fill-in. Per R-C corner (nodes / resistors /
capacitors, the shorted netlist then the reduced one):

| R-C corner | shorted | reduced at 1 ps | nodes taken out | fast nodes kept for their fill-in |
|---|---|---|---|---|
| ngspice() | 7552 / 10782 / 6264 | 3314 / 7398 / 3586 | 4238 | 696 |
| ngspice(hrhc) | 7599 / 10831 / 6227 | 3329 / 7500 / 3419 | 4270 | 708 |
| ngspice(lrlc) | 7481 / 10612 / 6264 | 3300 / 7306 / 3658 | 4181 | 683 |

Equations in ngspice: 10884 -> 6646 (tt; the devices' own inner nodes stay). The limit saturates: nearly every node
it may take is far below 1 ps (ngspice(): 4107 nodes at 0.01 ps, 4221 at 0.1 ps, 4238 at 1 ps, 4239 at 10 ps and at
100 ps). The degree bound is the knee: at 1 ps, 4 neighbours leave 4046 nodes and 7498 resistors, 6 leave 3314 and
7398, 8 leave 3056 and 7661, 10 leave 2936 and 9115, none 4934 nodes out and 138227 resistors (all measured on the
tt netlist of this build with `extraction.reduce`, 2026-12-21). Alone it moves no figure by more than 0.001 points
and 0.0001 UI, and the DC not at all. Taken.

The issue asked that a spec copy with the limit raised tenfold fail its hold: it cannot. Raised tenfold (10 ps) the
reduction takes one node more (4239 against 4238), and a hold that only such a copy could fail would be a test that
cannot fail. What the reduction must not get wrong is held instead: `tests/test_method.py` runs the built lane at tt
without the reduction, with the spec's and with a copy of `src/` carrying a deliberate test bug (the reduced nodes'
capacitance dropped: `tests/cases/method_faults/reduce_drops_capacitance.patch`), 24 bits each: the spec's moves the
load current by 0.0001 mA, the planted copy by 0.199 mA, against the bound of 0.041 mA (0.25 % of 2 x Imod), and
the planted copy fails. `tests/test_extraction.py` holds the reduced keepalive netlist to netgen and keeps the
capacitance between every two nets; `tests/test_method.py` holds the star-mesh's values, the capacitance shared,
each side of the time-constant limit, and the degree bound on small netlists.

### 2.5 Parallel devices merged where all four terminals meet
None can be: after the shorting and the reduction, no two of the 665 device instances share drain, gate, source and
body nodes (every finger keeps its own terminal sub-nodes, joined to the others through resistors above 0.3 ohm;
counted on the tt netlist). Nothing to take.

### 2.6 The model library (`spec/process.yaml` `model_lib_read: section`)
ngspice cannot keep a library loaded between processes, and every run is a process of its own (the run store keys,
stores and reuses runs one deck at a time). What the profile showed instead: a deck's `.lib <file> <section>` makes
ngspice read the files of every section of the file. `ngspice.model_library` writes the corner's section alone (its
includes made absolute; they go on including the kit's own files) once per build folder; the deck reads the same
model text. On the eye deck the waveform is the same file byte for byte and every measure the same at tt, ss85,
ff-40 and on a seeded mismatch die (`tests/test_method.py`, 16-bit runs, both reads); loading 0.3-0.9 s against
10-13 s. Taken for every deck (not only the eye's); the reference method reads the whole file. (An unseeded run of the
mismatch section differs between the two reads: the draws are not seeded; no bench runs one.)

### 2.7 Tried and not taken
- `.option bypass=1` (skip the evaluation of devices whose terminals did not move): 40 bits of the extracted lane at
  tt, 114 s against 110 s, the supply current moved 0.14 %. Not taken.
- A copy of the FET model file holding only the four families the lane uses: loading 10.3 -> 8.3 s, the waveform the
  same; superseded by the section read (2.6).

### 2.8 What settles slowly, and a settling run that hands its state over (`presettle_bits`, `presettle_max_step`)

**The slow node is Vctrl.** The reference deck of the schematic lane at tt, 8 mA, peaking code 8, run with every
node kept (2026-12-21 12:52, the deck of the run store as the benches write it, by hand with `write all.raw all`),
each node's mean over the PRBS-7 period after s bits (s = 0, 16, 32, 64, 96, 127, 190, 254):

| node | 0 | 16 | 32 | 64 | 96 | 127 | 190 | 254 |
|---|---|---|---|---|---|---|---|---|
| Vctrl (the peaking DAC's output) V | 0.58494 | 0.58512 | 0.58442 | 0.58285 | 0.58186 | 0.58136 | 0.58098 | 0.58090 |
| s (the output pair's sources) V | 0.46501 | 0.46281 | 0.46225 | 0.46137 | 0.46089 | 0.46063 | 0.46047 | 0.46043 |
| bp (the pre-driver's output) V | 1.1315 | 1.1277 | 1.1271 | 1.1263 | 1.1258 | 1.1256 | 1.1253 | 1.1253 |

Vctrl's mean falls 4 mV under data and halves its distance to the settled value about every 32-40 bits (a time
constant near 46 bits, 9 ns): the node hangs on the peaking DAC's xhigh_po resistor to VDD (about 13 kohm) with its
MOS capacitor and the four stages' triode-pfet gates, and the data's edges reach it through those gates. The output
stage's source node and the modulation DAC's cascodes move 2 mV in the first 16 bits and then follow Vctrl. The
slow settling of section 2.2 is this node: every other node of the lane settles within a few bits.

**The settling run.** The slow node needs bits, not accuracy: a run with a coarse largest step settles it cheaply,
and its state is handed to the eye run. `eye.job` makes two decks of one template when `presettle_bits` > 0:
`settle.cir` simulates the first `presettle_bits` bits of the pattern with the largest step `presettle_max_step`
(the supply at its starting value), keeps only its last points (the transient's start time two steps before its
end) and writes them with every node (`state.raw`, ASCII), then quits; `ngspice.handover` turns the last point's
lane nodes (every node of instance XL but devices' inner nodes) into `.ic` lines (`state.ic`), and the eye run
includes them: its operating point holds every lane node at the settling run's value (the bench's nodes, the bond
wires and the load, solved around them) and frees them at t = 0, and its input continues the pattern from bit
`presettle_bits` (`lane.prbs_pwl(start=)`). Both runs are one run in the store (`ngspice.content_key` keys both
decks; `ngspice._execute` runs them in turn; `Result.rusage` adds their accounting). `presettle_bits` and
`settle_bits` add up to whole PRBS-7 periods (238 + 16 = 254, the reference's settling), so the eye run measures the
period from its first bit, as the reference does: the analysis's window then holds the same bits at its ends. That
mattered: a first form handed over after 254 + 7 bits (at the end of the pattern's run of seven ones, where no edge
had come for seven bits), so the eye run's window began 23 bits into a period; on a Monte Carlo die (schematic, tt,
8 mA, code 7, die 7) its eye read 14.1567 mA against the reference's 14.1107 mA (+0.28 points) while the two load
currents agreed within 1 uA at every point: the difference was the window's ends, not the handover. With the
window from a period's first bit the same die reads 14.1107 mA, die 3 14.4194 against 14.4192 mA (2026-12-21,
`eye.job` on `mc.die_prefix`, both methods; the draws are the same die in both runs: power and Dj equal to the
printed digits).

The settling run's own step: on the extracted lane at ss85, 8 mA, code 4 (the closed eye that moved most with the
settling bits), a settling run of 254 bits at 24, 12 and 6 ps gave the same eye to 0.0004 mA (prototype decks from
the run store's reference deck, 2026-12-21 12:00-12:15); 24 ps is taken (3052-3714 time points for 254 bits, a
third of the eye run's).

**A shorter settling run, 111 bits** (111 + 16 = 127, one period; `--methods
'presettle=111/24p+settle=16,presettle=111/24p+settle=16+save+reduce=1p+lib=section'`, the codes of section 2,
2026-12-21 18:21-19:06, the code of bd794ac, cores 2-7 with a CI run on cores 0-1). Largest change at each corner:

| method | level | corner | eye change (points) | Dj change UI | Imod change % | power change % | verdicts turned |
|---|---|---|---|---|---|---|---|
| presettle=111/24p+settle=16 | schematic | tt | -0.046 | -0.0004 | +0.000 | -0.041 | 0 |
| presettle=111/24p+settle=16 | schematic | ss85 | -0.061 | -0.0005 | +0.000 | -0.056 | 0 |
| presettle=111/24p+settle=16 | schematic | ff-40 | -0.012 | -0.0003 | +0.000 | -0.018 | 0 |
| presettle=111/24p+settle=16 | extracted | tt | +0.155 | -0.0027 | +0.000 | -0.072 | 0 |
| presettle=111/24p+settle=16 | extracted | ss85 | **+0.436** (8 mA, code 4) | -0.0009 | +0.000 | -0.108 | 0 |
| presettle=111/24p+settle=16 | extracted | ff-40 | +0.080 | -0.0010 | +0.000 | -0.028 | 0 |
| with save, reduce=1p, lib=section | schematic | tt | -0.046 | -0.0004 | +0.000 | -0.041 | 0 |
| with save, reduce=1p, lib=section | schematic | ss85 | -0.061 | -0.0005 | +0.000 | -0.056 | 0 |
| with save, reduce=1p, lib=section | schematic | ff-40 | -0.012 | -0.0003 | +0.000 | -0.018 | 0 |
| with save, reduce=1p, lib=section | extracted | tt | +0.154 | -0.0027 | +0.000 | -0.072 | 0 |
| with save, reduce=1p, lib=section | extracted | ss85 | +0.435 | -0.0009 | +0.000 | -0.108 | 0 |
| with save, reduce=1p, lib=section | extracted | ff-40 | +0.079 | -0.0010 | +0.000 | -0.028 | 0 |

Alone it misses at the extracted lane, ss85, 8 mA, code 4: eye -21.493 % against -21.929 % (+0.436 points, bound
0.25); the power's steady fall (-0.03 to -0.11 %) is Vctrl not yet settled after 127 bits. **Not taken: 238 bits
stay.** Its cost: 11514 time points against the method taken's 13385 (median of 12 extracted runs), 0.86.

Held at every point of section 2 (`dial-peak bench method --build <the build> --imod both --methods
presettle=238/24p+settle=16,spec --codes 'pex:tt=5:6,ss85=3:4,ff-40=7:8;sch:tt=7:8,ss85=4:5,ff-40=10:11'`,
2026-12-21 13:17-14:08, the product code of 66826d1; the reference's runs reused from the store): the settling run alone (the
reference's step, every vector kept, no reduction, the whole library: one lever, the settling, held to the 'alone'
bounds) and the method taken (section 3, held to the 'together' bounds), each figure's largest change at each
corner:

| method | level | corner | points | eye change (points) | Dj change UI | Imod change % | power change % | verdicts turned |
|---|---|---|---|---|---|---|---|---|
| presettle=238/24p+settle=16 | schematic | tt | 4 | +0.002 | +0.0000 | +0.000 | +0.001 | 0 |
| presettle=238/24p+settle=16 | schematic | ss85 | 4 | +0.003 | +0.0001 | +0.000 | +0.003 | 0 |
| presettle=238/24p+settle=16 | schematic | ff-40 | 4 | -0.001 | +0.0000 | +0.000 | +0.000 | 0 |
| presettle=238/24p+settle=16 | extracted | tt | 4 | -0.006 | +0.0001 | +0.000 | +0.004 | 0 |
| presettle=238/24p+settle=16 | extracted | ss85 | 4 | -0.003 | -0.0001 | +0.000 | +0.001 | 0 |
| presettle=238/24p+settle=16 | extracted | ff-40 | 4 | -0.004 | +0.0001 | +0.000 | +0.003 | 0 |
| spec | schematic | tt | 4 | +0.002 | +0.0000 | +0.000 | +0.001 | 0 |
| spec | schematic | ss85 | 4 | +0.003 | +0.0001 | +0.000 | +0.003 | 0 |
| spec | schematic | ff-40 | 4 | -0.001 | +0.0000 | +0.000 | +0.000 | 0 |
| spec | extracted | tt | 4 | -0.006 | +0.0001 | +0.000 | +0.004 | 0 |
| spec | extracted | ss85 | 4 | -0.003 | -0.0001 | +0.000 | +0.001 | 0 |
| spec | extracted | ff-40 | 4 | -0.005 | +0.0001 | +0.000 | +0.003 | 0 |

Both hold at every level, corner, modulation and code, and no verdict turns: the largest change anywhere is 0.006
points of eye (extracted tt, 8 mA, code 6: 35.56 %), 0.0001 UI of Dj and 0.004 % of power; the static Imod does not
move (its DC deck has no settling). Against the settling bits it replaces (190 in the eye run: up to 0.089 points and
0.0009 UI, section 2.2) it is some fifteen times closer to the reference, at fewer time points: 12814-13767 a run
(the settling run's 2800-3700 and the eye run's 9970-10000) against 22155 expected for 190 settling bits and 26628 for
the reference. Taken.

## 3. The method taken

`spec/design.yaml`: a settling run of 238 bits with a 24 ps largest step hands its state to the eye run, which
settles 16 bits more and measures one PRBS-7 period from its first bit (143 bits at 3 ps: the reference's step), the
five vectors read; `spec/process.yaml`: the R-C network reduced below 1 ps (at most six resistive neighbours), the
model library's section read alone. The eye height and Dj rows' method text (`spec/spec.yaml`) names the settling run,
the settling bits and the period measured; `tests/test_method.py` holds the text to `presettle_bits` and
`settle_bits`. Run as a whole at every point of section 2 (the table of 2.8, `spec` rows): it holds everywhere, within 0.006 points
of eye, 0.0001 UI and 0.004 % of power, and turns no verdict.

Before the settling run the method in force was 190 settling bits in the eye run itself (317 bits at 3 ps; section
2.2): it landed with issue 35's stop (3a2e36d) and was never run as a whole at every point.

What holds each setting in CI:
- `tests/test_method.py`: the judge's bounds are the spec's; one figure just past its bound (eye, Dj, Imod, power) at
  one corner and level, each side, alone and together, while the rest hold, is a miss, and just inside holds; a turned
  verdict is a miss; a point without a reference or a figure is a miss. On the schematic lane at tt, 8 mA, code 7 the
  spec's method holds against the reference (89.862 % against 89.861 %, Dj 0.0365 UI on both, 13102 time points against 26628), and three planted copies miss theirs: the spec with the step
  raised to 12 ps (-0.667 points), the spec with the settling cut to 16 bits (no settling run: -0.947 points, Dj +0.0064 UI), and the code with the
  settling run's state left out of the eye run (-0.560 points) (`tests/cases/spec_faults/method_step_12ps.patch`,
  `method_settle_16.patch`, `tests/cases/method_faults/handover_not_included.patch`). The settling run's deck and the
  eye run's (the bits, the step, the supply, the state written and included, the input continued: the two inputs end
  to end are one run's), the handover (the last point, the lane's nodes only; a missing, cut, garbled or non-finite
  state, or one without a lane node, is an error), the store (both runs one stored run, reused whole, run again when
  the settling deck changes: `tests/test_run_store.py`) and the ngspice facts it relies on (`docs/tools.md`).
- `tests/test_tran_step.py` (the step), the reduction and library tests above, `tests/test_stimulus.py` (both decks
  apply the input row).

## 4. The targets, measured side by side

`make bench-eye` (`dial-peak bench method --cost`): one 8 mA eye transient at tt on each level, the extracted lane at
code 5 and the schematic lane at code 7, in the reference method and in the spec's, filled as the benches fill them
and run fresh side by side (one core each) under GNU time (`%e`, `%M`); the extracted pair first, then the
schematic pair. Runs 1-3 were made with the other six cores of the machine busy with simulations, run 4 as its
row says.

| run | level | reference s | spec's s | ratio | reference peak MB | spec's peak MB | ratio |
|---|---|---|---|---|---|---|---|
| 1 (2026-12-21 09:07, 127 settling bits in the spec then) | extracted | 1272.9 | 336.1 | 0.264 | 2272 | 321 | 0.141 |
| 1 | schematic | 59.0 | 28.4 | 0.480 | 171 | 76 | 0.444 |
| 2 (2026-12-21 09:42, 190 settling bits and 6 ps, not taken) | extracted | 1394.8 | 491.6 | 0.352 | 2272 | 321 | 0.141 |
| 2 | schematic | 67.7 | 22.0 | 0.325 | 171 | 77 | 0.447 |
| 3 (2026-12-21 10:33, the method taken: 190 settling bits, 3 ps) | extracted | 1292.6 | 774.6 | 0.599 | 2273 | 321 | 0.141 |
| 3 | schematic | 55.4 | 30.8 | 0.556 | 171 | 78 | 0.454 |
| 4 (2026-12-21 14:11-14:33, the method taken: a 238-bit settling run, 16 settling bits, 3 ps; cores 4-5, a CI run on cores 0-1) | extracted | 1230.7 | 469.5 | 0.381 | 2272 | 402 | 0.177 |
| 4 | schematic | 72.3 | 28.7 | 0.397 | 172 | 82 | 0.477 |

Run 4 is `make bench-eye BUILD=<the build>` on the code of 61c77ca (the settling run's wall time and the eye run's
added, the larger of their two peaks); runs 1-3 were of the methods then in the spec.

- **Extracted eye transient**: target at most a quarter of today's wall time. With the method taken (run 4): 0.381
  (469.5 s against 1230.7 s). **Not met** (section 5).
- **Peak memory of an extracted eye run**: target at most 1 GB: 402 MB against 2272 MB (GNU time's %M; the settling
  run keeps every node over its last points only). **Met.**
- **Schematic eye transient**: target at most half of today's: 0.397 (28.7 s against 72.3 s). **Met.**
- **CI packs its cores**: the README build and then the extracted lane's eye at each corner's pick start when the
  tests are collected, in processes of their own (`tests/conftest.py` head start, `tests/head_start.py`), and the
  suite goes on beside them; the lane benches' first wave finds the three extracted transients in the run store
  (reused, or waited on under their keys' locks). A first head start, in a thread of the pytest process (before this
  stop), saw test_fault_vctrl_shorted_to_vdd_fails_the_chain_bandwidth fail in five CI runs: a thread shares the
  process's module state with the tests that monkeypatch it (the spec folder, the stimulus levels, the build folder),
  which a process does not. In the first CI run with the process head start (ci8 below) the three extracted eye
  runs ended 557, 604 and 560 s after they began, beside the suite, and that test passed.
- **CI** (`.ci/run` on a clean clone, empty HOME, two cores by `taskset -c`): at 179955e (the settling run and the
  process head start; cores 0-1, `bench method` on cores 2-7 then `make bench-eye` on 4-5): green, 765 passed and 2
  listed misses, **48 min 33 s**. At 61c77ca, two runs side by side (cores 0-1 and 2-3, `make bench-eye` on 4-5 for
  their first five minutes): on cores 2-3 green, 765 passed and 2 listed misses, **51 min 22 s**; on cores 0-1
  green, 765 passed and 2 listed misses, **67 min 39 s**: past the
  requirement's 60 minutes, 18.8 of them in one DC run (below). At bd794ac (cores 0-1, the machine otherwise idle,
  2026-12-21 15:41-16:35): green, 766 passed and 2 listed misses, **53 min 50 s**; CI's own machine ran it in 1839 s.
  At b448054 (the DC runs seeded; cores 0-1, `bench method` on cores 2-7 for its first 45 minutes, 18:20-19:18):
  green, 769 passed and 2 listed misses, **58 min 10 s**. Target 30 minutes twice: **not met**.

## 5. Not done, and why

- **The quarter of the extracted eye transient** (0.381 measured, run 4): **out of reach within this method's
  holds.** Where the time is: the eye run of the method taken simulates 143 bits at 3 ps, 9970-10000 time points,
  0.37-0.38 of the reference's 26628; the one PRBS-7 period it measures is 8467 of them at the reference's step
  (0.32) before any settling bit or edge; the settling run adds 2800-3700 points (0.11-0.14, each about as costly as
  an eye-run point); the reduction makes each point 0.7-0.9 as costly (section 1). At 3 ps the measured period alone
  is past a quarter of the points; below a quarter needs a larger step in that period and a shorter settling run
  both: with 5 ps the method taken runs 9411 time points (0.35 of the reference's, about 0.27 of its wall time at
  the cost bench's points-to-time ratio), and only with a shorter settling run as well would it reach the quarter.
  Five attempts are recorded, each held at every point: 127 settling bits (0.264; missed its hold at ss85: 2.2),
  the 6 ps step (0.352; missed: 2.3), the settling run of 238 bits (taken: 0.381), the 5 ps step (missed alone at
  two extracted 2 mA points: 2.3) and a settling run of 111 bits (missed alone at ss85, 8 mA: 2.8). 4 ps was not
  run: at most 0.31 by the same count, not a quarter.
- **CI in 30 minutes on two cores**: not reached (48-68 min measured beside other runs, section 4; the landing run of
  issue 35's stop, before this method: 42 min 30 s). What is known of where it goes: the extracted eye transients
  now run beside the suite (the head start; 557-801 s each there), and of the 4950 s of ngspice in the 48-minute run
  (its run store), 2996 s were 53 eye-type runs (the three extracted ones 557-604 s each), 732 s the extracted chain
  bandwidth (15), 549 s modulation sweeps (38); the rest of the wall time is the build, Magic, netgen, KLayout and
  the tests' own work. `make bench-ci` of bd794ac (docs/ci-profile.md, 'The suite at bd794ac', beside other
  runs): 8187 tool-seconds, of which 2597 the head start (the README's build and the three extracted eye runs),
  1358 test_build (its lane faults: three whole-lane Magic extractions and the extracted chain bench on the Vctrl
  short), 1118 test_cells, 853 test_lane; two cores for 30 minutes give about 3600. From 53 min 50 s on two idle
  cores (bd794ac) the suite's tool time would have to fall by about 45 %: the eye method has no lever left that holds
  (section 2), and the rest is the layout checks, planted faults and benches that other issues require, not reworked
  here. CI's own machine ran bd794ac in 1839 s (30 min 39 s). A finding on the way: Magic's
  R-C netlist of the same layout lists its devices and names its nodes in another order in each clean build, and
  the unshorted R-C netlists' modulation DC runs (tests/test_simplification.py: tt 29, 147 and 1128 s, ss85 26, 24
  and 247 s in the three runs at 179955e and 61c77ca) swing with it: run alone on a free core, the tt deck of the
  slowest (its run folder copied) failed dynamic gmin, true gmin and source stepping at its first operating point
  and went on to ngspice's transient operating point (1124 s alone on a core). **Fixed since**: the unsimplified
  netlist's operating points now start from those of the same netlist with every resistor shorted (`.nodeset` of
  the nets' own nodes: `modulation.jobs` seed, `simplification.SEED`; docs/tools.md); that deck then took 57 s with
  no stepping, and the tests' DC hold 69-72 s a corner, seed included (2026-12-21, cores shared).
- The profile of section 1 was made on a machine running seven to nine simulations at once, not on free cores: its
  seconds are slower than a free core's (the reference extracted transient median 1304 s there against 828 s on a
  free core in the issue's measurement); the side-by-side ratios of section 4 are the cost figures.
- Parallel devices: none can be merged (2.5).
