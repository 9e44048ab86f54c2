# The flow bench takes far longer than its budget

The routed run of revision 66afd5f took 3,623 s of wall time and 6,546 CPU seconds, against 10 CPU minutes for the flow in the architecture's budget. Of its 16,344 instances, 9,247 came from synthesis and 4,730 are tap cells. The machine was loaded by seven lane simulations.

Setup repair was not the main cause. After the clock tree it took 185 s and added 73 buffers, and hold repair added 45. The time went into routing, and most of that into OpenROAD's pin access, which ran three times at 7 to 8 minutes each.

| Step of the 66afd5f run | Wall (s) | Of which |
|---|---|---|
| synthesis to detailed placement | 266 | global placement 115 |
| clock tree and its repair | 222 | repair 185 |
| global route | 591 | pin access 479 |
| detailed route | 2,452 | pin access 444, iterations 1,258, antenna repair and second route about 700 |
| final report and extraction | 53 | |

The fix stays within the stock flow's own settings in `flow/config.mk`:

- `SKIP_ANTENNA_REPAIR_POST_DRT = 1`. Antenna repair after detailed routing inserts diodes and then reruns pin access and the router, about 11 minutes. No figure or later step reads antennas. Diodes are still inserted after global routing, and the router's final antenna check still runs, so the bench now prints its count as `antenna_nets`.
- `DETAILED_ROUTE_END_ITERATION = 16`. The route converged in 8 iterations, so this changes nothing in a normal run and stops a diverging route long before the stock 64.

Setup repair after the clock tree stays on. With placement parasitics and ideal clocks, the fast corner's setup slack of revision 2a13f9c was only 0.119 ns before the repair and 0.527 ns after it, so dropping the repair would save two minutes at the risk of the fast corner's setup row. Repair after global routing stays off, as before.

The bench then ran end to end on revision a3ba7e8 (`signoff sim signoff/piro.toml flow --corner tt --out build/signoff/flow2_flow`), under the same kind of load. It took 2,938 s of wall time, of which ORFS took 2,812 s and 5,068 CPU seconds. Pin access took 485 s in global routing and 490 s in detailed routing, and the router's seven iterations 1,132 s. Routing, hold at both corners and setup at the fast corner are met, and the router's last check leaves 12 nets over the antenna rules. The bench's `minutes` is now 98, twice the measured wall time.

This is still about five times the 10 CPU minutes of the budget and more than twice the 20 minutes of wall time that CI can give the flow.

The remaining time is pin access (twice, about 8 minutes each under load) and the router's iterations. Neither can be cut by a setting of the stock flow without changing the placement. A smaller core (higher utilisation) would shorten both and is the next step if the budget must be met, but it changes the routed design and needs its own run.

The flow now runs the stock repair after global routing and antenna repair after detailed routing again, on a core at 50% utilisation instead of 30%. The run of revision e2ef9f5 (`NUM_CORES=2 signoff sim signoff/piro.toml flow --corner tt --out build/signoff/logic_flow`) used two threads beside other work, at a load average of 15 to 17 on 8 cores. Synthesis to detailed placement took 623 s, the clock tree 79 s, and global routing with its repair 1,148 s, of which pin access took 786 s and the repair 85 s. Pin access in detailed routing took another 840 s, and the router's first iteration more than 20 minutes. Pin access in global routing took 786 s on two threads against 485 s on eight for the 30% core, so the denser core needs much less of it per thread, though pin access does not scale exactly with threads. The whole run on eight threads has not been measured, so the bench keeps `minutes = 98`.

That detailed route at 50% had not converged when the logic was merged with the training's probe offset: its first optimisation iteration still stood at 70% with 5,262 violations after 20 minutes. The flow's core went back to 30% utilisation and a density of 0.55, with both repair steps kept on, and the routed figures of that configuration come from the sign-off run.

In the run of `.ci/run` on a clean clone of 9af7761, with nothing else running on the machine,
the flow bench took 909 s of wall time and 3,402 CPU s (`flow_cpu_s`), with the same routed
figures as before. The whole CI run took 1,816 s, so the flow no longer sets CI's time against
its 75 minutes, but it is still about six times the 10 CPU minutes of the budget.
