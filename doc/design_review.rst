Design review
=============

The plan was reviewed before design work by reading and hand calculation, without simulation, and later by a second reading of the plan and the specification. Each finding below gives the failing case, its severity, the fix now in the design or the reason for none, and the bench or run that covers it. Bench names refer to ``benches/NAME.sp`` run by ``signoff run signoff/wooshift.toml`` at the corners of ``signoff/wooshift.limits.toml``. No limit was eased.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - At ff_hot VDDH is 5.5 V, so any excursion of a node above VDDH or below vss breaks the 5.5 V device limit. Switch kicks, driver coupling, buffer overshoot and the recharge enable all add to it.
     - Serious
     - Charge dummies on every floating node (cells A and B), dummies against the pull-down overlap, recharge enables placed at vddh behind a stack of short weak devices. The residue is still above zero (see doc/failures), so the row is open.
     - ``device_v_max`` printed by every bench; row device_voltage from the toggle bench at every corner
   * - 2
     - A single long pull-up on the VDDL sense draws about 3.2 uA at ff_hot.
     - Serious
     - A stack of 24 pfets of 0.42/5 um with their gates on vddl. The clamp alone draws 0.28 uA at ff_hot (doc/clamp.md).
     - idle bench at ff_hot prints ``sense_pullup_ua`` and rows idle_vddh_current
   * - 3
     - VDDH ramps with VDDL absent and the slow sense node starting at 0 V, which reads present, while the cells already work.
     - Serious
     - A 72 fF capacitor from vddh to the sense node, a capacitor that tips the latch to set, and a set side that wins at every VDDH.
     - startup bench, 1 us and 50 us ramps, VDDL absent and VDDL present with pd asserted (row startup_hold)
   * - 4
     - VDDL ramps while the VDDH-domain latches hold random states, and a recharge pull-up left on lifts oa.
     - Serious
     - Recharge enables are cut while the clamp is set.
     - powerdown bench, VDDL ramp windows (row ramp_hold)
   * - 5
     - VDDL ramps with pd low and in high, and a voltage threshold below 1.5 V releases the clamp during the ramp.
     - Serious
     - Every rch pulse with pd low releases the set-reset clamp once the sense reads VDDL present (0.80 to 1.04 V), so the monitor's rst_n must stay low until VDDL reaches 1.5 V, at power-up and after a VDDL loss.
     - powerdown bench, ramps with pd low and in low, and with pd low and in high (row ramp_hold)
   * - 6
     - Benches start from a DC point where cell A's floating node sits at a level set by leakage and gmin.
     - Serious
     - Every bench starts clamped or with an unknown latch state, and a wake pulse followed by one unmeasured edge pair sets the designed state. The idle windows open at the first rch pulse of each phase, found by the measurement itself.
     - delay, toggle, energy and mismatch decks (wake pulse and unmeasured edges), idle bench windows
   * - 7
     - The macro reference compared out with in while PD holds out low, and pd_hold read from the PD edge.
     - Serious
     - The reference is in and not pd, sampled 6 ns after each edge and 500 ns after each PD release. The pd_hold window opens 6 ns after PD rises, and PD is asserted both with out high and with out low.
     - macro bench (rows function_typ, function), powerdown bench (row pd_hold)
   * - 8
     - The thin-oxide t_d chain barely slows at ss_cold while cell A's pull-down loses half its drive.
     - Serious
     - Two chain stages have their fall limited by an nfet_g5v0d10v5 gated by VDDL, one for each input edge, so each edge sees one tracking stage. t_d is 4.8 ns at ss_cold and 4.7 ns at ss_hot.
     - toggle bench prints ``td_rise_ns`` and ``td_fall_ns`` at every corner; mismatch bench at ss_cold
   * - 9
     - After PD is released with in high, a rises while the clamp still forces oab high.
     - Minor
     - hold, the clamp state shifted down to VDDL, gates the input until the clamp releases.
     - powerdown bench (row wake)
   * - 10
     - VDDL drops out with pd low and in high, and cell B keeps a stale state.
     - Minor
     - hold keeps a and b low until the wake pulse.
     - powerdown bench, VDDL collapse with out high
   * - 11
     - rch driven through a kit inverter would invert it.
     - Minor
     - The monitor's rch reaches the macro through sky130_fd_sc_hd__buf_2.
     - idle and macro benches
   * - 12
     - Input pulses shorter than t_d plus cell B's delay are stretched with contention.
     - Minor
     - The front end now holds a new input in a C-element until cell B has followed the last one, so a short pulse is stretched without splitting the cells. The minimum pulse width is 5 ns. Shorter pulses are checked only for the level that they leave.
     - macro bench, pulses of 0.2 to 12 ns
   * - 13
     - The sense may read 1.2 V at typical as absent.
     - Minor
     - The sense threshold is 0.96 V at typical and 1.04 V at ss_cold (doc/clamp.md), and the reset stack was widened so that a 1.2 V wake pulse clears the clamp. The row still reads 55 errors, from the 60 MHz burst, which the slower front end at 1.2 V cannot follow.
     - macro bench at VDDL 1.2 V, typical (stretch row function_1v2)
   * - 14
     - The CI budget left out the planted faults and the builds.
     - Minor
     - The circuit fault aims at the toggle bench, which is short. No fault reruns mismatch or idle.
     - CI run time, recorded in the README

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A 2.5 ns input pulse at ss_cold flips cell A but not cell B, and out sticks at the wrong level until the next recharge.
     - Serious
     - The front end's C-element lets a follow a new input only once the delayed b has followed the last one, so every pulse is stretched to about t_d plus cell B's delay and the cells end in the right state. The C-element is a static majority gate, since a keeper version hung on a runt (doc/failures).
     - macro bench, high and low pulses of 0.2 to 12 ns at every corner (rows function_typ, function)
   * - 2
     - A 30 ns PD pulse between two clock edges sets the clamp, but the monitor's synchroniser misses it and no wake pulse follows.
     - Serious
     - pd sets both flip-flops of the monitor's pd synchroniser asynchronously, so every release of pd gives a wake pulse.
     - powerdown bench, 30 ns PD pulse with in active (row wake)
   * - 3
     - No bench removes VDDL from a running macro, so a weak sense that never sets the clamp would pass.
     - Serious
     - The sense pull-up sets the clamp 0.64 to 0.95 us after VDDL collapses (doc/clamp.md).
     - powerdown bench, VDDL collapse with out high and VDDH steady, short and long off time (row ramp_hold)
   * - 4
     - The device limit is checked only while switching at 25 MHz, which hides the kick after a recharge pulse and at wake.
     - Serious
     - The toggle bench now also runs a recharge pulse followed by an input edge for both levels of in, and a PD assertion with a wake. The forcing device's kick is not cancelled yet.
     - toggle bench, device_v_max over the whole run (row device_voltage)

