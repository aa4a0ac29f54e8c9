# Version 1 attempts

Each file in `attempts/` is the sizing of one attempt on version 1 of the comparator, recorded with its figures in `doc/comparator.md`. The configuration `attempts.toml` includes the locked limits, lists the project testbenches with the stress testbench, and reads the netlist that the Makefile writes to `build/studies/comparator_v1/NAME/comparator.spice`. It is kept out of `signoff/`, so CI never runs it.

    make -f studies/comparator_v1/Makefile ATTEMPT=cm6 cm kickback
    make -f studies/comparator_v1/Makefile ATTEMPT=v1 SIZING=designs/comparator_v1.json all

| Case | Corners |
|---|---|
| `offset`, `cm`, `kickback`, `current` | all seven |
| `delay` | `ss_lv_cold`, `ss_lv_hot` |
| `offset_mc` | tt, `SAMPLES` (default 40) with the fixed seeds of `signoff run` |
| `stress` | `ff_hv_cold` |

Each case writes `build/niaset/v1_NAME_CASE/`, with the table in `spec/table.md` and every run's deck and log under `spec/`. A missed row makes `signoff sim` exit 1, so the Makefile goes on with the next case.
