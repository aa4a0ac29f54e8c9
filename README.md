# niaset

Niaset sizes matched comparators on SkyWater SKY130 (kit `sky130A`) for a
1.2 V supply. From one sizing file (`designs/comparator_v0.json`) it writes
the comparator's ngspice netlist and its layout, which the sign-off tool then
judges.

## On a fresh machine

    make          # the whole chain: netlist, layout, sign-off
    make test     # the tests

`make` creates `.venv` (Python 3.11 or newer) and installs niaset into it the
first time. The kit is looked for under `$PDK_ROOT` (default `/opt/pdk`);
ngspice 45 is needed for the tests.

`signoff` is a tool the project needs, installed on the machine, not part of
this repository: `make signoff` runs `signoff run signoff/comparator.toml`.
Only a run whose last line is `SIGNOFF PASS` is signed off.

## Commands

    niaset netlist comparator [--sizing designs/comparator_v0.json] [--out cells/comparator.spice]
    niaset layout comparator [--sizing designs/comparator_v0.json] [--out build/comparator]

Both check the sizing file first and stop with one `niaset: error: ...` line
(exit 1) and no file written if it is wrong. The netlist is generated: edit
the sizing file, not `cells/comparator.spice`.
