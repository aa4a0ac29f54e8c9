# Sub-ADC comparator

The comparator decides whether the stage input `INP - INN` lies above the reference `REFP - REFN`. It follows the comparator of "A 3GSps 12-bit Four-Channel Time-Interleaved Pipelined ADC in 40 nm CMOS Process", section 3.2 and figure 5a: an input pair and a reference pair on shared tails with crossed drains, a clocked preamplifier that keeps the latch away from the sampled node, and a latch behind it. Version 1 is set directly in `designs/comparator_v1.json`, ahead of the sizing tool, and `niaset netlist comparator` writes `cells/comparator.spice` from it. Its front end (plate sampling with common-mode removal) was chosen by the study in `doc/front_end_study.md`.

Version 1 is drawn by `niaset layout comparator` and is clean in DRC (the kit's KLayout deck and Magic, and `niaset.markers` for the spacing to the 3.3 V markers, which those decks do not check) and LVS, and sign-off judges its extracted netlist. After extraction it meets both memory rows (a decision right after a full-scale input of the other sign is right 75 mV from the threshold, from rest and with the clock running and the inputs held), the device-voltage row and the kickback held from 0.3 ns after the `CLK` rise, and every binding row of the specification is open, with its figure and cause in `signoff/pending`. On the schematic it also meets the systematic-offset row for one input held for two cycles from rest, as the testbenches apply it (within 0.26 mV), and a decision right after a full-scale input of the other sign is right 9.6 mV from the threshold from rest and 8.0 mV with the clock running (`signoff sim signoff/comparator.toml offset memory memory_clocked --schematic` on the tree of commit dc7553a). The layout, the figures of both netlists and the attempts made on the rows are below.

## Ports

| Port | Direction | Description |
|---|---|---|
| `CLK` | input | low: sample and reset; high: compare (250 MHz, 50 % duty) |
| `INP`, `INN` | input | sampled stage input, each held on 200 fF in the testbenches |
| `REFP`, `REFN` | input | reference, from a low-impedance source |
| `VCM` | input | 0.6 V, feeds the tail keepers while `CLK` is low |
| `IBIAS` | input | 10 uA sunk into a diode-connected nMOS 1/1; every testbench feeds it from a pMOS mirror |
| `OUTP`, `OUTN` | output | read at the end of the compare phase, where `OUTP` is high when `INP - INN` exceeds `REFP - REFN`. After extraction the outputs return low only late in the sample phase, and at 1.14 V not before the next compare. Near the threshold both can end the compare phase high at the hot fast corners, so the stage reads `OUTP` alone |
| `VDD`, `VSS` | supply | 1.2 V nominal, 1.14 V to 1.26 V |

## Circuit

Each of `INP`, `INN`, `REFP` and `REFN` reaches the outer plate of its own 9 um x 9 um MIM capacitor (about 162 fF) through a transmission gate, a boosted `nfet_01v8_lvt` 1/0.15 beside a `pfet_01v8_lvt` 1/0.35 on `CLK`. While `CLK` is low the gate side of each capacitor is reset to the node `GR` by a `pfet_01v8_lvt` 8/0.35 on `CLKD`, and two pairs of equalisers join `GINP` to `GINN` and `GREFP` to `GREFN`: `pfet_01v8_lvt` on `CLKD` and native `nfet_03v3_nvt` on `CLKE`. When `CLK` rises the switches open, the resets open two inverters later, and native `nfet_03v3_nvt` 4/0.5 shorts join the `INP` and `INN` plates and the `REFP` and `REFN` plates. Each gate then moves by minus a times half its own pair's difference (a about 0.63), and neither common mode reaches the quad in the first order.

| Part | Devices | Note |
|---|---|---|
| Switch booster | MIM 5 x 5 um from `CLKB` to `BS`, recharge pMOS 2/0.35 from `VDD` and transfer pMOS 2/0.35 to `GS` in their own n-well on `BS`, `nfet_01v8_lvt` 1/0.15 pulling `GS` low while `CLK` is high | `GS` 1.48 to 1.61 V while `CLK` is low, after extraction |
| Booster driver | `XC1`, the `CLK` inverter that makes `CLKB`, 6/0.15 and 12/0.35 | also drives `CLKD` and the shorts' inverter |
| Booster clamp | `pfet_01v8_lvt` 1/0.35, source on `GS`, gate and drain on `VDD` | conducts only where `GS` exceeds `VDD` by a pMOS threshold |
| Gate equalisers | `pfet_01v8_lvt` 4/0.35 x2 on `CLKD` and `nfet_03v3_nvt` 4/0.5 x2 on `CLKE`, from `GINP` to `GINN` and from `GREFP` to `GREFN` | the pMOS conduct where `GR` is high (cold corners), the natives where it is low (hot corners) |
| Equaliser clock | `XC6`, an inverter 2/0.15 and 4/0.35 from `CLK` to `CLKE` | `CLKE` falls one inverter after the `CLK` rise, so the natives are off before `CLKD` opens the resets and the shorts share the plates |
| Gate reset level `GR` | `pfet_01v8` 16/0.35 from `GR` to `VSS`, fed with about 2 uA mirrored from `IBIAS`, MIM 10 x 10 um to `VSS` | with the clock running, 0.725 to 0.799 V at the hot corners and 0.935 to 1.092 V elsewhere, after extraction (`vgr_judged_v` of the `memory_clocked` testbench) |
| Plate shorts | `nfet_03v3_nvt` 4/0.5, gate from an inverter 0.42/2 on `CLKB` | |
| Quad | `nfet_01v8_lvt` 10/0.5 x4 each, `INP`/`REFP` on tail A, `INN`/`REFN` on tail B, drains crossed | |
| Tails | 20:1 mirrors from `IBIAS` (1/1), switched by `CLK` | |
| Tail cut | two series `nfet_01v8_lvt` 6/0.15 per branch, gated by `DX` and `DY`, two branches per tail with opposite stacking | |
| Precharge | `pfet_01v8_lvt` 3/0.35 on `DX` and `DY` and an equaliser, released by `PCH` four inverters after `CLK` | |
| Second stage | pMOS tail 2/0.35 x8 on `LEN`, cross-coupled `pfet_01v8_lvt` 12/0.35, cross-coupled `nfet_03v3_nvt` 0.7/0.6, hold devices `nfet_01v8` 8/0.15 gated by `DY` and `DX`, resets on `CLKB` | |
| Buffers | inverters 1/0.42 then 1/3 on each of `LP` and `LN` | |

- The gates reset to `GR` rather than to `VDD`, so the quad works at a lower overdrive and a higher gm/ID, and the preamplifier gain that divides the latch's offset rises. `GR` must sink current, because the precharge of `DX` and `DY` pushes charge back through the quad into the gates every cycle, so it is a pMOS follower to `VSS`. A native follower from `VDD` was tried first and `GR` was pumped to 1.3 to 1.5 V.
- The hold devices use the higher threshold of `nfet_01v8`, so they release while the cut still holds `DX` and `DY` above the quad's triode edge (review V3). The `delay` testbench prints the `DX`/`DY` common mode at the end of the compare phase (`vcm_cut_v`) and its fall over the last 0.5 ns (`vcm_cut_fall_mv`), which shows where the cut has stopped the tails.
- The plate transfer comes while the precharge still holds `DX` and `DY` (review V5). In the stress testbench at `ff_hv_cold`, `DX` and `DY` peak at 1.258 V, within 2 mV of `VDD`.
- Sharing leaves each pair's gates up to about 0.28 V apart at the end of a full-scale decision, and the sampling phase must remove that difference. `GR` is a `pfet_01v8` threshold above `VSS`, so with the clock running it settles at 0.72 to 0.80 V at the hot corners, where the pMOS resets and equalisers, with their gates at 0 V, have little overdrive. The native equalisers have `VDD` less `GR` on their gates there, and at the cold corners, where `GR` is near `VDD`, the pMOS do the work. After extraction the input gates keep at most 7.1 mV of their difference at the next `CLK` rise (`vgate_mv` of the `memory` testbench, `ss_lv_hot`).
- `GR` moves slowly. From the DC point that every testbench starts from, the first sampling phase lifts it by 0.2 to 0.3 V at the hot corners, and it comes back down over about twenty cycles: at `ss_lv_hot` it is 0.77 V at the DC point, 1.06 V at the first `CLK` rise, 0.99 V at the second and 0.80 V at the twentieth (`fs_hv_hot`: 0.75, 0.97, 0.91 and 0.75 V; one transient of the `memory_clocked` input sequence on the extracted netlist, outside signoff). The testbenches that judge the second decision of a run therefore see a higher `GR` than the running stage. The `memory_clocked` testbench runs twenty cycles first and prints `GR` at each judged `CLK` rise.
- The booster is sized for its drawn load. After extraction `CBS` drives 13.2 fF of wiring on `GS` and 19.4 fF on `BS` besides the four switch gates, and a larger capacitor or transfer device lifts `GS` further at the `CLK` rise, where the transfer device's channel charge and the `CLK` wiring push it up by about 0.13 V. On the schematic, which has none of that wiring, `GS` reaches 1.61 to 1.84 V while `CLK` is low and the transfer device's gate-source voltage 1.98 V at `ff_hv_cold`. The stress figure therefore holds only for the extracted netlist, on which sign-off takes it at every corner.
- The plates do not settle within the sampling phase at the slow and hot corners. The boosted nMOS has little overdrive with its source at 0.6 to 0.9 V, and the 1/0.35 pMOS is slow, so the plate time constant is about 1.3 to 1.5 ns at `ss_lv_hot`. Because the shorts bring each pair's plates together at every compare phase, an unsettled plate does not carry the last input over, and the memory rows hold. With the inputs held on 200 fF from the `CLK` rise, as in the stage, the input plates keep drawing charge from the held nodes until the switches open, while the references come from low-impedance sources, so the input pair sees less of its input than the reference pair. The same plates still moving when the hold starts are what the kickback row sees.
- The reference levels (±75, ±225, ±375 mV) and the common mode are those of the stage, and the same cell serves all six comparators.

## Current budget

The budget below is that of version 1 as chosen by the front-end study (`designs/front_end_b.json`), at `ff_hv_hot` with the stimulus of the `current` testbench at +75 mV, periods 3 to 10. It was split in a scratch deck, not kept, that gives every group of devices its own 0 V source on its `VDD` and `VSS` side, and it leaves out the ff MIM and resistor corner.

| Part | Current (uA) | Where it goes |
|---|---|---|
| Second-stage tail | 100.9 | hold devices 59.0, natives 21.4, latch resets 20.4 |
| Precharge | 49.7 | the charge that the tails take from `DX` and `DY` until the cut |
| Clock inverters | 103.3 | `XC1` 23.9 (with the booster capacitor), `XC2` 43.0, `XC3` 3.9, `XC4` 9.0, `XC5` 17.9, `XSH` 5.6 |
| Buffers | 15.4 | |
| Booster | 3.4 | |
| Plate switches, shorts, gate resets | 0.0 | their charge comes from the input sources, which the testbench does not count |
| `IBIAS` | 9.9 | |
| `CLK` input | 14.3 | |
| Sum | 297.0 | |
| `current` testbench | 292.1 to 292.9 | `signoff sim` at `ff_hv_hot` on commit b154de1 |

The sum lies 4.1 uA (1.4 %) above the testbench, which applies the low MIM corner that the budget deck leaves out. Most of the second-stage current is crowbar: `LEN` falls about 0.3 ns after the `CLK` rise, while `DX` and `DY` are still near `VDD` and both hold devices are fully on. About 17 uA of it is static, because the cut stops `DX` and `DY` near 0.56 V, where the winner's hold device still conducts. The budget was not repeated on the final sizing, whose current is 311 to 313 uA at `ff_hv_hot`.

## Figures on the schematic

These figures are those of the schematic of commit 8aa1bf9, before the native gate equalisers, from `signoff sim signoff/comparator.toml BENCH --schematic` at the corners of each row (`-j 6`, 40 samples for `offset_mc`). The `memory` testbench judges the decision right after a full-scale input of the other sign; every other testbench runs two clock cycles with the same inputs and judges the second.

| Corner | `offset` (mV) | `memory` (mV) | `cm`, largest shift (mV) | `kickback` (mV) | Hold from 0.3 ns after `CLK` (mV) | `current` (uA) |
|---|---|---|---|---|---|---|
| `tt` | -0.013 to -0.012 | -2.2 to +2.2 | 7.3 | 6.2 | 0.30 | 229 to 232 |
| `ss_lv_cold` | 0.012 to 0.013 | -2.5 to +2.5 | 5.4 | 18.1 | 0.11 | 178 to 179 |
| `ss_lv_hot` | 0.061 to 0.086 | -19.3 to +19.7 | 11.5 | 27.6 | 0.68 | 235 to 238 |
| `ff_hv_cold` | -0.013 to -0.012 | -0.2 to +0.2 | 13.7 | 8.1 | 0.18 | 245 to 247 |
| `ff_hv_hot` | 0.134 to 0.158 | -2.5 to +2.9 | 9.8, no value in 2 of 12 | 34.1 | 1.31 | 331 to 334 |
| `sf_lv_cold` | -0.013 to 0.013 | -0.2 to +0.2 | 5.7 | 11.5 | 0.11 | 181 to 182 |
| `fs_hv_hot` | 0.182 to 0.232 | -20.1 to +20.5 | 7.6 | 13.1 | 1.70 | 362 to 372 |
| Limit | ±5 | ±75 | ±3 | 5 | none | 150 |

| Row | Figure | Limit |
|---|---|---|
| `offset_sigma_*`, 40 samples at tt | 9.25, 9.71, 10.34 mV at +75, +225, +375 mV; 9.15, 9.39, 9.75 mV at -75, -225, -375 mV | 6 mV |
| `decision_delay` | 1.193 to 1.206 ns at `ss_lv_cold`, 1.440 to 1.489 ns at `ss_lv_hot` | 1.2 ns |
| `device_voltage` (the project's own row) | 1.979 V at `ff_hv_cold` (the booster's transfer pMOS, gate to source), against 1.781 V at most after extraction, at `ss_lv_cold` (see the circuit notes) | 1.8 V |

A `cm` value is missing where the threshold at 0.5 or 0.7 V moves by more than the ±20 mV search window from the one at 0.6 V. Where the delay is measured, the `DX`/`DY` common mode stops at 0.65 V (`ss_lv_cold`) and 0.57 V (`ss_lv_hot`) and falls by 13 to 37 mV over the last 0.5 ns, so the cut holds both nodes above the quad's triode edge. The targets that this schematic was sized against (1.05 ns, 5 mV sigma, ±2 mV systematic, ±1.5 mV common mode, 3 mV kickback, 120 uA) leave room for extraction, and only the systematic offset meets its target.

The delay testbench was checked once against a waveform dump on version 0, the current testbench against a separate integration of one run, and the kickback testbench against a plot of one case (`doc/comparator.md` at commit b154de1). The common-mode, delay and memory searches and the larger-input pick of the kickback testbench are tested on a behavioural comparator in `tests/test_benches.py`, with a known shift or memory of either sign, both window edges, swapped outputs, and unequal kicks in both orders.

## Layout

`niaset layout comparator` writes a Magic script that places every finger with the kit's device generators (`nf 1`, no guard ring of the generator's), draws the rings, wells, wiring and port labels itself, and writes `build/comparator/comparator.gds`. Every port is routed to a metal 3 stub at the top or bottom edge of the cell, and the label on that stub makes it the port's pin in the LEF view. The code is `niaset/layout/`: `floorplan.py` (the table and the mirror rules), `blocks.py` (fingers, bands and rings), `route.py` (wiring), `draw.py` (shapes and the script) and `magic.py`.