Review of the first cut
-----------------------

The built macro was read block by block against the specification, and three cases were simulated on one-off decks. Each finding is covered by a bench of ``signoff/wooshift.toml`` run by CI at the four corners, unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15
     - PD rises 0.5 ns after a rising input edge. The C-element holds the edge until cell B has followed, and the clamp's minimum pd set device needs 7.7 ns to pull ``clamp_n`` to mid-rail at ss_cold, so out stays at 4.5 V until PD + 8.9 ns.
     - Serious
     - The pd set device is 2 um wide and driven by ``pds``, a front-end copy of pd with a fast rise and a 2 ns fall (doc/failures/pd-after-input-edge.md). The buffer's gated first stage then holds out low from PD + 4 ns at ss_cold. pd does not force the C-element low. In a trial that did, the ``an`` pull-down fought cell A's closed pull-up for about 2 ns whenever PD came after cell A had flipped, and out was low no sooner. A pfet from n1 to x1 keeps the buffer's inner node from being pulled below vss by the faster ``clamp_n`` edge.
     - powerdown bench, PD at 0.5, 2 and 4 ns after a falling and after a rising edge (row pd_hold). The old cells read 4.52 V there at ss_cold. The same bench runs at the crossings (doc/crossings.md).
   * - 16
     - A pull-up stack with the switch next to its output leaves the mid node floating at VDDH when the switch is off and the cross-coupled gate rises, and it is kicked 0.25 V above VDDH (5.743 V at ff_hot).
     - Serious
     - The switches of cells A and B sit at the supply side. The r shifter outputs have cross-coupled holders, and cell A's pull-down dummies are 4.8 um. The benches integrate with Gear, because trapezoidal integration rang on the 2 fF dummy-driving nodes at the 0.1 ns step. The row is still above 5.5 V after this third recorded attempt. The remaining sources, each with its mechanism, are in doc/failures/device-voltage-third-attempt.md and doc/failures/trapezoidal-ringing.md.
     - toggle bench at every corner (row device_voltage, open in ``signoff/pending`` with its best figure)
   * - 17
     - VDDH ramps while VDDL is present, pd is low and the monitor runs. An idle rch pulse clears the clamp at whatever VDDH it meets.
     - Open risk
     - The case was run and does not fail. With in low, out stays below 20 mV. With in high, out tracks VDDH and is above 90 % of it when VDDH reaches 4.5 V or within 0.14 us of it. The clamp's release is unchanged.
     - vddh_ramp bench, 1 us and 50 us ramps with in low and in high, monitor running (own rows vddh_ramp_hold and vddh_ramp_follow)
   * - 18
     - CI took 129 CPU minutes, 75 of them in the mismatch bench, which saved every node.
     - Minor
     - The mismatch deck saves only in and out, starts its edges at 80 ns instead of 200 ns, and prints no device voltage. The other decks keep every node that ``device_v_max`` reads.
     - CI time by bench, recorded in the README
   * - 19
     - The planted fault's comment said that cell A no longer flips, where it flips t_d late.
     - Minor
     - The comment says what the patch does. Since cell A is drawn, the fault exchanges ob and obb in the port order of both the schematic and the layout script, so the extracted cell carries it.
     - the fault's own first lines, and the faults check of ``signoff/wooshift.toml`` (row swing_25mhz)

