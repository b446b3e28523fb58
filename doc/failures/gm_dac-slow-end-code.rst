=====================================================
gm_dac-slow-end-code  trim search ends at slow corner
=====================================================

1 Failure
=========

The cancellation bench refused the slow corner. Its target Gm was 15.1 mS,
and the nearest trim code was end code 7 with 15.15 mS, so the trim search
stopped. Run cancellation at slow, schematic, commit a270489.

2 Cause
=======

The drawn core's wider unit lowered the series resistance, and with it
raised the Gm that cancels the R(t) noise. The trim spans the spread of the
cells' gm over the corners times the spread of the series resistance, and
the slow corner, where both are least favourable, had moved past the top
code.

3 Fix
=====

The unit cell is now 0.60 um of nmos and 0.90 um of pmos, 1.25 times the
former width, and the source and trim switches follow it. The following
table gives the target, the full-code Gm over the trim codes, the code
that the cancellation bench chose and the cancellation it then gave. Runs
cancellation at tt on commit f18a91c and at slow and fast on commit
177719e, schematic.

======  ===========  ================  ============  =================
Corner  Target (mS)  Trim 0 to 7 (mS)  Chosen code   Cancellation (dB)
======  ===========  ================  ============  =================
tt      15.27        8.69 to 29.54     2 (15.25 mS)  21.9
slow    15.13        4.81 to 18.17     5 (15.09 mS)  20.0
fast    15.39        11.19 to 34.34    1 (14.55 mS)  35.1
======  ===========  ================  ============  =================

Each choice now has a spare code beyond it, two at slow and code 0 at fast.
All three runs gave a delivered share (nc_delivered) of 0.97 to 0.99,
against the 0.91 that the trim target assumes in tools/combine.tcl. No
figure of that share from the circuit before this change was at hand, so
the value was left as it was.
