# CI run time

Measured with `taskset -c 0,1 bash .ci/run` on a clean clone of commit d1215ce, so on two cores of this machine with nothing else running on them. The whole run took 36 min 47 s and passed (SIGNOFF OPEN, every failing item in `signoff/pending`), with 66.3 min of processor time. Sign-off judges the extracted netlist of the drawn layout, with each device's parallel fingers joined (`make extract`); signoff does not give the wall time of each testbench. On Magic's own netlist, with every finger its own instance, one `offset` search at tt took 93.7 s against 51.8 s and one `kickback` run 230 s against 126 s (`signoff sim` on the tree of commit da7f2fb), so the same run would take well over an hour on two cores. The same measurement on commit 8aa1bf9, with other simulations running on the remaining cores of the machine, took 45 min 26 s; the previous one, on commit 91be86f before the `memory` testbench, took 38 min 32 s.

| Part | Transients | Model loads | Wall time |
|---|---|---|---|
| Tool check and `make test` (299 tests, one listed miss) | small | about 30 | 4 min 10 s |
| Netlist, layout (two routings, the second settling in 23 passes), LEF, extraction and finger joining | none | none | 1 min 10 s |
| DRC (KLayout and Magic), LVS, extraction, LEF and view checks | none | none | about 20 s |
| `offset` at 7 corners | 672 | 7 | part of the spec check (27 min 17 s) |
| `offset_mc`, 40 samples | 2,880 | 40 | part of the spec check |
| `cm` at 7 corners | 1,512 | 7 | part of the spec check |
| `delay` at 2 corners | 144 | 2 | part of the spec check |
| `kickback` at 7 corners | 630 at this measurement, 945 since the hold from the `CLK` rise was added | 7 | part of the spec check |
| `memory` at 7 corners | 1,008 | 7 | part of the spec check |
| `memory_clocked` at 7 corners, added after this measurement | 84 (44 cycles each, the run stopped and resumed after each of 12 trials) | 7 | 94 s at `ss_lv_hot` alone (`signoff sim`, commit 98d2971, one core) |
| `current` at 7 corners | 42 (10 periods each) | 7 | part of the spec check |
| `stress` at 7 corners | 7 (3 periods at 2 ps) | 7 | part of the spec check |
| `make markers`, the spacing to the 3.3 V markers, added after this measurement | none | none | 3 s (one KLayout run, commit fc6006f, eight cores with sign-off running on them) |
| Fault `narrow_input_device` (netlist, layout, extraction, `offset` at 7 corners) | 672 | 7 | 4 min 9 s |

Every transient covers two clock cycles, of which the testbench judges the second, except the `current` runs (ten periods) and the stress runs (three periods at a 2 ps step). Searches stop early where both window edges decide alike, so the transient counts are upper bounds. The `offset`, `offset_mc`, `cm` and `memory` searches use a 50 ps step. Against 10 ps on the front-end study's version 1 (`designs/front_end_b.json`), the step moved the `offset` thresholds at tt and `ss_lv_cold` by one bisection step (0.024 mV) at most, ten `offset_mc` samples by 0.2 mV at most, and the `cm` shifts at tt and `ss_lv_cold` by 0.32 mV at most, and it halved the run time of a search (100 s against 49 s of processor time for `offset` at tt). The `memory` search was not repeated at 10 ps.

The `offset_mc` samples took most of the time on the schematic, because a transient with the kit's mismatch models runs about twice as long as one without (0.67 against 0.35 s on average in a run at tt, commit 821e6ef). With extraction the `kickback` runs weigh about as much: in a run with eight jobs on Magic's own netlist of the commit da7f2fb layout, before the fingers were joined, the runs of `offset_mc` added up to 61 minutes of wall time and those of `kickback` to 52. The layout generator tries at most three routings (all pairs mirrored, the matched pairs alone, none); the nominal sizing settles at the second, and the two take about 70 s together.

The front-end study and the version 1 attempts are not part of CI. `make -f studies/front_end/Makefile cases-b` took about 25 minutes with `-j 4` on the front-end study's netlist.
