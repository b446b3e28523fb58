=================================================================
code_driver-power-down  leakage of the final stages in power-down
=================================================================

1 Failure
=========

With all code bits low, each final stage holds one off device between VDD
and VSS (the true output pmos and the complement output nmos, up to 80 and
40 um). One driver leaks 1.08 uA at fast, two leak 2.2 uA, against a
2.5 uA budget for all analog blocks. Scratch run at fast, schematic.

2 Status
========

Open. The cell has no enable port. Stacked final stages would meet the
two-off-device rule at about four times the gate load on the taper.
