==============================================
frontend-s11-slow  input match short at slow
==============================================

1 Failure
=========

With the virtual ground repaired and the drawn core extracted with its
wiring resistance, S11 reads -10.76 dB at tt, -11.00 dB at fast and
-9.82 dB at slow, against -10 dB. Runs frontend at tt, slow and fast,
signoff sim, extracted rf_core, schematic elsewhere.

2 Cause
=======

The budget 1 - 100 ohm times m/(50 ohm + Rfull) gives -9.82 dB at slow with
m of 0.509 (the table on the slow levels) for Rfull of about 25 ohm. The
pieces that runs show add to less: 16.7 ohm of extracted path (rf_core_dc),
0.405 of the 6.7 ohm virtual ground at 0.5 MHz and 0.6 of its 2.0 ohm above
0.8 GHz (stability), about 20.6 ohm in all. The antenna node's capacitance
(0.6 to 0.9 pF of Gm input, gm_dac_gm, and the core's own wiring) costs
about 0.35 dB by hand at 1 pF. The rest has not been traced by a run.

The wiring of the drawn core was split by net from Magic's resistance
extraction, solved as a DC network at full code with each branch's current
spread equally over its fingers or units. Of the P side's 2.76 ohm, RIN_P
holds 0.28 ohm, the bit nodes 0.69 ohm, the mixer input M_P 1.03 ohm and
the virtual ground 0.75 ohm. About 1.03 ohm lies in the 13 resistors that
join the diffusion strips of the measured mixer switch to its buses, each
3.2 ohm whether the bus lies 2.2 um or 7.3 um away, so that share follows
the switch and not its wiring.

3 Fix
=====

Open. m cannot rise without more droop, since the table already sits at
m of 0.501 with 1.46 dB droop against 1.5 dB. The next steps are a wider
unit resistor or mixer switch, which moves the drawn core, and a run that
splits the port current by window step.

4 Attempts
==========

The following table lists the attempts made on this row. Each S11 figure
is at slow.

.. list-table:: Attempts on S11 at slow
   :header-rows: 1

   * - Attempt
     - S11 at slow
     - Run
   * - Virtual ground repaired (80 pF shunt, bank resistor in the reset
       path), RC-extracted core
     - -9.82 dB
     - frontend at slow, signoff sim on 30c873a
   * - Taller bit tracks and a wider bit 2 trunk, 0.09 ohm less wiring,
       25 fF more on RIN_P, reduced extraction (a trial drawing, not kept)
     - -9.774 dB against -9.837 dB for the drawing kept
     - frontend at slow, signoff sim on a branch of 5ad1c15
   * - Gm cells 1.25 times wider, with the current drawing on its reduced
       extraction
     - -9.763 dB (-10.62 tt, -10.85 fast)
     - CI of e1e161c

The row stays pending. Closing it needs about 1.5 ohm less Rfull at slow
or less capacitance at the antenna node, that is a wider mixer switch or a
wider unit resistor, and both move the LO driver power or the core's
capacitance.


5 Cause shown by runs
=====================

The port impedance of the frontend bench at slow is 136.2 - j71.6 ohm
differential, that is 5.75 mS in parallel with 1.19 pF, or 2.38 pF on
each side of the antenna. With that conductance, -10 dB allows at most
2.74 mS of susceptance, so the antenna carries about 0.22 pF per side too
much. The pieces were split by two scratch runs of the frontend bench at
slow, each with one change to a copy of the netlist, on the tree of
b20daae with the reduced extraction of the drawn core. The following table
gives them.

.. list-table:: Antenna loading at slow
   :header-rows: 1

   * - Copy
     - Port impedance
     - Capacitance per side
     - S11
   * - as built (frontend at slow, CI of e1e161c)
     - 136.2 - j71.6 ohm
     - 2.38 pF
     - -9.76 dB
   * - Gm cells fed from a voltage-controlled copy of the antenna, so that
       their input no longer loads it
     - 157.0 - j57.3 ohm
     - 1.62 pF
     - -10.26 dB
   * - Magic's capacitance on the mixer inputs M_P and M_N halved, 327 fF
       less on each side
     - 138.3 - j70.3 ohm
     - 2.32 pF
     - -9.84 dB

So the Gm cells' input, about 0.76 pF per side since they were made 1.25
times wider for the trim span, is what takes S11 past -10 dB at slow. The
wiring of the mixer input reaches the antenna at about a quarter of its
capacitance, through R(t), and is not the cause. The row stays pending
with -9.76 dB. The next step is a Gm cell whose trim segments that are off
no longer hang on the antenna, or a narrower cell with the trim span
taken elsewhere.
