# Comparator front-end study

Version 1 of the comparator keeps the preamplifier and the latch of the architecture (a crossed input and reference quad on clocked tails with a tail cut, and a double-tail second stage regenerating on native devices) and needed a front end that brings the four inputs onto the quad's gates. Two front ends were built on the same core and run on the cases that broke earlier versions. Front end B, plate sampling with common-mode removal, is chosen, and `designs/comparator_v1.json` is `designs/front_end_b.json` unchanged.

Neither candidate meets every target yet. The choice rests on the common-mode row, which front end A misses several times over for a structural reason, while most of what B misses is set by the shared core and by sizes.

## Shared core

Both candidates are built on the same preamplifier and latch, which was reworked during the study. The table gives the core as it stands in `designs/front_end_b.json`. `designs/front_end_a.json` differs in five places: its quad is 2.5/1 x4 with each pair's bodies on its own source, its tails are 16:1 and switched by its lift, its second-stage tail has 16 fingers, its first buffer inverters are 2/1, and it has no equaliser. Attempt A15 below puts B's equaliser, second-stage tail and buffers into A.

| Part | Devices | Note |
|---|---|---|
| Tails | 12:1 mirrors from `IBIAS` (1/1), switched by `CLK` | about 120 uA a tail while on |
| Tail cut | two series `nfet_01v8_lvt` 2/0.15 per branch, gated by `DX` and `DY`, two branches per tail with opposite stacking | see finding S1 |
| Quad | `nfet_01v8_lvt` 5/1 x4 each, `INP`/`REFP` on tail A, `INN`/`REFN` on tail B, drains crossed | |
| Precharge | `pfet_01v8_lvt` 3/0.35 on `DX` and `DY`, plus a 3/0.35 equaliser between them, released by `PCH` | the equaliser is part of finding S2 |
| Second stage | pMOS tail 2/0.35 x8 on `LEN`, cross-coupled pMOS 12/0.35, cross-coupled `nfet_03v3_nvt` 0.7/0.6, hold devices `nfet_01v8` 4/0.15, resets on `CLKB` | the holds use the higher threshold of `nfet_01v8` so that they release above the cut level (review V3) |
| Buffers | two inverters on each of `LP` and `LN` | |

The hold devices of the second stage are `nfet_01v8` rather than `nfet_01v8_lvt`. Their threshold lies 0.12 to 0.25 V above that of the `nfet_01v8_lvt` cut devices of the same L 0.15 um (operating points at VDS 0.6 V at tt, and at ss and ff at -40 and 125 °C), so they release while the cut still holds `DX` and `DY` above the quad's triode edge. The native cross-coupled pair is 0.7/0.6, which is a compromise between `ss_lv_cold`, where the natives carry the regeneration, and `ss_lv_hot`, where their negative threshold keeps them in triode and lowers the loop gain.

## Candidates

### A: gate sampling with a lift

Each input reaches its gate node through an `nfet_01v8_lvt` 3/0.15 switch whose body is the input itself, in an isolated p-well, beside a 1/0.15 nMOS and a 1/0.35 pMOS dummy on the input (gates on `CLKD`) that take back part of the switch's turn-off charge. Each gate node has a 9 um x 9 um MIM capacitor (162 fF) to the lift node `LIFT` and a 5.5 um x 5.5 um MIM capacitor (60.5 fF) to `VSS`, and the quad is 2.5/1 x4, half the core's size. Each pair's bodies sit on its own source (`SA`, `SB`) in an isolated p-well (review V1).

