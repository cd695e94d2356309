# wooshift

wooshift is a hard-macro level shifter for an SKY130 industrial gate-driver chip. It carries a logic signal from the VDDL domain (1.5 to 1.95 V) into the VDDH gate-drive domain (4.5 to 5.5 V), keeps switching down to a 1.5 V input supply, and has a power-down pin with a defined wake-up. It uses series-switch crow-bar suppression after Tang, "High Voltage Level-Shifter Circuit Design for Efficiently High Voltage Transducer Driving" (Sections III.A to III.C). Two identical cross-coupled cells of 5 V devices are driven by the input and by a copy delayed by t_d, and each cell opens and closes the pull-up switches of the other, so the input pull-downs never fight a pull-up and can stay small.

```
          VDDL                                 VDDH (vddhc for cells A and B)
        +-------------+  a, an   +--------+  oa   +--------+
 in --->| front end   |--------->| cell A |------>| buffer |---> out (1 pF)
 pd --->| C-element,  |  b, bn   +--------+       +--------+
 rch -->| t_d chain   |--------->| cell B |   oa, oab, ob, obb cross to the
        +-------------+          +--------+   other cell's switch gates
          ^ hold   | r, rn, pd, pdn                 ^ clamp_n
          |        v                                |
        +-----------------+   clamp     +-----------------+
        | recharge        |<------------| clamp latch     |  set: VDDL absent, pd
        | weak pull-ups   |             | and VDDL sense  |  reset: r and not pd
        +-----------------+             +-----------------+
```

The front end gates the input with pd and with the clamp state, and passes a new input level on to cell A only once cell B has followed the last one, so an input pulse shorter than the minimum pulse width is stretched rather than splitting the cells. In idle, cell A's high node floats and is topped up by 100 ns recharge pulses from the activity monitor, a small digital block on VDDL (`logic/wooshift_monitor.sv`). PD also drives the clamp's set device through its own fast-rising copy of pd, so out is forced low within 6 ns even when PD arrives while the cells are still switching.

Every block is drawn compact by a short Magic script from the kit's device generators (`layout/`): the devices of one type and body share a well and a ring, series devices share diffusion, and the halves of cells A and B, of the r shifter, of the clamp latch and of the C-element are mirrored. The six blocks cover 1057.7 um2, cells A and B 238.0 um2 of it. Every bench simulates all six blocks from their extracted layouts (capacitance only). Only the wires between blocks are still estimated loads in the top netlist (`cells/wooshift.spice`).

| Cell A | Cell B | Front end |
|---|---|---|
| ![cell A](doc/layout_cell_a.png) | ![cell B](doc/layout_cell_b.png) | ![front end](doc/layout_delay.png) |
| **Buffer** | **Recharge block** | **Clamp** |
| ![buffer](doc/layout_buffer.png) | ![recharge block](doc/layout_recharge.png) | ![clamp](doc/layout_clamp.png) |

## Results

