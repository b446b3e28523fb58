=================================================================
integrator-header-degeneration  power switches in the output path
=================================================================

1 Failure
=========

The virtual-ground impedance stayed flat at 27 to 37 ohm from 0.6 to 2 MHz
at typical, whatever the amplifier's gain. The output current of the third
and feedforward stages flows through the PMOS header and NMOS footer, which
were 40 um and 20 um wide, about 30 ohm each. They degenerate the output
stages, so their transconductance cannot exceed about 1/30 ohm.
Figures are from the schematic, stability deck run with plain ngspice at tt.

2 Fix
=====

The header is 800 um wide at L 0.3 um and the footer 200 um at L 0.13 um,
6.5 ohm and 3.4 ohm at slow. The virtual-ground impedance at 2 MHz is now
4.2 ohm at typical and 10.6 ohm at slow. Both switches stay off in
power-down, so the two off devices in series remain.
Figures are from the schematic, signoff sim of the stability bench.

3 Revision
==========

The power revision narrowed the header to 320 um, 16 ohm at slow, to cut
its power-down leakage. With one trip point for all stages and no
feedforward stage, the virtual-ground impedance at 2 MHz is 5.8 ohm at
typical and 9.5 ohm at slow.
Figures are from the schematic, signoff sim of the stability bench.

4 Revision 2
============

VDDA is now held at VSS in power-down, so that the amplifier and its rails
have a DC state for the operating point, and the header alone stands off
the supply. That adds 5.5 nA per integrator at fast, as
doc/failures/gm_dac-operating-point-slow.rst gives with its run.
