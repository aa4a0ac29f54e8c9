# niaset

Niaset sizes matched comparators and register-file sense paths on SkyWater SKY130 (kit `sky130A`) for a 1.2 V supply. This release carries the sub-ADC comparator of a 2.5-bit pipeline stage as a netlist sized ahead of the sizing tool and a generated Magic layout, and it is not signed off yet (see `signoff/pending`).

## On a fresh machine

    make          # netlist, layout and the whole sign-off run
    make test     # the tests

Both create `.venv` with Python 3.11 and install niaset into it the first time. The kit is looked for under `$PDK_ROOT` (default `/opt/pdk`). ngspice, Magic, netgen and KLayout must be on the path.

`signoff` is a tool the project needs. It is installed on the machine and is not part of this repository. `make` ends with `signoff run signoff/comparator.toml`, and only a run whose last line is `SIGNOFF PASS` is signed off. The open items stand in `signoff/pending`.

## Commands

    niaset netlist comparator [--sizing designs/comparator_v0.json] [--out cells/comparator.spice]
    niaset layout comparator [--sizing designs/comparator_v0.json] [--out build/comparator]

Both check the sizing file first and stop with one `niaset: error: ...` line and no file written if it is wrong. The netlist is generated, so edit the sizing file and not `cells/comparator.spice`.

## Files

| Path | Contents |
|---|---|
| `designs/comparator_v0.json` | hand sizing of the comparator |
| `cells/comparator.spice` | generated netlist |
| `benches/` | ngspice testbenches run by `signoff` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `niaset/` | the package: sizing check, netlist writer, layout generator |
| `doc/` | design notes, review table, run times |
| `tests/` | tests, their inputs (`cases/`) and planted faults (`faults/`) |