Every figure below comes from the CI run of `.ci/run` on a clean clone of commit 7ca10a6, which ran `signoff run signoff/wooshift.toml` over the corners tt (1.8 V, 5.0 V, 27 C), ss_cold (1.5 V, 4.5 V, -40 C), ss_hot (1.5 V, 4.5 V, 125 C) and ff_hot (1.95 V, 5.5 V, 125 C). All six blocks are extracted in every row, and so is the kit buffer that drives rch in the testbench, from the kit's own layout (`parasitics = "c"` on its `[[cell]]`). That buffer belongs to the testbench, so no configuration in CI runs DRC or LVS on it; on a scratch configuration of kind analog, as a row cell between the kit's taps, it passed both. Worst is the worst corner or sample.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Delay, rising, VDDL 1.5 V, 1 pF | 6 ns | 3.49 ns | ss_hot | met |
| Delay, falling, VDDL 1.5 V, 1 pF | 6 ns | 3.07 ns | ss_hot | met |
| Missed half periods at 25 MHz | 0 | 0 | all | met |
| Largest voltage across a device, toggle bench | 5.5 V | 5.592 V | ff_hot | out of reach |
| Energy of cells A and B per cycle, 25 MHz | 6 pJ | 3.79 pJ | tt | met |
| Failed transitions, 200 mismatch samples | 0 | 0 | ss_cold | met |
| Worst delay, 200 mismatch samples | 10 ns | 3.29 ns | ss_cold | met |
| out while PD is asserted, also 0.5 to 4 ns after an input edge | 0.5 V | 3.2 mV | ss_hot | met |
| out while VDDL ramps from 0 V, monitor in reset until VDDL reaches 1.5 V | 0.5 V | 1.2 uV | ff_hot | met |
| PD released to out following in, every release, in low or high | 500 ns | 325 ns | ss_hot | met |
| out while VDDH ramps from 0 V, VDDL absent or PD asserted | 0.5 V | 21 mV | ss_cold | met |
| Droop of the high latch nodes over 10 us idle, from 50 ns after the input edge | 0.25 V | 0.127 V | ff_hot | met |
| Average VDDH current in idle | 2 uA | 1.42 uA | ff_hot | met |
| Average VDDL current in idle (reported) | | 1.83 uA | ff_hot | reported |
| Macro errors with the monitor, every corner | 0 | 0 | all | met |
| Model delay against the transistors, VDDL 1.5 V (model) | 15 % | 1.39 % | ff_hot | met |
| Monitor testbench around the model (RTL) | 0 | 0 | | met |
| Monitor outputs unknown after reset (RTL, Icarus) | 0 | 0 | | met |
| Routing violations, monitor through OpenROAD | 0 | 0 | | met |
| Setup slack, slow Liberty, 5% derate | 0 ns | 17.99 ns | ss 100 C 1.40 V | met |
| Hold slack, fast Liberty, 5% derate | 0 ns | 0.173 ns | ff -40 C 1.95 V | met |
| Delay at typical, rising (stretch) | 3 ns | 2.19 ns | tt | met |
| Macro errors at VDDL 1.2 V, mostly in the deck's 60 MHz burst, above the rated 25 MHz (stretch) | 0 | 81 | tt | missed |

The project's own rows in the same configuration:

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| out while VDDH ramps from 0 V, VDDL present, in low | 0.5 V | 22 mV | ss_cold | met |
| VDDH at 4.5 V to out following in high, same ramps | 500 ns | 0 ns | all | met |
| Cell A's high node below VDDH, 100 ns after each lone input edge | 0.1 V | 7.3 mV | ss_cold | met |
| out from the clamp's set after a loss of VDDL until VDDL returns | 0.5 V | 1.2 uV | ff_hot | met |
| Loss of VDDL to out below 0.5 V (reported) | | 185 to 355 ns | ff_hot to ss_hot | reported |
| Largest voltage across a 1.8 V device, toggle bench | 1.95 V | 2.026 V | ff_hot | open |
| Largest voltage across a 1.8 V device, power-down bench | 1.95 V | 2.045 V | ff_hot | open |
| Largest voltage across a device, delay, energy, idle and macro benches | 5.5 V | 5.594 V | ff_hot | out of reach |
| Largest voltage across a device, power-down bench | 5.5 V | 5.597 V | ff_hot | open |
| Largest voltage across a device, start-up bench | 5.5 V | 5.5009 V | ff_hot | open |
| Largest voltage across a device, VDDH ramp bench | 5.5 V | 5.580 V | ff_hot | open |

Every device is judged against the rating of its own model: 5.5 V across any pair of terminals for the 5 V devices and the MIM capacitors, and 1.95 V, the range of the kit's models, for the 1.8 V devices. Every bench that prints one figure prints both. Every open row is listed in `signoff/pending` with its cause, and CI prints the list.

