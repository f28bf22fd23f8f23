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
# The same sweeps with the 3 ps transient step (spec/design.yaml tran_max_step) and the eye read at the window
# edges too (analysis/eye.py), 2026-12-18: the lane sweeps from `dial-peak bench eye --lanes 1 --rate 5g --prbs 7
# --corners tt,ss85,ff-40 --imod both --codes all` (eye.txt of each run folder, % of 2 x the set Imod it printed),
# the dies' windows (codes 3-11) and the triode fault's 16 codes from mc.run and trim.sweep on the same build folder.
  tt-2mA-3ps: {pick: 7, start: 7, points: {0: [0.9500, -62.5], 1: [0.8047, -4.7], 2: [0.5619, 20.7], 3: [0.3841, 37.5], 4: [0.2400, 51.5], 5: [0.1394, 63.0], 6: [0.0728, 69.2], 7: [0.0365, 72.4], 8: [0.0571, 74.3], 9: [0.0747, 75.4], 10: [0.0887, 76.0], 11: [0.1013, 76.1], 12: [0.1157, 75.9], 13: [0.1284, 75.6], 14: [0.1388, 75.2], 15: [0.1476, 74.9]}}
  ss85-2mA-3ps: {pick: 6, start: 6, points: {0: [0.3451, 37.5], 1: [0.2216, 48.8], 2: [0.1299, 56.3], 3: [0.0658, 62.4], 4: [0.0766, 66.6], 5: [0.0940, 69.4], 6: [0.1100, 71.1], 7: [0.1293, 72.0], 8: [0.1493, 72.5], 9: [0.1706, 72.7], 10: [0.1894, 72.7], 11: [0.2055, 72.7], 12: [0.2194, 72.5], 13: [0.2316, 72.4], 14: [0.2419, 72.2], 15: [0.2510, 72.1]}}
  ff-40-2mA-3ps: {pick: 10, start: 10, points: {0: [0.9380, -141.5], 1: [0.9222, -109.8], 2: [0.9249, -130.7], 3: [0.8544, -42.7], 4: [0.6176, 17.9], 5: [0.4223, 46.4], 6: [0.2489, 69.1], 7: [0.1387, 75.9], 8: [0.0722, 81.6], 9: [0.0335, 85.1], 10: [0.0146, 86.9], 11: [0.0294, 87.4], 12: [0.0399, 87.4], 13: [0.0478, 87.0], 14: [0.0537, 86.4], 15: [0.0587, 85.9]}}
  tt-8mA-3ps: {pick: 7, start: 7, points: {0: [0.9541, -48.8], 1: [0.7550, 9.7], 2: [0.5340, 42.3], 3: [0.3642, 66.4], 4: [0.2370, 76.6], 5: [0.1525, 83.5], 6: [0.0868, 87.6], 7: [0.0365, 89.8], 8: [0.0433, 90.9], 9: [0.0633, 90.8], 10: [0.0796, 86.8], 11: [0.0954, 83.3], 12: [0.1129, 80.2], 13: [0.1275, 77.3], 14: [0.1398, 74.9], 15: [0.1502, 72.7]}}
  ss85-8mA-3ps: {pick: 4, start: 4, points: {0: [0.3383, 63.3], 1: [0.2284, 73.8], 2: [0.1434, 79.2], 3: [0.0759, 83.0], 4: [0.0599, 85.4], 5: [0.0816, 84.8], 6: [0.1009, 79.3], 7: [0.1245, 73.7], 8: [0.1502, 67.9], 9: [0.1752, 62.8], 10: [0.1966, 58.3], 11: [0.2152, 54.3], 12: [0.2311, 50.9], 13: [0.2449, 47.9], 14: [0.2568, 45.4], 15: [0.2672, 43.2]}}
  ff-40-8mA-3ps: {pick: 10, start: 10, points: {0: [0.8671, -102.6], 1: [0.9653, -90.3], 2: [0.9684, -36.8], 3: [0.7408, -5.7], 4: [0.5530, 39.1], 5: [0.3574, 73.0], 6: [0.2196, 86.2], 7: [0.1253, 93.8], 8: [0.0670, 96.7], 9: [0.0301, 97.6], 10: [0.0180, 97.8], 11: [0.0337, 93.4], 12: [0.0452, 89.7], 13: [0.0541, 86.9], 14: [0.0616, 84.9], 15: [0.0676, 83.4]}}
  tt-mc00-3ps: {pick: 11, start: 7, points: {3: [0.976, -86.7], 4: [0.885, -36.5], 5: [0.734, 13.8], 6: [0.553, 42.1], 7: [0.397, 65.1], 8: [0.272, 76.8], 9: [0.188, 83.8], 10: [0.125, 88.3], 11: [0.073, 91.2]}}
  tt-mc25-3ps: {pick: 9, start: 7, points: {3: [0.856, -14.3], 4: [0.600, 31.8], 5: [0.428, 53.9], 6: [0.286, 68.2], 7: [0.181, 74.5], 8: [0.109, 78.7], 9: [0.055, 81.4], 10: [0.067, 82.9], 11: [0.090, 79.2]}}
  triode-fifth-3ps: {pick: 15, start: 7, points: {0: [0.9526, -129.1], 1: [0.9865, -126.4], 2: [0.9206, -131.4], 3: [0.9332, -121.3], 4: [0.9643, -115.8], 5: [0.9631, -125.7], 6: [0.9123, -106.9], 7: [0.9980, -48.9], 8: [0.6775, -5.6], 9: [0.5560, 28.5], 10: [0.4546, 51.7], 11: [0.3864, 59.2], 12: [0.3456, 65.4], 13: [0.3071, 70.6], 14: [0.2742, 75.0], 15: [0.2442, 78.6]}}
