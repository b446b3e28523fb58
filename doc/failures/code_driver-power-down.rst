=================================================================
code_driver-power-down  leakage of the final stages in power-down
=================================================================

1 Failure
=========

With all code bits low, each final stage holds one off device between VDD
and VSS (the true output pmos and the complement output nmos, up to 80 and
40 um). One driver leaks 1.08 uA at fast, two leak 2.2 uA, against a
2.5 uA budget for all analog blocks. Scratch run at fast, schematic.

2 Fix
=====

The cell got an enable port. The true stages sit on a rail behind a 60 um
header at L 0.3 um, gated by the inverted EN, and the complement stages on
a rail above a 30 um footer at L 0.3 um, gated by EN. Each rail has a
21.6 pF reservoir. In power-down the codes are 0, so the complement outputs
stay high from VDD and keep the Gm DAC's pmos switches off, while the true
outputs stay low and keep the nmos switches off. Every path from VDD to VSS
crosses a rail switch and one more off device. The skew is 55 ps at tt and
73 ps at slow. Runs code_driver_skew at tt and slow, schematic.
