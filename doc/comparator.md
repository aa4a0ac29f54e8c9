# Sub-ADC comparator, v0

The comparator decides whether the stage input `INP - INN` lies above the reference `REFP - REFN`. It follows the comparator of "A 3GSps 12-bit Four-Channel Time-Interleaved Pipelined ADC in 40 nm CMOS Process", section 3.2 and figure 5a: two nMOS pairs, one for the input and one for the reference, a clocked preamplifier that keeps the latch's kickback off the sampled node, and a latch enabled by a delayed clock. The sizes of version 0 are set directly in `designs/comparator_v0.json`, ahead of the sizing tool, and `niaset netlist comparator` writes `cells/comparator.spice` from that file.

Version 0 does not meet its specification yet. The figures are in the last section, the open rows stand in `signoff/pending`, and the causes are given below so that the next version can be sized against them.

## Ports

| Port | Direction | Description |
|---|---|---|
| `CLK` | input | low: sample and reset; high: compare (250 MHz, 50 % duty) |
| `INP`, `INN` | input | sampled stage input, each held on 200 fF in the testbenches |
| `REFP`, `REFN` | input | reference, from a low-impedance source |
| `VCM` | input | 0.6 V common-mode reference |
| `IBIAS` | input | 10 uA sunk into a diode-connected nMOS; the pin sits at 0.71 to 0.79 V over the seven corners (operating points of that device alone, scratch deck), so a source must work up to 0.8 V, which leaves a pMOS mirror 0.34 V at 1.14 V |
| `OUTP`, `OUTN` | output | both low in reset; `OUTP` rises when `INP - INN` exceeds `REFP - REFN` |
| `VDD`, `VSS` | supply | 1.2 V nominal, 1.14 V to 1.26 V |

## Circuit

Each input reaches the preamplifier through a 9 um x 9 um MIM capacitor (162 fF). While `CLK` is low, the outer plate follows its input through a switch, and the gate side is reset to `VDD` by a pMOS switch. When `CLK` rises, the gate reset and the input switch open, and the outer plate moves to `VCM`, so each gate moves by `-a (V - 0.6 V)`. The measured attenuation `a` is 0.60 at tt (60 mV between `GINP` and `GREFP` for 100 mV between `INP` and `REFP`).

- The input switch is an nMOS with a boosted gate in parallel with a pMOS. The `VCM` switch is an nMOS with a boosted gate. Two clock boosters, each a MIM capacitor kicked by a clock phase, lift these gates to about 1.7 V at tt, because at `ss_lv_cold` an nMOS or pMOS with its gate at a rail has almost no drive at 0.6 V.
- The gate sides reset to `VDD` rather than to a replica common mode. A replica stack fed by a pMOS source settles against that source anyway, and `VDD` leaves the tails more headroom at `ss_lv_cold` than any replica level.
- `INP` and `REFP` share one tail, and `INN` and `REFN` the other. The drains are crossed as in figure 5a (`INP` and `REFN` on `DX`, `INN` and `REFP` on `DY`), so each pair is balanced at every threshold and a tail mismatch moves no threshold.
- Each tail is a current source mirrored from `IBIAS` (20 uA) that an integration window turns on from the rise of `CLK` until the latch clock rises. A 5 uA keeper stays on, so the source node stays near its operating point during reset.
- `DX` and `DY` are precharged to `VDD`. They integrate down from the boost of the `VCM` switches until the latch clock rises, then hold, so the latch's input devices keep their drive.
- The latch is a StrongARM: a tail on the delayed latch clock, an input pair on `DX` and `DY`, a cross-coupled nMOS pair on top of it, and a cross-coupled pMOS pair, with the outputs and the internal nodes precharged high. The latch clock is the `VCM` switches' kick delayed by six inverters of 0.84/2.0 um, sized so that the wiring of the layout moves the delay little.

## Sizing estimates

