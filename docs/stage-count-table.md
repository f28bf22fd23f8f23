# Stage count and sizes on the sizing model: the table

Written by `dial-peak stages --build <build> --vctrl 0.25:0.8:0.025 --with-r` (benches/sizing.py, stage_count.py),
2026-12-22 13:43-14:48, the code of 0f8f3ce, four of eight cores; `<build>` is the lane of 4ef046e (issue 36's four
stages, "today's wiring"): `dial-peak build --lanes 1 --stages 4 --imod-bits 4 --out <build>` run on a checkout of
4ef046e. The record of the choice, what each candidate is and what the columns mean: docs/stage-count.md.

- wiring: C, the build's lumped wiring capacitance put on the candidate's nets by role (sizing.role_map); C + R, the
  same with the build's drive-to-load resistance of the stage nets and the pre-driver's outputs, one resistor a net
  (sizing.stage_r; R-C corner paired with each corner: tt nominal, ss85 hrhc, ff-40 lrlc).
- 8 mA / 2 mA: the point the trim's rule picks over the Vctrl grid (forced by a source in place of the peaking DAC):
  the least Dj among the points that meet both rows; eye in % of 2 x the static Imod at that corner. "best eye":
  the largest eye over the grid.
- Imod code 15 at 200 / 140 mVppd: the static figure with the input row's amplitude and at 70 % of it (the chain's
  gain margin); output pair share: on-side share of Imod at code 15, 200 mVppd, VDD; power at the 8 mA pick,
  without the peaking DAC (its source stands for it: up to 0.15 mW more in the lane); least current source: VDS -
  VDSAT at its worst point (benches/headroom), the gate's guard is 50 mV.