### Floorplan

The table in `niaset/layout/floorplan.py` lists every block with its bands and every row of blocks, top to bottom. The axis is the quad's centre line.

| Row | On the axis | Mirrored pairs, outward | Not mirrored (left, right) |
|---|---|---|---|
| top | `latch_p`: second-stage tail 2/0.35 x8, cross-coupled pMOS (each folded into two 6 um fingers), precharge and equaliser, and outermost one 4 um finger of each gate equaliser on either side | gate resets (8 um folded into two), then buffer pMOS over the switch pMOS | clock pMOS; `GR` bias pMOS |
| middle | `natives`: the native cross-coupled pair, both plate shorts, and outermost one 4 um finger of each native gate equaliser on either side | hold devices and latch resets, switch nMOS, buffer nMOS | clock nMOS; `IBIAS` diode and `GR` mirror nMOS, booster pMOS in their own n-well on `BS` |
| bottom | `quad` | tails (5 bands: four of five 1/1 fingers, one of keeper, tail switch and cut devices) | |

- The quad has two rows of ten fingers: a dummy, then `INP REFN REFP INN` left of the axis and their mirror image `INP REFN REFP INN` right of it, and the second row with every device exchanged for its partner (`INN REFP REFN INP`). Every device's centroid lies on the quad's centre, each row ends in a dummy on `VSS`, and the gate contacts of both rows face a channel of four extra tracks between them.
- A pair block is drawn left of the axis and mirrored to the right with every device replaced by its partner (`MTA` by `MTB`, `MCL1A` by `MCL2B`, `MCH2A` by `MCH1B`). A device between two partner nets is its own partner: each gate equaliser has one finger left of the axis and its mirror image right of it. `device_partners` finds each partner from the nets, and `tests/test_layout.py` checks finger by finger that every mirrored finger sits at the mirror position with its partner's nets.
- The four coupling capacitors are one array of two columns mirrored about the axis (`CINP` over `CREFP` on the left, `CINN` over `CREFN` on the right), lying over the tails; the booster capacitor (5 x 5 um) lies over the clock pMOS and `CGR` over the `GR` bias. The two plate shorts share the axis side by side, so each stands in the other's mirror place.
- Each nMOS block sits in a closed p+ ring on `VSS`, each pMOS block in its own n-well with an n+ ring on its body net, and one p+ ring closes around the whole cell. The ring of the native block stands 0.325 um out from the 3.3 V diffusion, so its tap keeps 0.185 um from the hvi and hvntm markers that Magic writes 0.185 um beyond that diffusion (diff/tap.23 and hvntm.6a); the 0.095 um it stands further out on each side than another block's ring comes out of the wiring room beside it, so the blocks around it keep their places. The version 1 switches keep their bodies on `VSS` and `VDD` (transmission gates), so no isolated p-well is drawn: the plan's isolated p-wells belonged to switches with their bodies on the input.