| Quantity | Estimate | Basis |
|---|---|---|
| Quad device gate area | 16 um2 | W = 2 um x 8 fingers, L = 1 um |
| Pair offset sigma | 2.0 mV | AVT of about 8 mV um for a pair's difference, over sqrt(16 um2) |
| Gate-referred offset sigma | 2.8 mV | two pairs, sqrt(2) x 2.0 mV |
| Input-referred offset sigma from the quad | 4.7 mV | 2.8 mV / a, with a = 0.60 |
| Coupling capacitance | 162 fF | 2 fF/um2 x 81 um2 |
| Gate capacitance of a quad device | about 100 fF | 2/3 x 8.5 fF/um2 x 16 um2, plus overlap |
| Channel charge of an input switch | 0.5 fC (nMOS), 0.9 fC (pMOS), of opposite sign | nMOS 1.0 um x 0.15 um at 0.4 V overdrive, pMOS 2.0 um x 0.35 um at 0.15 V, at a 0.6 V input |
| Delay at `ss_lv_cold` | 1.25 ns | 0.6 ns from `CLK` to the boosted `VCM` switch (four gate delays of 0.16 to 0.25 ns at FO4), 0.4 ns of integration, 0.2 ns of regeneration from a 1 mV start, 0.05 ns of output inverter |
| Average current at tt | about 130 uA | f C dV of `DX` and `DY` (2 x 45 fF x 1.2 V), of the four gate nodes after the source kick (4 x 260 fF x 0.1 V) and of the clock logic and boosters (about 200 fC), plus 20 uA standing in `IBIAS` and the keepers |
| Area | about 1330 um2 before routing space | blocks with their rings as placed by the layout generator on an earlier v0 sizing: capacitor array 465 um2, quad 231 um2, tails 211 um2, the rest 423 um2 |
| Redundancy budget | 75 mV | 1.2 V full scale / 16 |

The quad alone meets the 5.0 mV target that the plan sets for the 6 mV row. The latch term was meant to be small behind the preamplifier gain `(gm/ID) a dV / 2`, which is about 2.5 at a 0.4 V drop. Half the difference of the two switch charges is about 0.2 fC, or 1 mV on 200 fF. The delay estimate already misses the 1.2 ns row at `ss_lv_cold` before any wiring, and the area estimate leaves 170 um2 for routing under the 1500 um2 row, which the generated floorplan does not reach.

## Where v0 falls short

