# Power-down clamp

The clamp is a set-reset latch in the VDDH domain that decides whether the output may follow the input. While `clamp` is high and `clamp_n` is low the output stage is forced. The latch is set by a sense of VDDL or by `pd`, and it is cleared only by a wake pulse on `r` while `pdn` is high and VDDL is present. All devices are 5 V devices (nfet_g5v0d10v5, pfet_g5v0d10v5) and all capacitors are sky130_fd_pr__cap_mim_m3_1. The netlist is `cells/wooshift_clamp.spice`.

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

- **VDDL sense.** A stack of 24 pfets (0.42/5 um) from vddh pulls the node `sense` up, and one weak nfet (0.42/2 um) gated by vddl pulls it down. The pull-up gates are tied to vddl, so the stack draws least while VDDL is present and pulls hardest once it is gone. A 6 x 6 um MIM capacitor (72 fF) from vddh to `sense` is many times the node's few fF to vss, so `sense` follows a VDDH ramp and reads "absent" from the start (1.9 to 2.1 V when VDDH passes 2.5 V on the 1 us ramp).
- **Present.** An inverter on `sense` makes `present`, which is high only while VDDL is present. It gates the top device of the reset stack, so reset is impossible whenever the sense reads absent, and the set side wins.
- **Latch.** Two cross-coupled inverters. Each pull-up is a short pfet behind a long limiter pfet (0.42/8 um, gate on vss). The latch is weak enough that a minimum nfet gated at 1.5 V can flip it, and the switching devices carry little gate charge.
- **Set.** Two nfets from `clamp_n` to vss, a minimum one gated by `sense` and a 2 um one gated by `pd`. The pd device was minimum at first and took 7.7 ns to pull `clamp_n` to mid-rail at slow cold, so PD shortly after a rising input left out high until PD + 10 ns (doc/failures/pd-after-input-edge.md). Its gate is driven by `pds`, whose fall is stretched over about 2 ns so that the latch takes back the channel charge as it leaves. A 5 x 5 um MIM capacitor holds `clamp_n` near 0 V and a 3 x 3 um one from vddh tips `clamp` high on a VDDH ramp.
- **Reset.** Three nfets in series from `clamp` to vss, gated by `present` (1 um), `r` and `pdn` (2 um each) from the top. A 4 x 4 um MIM capacitor sits on the node below the `present` device. The stack was first built of minimum devices, and the figures in this note come from that version. In the macro bench at VDDL 1.2 V a wake pulse then pulled `clamp` only to 3.6 V, so the stack was widened. The block-level decks have not been run again on the wider stack, whose effect is seen only in the macro benches.

The static VDDH current while VDDL is present is the sense current plus leakage. With VDDL absent, `sense` sits at VDDH, every path is off and only leakage flows.

## Measured figures

The block-level figures below were taken before the pd set device was widened. The wider device changes only the set time from pd, which the powerdown bench measures at the top level.

Every figure below comes from a schematic simulation of the clamp alone, with the kit models in ngspice 45. The block-level decks named below were scratch runs and are not kept in the repository. The macro benches (startup, powerdown, idle) repeat the same cases at the top level. Loads are 10 fF to vss and 10 fF to vddh on each output unless stated. The r, pd and pdn drivers follow VDDL through 5 kOhm with 1 ns edges. The corners are typical (27 C, VDDH 5.0 V, VDDL 1.8 V), slow cold (-40 C, 4.5 V, 1.5 V), slow hot (125 C, 4.5 V, 1.5 V), fast hot (125 C, 5.5 V, 1.95 V) and fast cold (-40 C, 5.5 V, 1.95 V).

### Sense threshold and current

These figures come from the sense threshold deck, a DC sweep of VDDL from 0 to 2 V with the inputs low. The threshold is the VDDL at which `sense` crosses VDDH/2. The band runs from `sense` at VDDH - 0.5 V to `sense` at 1 V.