- When `CLK` rises, the booster node `GS` is pulled low by an nMOS on `CLK` itself (87 to 114 ps after `CLK`), `LIFT` = NAND(`CLKB`, `CLKBD`) rises 193 to 303 ps after `CLK` and also turns the tails on, `LEN` falls from NAND(`CLK`, `LIFT`), and `PCH` rises after the lift (341 to 585 ps).
- When `CLK` falls, `PCH` falls first, `LIFT` falls once `CLKBD` has risen, and the switches close last.
- One booster, a 4.6 um x 4.6 um MIM capacitor kicked by `LIFTB`, drives the four switch gates through two series pMOS gated by `LIFT` and `CLK`.
- The capacitor to `VSS` anchors the floating gates. With a small lift capacitor against the quad's gate capacitance, each gate follows its source down when the tail turns on, and the lower pair passed 21 % less of its tail charge (37.9 against 30.1 fC at tt), so the pairs no longer cancel a common-mode move. Anchoring enough for ±1.5 mV with a full-supply lift lifts the gates by 0.9 to 1 V, above the 1.8 V rating, and the capacitor to `VSS` brings the lift back to 0.65 to 0.75 V.

### B: plate sampling with common-mode removal

Each input reaches the outer plate of its own 9 um x 9 um MIM capacitor (about 162 fF) through a transmission gate, a boosted `nfet_01v8_lvt` 1/0.15 beside a `pfet_01v8_lvt` 1/0.35, and the gate side is reset to `VDD` by a `pfet_01v8_lvt` 8/0.35 while `CLK` is low. When `CLK` rises the input switches open at once (the nMOS booster is discharged by `CLK` and the pMOS gate is `CLK`), the gate resets open two inverters later, and a native `nfet_03v3_nvt` 4/0.5 between the `INP` and `INN` plates (and one between the `REFP` and `REFN` plates) shares their charge. Each gate then moves by minus a times half its own pair's difference, with a about 0.57 (measured from the offset sensitivity below), and neither common mode reaches the quad. The precharge is released four inverters after `CLK`, once the plates have shared.

- The natives need no booster, because their threshold is -0.05 to -0.36 V over the corners (1/0.5 at VDS 0.6 V). Their gate driver, an inverter 0.42/2 fed from `CLKB`, races the resets' `CLKD`. At `ss_lv_hot` the shorts' gate is at 0.44 V while `CLKD` is still at 0.21 V, so part of the sharing happens while the resets still hold the gates (attempt B14).
- The input switches' gate booster is one MIM capacitor of 3 um x 3 um on `CLKB`, with its own n-well on `BS`.
- `VCM` feeds two small keepers (0.42/1) that hold the tail nodes while `CLK` is low.

## Results

B was run with `make -f studies/front_end/Makefile cases-b` at commit 14e57fa (`designs/front_end_b.json`). A was run with `make -f studies/front_end/Makefile cases-a JOBS=6` at commit 72af165 (`designs/front_end_a.json`). Every figure below is on the schematic.