- At ff_hot VDDH is 5.5 V, so any node outside the rails counts against the device limit. The toggle, delay, energy, idle and macro benches miss it only by small nodes that an edge couples past a rail: the buffer's first-stage node at the PD edge (5.592 V) and the recharge block's sel_oa at an input edge (5.575 to 5.588 V). These rows carry the records of three attempts as out of reach.
- The compact redraw took the wiring off every switching net, so every edge is faster and each small floating node is kicked a little further. Where a kick grew by more than a few millivolts it was taken back in the circuit: larger MIM plates on the recharge block's rh and rhn, a 2 fF capacitor on each of cell B's mid nodes, 1 um pull-downs on b and bn and a stronger pull-down on a in the front end, and cell A's f_oab drawn apart from the obb inverter (`doc/failures/`: compact-recharge-edge-rate, cell-b-mid-node-float, front-end-driver-skew, cell-a-clamp-n-coupling). The device figures now read 0.4 to 15 mV higher than before the redraw on the toggle, power-down, start-up, VDDH ramp, idle and macro benches, and 14 mV lower on the delay and energy benches.
- The power-down bench misses it on cell B's keeper series node as cell A flips under the clamp's set (5.597 V), the start-up bench by 0.9 mV, and the VDDH ramp bench by the recharge block's rn. The clamp's sense node, which caused all three before, stays within its rails (`doc/failures/clamp-sense-vddl-ramp.md`, `doc/failures/clamp-sense-vddh-fall.md`).
- The 1.8 V devices miss 1.95 V only at ff_hot, where VDDL is 1.95 V and the front end's outputs overshoot the rail by up to 0.1 V at their own edges. The gross excursions on its inner nodes, up to 2.26 V, were mended (`doc/failures/pds-stack-charge.md` and four more).
- Cell A's high node now sits within 7.3 mV of VDDH after an edge at every corner (61 mV before the redraw at ff_hot), because the compact cells switch sooner after their inputs.
- At VDDL 1.2 V, 78 of the 81 macro errors fall in the macro deck's 60 MHz burst (8.1 ns pulses), above the rated 25 MHz input rate. The other 3 are the checks 6 ns after the end of 5 and 6 ns input pulses, and the level that each pulse leaves is right. The split comes from the post.log of `MEASURE_NOTE_LIMIT=200 signoff sim signoff/wooshift.toml macro --corner tt --at vdd=1.2` on commit 1df8858, which lists all 81 errors.

The droop of the high latch nodes over 10 us of idle, from 50 ns after the input edge, and its margin to the 0.25 V limit, from the idle runs of the same CI run (the row itself is set at ff_hot):

| Corner | Droop | Margin |
|---|---|---|
| tt | 73 mV | 177 mV |
| ss_cold | 45 mV | 205 mV |
| ss_hot | 54 mV | 196 mV |
| ff_hot | 127 mV | 123 mV |

The four planted faults are caught in the same run. Each is a patch in `tests/faults/` whose first lines say what it breaks.

| Fault | Caught by |
|---|---|
| cell A's ob and obb exchanged in its port order, schematic and layout alike | swing_25mhz, 20 missed half periods at ss_cold and at ss_hot |
| the buffer's output pfet drawn with 0.42 um fingers and entered 2.52 um wide in place of 24 um, both views | delay_rise, 7.20 ns at ss_hot |
| the monitor's idle counter one bit wider | logic_bench, 597 failures |
| cell A's switch gate straps moved in the layout | LVS of wooshift_cell_a |

Each drawn block has its own configuration of kind analog, `signoff/wooshift_<block>.toml`, with one row on that block alone, and all of them ran in the same CI run.

| Block | DRC | LVS | Area | Own row, worst corner | Verdict |
|---|---|---|---|---|---|
| wooshift_cell_a | 0 errors | match | 139.4 um2 | flip, 1.19 ns at ss_hot (at most 2 ns) | PASS |
| wooshift_cell_b | 0 errors | match | 98.6 um2 | flip, 1.22 ns at ss_hot (at most 2 ns) | PASS |
| wooshift_delay (front end) | 0 errors | match | 296.9 um2 | in to a or an, 1.08 ns at ss_cold (at most 1.5 ns) | PASS |
| wooshift_buffer | 0 errors | match | 169.5 um2 | oa to out into 1 pF, 1.30 ns at ss_hot (at most 1.5 ns) | PASS |
| wooshift_recharge | 0 errors | match | 138.0 um2 | restore a 0.3 V droop, 17.2 ns at ss_hot (at most 50 ns) | PASS |
| wooshift_clamp | 0 errors | match | 215.3 um2 | pd to clamp_n, 1.90 ns at ss_hot (at most 2 ns) | PASS |
| all six | | | 1057.7 um2 | | |

The DRC column is the sign-off's: Magic's full rules and the kit's KLayout deck `sky130A_mr.drc`, neither of which checks the space from a thin diffusion or tap to the 5 V markers hvi and hvntm (hvdifftap.23 and hvntm.6a in the kit's older deck `sky130A.lydrc`). In the front end, the substrate tap line under the rail between bands A and B breaks beneath hold_n, the band's one 5 V nfet, to keep 0.185 um from both. Five thin diffusions in bands C and D sit 0.175 um from the hvi of the 5 V nfets h_a, s2_t and s1_t: Magic's rule of 0.36 um between thin and 5 V diffusion leaves that much, where `sky130A.lydrc` asks 0.18 um.