| Corner | Threshold (V) | Band (V) | `sense` at 1.5 V | `sense` at 1.2 V |
|--------|---------------|----------|------------------|------------------|
| typical | 0.96 | 0.87 to 0.97 | 18 mV | 41 mV |
| slow cold | 1.04 | 0.98 to 1.04 | 12 mV | 35 mV |
| slow hot | 0.86 | 0.77 to 0.86 | 14 mV | 29 mV |
| fast hot | 0.85 | 0.71 to 0.86 | 26 mV | 47 mV |
| fast cold | 1.03 | 0.92 to 1.03 | 24 mV | 56 mV |

VDDL of 1.5 V at slow cold reads present with 0.46 V of margin, and 1.2 V at typical with 0.24 V. In the slow fall deck (VDDL from full level to 0 V in 50 us) the latch set at 0.83 V at fast hot and 0.93 V at typical.

The idle decks hold the latch for 10 us and average the VDDH current over the last 2 us.

| Corner | Sense current, clear (uA) | Total VDDH, clear (uA) | Total VDDH, set, VDDL absent (nA) |
|--------|---------------------------|------------------------|-----------------------------------|
| fast hot | 0.283 | 0.294 | 2.5 |
| fast cold | 0.435 | 0.443 | 0.03 |
| typical | 0.240 | 0.241 | 0.03 |
| slow cold | 0.216 | 0.217 | 0.02 |
| slow hot | 0.148 | 0.149 | 0.3 |

The sense current is the drain current of the top pull-up device. At fast hot the clamp's own leakage is about 11 nA beside it. Note that the fast cold corner, which the idle budget does not cover, is above 0.4 uA.

### VDDH ramp (case 1 and 2)

The ramp decks take VDDH from 0 to 5.0 V in 1 us and in 50 us, with `clamp_n` started at 0.2 V and `clamp` at 0 V to push the latch toward clear. The worst-load variant puts all 20 fF of `clamp_n` load on vddh and all of `clamp` on vss.

| Deck | Largest `clamp_n` over all corners (V) | Final `clamp` (V) |
|------|----------------------------------------|-------------------|
| 1 us, VDDL absent | 0.31 (0.42 worst load, fast cold) | 5.0 |
| 50 us, VDDL absent | 0.28 (0.37 worst load, slow cold) | 5.0 |
| 1 us and 50 us, VDDL and pd at 1.8 V | 0.20, the starting value | 5.0 |

The ramp from clear deck starts the latch fully clear at VDDH 1.0, 1.5 and 2.5 V with VDDL absent. The sense set pulls `clamp_n` below 0.5 V within 17 ns (slow cold, from 1.0 V) and within 5.1 ns from 1.5 V at every corner.

### VDDL collapse and return (case 3)

The collapse deck starts clear with VDDL at 1.8 V and VDDH at 5.0 V, drops VDDL to 0 V in 1 us, ramps it back to 1.8 V over 10 us with pd low, and applies a 100 ns `r` pulse with `pdn` high at 30 us.

| Corner | Set after collapse starts (us) | VDDL at set (V) | Lowest `clamp` before wake (V) | `clamp` after wake (V) |
|--------|--------------------------------|-----------------|--------------------------------|------------------------|
| typical | 0.75 | 0.45 | 4.94 | 0.00 |
| slow cold | 0.72 | 0.50 | 4.94 | 0.00 |
| slow hot | 0.93 | 0.12 | 4.93 | 0.00 |
| fast hot | 0.80 | 0.36 | 4.94 | 0.00 |
| fast cold | 0.63 | 0.66 | 4.96 | 0.00 |

The set time is set by the pull-up charging the 72 fF sense capacitor. The dip in `clamp` on return is charge sharing with the reset stack capacitor when `present` comes back, and `clamp_n` stays below 1 uV.

### Reset (case 4)

The reset deck starts set, pulses `r` for 100 ns with pd low, raises pd, pulses `r` again, and then pulses `r` with pd and pdn both forced high.

