=====================================================================
frontend-extracted-core-runs  whole front end on the RC-extracted core
=====================================================================

1 Failure
=========

With rf_core's layout key and signoff's RC extraction in
signoff/frontend.toml, every whole front-end bench simulated the drawn core
with about 7,000 wire resistors and 3,900 capacitors on 1,750 nodes. The
frontend bench ran at 2.05 s of CPU per simulated ns at tt (0.90 s on the
schematic core before the gm_dac rework), and the rejection deck stopped at
1.18 us on a time step too small at node lo0 after 70 min of CPU. The
startup bench, which includes the core as its integrator's source path, took
19 min at tt against under a minute. Runs frontend at tt, slow and fast and
rejection and startup at tt, signoff sim.

2 Cause
=======

The extraction keeps every finger of the 22 switches and every contact of
the 126 units as its own node, so the core's node count grows from about 40
to about 1,750, and its small wire resistances with their capacitances add
time constants far below the LO edge. An exact DC reduction of that network
that keeps every device terminal stays dense, since most nodes are device
terminals (a trial that eliminated every inner node of degree four or less
removed 12 of 1,751 nodes).

3 Fix
=====

The whole front-end benches now simulate the project's own reduced
extraction of the drawn core, which make layout writes with
tools/core_netlist.py from Magic's RC extraction of build/layout/rf_core.gds.
The fingers of each switch are joined into the schematic's device, each of
the 126 units stays its own instance, and each net of the RF path is reduced
to one resistor per branch. A branch is the port, a switch terminal or the
units of one bit, and the legs of a star on each net fit the effective
resistance between every two branches with the current of a branch split
equally over its fingers or units. Gate nets and the substrate carry no
resistance. Magic's capacitance sits on one node per net
(rf_core-reduced-netlist-ringing). The core then holds 154 devices, 78 wire
resistors and 336 capacitors of 2,880 fF, against 3,219 fF in Magic's
extraction. The 338 fF left out lie on pieces outside the schematic's nets.
signoff extract with signoff/frontend.toml matches it to the schematic.

The reduced core agrees with signoff's RC extraction in rf_core_dc, as the
following table shows. Runs rf_core_dc, signoff sim, with
signoff/frontend.toml on commit 8d24bfa (reduced core) and with
signoff/rf_core.toml on commit 2fc3251 (signoff's RC extraction of the same
layout).

.. list-table:: rf_core_dc at full code, ohm
   :header-rows: 1

   * - Figure
     - reduced, tt
     - RC, tt
     - reduced, slow
     - RC, slow
   * - rpath_ohm_c63
     - 15.254
     - 15.229
     - 16.808
     - 16.732
   * - wiring_ohm_c63
     - 2.709
     - 2.701
     - 2.768
     - 2.699

The whole front-end benches ran at tt on the reduced core, with the
following figures. Runs frontend and rejection at tt, signoff sim on commit
8d24bfa, reduced core.

.. list-table:: Whole front end at tt, reduced core
   :header-rows: 1

   * - Figure
     - Value
   * - gain_db
     - 18.47 dB
   * - bank_difference_db
     - 0.072 dB
   * - s11_db
     - -10.72 dB
   * - power_mw
     - 9.07 mW
   * - cpu_s_per_ns
     - 1.15 s per ns
   * - rejection_db (16 MHz)
     - 41.55 dB
   * - rejection_db_22mhz
     - 47.76 dB
   * - rejection_db_26p5mhz
     - 38.48 dB
   * - bank_difference_db, rejection bench
     - 0.084 dB

The rejection deck ran to its end at tt without a time step too small, in
2,068 s of analysis time. The frontend bench refused the wake time at tt, as
on the schematic core, since windows 3 and 5 differ by 0.157 dB. The slow and
fast corners and the other benches that hold the core were not run on the
reduced core here; CI runs them.
