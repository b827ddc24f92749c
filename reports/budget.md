# Budget of the CI sample

These figures come from one run of `.ci/run` on a clean clone of commit 5f6dcee, with HOME empty, pinned to two cores (`taskset -c 0,1`), starting with no cache. The table is what `figard budget`, as committed with this report, prints for the simulations that the workers logged in that run. Seconds are wall time of one simulation in a worker, so they include deck loading and `reset`, and two workers shared the two cores.

| bench | cell | supply V | runs | mean s a run | core s |
|---|---|---|---|---|---|
| clock to output | DFFHQNx1_ASAP7_75t_R | 0.50 | 49 | 1.666 | 81.6 |
| clock to output | DFFHQNx1_ASAP7_75t_R | 0.70 | 49 | 0.792 | 38.8 |
| constant-current threshold | nmos_rvt |  | 13 | 0.037 | 0.5 |
| constant-current threshold | pmos_rvt |  | 13 | 0.045 | 0.6 |
| delay and slew | INVx1_ASAP7_75t_R | 0.50 | 49 | 0.064 | 3.1 |
| delay and slew | INVx1_ASAP7_75t_R | 0.70 | 49 | 0.034 | 1.7 |
| delay and slew | NAND2xp33_ASAP7_75t_R | 0.50 | 138 | 0.116 | 16.0 |
| delay and slew | NAND2xp33_ASAP7_75t_R | 0.70 | 132 | 0.063 | 8.4 |
| pin capacitance | DFFHQNx1_ASAP7_75t_R | 0.50 | 4 | 0.348 | 1.4 |
| pin capacitance | DFFHQNx1_ASAP7_75t_R | 0.70 | 4 | 0.261 | 1.0 |
| pin capacitance | INVx1_ASAP7_75t_R | 0.50 | 1 | 0.027 | 0.0 |
| pin capacitance | INVx1_ASAP7_75t_R | 0.70 | 1 | 0.034 | 0.0 |
| pin capacitance | NAND2xp33_ASAP7_75t_R | 0.50 | 4 | 0.057 | 0.2 |
| pin capacitance | NAND2xp33_ASAP7_75t_R | 0.70 | 4 | 0.041 | 0.2 |
| all | | | 510 | 0.301 | 153.6 |

The whole `.ci/run` took 2 min 50 s, against the 45 minutes allowed on two cores. That covers installing the Python packages, characterising the sample, the shift proof, 358 unit tests and `signoff run signoff/figard.toml` with its two planted faults.

## Notes

- A table point is one run when its output settles in the first window. NAND2xp33 took 270 runs for its 196 points, because the window estimate is short for its weak pull-up at large loads and those points ran again with a longer window.
- The clock-to-output bench costs 0.8 s a run at 0.70 V and 1.7 s at 0.50 V, against the 0.5 s that the plan assumed for a DFFHQNx1 transient. It simulates an initialising edge and holds the clock active until the output settles, and its windows follow the largest loads. The release budget rests on the constraint benches, which are not built yet, so it is not re-estimated here.
- The two DFFHQNx1 tables at 0.50 V and 0.70 V are the longest jobs, so on more than two cores the characterisation is bound by them.
