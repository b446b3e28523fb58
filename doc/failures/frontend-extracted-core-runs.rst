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

Open. The whole front-end benches simulate the core's schematic, and the
drawn core is signed off in signoff/rf_core.toml, where its path with the
wiring resistance reads 15.2, 16.7 and 14.9 ohm at tt, slow and fast. The
next step is the project's own extracted netlist with the fingers of each
switch joined and resistors computed per branch from the drawn wires, which
signoff accepts as an extracted netlist when it matches the schematic.
