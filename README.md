# niaset

Niaset sizes matched comparators and register-file sense paths on SkyWater SKY130 (kit `sky130A`) for a 1.2 V supply. This release carries the sub-ADC comparator of a 2.5-bit pipeline stage as a netlist sized ahead of the sizing tool, and it is not signed off yet (see `signoff/pending`). Sign-off runs on the schematic of version 1, whose front end was chosen by the study in `doc/front_end_study.md`. Version 1 is not drawn yet, so the sign-off configuration names no layout, and the layout generator still draws version 0.

## On a fresh machine

    make          # netlist, the version 0 layout and the whole sign-off run
    make test     # the tests

Both create `.venv` with Python 3.11 and install niaset into it the first time. The kit is looked for under `$PDK_ROOT` (default `/opt/pdk`). ngspice, Magic, netgen and KLayout must be on the path.

`signoff` is a tool the project needs. It is installed on the machine and is not part of this repository. `make` ends with `signoff run signoff/comparator.toml`, and only a run whose last line is `SIGNOFF PASS` is signed off. The open items stand in `signoff/pending`.

## Commands

    niaset netlist comparator [--sizing designs/comparator_v1.json] [--out cells/comparator.spice]
    niaset layout comparator [--sizing designs/comparator_v0.json] [--out build/comparator]

Both check the sizing file first and stop with one `niaset: error: ...` line and no file written if it is wrong. The check knows each kit device's smallest sizes, the native `nfet_03v3_nvt`'s nine W/L bins, and which bodies are allowed: an nMOS body is `VSS` or the net of a `pwell` entry under `wells`, a pMOS body is `VDD` or the net of an `nwell` entry, and a native body is `VSS`. The netlist is generated, so edit the sizing file and not `cells/comparator.spice`.

The front-end study runs both candidates on the schematic, and the version 1 attempts recorded in `doc/comparator.md` each run from their own sizing file:

    make -f studies/front_end/Makefile cases-a cases-b
    make -f studies/comparator_v1/Makefile ATTEMPT=NAME all

## Files

| Path | Contents |
|---|---|
| `designs/comparator_v0.json` | hand sizing of the comparator, version 0, which the layout generator draws |
| `designs/comparator_v1.json` | version 1, which sign-off runs |
| `designs/front_end_a.json`, `designs/front_end_b.json` | the two candidates of the front-end study |
| `studies/front_end/` | the front-end study's signoff configurations, decks and Makefile, kept out of `signoff/` |
| `studies/comparator_v1/` | the version 1 attempts' sizing files, their signoff configuration and Makefile |
| `cells/comparator.spice` | generated netlist |
| `benches/` | ngspice testbenches run by `signoff` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `niaset/` | the package: sizing check, netlist writer, layout generator |
| `doc/` | design notes, review table, run times |
| `tests/` | tests, their inputs (`cases/`) and planted faults (`faults/`) |
