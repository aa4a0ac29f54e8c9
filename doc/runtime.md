# CI run time

Measured with `taskset -c 0,1 bash .ci/run` on a clean clone of commit 1cf9a39, so on two cores of this machine with nothing else running. The whole run took 35 min 30 s and passed. Sign-off still runs on version 0, so the benches and their counts are those of version 0, and the new lock's MIM and resistor corners did not change them.

| Part | Transients | Model loads | Wall time (2 cores) |
|---|---|---|---|
| Tool check and `make test` (233 tests) | small | about 22 | 1 min 43 s |
| Netlist and layout (eight floorplan attempts) | none | none | 6 min 7 s |
| DRC, LVS and extraction | none | none | 15 s |
| `offset` at 7 corners | 672 | 7 | part of the spec check (20 min 45 s) |
| `offset_mc`, 40 samples | 2,880 | 40 | part of the spec check |
| `cm` at 7 corners | 1,512 | 7 | part of the spec check |
| `delay` at 2 corners | 144 | 2 | part of the spec check |
| `kickback` at 7 corners | 315 | 7 | part of the spec check |
| `current` at 7 corners | 42 (10 periods each) | 7 | part of the spec check |
| Fault `narrow_input_device` (netlist, layout, extraction, `offset` at 7 corners) | 672 | 7 | 6 min 54 s |

Every transient covers two clock cycles, of which the testbench judges the second. Searches stop early where both window edges decide alike, so the transient counts are upper bounds. The same run on all eight cores, with other jobs sharing the machine, took 20 min 40 s.

The front-end study is not part of CI. `make -f studies/front_end/Makefile cases-b` took about 25 minutes with `-j 4` and `cases-a` about 18 minutes with `JOBS=6`, while other simulations shared the machine.
