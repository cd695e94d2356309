# Power-down clamp

The clamp is a set-reset latch in the VDDH domain that decides whether the output may follow the input. While `clamp` is high and `clamp_n` is low the output stage is forced. The latch is set by a sense of VDDL or by `pd`, and it is cleared by any pulse on `r`, wake or recharge alike, while `pdn` is high and VDDL is present. All devices are 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5) and all capacitors are sky130_fd_pr__cap_mim_m3_1. The netlist is `cells/wooshift_clamp.spice`.

| Port | Domain | Direction | Function |
|------|--------|-----------|----------|
| vddl | VDDL | supply | sensed, gates the sense devices |
| pd | VDDL | in | sets the latch, active high. The top level connects it to `pds` from the front end, a copy of the pd pin with a fast rise and a slow fall |
| pdn | VDDL | in | complement of pd from the front end, enables reset |
| r | VDDL | in | wake and recharge pulse, clears the latch when pdn is high |
| clamp | VDDH | out | high when clamped |
| clamp_n | VDDH | out | low when clamped, forces the NAND-type gate |
| vddh | VDDH | supply | |
| vss | | ground | |

## How it works

- **VDDL sense.** A stack of 24 pfets (0.42/5 um) from vddh pulls the node `sense` up, and a weak nfet (0.42/1.21 um) gated by vddl pulls it down through a shield nfet (0.42/0.5 um) gated by vddh. The pull-up gates are tied to vss. They were on vddl at first, which made the stack draw less while VDDL was present, but a VDDL ramp then pushed the stack's channel charge into `sense` and lifted it 0.14 V above VDDH (doc/failures/clamp-sense-vddl-ramp.md). The shield is off while `sense` is high, so the gate overlap of the vddl nfet cannot lift `sense` either. A 6 x 6 um MIM capacitor (72 fF) from vddh to `sense` is many times the node's few fF to vss, so `sense` follows a VDDH ramp and reads "absent" from the start (1.94 to 2.09 V when VDDH passes 2.5 V on the 1 us ramp, see the VDDH ramp table).
- **Present.** An inverter on `sense` makes `present`, which is high only while VDDL is present. It gates the top device of the reset stack, so reset is impossible whenever the sense reads absent, and the set side wins.
- **Latch.** Two cross-coupled inverters. Each pull-up is a short pfet behind a long limiter pfet (0.42/8 um, gate on vss). The latch is weak enough that a minimum nfet gated at 1.5 V can flip it, and the switching devices carry little gate charge.
- **Set.** Two paths from `clamp_n` to vss: a minimum nfet gated by `sense` behind a minimum shield nfet gated by vddh, and a 2 um nfet gated by `pd`. The shield keeps `clamp_n` off the terminals of the sense-gated device, because a falling VDDH pulls `sense` below vss through the sense capacitor while `clamp_n` is still near VDDH (doc/failures/clamp-sense-vddh-fall.md). The pd device was minimum at first and took 7.7 ns to pull `clamp_n` to mid-rail at slow cold, so PD shortly after a rising input left out high until PD + 10 ns (doc/failures/pd-after-input-edge.md). Its gate is driven by `pds`, whose fall is stretched over about 2 ns so that the latch takes back the channel charge as it leaves. A 4.8 x 4.8 um MIM capacitor holds `clamp_n` near 0 V and a 3 x 3 um one from vddh tips `clamp` high on a VDDH ramp.
- **Reset.** Three nfets in series from `clamp` to vss, gated by `present` (1 um), `r` and `pdn` (2 um each) from the top. A 4 x 4 um MIM capacitor sits on the node below the `present` device. The stack was first built of minimum devices. In the macro bench at VDDL 1.2 V a wake pulse then pulled `clamp` only to 3.6 V, so the stack was widened to the sizes above. The wider devices clear the latch four to seven times faster, but they also put more charge on `reset_mid` at each `r` edge (see Device voltage).

The static VDDH current while VDDL is present is the sense current plus leakage. With VDDL absent, `sense` sits at VDDH, every path is off and only leakage flows.

## Measured figures

