# Crossings

The four CI corners pair slow transistors with low supplies and fast transistors with high supplies. Here the shortest bench of each block is run once at the crossings of process, supply, temperature and passives that the specification's ranges allow beyond those corners, and each figure is held to the limit of the locked row of its bench. signoff marked no row as run on a schematic netlist. The configuration gives every block a layout (wooshift_buffer, wooshift_cell_a, wooshift_cell_b, wooshift_clamp, wooshift_delay, wooshift_recharge), so every block is simulated from its extracted netlist.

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
| delay | front end and t_d chain, cells A and B, output buffer | 30 s |
| toggle | cells A and B at 25 MHz, recharge block, device voltage | 113 s |
| startup | power-down clamp, its VDDL sense while VDDH ramps | 53 s |
| powerdown | power-down clamp with pd and VDDL ramps, wake | 161 s |

energy, mismatch, idle and macro are left out, because every block is already run by one of these. energy has a single row, which the specification sets at the typical corner, and mismatch runs the same blocks as delay and is judged over 200 samples at ss_cold. One run of idle takes about 60 s at tt and one of macro about 100 s, against 26 s for toggle and 41 s for powerdown, which run the recharge block and the clamp.

Every bench prints device_v_max, but the locked row judges it on toggle alone, so it has no limit in the other tables.

## Rows

| Row | Limit | Worst | Where | Missed at |
|---|---|---|---|---|
| delay_rise (delay) | at most 6 ns | 3.1276 | ss_cold_rc_low (vdd=1.5) | none |
| delay_fall (delay) | at most 6 ns | 2.9323 | fs_hot (vdd=1.5) | none |
| swing_25mhz (toggle) | at most 0 half periods | 0 | sf_cold | none |
| device_voltage (toggle) | at most 5.5 V | 5.7472 | ss_cold_vddh_high | sf_cold, sf_hot, fs_cold, fs_hot, ff_hot_vddl_low, ss_cold_vddh_high, ff_cold, ff_hot_rc_high |
| high_node_step (toggle) | at most 0.1 V | 0.015177 | fs_cold | none |
| thin_voltage_toggle (toggle) | at most 1.95 V | 2.0445 | ff_cold | ff_cold, ff_hot_rc_high |
| startup_hold (startup) | at most 0.5 V | 0.025217 | fs_hot | none |
| pd_hold (powerdown) | at most 0.5 V | 0.0018753 | fs_hot | none |
| ramp_hold (powerdown) | at most 0.5 V | 1.4459e-06 | fs_hot | none |
| wake (powerdown) | at most 500 ns | 318.47 | fs_hot | none |
| thin_voltage_powerdown (powerdown) | at most 1.95 V | 2.0572 | ff_cold | ff_cold, ff_hot_rc_high |

## delay

Blocks: front end and t_d chain, cells A and B, output buffer.

Run by `signoff sim crossings/wooshift_crossings.toml delay --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_vddl_low,ss_cold_vddh_high,ff_cold,ff_hot_rc_high,ss_cold_rc_low -j 3 --out build/crossings/delay`, which exited with status 0 after 30 s.

| Crossing | tpd_rise_ns (at most 6 ns) | tpd_fall_ns (at most 6 ns) | device_v_max | thin_v_max | Result |
|---|---|---|---|---|---|
| sf_cold (vdd=1.5) | 2.4617 | 2.4131 | 5.7036 | 1.6051 | met |
| sf_hot (vdd=1.5) | 2.685 | 2.5089 | 5.6097 | 1.5694 | met |
| fs_cold (vdd=1.5) | 2.6763 | 2.5749 | 5.7322 | 1.6173 | met |
| fs_hot (vdd=1.5) | 3.0552 | 2.9323 | 5.6073 | 1.5699 | met |
| ff_hot_vddl_low (vdd=1.5) | 2.5057 | 2.2985 | 5.5719 | 1.5753 | met |
| ss_cold_vddh_high (vdd=1.5) | 2.9797 | 2.8585 | 5.7472 | 1.6218 | met |
| ff_cold (vdd=1.5) | 2.1763 | 2.0154 | 5.7082 | 1.5923 | met |
| ff_hot_rc_high (vdd=1.5) | 2.5053 | 2.2985 | 5.568 | 1.5753 | met |
| ss_cold_rc_low (vdd=1.5) | 3.1276 | 2.8133 | 4.7523 | 1.6218 | met |

## toggle

