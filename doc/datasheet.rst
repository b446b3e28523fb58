.. ==============================================================================
.. datasheet.rst  rubberband-frontend datasheet
.. ==============================================================================

=======================================
rubberband-frontend receiver front end
=======================================

1. Design
=========

rubberband-frontend is a mixer-first receiver front end on IHP SG13G2 for the
403.5 MHz MedRadio band, with one 1.2 V supply. The antenna current flows
through a time-varying resistor R(t) and a double-balanced 4-path passive
mixer into inverter-based integrators held at a ground-referenced virtual
ground. Each output sample is the charge of one 250 ns integration window,
and the stepped R(t) code shapes that window, so the sampled output sees a
sharp FIR filter (filtering by aliasing). A second path senses the antenna
node with a switched transconductor Gm(t), mixes and integrates it in the
same way, and the two sampled outputs are combined after digitisation with
one fixed weight, which cancels most of the noise of R(t). The technique is
described in "An LPTV Noise Cancellation Technique for a 0.9-V
Filtering-by-Aliasing Receiver Front-End with >67-dB Stopband Rejection",
section II.

The block diagram below shows one side of the differential path.

.. code-block:: text

    RF_P --+-- R DAC 6b --- signal mixer, 4 phases x A/B ---> 8 main integrators --> OUT_M (8)
     50 ohm|
           +-- Cin -- Gm DAC 6b, trim 3b -- Cc -- NC mixer --> 8 NC integrators ----> OUT_N (8)
    LO0..LO3 --> 8 signal and 8 NC LO drivers, gated by bank, rails gated by EN
    CLK 256 MHz --> sequencer --> R code, Gm code, bank, NC gate, auto-zero, Gm reset, enable, SAMPLE, READY

The leaf cells are listed in the following table. Each is one xschem
schematic under xschem/, and two hand-written SPICE levels (spice/receiver.spice
and spice/frontend.spice) join them.

.. list-table:: Leaf cells
   :header-rows: 1

   * - Cell
     - Count
     - Function
   * - rf_core
     - 1
     - R DAC pair, 63 unit rppd per side as separate instances and one lv
       switch per bit and side, and the 16-switch signal mixer; drawn in
       Magic (layout/rf_core.tcl)
   * - lo_driver
     - 8
     - LO phase AND bank select, on an EN-gated rail with a local reservoir
   * - lo_driver_nc
     - 8
     - as lo_driver, sized for the NC mixer switches
   * - integrator
     - 8
     - three-stage inverter amplifier, level-shift capacitor, auto-zero and
       virtual-ground reset switches, 250 pF bank, 80 pF virtual-ground
       shunt, power switches
   * - integrator_nc
     - 8
     - as integrator, for the NC path, with about half the amplifier
       current, half the Miller capacitor and a 40 pF virtual-ground shunt
   * - gm_dac
     - 2
     - 6-bit switched inverter cells self-biased by reset, Cin, Cc, output
       clamp, 3-bit scale trim by switched segments
   * - nc_mixer
     - 1
     - 16 switches, the signal mixer's topology
   * - code_driver
     - 2
     - true and complement buffers from the code bits to the DAC switches,
       on EN-gated rails
   * - sequencer
     - 1
     - SystemVerilog, 64-step window table, banks, NC gate, auto-zero, Gm
       reset, asynchronous power-down, wake-up order

2. Ports
========

The ports of the front end and its sequencer are listed in the following
table.

.. list-table:: Ports
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - RF_P, RF_N
     - in
     - antenna, 50 ohm each side, DC path to ground
   * - LO0 to LO3
     - in
     - 403.5 MHz, 25 % duty, digital levels
   * - CLK
     - in
     - 256 MHz sequencer clock
   * - RST_N, EN
     - in
     - asynchronous reset, enable (power-down when low)
   * - TRIM[2:0]
     - in
     - Gm scale trim
   * - OUT_M_{IP,IN,QP,QN}_{A,B}
     - out
     - main integrator outputs, valid during SAMPLE
   * - OUT_N_{IP,IN,QP,QN}_{A,B}
     - out
     - noise-cancelling integrator outputs
   * - SAMPLE, BANK, READY
     - out
     - hold strobe, bank on hold, wake-up done
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V, ground