### Wiring and mirrored nets

The wiring is routed on metal 2 to metal 4 by the negotiated router of version 0. First every pair of `MATCHED_PAIRS` and `NEIGHBOUR_PAIRS` is routed on each side of the axis and its partner drawn as the mirror image, node for node; the wires that join a net's two halves cross the axis and are routed with everything else. A pair whose half finds no way around what is already there is routed as an ordinary net. Where the negotiation does not settle, the generator routes again with the matched pairs alone mirrored, and then with none. The nominal sizing settles at the second try, with the matched pairs alone mirrored, in 12 passes, so `GINP`/`GINN`, `GREFP`/`GREFN`, `LP`/`LN` and `OUTP`/`OUTN` are drawn as mirror images and the plate and tail nets are not. A port with a partner net leaves the cell on its own side of the axis, so the pins of `OUTP` and `OUTN` are mirror images too. The input ports are not routed as images: the wire of `INP` couples 0.64 fF to `CLKE` and that of `INN` 0.72 fF to `CLK`, each against less than 0.1 fF to the other's clock. `DX` and `DY` are never images: their fingers interleave in the quad on both sides of the axis, and each half walls the other's in (listed as a miss in `tests/test_layout.py`). The clock nets were tried as their own mirror images too, and no routing settled. The gate equalisers were also placed beside the tail devices of `latch_p`, next to the axis and in the reset blocks (`niaset.layout.build` alone, not kept); none of these settled at the first try either, and each drew fewer mirrored pairs or a larger cell.