The compact redraw halved the area of the six blocks (2065.6 um2 before) and cut their wiring from 436.5 to 275.4 fF. With every block extracted, the macro's rising delay at ss_hot went from 4.19 to 3.49 ns, and the energy of cells A and B at tt from 4.69 to 3.79 pJ. The front end carries 82.9 fF of wiring, which misses its target of 60 fF: about 19 fF of it lies between vddl and vss, mostly n-well junction, and the clamp net grew where it crosses the block. `make wiring` lists the wiring of every block and of its switching nets, and `doc/drawn_capacitance.md` compares them with the blocks before the redraw. Input pulses shorter than the minimum pulse width are stretched to about that length, and the macro bench checks only that the output ends at the right level after those under 5 ns.

## Model, monitor and datasheet

`model/wooshift_model.sv` is a real-number SystemVerilog model of the macro. Its edge delays are the sums of the delays of the front end, cell A and the buffer, each scaled with its own supply (1/(VDDL - Vt) for the VDDL-driven stages, a power of VDDH for swing and buffer drive) and with the load. It also covers the minimum pulse width, power-down through the clamp, the VDDL sense, the wake pulse, the VDDH energy of each edge and recharge pulse with leakage, and the droop of cell A's floating node, so a missing recharge pulse shows as out falling after the droop time. Its figures come from block runs (`model/blocks/`), which simulate the front end, cells A and B, the buffer and the clamp, all extracted, each with its next stage as load, at the corner being judged. The `model` bench (`python3 -m measure.blockruns`) runs them at every corner, runs the model in Icarus, and compares its delays with the whole macro's from the same run (row model_delay). `make model` runs that bench and the model's long records (`make model-records`), whose results are in `doc/model_records.md`.

The activity monitor has a self-checking testbench around the model (`make logic`, row logic_bench) and a reset test in Icarus (`make logic-reset`, row logic_reset). `make flow` takes it through the stock OpenROAD flow on sky130hd (`flow/`), with slow (ss, 100 C, 1.40 V) and fast (ff, -40 C, 1.95 V) Liberty and a 5% derate (rows flow_route, flow_setup, flow_hold).

`make datasheet` writes `doc/datasheet.md` and its plots from the last sign-off run and the model records.

`make crossings` runs the shortest bench of each block at the crossings of process, supply, temperature and passives outside the CI corners, and records every result in `doc/crossings.md`. It is not part of CI. Its last run, with all six compact blocks extracted and the circuits of the CI run above (the power-down bench run again once the kit buffer on rch was extracted as in CI), met every delay, swing, high node, start-up and power-down row at all nine crossings. The device limit is missed on the toggle bench at the eight crossings with VDDH at 5.5 V (5.57 to 5.75 V, worst at ss, -40 C, VDDL 1.5 V), and the 1.8 V limit on the toggle and power-down benches at the two crossings with VDDL at 1.95 V (up to 2.057 V at ff, -40 C).

## Set-up

On a machine with the tools below, these two commands do all the set-up from a clean clone:

```
make sim-typ        # the whole macro with its monitor at typical, 1.8 V and 5.0 V (make sim-typ VDDL=1.5 for the low input supply)
make test           # the measurement, crossing record and monitor tests
```

`make sim-typ` builds the monitor and draws every block first. It prints the macro bench's figures, among them the worst delay of each edge (tpd_rise_max_ns and tpd_fall_max_ns), and only the rows set at its own VDDL (1.8 V or 1.2 V). At any other VDDL, such as 1.5 V, no row of its own is kept, and it names the rows that judge that supply: delay_rise, delay_fall and model_delay, set at 1.5 V at every corner, and every row at ss_cold and ss_hot. The other targets are:

