=================================================
window-table-notch  window table tuned to 16 MHz
=================================================

1 Failure
=========

The first window table was searched on 16 to 18 MHz alone. Its codes jumped
from step to step to cancel there, and its own levels model gave a floor of
about 21 dB over 16 to 128 MHz. Whole front-end runs read 26.2 dB at 22 MHz
and 22.0 dB at 45.7 MHz against 40.5 dB at 16 MHz, which lies on the
window's 4 MHz Fourier grid, where a flat window alone gives 35.8 dB.

2 Cause
=======

A figure taken at one point of the grid rewarded a notch, and a table that
cancels between jumping levels is sensitive to every level error (35.5 dB in
the worst mismatch sample).

3 Fix
=====

tools/window_table.tcl searches the whole stopband, 16 to 128 MHz in 50 kHz
steps, on the levels of all three corners at once, and keeps the half table
smooth (monotonic, with steps of at most 0.1 of the peak conductance). It
starts from raised-cosine windows near a Hann window and prints the floor,
the 16 MHz figure, the droop and m. On the extracted core's levels it gives a
floor of 41.1 dB, 58.6 dB at 16 MHz, 1.46 dB droop and m of 0.501. The
rejection bench reads two off-grid tones, 22 and 26.5 MHz, beside 16 MHz.
