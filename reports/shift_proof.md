# Shift proof

Output of `make shift-proof` (the command `figard shift-proof`) at commit a7be084. The threshold is the gate voltage at which the drain current of a one-fin device reaches 100 nA at a drain bias of 50 mV. Every row must move by the shift that its mode asks of that polarity within 1 mV, and by no more than 0.1 mV where the mode leaves the polarity alone.

| device | mode | asked mV | fresh Vth mV | aged Vth mV | moved mV |
|---|---|---|---|---|---|
| nmos_rvt | nbti | 10 | 263.105 | 263.105 | +0.000 |
| nmos_rvt | nbti | 20 | 263.105 | 263.105 | +0.000 |
| nmos_rvt | nbti | 30 | 263.105 | 263.105 | +0.000 |
| nmos_rvt | nbti | 44 | 263.105 | 263.105 | +0.000 |
| nmos_rvt | pbti | 10 | 263.105 | 273.105 | +10.000 |
| nmos_rvt | pbti | 20 | 263.105 | 283.105 | +20.000 |
| nmos_rvt | pbti | 30 | 263.105 | 293.105 | +30.000 |
| nmos_rvt | pbti | 44 | 263.105 | 307.105 | +44.000 |
| nmos_rvt | both | 10 | 263.105 | 273.105 | +10.000 |
| nmos_rvt | both | 20 | 263.105 | 283.105 | +20.000 |
| nmos_rvt | both | 30 | 263.105 | 293.105 | +30.000 |
| nmos_rvt | both | 44 | 263.105 | 307.105 | +44.000 |
| pmos_rvt | nbti | 10 | -255.216 | -265.216 | -10.000 |
| pmos_rvt | nbti | 20 | -255.216 | -275.216 | -20.000 |
| pmos_rvt | nbti | 30 | -255.216 | -285.216 | -30.000 |
| pmos_rvt | nbti | 44 | -255.216 | -299.216 | -44.000 |
| pmos_rvt | pbti | 10 | -255.216 | -255.216 | +0.000 |
| pmos_rvt | pbti | 20 | -255.216 | -255.216 | +0.000 |
| pmos_rvt | pbti | 30 | -255.216 | -255.216 | +0.000 |
| pmos_rvt | pbti | 44 | -255.216 | -255.216 | +0.000 |
| pmos_rvt | both | 10 | -255.216 | -265.216 | -10.000 |
| pmos_rvt | both | 20 | -255.216 | -275.216 | -20.000 |
| pmos_rvt | both | 30 | -255.216 | -285.216 | -30.000 |
| pmos_rvt | both | 44 | -255.216 | -299.216 | -44.000 |
