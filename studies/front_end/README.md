# Front-end study

Two candidate front ends of the comparator are compared on the hardest cases of the specification. Each candidate is a sizing file (`designs/front_end_a.json`, `designs/front_end_b.json`), netlisted to `build/studies/front_end_X/comparator.spice` and simulated on the schematic with `signoff sim`. The configurations `front_end_a.toml` and `front_end_b.toml` include the locked limits and list the six project testbenches, the stress testbench and the study deck below. They are kept out of `signoff/`, so CI never runs them.

## Running

From the project root:

    make -f studies/front_end/Makefile netlist-a cases-a
    make -f studies/front_end/Makefile netlist-b cases-b

Each case is written to its own folder `build/niaset/study_X_<case>/`, with the table of rows in `spec/table.md` and every run's deck and log under `spec/<bench>/<corner>/`. A missed row makes `signoff sim` exit 1, so the Makefile goes on with the next case and the tables are read at the end.

| Case | Testbench | Corners |
|---|---|---|
| offset | `benches/offset.sp` | all seven |
| cm | `benches/cm.sp` | tt, ss_lv_cold, ff_hv_hot |
| kickback | `studies/front_end/kickback_inputs.sp` | ss_lv_cold, ff_hv_cold, fs_hv_hot |
| delay | `benches/delay.sp` | ss_lv_cold, ss_lv_hot |
| current | `benches/current.sp` | ff_hv_hot, tt |
| offset_mc | `benches/offset_mc.sp`, 20 samples, seed 11 | tt |
| stress | `benches/stress.sp` | ff_hv_cold |

The systematic offset is run at every corner because the other figures are read against it.

## Study testbenches

`kickback_inputs.sp` holds each input on 200 fF, as `benches/kickback.sp` does, but at full-scale and equal inputs (INP, INN of 0.89/0.31, 0.6/0.6 and 0.31/0.89 V) and at references of +375, +75 and -375 mV. Every case is run twice. `vkick_mv` is the peak single-ended deviation with the hold starting 0.5 ns before the CLK rise, and `vkick_early_mv` is the same with the hold starting 0.3 ns after the rise. Both holds end at the CLK fall (8.525 ns).

`benches/stress.sp`, which the sign-off configuration now runs as well, runs three clock cycles with the inputs at 0.89/0.31, 0.31/0.89 and 0.6/0.6 V and the reference at +375 mV. The time step is held to 2 ps so that the spikes at the clock edges are sampled, and every node is written to `stress.raw` in the run folder. The post script `python3 -m niaset.device_voltage` then reads the comparator from the run's `cells.spice` and the port connections from the `xdut` line of `run.sp`, and prints the largest voltage across any two terminals of each MOSFET (gate-source, gate-drain, gate-body, drain-source, drain-body, source-body) and across each MIM capacitor.

| Figure | Devices | Limit |
|---|---|---|
| `vmax_device_1v8_v` | the 1.8 V devices | 1.8 V (row `device_voltage`) |
| `vmax_device_v` | every MOSFET and MIM capacitor | none |

The native nfet_03v3_nvt and the MIM capacitor are rated higher than 1.8 V, so they only enter `vmax_device_v`. The worst device, its terminal pair and the time are printed on comment lines in `post.log`, followed by every 1.8 V device that is over 1.8 V. The script stops with an error, and prints no figure, when a file is missing or damaged, a device line cannot be read, a net has no waveform or a value is not a number.

Signoff does not check voltages across devices, so this check is the project's own.

## Run times

Measured with `-j 4` on the 8-core machine while other jobs shared it, on the committed v0 netlist (`cells/comparator.spice`), which decides in every case. A candidate whose threshold search stops at the window edges runs much faster.

| Case | Wall time |
|---|---|
| offset | 298 s |
| cm | 189 s |
| kickback | 29 s |
| delay | 102 s |
| current | 35 s |
| offset_mc | 577 s |
| stress | 13 s, of which the post script takes about 1 s |
| whole `cases-X` | about 21 min |

The stress run leaves a 13 MB `stress.raw` in its run folder.
