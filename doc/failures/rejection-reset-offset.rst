==================================================================
rejection-reset-offset  amplifier offsets read as 16 MHz leakage
==================================================================

1 Failure
=========

Under mismatch, the first sample of the rejection bench at tt gave 15.3 dB
against the 35 dB row, with 7.9 mV left in the 16 MHz window where the
nominal run leaves 0.44 mV. Run rejection at tt, mismatch sample 1,
schematic.

2 Cause
=======

Each integrator auto-zeroes to its own trip point, so the two legs of a
differential pair start a window from levels that differ by the amplifiers'
offsets. The sample read the held outputs alone, so that difference stood in
the I/Q sample of every window.

3 Fix
=====

The converter now samples each output twice (correlated double sampling): at
the end of its auto-zero, 1 ns before the window starts, and in the middle of
the hold. The I/Q sample is the difference. The nominal figures do not
change, and the same mismatch sample gives 28.1 dB with a 5 mV tone. The
bench now drives 20 mV per side, which keeps the integrators linear and puts
the residual integration offsets of that sample 12 dB further below the tone.

4 Hazard found on the way
=========================

A first version took the reset sample 2 ns into step 0. The nominal
rejection at tt then fell from 41.1 to 36.0 dB, because the Gm reset in
step 0 couples the antenna through Cin and Cc into the NC integrators while
no window shapes it. The reset sample is therefore taken before step 0. The
coupling itself stays in every window and limits the combined rejection; it
is open.
