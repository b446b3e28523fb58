=======================================================================
rf_core-reduced-netlist-ringing  wiring off at slow on the reduced core
=======================================================================

1 Failure
=========

The first reduced netlist of the drawn core spread each net's capacitance
over its branches, to the branch nearest each piece of Magic's resistance
extraction. rf_core_dc on it agreed with signoff's RC extraction at tt but
not at slow, as the following table shows. Runs rf_core_dc, signoff sim,
reduced core on commit a99edfa against signoff's RC extraction of the same
layout on commit 2fc3251.

.. list-table:: rf_core_dc at full code, ohm
   :header-rows: 1

   * - Netlist
     - rpath_ohm_c63, tt
     - wiring_ohm_c63, tt
     - rpath_ohm_c63, slow
     - wiring_ohm_c63, slow
   * - signoff's RC extraction
     - 15.229
     - 2.701
     - 16.732
     - 2.699
   * - reduced, capacitance spread
     - 15.312
     - 2.788
     - 16.977
     - 2.952

The wiring of the reduced core rose by 0.16 ohm from tt to slow, although
its wire resistors do not change with the corner.

2 Cause
=======

A DC model of both networks, solved in Python with each unit and switch as a
fixed resistor, gives 2.814 ohm of wiring for the reduced core and 2.749 ohm
for Magic's full network, the same at both corners. The slow deck, rerun by
hand with ngspice, gave the following wiring figures.

.. list-table:: rf_core_dc at slow, reduced core, rerun by hand
   :header-rows: 1

   * - Change to the deck
     - wiring_ohm_c63
   * - none
     - 2.952
   * - wire resistors shorted
     - -0.019
   * - capacitors removed
     - 2.816
   * - method gear
     - 2.816
   * - each net's capacitance on one node
     - 2.768

Spread over the branches, the capacitance put a few tens of femtofarads on
each leg of about an ohm, a time constant of femtoseconds. The trapezoidal
rule does not damp such a mode, so the charge that each code step injects
rings from one time step to the next, and the current read 9 ns after the
step carried it.

3 Fix
=====

Each net's capacitance now lands on one node, the port, the hub of the star
or the units' end of a bit, so that the legs between device terminals carry
none. Figures of the fixed netlist are in frontend-extracted-core-runs. The
frontend bench at tt gave the same gain, bank difference and S11 on both
netlists within 0.01 dB, at 1.33 s of CPU per simulated ns with the spread
capacitance and 1.15 s with one node per net (signoff sim on commits a99edfa
and 8d24bfa).
