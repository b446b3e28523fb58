=====================================================
gm_dac-reset-settling  gate reset slow at slow corner
=====================================================

1 Failure
=========

After a window at full code in which a 10 mV step on the antenna moved the
gates 6.0 mV and drove the common drain far from the trip point, the 3.9 ns
step-0 reset left the gates 26 mV from their level at the end of the wake-up
reset. A 20 mV step left 46 mV. Both at trim 3, with a 6 pF input capacitor,
a 10 pF coupling capacitor and a 24 um gate switch. Run startup at slow,
schematic.

2 Cause
=======

OUT is held at VSS during reset, so the coupling capacitor joins the input
capacitor in the reset loop, whose time constant was about 1.6 ns at slow and
trim 3. When the gate switch closes, the gates first share charge with the
displaced drain, so the error grows before the loop pulls it back. The reset
drivers also took more than 1 ns to raise RSTE across the source switches of
every cell, and the 5 pF logic reservoir sagged under that load.

3 Fix
=====

The gate switch is now 48 um with a 24 um dummy, and the reset drivers are
three times as wide on a 10 pF reservoir with an 8 um header. The capacitors
were made smaller in steps, and finally the cells were scaled to 0.8 of
their width for the in-circuit share of doc/failures/gm_dac-in-circuit-gm.rst
with 4 pF Cin and 5 pF Cc. The following table gives the gate error as the
reset step ends, against the 5 mV band. Runs startup at slow, schematic.

=====================================  ============  ===============
Circuit                                Error (mV)    Settled (ns)
=====================================  ============  ===============
first, 6 pF Cin, 10 pF Cc              26.1          no
6 pF Cc, 48 um switch                  10.8          no
and stronger drivers                   5.1           no
and 5 pF Cin                           3.7           3.69
cells at 0.8, 4 pF Cin, 5 pF Cc        3.7           3.68
cells 1.25 times wider                 0.7           3.13
=====================================  ============  ===============

The last row comes from the startup run at slow on commit f18a91c, where the
cells were widened 1.25 times for the trim span at slow and the RSTEB driver
moved from VDDL to VDD with a footer for power-down. The two changes were
not run apart. The step now ends with 0.77 ns to spare.

In a window without a step on the antenna the gates moved about 2 mV and the
drain about 40 mV, so normal operation starts the reset from a smaller error
than this run.