| Case | Corners | Target | A | B |
|---|---|---|---|---|
| systematic offset, six levels | all seven | within ±2 mV | 0.012 to 0.62 mV | -0.013 to 0.28 mV |
| common-mode shift at ±75 mV | tt | within ±1.5 mV | -11.0 to 11.0 mV | -0.86 to 0.86 mV |
| common-mode shift at ±375 mV | tt | within ±1.5 mV | none at 0.5 or 0.7 V (beyond ±20 mV) | -3.05 to 3.05 mV |
| common-mode shift at ±75 mV | `ss_lv_cold` | within ±1.5 mV | -13.2 to 13.2 mV | -3.83 to 3.83 mV |
| common-mode shift at ±375 mV | `ss_lv_cold` | within ±1.5 mV | -15.1 to 15.1 mV, none at 0.7 V | -11.2 to 11.2 mV, none at 0.7 V (beyond ±20 mV) |
| common-mode shift at ±75 mV | `ff_hv_hot` | within ±1.5 mV | -5.9 to 5.9 mV | -1.64 to 1.64 mV |
| common-mode shift at ±375 mV | `ff_hv_hot` | within ±1.5 mV | none at 0.5 or 0.7 V | -17.9 to 17.9 mV |
| kickback, inputs 0.89/0.31 V | `ss_lv_cold`, `ff_hv_cold`, `fs_hv_hot` | at most 3 mV | 22.3 to 23.5, 10.4 to 12.2, 29.7 to 31.1 mV | 23.4 to 24.0, 5.3 to 5.4, 14.1 to 14.2 mV |
| kickback, inputs 0.6/0.6 V | same | at most 3 mV | 25.1 to 25.7, 6.6, 9.4 to 9.6 mV | 4.9 to 5.0, 3.6, 3.1 to 3.2 mV |
| kickback with the hold from 0.3 ns after the `CLK` rise | same | printed | 0.45 to 3.7 mV | 0.11 to 1.02 mV |
| decision delay at 1 mV, ±75 and ±375 mV | `ss_lv_cold` | at most 1.05 ns | 1.36 to 1.39 ns | 1.16 to 1.18 ns |
| decision delay at 1 mV, ±75 and ±375 mV | `ss_lv_hot` | at most 1.05 ns | 1.51 to 1.54 ns | 1.49 to 1.51 ns |
| supply current | tt | at most 120 uA | 322 to 330 uA | 193 to 195 uA |
| supply current | `ff_hv_hot` | at most 120 uA | 443 to 451 uA | 292 to 293 uA |
| offset sigma, 20 samples, seed 11 | tt | at most 5 mV | 10.2 to 14.6 mV | 18.3 to 20.1 mV |
| highest voltage across a 1.8 V device | `ff_hv_cold` | at most 1.8 V | 1.72 V (`MBOD`, gate to drain, in the lift's booster) | 1.925 V (`MBNS` drain-source and the nMOS input switches gate-body, on the booster node `GS`) |

## Why B misses what it misses

- **Common mode at ±225 and ±375 mV.** The shorts' channel charge depends on each pair's common mode, so after the transfer the two input gates sit a few mV away from the two reference gates (4 mV at tt for a 100 mV move, from a probe of the gate voltages). The crossed drains cancel such a shift only while both pairs have the same transconductance, and at ±375 mV the pairs' gates sit a x 375 mV apart. A smaller short lowers the charge (10/0.5 to 4/0.5 took tt from 14 to 3 mV) but a 1/0.5 short does not finish sharing before `PCH`. The next steps are a charge-matched dummy on each plate and a short that is strong without a large channel, or a pair transconductance that depends less on its level.
- **Kickback.** With the hold starting 0.5 ns before the `CLK` rise, the `INP` plate at 0.89 V is still 96 mV below its input when the hold starts at `ss_lv_cold` (probe of the held node), because the boosted nMOS has almost no overdrive there and the 1/0.35 pMOS alone has a time constant of several ns on 170 fF. The plate then draws charge from the held 200 fF. A 4/0.35 pMOS took the worst case from 24 to 15 mV, and a 2 um nMOS made it worse (26 mV), since the nMOS adds turn-off charge. With the hold starting after the switches open, every case stays under 1.1 mV, so the turn-off charge itself is small. The switch needs a low resistance at 0.89 V without more channel charge, for example an nMOS whose body follows its input in an isolated p-well.
- **Offset sigma.** A 10 mV step in series with one gate (tt, `offset` bench) moved the threshold by 17.1 to 18.5 mV for a quad device, 13.3 to 14.5 mV for a hold device, 14.0 to 15.1 mV for a cross-coupled pMOS and 0.7 mV for a native. The quad alone gives about 4.4 mV, and the hold devices (0.6 um2 each) and the cross-coupled pMOS dominate, because the second stage decides before the preamplifier has gained much. Four times the hold area and twice the pMOS area gave 8.2 to 9.2 mV but slowed the decision to 1.37 to 1.40 ns at `ss_lv_cold` and 1.76 to 1.97 ns at `ss_lv_hot`. B divides every core offset by a, so it needs about 1.75 times the latch area that A needs for the same input-referred figure.
- **Delay and current.** These come from the core. At `ss_lv_hot` the clock chain takes about 0.6 ns to release `PCH` (0.44 V at 7.1 ns against the `CLK` rise at 6.525 ns) and the native pair regenerates slowly, because at 125 °C the natives' threshold is about -0.26 V and they sit in triode at the latch's common mode. A per-part split of `designs/front_end_b.json` at `ff_hv_hot` (a separate supply for each device or group in a scratch copy of the netlist, with the stimulus of the `current` bench) gave 101 uA in the second-stage tail, 50 uA in the precharge and equaliser, 103 uA in the clock inverters (43 uA of them in the `CLKD` driver of the 8 um resets), 15 uA in the output buffers, 3 uA in the booster, about 10 uA of `IBIAS` and 12 uA drawn by `CLK`.
- **Device voltage.** The booster node `GS` peaks at 1.93 V at `ff_hv_cold` when `CLK` rises, above the 1.8 V rating across `MBNS` and across the input nMOS from gate to body. A smaller boost capacitor or a clamp is needed.

## Choice

Front end B is chosen.

- The common-mode row is binding. A misses it by 11 mV at ±75 mV at tt and by more than 20 mV at ±375 mV, even with each pair in its own isolated p-well and its gates anchored by a capacitor to `VSS` (30 to 64 mV before the anchoring). Its pairs carry the whole common-mode move and sit 375 mV apart, and its floating gates follow the sources when the tails turn on, so the cancellation that the crossed drains provide stays incomplete. B removes the input common mode before the quad. What remains is 0.9 mV at ±75 mV and 3.1 mV at ±375 mV at tt, from the shorts' charge, and it grows at the other corners.
- B draws less current: 193 against 322 uA at tt. With B's equaliser, second-stage tail and buffers, A still drew 312 to 319 uA (attempt A15), because its lift driver and its larger gate nodes are recharged every cycle.
- B's kickback is lower at every case but one (full scale at `ss_lv_cold`, 24.0 against 23.5 mV), and its kickback with the late hold is 0.11 to 1.02 mV against A's 0.45 to 3.7 mV. Both miss the target.
- A is better in offset sigma (10.2 to 14.6 against 18.3 to 20.1 mV), because it divides the core's offset by 1 rather than by 0.57, and it stays within 1.8 V at `ff_hv_cold` (1.72 against 1.93 V). B must pay for the first with latch area or preamplifier gain, and needs a lower boost for the second.
- The delays are alike (1.36 to 1.54 ns for A, 1.16 to 1.51 ns for B) and come from the shared core. An earlier A without the anchored gates (c9) decided in 1.30 to 1.33 ns at `ss_lv_hot`.

## Attempts on B

Each attempt below was run on a scratch copy of the netlist, which is not kept, with the same benches (`signoff sim` on the probe configuration, `--schematic`) or a direct ngspice deck at one point. They are listed with what changed against the one before.

| Attempt | Change | Figures | Run |
|---|---|---|---|
| B0 | first build: boosted `nfet_01v8_lvt` shorts, resets on `CLKD`, `PCH` four inverters after `CLK`, cut devices 2/0.15 x2 stacked the same way in both tails, `nfet_01v8_lvt` holds | the output sense was inverted, because plate sampling inverts the signal at the gates; once swapped, the decision took 1.66 to 1.89 ns, and the searches converged where it reached the end of the compare phase | `signoff sim ... delay --corner tt,ss_lv_cold,ss_lv_hot` |
| B1 | holds swapped for the inversion and made `nfet_01v8`, cut devices 4/0.5 x2 stacked in opposite order in the two tails, native shorts 10/0.5, second stage resized on the latch-alone deck below | thresholds moved in proportion to the level: -17.7, -51.5 and -92.9 mV at +75, +225 and +375 mV (tt) | `signoff sim ... offset --corner tt` |
| B2 | cut devices removed (diagnosis only) | 0.18 mV at every level | same |
| B3 | cut devices 1/0.15 | -0.28, -0.77 and -1.26 mV | same |
| B4 | two cut branches per tail with opposite stacking | 0.012 mV at every level (tt); 6 to 11 mV at the three hot corners, because `LEN` one inverter after `CLK` let the latch pre-decide on the transient before the shorts | `signoff sim ... offset` at seven corners |
| B5 | `LEN` three inverters after `CLK`, foot switches under the natives and holds, opened by each side's own buffer | correct sign at every corner, but 11.7 mV at `ff_hv_hot`: the foot switches let both outputs rise | same |
| B6 | foot switches removed | within 0.5 mV at every corner; 184 uA (tt) and 286 uA (`ff_hv_hot`) | `offset`, `current` |
| B7 | current trims (buffer input inverter 1/0.42, second-stage tail halved, larger first inverters) | common-mode shift -7.4 and +12.7 mV at ±75 mV (tt), beyond ±20 mV at ±375 mV and at `ss_lv_cold` | `signoff sim ... cm --corner tt,ss_lv_cold,ff_hv_hot` |
| B8 | resets before the input switches (a third variant of our own, see below) | -4.1 and +7.0 mV at ±75 mV (tt), none at ±375 mV | `cm --corner tt` |
| B9 | `DX`/`DY` equaliser under the precharge | -0.86 and +3.2 mV at ±75 mV, 14.3 mV at ±375 mV (tt); with the resets first, -1.2, +2.3 and 17.1 mV | `cm --corner tt` |
| B10 | native shorts 4/0.5 instead of 10/0.5 (this is `designs/front_end_b.json`) | the table above | `make -f studies/front_end/Makefile cases-b` |
| B11 | native shorts 1/0.5 x2, and 1/0.5 x1 | 0.39, 1.64 and 5.23 mV at ±75, ±225 and ±375 mV (tt); with x1, 6.5 and 14.0 mV, the sharing is not complete at `PCH` | `cm --corner tt` |
| B12 | input pMOS 4/0.35; also nMOS 2/0.15 | kickback at 0.89/0.31 V 15.1 to 15.6 mV (`ss_lv_cold`) and 13.8 mV (`fs_hv_hot`); with the larger nMOS 26.6 and 12.5 mV | `signoff sim ... kickback_inputs` |
| B13 | hold devices 4/0.15 x4, cross-coupled pMOS 12/0.35 x2 | offset sigma 8.2 to 9.2 mV (20 samples, seed 11); delay 1.37 to 1.40 ns (`ss_lv_cold`), 1.76 to 1.97 ns and none at two points (`ss_lv_hot`) | `offset_mc --samples 20 --seed 11`, `delay` |
| B14 | resets 3/0.35, shorts' gate driven four inverters after `CLK` and `PCH` six, so the shorts wait for the resets at every corner | common-mode shift 3.4, 10.2 and 19.8 mV at ±75, ±225 and ±375 mV (tt), delay 1.24 to 1.28 ns (`ss_lv_cold`) and 1.60 to 1.61 ns (`ss_lv_hot`) | `cm --corner tt`, `delay` |
| B15 | resets 3/0.35 instead of 8/0.35, nothing else | delay 1.14 to 1.15 ns (`ss_lv_cold`) and 1.45 to 1.47 ns (`ss_lv_hot`), 269 to 271 uA (`ff_hv_hot`), but a common-mode shift of 2.0, 6.3 and 12.9 mV at ±75, ±225 and ±375 mV (tt), because the weaker resets leave the gates further from `VDD` when they open | `cm --corner tt`, `delay`, `current --corner ff_hv_hot` |

B8 opens the gate resets with `CLK` itself, so the gates are sampled while the plates still sit on their inputs, and the input switches open two inverters later. It gave a smaller common-mode shift before the equaliser and a slightly larger one after it, and it sends the resets' turn-off charge through the plates to the held input. It was not carried further.

A latch alone, driven by ideal `DX`/`DY` ramps, was used to size the second stage (a scratch deck that is not kept, 2 mV between `DX` and `DY` at the end of a 0.25 ns ramp). Wider natives were slower at `ss_lv_hot` (1.15 ns with 4/0.5 against 0.89 ns with 0.7/0.6, from the ramp's start), weaker natives slower at `ss_lv_cold` (0.87 ns with 0.42/0.8), a cross-coupled `nfet_01v8_lvt` pair beside the natives did not help, and delaying `LEN` by 0.05 ns cost 0.05 to 0.08 ns.

## Attempts on A

The A attempts were built from the same core, with the quad's bodies moved to the pair sources and the tail switches moved to `LIFT`. The a- and b-series were built by an earlier clock chain and are given by their figures only. The direct decks (`dly.py`, `thr.py`, `kick.py`, `tl.py`, `maxv.py`) are scratch scripts that are not kept. They use one thread and the testbenches' sources, and the testbench runs used `signoff sim` on a probe configuration.

| Attempt | Change | Figures | Run |
|---|---|---|---|
| a0 | `PCH` four inverters after `CLK`, lift 40 fF, 1/0.15 switches, body on the input | `PCH` 600 ps after `CLK` at tt, wrong sign at -1 mV (tt, +75 mV) | `dly.py tt 75 1` |
| a1 | lift from a NOR of `CLK` and a delayed `CLK`, lift capacitor 72 fF | lift 0.46 to 0.70 V, ∓11.0 mV at ±375 mV (tt), because `GINP` was 61 mV short of `INP` when the switch opened at `ss_lv_cold` | `thr.py` |
| a3 | booster 4.5 um x 4.5 um | booster 1.52 to 1.70 V, 1.84 V peak at `ff_hv_cold`, 221 to 395 uA | `tl.py` |
| a4 to a6 | `LEN` from the lift or from `CLK`, tails on `CLK` | 1.22 to 1.34 ns at `ss_lv_cold`, both outputs high at `ff_hv_hot` for ±1 mV, 299 to 403 uA (`current` bench) | `dly.py`, `current` |
| b1 to b3 | `LEN` = NAND(`CLK`, `PCH`) | correct at `ff_hv_hot`, 1.41 to 1.51 ns at `ss_lv_cold`, 208 to 245 uA at tt | `dly.py` |
| c1 to c9 | the clock chain described above; c8 and c9 add the input dummies | c9: offset within 0.50 mV, delay 1.16 to 1.18 and 1.30 to 1.33 ns, 261 to 263 and 364 to 367 uA, kickback 4.4 to 15.3 mV, common-mode shift beyond ±20 mV at 34 of 36 points, offset sigma 9.2 to 9.9 mV, 1.856 V across the lift's booster device | `signoff sim` testbenches |
| c7 | c9 without the dummies | common-mode shift +50.8 and -28.9 mV at +75 mV (tt) | `thr.py tt 75 0.5 80 12` |
| d1 to f1 | larger lift capacitor, a 3/1 tail mirror, an nMOS pull-up on `LIFT`, less tail current | +35 to +64 mV at +75 mV and 0.5 V (tt) | `thr.py` |
| g2 to g7 | quad halved to 2.5/1 x4 and the lift capacitor raised to 72 to 200 fF | the shift fell from +10.9 to -0.9 mV (tt, +75 mV, 0.5 V), but the gates lifted by about 1 V and went above 1.8 V | `thr.py`, `maxv.py` |
| g11 to g13 | a trim capacitor to `VSS` of 4 to 5.5 um | +7.4 to +9.3 mV at +75 mV, +24.6 mV at +375 mV (g12, tt); g13 at most 1.787 V | `thr.py`, testbenches |
| g14 | g13 with a 12 um pull-down on `LIFT` and a larger `LIFTB` inverter (this is `designs/front_end_a.json`) | the table above | `make -f studies/front_end/Makefile cases-a` |
| A15 | g14 with B's `DX`/`DY` equaliser, a second-stage tail of 8 fingers and first buffer inverters of 1/0.42 | common-mode shift 6.0 and 2.7 mV at ±75 mV, 16.0 and 14.3 mV at ±225 mV, 18.8 mV and beyond ±20 mV at ±375 mV (tt); 312 to 319 uA (tt) and 418 to 425 uA (`ff_hv_hot`) | `signoff sim ... cm --corner tt`, `current --corner tt,ff_hv_hot` on a scratch copy |

## Open for the version 1 schematic

- The core's offset, delay and current, which decide the offset-sigma, delay and current rows for B.
- The shorts' charge at ±375 mV, the input switches' tracking at 0.89 V and the booster's peak at `ff_hv_cold`.
- The race between the resets' `CLKD` and the shorts' gate driver. The ordered chain of B14 did worse at tt, so the order that the plan asks for (resets open before the shorts conduct) still has to be made to pay, and whatever order is kept must hold at every corner after extraction.