Review of the drawn cells
-------------------------

The landing with cells A and B drawn was read as a designer reads it: the netlists of every block, the layout pictures, the configurations, the pending list and the waveforms of the extracted macro. The toggle deck was run at the four corners, once at ff_hot with a 0.02 ns step, and the power-down deck once at ff_hot, each keeping its waveforms.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 20
     - After each input edge cell A's high node settles 0.18 to 0.57 V below VDDH and stays there until the next recharge pulse. The idle droop window opened only after the first recharge pulse, so it never saw this.
     - Serious
     - The switch-kick dummies were not the cause. The recharge stacks, joined to the cell nodes between pulses, drained into the falling node and then recharged from the floating one. They now hang from vddh and are switched at the node end, with a dummy on each pulse switch, and cell A's kick dummies are 0.42 um (doc/failures/high-node-step.md). The idle droop is read from 50 ns after the input edge.
     - toggle bench, high node 100 ns after each lone edge (own row high_node_step, at most 0.1 V, every corner), idle bench (row idle_droop with the new window)
   * - 21
     - obbi, the output of the inverter that drives cell A's oab dummy, rises 0.176 V above VDDH at the PD edge, coupled from oab in the drawn cell.
     - Serious
     - The kick dummies sit in their own row right under their inverters, so obi and obbi no longer run beside the output spines. The couplings fell from 1.58 to 0.74 fF (oa to obi) and 0.92 to 0.45 fF (oab to obbi), and obbi now peaks 64 mV above VDDH on the toggle deck at ff_hot, extracted (doc/failures/obi-coupling.md). Rerun once at a 0.02 ns step on the layout of 0544f53, obbi peaked 79 mV above VDDH against 71 mV at the deck's 0.1 ns step, and the bench's worst device read 5.595 V against 5.589 V (same note).
     - toggle bench at ff_hot (row device_voltage, still open for the other sources in ``signoff/pending``)
   * - 22
     - When VDDL collapses, a floats and is coupled to -0.58 V while oab sits at VDDH, so Xpd_oab sees 6.06 V. No row judged the device limit outside the toggle deck.
     - Serious
     - Cell A's clamp_n forcing device drives mid_oab, so oab rises only once oa has fallen, and two clamp-gated holders in the front end keep a and b at vss while the clamp is set (doc/failures/vddl-collapse.md). While the clamp is set, holdn now also drives the front end's C-element to q low, so a and b no longer rise against those holders on a VDDL ramp (doc/failures/cell-b-mid-ob-vddl-ramp.md). Before the clamp set, a collapse still took b 0.115 V below vss with obb at VDDH; cell B now keeps its low input at vss with two series nfets gated by its own output and kick inverter, and a now runs beside vss in the front end (doc/failures/vddl-collapse-input-dip.md). The power-down bench's worst device is then the toggle bench's overshoot on the recharge block. The device limit is judged on every deck that prints it, as own rows.
     - power-down bench at every corner, own rows device_voltage_delay, _energy, _powerdown, _startup, _vddh_ramp, _idle and _macro
   * - 23
     - Drawing cells A and B raised their energy from 2.62 to 4.32 pJ and their drain area on oa and oab from 4.27 to 6.97 um2, with no breakdown.
     - Minor
     - doc/drawn_capacitance.md breaks the extracted capacitance down by net. The extra drain area is the node's diffusion given a second time to the shorted dummy's terminal by the extraction, not drawn diffusion. The long obi and obbi runs were removed. Rings and diffusion are not yet shared in cells A and B.
     - energy bench at tt (row energy_cells), the note
   * - 24
     - The datasheet's delay, 25 MHz and wake curves come from the real-number model.
     - Minor
     - Not done yet. It belongs with the assembly of the whole macro, whose extraction the curves should use.
     - listed in ``signoff/pending``
   * - 25
     - Input pulses shorter than the minimum pulse width are stretched, and the datasheet does not state the distortion.
     - Minor
     - Not done yet, as for 24.
     - listed in ``signoff/pending``
   * - 26
     - A clean CI run took 14 min 10 s and 85.6 CPU minutes on this kind of machine, against the README's figures from another machine.
     - Minor
     - Every time in the README is measured on a clean clone on this kind of machine.
     - CI time by bench, recorded in the README

