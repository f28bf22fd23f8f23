# Gain and swing budget of the lane at 200 mVppd

Written by `dial-peak bench budget --docs --corners tt,ss85,ff-40 --codes 7,4,9` (benches/budget, src/dial_peak/benches/budget.py): modulation code 15, OSA load, offset code 0, each corner at VDD and at VDD - 5 %. Hand gains from the .op values at balance: stage gm(pair) / (gm + gds of the load follower, gds of the pair); pre-driver gm(pair) / (1/R + gds(pair)).

### tt, VDD 1.5 V, peaking code 7

| node | hand gain (.op) | .ac gain | -3 dB of the chain to here (.ac) | static swing, +/-100 mV in (.op) | swing during data, p-p (.tran) |
|---|---|---|---|---|---|
| stage 1 | 0.99 | 1.00 | 13.37 GHz | +97.6 mV | 284.1 mV |
| stage 2 | 0.99 | 1.00 | 11.91 GHz | +95.5 mV | 365.4 mV |
| pre-driver | 4.70 | 4.63 | 3.99 GHz | +419.4 mV | 911.1 mV |
| load current | - | 158.3 mA/V | 4.23 GHz | +8.2 mA | 19.3 mA |

Output pair steers 99.76 % of the modulation current to its on side; pre-driver load 639 ohm; tail nodes at balance: stage 1 162 mV, stage 2 182 mV, pre-driver 197 mV.

### tt, VDD 1.425 V, peaking code 7

| node | hand gain (.op) | .ac gain | -3 dB of the chain to here (.ac) | static swing, +/-100 mV in (.op) | swing during data, p-p (.tran) |
|---|---|---|---|---|---|
| stage 1 | 0.99 | 1.00 | 13.37 GHz | +97.7 mV | 290.4 mV |
| stage 2 | 0.99 | 0.99 | 11.91 GHz | +95.3 mV | 371.9 mV |
| pre-driver | 4.61 | 4.54 | 4.23 GHz | +411.0 mV | 892.8 mV |
| load current | - | 153.0 mA/V | 4.23 GHz | +8.0 mA | 18.8 mA |

Output pair steers 99.73 % of the modulation current to its on side; pre-driver load 639 ohm; tail nodes at balance: stage 1 156 mV, stage 2 109 mV, pre-driver 128 mV.

### ss85, VDD 1.5 V, peaking code 4

| node | hand gain (.op) | .ac gain | -3 dB of the chain to here (.ac) | static swing, +/-100 mV in (.op) | swing during data, p-p (.tran) |
|---|---|---|---|---|---|
| stage 1 | 1.01 | 1.01 | 11.25 GHz | +99.8 mV | 301.7 mV |
| stage 2 | 1.01 | 1.01 | 10.02 GHz | +99.7 mV | 407.3 mV |
| pre-driver | 4.65 | 4.59 | 3.77 GHz | +431.8 mV | 937.5 mV |
| load current | - | 146.7 mA/V | 3.77 GHz | +8.2 mA | 19.2 mA |

Output pair steers 99.41 % of the modulation current to its on side; pre-driver load 657 ohm; tail nodes at balance: stage 1 136 mV, stage 2 134 mV, pre-driver 146 mV.

### ss85, VDD 1.425 V, peaking code 4

| node | hand gain (.op) | .ac gain | -3 dB of the chain to here (.ac) | static swing, +/-100 mV in (.op) | swing during data, p-p (.tran) |
|---|---|---|---|---|---|
| stage 1 | 1.01 | 1.02 | 11.25 GHz | +99.9 mV | 308.1 mV |
| stage 2 | 0.99 | 1.00 | 9.46 GHz | +99.0 mV | 406.1 mV |
| pre-driver | 4.44 | 4.39 | 3.56 GHz | +413.2 mV | 901.7 mV |
| load current | - | 136.4 mA/V | 3.56 GHz | +7.9 mA | 18.4 mA |

Output pair steers 99.24 % of the modulation current to its on side; pre-driver load 657 ohm; tail nodes at balance: stage 1 130 mV, stage 2 67 mV, pre-driver 86 mV.

### ff-40, VDD 1.5 V, peaking code 9

| node | hand gain (.op) | .ac gain | -3 dB of the chain to here (.ac) | static swing, +/-100 mV in (.op) | swing during data, p-p (.tran) |
|---|---|---|---|---|---|
| stage 1 | 0.96 | 0.97 | 16.83 GHz | +93.6 mV | 254.9 mV |
| stage 2 | 0.96 | 0.97 | 15.00 GHz | +88.3 mV | 301.9 mV |
| pre-driver | 4.42 | 4.35 | 4.74 GHz | +372.3 mV | 815.4 mV |
| load current | - | 151.0 mA/V | 5.02 GHz | +8.3 mA | 18.8 mA |

Output pair steers 99.79 % of the modulation current to its on side; pre-driver load 624 ohm; tail nodes at balance: stage 1 197 mV, stage 2 235 mV, pre-driver 258 mV.

### ff-40, VDD 1.425 V, peaking code 9

| node | hand gain (.op) | .ac gain | -3 dB of the chain to here (.ac) | static swing, +/-100 mV in (.op) | swing during data, p-p (.tran) |
|---|---|---|---|---|---|
| stage 1 | 0.96 | 0.97 | 16.83 GHz | +93.7 mV | 262.0 mV |
| stage 2 | 0.96 | 0.97 | 15.00 GHz | +88.1 mV | 310.3 mV |
| pre-driver | 4.37 | 4.31 | 5.02 GHz | +367.6 mV | 804.6 mV |
| load current | - | 148.0 mA/V | 5.32 GHz | +8.1 mA | 18.6 mA |

Output pair steers 99.78 % of the modulation current to its on side; pre-driver load 624 ohm; tail nodes at balance: stage 1 189 mV, stage 2 161 mV, pre-driver 187 mV.