Every figure below comes from a schematic simulation of the clamp alone, as `cells/wooshift_clamp.spice` now stands (2 um pd set device, widened reset stack, pull-up gates on vss, shielded sense and set devices), with the kit models in ngspice 45. The decks are in `benches/clamp/`, one for each case, and `make clamp-records` runs all of them at the five corners, two ngspice runs at a time, through `signoff sim --schematic`. It writes the figures of each deck to `build/clamp/results/` and the tables below to `build/clamp/tables/`. The device voltage comes from `benches/clamp/voltage.py`, which runs after each deck that switches and applies the device check of the measurement package to every clamp in it. A whole run takes about 14 minutes on two cores. The tables below are those of `make clamp-records CLAMP_JOBS=7` at commit bb54ece, where the clamp's netlist is as at 7c08acc; that run wrote every table line for line as it stands here, in 6 minutes 20 seconds. The macro benches (startup, powerdown, idle) repeat the same cases at the top level.

The corners are typical (27 C, VDDH 5.0 V, VDDL 1.8 V), slow cold (-40 C, 4.5 V, 1.5 V), slow hot (125 C, 4.5 V, 1.5 V), fast hot (125 C, 5.5 V, 1.95 V) and fast cold (-40 C, 5.5 V, 1.95 V). The sign-off configuration has no fast cold corner, so the configuration that the target writes (`build/clamp/clamp.toml`) includes `signoff/wooshift.toml` and adds ff_cold, which is ff_hot at -40 C. Every deck takes the supplies of its corner. The earlier figures held VDDH at 5.0 V and VDDL at 1.8 V at every corner in the ramp and collapse cases, so the VDDL at set and the device voltages of those cases now differ from them. Loads are 10 fF to vss and 10 fF to vddh on each output unless stated. The r, pd and pdn drivers follow VDDL through 5 kOhm with 1 ns edges.

### Sense threshold and current

The sense deck sweeps VDDL from 0 to 2 V with the inputs low. The threshold is the VDDL at which `sense` crosses VDDH/2. The band runs from `sense` at VDDH - 0.5 V to `sense` at 1 V, and the margin is the VDDL less the threshold.

From `make clamp-records`, benches/clamp/sense.sp, schematic.

| Corner | Threshold (V) | Band (V) | `sense` at 1.5 V (mV) | `sense` at 1.2 V (mV) | Margin at 1.5 V (V) | Margin at 1.2 V (V) |
|---|---|---|---|---|---|---|
| typical | 0.94 | 0.84 to 0.96 | 27 | 46 | 0.56 | 0.26 |
| slow cold | 1.04 | 0.97 to 1.05 | 23 | 48 | 0.46 | 0.16 |
| slow hot | 0.85 | 0.74 to 0.86 | 24 | 37 | 0.65 | 0.35 |
| fast hot | 0.80 | 0.66 to 0.82 | 33 | 49 | 0.70 | 0.40 |
| fast cold | 0.99 | 0.89 to 1.00 | 31 | 56 | 0.51 | 0.21 |

VDDL of 1.5 V at slow cold reads present with 0.46 V of margin, and 1.2 V at typical with 0.26 V. Moving the pull-up gates to vss and adding the shield lowered the threshold by up to 50 mV (fast hot, none at slow cold) and raised `sense` with VDDL present by 7 to 11 mV.

The slow fall deck takes VDDL from its full level to 0 V in 50 us with the latch clear. The latch is set when `clamp` passes VDDH/2, and the peak VDDH current is the `present` inverter's crowbar current inside the band.

From `make clamp-records`, benches/clamp/slow_fall.sp, schematic.

| Corner | VDDL at set (V) | Peak VDDH current (uA) |
|---|---|---|
| typical | 0.93 | 59 |
| slow cold | 1.03 | 44 |
| slow hot | 0.83 | 34 |
| fast hot | 0.80 | 73 |
| fast cold | 0.99 | 93 |

The idle deck holds one clamp clear with VDDL present and one set with VDDL absent for 10 us, each on its own VDDH source, and averages the VDDH current over the last 2 us. The sense current is the drain current of the top pull-up device.

From `make clamp-records`, benches/clamp/idle.sp, schematic.

| Corner | Sense current, clear (uA) | Total VDDH, clear (uA) | Leakage beside the sense (nA) | Total VDDH, set, VDDL absent (nA) |
|---|---|---|---|---|
| typical | 0.683 | 0.683 | 0.1 | 0.04 |
| slow cold | 0.614 | 0.614 | 0.1 | 0.03 |
| slow hot | 0.384 | 0.385 | 1.0 | 0.38 |
| fast hot | 0.728 | 0.737 | 8.6 | 2.59 |
| fast cold | 1.176 | 1.176 | 0.1 | 0.04 |