| Corner | Clear time (ns) | `clamp_n` past VDDH/2 (ns) | `clamp` with pd high during `r` (V) |
|--------|-----------------|----------------------------|-------------------------------------|
| slow cold | 25 | 77 | 4.50 |
| slow hot | 27 | 91 | 4.50 |
| typical | 9 | 36 | 5.00 |
| fast hot | 7 | 31 | 5.50 |
| fast cold | 5 | 21 | 5.50 |

With pd and pdn forced high together (not a legal input) `clamp` dips to between 0.26 and 0.40 V during the pulse while `clamp_n` stays low, and the latch is still set afterwards. The dominance deck drives `r` and `pdn` at 1.8 V with VDDL absent, and the marginal deck drives them at VDDL held just below the threshold. `clamp` stays above VDDH - 2 mV in both because `present` is low.

### Device voltage

Each deck reports the largest voltage across every pair of terminals of every device.

| Decks | Largest pair (V) | Where |
|-------|------------------|-------|
| cases 1 to 3 (VDDH 5.0 V) | 5.05 | `sense` to vss, slow hot, VDDL returning |
| case 4 at VDDH 5.5 V | 5.505 | `present` to `reset_mid`, fast hot |
| recharge pulses, clear, 5.5 V | 5.505 | `present` to `reset_mid`, fast hot |
| marginal VDDL, 5.5 V | 5.508 | `clamp` to `reset_mid`, fast cold |
| dominance, r and pdn at 1.8 V with VDDL absent, 5.5 V | 5.519 | `clamp` to `reset_mid`, fast hot |

The remaining 5 to 8 mV above 5.5 V come from charge injection of 1 ns gate edges into `reset_mid` and `clamp`.

### Input capacitance

From the input charge deck at typical, charge drawn for a 0 to 1.8 V step divided by 1.8 V: `pd` 1.0 fF (including the latch flip), `r` 0.64 fF, `pdn` 0.66 fF.

## Design failures and fixes

- **Long stack devices.** The first pull-up was six pfets of 0.42/20 um. On a 1 us VDDH ramp their internal nodes went as low as -2.9 V in the models at slow hot, which put 5.13 V across a device at VDDH 5.0 V. The 20 um devices draw their inversion charge from the small internal nodes. A stack of 24 devices of 5 um with the same total length stays within a few mV of the rails.
- **Reset stack order.** With `r` or `pdn` at the top of the stack, the `pdn` falling edge pushed the floating node below the top device to -0.28 V, and the top device saw VDDH + 0.28 V. We moved the `present` device to the top, where the node below it stays a threshold below `clamp`.
- **Floating `reset_mid`.** While `present` is off, `r` edges at a VDDL just below the threshold (0.75 to 0.95 V) pushed `reset_mid` below 0 V, and the `present` device saw up to 5.78 V. The 32 fF capacitor on that node brings the excess down to 8 mV.
- **Long latch pfets.** Latch pull-ups of 0.42/2 to 0.42/4 um coupled `clamp` and `clamp_n` so strongly that each flip drove the other node 30 to 60 mV outside the rails. Short switching pfets behind long limiters and minimum set and reset devices reduced this to a few mV.
- **Start-up kick.** With `clamp_n` started at 0.4 V at VDDH 0 V, it rose to between 0.51 and 0.78 V before VDDH reached a threshold. Below about 0.6 V of VDDH no device conducts, so the kick only decays by capacitive division. We enlarged the `clamp_n` capacitor to 5 x 5 um and test with a 0.2 V kick. The latch cleared outright at VDDH 1.0 V or above still sets.

## Open issues

- While VDDL sits inside the sense band, the `present` inverter draws a crowbar current. VDDH current peaked at 72 uA (fast hot) and 59 uA (typical) in the slow fall deck. A longer pfet there limits this but raises the `present` overshoot to 18 mV.
- The sense current at fast cold is 0.44 uA.
- Every figure is from schematic simulation. Layout parasitics on `sense` and `reset_mid` have not been checked.
