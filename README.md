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

Cells A and B are drawn by short Magic scripts from the kit's device generators (`layout/`), with the two halves of each cell mirrored. Every bench simulates them from their extracted layouts (capacitance only), and the other blocks from their schematic netlists with estimated wire loads.

| Cell A | Cell B |
|---|---|
| ![cell A](doc/layout_cell_a.png) | ![cell B](doc/layout_cell_b.png) |

## Results

Every figure below comes from the CI run of `.ci/run` on a clean clone of commit 07c31f8 (the earlier runs of 73de88e and d7b5ed5, with the same circuits, gave the same analog figures), which ran `signoff run signoff/wooshift.toml` over the corners tt (1.8 V, 5.0 V, 27 C), ss_cold (1.5 V, 4.5 V, -40 C), ss_hot (1.5 V, 4.5 V, 125 C) and ff_hot (1.95 V, 5.5 V, 125 C). Cells A and B are extracted and the other blocks are schematic in every row. Worst is the worst corner or sample.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Delay, rising, VDDL 1.5 V, 1 pF | 6 ns | 3.16 ns | ss_hot | met |
| Delay, falling, VDDL 1.5 V, 1 pF | 6 ns | 2.77 ns | ss_hot | met |
| Missed half periods at 25 MHz | 0 | 0 | all | met |
| Largest voltage across a device, toggle bench | 5.5 V | 5.68 V | ff_hot | open |
| Energy of cells A and B per cycle, 25 MHz | 6 pJ | 4.32 pJ | tt | met |
| Failed transitions, 200 mismatch samples | 0 | 0 | ss_cold | met |
| Worst delay, 200 mismatch samples | 10 ns | 2.96 ns | ss_cold | met |
| out while PD is asserted, also 0.5 to 4 ns after an input edge | 0.5 V | 0.21 mV | ss_hot | met |
| out while VDDL ramps from 0 V | 0.5 V | 74 nV | ff_hot | met |
| PD released to out following in | 500 ns | 321 ns | ss_hot | met |
| out while VDDH ramps from 0 V, VDDL absent or PD asserted | 0.5 V | 19 mV | ss_cold | met |
| out while VDDH ramps from 0 V, VDDL present, in low (own row) | 0.5 V | 20 mV | ss_cold | met |
| VDDH at 4.5 V to out following in high, same ramps (own row) | 500 ns | 138 ns | ff_hot | met |
| Droop of the floating node over 10 us idle | 0.25 V | 51 mV | ff_hot | met |
| Average VDDH current in idle | 2 uA | 0.55 uA | ff_hot | met |
| Average VDDL current in idle (reported) | | 1.71 uA | ff_hot | reported |
| Macro errors with the monitor, every corner | 0 | 0 | all | met |
| Model delay against the transistors, VDDL 1.5 V (model) | 15 % | 0.74 % | ss_hot | met |
| Monitor testbench around the model (RTL) | 0 | 0 | | met |
| Monitor outputs unknown after reset (RTL, Icarus) | 0 | 0 | | met |
| Routing violations, monitor through OpenROAD | 0 | 0 | | met |
| Setup slack, slow Liberty, 5% derate | 0 ns | 17.99 ns | ss 100 C 1.40 V | met |
| Hold slack, fast Liberty, 5% derate | 0 ns | 0.173 ns | ff -40 C 1.95 V | met |
| Delay at typical (stretch) | 3 ns | 1.96 ns | tt | met |
| Macro errors at VDDL 1.2 V (stretch) | 0 | 68 | tt | missed |

The four planted faults are caught in the same run. Each is a patch in `tests/faults/` whose first lines say what it breaks.

| Fault | Caught by |
|---|---|
| cell A's ob and obb exchanged in its port order, schematic and layout alike | swing_25mhz, 20 missed half periods at ss_cold |
| the buffer's output pfet entered 2.4 um wide in place of 24 um | delay_rise, 7.10 ns at ss_hot |
| the monitor's idle counter one bit wider | logic_bench, 597 failures |
| cell A's switch gate straps moved in the layout | LVS of wooshift_cell_a |

The drawn cells have their own configurations, `signoff/wooshift_cell_a.toml` and `signoff/wooshift_cell_b.toml`, both signed off (SIGNOFF PASS) in the same CI run.

| Cell | DRC | LVS | Area | Flip delay, worst corner (own row, at most 2 ns) |
|---|---|---|---|---|
| wooshift_cell_a | 0 errors | match | 404.7 um2 | 1.42 ns at ss_hot |
| wooshift_cell_b | 0 errors | match | 241.4 um2 | 1.06 ns at ss_hot |

The extracted cells are slower than their schematics. At commit 73de88e the delay bench at ss_cold and VDDL 1.5 V reads 2.83 ns rising on the extracted cells and 2.24 ns on the schematics (`signoff sim signoff/wooshift.toml delay --corner ss_cold`, then the same with `--schematic`), because each of oa and oab carries about 8.5 fF of wiring in `build/extracted/wooshift_cell_a.spice` from `signoff extract`. The extraction also gives oa and oab 6.97 um2 of drain area where the schematic has 4.27 um2. The difference is close to the area of the 4.8 um charge dummy's second side, which is shorted to the same node, and we have not looked into it further.

