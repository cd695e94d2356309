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
     - Recharge enables are cut while the clamp is set. The clamp is released only by a wake pulse.
     - powerdown bench, VDDL ramp windows (row ramp_hold)
   * - 5
     - VDDL ramps with pd low and in high, and a voltage threshold below 1.5 V releases the clamp during the ramp.
     - Serious
     - The clamp is a set-reset latch released only by the monitor's wake pulse, and the monitor is held in reset until VDDL is valid.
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
     - The sense pull-up sets the clamp 0.6 to 0.9 us after VDDL collapses (doc/clamp.md).
     - powerdown bench, VDDL collapse with out high and VDDH steady, short and long off time (row ramp_hold)
   * - 4
     - The device limit is checked only while switching at 25 MHz, which hides the kick after a recharge pulse and at wake.
     - Serious
     - The toggle bench now also runs a recharge pulse followed by an input edge for both levels of in, and a PD assertion with a wake. The forcing device's kick is not cancelled yet.
     - toggle bench, device_v_max over the whole run (row device_voltage)
