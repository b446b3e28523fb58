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
the nmos side. The change was not kept. The next step is to hold the gates
and the common drain at a rail in power-down, so that the cell devices are
off as well.
