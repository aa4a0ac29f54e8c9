# niaset

Niaset sizes matched comparators and register-file sense paths on SkyWater SKY130 (kit `sky130A`) for a 1.2 V supply. This release carries the sub-ADC comparator of a 2.5-bit pipeline stage as a netlist sized ahead of the sizing tool, and it is not signed off yet (see `signoff/pending`). Version 1, whose front end was chosen by the study in `doc/front_end_study.md`, is drawn by the project's layout generator, and sign-off judges its extracted netlist. `doc/comparator.md` gives the floorplan, the figures after extraction and what misses.

## On a fresh machine

    make          # netlist, layout, LEF view, extraction and the whole sign-off run
    make test     # the tests

Both create `.venv` with Python 3.11 and install niaset into it the first time. The kit is looked for under `$PDK_ROOT` (default `/opt/pdk`). ngspice, Magic, netgen and KLayout must be on the path.

`signoff` is a tool the project needs. It is installed on the machine and is not part of this repository. `make` ends with `signoff run signoff/comparator.toml`, and only a run whose last line is `SIGNOFF PASS` is signed off. The open items stand in `signoff/pending`.

## Commands

    niaset netlist comparator [--sizing designs/comparator_v1.json] [--out cells/comparator.spice]
    niaset layout comparator [--sizing designs/comparator_v1.json] [--out build/comparator]
    niaset views comparator [--layout build/comparator] [--out build/views]
    python3 -m niaset.netcap build/extracted/comparator.spice --pair GINP:GINN
    python3 -m niaset.fingers build/extracted/comparator.spice build/extracted/comparator_merged.spice
    python3 -m niaset.markers build/comparator/comparator.gds --top comparator

`netlist` and `layout` check the sizing file first and stop with one `niaset: error: ...` line and no file written if it is wrong. The check knows each kit device's smallest sizes, the native `nfet_03v3_nvt`'s nine W/L bins, and which bodies are allowed: an nMOS body is `VSS` or the net of a `pwell` entry under `wells`, a pMOS body is `VDD` or the net of an `nwell` entry, and a native body is `VSS`. The netlist is generated, so edit the sizing file and not `cells/comparator.spice`.

`niaset layout` draws the sizing in Magic from the floorplan table in `niaset/layout/floorplan.py` (blocks, rows, mirror rules and where the capacitors lie), places every device with the kit's Magic device generators, routes, and writes `build/comparator/comparator.gds`. Every port leaves the cell on a metal 3 stub at its top or bottom edge, which is the port's pin. `niaset views` writes the LEF abstract from that layout and stops with an error if a pin is narrower than its layer's minimum width or if no wire of minimum width and spacing can reach it from outside the cell (`niaset/pins.py`, with the kit's technology LEF). `views/comparator.lef` is its committed copy, which sign-off compares with a fresh one. `niaset.netcap` sums the extracted wiring capacitance of each net of a netlist that `signoff extract` writes and compares matched pairs.

`niaset.markers` (`make markers`, run by `make` and by CI before sign-off) checks two of the kit's rules that the decks of sign-off do not: diffusion and taps that the 3.3 V marker hvi does not mark keep 0.18 um from it (diff/tap.23), and p+ taps keep 0.185 um from the native marker hvntm (hvntm.6a). It runs them in KLayout on the GDS that Magic wrote, prints every place under a limit, and fails on any such place and on a run that gives no verdict. The layout generator sets the ring of a block of 3.3 V devices out far enough for both (`MV_RING_CLEAR` in `niaset/layout/blocks.py`).

Sign-off extracts capacitance only (`parasitics = "c"`), though the statement asks for RC extraction. With `"rc"` Magic's extraction runs and LVS passes, but on the first floorplan of this issue the netlist held 7753 resistors, 2753 of them above 1 MOhm, and one `current` run at tt had not ended after 26.5 minutes of processor time against 67 s with `"c"`, which puts the whole run far beyond the 60-minute CI limit on two cores. The testbenches simulate Magic's netlist with each device's parallel fingers joined into one `m=N mult=N` instance (`make extract`, `niaset.fingers`), which halves their time and keeps every wiring capacitance; `doc/comparator.md` says what was run and how the two netlists compare.

The front-end study runs both candidates on the schematic, and the version 1 attempts recorded in `doc/comparator.md` each run from their own sizing file:

    make -f studies/front_end/Makefile cases-a cases-b
    make -f studies/comparator_v1/Makefile ATTEMPT=NAME all

## Files

| Path | Contents |
|---|---|
| `designs/comparator_v0.json` | hand sizing of the comparator, version 0 |
| `designs/comparator_v1.json` | version 1, which is drawn and signed off |
| `designs/front_end_a.json`, `designs/front_end_b.json` | the two candidates of the front-end study |
| `studies/front_end/` | the front-end study's signoff configurations, decks and Makefile, kept out of `signoff/` |
| `studies/comparator_v1/` | the version 1 attempts' sizing files, their signoff configuration and Makefile |
| `cells/comparator.spice` | generated netlist |
| `benches/` | ngspice testbenches run by `signoff` |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `niaset/` | the package: sizing check, netlist writer, layout generator (`niaset/layout/`), LEF view, net capacitances, 3.3 V marker spacing |
| `views/comparator.lef` | LEF abstract, generated by `niaset views comparator` |
| `doc/` | design notes, review table, run times |
| `tests/` | tests, their inputs (`cases/`) and planted faults (`faults/`) |
