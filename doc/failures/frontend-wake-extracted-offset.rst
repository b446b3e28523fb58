==================================================================
frontend-wake-extracted-offset  wake refused on the extracted core
==================================================================

1 Failure
=========

On the reduced extraction of the drawn core the frontend bench refuses the
wake time. At slow the five windows read 15.83, 15.80, 15.82, 15.68 and
15.66 dB, and window 3 differs from window 5 by 0.159 dB against the
0.1 dB settle test. At tt the figures were 18.65, 18.52, 18.62, 18.39 and
18.47 dB. On the schematic core the same bench reads its five windows
within 0.003 dB. Runs frontend at slow (signoff sim on 5ad1c15) and at tt
(signoff sim on 8d24bfa), reduced extraction of the drawn core, schematic
elsewhere.

2 Cause
=======

Read per path, the NC output is 4.22 to 4.24 mV in every window at slow,
so the change lies in the main output (28.12, 27.93, 28.00, 27.39 and
27.34 mV). Each window's differential I and Q output was fitted, for each
bank, as a fixed gain times the 0.5 MHz tone's phasor at the window's
start plus a fixed offset. The fit leaves at most 0.044 mV of residue and
gives the following figures, read again from the waveforms of the two
runs named.

.. list-table:: Main output fitted as gain and offset, per bank
   :header-rows: 1

   * - Run
     - Tone part, bank A
     - Tone part, bank B
     - Offset, bank A
     - Offset, bank B
   * - frontend at slow, reduced extraction
     - 27.704 mV
     - 27.666 mV
     - 0.521 mV
     - 0.381 mV
   * - frontend at tt, schematic core (f1667c6)
     - 33.937 mV
     - 33.965 mV
     - 0.023 mV
     - 0.041 mV

So the main output of the extracted core carries a fixed differential
offset of about 0.5 mV, 35 dB below the tone, which adds to the tone's
vector as it turns 45 degrees from window to window. The tone part itself
is steady, and the banks agree within 0.012 dB. The offset comes from the
drawn core's unequal legs, whose charge from the LO and code edges no
longer cancels between P and N. Which edge gives most of it was not split
by a run.

3 Fix
=====

Open. The frontend bench reads each window's magnitude with the offset in
it. A gain measurement that separates the tone from a fixed offset per
bank (fitted over the settled windows, with one gain shared by both banks
so that the settle test keeps a degree of freedom), with its own tests, is
the next step. A smaller offset in the drawn core would help the receiver
as well.