With its gates on vss the stack no longer weakens as VDDL rises. The sense current is 0.73 uA at fast hot and 1.18 uA at fast cold, against 0.28 and 0.44 uA with the gates on vddl.

### VDDH ramp (case 1 and 2)

The ramp deck takes VDDH from 0 V to the corner's VDDH in 1 us and in 50 us, with `clamp_n` started at 0.2 V and `clamp` at 0 V to push the latch toward clear. Each ramp drives three clamps: one with VDDL absent, one with VDDL absent and the worst load (all 20 fF of `clamp_n` load on vddh and all of `clamp` on vss), and one with VDDL and pd at full level. The columns up to the fifth give the largest `clamp_n`.

From `make clamp-records`, benches/clamp/vddh_ramp.sp, schematic.

| Corner | 1 us, absent (V) | 1 us, worst load (V) | 50 us, absent (V) | 50 us, worst load (V) | VDDL and pd present (V) | Lowest final `clamp` (V) | `sense` at VDDH 2.5 V, 1 us (V) |
|---|---|---|---|---|---|---|---|
| typical | 0.31 | 0.41 | 0.27 | 0.34 | 0.20 | 5.00 | 2.02 |
| slow cold | 0.32 | 0.43 | 0.29 | 0.38 | 0.20 | 4.50 | 2.09 |
| slow hot | 0.28 | 0.37 | 0.23 | 0.28 | 0.20 | 4.50 | 2.04 |
| fast hot | 0.28 | 0.36 | 0.21 | 0.25 | 0.20 | 5.50 | 1.93 |
| fast cold | 0.33 | 0.44 | 0.29 | 0.38 | 0.20 | 5.50 | 1.98 |

The same deck starts three more clamps fully clear part way up the 1 us ramp, at VDDH 1.0, 1.5 and 2.5 V with VDDL absent, and VDDH rises on from there. The table gives the time for the sense set to pull `clamp_n` below 0.5 V. It is 35 ns at slow cold from 1.0 V and within 9.8 ns from 1.5 V at every corner. The shield above the sense set device is gated by VDDH itself, so low on the ramp it roughly doubles these times (20 and 5.1 ns without it).

From `make clamp-records`, benches/clamp/vddh_ramp.sp, schematic.

| Corner | From 1.0 V (ns) | From 1.5 V (ns) | From 2.5 V (ns) |
|---|---|---|---|
| typical | 17.5 | 5.8 | 3.2 |
| slow cold | 35.3 | 7.3 | 3.4 |
| slow hot | 24.0 | 9.8 | 5.4 |
| fast hot | 9.2 | 4.9 | 3.2 |
| fast cold | 11.5 | 3.5 | 2.1 |

### VDDL collapse and return (case 3)

The collapse deck starts clear with both supplies at full level, drops VDDL to 0 V in 1 us, ramps it back over 10 us with pd low, and applies a 100 ns `r` pulse with `pdn` high at 30 us. The latch is set when `clamp` passes VDDH/2.

From `make clamp-records`, benches/clamp/collapse.sp, schematic.

| Corner | Set after collapse starts (us) | VDDL at set (V) | Dip of `clamp` before wake (mV) | Highest `clamp_n` before wake (uV) | `clamp` after wake (V) |
|---|---|---|---|---|---|
| typical | 0.67 | 0.59 | 71 | 0.2 | 0.00 |
| slow cold | 0.55 | 0.68 | 84 | 0.1 | 0.00 |
| slow hot | 0.79 | 0.32 | 81 | 0.7 | 0.00 |
| fast hot | 0.75 | 0.49 | 67 | 0.5 | 0.00 |
| fast cold | 0.60 | 0.77 | 52 | 0.0 | 0.00 |

The set time is set by the pull-up charging the 72 fF sense capacitor. The dip in `clamp` on return is charge sharing with the reset stack capacitor when `present` comes back, and `clamp_n` stays below 2 uV.

### Reset (case 4)

The reset deck starts set, pulses `r` for 100 ns with pd low, raises pd, pulses `r` again, and then pulses `r` with pd and pdn both forced high (not a legal input). Times run from `r` passing VDDL/2.

