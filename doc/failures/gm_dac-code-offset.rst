======================================================
gm_dac-code-offset  Gm not proportional to the Gm code
======================================================

1 Failure
=========

At trim 3 the Gm against code did not pass through zero. At tt code 1 gave
0.339 mS against 0.235 mS on the line through zero and full code (14.83 mS),
and at slow 0.276 mS against 0.133 mS. Runs gm_dac_gm at tt and slow,
schematic, commit 2fc3251. A Gm that does not follow the code changes the
shape of the NC window, and in the CI waveforms the NC output alone rejects
only about 32 dB at 16 MHz, against 59 dB for the main output.

2 Cause
=======

A copy of the gm_dac_gm deck split the output current at code 0 into its
part in phase with the antenna and its part in quadrature, and demodulated
the channel current of every device. The following table gives the code-0
Gm at tt and trim 3, measured over four LO cycles at two times after the
reset opens. Scratch runs, schematic of commit 2fc3251.

=====================  ==============  ===============
Time after reset (ns)  In phase (mS)   Quadrature (mS)
=====================  ==============  ===============
4 to 14                0.092           0.113
194 to 204             0.008           0.327
=====================  ==============  ===============

The in-phase part comes from the cells of the bits that are off. Every reset
turns all cells on with their sources at the rails. When the reset opens,
the off bits' sources float and charge towards cut-off, and those cells
conduct until they get there. Early in the window their channels carried
0.21 mS in phase between them, and by 194 ns the part had fallen below a tenth.
The gate switches, the OUT clamps and the other always-on devices carried
no signal current (below 1e-11 S). The quadrature part is a capacitive
feedthrough equal to about 130 fF between the antenna and OUT, which the off
cells' channels partly offset early in the window. Its path was not split
further. At slow the early code-0 parts are 0.121 mS in phase and 0.148 mS
in quadrature.

The larger departure from a straight line is at the top of the range. With
the offset taken off, the in-phase Gm at code 63 lies 4.1 % below 63/32 of
that at code 32 at tt, first circuit, and 5.8 % below with the cells
1.25 times wider. The cause of that compression was not isolated by a run.

3 Attempts
==========

Two ways of holding an off bit's source were tried in scratch runs at tt and
trim 3. Tying each bit's sources to D once the reset opens, with ideal
switches, left 0.020 mS in phase at code 0 but raised the quadrature part to
0.91 mS, since the off cells' channels then couple the gates to D. On the
wider cells, whose code-0 parts were 0.102 mS in phase and 0.134 mS in
quadrature, a pair of small pmos on B and RST that pulls each off bit's nmos
source to VDD reversed the in-phase part to -0.071 mS, because the off cells
then conduct from the other end, and doubled the quadrature part at code 32
(1.01 to 2.03 mS). Neither was kept.

4 Status
========

Open. The following table gives the bench's Gm magnitude at code 0, code 1
and full code at trim 3 on the current circuit, with the cells 1.25 times
wider. Runs gm_dac_gm at each corner, schematic, commit 177719e.

======  ===========  ===========  ============  ========================
Corner  Code 0 (mS)  Code 1 (mS)  Code 63 (mS)  Code 0, share of code 63
======  ===========  ===========  ============  ========================
tt      0.169        0.402        17.70         0.95 %
slow    0.221        0.328        10.30         2.1 %
fast    0.131        0.478        21.64         0.61 %
======  ===========  ===========  ============  ========================

Gm within 1 % of full scale of a line through zero is not reached. A cell
whose gate and drain both sit at the trip point cannot be held hard off
from its source alone, so the off bits' part needs another cell
arrangement, and the compression at full code needs its cause found first.
Which of the two sets the NC output's 32 dB was not run.