Blocks: cells A and B at 25 MHz, recharge block, device voltage.

Run by `signoff sim crossings/wooshift_crossings.toml toggle --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_vddl_low,ss_cold_vddh_high,ff_cold,ff_hot_rc_high,ss_cold_rc_low -j 3 --out build/crossings/toggle`, which exited with status 1 after 113 s.

| Crossing | missed_half_periods (at most 0 half periods) | td_rise_ns | td_fall_ns | high_step_v (at most 0.1 V) | device_v_max (at most 5.5 V) | thin_v_max (at most 1.95 V) | Result |
|---|---|---|---|---|---|---|---|
| sf_cold | 0 | 2.449 | 2.5524 | -0.0063009 | 5.7033 (missed) | 1.6185 | missed (device_voltage) |
| sf_hot | 0 | 2.5355 | 2.9237 | 0.0050511 | 5.6097 (missed) | 1.5719 | missed (device_voltage) |
| fs_cold | 0 | 3.725 | 3.6658 | 0.015177 | 5.7331 (missed) | 1.6198 | missed (device_voltage) |
| fs_hot | 0 | 3.3104 | 3.7958 | 0.0083247 | 5.6107 (missed) | 1.5699 | missed (device_voltage) |
| ff_hot_vddl_low | 0 | 2.1693 | 2.6264 | 0.0019977 | 5.5719 (missed) | 1.5754 | missed (device_voltage) |
| ss_cold_vddh_high | 0 | 3.9019 | 3.8014 | 0.0078611 | 5.7472 (missed) | 1.6222 | missed (device_voltage) |
| ff_cold | 0 | 1.161 | 1.2642 | -0.0037288 | 5.6488 (missed) | 2.0445 (missed) | missed (device_voltage, thin_voltage_toggle) |
| ff_hot_rc_high | 0 | 1.3617 | 1.6725 | 0.00053307 | 5.5968 (missed) | 2.0258 (missed) | missed (device_voltage, thin_voltage_toggle) |
| ss_cold_rc_low | 0 | 3.9019 | 3.7982 | 0.0066891 | 4.7558 | 1.6222 | met |

Notes of the runs that missed a row:

- sf_cold:
  - rising xdut.a at 241.034 ns, xdut.b at 243.483 ns
  - falling xdut.a at 261.298 ns, xdut.b at 263.85 ns
  - xdut.oab -0.006301 V below VDDH 100 ns after the falling edge at 660.1 ns
  - xdut.oa -0.03299 V below VDDH 100 ns after the rising edge at 800.1 ns
  - xdut.oab -0.006603 V below VDDH 100 ns after the falling edge at 1300.1 ns
  - xdut.oa -0.03363 V below VDDH 100 ns after the rising edge at 1800.1 ns
  - xdut.oab -0.006637 V below VDDH 100 ns after the falling edge at 2500.1 ns
  - worst device xdut.xcell_a.x3 (sky130_fd_pr__pfet_g5v0d10v5) 5.70331 V from d (vddhc) to g (xdut.ob) at 803.915 ns
  - worst 1.8 V device xdut.xdelay.x49 (sky130_fd_pr__pfet_01v8) 1.61852 V from d (vddl) to s (xdut.bn) at 2003.34 ns
- sf_hot:
  - rising xdut.a at 240.862 ns, xdut.b at 243.398 ns
  - falling xdut.a at 261.023 ns, xdut.b at 263.947 ns
  - xdut.oab 0.005051 V below VDDH 100 ns after the falling edge at 660.1 ns
  - xdut.oa -0.008819 V below VDDH 100 ns after the rising edge at 800.1 ns
  - xdut.oab 0.004876 V below VDDH 100 ns after the falling edge at 1300.1 ns
  - xdut.oa -0.0088 V below VDDH 100 ns after the rising edge at 1800.1 ns
  - xdut.oab 0.004877 V below VDDH 100 ns after the falling edge at 2500.1 ns
  - worst device xdut.xrecharge.x11 (sky130_fd_pr__pfet_g5v0d10v5) 5.60974 V from d (xdut.xrecharge.e4) to s (xdut.oa) at 200.716 ns
  - worst 1.8 V device xdut.xdelay.x44 (sky130_fd_pr__nfet_01v8) 1.57191 V from d (xdut.rn) to s (0) at 1500.27 ns