Review of the six drawn blocks, and audit of the benches
--------------------------------------------------------

The landing with all six blocks drawn and extracted was read block by block, and the toggle and power-down decks were run keeping their waveforms. A second reading covered the binding benches, ``measure/`` and the configurations, hunting a figure that is not what its row claims. Each finding below is covered by a row of ``signoff/wooshift.toml`` that CI runs at the four corners, unless the table says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 35
     - At VDDH 5.5 V the device limit equals the rail, and small nodes that an edge couples past a rail miss it (cell B's kick inverters 86 mV above VDDH at ff_hot). Three attempts are recorded.
     - Serious, out of reach
     - The locked row carries the records of its three attempts, and the own rows device_voltage_delay, _energy, _idle and _macro, which miss by the same overshoot, cite the notes of those attempts in doc/failures as their records. All stay in ``signoff/pending`` with their best figures. The power-down, start-up and VDDH ramp rows missed for another cause, the clamp's sense node. Its pull-up gates are now on vss, and two shield nfets keep it within its rails on VDDL and VDDH ramps (doc/failures: clamp-sense-vddl-ramp, clamp-sense-vddh-fall, clamp-sense-track). Those rows still miss, by cell B's mid_ob on VDDL ramps (doc/failures/cell-b-mid-ob-vddl-ramp.md) and by nodes of the recharge block and the clamp latch, and stay pending with their causes.
     - toggle at every corner (device_voltage), and the own device rows of the other benches
   * - 36
     - No row judged the 1.8 V devices. On the toggle deck at ff_hot, extracted, Xpds_n1 saw 2.26 V (pds1 at -0.30 V), Xg_nc and Xg_pc 2.12 V from holdn, and an fell to -0.107 V.
     - Serious
     - ``measure/devices.py`` judges each device by its own model's rating (5.5 V for the 5 V devices and MIM capacitors, 1.95 V for the 1.8 V devices), and every bench that prints device_v_max prints thin_v_max. The pds stack has its switch on top and two vddl-gated devices below, the second t_d stage has its 5 V limiter above the switch, holdn has three holders and two MOS capacitors, an has a stronger pull-down and g1 a power-down holder (doc/failures: pds-stack-charge, td-stage-charge, front-end-track-coupling, an-dummy-kick, input-gate-power-down-charge). What is left at ff_hot is the overshoot of VDDL-rail outputs at 1.95 V, listed in ``signoff/pending``.
     - own rows thin_voltage_toggle and thin_voltage_powerdown at every corner, tests in ``tests/test_measure.py``
   * - 37
     - The six blocks cover 2,020 um2 because every device of cells A and B has its own guard ring, and the front end carries 125 fF of wiring.
     - Serious
     - Cells A and B, the front end, the recharge block and the clamp are redrawn with one well and ring for each device type and body, series devices on shared diffusion and folded rows. The six blocks cover 1057.7 um2 (2065.6 um2 before), cells A and B 238.0 um2, and the front end carries 82.9 fF of wiring against a target of 60 fF, for the reasons given in ``doc/drawn_capacitance.md``. The faster edges were taken back where a floating node was kicked further (doc/failures: compact-recharge-edge-rate, cell-b-mid-node-float, front-end-driver-skew, cell-a-clamp-n-coupling).
     - every block's own configuration (DRC, LVS, area and its own row) and the area rows, energy_cells, high_node_step, idle_droop, function_1v2 (attempt 2) and the device and thin rows, all in the CI run named in the README; ``make wiring``
   * - 38
     - signoff labelled the function, macro and idle rows "on the schematic", because the kit buffer that drives rch in the testbench had no layout key.
     - Minor
     - The kit's ``sky130_fd_sc_hd__buf_2`` has a ``[[cell]]`` entry with ``parasitics = "c"``, so signoff simulates it from the kit's own layout, extracted.
     - macro, idle, power-down, start-up and VDDH ramp rows, which no longer read "on the schematic"
   * - 39
     - At ff_hot cell A's oa sat 0.14 V below VDDH 100 ns after a rising edge, and idle_droop read 0.236 V against 0.25 V.
     - Serious
     - The second t_d stage of the front end, mended for finding 36, lengthens t_d at ff_hot from 1.28 to 1.55 ns, so cell B opens its switch later, once oa has risen. The README gives the idle droop margin at each corner.
     - toggle (high_node_step), idle (idle_droop, and the droop printed at every corner)
   * - 40
     - ``doc/crossings.md`` was made with cells A and B alone extracted.
     - Minor
     - The crossing configuration gives every drawn block its layout and records the high node step and the thin device voltage as well. ``make crossings`` was rerun on the compact blocks.
     - ``make crossings``, recorded in ``doc/crossings.md`` (outside CI)
   * - 41
     - ``wake`` judged only the releases of pd with in high, and only by the first 90 % crossing of out.
     - Minor
     - Every release of pd with VDDL up is judged, with in low or high. The wake time is the moment after which out stays past 90 % of VDDH (in high) or below 10 % (in low) until the next edge of in or pd or the next loss of VDDL. A release whose out never follows reads as the rest of the run.
     - powerdown (wake), tests in ``tests/test_measure.py``
   * - 42
     - No row judged out through the dwell at VDDL 0 V after each collapse, and the datasheet gave no time for out to fall after a loss of VDDL.
     - Minor
     - The power-down measure judges out from the clamp's set (xdut.clamp through VDDH/2) after each loss of VDDL until VDDL is back at 10 %, or from VDDL at 10 % if the clamp never sets. It also gives the time from VDDL falling through 99 % to out below 0.5 V, at every corner, for the datasheet.
     - own row collapse_hold at every corner, reported row collapse_out_low, tests in ``tests/test_measure.py``
   * - 43
     - ``make sim-typ VDDL=1.5`` kept no row and printed no delay.
     - Minor
     - The macro bench prints the worst delay of each edge (tpd_rise_max_ns, tpd_fall_max_ns), and at a VDDL with no row list of its own the main job names the rows that judge that supply (``python3 -m measure.supply``).
     - ``make sim-typ VDDL=1.5``, tests in ``tests/test_measure.py``