Extracted wiring capacitance of each net, from Magic's netlist that `make extract` writes (`signoff extract signoff/comparator.toml -D own=`), summed by `python3 -m niaset.netcap build/extracted/comparator.spice --pair ...` on the tree of commit fc6006f. The sum over all nets, 666.21 fF, equals the `comparator.wiring_fF` figure of `signoff run`.

| Pair | Net (fF) | Partner (fF) | Difference | Mirrored |
|---|---|---|---|---|
| `GINP` / `GINN` | 41.69 | 41.81 | 0.28 % | yes |
| `GREFP` / `GREFN` | 41.80 | 42.63 | 1.95 % | yes |
| `DX` / `DY` | 49.53 | 49.79 | 0.51 % | no |
| `LP` / `LN` | 19.81 | 20.26 | 2.21 % | yes |
| `OUTP` / `OUTN` | 5.62 | 5.10 | 9.29 % | yes |
| `PINP` / `PINN` | 30.53 | 31.74 | 3.81 % | no |
| `PREFP` / `PREFN` | 33.25 | 31.44 | 5.45 % | no |
| `SA` / `SB` | 40.99 | 43.81 | 6.44 % | no |

`LP`/`LN` and `OUTP`/`OUTN` miss the 2 % of the issue although their own wires are mirror images, so the difference lies in their neighbours, which are not all mirrored: `OUTP` has 1.67 fF to `LPB` where `OUTN` has 0.58 fF to `LNB`.

### Area