- fs_cold:
  - rising xdut.a at 240.968 ns, xdut.b at 244.693 ns
  - falling xdut.a at 260.985 ns, xdut.b at 264.651 ns
  - xdut.oab 0.01512 V below VDDH 100 ns after the falling edge at 660.1 ns
  - xdut.oa -0.01081 V below VDDH 100 ns after the rising edge at 800.1 ns
  - xdut.oab 0.01518 V below VDDH 100 ns after the falling edge at 1300.1 ns
  - xdut.oa -0.0109 V below VDDH 100 ns after the rising edge at 1800.1 ns
  - xdut.oab 0.01518 V below VDDH 100 ns after the falling edge at 2500.1 ns
  - worst device xdut.xcell_a.x3 (sky130_fd_pr__pfet_g5v0d10v5) 5.73313 V from d (vddhc) to g (xdut.ob) at 2219.47 ns
  - worst 1.8 V device xdut.xdelay.x45 (sky130_fd_pr__nfet_01v8) 1.61982 V from g (xdut.xdelay.qn) to b (0) at 280.514 ns
- fs_hot:
  - rising xdut.a at 240.913 ns, xdut.b at 244.223 ns
  - falling xdut.a at 260.962 ns, xdut.b at 264.758 ns
  - xdut.oab 0.008325 V below VDDH 100 ns after the falling edge at 660.1 ns
  - xdut.oa -0.01382 V below VDDH 100 ns after the rising edge at 800.1 ns
  - xdut.oab 0.008304 V below VDDH 100 ns after the falling edge at 1300.1 ns
  - xdut.oa -0.01398 V below VDDH 100 ns after the rising edge at 1800.1 ns
  - xdut.oab 0.008303 V below VDDH 100 ns after the falling edge at 2500.1 ns
  - worst device xdut.xcell_a.x3 (sky130_fd_pr__pfet_g5v0d10v5) 5.61074 V from d (vddhc) to g (xdut.ob) at 2219.01 ns
  - worst 1.8 V device xdut.xdelay.x45 (sky130_fd_pr__nfet_01v8) 1.56993 V from g (xdut.xdelay.qn) to b (0) at 560.443 ns
- ff_hot_vddl_low:
  - rising xdut.a at 240.739 ns, xdut.b at 242.909 ns
  - falling xdut.a at 260.821 ns, xdut.b at 263.448 ns
  - xdut.oab 0.001998 V below VDDH 100 ns after the falling edge at 660.1 ns
  - xdut.oa -0.01628 V below VDDH 100 ns after the rising edge at 800.1 ns
  - xdut.oab 0.001617 V below VDDH 100 ns after the falling edge at 1300.1 ns
  - xdut.oa -0.01657 V below VDDH 100 ns after the rising edge at 1800.1 ns
  - xdut.oab 0.001616 V below VDDH 100 ns after the falling edge at 2500.1 ns
  - worst device xdut.xrecharge.x11 (sky130_fd_pr__pfet_g5v0d10v5) 5.57186 V from d (xdut.xrecharge.e4) to s (xdut.oa) at 200.55 ns
  - worst 1.8 V device xdut.xdelay.x44 (sky130_fd_pr__nfet_01v8) 1.57544 V from d (xdut.rn) to s (0) at 2200.26 ns
- ss_cold_vddh_high:
  - rising xdut.a at 241.194 ns, xdut.b at 245.096 ns
  - falling xdut.a at 261.344 ns, xdut.b at 265.145 ns
  - xdut.oab 0.007861 V below VDDH 100 ns after the falling edge at 660.1 ns
  - xdut.oa -0.01906 V below VDDH 100 ns after the rising edge at 800.1 ns
  - xdut.oab 0.007808 V below VDDH 100 ns after the falling edge at 1300.1 ns
  - xdut.oa -0.0195 V below VDDH 100 ns after the rising edge at 1800.1 ns
  - xdut.oab 0.007809 V below VDDH 100 ns after the falling edge at 2500.1 ns
  - worst device xdut.xcell_a.x3 (sky130_fd_pr__pfet_g5v0d10v5) 5.74722 V from d (vddhc) to g (xdut.ob) at 245.743 ns
  - worst 1.8 V device xdut.xdelay.x45 (sky130_fd_pr__nfet_01v8) 1.62222 V from g (xdut.xdelay.qn) to b (0) at 280.634 ns
