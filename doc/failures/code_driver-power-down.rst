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
thick-oxide header at L 0.45 um, gated by the inverted EN, and the
complement stages on a rail above a 20 um thick-oxide footer at L 0.45 um,
gated by EN. Each rail has a
21.6 pF reservoir. In power-down the codes are 0, so the complement outputs
stay high from VDD and keep the Gm DAC's pmos switches off, while the true
outputs stay low and keep the nmos switches off. Every path from VDD to VSS
crosses a rail switch and one more off device. One driver draws 40 nA at
fast (scratch deck with plain ngspice), most of it gate current of the true
stages. Thin-oxide switches (60 um and 30 um at L 0.3 um) left 119 nA,
because the footer leaked more than the complement nmos devices above it
and held their common rail at 12 mV. The skew is 50 ps at tt, 67 ps at slow
and 37 ps at fast. Runs code_driver_skew at tt, slow and fast, schematic.