| Target | Runs |
|---|---|
| `make corners` | every row at every corner (`signoff run`) |
| `make mc SEEDS=200` | the mismatch bench over fixed seeds at ss_cold |
| `make macro-1v2` | the macro bench at VDDL 1.2 V once at every corner, recorded in `doc/macro_1v2.csv` for the datasheet |
| `make layout`, `make layout-png` | every block into `build/layout/`, and the six pictures above |
| `make wiring` | every block extracted, with the capacitance of each block and of its switching nets |
| `make crossings` | the crossings, recorded in `doc/crossings.md` |
| `make model`, `make model-records` | the model's block runs at every corner, then its long records in `doc/model_records.md` |
| `make logic`, `make logic-reset` | the monitor's testbench around the model and its reset test, in Icarus |
| `make flow` | the monitor through the stock OpenROAD flow |
| `make clamp-records` | the clamp's block decks at five corners, recorded in `doc/clamp.md` |
| `make datasheet` | `doc/datasheet.md` from the last sign-off run in `build/signoff` and the model records |

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator 5 and g++ | the monitor's d_cosim library (`make monitor`) |
| the sky130A PDK under `$PDK_ROOT` | device models, device generators and the kit buffer on rch |
| Magic 8.3 and Netgen 1.5 | drawing and extracting every block, LVS |
| KLayout 0.30 with its Python module (`$PYTHON_EXE`) | DRC in sign-off, and the layout pictures |
| Icarus Verilog 13 | the model, the monitor's testbench and reset test |
| Yosys, OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME` | the monitor's flow (`make flow`) |
| Python 3.11 with numpy and pytest | the measurement package `measure/` and the tests |
| matplotlib | the datasheet's plots only, installed by `make datasheet` when missing |
| `signoff` | the project's sign-off |

`signoff run signoff/wooshift.toml` judges every row of the specification. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. That is the state of the macro now, with the device limit and the rows above open.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and the top `wooshift` with the estimated wire loads |
| `layout/` | one Magic script for each block, the shared drawing and device helpers, and the picture script |
| `crossings/` | the configuration, make target and record script of the crossings |
| `benches/` | the ngspice decks, one for each bench of the specification and one for each drawn block, and the clamp's block decks in `benches/clamp/` |
| `model/` | the real-number model, its testbenches, its block decks and the typical figures that the logic bench uses |
| `flow/` | the monitor's OpenROAD flow: configuration, constraints, hooks and the script that reads its figures |
| `measure/` | the post-processing that turns each bench's waveforms into its figures, the model's block runs and records |
| `logic/` | the activity monitor, its d_cosim wrapper and build, its testbench and reset test |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the tests of `make test`, their made-up inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its generator, the design review, the clamp note, the breakdown of the drawn capacitance, the crossings and model records, the layout pictures and the design failures met so far |

## CI

`.ci/run` installs what it needs, builds the monitor, draws every block, runs `make test` and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. It ends with SIGNOFF OPEN for `wooshift` and SIGNOFF PASS for the six blocks.

On 8 cores, the run of commit 7ca10a6 on a clean clone with an empty HOME took 14 minutes 12 seconds of wall time and 89.8 CPU minutes (user 86.3 and system 3.4, from `time` around the whole `.ci/run`), against the aim of 100 CPU minutes. Nothing else of ours ran on the machine. The run of 14a7d0b, whose circuits differ only in the front end's tap line, took 15 minutes 33 seconds and 98.2 CPU minutes, and the run of 2190d59 took 16 minutes 18 seconds and 103.5 CPU minutes. CI times on this kind of machine vary by a third or more between runs of the same circuits. The minutes of each bench below are the sums of the wall times of its runs in the run of 7ca10a6, each taken from the first and last file times in its own run folder under `build/signoff/`. They are wall times of runs that share the cores, so their sum is not the CPU time.

| Bench | Runs | Minutes |
|---|---|---|
| mismatch | 200 | 24.2 |
| macro | 5 | 17.3 |
| vddh_ramp | 4 | 14.1 |
| powerdown | 4 | 7.2 |
| idle | 4 | 6.9 |
| model (block runs, model and macro delay) | 4 | 5.0 |
| toggle | 4 | 3.1 |
| toggle under the planted cell fault | 4 | 3.0 |
| startup | 4 | 1.6 |
| flow (on two cores) | 1 | 1.5 |
| delay | 8 | 1.5 |
| the six block benches, with cell A's planted layout fault | 24 | 1.0 |
| energy | 4 | 0.8 |
| delay under the planted buffer fault | 4 | 0.7 |
| logic and logic_reset, with the planted monitor fault | 3 | less than 0.1 |
| all benches | | 87.9 |