From `make clamp-records`, benches/clamp/reset.sp, schematic.

| Corner | Clear time (ns) | `clamp_n` past VDDH/2 (ns) | `clamp` with pd high during `r` (V) | Lowest `clamp`, pd and pdn high (V) | Highest `clamp_n`, pd and pdn high (V) | `clamp` afterwards (V) |
|---|---|---|---|---|---|---|
| typical | 1.9 | 21.5 | 5.00 | 0.05 | 0.02 | 5.00 |
| slow cold | 3.6 | 26.3 | 4.50 | 0.06 | 0.02 | 4.50 |
| slow hot | 4.3 | 39.8 | 4.50 | 0.05 | 0.02 | 4.50 |
| fast hot | 1.6 | 19.9 | 5.50 | 0.06 | 0.02 | 5.50 |
| fast cold | 1.2 | 12.6 | 5.50 | 0.06 | 0.02 | 5.50 |

With the minimum stack the clear took 5 to 27 ns, and `clamp_n` passed VDDH/2 after 21 to 91 ns. With pd and pdn forced high the wider stack now pulls `clamp` down to 0.05 to 0.06 V during the pulse (0.26 to 0.40 V before), while `clamp_n` stays low and the latch is still set afterwards.

The dominance deck drives `r` and `pdn` at the corner's VDDL level with the clamp's VDDL absent, and the marginal deck drives them at VDDL held 20, 50 and 100 mV below the threshold, which it first finds with a DC sweep. In both `r` pulses five times and `present` is low. The table gives how far `clamp` drops below VDDH.

From `make clamp-records`, benches/clamp/dominance.sp and benches/clamp/marginal.sp, schematic.

| Corner | VDDL absent (mV) | 20 mV below threshold (mV) | 50 mV below (mV) | 100 mV below (mV) |
|---|---|---|---|---|
| typical | 0.0 | 0.0 | 0.0 | 0.0 |
| slow cold | 0.0 | 0.0 | 0.0 | 0.0 |
| slow hot | 0.2 | 0.5 | 0.2 | 0.2 |
| fast hot | 1.6 | 9.4 | 2.4 | 1.2 |
| fast cold | 0.0 | 0.0 | 0.0 | 0.0 |

The latch holds in every case, but the earlier statement that `clamp` stays above VDDH - 2 mV no longer holds at fast hot. There `present` is not fully off, and `clamp` drops 9.4 mV with VDDL 20 mV below the threshold and 2.4 mV at 50 mV below.

### Device voltage

Each deck that switches reports the largest voltage across any pair of terminals of any device of its clamps, over all corners.

From `make clamp-records`, benches/clamp/vddh_ramp.sp and benches/clamp/collapse.sp and benches/clamp/reset.sp and benches/clamp/recharge.sp and benches/clamp/marginal.sp and benches/clamp/dominance.sp, schematic.

| Deck | Largest pair (V) | Device | Between | Corner |
|---|---|---|---|---|
| vddh_ramp | 5.500 | xlimit1 (d to g) | `supply1` to `0` | fast cold |
| collapse | 5.512 | xresetpresent (g to s) | `present` to `reset_mid` | fast hot |
| reset | 5.512 | xresetpresent (g to s) | `present` to `reset_mid` | fast hot |
| recharge | 5.512 | xresetpresent (g to s) | `present` to `reset_mid` | fast hot |
| marginal | 5.539 | xresetpresent (d to s) | `clamp_20` to `reset_mid` | fast cold |
| dominance | 5.560 | xresetpresent (d to s) | `clamp` to `reset_mid` | fast hot |

The recharge deck pulses `r` five times with the latch clear. Every deck but the ramp puts more than 5.5 V across a device at VDDH 5.5 V, by 12 to 60 mV, so the clamp alone misses the 5.5 V device limit at the fast corners. The earlier figures were 5.505 to 5.519 V. Most of the excess is `reset_mid` pushed below vss by the falling `r` edge (to -61 mV in the dominance deck at fast hot), which the wider `r` device couples more strongly than the minimum one did (doc/failures/clamp-reset-stack-charge.md). The `reset_mid` figure comes from a scratch run of the same deck at fast hot that kept its waveforms. The collapse deck read 5.538 V, from `sense` rising 38 mV above VDDH while VDDL returned, until the pull-up gates moved to vss (doc/failures/clamp-sense-vddl-ramp.md). It now reads 5.512 V on the reset stack, as the reset and recharge decks do.

