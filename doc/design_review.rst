Design review of the comparator plan
====================================

Findings R1 to R10 are those of the design review of the architecture, which were taken into the plan before any design work. Rows C1 to C4 are the cases of a second reading of the plan and the specification. Rows N1 to N4 are faults that the v0 schematic showed in simulation and that change the plan, so they carry the same review. Rows V1 to V5 are the findings of the review of the revised comparator section, and rows S1 to S6 are faults that the front-end study showed and that change the plan. The study's cases, run with ``make -f studies/front_end/Makefile cases-a cases-b`` and reported in ``doc/front_end_study.md``, covered V1 to V5 for the choice, and ``signoff run`` on the version 1 schematic covers them now. Where the covering test belongs to a later part, the row says so. Rows M1 and M2 are faults that the memory testbenches showed after extraction, row K1 one that the kickback testbench showed with the stage's own hold, and row L1 one of the LEF view. Version 1 figures are those of ``doc/comparator.md``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 30 20

   * - ID
     - Failing case
     - Severity
     - Fix, or the reason for none
     - Covered by
   * - R1
     - Pairs on a shared tail at a 0.6 V gate common mode are fully steered at ±375 mV, and at ``ss_lv_cold`` the tail has no headroom.
     - blocks the design
     - Inputs reach the pairs through coupling capacitors. In version 1 the outer plates of each pair are shorted at compare, so neither common mode reaches the quad in the first order, and the gate sides reset to ``GR`` (about 1 V) rather than to a replica ``VCMI`` (see C4). Version 1 decides with the right sense at ±375 mV at every corner. The common-mode row is still open (V1).
     - ``offset`` at ±375 mV and ``cm`` at all seven corners in ``signoff run``, after extraction since version 1 is drawn (figures of both netlists in ``doc/comparator.md``)
   * - R2
     - A preamplifier whose gates sit on the 200 fF node kicks it by 31 to 93 mV.
     - breaks a binding row
     - The sampled node only touches the plate switches. In version 1 the kickback with the hold from 0.3 ns after the ``CLK`` rise is 1.7 mV at most on the schematic and 9.1 mV after extraction (where the output ``OUTP`` couples to the wire of ``INP``), but the binding hold from 0.5 ns before the rise gives 2.2 to 34.1 mV on the schematic and 7.3 to 55.0 mV after extraction, from plates that are still settling (S5). Still open.
     - ``kickback`` row in ``signoff run`` (``vkick_mv``, with ``vkick_early_mv`` printed beside it)
   * - R3
     - An inverter-pair latch at ``ss_lv_cold`` regenerates in weak inversion and takes 1.5 to 2.1 ns.
     - breaks a binding row
     - Version 1 regenerates on native nMOS, whose threshold is near 0 V at ``ss_lv_cold``, in a double-tail second stage released by the preamplifier (N1). On the schematic it decides in 1.19 to 1.21 ns at ``ss_lv_cold`` and takes 1.44 to 1.49 ns at ``ss_lv_hot``, where the hold devices release slowly; after extraction it makes no decision within the compare phase 1 mV from the threshold at ``ss_lv_cold`` and takes 1.89 to 1.92 ns where it decides at ``ss_lv_hot``. Still open.
     - ``decision_delay`` row at ``ss_lv_cold`` and ``ss_lv_hot``
   * - R4
     - The sizing formula applied 2/(WL) to a pair coefficient again, so predictions were 1.41 times the Monte Carlo.
     - breaks a proof
     - Pair-difference coefficients throughout. Not built yet: the fit and the prediction come with ``niaset char`` and ``niaset size``.
     - ``tests/test_mismatch.py`` and the 30 % proof, in later issues
   * - R5
     - W in place of WL hides inside the 30 % Monte Carlo window for L from 0.49 to 1.69 um.
     - breaks a proof
     - Unit test of the prediction at a fixed point. Not built yet (later issue).
     - ``tests/test_prediction.py``, later issue
   * - R6
     - The kit's mismatch scales with ``mult`` and its current with ``m``.
     - breaks a proof
     - Every device is written ``m=N mult=N``.
     - ``tests/test_netlist.py``
   * - R7
     - Views read from a report that every sign-off run empties.
     - breaks CI
     - Views come from the sizing file and Magic only. The LEF is written by ``niaset views comparator`` from the drawn layout, with no sign-off report read; the symbol, the Verilog-A model and the datasheet are not built yet (later issue).
     - ``rebuilt`` in ``signoff run``, later issue
   * - R8
     - CI ran only the comparator's configuration.
     - breaks a binding row
     - ``.ci/run`` runs every configuration in ``signoff/``. The register file's configuration comes with its netlist.
     - ``.ci/run``
   * - R9
     - The CI estimate counted runs instead of transients and ran over 60 minutes.
     - breaks CI
     - Transients and model loads are counted in ``doc/runtime.md``.
     - ``.ci/run`` time, ``doc/runtime.md``
   * - R10
     - A 1.0 ns compare phase was claimed.
     - none
     - Not a fault: 50 % duty at 250 MHz gives 2.0 ns.
     - none needed
   * - C1
     - The register file has no write enable, so the first read-only cycle overwrites a weight, and a same-word read and write is undefined.
     - breaks the block's use
     - Not built yet. ``doc/rf8x8.md`` states the rule (a write enable gating every write wordline, old word on a same-word read), and the case stands in the ``rf8x8:spec`` row of ``signoff/pending``.
     - the register file's pattern bench, later issue
   * - C2
     - Separate tails for the input and the reference pair turn a 1 % tail mismatch into about 4.7 mV at ±375 mV.
     - breaks a binding row
     - Fixed: ``INP`` and ``REFP`` share one tail and ``INN`` and ``REFN`` the other, so each pair is balanced at every threshold.
     - ``offset_mc`` and ``cm`` rows
   * - C3
     - Plate switches at 0.6 V have almost no drive at ``ss_lv_cold``.
     - breaks a binding row
     - Version 1 has no ``VCM`` switch: native shorts, which need no booster, join the plates. The input switches are transmission gates with a boosted nMOS, and a clamp and the booster's size keep it within the 1.8 V rating after extraction (1.781 V at most, ``ss_lv_cold``). The 0.89 V plate still settles slowly at ``ss_lv_cold`` (S5), and the delay, kickback and current rows are open.
     - ``delay``, ``kickback`` and ``current`` rows; ``device_voltage`` row of ``signoff/comparator.toml`` (printed)
   * - C4
     - A ``VCMI`` stack leaves under 0.1 V for its current source at ``ss_lv_cold``, and an ideal ``IBIAS`` hides it.
     - breaks a binding row
     - Fixed by removing the stack: the gate sides reset to ``VDD``. The benches feed ``IBIAS`` from a pMOS mirror, and the pin voltage is given in ``doc/comparator.md``.
     - every bench
   * - N1
     - With lvt thresholds of 0.62 to 0.74 V at ``ss_lv_cold``, Vtn plus Vtp exceeds the 1.14 V supply, so every cross-coupled latch tried (four, listed in ``doc/comparator.md``) stalls near mid-rail and does not resolve 1 mV within the 2 ns compare phase.
     - breaks a binding row
     - Fixed in version 1: the latch regenerates on native ``nfet_03v3_nvt`` devices, and it decides with the right sense at every level and corner on the schematic (systematic offset within 0.23 mV). The delay row is open for the reason given under R3.
     - ``decision_delay`` and ``offset_systematic`` at ``ss_lv_cold``
   * - N2
     - A latch whose cross-coupled pair sits beside its input devices decides before the preamplifier has a signal, so its own mismatch sets the decision and 39 of 40 samples fall outside the ±50 mV search window.
     - breaks a binding row
     - In version 1 the second stage is released by the preamplifier itself, through hold devices gated by ``DX`` and ``DY``, so it cannot decide before the preamplifier has a signal. Every sample falls inside the ±50 mV window, and the sigma is 9.2 to 10.3 mV in 40 samples on the schematic and 9.4 to 13.6 mV after extraction, set on the schematic of commit 821e6ef by the cross-coupled pMOS and the hold devices (S6). Still open.
     - ``offset_mc`` rows
   * - N3
     - A pair tail switched off in reset lets the source node float 0.3 V high, which couples through the gate capacitance onto the floating gates at the start of every compare phase.
     - degrades a binding row
     - In version 1 a keeper 0.42/1 on ``CLKB`` holds each source node at ``VCM`` while ``CLK`` is low, and draws nothing in compare.
     - ``offset`` and ``current`` rows
   * - N4
     - After extraction the latch clock, made from six inverters, rises 1.7 ns after ``CLK`` instead of 0.67 ns, so no decision is read in time at any corner. The gate nodes also carry unequal wiring (28 to 36 fF).
     - breaks every binding row after extraction
     - Version 1 has no latch clock chain: the hold devices' release is the latch's enable, so ``CLKB`` is the only internal clock net that the decision waits on. Version 1 is drawn from a floorplan table with mirrored blocks, and the gate nets ``GINP``/``GINN`` and ``GREFP``/``GREFN`` are routed as mirror images (39.23/39.25 and 39.01/38.26 fF on commit 1641417). After extraction the decision still stalls at the ss corners, from the wiring on ``DX``/``DY`` and ``LP``/``LN``, and with one input held for two cycles from rest the systematic offset is -10.0 to +3.4 mV over the corners, its cause not analysed on this layout. Still open.
     - every row of ``signoff run`` after extraction; the pair capacitances from ``niaset.netcap`` in ``doc/comparator.md``
   * - V1
     - ``cm`` at the ±375 mV levels with the input at 0.5 or 0.7 V. With gate sampling each pair carries a 100 mV imbalance at threshold, and pairs 375 mV apart with different source voltages and body effect do not cancel it (+84/-65 mV at tt in the reviewer's probe).
     - blocks the design
     - Front end B is chosen: the ``INP``/``INN`` plates and the ``REFP``/``REFN`` plates are shorted after sampling, so neither common mode reaches the quad. Front end A with each pair in its own isolated p-well still moved the threshold by 11 mV at ±75 mV and by more than 20 mV at ±375 mV (tt), and by 30 to 64 mV at ±75 mV before its gates were anchored. B leaves 0.9 mV at ±75 mV and 3.1 mV at ±375 mV at tt, but up to 11 mV (``ss_lv_cold``) and 18 mV (``ff_hv_hot``) at ±375 mV, from the shorts' channel charge (see S4). Version 1, with faster tails and a wider quad, moves by up to 18.8 mV and leaves the ±20 mV window at ±225 and ±375 mV at four corners. The causes (plate settling at the top of the input range, and the shorts racing the gate resets) and the attempts are in ``doc/comparator.md``. Still open.
     - ``cm_offset_shift`` row in ``signoff run``, all seven corners
   * - V2
     - A switch with its body on the held input couples the 0.66 to 0.73 V lift onto that input through its G-side junction (4.4 to 5.4 mV on 200 fF).
     - breaks a binding row
     - B has no lift. Its plates move by at most half the input difference, only after the input switches have opened, and its switches keep their bodies on the rails. With the hold starting after the switches open, B's kickback stays within 0.11 to 1.02 mV. The binding hold, which starts 0.5 ns before the ``CLK`` rise, still gives 3.1 to 24 mV, from tracking (S5).
     - ``kickback_inputs`` case of the study at ``ss_lv_cold``, ``ff_hv_cold`` and ``fs_hv_hot``
   * - V3
     - After the lift the higher pair's source sits near 0.8 V, so ``DX``/``DY`` stop above the cut level and the hold devices never release (226 uA static at ``ff_hv_hot``).
     - breaks a binding row
     - The hold devices are ``nfet_01v8``, whose threshold lies 0.12 to 0.25 V above that of the ``nfet_01v8_lvt`` cut devices, so they release where ``DX``/``DY`` stop. In B the gates sit near ``VDD`` at every level, so the pairs' sources do not follow the level. The ``delay`` testbench prints where the cut stops ``DX`` and ``DY`` (0.57 to 0.67 V at the ss corners, both netlists), and version 1 decides at every level and corner. On the schematic the current is 229 to 232 uA at tt and 331 to 334 uA at ``ff_hv_hot`` (327 to 332 and 458 to 469 uA after extraction), and the budget by part of front end B is in ``doc/comparator.md``. Still open.
     - ``current`` and ``offset`` rows at all seven corners, ``vcm_cut_v`` of the ``delay`` testbench
   * - V4
     - One model load takes about 25 s, so the plan's CI estimate came to about 66 minutes on 2 cores.
     - breaks CI
     - ``doc/runtime.md`` counts transients and model loads. The searches of ``offset``, ``offset_mc`` and ``cm`` use a 50 ps step, which halves their run time and moves a threshold by 0.32 mV at most.
     - ``doc/runtime.md``
   * - V5
     - The lift forms the quad's channels while ``DX``/``DY`` float, so ``DX`` rises to 1.74 V at ``ff_hv_cold``.
     - degrades
     - In B the plate transfer comes while the precharge still holds ``DX`` and ``DY``, and an equaliser ties them together until ``PCH`` rises. In version 1 ``DX`` and ``DY`` peaked at 1.258 V at ``ff_hv_cold`` on the schematic of commit 821e6ef, where a pMOS clamp on the booster node ``GS`` brought the highest voltage across a 1.8 V device from 1.93 V to 1.784 V. The booster is now sized for its extracted load (row M1).
     - ``device_voltage`` row of ``signoff/comparator.toml`` (``benches/stress.sp`` with ``niaset.device_voltage``), gating after extraction at every corner: 1.781 V at most
   * - S1
     - The two cut devices of a tail stacked in opposite order in the two tails load ``DX`` and ``DY`` differently once the pairs sit at different levels, so the threshold moved in proportion to the level (-17.7, -51.5 and -92.9 mV at +75, +225 and +375 mV, tt).
     - breaks a binding row
     - Each tail has two cut branches with opposite stacking, so ``DX`` and ``DY`` load every tail alike. The threshold error fell to 0.012 mV at every level.
     - ``offset`` case at all seven corners
   * - S2
     - A second stage enabled one inverter after ``CLK`` starts to regenerate on the transient before the plates have shared, and decided with the wrong sign for small inputs at ``ss_lv_cold`` and ``ss_lv_hot``.
     - breaks a binding row
     - ``LEN`` falls three inverters after ``CLK``, and the equaliser holds ``DX`` equal to ``DY`` until ``PCH`` rises.
     - ``offset`` and ``delay`` cases
   * - S3
     - Foot switches under the natives and holds, opened by each side's own buffer, let both outputs rise at ``ff_hv_hot`` (11.7 mV of apparent offset).
     - breaks a binding row
     - Removed. The natives' off-state current after the decision is left in the current budget.
     - ``offset`` case at ``ff_hv_hot``
   * - S4
     - The shorts' channel charge depends on the pair's common mode, so the input gates and the reference gates end a few mV apart, and pairs at different levels do not cancel that.
     - breaks a binding row
     - Shorts reduced from 10/0.5 to 4/0.5. Still open at ±225 and ±375 mV (V1).
     - ``cm`` case
   * - S5
     - The ``INP`` plate at 0.89 V is 96 mV below its input when the hold starts at ``ss_lv_cold``, because the boosted nMOS has almost no overdrive there and the 1/0.35 pMOS is slow, so the plate draws charge from the held node (24 mV).
     - breaks a binding row
     - Still open. A 4/0.35 pMOS gave 15 mV. The switch needs a low resistance at 0.89 V without more channel charge.
     - ``kickback_inputs`` case at ``ss_lv_cold``
   * - S6
     - The second stage decides before the preamplifier has gained much, so the hold devices and the cross-coupled pMOS set most of the offset (18 to 20 mV sigma in 20 samples), and plate sampling divides every core offset by a (about 0.57).
     - breaks a binding row
     - Version 1 resets the gates to ``GR`` (about 1 V), which raises a to about 0.63 and the preamplifier gain, widens the quad to 10/0.5 x4 and the hold devices to 8/0.15: 8.2 to 9.4 mV in 40 samples on the schematic of commit 821e6ef (9.2 to 10.3 mV with the gate equalisers), against 13.2 to 14.5 mV for the study's front end B. The cross-coupled pMOS now set most of it. Still open (attempts in ``doc/comparator.md``).
     - ``offset_mc`` rows in ``signoff run``
   * - M1
     - Booster wiring held ``GS`` at 0.71 to 1.20 V, so decisions right after an opposite full-scale input failed beyond 75 mV.
     - blocks the design
     - Larger booster, stronger driver, gate equalisers.
     - ``memory_threshold`` row
   * - M2
     - Clock running, ``GR`` settled at 0.7 to 0.8 V when hot, where the pMOS equalisers barely conducted; decisions after full scale failed up to 103 mV out.
     - blocks the design
     - Native gate equalisers on ``CLKE``.
     - ``memory_threshold_clocked`` row
   * - K1
     - Input switches stay on 85 to 156 ps past the ``CLK`` rise and input wires couple to clocks, so held inputs move 9.9 to 15.6 mV.
     - breaks a binding row
     - Open after three attempts.
     - ``kickback_at_rise`` row
   * - L1
     - LEF pins were slivers under port labels, walled in by obstructions.
     - breaks a hand-over view
     - Each port leaves on a metal 3 stub to the cell edge, which is its pin.
     - ``tests/test_pins.py``
