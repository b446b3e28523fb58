=====================================================
gm_dac-powerdown-leakage  Gm cells leak in power-down
=====================================================

1 Failure
=========

The powerdown bench reads 6.69 uA at fast against 5 uA, of which the analog
blocks take 4.90 uA and the sequencer 1.79 uA. Before the gm_dac rework the
analog share was 2.99 uA. One gm_dac alone, with its inputs as the
sequencer and the code drivers hold them in power-down, draws 1.34 uA at
fast. Runs CI of 9beee39 (powerdown) and a scratch block run of gm_dac at
fast, schematic.

2 Cause
=======

In power-down the reset drivers lose their supply, so RSTE and RSTEB both
sit low and the pmos reset source switches of every cell are on. The cells'
inner nodes then settle near mid-supply (the common drain at 0.64 V, the
gates at 0.93 V), and the nmos source switches, several hundred um of
0.13 um channel in all, carry the leakage with 0.64 V across them. The cell
devices themselves, at 0.3 um, leak about 20 nA per um at fast against
about 3.7 nA per um at 0.13 um (a scratch run of single devices).

3 Attempts
==========

Running the RSTEB driver from VDD, so that RSTEB stays high and the pmos
source switches stay off in power-down, lowered the block's current only to
1.17 uA, because the two off layers share the supply with most of it across
the nmos side. The change was not kept on its own.

Holding D at VSS as well as G at VDD left the 48 um gate switch MRN, whose
0.5 um channel leaks about 18 nA per um at fast, with the whole supply across
it, and the block drew 1.29 uA. Splitting MRN into two 0.25 um halves in
series cut its share to about 0.13 uA, but doubles its resistance at the trip
point at slow (668 against 252 ohm at 0.55 V), where the step-0 reset then
had only 0.2 ns to spare. Neither was kept, and the split was not run in the
reset. Scratch runs of one gm_dac at fast and of single devices, schematic.

4 Fix
=====

In power-down G is now pulled to VDD by a 0.5 um pmos on EN, each bit's pmos
source node is held at VDD by a 0.5 um pmos on EN, the RSTEB driver runs from
VDD so that RSTEB holds the pmos reset switches and MRP off, RSTE is held low
by a 0.5 um nmos on ENB, and the RSTEB pull-down has a footer on EN. The pmos
cells are then off with their gates at their sources, and the nmos cells,
which are on, tie D to the nmos source nodes. D floats near 0.09 V between
MRN and the nmos source switches, which holds MRN further off than a D
clamped to VSS would.

The following table gives the shares of one gm_dac at fast, with the cells at
1.25 times their earlier width and the inputs as in power-down at trim 4.
Scratch operating point, schematic.

===============================================================  ============
Path                                                             Current (nA)
===============================================================  ============
G pull-up, into MRN (58), MRP (12) and the nmos cell gates       238
pmos source holds, through the pmos cells and trim switch gates  141
RSTEB driver through its footer                                  30
VDDL header                                                      28
RST input inverter                                               21
Trim and EN input inverters and others                           19
Total of the block                                               477
===============================================================  ============

The powerdown bench now reads 4.96 uA at fast (analog 3.17 uA, sequencer
1.79 uA) against 5 uA. Run powerdown at fast, schematic, commit f18a91c.

5 Status
========

The row is met with 0.04 uA to spare. The rest of the Gm DAC's current is
gate tunnelling through the nmos cells, whose gates sit at VDD, and the off
pmos cells, so a further cut needs another power-down state for the cells
or narrower cells.