3. Timing
=========

The sequencer clock runs at 256 MHz, and 64 steps make one window of 250 ns,
so I and Q are each sampled at 4 MHz. Step 0 of every window holds both codes
at 0, resets every Gm cell, and is the only step in which the bank select
changes. The NC mixer's LO stays off in step 0 (NCEN_A and NCEN_B follow the
bank select one step later), so the reset of the Gm cells never reaches an NC
integrator. Windows alternate between bank A and bank B. The idle bank holds its
result for 32 steps, marked by SAMPLE, and is auto-zeroed for the other 32.

EN low acts without a clock. It opens every block enable, forces both codes to
0, gates the LO drivers off and puts every reset switch in its power-down
state. After EN rises and a two-flop synchroniser releases, every integrator
and Gm cell is auto-zeroed for 38 clocks (148 ns), and the first window
starts. The first result is held about 400 ns after the enable edge.

4. Reading the outputs
======================

Each output is sampled twice by the converter: at the end of its auto-zero,
1 ns before its window starts, and in the middle of the following hold. The
I/Q sample of a window is the difference (correlated double sampling), which
removes each integrator's own reset level. The differential samples of the
two paths are combined as main + w times NC with w = -2.5. The NC path
inverts the signal against the main path and keeps the R(t) noise in phase,
so the negative weight adds the signals and subtracts that noise.

Each bank's output also carries a fixed differential offset. It is 0.02 to
0.04 mV on the schematic core, 0.1 to 1.0 mV on the drawn core and up to
3.4 mV in the mismatch samples. The benches read it in a window of each bank that
carries no tone and remove it from every window of that bank before a gain
or a rejection is taken, and print it as offset_a_mv and offset_b_mv.

The trim code is chosen per corner from the gm_dac and rf_core_dc block
runs: the code whose full-code Gm lies nearest, on a log scale, to the Gm
that nulls the R(t) noise of one window for w = -2.5, with 0.91 of the
block's Gm reaching the NC integrators and the corner's series resistance
(see doc/failures/gm_dac-in-circuit-gm.rst). In CI of e1e161c the chosen
codes are 2 at tt, 5 at slow and 1 at fast, each with a spare code beyond
it. Rejection and S11 are taken untrimmed, at code 2.

The codes of both DACs over one window are plotted below (doc/plots/window_table.png,
made by ``make plots``).

.. image:: plots/window_table.png

The window table is searched by tools/window_table.tcl on a levels model of
the extracted R DAC at the three corners, over the whole stopband from 16 to
128 MHz. The model gives a floor of 41.1 dB, 58.6 dB at 16 MHz, 1.46 dB of
droop at 2 MHz and a mean-to-peak conductance of 0.501. These are figures of
the levels model, not of a simulation.

5. Results
==========

The results are listed in the following table. Every whole front-end bench
simulates the drawn rf_core through the project's reduced extraction (one
wire resistor per branch, Magic's capacitance on one node per net), and the
other cells from their schematics. The rows from the conversion gain to the
rejection under mismatch, the output offsets and the power-down current
come from ``signoff sim`` of one bench each, with the offsets removed: the
frontend bench on 3dbb1db, rejection at slow and fast on 3dbb1db, rejection
at tt and its five mismatch samples on b12d704 (the same circuit without
the power-down holds of the integrators and trim segments), and powerdown
on 582a358. The other rows come from ``.ci/run`` in a clean clone of commit
e1e161c with an empty HOME.

