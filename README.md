# niaset

Niaset sizes matched comparators and register-file sense paths on SkyWater SKY130 (kit `sky130A`) for a 1.2 V supply. This release carries the sub-ADC comparator of a 2.5-bit pipeline stage as a netlist sized ahead of the sizing tool and a generated Magic layout, and it is not signed off yet (see `signoff/pending`). Sign-off still runs on version 0, and the front end of version 1 has been chosen by the study in `doc/front_end_study.md`.

## On a fresh machine

    make          # netlist, layout and the whole sign-off run
    make test     # the tests

Both create `.venv` with Python 3.11 and install niaset into it the first time. The kit is looked for under `$PDK_ROOT` (default `/opt/pdk`). ngspice, Magic, netgen and KLayout must be on the path.

`signoff` is a tool the project needs. It is installed on the machine and is not part of this repository. `make` ends with `signoff run signoff/comparator.toml`, and only a run whose last line is `SIGNOFF PASS` is signed off. The open items stand in `signoff/pending`.

## Commands

    niaset netlist comparator [--sizing designs/comparator_v0.json] [--out cells/comparator.spice]
    niaset layout comparator [--sizing designs/comparator_v0.json] [--out build/comparator]

Both check the sizing file first and stop with one `niaset: error: ...` line and no file written if it is wrong. The check knows each kit device's smallest sizes, the native `nfet_03v3_nvt`'s nine W/L bins, and which bodies are allowed: an nMOS body is `VSS` or the net of a `pwell` entry under `wells`, a pMOS body is `VDD` or the net of an `nwell` entry, and a native body is `VSS`. The netlist is generated, so edit the sizing file and not `cells/comparator.spice`.

The front-end study runs both candidates on the schematic:

    make -f studies/front_end/Makefile cases-a cases-b

## Files

| Path | Contents |
|---|---|
| `designs/comparator_v0.json` | hand sizing of the comparator, version 0, which sign-off runs today |
| `designs/comparator_v1.json` | version 1, the chosen front end B of the study |
| `designs/front_end_a.json`, `designs/front_end_b.json` | the two candidates of the front-end study |
| `studies/front_end/` | the study's signoff configurations, decks and Makefile, kept out of `signoff/` |
| `cells/comparator.spice` | generated netlist |
| `benches/` | ngspice testbenches run by `signoff` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `niaset/` | the package: sizing check, netlist writer, layout generator |
| `doc/` | design notes, review table, run times |
| `tests/` | tests, their inputs (`cases/`) and planted faults (`faults/`) |
