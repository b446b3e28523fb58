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

A fit over the windows that carry the tone cannot tell a bank's gain from
its offset, since each bank holds only two or three such windows. The
frontend bench therefore stops its tone in step 0 of window 6, where both
codes are zero, and runs two more windows, 6 on bank B and 7 on bank A,
with no tone. Each bank's I and Q in its tone-free window is its offset,
and combine::remove_offsets takes it from every window of that bank before
the gains, the wake time and the bank difference are read. The rejection
bench does the same with windows 7 and 8 after its two reference windows,
so that the offset no longer sits in its stopband windows. Both benches
print the offsets as offset_a_mv and offset_b_mv. tests/combine_test.tcl
checks the removal on a known answer with unequal offsets on the two banks,
and tests/rejection_test.tcl runs the whole rejection reading on a written
waveform whose banks carry +0.3 and -0.4 mV.

The following table gives the five windows and the offsets after the
change. Each figure is from signoff sim on the reduced extraction of the
drawn core, the other cells from their schematics.

.. list-table:: Frontend bench with the offsets removed
   :header-rows: 1

   * - Run
     - Windows 1 to 5 (dB)
     - Wake time
     - Offset, bank A
     - Offset, bank B
   * - frontend at tt, b12d704
     - 19.131, 19.128, 19.124, 19.134, 19.132
     - 406.25 ns
     - 0.730 mV
     - 0.595 mV
   * - frontend at slow, b12d704
     - 16.273, 16.260, 16.264, 16.247, 16.235
     - 406.25 ns
     - 0.404 mV
     - 0.345 mV
   * - frontend at fast, 3dbb1db
     - 20.985, 20.977, 20.973, 20.984, 20.978
     - 406.25 ns
     - 0.933 mV
     - 0.699 mV

The rejection runs read the following offsets at 20 mV of source voltage,
against stopband outputs of 0.5 to 2.1 mV. Run rejection at tt with five
mismatch samples, signoff sim on b12d704, and at slow and fast on 3dbb1db.

.. list-table:: Offsets in the rejection runs
   :header-rows: 1

   * - Run
     - Offset, bank A
     - Offset, bank B
   * - rejection at tt
     - 0.826 mV
     - 0.595 mV
   * - rejection at tt, samples 1 to 5
     - 0.409 to 2.786 mV
     - 1.041 to 3.382 mV
   * - rejection at slow
     - 0.149 mV
     - 0.592 mV
   * - rejection at fast
     - 0.987 mV
     - 0.708 mV

With mismatch the offsets grow to about 3 mV, so most of them come from
device mismatch rather than from the drawing. The offsets are printed as
figures of their own, and the gains and rejections are read apart from
them. Which edge of the drawn core gives the nominal 0.1 to 1.0 mV was not split
by a run.
