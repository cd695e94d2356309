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

The front end gates the input with pd and with the clamp state, and passes a new input level on to cell A only once cell B has followed the last one, so an input pulse shorter than the minimum pulse width is stretched rather than splitting the cells. In idle, cell A's high node floats and is topped up by 100 ns recharge pulses from the activity monitor, a small digital block on VDDL (`logic/wooshift_monitor.sv`).

## Results

Every figure below comes from the schematic netlists (no layout is drawn yet), simulated by `signoff run signoff/wooshift.toml` in CI over the corners tt (1.8 V, 5.0 V, 27 C), ss_cold (1.5 V, 4.5 V, -40 C), ss_hot (1.5 V, 4.5 V, 125 C) and ff_hot (1.95 V, 5.5 V, 125 C). Worst is the worst corner or sample.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Delay, rising, VDDL 1.5 V, 1 pF | 6 ns | 2.20 ns | ss_hot | met |
| Delay, falling, VDDL 1.5 V, 1 pF | 6 ns | 2.05 ns | ss_hot | met |
| Missed half periods at 25 MHz | 0 | 0 | all | met |
| Largest voltage across a device | 5.5 V | 5.74 V | ff_hot | open |
| Energy of cells A and B per cycle, 25 MHz | 6 pJ | 2.23 pJ | tt | met |
| Failed transitions, 200 mismatch samples | 0 | 0 | ss_cold | met |
| Worst delay, 200 mismatch samples | 10 ns | 2.06 ns | ss_cold | met |
| out while PD is asserted | 0.5 V | 2.2 uV | ss_hot | met |
| out while VDDL ramps from 0 V | 0.5 V | 74 nV | ff_hot | met |
| PD released to out following in | 500 ns | 320 ns | ss_hot | met |
| out while VDDH ramps from 0 V | 0.5 V | 17 mV | ss_cold | met |
| Droop of the floating node over 10 us idle | 0.25 V | 81 mV | ff_hot | met |
| Average VDDH current in idle | 2 uA | 0.45 uA | ff_hot | met |
| Average VDDL current in idle (reported) | | 1.41 uA | ff_hot | reported |
| Macro errors with the monitor, every corner | 0 | 0 | all | met |
| Delay at typical (stretch) | 3 ns | 1.45 ns | tt | met |
| Macro errors at VDDL 1.2 V (stretch) | 0 | 55 | tt | missed |

The model, the logic bench and reset test, the OpenROAD flow and the layout are not built yet. `signoff/pending` lists them with every open row, and CI prints it. The minimum input pulse width is 5 ns. Shorter pulses are stretched to about t_d plus cell B's delay (up to about 8 ns at ss_cold), and the macro bench checks only that the output ends at the right level after them.

## Set-up

On a machine with the tools below, these two commands do all the set-up from a clean clone:

```
make sim-typ        # the whole macro with its monitor at typical, 1.8 V and 5.0 V (make sim-typ VDDL=1.5 for the low input supply)
make test           # the measurement and monitor tests
```

`make corners` runs every row at every corner, and `make mc SEEDS=200` runs the mismatch bench over fixed seeds at ss_cold.

## Tools

| Tool | Used for |
|---|---|
| ngspice 45 with XSPICE and d_cosim | every bench |
| Verilator 5 and g++ | the monitor's d_cosim library (`make monitor`) |
| the sky130A PDK under `$PDK_ROOT` | device models and the kit buffer on rch |
| Python 3 with numpy and pytest | the measurement package `measure/` and the tests |
| `signoff` | the project's sign-off |

`signoff run signoff/wooshift.toml` judges every row of the specification. Only a last line of SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`, which is the state of this first cut.

## Layout of the repository

| Path | Contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit for each block, and the top `wooshift` with the estimated wire loads |
| `benches/` | the ngspice decks, one for each bench of the specification |
| `measure/` | the post-processing that turns each bench's waveforms into its figures |
| `logic/` | the activity monitor, its d_cosim wrapper and build |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | the tests of `make test`, the planted faults in `tests/faults/` |
| `doc/` | the design review, the clamp note and the design failures met so far |

## CI

`.ci/run` installs what it needs, builds the monitor, runs `make test` and then `signoff run` on every configuration in `signoff/`, and prints `signoff/pending`. On 8 cores the whole run took 5 minutes 23 seconds on a clean clone with an empty HOME (32 CPU minutes), almost all of it in `signoff run`.
