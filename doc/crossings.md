# Crossings

The four CI corners pair slow transistors with low supplies and fast transistors with high supplies. Here the shortest bench of each block is run once at the crossings of process, supply, temperature and passives that the specification's ranges allow beyond those corners, and each figure is held to the limit of the locked row of its bench. Every figure here comes from the schematic netlists, as signoff reported for each row. The configuration gives wooshift_cell_a and wooshift_cell_b a layout, so those blocks are simulated from their extracted netlists and the others from their schematics.

The runs are made by `make crossings`, which is not part of CI. A missed row is recorded here and does not stop the run. The printed output of each bench is kept in `build/crossings/BENCH.log`, and its run folders in `build/crossings/BENCH/`.

## Crossings

| Crossing | Process | VDDL | VDDH | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| sf_cold | sf | 1.5 V | 5.5 V | -40 C | typical |
| sf_hot | sf | 1.5 V | 5.5 V | 125 C | typical |
| fs_cold | fs | 1.5 V | 5.5 V | -40 C | typical |
| fs_hot | fs | 1.5 V | 5.5 V | 125 C | typical |
| ff_hot_vddl_low | ff | 1.5 V | 5.5 V | 125 C | low |
| ss_cold_vddh_high | ss | 1.5 V | 5.5 V | -40 C | high |
| ff_cold | ff | 1.95 V | 5.5 V | -40 C | low |
| ff_hot_rc_high | ff | 1.95 V | 5.5 V | 125 C | high |
| ss_cold_rc_low | ss | 1.5 V | 4.5 V | -40 C | low |

The rows delay_rise and delay_fall are run with vdd=1.5 at every crossing, as their locked rows are.

## Benches

| Bench | Blocks | Wall time at the crossings |
|---|---|---|
| delay | front end and t_d chain, cells A and B, output buffer | 28 s |
| toggle | cells A and B at 25 MHz, recharge block, device voltage | 94 s |
| startup | power-down clamp, its VDDL sense while VDDH ramps | 53 s |
| powerdown | power-down clamp with pd and VDDL ramps, wake | 222 s |

energy, mismatch, idle and macro are left out, because every block is already run by one of these. energy has a single row, which the specification sets at the typical corner, and mismatch runs the same blocks as delay and is judged over 200 samples at ss_cold. One run of idle takes about 60 s at tt and one of macro about 100 s, against 26 s for toggle and 41 s for powerdown, which run the recharge block and the clamp.

Every bench prints device_v_max, but the locked row judges it on toggle alone, so it has no limit in the other tables.

## Rows

| Row | Limit | Worst | Where | Missed at |
|---|---|---|---|---|
| delay_rise (delay) | at most 6 ns | 2.832 | fs_hot (vdd=1.5) | none |
| delay_fall (delay) | at most 6 ns | 2.836 | fs_hot (vdd=1.5) | none |
| swing_25mhz (toggle) | at most 0 half periods | 0 | sf_cold | none |
| device_voltage (toggle) | at most 5.5 V | 5.7168 | sf_cold | sf_cold, sf_hot, fs_cold, fs_hot, ff_hot_vddl_low, ss_cold_vddh_high, ff_cold, ff_hot_rc_high |
| startup_hold (startup) | at most 0.5 V | 0.019435 | ss_cold_vddh_high | none |
| pd_hold (powerdown) | at most 0.5 V | 9.9134e-05 | fs_hot | none |
| ramp_hold (powerdown) | at most 0.5 V | 1.2627e-07 | fs_hot | none |
| wake (powerdown) | at most 500 ns | 314.15 | fs_hot | none |

## delay

Blocks: front end and t_d chain, cells A and B, output buffer.

Run by `signoff sim crossings/wooshift_crossings.toml delay --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_vddl_low,ss_cold_vddh_high,ff_cold,ff_hot_rc_high,ss_cold_rc_low -j 3 --out build/crossings/delay`, which exited with status 0 after 28 s.