# The 2-stage lane (issue 50): the sweeps of `dial-peak bench eye --lanes 1 --rate 5g --prbs 7 --corners tt,ss85,ff-40
# --imod both --codes all`, 2026-12-22 (trim.sweep; Dj in UI, eye in % of 2 x the set Imod); its Monte Carlo dies'
# windows (codes 3-11, runs 15 and 25 at their offset codes +1 and -4, eye in % of 2 x 8.196 mA).
  tt-2mA-2st: {pick: 8, start: 8, points: {0: [0.4534, 48.9], 1: [0.3615, 60.4], 2: [0.2703, 71.3], 3: [0.1821, 75.4], 4: [0.1179, 82.0], 5: [0.0783, 87.0], 6: [0.0501, 90.6], 7: [0.0305, 93.2], 8: [0.0290, 94.5], 9: [0.0371, 95.1], 10: [0.0432, 95.4], 11: [0.0479, 95.5], 12: [0.0520, 95.5], 13: [0.0554, 95.4], 14: [0.0584, 95.3], 15: [0.0611, 95.2]}}
  ss85-2mA-2st: {pick: 5, start: 5, points: {0: [0.2123, 71.5], 1: [0.1465, 76.8], 2: [0.0975, 81.9], 3: [0.0626, 86.2], 4: [0.0400, 89.4], 5: [0.0305, 91.5], 6: [0.0407, 92.9], 7: [0.0497, 93.7], 8: [0.0566, 94.1], 9: [0.0626, 94.4], 10: [0.0677, 94.4], 11: [0.0721, 94.4], 12: [0.0761, 94.3], 13: [0.0795, 94.1], 14: [0.0826, 93.9], 15: [0.0854, 93.7]}}
  ff-40-2mA-2st: {pick: 12, start: 12, points: {0: [0.4685, 39.3], 1: [0.5023, 42.9], 2: [0.4206, 58.0], 3: [0.3306, 70.9], 4: [0.2343, 75.8], 5: [0.1448, 79.8], 6: [0.0933, 86.3], 7: [0.0560, 91.6], 8: [0.0348, 94.2], 9: [0.0242, 95.4], 10: [0.0205, 96.1], 11: [0.0219, 96.4], 12: [0.0248, 96.6], 13: [0.0272, 96.7], 14: [0.0293, 96.8], 15: [0.0309, 96.9]}}
  tt-8mA-2st: {pick: 7, start: 7, points: {0: [0.4109, 71.0], 1: [0.3136, 80.5], 2: [0.2276, 89.8], 3: [0.1492, 94.8], 4: [0.0958, 96.5], 5: [0.0631, 98.2], 6: [0.0369, 99.6], 7: [0.0289, 100.5], 8: [0.0410, 97.3], 9: [0.0505, 92.9], 10: [0.0581, 89.1], 11: [0.0644, 86.1], 12: [0.0698, 83.7], 13: [0.0745, 81.7], 14: [0.0786, 80.2], 15: [0.0823, 79.0]}}
  ss85-8mA-2st: {pick: 4, start: 4, points: {0: [0.1799, 91.9], 1: [0.1238, 95.8], 2: [0.0804, 97.7], 3: [0.0523, 98.7], 4: [0.0292, 97.8], 5: [0.0381, 93.3], 6: [0.0508, 88.8], 7: [0.0611, 84.7], 8: [0.0694, 81.2], 9: [0.0767, 78.2], 10: [0.0841, 75.6], 11: [0.0910, 73.5], 12: [0.0970, 71.8], 13: [0.1023, 70.4], 14: [0.1070, 69.2], 15: [0.1111, 68.3]}}
  ff-40-8mA-2st: {pick: 9, start: 9, points: {0: [0.4547, 61.7], 1: [0.4766, 63.0], 2: [0.3908, 78.0], 3: [0.2823, 86.6], 4: [0.1921, 94.1], 5: [0.1139, 94.4], 6: [0.0707, 97.4], 7: [0.0396, 99.5], 8: [0.0234, 100.6], 9: [0.0271, 100.9], 10: [0.0341, 97.3], 11: [0.0394, 93.8], 12: [0.0437, 91.3], 13: [0.0473, 89.5], 14: [0.0503, 88.1], 15: [0.0527, 87.2]}}
  tt-mc15-2st: {pick: 4, start: 7, points: {3: [0.0826, 98.8], 4: [0.0525, 100.3], 5: [0.0477, 99.7], 6: [0.0598, 95.7], 7: [0.0705, 90.8], 8: [0.079, 86.8], 9: [0.0862, 83.6], 10: [0.0922, 81.2], 11: [0.0976, 79.2]}}
  tt-mc25-2st: {pick: 9, start: 7, points: {3: [0.3675, 70.5], 4: [0.2822, 79.0], 5: [0.1994, 86.1], 6: [0.1336, 89.7], 7: [0.0848, 91.0], 8: [0.0518, 92.2], 9: [0.0331, 92.4], 10: [0.0387, 89.3], 11: [0.0504, 85.0]}}
