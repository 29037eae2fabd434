# STSCL device facts (sky130_fd_pr models, ngspice)

STSCL supply 0.65 V, target swing V_SW = 0.25 V.

## Subthreshold slope factor of nfet_01v8

ln(Id) against V_GS fitted where 1 pA < Id < 10 nA, V_DS = 0.15 V; n = 1 / (slope U_T).

| corner | device W/L | n | U_T mV | 4 n U_T mV | V_SW margin mV |
|---|---|---|---|---|---|
| ss 100 C | pair 1.0/0.5 | 1.573 | 32.16 | 202.3 | +47.7 |
| ss 100 C | tail 1.0/1.0 | 1.438 | 32.16 | 185.0 | +65.0 |
| tt 25 C | pair 1.0/0.5 | 1.515 | 25.69 | 155.7 | +94.3 |
| tt 25 C | tail 1.0/1.0 | 1.348 | 25.69 | 138.6 | +111.4 |

V_SW = 250 mV is above the highest floor (202.3 mV) by 47.7 mV.

## Load bias: VBP that makes a load drop V_SW at I_SS

Load W/L 0.65/0.15, drain tied to bulk, drain held at VDD - V_SW = 0.40 V, as the replica sets it. '-' means out of the sweep (-0.4 V .. VDD).

| corner | device | 1 nA | 2 nA | 5 nA | 10 nA | 20 nA | 50 nA |
|---|---|---|---|---|---|---|---|
| ss 100 C | pfet_01v8 | - | 0.600 | 0.526 | 0.469 | 0.410 | 0.330 |
| ss 100 C | pfet_01v8_hvt | 0.390 | 0.322 | 0.260 | 0.216 | 0.171 | 0.108 |
| tt 25 C | pfet_01v8 | 0.464 | 0.418 | 0.352 | 0.300 | 0.248 | 0.181 |
| tt 25 C | pfet_01v8_hvt | 0.232 | 0.199 | 0.152 | 0.113 | 0.072 | 0.015 |

The load is not a resistor: its current falls exponentially with VBP, so the replica, not a fixed VBP, sets the swing at each I_SS.

Made by `make` at commit 0d8f2b7.