| candidate | stages | corner | wiring | 8 mA: Vctrl, eye, Dj | 2 mA: Vctrl, eye, Dj | best eye 8 / 2 mA | Imod code 15 at 200 / 140 mVppd (mA) | Imod code 0 (mA) | output pair share | power at 8 mA (mW) | least current-source VDS - VDSAT |
|---|---|---|---|---|---|---|---|---|---|---|---|
| chosen | 2 | tt | C | 0.6 V, 94.5 %, 0.044 UI | 0.6 V, 77.1 %, 0.049 UI | 94.5 / 87.7 % | 8.20 / 7.76 | 1.88 | 99.76% | 19.39 | 101 mV (tail_src M7) |
| chosen | 2 | tt | C + R | 0.6 V, 89.9 %, 0.046 UI | 0.6 V, 74.9 %, 0.064 UI | 89.9 / 82.1 % | 8.20 / 7.76 | 1.88 | 99.76% | 19.37 | 101 mV (tail_src M7) |
| chosen | 2 | ss85 | C | 0.675 V, 86.3 %, 0.053 UI | 0.65 V, 73.4 %, 0.070 UI | 86.3 / 79.9 % | 8.22 / 7.56 | 1.91 | 99.41% | 19.57 | 60 mV (tail_src M7) |
| chosen | 2 | ss85 | C + R | 0.7 V, 80.5 %, 0.067 UI | 0.625 V, 70.9 %, 0.116 UI | 80.5 / 73.8 % | 8.22 / 7.56 | 1.91 | 99.41% | 19.56 | 60 mV (tail_src M7) |
| chosen | 2 | ff-40 | C | 0.475 V, 99.3 %, 0.027 UI | 0.475 V, 88.3 %, 0.028 UI | 99.3 / 93.1 % | 8.27 / 7.80 | 1.89 | 99.79% | 19.52 | 76 mV (peak_dac MC3) |
| chosen | 2 | ff-40 | C + R | 0.5 V, 97.6 %, 0.032 UI | 0.475 V, 87.0 %, 0.038 UI | 97.6 / 90.6 % | 8.27 / 7.80 | 1.89 | 99.79% | 19.52 | 76 mV (peak_dac MC3) |
| n3 | 3 | tt | C | 0.575 V, 85.1 %, 0.037 UI | 0.575 V, 80.3 %, 0.032 UI | 87.8 / 84.7 % | 8.13 / 7.51 | 1.87 | 99.29% | 19.71 | 102 mV (peak_dac MC3) |
| n3 | 3 | tt | C + R | 0.6 V, 82.9 %, 0.041 UI | 0.6 V, 75.5 %, 0.047 UI | 83.9 / 81.0 % | 8.13 / 7.51 | 1.87 | 99.29% | 19.71 | 102 mV (peak_dac MC3) |
| n3 | 3 | ss85 | C | 0.675 V, 77.4 %, 0.057 UI | 0.65 V, 72.4 %, 0.050 UI | 77.4 / 77.5 % | 8.09 / 7.25 | 1.90 | 98.62% | 19.91 | 59 mV (tail_src M7) |
| n3 | 3 | ss85 | C + R | 0.7 V, 68.5 %, 0.079 UI (fails) | 0.625 V, 71.4 %, 0.122 UI | 68.5 / 73.7 % | 8.09 / 7.25 | 1.90 | 98.62% | 19.90 | 59 mV (tail_src M7) |
| n3 | 3 | ff-40 | C | 0.475 V, 90.6 %, 0.022 UI | 0.45 V, 90.5 %, 0.022 UI | 93.9 / 91.6 % | 8.20 / 7.49 | 1.88 | 99.27% | 19.87 | 76 mV (peak_dac MC3) |
| n3 | 3 | ff-40 | C + R | 0.5 V, 89.5 %, 0.035 UI | 0.475 V, 86.5 %, 0.026 UI | 90.9 / 88.5 % | 8.20 / 7.49 | 1.88 | 99.27% | 19.87 | 76 mV (peak_dac MC3) |
| n4 | 4 | tt | C | 0.6 V, 84.3 %, 0.051 UI | 0.575 V, 74.4 %, 0.050 UI | 84.3 / 77.7 % | 8.04 / 7.41 | 1.86 | 99.25% | 19.66 | 102 mV (peak_dac MC3) |
| n4 | 4 | tt | C + R | 0.6 V, 73.9 %, 0.069 UI | 0.6 V, 70.2 %, 0.056 UI | 78.3 / 74.6 % | 8.04 / 7.41 | 1.86 | 99.25% | 19.65 | 102 mV (peak_dac MC3) |
| n4 | 4 | ss85 | C | 0.7 V, 66.5 %, 0.128 UI (fails) | 0.625 V, 67.7 %, 0.131 UI (fails) | 66.5 / 70.4 % | 8.03 / 7.24 | 1.89 | 98.84% | 19.82 | 62 mV (mod_dac MCQ) |
| n4 | 4 | ss85 | C + R | 0.7 V, 53.7 %, 0.114 UI (fails) | 0.65 V, 64.7 %, 0.160 UI (fails) | 53.7 / 66.0 % | 8.03 / 7.24 | 1.89 | 98.84% | 19.79 | 62 mV (mod_dac MCQ) |
| n4 | 4 | ff-40 | C | 0.475 V, 88.3 %, 0.024 UI | 0.45 V, 87.2 %, 0.026 UI | 92.5 / 87.7 % | 8.03 / 7.17 | 1.87 | 98.72% | 19.82 | 76 mV (peak_dac MC3) |
| n4 | 4 | ff-40 | C + R | 0.5 V, 87.2 %, 0.046 UI | 0.475 V, 83.2 %, 0.027 UI | 88.5 / 84.5 % | 8.03 / 7.17 | 1.87 | 98.72% | 19.82 | 76 mV (peak_dac MC3) |
| n5 | 5 | tt | C | 0.625 V, 75.3 %, 0.048 UI | 0.6 V, 71.1 %, 0.055 UI | 76.0 / 73.5 % | 8.03 / 7.25 | 1.87 | 98.82% | 19.70 | 96 mV (tail_src M7) |
| n5 | 5 | tt | C + R | 0.65 V, 69.0 %, 0.098 UI (fails) | 0.575 V, 70.6 %, 0.146 UI | 69.0 / 71.3 % | 8.03 / 7.25 | 1.87 | 98.82% | 19.71 | 96 mV (tail_src M7) |
| n5 | 5 | ss85 | C | 0.725 V, 51.0 %, 0.125 UI (fails) | 0.675 V, 62.2 %, 0.130 UI (fails) | 51.0 / 63.0 % | 8.03 / 7.12 | 1.90 | 98.33% | 19.88 | 50 mV (tail_src M7) |
| n5 | 5 | ss85 | C + R | 0.725 V, 39.4 %, 0.140 UI (fails) | 0.7 V, 58.9 %, 0.144 UI (fails) | 39.4 / 58.9 % | 8.03 / 7.12 | 1.90 | 98.33% | 19.86 | 50 mV (tail_src M7) |
| n5 | 5 | ff-40 | C | 0.5 V, 83.8 %, 0.024 UI | 0.475 V, 83.3 %, 0.024 UI | 88.6 / 84.0 % | 7.89 / 6.83 | 1.88 | 97.65% | 19.85 | 76 mV (peak_dac MC3) |
| n5 | 5 | ff-40 | C + R | 0.5 V, 76.4 %, 0.029 UI | 0.5 V, 79.2 %, 0.027 UI | 82.8 / 81.6 % | 7.89 / 6.83 | 1.88 | 97.65% | 19.85 | 76 mV (peak_dac MC3) |
| chosen-4 | 4 | tt | C | 0.5 V, 92.7 %, 0.031 UI | 0.5 V, 77.3 %, 0.040 UI | 92.7 / 82.7 % | 8.17 / 7.71 | 1.87 | 99.66% | 24.11 | 101 mV (tail_src M7) |
| chosen-4 | 4 | tt | C + R | 0.525 V, 87.8 %, 0.043 UI | 0.525 V, 72.0 %, 0.051 UI | 87.8 / 76.1 % | 8.17 / 7.71 | 1.87 | 99.66% | 24.10 | 101 mV (tail_src M7) |
| chosen-4 | 4 | ss85 | C | 0.575 V, 83.8 %, 0.050 UI | 0.525 V, 70.9 %, 0.091 UI | 83.8 / 72.9 % | 8.21 / 7.59 | 1.91 | 99.40% | 24.36 | 60 mV (tail_src M7) |
| chosen-4 | 4 | ss85 | C + R | 0.6 V, 74.2 %, 0.074 UI | 0.525 V, 65.9 %, 0.158 UI (fails) | 78.3 / 67.4 % | 8.21 / 7.59 | 1.91 | 99.40% | 24.33 | 60 mV (tail_src M7) |
| chosen-4 | 4 | ff-40 | C | 0.4 V, 95.7 %, 0.031 UI | 0.375 V, 89.9 %, 0.028 UI | 98.1 / 91.3 % | 8.18 / 7.54 | 1.88 | 99.44% | 24.25 | 76 mV (peak_dac MC3) |
| chosen-4 | 4 | ff-40 | C + R | 0.425 V, 93.6 %, 0.032 UI | 0.4 V, 85.7 %, 0.030 UI | 95.7 / 87.1 % | 8.18 / 7.54 | 1.88 | 99.44% | 24.25 | 76 mV (peak_dac MC3) |
| today4 | 4 | tt | C | 0.625 V, 76.0 %, 0.120 UI | 0.6 V, 56.4 %, 0.167 UI (fails) | 76.0 / 63.6 % | 8.22 / 8.14 | 1.87 | 99.97% | 19.29 | 87 mV (pre_driver M7) |
| today4 | 4 | tt | C + R | 0.625 V, 60.9 %, 0.173 UI (fails) | 0.625 V, 51.8 %, 0.203 UI (fails) | 60.9 / 59.4 % | 8.22 / 8.14 | 1.87 | 99.97% | 19.27 | 87 mV (pre_driver M7) |
| today4 | 4 | ss85 | C | 0.675 V, 32.5 %, 0.296 UI (fails) | 0.675 V, 43.9 %, 0.290 UI (fails) | 36.6 / 46.8 % | 8.37 / 8.27 | 1.91 | 99.95% | 19.50 | 13 mV (pre_driver M7) |
| today4 | 4 | ss85 | C + R | 0.7 V, 15.5 %, 0.457 UI (fails) | 0.7 V, 23.8 %, 0.425 UI (fails) | 15.5 / 23.8 % | 8.37 / 8.27 | 1.91 | 99.95% | 19.49 | 13 mV (pre_driver M7) |
| today4 | 4 | ff-40 | C | 0.5 V, 89.3 %, 0.037 UI | 0.5 V, 70.4 %, 0.052 UI | 89.3 / 75.3 % | 8.22 / 8.14 | 1.87 | 99.93% | 19.39 | 143 mV (peak_dac MC3) |
| today4 | 4 | ff-40 | C + R | 0.525 V, 85.0 %, 0.052 UI | 0.475 V, 70.4 %, 0.098 UI | 85.0 / 71.2 % | 8.22 / 8.14 | 1.87 | 99.93% | 19.39 | 143 mV (peak_dac MC3) |
| chosen-noka | 2 | tt | C | 0.6 V, 94.3 %, 0.044 UI | 0.6 V, 76.7 %, 0.053 UI | 94.3 / 87.2 % | 8.21 / 7.80 | 1.88 | 99.79% | 19.35 | 101 mV (tail_src M7) |
| chosen-noka | 2 | tt | C + R | 0.6 V, 89.9 %, 0.050 UI | 0.6 V, 74.5 %, 0.070 UI | 89.9 / 81.5 % | 8.21 / 7.80 | 1.88 | 99.79% | 19.33 | 101 mV (tail_src M7) |
| chosen-noka | 2 | ss85 | C | 0.675 V, 86.2 %, 0.052 UI | 0.65 V, 72.8 %, 0.075 UI | 86.2 / 79.5 % | 8.23 / 7.60 | 1.91 | 99.48% | 19.53 | 61 mV (tail_src M7) |
| chosen-noka | 2 | ss85 | C + R | 0.7 V, 80.9 %, 0.069 UI | 0.625 V, 70.4 %, 0.121 UI | 80.9 / 73.4 % | 8.23 / 7.60 | 1.91 | 99.48% | 19.52 | 61 mV (tail_src M7) |
| chosen-noka | 2 | ff-40 | C | 0.475 V, 99.7 %, 0.028 UI | 0.475 V, 87.9 %, 0.031 UI | 99.7 / 92.8 % | 8.28 / 7.85 | 1.89 | 99.83% | 19.48 | 76 mV (peak_dac MC3) |
| chosen-noka | 2 | ff-40 | C + R | 0.5 V, 97.3 %, 0.031 UI | 0.475 V, 86.6 %, 0.043 UI | 97.3 / 90.2 % | 8.28 / 7.85 | 1.89 | 99.83% | 19.48 | 76 mV (peak_dac MC3) |
