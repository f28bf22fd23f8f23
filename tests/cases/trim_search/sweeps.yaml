# Measured sweeps the trim's walk (trim.search) is held to: code -> [Dj in UI, eye height in % of 2 x Imod].
# Lane sweeps: `dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40 --imod both --codes all`,
# 2026-12-17, lane as at b767160, offset code 0 (each corner's offset trim), read off its sweep tables.
# Monte Carlo dies: the 8 mA tt window (codes 3-11) of runs 0 and 25 (seed 20261216 + run, each die's offset code),
# 2026-12-17, from the eye.txt of each run folder (analysis/eye.py), eye in % of 2 x 8.22 mA.
# Planted fault: triode_fifth at tt, 8 mA, all 16 codes (trim.sweep on the planted lane), 2026-12-17.
# pick: the code trim.pick chose over the whole sweep, as the run printed it (for the dies and the fault: pick()
# over the listed points).
sweeps:
  tt-2mA:    {pick: 7, start: 7, points: {0: [0.950, -61], 1: [0.805, -5], 2: [0.562, 21], 3: [0.384, 38], 4: [0.240, 52], 5: [0.139, 64], 6: [0.073, 70], 7: [0.037, 73], 8: [0.057, 75], 9: [0.075, 76], 10: [0.089, 76], 11: [0.102, 77], 12: [0.116, 76], 13: [0.129, 76], 14: [0.139, 76], 15: [0.148, 75]}}
  ss85-2mA:  {pick: 6, start: 6, points: {0: [0.345, 38], 1: [0.221, 49], 2: [0.130, 56], 3: [0.066, 63], 4: [0.077, 67], 5: [0.094, 70], 6: [0.110, 71], 7: [0.130, 72], 8: [0.149, 73], 9: [0.171, 73], 10: [0.190, 73], 11: [0.206, 73], 12: [0.220, 73], 13: [0.232, 73], 14: [0.242, 73], 15: [0.251, 72]}}
  ff-40-2mA: {pick: 10, start: 10, points: {0: [0.938, -140], 1: [0.923, -109], 2: [0.925, -129], 3: [0.855, -42], 4: [0.618, 19], 5: [0.422, 46], 6: [0.249, 70], 7: [0.139, 76], 8: [0.072, 82], 9: [0.033, 85], 10: [0.015, 87], 11: [0.030, 88], 12: [0.040, 88], 13: [0.048, 87], 14: [0.054, 87], 15: [0.059, 86]}}
  tt-8mA:    {pick: 7, start: 7, points: {0: [0.953, -48], 1: [0.754, 11], 2: [0.533, 43], 3: [0.364, 67], 4: [0.237, 77], 5: [0.152, 84], 6: [0.086, 88], 7: [0.036, 90], 8: [0.043, 91], 9: [0.063, 91], 10: [0.080, 87], 11: [0.095, 83], 12: [0.113, 81], 13: [0.128, 78], 14: [0.140, 75], 15: [0.150, 73]}}
  ss85-8mA:  {pick: 4, start: 4, points: {0: [0.337, 64], 1: [0.228, 75], 2: [0.143, 80], 3: [0.076, 83], 4: [0.060, 86], 5: [0.082, 85], 6: [0.101, 80], 7: [0.125, 74], 8: [0.150, 68], 9: [0.175, 63], 10: [0.197, 59], 11: [0.215, 55], 12: [0.231, 51], 13: [0.245, 48], 14: [0.257, 46], 15: [0.267, 43]}}
  ff-40-8mA: {pick: 10, start: 10, points: {0: [0.867, -102], 1: [0.965, -90], 2: [0.968, -35], 3: [0.741, -4], 4: [0.553, 40], 5: [0.357, 73], 6: [0.219, 87], 7: [0.125, 94], 8: [0.067, 97], 9: [0.030, 98], 10: [0.018, 98], 11: [0.034, 94], 12: [0.045, 90], 13: [0.054, 87], 14: [0.062, 85], 15: [0.068, 84]}}
  tt-mc00:   {pick: 11, start: 7, points: {3: [0.976, -86.4], 4: [0.884, -35.3], 5: [0.733, 14.5], 6: [0.553, 42.8], 7: [0.397, 65.4], 8: [0.271, 77.4], 9: [0.188, 84.2], 10: [0.125, 88.8], 11: [0.073, 91.5]}}
  tt-mc25:   {pick: 9, start: 7, points: {3: [0.858, -13.8], 4: [0.600, 32.6], 5: [0.427, 55.0], 6: [0.286, 68.5], 7: [0.181, 75.0], 8: [0.109, 79.0], 9: [0.054, 81.5], 10: [0.067, 83.0], 11: [0.090, 79.6]}}
  triode-fifth: {pick: 15, start: 7, points: {0: [0.9528, -129.1], 1: [0.9863, -126.3], 2: [0.9205, -131.3], 3: [0.9345, -121.2], 4: [0.9641, -115.5], 5: [0.9633, -125.3], 6: [0.9124, -106.1], 7: [0.9984, -48.8], 8: [0.6767, -3.7], 9: [0.5549, 29.3], 10: [0.4537, 52.2], 11: [0.3859, 59.5], 12: [0.345, 65.8], 13: [0.3063, 71.4], 14: [0.2734, 75.9], 15: [0.2433, 79.1]}}