The outer ring measures 68.0 um by 47.0 um (the LEF's size), and `signoff run` gives 3215.5 um2 for the drawn cell (`comparator.area_um2`), against the 1500 um2 row. The booster's larger capacitor and driver and the gate equalisers made the top rows 4.4 um wider than the first drawn version, and the native gate equalisers and `XC6` the middle row 1.3 um wider again. Every finger is its own generated cell, so the forty 1/1 tail fingers stand at a 2.2 um pitch (two blocks of 155 um2) and the quad with its dummies and channel takes 353 um2. The clock and bias blocks, which are not mirrored, stand at both ends of the top rows and set the width, while the corners beside the tails stay empty. Fingers that share their diffusion and a tighter table are the way to the row; the area row stays open.

### Extraction and the simulated netlist

- Sign-off extracts capacitance only (`parasitics = "c"`). With `"rc"` the extraction runs and LVS passes, but on the first floorplan of this issue (2726 um2) Magic's netlist held 7753 resistors, 2753 of them above 1 MOhm, in meshes over nets such as `IBIAS` and `VDD`, and `signoff sim` of the `current` testbench at tt had not finished after 26.5 minutes of processor time, against 67 s with `"c"`. That puts the whole run far past the 60-minute CI limit on two cores, so `"c"` is kept, as the README says.
- The testbenches simulate `build/extracted/comparator_merged.spice` (`extracted` in `signoff/comparator.toml`): Magic's netlist with the parallel fingers of each device joined into one instance `m=N mult=N` by `python3 -m niaset.fingers` (159 fingers into 80 devices), every wiring capacitance kept. It runs about twice as fast: on the layout of commit da7f2fb, `signoff sim` of `offset` at tt took 51.8 s against 93.7 s on Magic's own netlist, and `kickback` at tt 126 s against 230 s. The kickback agrees (30.58 against 30.56 mV), but the `offset` thresholds at tt differ by up to 5.8 mV (-25.4 to +1.7 mV joined, -19.6 to +3.6 mV on Magic's own). With the latch stalling near threshold after extraction (see the delay below), the threshold is set by small transient imbalances, so both netlists carry that uncertainty; it is an open finding, not a check.

### Figures after extraction

From `signoff run signoff/comparator.toml` on the tree of commit fc6006f, every testbench on the extracted, finger-joined netlist, 40 samples for `offset_mc`.

| Corner | `offset` (mV), one input held for two cycles from rest, +75 +225 +375 -75 -225 -375 | `memory` (mV), right after a full-scale input of the other sign, from rest | `memory_clocked` (mV), the same with the clock running and the inputs held | `GR` at the judged `CLK` rises (V) | `cm`, values found (of 12) | `kickback` (mV), held from 0.5 ns before the `CLK` rise | Held from the `CLK` rise (mV) | Held from 0.3 ns after it (mV) | `current` (uA) |
|---|---|---|---|---|---|---|---|---|---|
| `tt` | -10.3 -13.3 -16.3 -7.9 -6.8 -6.4 | -18.2 to -4.1 | -18.9 to +0.2 | 0.935 to 0.949 | 6 | 32.0 | 12.33 | 3.25 | 341 to 345 |
| `ss_lv_cold` | -5.1 -8.1 -9.0 -2.4 -1.0 -0.6 | -25.2 to +11.1 | -28.7 to +10.0 | 1.012 to 1.053 | 2 | 46.6 | 13.74 | 3.28 | 273 to 276 |
| `ss_lv_hot` | -9.7 -11.3 -12.6 -8.0 -6.2 -4.7 | -24.4 to +8.0 | -15.8 to +27.9 | 0.778 to 0.799 | 2 | 60.0 | 13.43 | 3.64 | 340 to 344 |
| `ff_hv_cold` | -9.9 -11.2 -13.7 -9.0 -8.2 -7.7 | -13.5 to -8.4 | -14.3 to -8.0 | 1.044 to 1.054 | 9 | 25.2 | 15.58 | 2.62 | 355 to 365 |
| `ff_hv_hot` | -10.4 -11.5 -13.1 -9.9 -10.0 -10.8 | -12.3 to -6.8 | -24.4 to +3.7 | 0.771 to 0.784 | 11 | 42.1 | 11.51 | 4.00 | 471 to 481 |
| `sf_lv_cold` | -11.7 -16.3 -21.0 -9.1 -5.7 -3.3 | -22.9 to -2.1 | -23.2 to -4.5 | 1.070 to 1.092 | 2 | 29.2 | 13.74 | 3.58 | 268 to 273 |
| `fs_hv_hot` | -12.9 -13.6 -5.4 -12.3 -12.3 -15.1 | -24.8 to +10.7 | -31.4 to +18.9 | 0.725 to 0.745 | 4 | 32.8 | 9.88 | 4.83 | 499 to 514 |
| Limit | ±5 | ±75 | ±75 | none | ±3 | 5 | 5 | 5 | 150 |

| Row | After extraction | Limit |
|---|---|---|
| `offset_sigma_*`, 40 samples at tt | 10.78, 11.93 mV at +75, +225 mV, and at +375 mV no value for one sample (14.03 mV over the other 39); 10.53, 11.51, 14.79 mV at -75, -225, -375 mV | 6 mV |
| `decision_delay` | no decision within the compare phase 1 mV either side of the threshold at either corner | 1.2 ns |
| `device_voltage`, every corner | 1.607 to 1.745 V, met, the highest at `ss_lv_cold` | 1.8 V |
| `area` | 3215.5 um2 | 1500 um2 |

- Memory. With the clock running, a decision right after a full-scale input of the other sign is right 31.4 mV from the threshold at every corner (`memory_clocked`), and 25.2 mV from rest (`memory`). The thresholds after a full-scale input of either sign differ by at most 26.2 mV from rest (`vmem_mv`, `ss_lv_hot`), where the input gates keep up to 7.1 mV of their difference at the `CLK` rise. `GS` stays at 1.43 to 1.57 V while `CLK` is low. At `ss_lv_hot` the input plates are short of the input by up to 220 mV at the `CLK` rise (`vplate_err_mv`).
- With the clock running and the inputs held, the mean of the two thresholds at a level grows with the level at the hot corners: at `fs_hv_hot` it runs from -25.6 mV at -375 mV to +12.3 mV at +375 mV, because the held inputs lose charge to their plates (see the circuit notes).
- The `offset` thresholds are those of one input held for two cycles from rest. Their cause was not analysed on this layout. Against the layout of commit 1641417 they moved by -24.3 to +4.7 mV, most at `sf_lv_cold` and +375 mV, and they now miss the row at every corner.
- Kickback. With the hold of the specification's row, from 0.5 ns before the `CLK` rise, the plates are still moving when the hold starts at the slow corners, and the kickback grows with the input, up to 60.0 mV at `ss_lv_hot` for a ±600 mV input. With the hold from the 50 % point of the `CLK` rise, where the stage's hold starts, it is 9.88 to 15.58 mV (`kickback_at_rise`, open), and from 0.3 ns after it 2.62 to 4.83 mV (`kickback_late`, met). The nMOS switches stay on until `GS` has fallen below 0.6 V, 85 ps after the 50 % point at `ff_hv_cold` and 156 ps at `ss_lv_cold`, while the plates are still short of the inputs, and the held node charges its plate through them; the wire of `INP` couples 0.64 fF to `CLKE`, which falls just after the `CLK` rise, and that of `INN` 0.72 fF to `CLK`. The row stays open: three attempts with a faster `GS` pull-down, resized switches and routing rules that keep the input, plate and gate wires off the clock, latch and output wires came to 3.9 to 5.6 mV at best, but each broke the late hold or worsened a listed miss by more than a tenth (commit message of commit 5b68971). The `GS` times come from single transients of the same testbench on the netlist of commit dc7553a, outside signoff; the layout of commit fc6006f differs from that one only in the ring of the native block.
- Delay. The wiring on `DX`/`DY` (49.5 and 49.8 fF) and on `LP`/`LN` (19.8 and 20.3 fF) slows the preamplifier and the second stage that already took 1.489 ns on the schematic at `ss_lv_hot`; the cut stops `DX`/`DY` at 0.59 to 0.60 V (`ss_lv_cold`) and 0.56 to 0.57 V (`ss_lv_hot`). Near the threshold the latch stalls, so whether a decision comes within the compare phase at 1 mV from the threshold moves with small changes of the threshold.
- Current. Against the layout of commit 1641417 it rose by 8 to 32 uA, most at `fs_hv_hot`: `XC6` charges `CLKE` and the gates of the native equalisers every cycle.
- The narrowed input device of the `narrow_input_device` fault is drawn, extracted and simulated (its build runs `make netlist layout extract` in a copy), but `offset_systematic` fails without it, so signoff reports that it catches nothing, and it stands in `signoff/pending`.

## Attempts

Every attempt below is a sizing file in `studies/comparator_v1/attempts/`, and `make -f studies/comparator_v1/Makefile ATTEMPT=NAME CASE` runs it (cases `offset`, `cm`, `kickback`, `delay`, `current`, `offset_mc` and `stress`, at the corners given in the Makefile). Unless a row says otherwise, the figures were made with `signoff sim` on the schematic, through a configuration equal to `studies/comparator_v1/attempts.toml`. Attempts os1 to os4, cm1 to cm6 and cur1 to cur8 used the testbenches of commit b154de1. Attempts m1 to m3, f2 to f4 and kb1 to kb5 used those of commit 9283b18, whose `offset`, `offset_mc` and `cm` searches take a 50 ps step, which moves a threshold by 0.32 mV at most, and whose `kickback` prints the same binding figure. Sigma figures marked "seed 11" use `--samples 20 --seed 11` and are about 10 % lower than those of the fixed seeds of `signoff run` for the same sizing. In these tables "version 1" is the sizing of commit 821e6ef, before the booster was resized and the gate equalisers were added.

### Offset sigma and delay

The second stage sets the sigma. A 10 mV step in series with one gate moved the threshold at +75 mV by 15.9 mV for a quad device, 10.7 mV for a hold device and 12.5 mV for a cross-coupled pMOS once the gates reset to `GR` (17.5, 13.3 to 14.5 and 14 to 15 mV with the gates reset to `VDD`). With the kit's mismatch of each size (`nfet_01v8` 4/0.15 6.2 mV, `pfet_01v8_lvt` 12/0.35 4.0 mV, quad 1.1 mV of VGS sigma), that gives about 3.5 mV from the quad, 9.3 mV from the two hold devices and 7.1 mV from the two pMOS. These sensitivities and sigmas come from scratch decks that are not kept.

| Attempt | Change | Sigma, +75 to -375 mV | Delay `ss_lv_cold` / `ss_lv_hot` (ns) |
|---|---|---|---|
| front end B (`designs/front_end_b.json`) | | 13.24 to 14.47 mV, 40 samples | 1.164 to 1.177 / 1.490 to 1.513 |
| os1 | gates reset to `GR` | 8.98 mV at +75 mV only, 10 samples of a scratch deck | 1.166 / 1.499, scratch deck |
| os2 | os1, cross-coupled pMOS 6/0.35, natives 1/0.5 | 7.73 mV, same scratch deck | 1.147 / 1.586, scratch deck |
| os3 | os1, quad 10/0.5 x4, cut 6/0.15, tails 20:1, hold devices 8/0.15, `XC3`/`XC4` 2/4 | 7.63 to 7.94 mV, seed 11 | 1.156 to 1.169 / 1.431 to 1.462 |
| os4 | os3 with hold devices 8/0.35 | 7.63 to 8.00 mV, seed 11 | 1.167 to 1.179 / 1.446 to 1.469 |
| version 1 | os3 with the booster clamp | 8.20 to 9.39 mV, 40 samples | 1.158 to 1.177 / 1.442 to 1.478 |
| f3 | version 1 with the gates reset to `VDD` | 7.28 to 10.05 mV, 20 samples | not run |

- The hold devices stop setting the sigma once they are 8 um wide: os4, with about half the hold mismatch of os3, gives the same sigma within 0.1 mV. The two cross-coupled pMOS (about 7 mV) and the quad (about 3.5 mV) remain.
- A longer pMOS lowers its mismatch but stalls the regeneration: 12/0.7 gave no decision within the compare phase at either ss corner, and 15/0.45 cost 0.29 ns. A wider one raises its gain as fast as it lowers its mismatch. Wider hold devices load `DX` and `DY` (8/0.15 instead of 4/0.15 cost 0.12 ns at `ss_lv_hot` on os1).
- A wider quad at the same area (10/0.5 x4 instead of 5/1 x4) raised the gain at no cost in delay. A larger quad loads `DX`, `DY` and the gates and costs delay.
- At `ss_lv_hot` the precharge lets go about 0.5 ns after the `CLK` edge, and at 125 °C the hold devices still conduct with `DX` at 0.6 V, so the losing side of the latch sits at 0.3 to 0.5 V for about 0.4 ns. Below about 0.7 V the cut devices throttle the tails just where the holds need `DX` and `DY` to keep falling. Each clock or sizing change found buys 0.04 to 0.09 ns.
- Reaching 5 mV needs the pMOS term halved, so twice the preamplifier gain when the holds release or four times the pMOS area at the same strength. The area route costs more delay than the whole budget, and the gain route (a stop level of `DX` and `DY` lower than the release of the holds with margin at every corner) was not tried. Both rows stay open.

### Common-mode shift

The shift is a gain mismatch between the input pair and the reference pair, proportional to the level, with two causes of opposite sign. At `ss_lv_cold` the plate of a 0.89 V input is still about 57 mV short when `CLK` rises, because the switch has little drive at the top of the range, so the pair with the higher plate loses gain. At `ff_hv_hot` the shorts' gate passes 0.35 V about 110 ps before the resets turn off, so the pair that shares first (the one at 0.5 V) loses part of its difference through the resets. The figures below are the largest shift in mV, with "nan" where a threshold left the ±20 mV window.

| Attempt | Change against front end B | tt | `ss_lv_cold` | `ff_hv_hot` |
|---|---|---|---|---|
| front end B | | 3.05 | nan (14.1 found) | 17.9 |
| cm1 | shorts' gate from a NOR of `CLKB` and `CLKDB`, so the shorts close after the resets open | nan | nan | nan |
| cm2 | resets on `CLK` | 19.1 | nan (15.4 found) | 7.7 |
| cm3 | cm1 with a faster NOR, switches 3/3 um with their bodies on their inputs, booster 5 x 5 um, coupling capacitor 7 x 7 um | nan | nan | nan |
| cm4 | cm3's sampling with front end B's timing, larger shorts' driver | 11.2 | 7.4 | 17.4 |
| cm5 | `XC1` and `XC2` doubled, switches 3/2 um on their inputs, booster 5 x 5 um | 5.7 | nan (13.2 found) | 6.2 |
| cm6 | cm4's sampling with cm5's clock chain | 1.95 | 15.1 | 10.9 |
| f2 | version 1 with cm5's clock chain | nan (17.3 found) | nan (17.0 found) | 8.2 |
| version 1 | | nan (12.6 found) | nan (13.5 found) | 9.6 |
| f3 | version 1 with the gates reset to `VDD` | nan (12.3 found) | nan (14.3 found) | not run |

- Sharing after the resets have opened (cm1, cm3) puts the sharing where `PCH` releases `DX` and `DY`, and the low plate rises before the high one falls, so the quad first sees a transient of the wrong sign. Holding `PCH` and `LEN` back until the sharing is done costs about 130 ps at tt, where the delay row already fails.
- Resets on `CLK` (cm2) remove the race, but the gates then float while `GS` falls, and the switch charge and the shorts' turn-on charge reach the gates.
- Faster sampling needs a stronger switch at the top of the input range, and its gate cannot rise further because `GS` is already at the 1.8 V rating at `ff_hv_cold`.
- The larger tail current and the wider quad of version 1 make the shift larger than in front end B at tt and `ss_lv_cold`. f3 shows that the reset level `GR` is not the cause.
- cm6 gives the smallest shift at tt, but its kickback is 14 to 49 mV and its current 340 uA at `ff_hv_hot`, so it was not taken. The row stays open, and a clock order that shares before the tails turn on without delaying the precharge release has not been found.

### Supply current

| Attempt | Change | tt (uA) | `ff_hv_hot` (uA) | Delay `ss_lv_cold` / `ss_lv_hot` (ns) |
|---|---|---|---|---|
| front end B | | 193.4 to 195.4 | 292.1 to 292.9 | 1.164 to 1.177 / 1.490 to 1.513 |
| cur1 | gate resets 2/0.35, `XC2` 3/6 | 171.7 to 174.1 | 254.3 to 256.6 | 1.168 to 1.180 / 1.467 to 1.513 |
| cur2 | cur1, hold devices 1/0.15 | 155.7 to 156.8 | 236.3 to 237.2 | 1.172 to 1.179 / 1.444 to 1.500 |
| cur3 | cur2, second-stage tail x4, `XC5` 1.5/3 | 141.8 to 142.7 | 212.5 to 213.0 | 1.206 to 1.214 / 1.545 to 1.557 |
| cur4 | cur3, precharge 2/0.35 and equaliser 1/0.35, `XC3`/`XC4` 0.5/1 | 133.2 to 134.2 | 201.1 to 201.8 | 1.192 to 1.198 / 1.541 to 1.573 |
| cur5 | cur4, natives 0.42/0.8, booster clamp | 130.7 to 131.7 | 199.2 to 200.3 | 1.358 to 1.373 / 1.495 to 1.571 |
| cur6 | cur4, gate resets 1/0.35, booster clamp | 131.4 to 132.0 | 200.7 to 201.6 | 1.204 to 1.211 / 1.585 to 1.627 |
| cur7 | cur4, booster clamp | 132.8 to 133.8 | 202.8 to 203.8 | 1.196 to 1.206 / 1.556 to 1.596 |
| cur8 | cur7 with hold devices 2/0.15 | 136.4 to 137.8 | 201.9 to 202.8 | 1.153 to 1.166 / 1.509 to 1.545 |
| m1 | cur8 with os3's `GR` reset and quad | not run | 215.8 to 216.0 | 1.160 to 1.170 / 1.516 to 1.540 |
| m2 | m1 with hold devices 4/0.15 | not run | 235.1 to 235.8 | 1.204 to 1.221 / 1.618 to 1.656 |
| m3 | m1 with os3's hold devices, cut and tails | not run | 250.1 to 250.6 | 1.228 to 1.244 / 1.548 to 1.573 |

cur7 moved the systematic offset to 2.5 mV at `fs_hv_hot`, which its 1 um hold devices cause, and cur8 restores 2 um. cur8 reaches 207 uA at `fs_hv_hot`, its worst corner. The current cuts cost offset sigma: with 20 samples of the fixed seeds, m1 gave 21.0 to 24.7 mV (two samples a level outside the ±50 mV window), m2 12.8 to 13.9 mV and m3 11.0 to 11.9 mV, against 8.2 to 9.4 mV for version 1 with 40, so version 1 keeps os3's second stage and pays 311 uA at `ff_hv_hot` and 361 uA at `fs_hv_hot`. The remaining second-stage charge is set by the time that `DX` and `DY` need to fall with the holds fully on, and by the leakage of the natives and the pMOS at 125 °C. We think that 120 uA needs a second stage that switches off once an output has risen, or one whose pull-down is released by a threshold device on `DX` and `DY` rather than through the holds. Foot switches gated by the output buffers (both feet open in the common-mode rise of `LP` and `LN`, and both outputs end high), foot switches with their own high-threshold drivers (1.39 and 1.91 ns), regular-threshold cut devices (the second-stage tail rises from 101 to 149 uA) and a regular-threshold cross-coupled pMOS (about 2 ns at `ff_hv_hot`) were tried on scratch netlists and not kept. The row stays open.

### Device voltage

Front end B takes `MBNS` (drain to source) and the switch gate to body to 1.925 V at `ff_hv_cold`, just after the `CLK` rise. str1 (booster capacitor 2.5 x 2.5 um) gave 1.758 V but left the 0.89 V plate at 0.720 V after one sampling phase at `ss_lv_cold` (0.813 V before), and str2 (a 2/0.35 clamp on `BS`) 1.756 V with the plate at 0.771 V. The clamp, a 1/0.35 pMOS on `GS`, gave 1.784 V on the schematic of version 1 as first drawn, 16 mV under the rating, and cost 0.04 V of `GS` at `ss_lv_cold`. That booster lost most of its lift to the extracted wiring, and the one now drawn is sized for that load (see the circuit notes).

### Kickback

Three terms add up on the held node in front end B. The native shorts, with their gates at 0 V, still pass 24.6 uA at `ff_hv_hot` between plates at 0.8 and 0.2 V, so once the testbench holds the inputs the 200 fF nodes supply that current and drift by 36 mV before the `CLK` rise. At `ss_lv_cold` the shorts' gate falls below 0.2 V only 528 ps after the `CLK` fall, and the plate of a 1.0 V input is still about 125 mV short at the hold start, because the boosted nMOS is off there and the 1/0.35 pMOS gives 13.7 kOhm. And the switches release their channel charge at the `CLK` rise, about 3 mV even with equal inputs. Figures are the largest `vkick_mv` over the 45 cases of a corner.

| Attempt | Change against front end B | tt | `ss_lv_cold` | `ff_hv_hot` |
|---|---|---|---|---|
| front end B | | 14.2 | 27.2 | 38.5 |
| kb1 | each short made of 24 natives of 0.42/0.8, which leak 15 times less for the same on current | 14.5 | 26.8 | 9.1 |
| kb2 | kb1, shorts' gate released early by an inverter from `CLK`, switch pMOS 2/0.35, coupling capacitor 5 x 5 um, dummies on the input side | 7.6 | 3.9 | 10.9 |
| kb3 | kb2 with the switch pMOS split into a half on `CLK` and a half that opens one stage later, capacitor 4.5 x 4.5 um | 3.5 | 3.7 | 4.8 |
| kb4 | kb3 with a 4 x 4 um capacitor and pMOS about 15 % smaller | 3.2 | 2.9 | 4.4 |
| kb5 | kb4 with 8 natives a short | 3.4 | 2.8 | 4.6 |
| f4 | version 1 with kb1's shorts | 18.7 | 32.0 | 7.5 |
| version 1 | | 13.1 | 27.9 | 35.6 |

- kb4 meets the 5 mV limit at all seven corners (2.9 to 4.7 mV), but its common-mode shift reaches 18.4 mV at tt and every threshold at 0.7 V is lost at `ss_lv_cold`, and it decides in 1.24 ns at `ss_lv_cold` and 1.61 ns at `ss_lv_hot`. The small coupling capacitor leaves the quad a smaller share of the input, and the half of the switch charge that lands on the plate side, where the dummies do nothing, moves a 16 um2 plate by tens of millivolts and differs between the input and reference pairs. kb5 shows that the larger shorts explain only part of it.
- What remains in kb4 is switch charge at the `CLK` rise, not residue: the plates are within 11 mV at `ss_lv_cold` and within 1 mV elsewhere at the hold start, and three charge events land 20 to 60 ps apart instead of cancelling (+4.4 mV at 6.54 ns on a 1.0 V input at `ff_hv_hot`, -4.4 mV on a 0.2 V input at `sf_lv_cold`). The inputs end the hold within 1.4 mV of where they started.
- f4 takes the leakage term out of version 1 at `ff_hv_hot`, but the slower shorts cost 0.03 ns at `ss_lv_cold` (1.209 to 1.215 ns, past the 1.2 ns limit), raise the kickback at tt and `ss_lv_cold`, and lose more common-mode thresholds (ten of twelve at `ss_lv_cold`), so it was not taken.
- The path we see is kb4's shorts, early release and split pMOS with the 9 x 9 um capacitor of version 1, and dummies on the plate side as well, which was not simulated. The row stays open.

## Version 0

Version 0 (`designs/comparator_v0.json`) moved the outer plates from the inputs to `VCM` at compare and used a StrongARM latch on a six-inverter delay. It made no decision at `ss_lv_cold`, its offset sigma was 13 to 15 mV, and after extraction its latch clock lagged by 1.7 ns. Its figures, causes and latch attempts are in this note at commit b154de1. The layout generator of this version draws version 1 only; the version 0 layout is at that commit.
