=====================================================
rf_core-layout-track-short  two bit nets joined at a trunk
=====================================================

1 Failure
=========

LVS of the drawn core found bits 0 and 1 of the N side on one net: 3 units
on one node and 2 switches on it. Run signoff run signoff/rf_core.toml
--only drc,lvs, traced with KLayout's connectivity on the GDS.

2 Cause
=======

Each switch's drain reached its bit trunk through a via stack, whose metal3
pad sat at the height of the switch. Tracks of lower bits run under that
trunk on metal3 to reach their own trunks, and at the height of one N
switch the tracks of bits 0 and 1 both met its pad. A metal2 detour for the drain did not help,
as the stack onto the trunk still needs a metal3 pad.

3 Fix
=====

Every bit switch now sits with its drain bus level with a row of unit
resistors, where no track runs, so the stack onto the trunk meets no other
bit. LVS matched, and DRC stayed clean.