- **Offset.** The 40-sample offset sigma is 13 to 15 mV against 6 mV. A 10 mV step on the gate of one device, put in with a series source in a scratch deck on the sizing of commit 6648efc, moved the threshold by 31 mV for a quad device, 15.5 mV for a latch input device and 2 mV for a cross-coupled latch device. The quad term is twice what the attenuation of 0.60 predicts, because the sampling network does not settle (next point), and the latch input term shows a preamplifier gain of only 0.65 at the latch clock.
- **Sampling network.** The input switches and the gate reset switches are too weak. At the start of the hold interval the plates are still 15 to 25 mV from their inputs, and the gates sit up to 45 mV above `VDD`, with a different value on each gate, because the source nodes of the pairs recover slowly after each compare phase and couple into the floating gates. The charge that the plates still draw from the held 200 fF nodes is most of the kickback (6 to 34 mV, growing with the input's distance from `VCM`). The next version needs the input switches under about 1.2 kOhm and the gate reset under about 0.8 kOhm at `ss_lv_cold`, with charge cancellation on the input switches.
- **Latch at the ss corners.** With lvt thresholds of 0.62 to 0.74 V (L from 0.5 to 0.15 um) against a 1.14 V supply, the nMOS and pMOS of a cross-coupled latch are never on together, and the latch stalls near mid-rail. Four latches were simulated on the same front end in scratch decks that are not kept, each with 1 mV of overdrive:
  1. StrongARM on `DX`/`DY` with the preamplifier integrating through the whole compare phase: 1.6 ns at tt, no decision within the 2 ns compare phase at `ss_lv_cold` (the inputs starve once `DX` falls below 0.7 V);
  2. double-tail second stage with outputs precharged low: 1.9 ns at tt, no decision at `ss_lv_cold` (the outputs stall together at 0.55 V);
  3. parallel-input nMOS latch: 1.19 ns at tt and 1.85 to 1.90 ns at `ss_lv_cold`, but the cross-coupled pair decides before the preamplifier has a signal, so 39 of 40 samples fell outside the ±50 mV window;
  4. StrongARM on a preamplifier that holds at the latch clock, the v0 latch: 1.36 to 1.41 ns at tt and the measurable offset above, with no decision within 2 ns for small inputs at `ss_lv_cold` and `ss_lv_hot`.
- **Clock path.** The front end needs four gate delays from `CLK` to the boosted `VCM` switch, and an FO4 inverter of lvt devices takes 160 to 250 ps at `ss_lv_cold`, so about 0.6 ns of the 1.2 ns is spent before the preamplifier sees its signal.
- **Current.** The recharge of `DX`, `DY` and the four gate nodes, the clock drivers and the two boosters take the average current to 167 uA at tt and 220 uA at `ff_hv_hot`.

## Figures on the schematic

Each figure was made on commit 780799d with `signoff sim signoff/comparator.toml BENCH --corner CORNER --schematic`, with `--samples 40` for `offset_mc`. Every testbench runs two clock cycles with the same inputs and judges the second. Commit 7234d81 and the ones before it had `OUTP` and `OUTN` swapped behind the StrongARM latch, which the threshold searches did not notice, so the searches now report no threshold unless `OUTP` wins at the high edge.

| Bench | Corner | Figure | Limit |
|---|---|---|---|
| `offset` (six levels) | tt | 0.01 to 0.13 mV | ±5 mV |
| `offset` | `ff_hv_cold`, `ff_hv_hot` | -0.013 to 0.013 mV | ±5 mV |
| `offset` | `fs_hv_hot` | 0.28 to 0.55 mV | ±5 mV |
| `offset` | `sf_lv_cold` | 0.9 to 2.1 mV | ±5 mV |
| `offset` | `ss_lv_cold` | nan at five levels, 182 mV at the sixth: no decision near the threshold | ±5 mV |
| `offset` | `ss_lv_hot` | nan at one level, 62 to 191 mV at the others | ±5 mV |
| `offset_mc` | tt, 40 samples | sigma 13.4 and 14.7 mV at +225 and +375 mV; one sample outside the window at the other four levels | sigma ≤ 6 mV |
| `cm` | tt, `ss_lv_cold`, `sf_lv_cold` | nan: the threshold moves more than 20 mV for 100 mV of input common mode | ±3 mV |
| `kickback` | tt, 0.5, 0.6 and 0.7 V common mode | 6.5 to 35 mV | ≤ 5 mV |
| `delay` | tt | 1.36 to 1.41 ns | ≤ 1.2 ns |
| `delay` | `ss_lv_cold` | nan: no decision within the compare phase | ≤ 1.2 ns |
| `current` | tt | 167 uA | ≤ 150 uA |
| `current` | `ff_hv_hot` | 220 uA | ≤ 150 uA |

The delay bench was checked once against a waveform dump of an earlier one-cycle version of the same bench: the crossing times of `CLK` and `OUTP` read from the dump gave 1.8866 ns, and the bench printed 1.88656 ns. The current bench was checked against a separate integration of the supply and clock currents of one run (177.91 uA against 177.925 uA, on an earlier netlist), and the kickback bench against a plot of one case (25.13 mV on both, also on an earlier netlist).

## Figures after extraction

The layout passes the kit's DRC (KLayout deck and Magic), LVS with device sizes, and extraction. Its bounding box with the outer ring is 1923 um2 against the 1500 um2 row. The groups and their rings alone take about 1330 um2, so the floorplan cannot reach the row without fewer groups or smaller capacitors.

The figures below come from `bash .ci/run` on a clean clone of commit 780799d, which runs `signoff run signoff/comparator.toml` on the extracted netlist.

| Row | Figure | Limit |
|---|---|---|
| `offset_sigma_*` | no value: in 40 of 40 samples both ends of the ±50 mV window decide alike | ≤ 6 mV |
| `offset_systematic` | no value at any corner | ±5 mV |
| `decision_delay` | no value at `ss_lv_cold` and `ss_lv_hot` | ≤ 1.2 ns |
| `kickback` | 2.7 to 99.7 mV, worst at `ff_hv_hot` | ≤ 5 mV |
| `supply_current` | 236 to 359 uA, worst at `fs_hv_hot` | ≤ 150 uA |
| `cm_offset_shift` | no value at any corner | ±3 mV |
| `area` | 1923 um2 | ≤ 1500 um2 |

A waveform of the extracted netlist of commit 7234d81 at tt (its `offset` deck, with 200 mV of overdrive) shows why nothing decides: the latch clock rises 1.7 ns after `CLK` instead of the 0.67 ns of the schematic, so the second cycle's decision comes after the testbench reads it and the first one spills into the reset phase. The extracted wiring adds 593 fF in all, 20 to 40 fF on each net of the latch clock chain and of the clock logic, and the gate nodes carry 28 to 36 fF each, which also leaves the four attenuations unequal by about 2.5 %. The narrowed input device (`tests/faults/narrow_input_device.patch`) builds, extracts and simulates, but it cannot be caught while `offset_systematic` fails without it.