- ff_cold:
  - rising xdut.a at 240.514 ns, xdut.b at 241.675 ns
  - falling xdut.a at 260.583 ns, xdut.b at 261.847 ns
  - xdut.oab -0.003729 V below VDDH 100 ns after the falling edge at 660.1 ns
  - xdut.oa -0.03146 V below VDDH 100 ns after the rising edge at 800.1 ns
  - xdut.oab -0.003882 V below VDDH 100 ns after the falling edge at 1300.1 ns
  - xdut.oa -0.03187 V below VDDH 100 ns after the rising edge at 1800.1 ns
  - xdut.oab -0.003876 V below VDDH 100 ns after the falling edge at 2500.1 ns
  - worst device xdut.xrecharge.x11 (sky130_fd_pr__pfet_g5v0d10v5) 5.64878 V from d (xdut.xrecharge.e4) to s (xdut.oa) at 1800.44 ns
  - worst 1.8 V device xdut.xdelay.x1 (sky130_fd_pr__pfet_01v8) 2.04452 V from s (xdut.an) to g (xdut.xdelay.q) at 2001.02 ns
- ff_hot_rc_high:
  - rising xdut.a at 240.536 ns, xdut.b at 241.897 ns
  - falling xdut.a at 260.607 ns, xdut.b at 262.279 ns
  - xdut.oab 0.0005331 V below VDDH 100 ns after the falling edge at 660.1 ns
  - xdut.oa -0.01446 V below VDDH 100 ns after the rising edge at 800.1 ns
  - xdut.oab 0.0001235 V below VDDH 100 ns after the falling edge at 1300.1 ns
  - xdut.oa -0.01501 V below VDDH 100 ns after the rising edge at 1800.1 ns
  - xdut.oab 0.0001238 V below VDDH 100 ns after the falling edge at 2500.1 ns
  - worst device xdut.xbuffer.x2 (sky130_fd_pr__nfet_g5v0d10v5) 5.59677 V from d (xdut.xbuffer.n1) to s (0) at 2206.16 ns
  - worst 1.8 V device xdut.xdelay.x22 (sky130_fd_pr__nfet_01v8) 2.02581 V from s (xdut.an) to d (0) at 2001.15 ns

## startup

Blocks: power-down clamp, its VDDL sense while VDDH ramps.

Run by `signoff sim crossings/wooshift_crossings.toml startup --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_vddl_low,ss_cold_vddh_high,ff_cold,ff_hot_rc_high,ss_cold_rc_low -j 3 --out build/crossings/startup`, which exited with status 0 after 53 s.

| Crossing | out_max_v (at most 0.5 V) | device_v_max | thin_v_max | Result |
|---|---|---|---|---|
| sf_cold | 0.019222 | 5.5013 | 1.5011 | met |
| sf_hot | 0.013437 | 5.5008 | 1.6031 | met |
| fs_cold | 0.016484 | 5.5013 | 1.5762 | met |
| fs_hot | 0.025217 | 5.5012 | 1.5275 | met |
| ff_hot_vddl_low | 0.016488 | 5.5009 | 1.5175 | met |
| ss_cold_vddh_high | 0.018989 | 5.5014 | 1.5345 | met |
| ff_cold | 0.018945 | 5.5013 | 2.0884 | met |
| ff_hot_rc_high | 0.016955 | 5.5009 | 1.9541 | met |
| ss_cold_rc_low | 0.020391 | 4.5011 | 1.5344 | met |

## powerdown

Blocks: power-down clamp with pd and VDDL ramps, wake.

Run by `signoff sim crossings/wooshift_crossings.toml powerdown --corner sf_cold,sf_hot,fs_cold,fs_hot,ff_hot_vddl_low,ss_cold_vddh_high,ff_cold,ff_hot_rc_high,ss_cold_rc_low -j 6 --out build/crossings/powerdown`, which exited with status 1 after 161 s.