The device limit is still missed after three recorded attempts (`doc/failures/`), and the other benches, which no row judges for it, read up to 6.06 V at ff_hot when VDDL collapses. `signoff/pending` lists this with every other open item, and CI prints it. Input pulses shorter than the minimum pulse width (the model's min_pulse_ns, 4.1 ns at ff_hot to 6.8 ns at ss_cold) are stretched to about that length, and the macro bench checks only that the output ends at the right level after them.

## Model, monitor and datasheet

`model/wooshift_model.sv` is a real-number SystemVerilog model of the macro. Its edge delays are the sums of the delays of the front end, cell A and the buffer, each scaled with its own supply (1/(VDDL - Vt) for the VDDL-driven stages, a power of VDDH for swing and buffer drive) and with the load. It also covers the minimum pulse width, power-down through the clamp, the VDDL sense, the wake pulse, the VDDH energy of each edge and recharge pulse with leakage, and the droop of cell A's floating node, so a missing recharge pulse shows as out falling after the droop time. Its figures come from block runs (`model/blocks/`), which simulate the front end, cells A and B (extracted), the buffer and the clamp, each with its next stage as load, at the corner being judged. The `model` bench (`python3 -m measure.blockruns`) runs them at every corner, runs the model in Icarus, and compares its delays with the whole macro's from the same run (row model_delay). `make model` runs that bench and the model's long records (`make model-records`), whose results are in `doc/model_records.md`.

The activity monitor has a self-checking testbench around the model (`make logic`, row logic_bench) and a reset test in Icarus (`make logic-reset`, row logic_reset). `make flow` takes it through the stock OpenROAD flow on sky130hd (`flow/`), with slow (ss, 100 C, 1.40 V) and fast (ff, -40 C, 1.95 V) Liberty and a 5% derate (rows flow_route, flow_setup, flow_hold).

`make datasheet` writes `doc/datasheet.md` and its plots from the last sign-off run and the model records.

`make crossings` runs the shortest bench of each block at the crossings of process, supply, temperature and passives outside the CI corners, and records every result in `doc/crossings.md`. It is not part of CI. Its last run met every row at every crossing except the device limit on the toggle bench, which is missed at all eight crossings with VDDH at 5.5 V.

## Set-up

On a machine with the tools below, these two commands do all the set-up from a clean clone:

```
make sim-typ        # the whole macro with its monitor at typical, 1.8 V and 5.0 V (make sim-typ VDDL=1.5 for the low input supply)
make test           # the measurement, crossing record and monitor tests
```

`make sim-typ` builds the monitor and draws cells A and B first. The other targets are:

| Target | Runs |
|---|---|
| `make corners` | every row at every corner (`signoff run`) |
| `make mc SEEDS=200` | the mismatch bench over fixed seeds at ss_cold |
| `make layout`, `make layout-png` | cells A and B into `build/layout/`, and the two pictures above |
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
| Magic 8.3 and Netgen 1.5 | drawing and extracting cells A and B, LVS |
| KLayout 0.30 with its Python module (`$PYTHON_EXE`) | DRC in sign-off, and the layout pictures |
| Icarus Verilog 13 | the model, the monitor's testbench and reset test |
| Yosys, OpenROAD and OpenROAD-flow-scripts at `$FLOW_HOME` | the monitor's flow (`make flow`) |
| Python 3.11 with numpy and pytest | the measurement package `measure/` and the tests |
| matplotlib | the datasheet's plots only, installed by `make datasheet` when missing |
| `signoff` | the project's sign-off |

`signoff run signoff/wooshift.toml` judges every row of the specification. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`. That is the state of the macro now, with the device limit open.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and the top `wooshift` with the estimated wire loads |
| `layout/` | the Magic scripts that draw cells A and B, their shared helpers, and the picture script |
| `crossings/` | the configuration, make target and record script of the crossings |
| `benches/` | the ngspice decks, one for each bench of the specification, and the clamp's block decks in `benches/clamp/` |
| `model/` | the real-number model, its testbenches, its block decks and the typical figures that the logic bench uses |
| `flow/` | the monitor's OpenROAD flow: configuration, constraints, hooks and the script that reads its figures |
| `measure/` | the post-processing that turns each bench's waveforms into its figures, the model's block runs and records |
| `logic/` | the activity monitor, its d_cosim wrapper and build, its testbench and reset test |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the tests of `make test`, their made-up inputs in `tests/cases/`, the planted faults in `tests/faults/` |
| `doc/` | the datasheet and its generator, the design review, the clamp note, the crossings and model records, the layout pictures and the design failures met so far |

## CI

`.ci/run` installs what it needs, builds the monitor, draws cells A and B, runs `make test` and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. It ends with SIGNOFF OPEN for `wooshift` and SIGNOFF PASS for `wooshift_cell_a` and `wooshift_cell_b`.

On 8 cores, the run of commit 07c31f8 on a clean clone with an empty HOME took 7 minutes 13 seconds of wall time and 43.3 CPU minutes (user and system, from `time`). The time of each bench below is the sum of its runs, each on one thread except the flow, taken from the start and end times of the files in its run folders.

| Bench | Runs | Minutes |
|---|---|---|
| mismatch | 200 | 14.1 |
| macro | 5 | 8.6 |
| vddh_ramp | 4 | 6.9 |
| powerdown | 4 | 3.7 |
| model (block runs, model and macro delay) | 4 | 2.4 |
| toggle | 4 | 1.6 |
| toggle under the planted cell fault | 4 | 1.5 |
| idle | 1 | 1.0 |
| flow (wall time, on two cores) | 1 | 0.9 |
| startup | 4 | 0.8 |
| delay | 5 | 0.5 |
| delay under the planted buffer fault | 4 | 0.4 |
| energy, cell_a, cell_b | 9 | 0.2 |
| logic and logic_reset, with the planted monitor fault | 3 | less than 0.1 |
| all benches | | 42.5 |

The rest of the run (apt, the monitor build, the layout, the tests, DRC, LVS and extraction) took less than a minute of CPU time.