.. list-table:: Results, extracted core
   :header-rows: 1

   * - Figure
     - tt
     - slow
     - fast
     - Limit
   * - conversion gain, window 5 (dB)
     - 19.13
     - 16.24
     - 20.98
     - at least 12 at tt, 10 elsewhere
   * - gain difference of the banks (dB)
     - -0.002
     - -0.012
     - -0.006
     - at most 0.1
   * - S11 at 0.5 MHz offset (dB)
     - -10.62
     - -9.76
     - -10.85
     - at most -10
   * - wake time (ns)
     - 406.25
     - 406.25
     - 406.25
     - at most 1000
   * - power (mW)
     - 8.47
     -
     -
     - at most 10 at tt
   * - rejection at 16 MHz, bench tone phase (dB)
     - 43.40
     - 43.74
     - 46.13
     - at least 35
   * - rejection at 22 MHz, bench tone phase (dB)
     - 41.75
     - 49.57
     - 43.40
     - at least 35
   * - rejection at 26.5 MHz, bench tone phase (dB)
     - 41.98
     - 38.07
     - 42.46
     - at least 35
   * - rejection, 5 mismatch samples, worst of 16, 22 and 26.5 MHz, bench
       tone phase (dB)
     - 42.85, 40.84, 40.19
     -
     -
     - at least 35
   * - output offset, bank A and bank B, frontend bench (mV)
     - 0.73, 0.59
     - 0.40, 0.35
     - 0.93, 0.70
     - none
   * - cancellation (dB), trim code
     - 19.5, 2
     - 19.7, 5
     - 20.9, 1
     - at least 10
   * - power-down current (uA)
     -
     -
     - 4.51
     - at most 5
   * - main integrator phase margin, worst (deg)
     - 70.9
     - 63.3
     - 69.8
     - at least 50
   * - main virtual ground, 0.8 to 3.2 GHz (ohm)
     - 2.49
     - 2.00
     - 3.22
     - at most 5
   * - NC integrator phase margin, worst (deg)
     - 71.7
     - 64.4
     - 72.5
     - at least 50
   * - NC virtual ground at 2 MHz (ohm)
     - 10.5
     - 15.6
     - 10.1
     - at most 20
   * - start-up settling, worst cell (ns)
     - 143.7
     - 234.6
     - 86.7
     - at most 300
   * - auto-zero residue, main and NC (%)
     - 0.073, 0.003
     - 0.013, 0.22
     - 0.026, 0.004
     - at most 0.3

S11 misses at slow by 0.24 dB. The antenna carries 2.38 pF per side there,
and with the Gm cells fed from a copy of the antenna voltage the frontend
bench reads -10.26 dB at slow, so their input of about 0.76 pF per side is
the cause (doc/failures/frontend-s11-slow.rst). The wake time and the
rejections are read with each bank's output offset removed, as section 4
describes. Before that, the offset moved each window's magnitude by up to
0.17 dB and the rejection under mismatch by several dB
(doc/failures/frontend-wake-extracted-offset.rst). The gain and cancellation
benches drive 5 mV per side. The rejection bench drives 20 mV per side and
switches each tone on in step 0 of its window as a sine of absolute time, so
the tone's phase against the window is fixed, and every rejection figure
holds for that one phase. The window's I and Q response to a stopband tone
has a part that turns with the tone's phase and a part of similar size that
turns against it, so its magnitude depends on the phase. A 16 MHz tone at
other phases can be rejected less, by several dB at slow.

The drawn path holds 15.23, 16.73 and 14.94 ohm at tt, slow and fast with
signoff's RC extraction (``signoff run signoff/rf_core.toml`` in the same CI
run). On the schematic core, with the NC LO off in steps 63 and 0, the
frontend bench at tt read its five windows within 0.003 dB, a wake time of
406 ns and S11 of -13.48 dB (``signoff sim`` on f1667c6). The block figures
of each cell (R DAC levels, LO edges, code skew, Gm per trim code) are
printed by the block benches under benches/ and are recorded in the
design-failure notes where a budget was missed. The supply currents of the
integrator cells are listed in the following table, from the stability and
stability_nc benches in the same CI run.

.. list-table:: Integrator supply current, schematic cells
   :header-rows: 1

   * - Cell
     - tt
     - slow
     - fast
   * - main integrator (mA)
     - 0.311
     - 0.075
     - 0.719
   * - NC integrator (mA)
     - 0.178
     - 0.042
     - 0.413