| Crossing | out_pd_max_v (at most 0.5 V) | out_ramp_max_v (at most 0.5 V) | wake_ns (at most 500 ns) | out_collapse_max_v | collapse_out_low_ns | device_v_max | thin_v_max (at most 1.95 V) | Result |
|---|---|---|---|---|---|---|---|---|
| sf_cold | 5.1182e-08 | 1.6735e-08 | 305.96 | 1.1657e-08 | 146.25 | 5.7289 | 1.639 | met |
| sf_hot | 2.6339e-06 | 6.6924e-08 | 313.34 | 6.4723e-08 | 202.8 | 5.628 | 1.5934 | met |
| fs_cold | 4.7013e-08 | 1.5432e-08 | 311.01 | 1.2223e-08 | 148.4 | 5.7544 | 1.6287 | met |
| fs_hot | 0.0018753 | 1.4459e-06 | 318.47 | 1.4456e-06 | 219.32 | 5.6279 | 1.6 | met |
| ff_hot_vddl_low | 1.3263e-06 | 1.192e-06 | 310.79 | 1.1918e-06 | 173.22 | 5.596 | 1.5871 | met |
| ss_cold_vddh_high | 1.7353e-06 | 1.4369e-08 | 312.33 | 1.1123e-08 | 180.91 | 5.782 | 1.6424 | met |
| ff_cold | 1.4042e-08 | 1.774e-08 | 301.59 | 1.3085e-08 | 138.23 | 5.692 | 2.0572 (missed) | missed (thin_voltage_powerdown) |
| ff_hot_rc_high | 1.8256e-06 | 1.1922e-06 | 311.15 | 1.1918e-06 | 217.93 | 5.5978 | 2.0445 (missed) | missed (thin_voltage_powerdown) |
| ss_cold_rc_low | 3.0967e-08 | 7.3589e-09 | 310.45 | 3.5564e-09 | 203.51 | 4.7675 | 1.6424 | met |

Notes of the runs that missed a row:

- ff_cold:
  - pd interval from 1206 ns left to the ramp figure, vddl is low
  - vddl falls at 14001 ns, clamp set 155.684 ns later, vddl back at 14800 ns
  - vddl falls at 18001 ns, clamp set 155.68 ns later, vddl back at 22300 ns
  - vddl falls at 26001 ns, clamp set 155.49 ns later, vddl back at 28300 ns
  - vddl falls at 31501 ns, clamp set 155.489 ns later, vddl back at 33800 ns
  - release at 3560.1 ns with in high, out follows 201.586 ns later
  - release at 7060.1 ns with in high, out follows 301.587 ns later
  - release at 10520.1 ns with in low, out follows 0 ns later
  - release at 12590.1 ns with in high, out follows 271.571 ns later
  - release at 36660.1 ns with in low, out follows 0 ns later
  - release at 37260.1 ns with in high, out follows 301.575 ns later
  - release at 37860.1 ns with in low, out follows 0 ns later
  - release at 38460.1 ns with in high, out follows 301.575 ns later
  - release at 39060.1 ns with in low, out follows 0 ns later
  - release at 39660.1 ns with in high, out follows 301.575 ns later
  - worst device xdut.xcell_a.x3 (sky130_fd_pr__pfet_g5v0d10v5) 5.69197 V from s (xdut.xcell_a.mid_oa) to g (xdut.ob) at 37202 ns
  - worst 1.8 V device xdut.xdelay.x44 (sky130_fd_pr__nfet_01v8) 2.05719 V from d (xdut.rn) to s (0) at 4550.52 ns
- ff_hot_rc_high:
  - pd interval from 1206 ns left to the ramp figure, vddl is low
  - vddl falls at 14001 ns, clamp set 256.31 ns later, vddl back at 14800 ns
  - vddl falls at 18001 ns, clamp set 256.31 ns later, vddl back at 22300 ns
  - vddl falls at 26001 ns, clamp set 256.044 ns later, vddl back at 28300 ns
  - vddl falls at 31501 ns, clamp set 256.044 ns later, vddl back at 33800 ns
  - release at 3560.1 ns with in high, out follows 211.152 ns later
  - release at 7060.1 ns with in high, out follows 311.154 ns later
  - release at 10520.1 ns with in low, out follows 0 ns later
  - release at 12590.1 ns with in high, out follows 281.11 ns later
  - release at 36660.1 ns with in low, out follows 0 ns later
  - release at 37260.1 ns with in high, out follows 311.111 ns later
  - release at 37860.1 ns with in low, out follows 0 ns later
  - release at 38460.1 ns with in high, out follows 311.114 ns later
  - release at 39060.1 ns with in low, out follows 0 ns later
  - release at 39660.1 ns with in high, out follows 311.116 ns later
  - worst device xdut.xbuffer.x2 (sky130_fd_pr__nfet_g5v0d10v5) 5.59781 V from d (xdut.xbuffer.n1) to s (0) at 17356.5 ns
  - worst 1.8 V device xdut.xdelay.x44 (sky130_fd_pr__nfet_01v8) 2.04452 V from d (xdut.rn) to s (0) at 4550.55 ns
