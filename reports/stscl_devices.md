# STSCL device facts (sky130_fd_pr models, ngspice)

STSCL supply 0.65 V, target swing V_SW = 0.35 V.

## Subthreshold slope factor of nfet_01v8

ln(Id) against V_GS fitted where 1 pA < Id < 10 nA, V_DS = 0.15 V; n = 1 / (slope U_T).

| corner | device W/L | n | U_T mV | 4 n U_T mV | V_SW margin mV |
|---|---|---|---|---|---|
| ss 100 C | pair 1.0/0.5 | 1.573 | 32.16 | 202.3 | +147.7 |
| ss 100 C | tail 1.29/1.0 | 1.451 | 32.16 | 186.7 | +163.3 |
| tt 25 C | pair 1.0/0.5 | 1.515 | 25.69 | 155.7 | +194.3 |
| tt 25 C | tail 1.29/1.0 | 1.361 | 25.69 | 139.9 | +210.1 |

V_SW = 350 mV is above the highest floor (202.3 mV) by 147.7 mV.

## Load bias: VBP that makes a load drop V_SW at I_SS

Load W/L 0.65/0.15, drain tied to bulk, drain held at VDD - V_SW = 0.30 V, as the replica sets it. '-' means out of the sweep (-0.4 V .. VDD).

| corner | device | 1 nA | 2 nA | 5 nA | 10 nA | 20 nA | 50 nA |
|---|---|---|---|---|---|---|---|
| ss 100 C | pfet_01v8 | - | - | - | 0.555 | 0.478 | 0.388 |
| ss 100 C | pfet_01v8_hvt | - | - | - | 0.337 | 0.236 | 0.155 |
| tt 25 C | pfet_01v8 | 0.521 | 0.474 | 0.407 | 0.354 | 0.301 | 0.232 |
| tt 25 C | pfet_01v8_hvt | 0.268 | 0.235 | 0.188 | 0.149 | 0.108 | 0.050 |

The load is not a resistor: its current falls exponentially with VBP, so the replica, not a fixed VBP, sets the swing at each I_SS.

Made by `make devices` at commit fca3d80.