### Input capacitance

The input charge deck steps one input at a time from 0 V to VDDL with the latch clear and divides the charge drawn by VDDL. The step on `pd` flips the latch, and the step on `r` comes with `pdn` high.

From `make clamp-records`, benches/clamp/input_charge.sp, schematic.

| Corner | `pd` (fF) | `r` (fF) | `pdn` (fF) |
|---|---|---|---|
| typical | 4.63 | 3.02 | 3.02 |
| slow cold | 4.48 | 2.81 | 2.81 |
| slow hot | 4.60 | 2.93 | 2.92 |
| fast hot | 4.89 | 3.19 | 3.18 |
| fast cold | 4.81 | 3.11 | 3.11 |

The 2 um devices put about 4.6 times the earlier input capacitance (1.0, 0.64 and 0.66 fF at typical) on the front end's drivers.

## Design failures and fixes

- **Long stack devices.** The first pull-up was six pfets of 0.42/20 um. On a 1 us VDDH ramp their internal nodes went as low as -2.9 V in the models at slow hot, which put 5.13 V across a device at VDDH 5.0 V. The 20 um devices draw their inversion charge from the small internal nodes. A stack of 24 devices of 5 um with the same total length stays within a few mV of the rails.
- **Reset stack order.** With `r` or `pdn` at the top of the stack, the `pdn` falling edge pushed the floating node below the top device to -0.28 V, and the top device saw VDDH + 0.28 V. We moved the `present` device to the top, where the node below it stays a threshold below `clamp`.
- **Floating `reset_mid`.** While `present` is off, `r` edges at a VDDL just below the threshold (0.75 to 0.95 V) pushed `reset_mid` below 0 V, and the `present` device saw up to 5.78 V. The 32 fF capacitor on that node brought the excess down to 8 mV with the minimum reset stack. With the wider stack it is 41 mV in the marginal deck and 60 mV with VDDL absent (see Device voltage).
- **Long latch pfets.** Latch pull-ups of 0.42/2 to 0.42/4 um coupled `clamp` and `clamp_n` so strongly that each flip drove the other node 30 to 60 mV outside the rails. Short switching pfets behind long limiters and minimum set and reset devices reduced this to a few mV.
- **Start-up kick.** With `clamp_n` started at 0.4 V at VDDH 0 V, it rose to between 0.51 and 0.78 V before VDDH reached a threshold. Below about 0.6 V of VDDH no device conducts, so the kick only decays by capacitive division. We enlarged the `clamp_n` capacitor to 5 x 5 um and test with a 0.2 V kick. The latch cleared outright at VDDH 1.0 V or above still sets. The capacitor is 4.8 x 4.8 um now, which keeps the set within 2 ns with the shield on the sense set device.
- **Sense outside the rails.** With the pull-up gates on vddl, a VDDL ramp lifted `sense` 0.14 V above VDDH, a falling VDDH pulled it below vss while `clamp_n` was still high, and the pd edge kicked it below vss through the neighbouring `clamp_n` track. The gates are on vss now, shield nfets gated by vddh sit below `sense` and between `clamp_n` and the sense set device, and the tracks were reordered (doc/failures/clamp-sense-vddl-ramp.md, clamp-sense-vddh-fall.md and clamp-sense-track.md).

## Open issues

- While VDDL sits inside the sense band, the `present` inverter draws a crowbar current. VDDH current peaked at 93 uA (fast cold), 72 uA (fast hot) and 59 uA (typical) in the slow fall deck. A longer pfet there limits this but raises the `present` overshoot to 18 mV.
- The sense current is 0.73 uA at fast hot and 1.18 uA at fast cold. Two more rows of the stack (32 devices) would cut it by about a quarter, for about 44 um2.
- At VDDH 5.5 V the clamp alone puts up to 5.56 V across a device, mostly through `reset_mid` (see Device voltage). The open device_voltage row in signoff/pending already names `reset_mid` among its sources.
- Every figure above is from schematic simulation. The drawn `sense` was checked on the power-down, start-up and VDDH ramp benches at ff_hot (doc/failures/clamp-sense-track.md), and `reset_mid` has not been.
