# CI run time

Measured with `bash .ci/run` on a clean clone of commit 7234d81, on this 8-core machine. The whole run took 7 min 19 s of wall time and 47 min 3 s of processor time, which puts a 2-core machine at roughly 25 to 30 min. That is an estimate from the processor time and was not measured on 2 cores.

| Part | Transients | Model loads | Wall time (8 cores) |
|---|---|---|---|
| Tool check and `make test` | small | 4 | 33 s |
| Netlist and layout (eight floorplan attempts in parallel) | none | none | 77 s |
| DRC, LVS and extraction | none | none | 11 s |
| `offset` at 7 corners | 672 | 7 | part of the spec check (236 s) |
| `offset_mc`, 40 samples | 2,880 | 40 | part of the spec check |
| `cm` at 7 corners | 1,512 | 7 | part of the spec check |
| `delay` at 2 corners | 144 | 2 | part of the spec check |
| `kickback` at 7 corners | 315 | 7 | part of the spec check |
| `current` at 7 corners | 42 (10 periods each) | 7 | part of the spec check |
| Fault `narrow_input_device` (netlist, layout, extraction, `offset` at 7 corners) | 672 | 7 | 92 s |

Every transient covers two clock cycles, of which the testbench judges the second. Searches stop early where both window edges decide alike, so the transient counts are upper bounds.
