# Gain and swing budget of the lane at 200 mVppd

Written by `dial-peak bench budget --docs --corners tt,ss85,ff-40 --codes 7,4,10` (benches/budget, src/dial_peak/benches/budget.py): modulation code 15, OSA load, offset code 0, each corner at VDD and at VDD - 5 %. Hand gains from the .op values at balance: stage gm(pair) / (gm + gds of the load follower, gds of the pair and keep-alive sink); pre-driver gm(pair) / (1/R + gds(pair)).

### tt, VDD 1.5 V, peaking code 7

| node | hand gain (.op) | .ac gain | -3 dB of the chain to here (.ac) | static swing, +/-100 mV in (.op) | swing during data, p-p (.tran) |
|---|---|---|---|---|---|
| stage 1 | 1.15 | 1.18 | 6.32 GHz | +109.1 mV | 244.7 mV |
| stage 2 | 1.15 | 1.18 | 4.74 GHz | +117.6 mV | 275.6 mV |
| stage 3 | 1.15 | 1.18 | 4.23 GHz | +125.0 mV | 296.3 mV |
| stage 4 | 1.15 | 1.18 | 4.23 GHz | +131.3 mV | 292.8 mV |
| pre-driver | 4.43 | 4.36 | 2.67 GHz | +518.5 mV | 1087.6 mV |
| load current | - | 288.8 mA/V | 2.67 GHz | +8.2 mA | 20.2 mA |

Output pair steers 99.97 % of the modulation current to its on side; pre-driver load 520 ohm; tail nodes at balance: stage 1 200 mV, stage 4 200 mV, pre-driver 169 mV.

### tt, VDD 1.425 V, peaking code 7

| node | hand gain (.op) | .ac gain | -3 dB of the chain to here (.ac) | static swing, +/-100 mV in (.op) | swing during data, p-p (.tran) |
|---|---|---|---|---|---|
| stage 1 | 1.16 | 1.19 | 6.32 GHz | +109.7 mV | 247.5 mV |
| stage 2 | 1.14 | 1.16 | 4.74 GHz | +116.9 mV | 277.8 mV |
| stage 3 | 1.14 | 1.17 | 4.23 GHz | +123.3 mV | 297.0 mV |
| stage 4 | 1.14 | 1.17 | 4.23 GHz | +128.7 mV | 297.3 mV |
| pre-driver | 4.26 | 4.20 | 2.67 GHz | +495.0 mV | 1048.2 mV |
| load current | - | 265.9 mA/V | 2.67 GHz | +8.0 mA | 19.5 mA |

Output pair steers 99.96 % of the modulation current to its on side; pre-driver load 520 ohm; tail nodes at balance: stage 1 194 mV, stage 4 129 mV, pre-driver 103 mV.

### ss85, VDD 1.5 V, peaking code 4

| node | hand gain (.op) | .ac gain | -3 dB of the chain to here (.ac) | static swing, +/-100 mV in (.op) | swing during data, p-p (.tran) |
|---|---|---|---|---|---|
| stage 1 | 1.19 | 1.21 | 5.02 GHz | +114.2 mV | 254.5 mV |
| stage 2 | 1.18 | 1.20 | 3.77 GHz | +127.8 mV | 294.7 mV |
| stage 3 | 1.18 | 1.20 | 3.36 GHz | +140.6 mV | 332.9 mV |
| stage 4 | 1.18 | 1.20 | 3.36 GHz | +152.1 mV | 333.0 mV |
| pre-driver | 4.25 | 4.19 | 2.12 GHz | +567.6 mV | 1193.2 mV |
| load current | - | 274.1 mA/V | 2.12 GHz | +8.4 mA | 20.2 mA |

Output pair steers 99.95 % of the modulation current to its on side; pre-driver load 535 ohm; tail nodes at balance: stage 1 181 mV, stage 4 156 mV, pre-driver 115 mV.

### ss85, VDD 1.425 V, peaking code 4

| node | hand gain (.op) | .ac gain | -3 dB of the chain to here (.ac) | static swing, +/-100 mV in (.op) | swing during data, p-p (.tran) |
|---|---|---|---|---|---|
| stage 1 | 1.19 | 1.22 | 5.32 GHz | +115.1 mV | 259.1 mV |
| stage 2 | 1.13 | 1.16 | 3.77 GHz | +125.8 mV | 289.9 mV |
| stage 3 | 1.15 | 1.17 | 3.36 GHz | +136.7 mV | 324.0 mV |
| stage 4 | 1.15 | 1.17 | 3.36 GHz | +146.5 mV | 327.7 mV |
| pre-driver | 3.70 | 3.65 | 2.12 GHz | +501.4 mV | 1064.0 mV |
| load current | - | 217.1 mA/V | 2.12 GHz | +8.2 mA | 18.8 mA |

Output pair steers 99.84 % of the modulation current to its on side; pre-driver load 535 ohm; tail nodes at balance: stage 1 176 mV, stage 4 94 mV, pre-driver 65 mV.

### ff-40, VDD 1.5 V, peaking code 10

| node | hand gain (.op) | .ac gain | -3 dB of the chain to here (.ac) | static swing, +/-100 mV in (.op) | swing during data, p-p (.tran) |
|---|---|---|---|---|---|
| stage 1 | 1.10 | 1.13 | 7.96 GHz | +100.7 mV | 222.7 mV |
| stage 2 | 1.10 | 1.13 | 5.97 GHz | +102.1 mV | 226.3 mV |
| stage 3 | 1.10 | 1.13 | 5.32 GHz | +103.1 mV | 228.2 mV |
| stage 4 | 1.10 | 1.13 | 5.02 GHz | +103.9 mV | 220.8 mV |
| pre-driver | 4.23 | 4.16 | 2.82 GHz | +413.0 mV | 859.4 mV |
| load current | - | 251.5 mA/V | 2.99 GHz | +8.2 mA | 19.0 mA |

Output pair steers 99.93 % of the modulation current to its on side; pre-driver load 508 ohm; tail nodes at balance: stage 1 226 mV, stage 4 250 mV, pre-driver 239 mV.

### ff-40, VDD 1.425 V, peaking code 10

| node | hand gain (.op) | .ac gain | -3 dB of the chain to here (.ac) | static swing, +/-100 mV in (.op) | swing during data, p-p (.tran) |
|---|---|---|---|---|---|
| stage 1 | 1.10 | 1.13 | 8.43 GHz | +101.3 mV | 225.1 mV |
| stage 2 | 1.09 | 1.12 | 5.97 GHz | +101.6 mV | 227.9 mV |
| stage 3 | 1.09 | 1.12 | 5.32 GHz | +101.9 mV | 229.8 mV |
| stage 4 | 1.09 | 1.12 | 5.02 GHz | +102.1 mV | 218.4 mV |
| pre-driver | 4.18 | 4.11 | 2.99 GHz | +400.9 mV | 839.4 mV |
| load current | - | 241.1 mA/V | 2.99 GHz | +8.0 mA | 18.5 mA |

Output pair steers 99.92 % of the modulation current to its on side; pre-driver load 508 ohm; tail nodes at balance: stage 1 218 mV, stage 4 178 mV, pre-driver 168 mV.
