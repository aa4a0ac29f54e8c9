# CI run time

Measured with `taskset -c 0,1 bash .ci/run` on a clean clone of commit 821e6ef, so on two cores of this machine with nothing else running. The whole run took 36 min 17 s and passed (SIGNOFF OPEN, every failing item in `signoff/pending`), with 68.4 min of processor time. Version 1 is judged on its schematic, so there is no DRC, LVS or extraction, and signoff does not give the wall time of each testbench. The same script on all eight cores took 11 min 56 s on commit fb44a28, whose sign-off differs only in the verdict of the `device_voltage` row.

| Part | Transients | Model loads | Wall time |
|---|---|---|---|
| Tool check and `make test` (254 tests) | small | about 30 | 2 min 36 s |
| Netlist, and the version 0 layout | none | none | 6 min 31 s |
| `offset` at 7 corners | 672 | 7 | part of the spec check (24 min 53 s) |
| `offset_mc`, 40 samples | 2,880 | 40 | part of the spec check |
| `cm` at 7 corners | 1,512 | 7 | part of the spec check |
| `delay` at 2 corners | 144 | 2 | part of the spec check |
| `kickback` at 7 corners | 630 | 7 | part of the spec check |
| `current` at 7 corners | 42 (10 periods each) | 7 | part of the spec check |
| `stress` at `ff_hv_cold` | 1 (3 periods at 2 ps) | 1 | part of the spec check |
| Fault `narrow_input_device` (netlist, `offset` at 7 corners) | 672 | 7 | 2 min 16 s |

Every transient covers two clock cycles, of which the testbench judges the second, except the `current` runs (ten periods) and the stress run (three periods at a 2 ps step). Searches stop early where both window edges decide alike, so the transient counts are upper bounds. The `offset`, `offset_mc` and `cm` searches use a 50 ps step. Against 10 ps on the front-end study's version 1 (`designs/front_end_b.json`), the step moved the `offset` thresholds at tt and `ss_lv_cold` by one bisection step (0.024 mV) at most, ten `offset_mc` samples by 0.2 mV at most, and the `cm` shifts at tt and `ss_lv_cold` by 0.32 mV at most, and it halved the run time of a search (100 s against 49 s of processor time for `offset` at tt).

The `offset_mc` samples take most of the time, because a transient with the kit's mismatch models runs about twice as long as one without (0.67 against 0.35 s on average in a run at tt). Version 1 has no layout yet, so DRC, LVS and extraction do not run, and the version 0 layout that `make layout` draws is not judged.

The front-end study and the version 1 attempts are not part of CI. `make -f studies/front_end/Makefile cases-b` took about 25 minutes with `-j 4` on the front-end study's netlist.