| Crossing | tpd_rise_ns (at most 6 ns) | tpd_fall_ns (at most 6 ns) | device_v_max | Result |
|---|---|---|---|---|
| sf_cold (vdd=1.5) | 2.2034 | 2.1836 | 5.7168 | met |
| sf_hot (vdd=1.5) | 2.4295 | 2.2987 | 5.6242 | met |
| fs_cold (vdd=1.5) | 2.5243 | 2.5665 | 5.6758 | met |
| fs_hot (vdd=1.5) | 2.832 | 2.836 | 5.6409 | met |
| ff_hot_vddl_low (vdd=1.5) | 2.2938 | 2.1817 | 5.6159 | met |
| ss_cold_vddh_high (vdd=1.5) | 2.7238 | 2.6959 | 5.7058 | met |
| ff_cold (vdd=1.5) | 2.0131 | 1.9393 | 5.6894 | met |
| ff_hot_rc_high (vdd=1.5) | 2.2938 | 2.1817 | 5.6159 | met |
| ss_cold_rc_low (vdd=1.5) | 2.831 | 2.5547 | 4.7044 | met |

## toggle

Blocks: cells A and B at 25 MHz, recharge block, device voltage.

Run by `signoff sim crossings/wooshift_crossings.toml toggle --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_vddl_low,ss_cold_vddh_high,ff_cold,ff_hot_rc_high,ss_cold_rc_low -j 3 --out build/crossings/toggle`, which exited with status 1 after 94 s.

| Crossing | missed_half_periods (at most 0 half periods) | td_rise_ns | td_fall_ns | device_v_max (at most 5.5 V) | Result |
|---|---|---|---|---|---|
| sf_cold | 0 | 3.3158 | 3.174 | 5.7168 (missed) | missed (device_voltage) |
| sf_hot | 0 | 3.3333 | 3.3867 | 5.6448 (missed) | missed (device_voltage) |
| fs_cold | 0 | 4.7658 | 4.5922 | 5.6796 (missed) | missed (device_voltage) |
| fs_hot | 0 | 4.1665 | 4.1051 | 5.6661 (missed) | missed (device_voltage) |
| ff_hot_vddl_low | 0 | 2.8882 | 2.888 | 5.6362 (missed) | missed (device_voltage) |
| ss_cold_vddh_high | 0 | 5.0903 | 4.8 | 5.7058 (missed) | missed (device_voltage) |
| ff_cold | 0 | 1.4288 | 1.4098 | 5.7116 (missed) | missed (device_voltage) |
| ff_hot_rc_high | 0 | 1.7401 | 1.7064 | 5.6676 (missed) | missed (device_voltage) |
| ss_cold_rc_low | 0 | 5.0906 | 4.798 | 4.7091 | met |

Notes of the runs that missed a row:

- sf_cold:
  - rising xdut.a at 240.729 ns, xdut.b at 244.045 ns
  - falling xdut.a at 261 ns, xdut.b at 264.174 ns
  - worst device xdut.xcell_a.x8 (sky130_fd_pr__pfet_g5v0d10v5) 5.71675 V from d (vddhc) to g (xdut.ob) at 204.434 ns
- sf_hot:
  - rising xdut.a at 240.623 ns, xdut.b at 243.956 ns
  - falling xdut.a at 260.914 ns, xdut.b at 264.301 ns
  - worst device xdut.xcell_a.x7 (sky130_fd_pr__nfet_g5v0d10v5) 5.64478 V from s (xdut.xcell_a.obbi) to d (0) at 2001.97 ns
- fs_cold:
  - rising xdut.a at 240.682 ns, xdut.b at 245.448 ns
  - falling xdut.a at 260.856 ns, xdut.b at 265.448 ns
  - worst device xdut.xcell_a.x8 (sky130_fd_pr__pfet_g5v0d10v5) 5.67961 V from d (vddhc) to g (xdut.ob) at 1806.14 ns
- fs_hot:
  - rising xdut.a at 240.658 ns, xdut.b at 244.824 ns
  - falling xdut.a at 260.925 ns, xdut.b at 265.031 ns
  - worst device xdut.xcell_a.x8 (sky130_fd_pr__pfet_g5v0d10v5) 5.66611 V from s (xdut.xcell_a.obi) to g (xdut.ob) at 2215.11 ns
- ff_hot_vddl_low:
  - rising xdut.a at 240.54 ns, xdut.b at 243.429 ns
  - falling xdut.a at 260.771 ns, xdut.b at 263.659 ns
  - worst device xdut.xcell_a.x7 (sky130_fd_pr__nfet_g5v0d10v5) 5.63621 V from s (xdut.xcell_a.obbi) to d (0) at 2001.76 ns
- ss_cold_vddh_high:
  - rising xdut.a at 240.841 ns, xdut.b at 245.931 ns
  - falling xdut.a at 261.08 ns, xdut.b at 265.88 ns
  - worst device xdut.xcell_a.x8 (sky130_fd_pr__pfet_g5v0d10v5) 5.70582 V from d (vddhc) to g (xdut.ob) at 1806.52 ns
- ff_cold:
  - rising xdut.a at 240.393 ns, xdut.b at 241.822 ns
  - falling xdut.a at 260.514 ns, xdut.b at 261.923 ns
  - worst device xdut.xcell_a.x8 (sky130_fd_pr__pfet_g5v0d10v5) 5.71164 V from s (xdut.xcell_a.obi) to g (xdut.ob) at 2203.85 ns
- ff_hot_rc_high:
  - rising xdut.a at 240.406 ns, xdut.b at 242.147 ns
  - falling xdut.a at 260.582 ns, xdut.b at 262.288 ns
  - worst device xdut.xcell_a.x7 (sky130_fd_pr__nfet_g5v0d10v5) 5.6676 V from s (xdut.xcell_a.obbi) to d (0) at 2001.29 ns

## startup

Blocks: power-down clamp, its VDDL sense while VDDH ramps.

Run by `signoff sim crossings/wooshift_crossings.toml startup --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_vddl_low,ss_cold_vddh_high,ff_cold,ff_hot_rc_high,ss_cold_rc_low -j 3 --out build/crossings/startup`, which exited with status 0 after 53 s.

| Crossing | out_max_v (at most 0.5 V) | device_v_max | Result |
|---|---|---|---|
| sf_cold | 0.018324 | 5.5007 | met |
| sf_hot | 0.01299 | 5.5008 | met |
| fs_cold | 0.016629 | 5.5007 | met |
| fs_hot | 0.016993 | 5.5012 | met |
| ff_hot_vddl_low | 0.012918 | 5.5007 | met |
| ss_cold_vddh_high | 0.019435 | 5.5009 | met |
| ff_cold | 0.016435 | 5.5006 | met |
| ff_hot_rc_high | 0.012884 | 5.5011 | met |
| ss_cold_rc_low | 0.019217 | 4.5008 | met |

## powerdown

Blocks: power-down clamp with pd and VDDL ramps, wake.

Run by `signoff sim crossings/wooshift_crossings.toml powerdown --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_vddl_low,ss_cold_vddh_high,ff_cold,ff_hot_rc_high,ss_cold_rc_low -j 3 --out build/crossings/powerdown`, which exited with status 0 after 222 s.

| Crossing | out_pd_max_v (at most 0.5 V) | out_ramp_max_v (at most 0.5 V) | wake_ns (at most 500 ns) | device_v_max | Result |
|---|---|---|---|---|---|
| sf_cold | 3.1627e-08 | 7.9756e-09 | 303.67 | 5.9855 | met |
| sf_hot | 1.1496e-07 | 1.6351e-08 | 310.13 | 6.0558 | met |
| fs_cold | 1.6319e-07 | 7.6131e-09 | 307.5 | 6.3317 | met |
| fs_hot | 9.9134e-05 | 1.2627e-07 | 314.15 | 6.0579 | met |
| ff_hot_vddl_low | 1.0165e-07 | 7.3489e-08 | 307.53 | 6.0629 | met |
| ss_cold_vddh_high | 8.6506e-08 | 7.0035e-09 | 309.17 | 6.2156 | met |
| ff_cold | 7.8346e-09 | 8.3219e-09 | 299.97 | 6.2842 | met |
| ff_hot_rc_high | 4.5118e-07 | 7.3488e-08 | 308.81 | 6.0552 | met |
| ss_cold_rc_low | 6.87e-08 | 1.0321e-09 | 307.15 | 5.0412 | met |
