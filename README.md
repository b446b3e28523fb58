<!-- ==========================================================================
     README.md  rubberband-frontend, mixer-first MedRadio receiver front end
     ========================================================================== -->

# rubberband-frontend

rubberband-frontend is a mixer-first receiver front end on IHP SG13G2 for the
403.5 MHz MedRadio band of a wearable patient monitor. The antenna current
flows through a 6-bit time-varying resistor R(t) and a double-balanced 4-path
passive mixer into inverter-based integrators with ping-pong capacitor banks.
The stepped R(t) code shapes each 250 ns integration window, so the sampled I
and Q outputs see a sharp FIR filter (filtering by aliasing). A second path
senses the antenna node with a switched transconductor Gm(t), and its sampled
output, added with one fixed weight, cancels most of the noise of R(t). The
front end is to wake from power-down within 1 us, so that the radio can be
duty cycled. The technique follows "An LPTV Noise Cancellation Technique for
a 0.9-V Filtering-by-Aliasing Receiver Front-End with >67-dB Stopband
Rejection", section II.

```
 RF_P --+-- R DAC 6b --- signal mixer, 4 phases x A/B ---> 8 main integrators --> OUT_M (8)
  50 ohm|
        +-- Cin -- Gm DAC 6b, trim 3b -- Cc -- NC mixer --> 8 NC integrators ----> OUT_N (8)
 LO0..LO3 --> 8 signal and 8 NC LO drivers, gated by bank, rails gated by EN
 CLK 256 MHz --> sequencer --> R code, Gm code, bank, NC gate, auto-zero, Gm reset, enable, SAMPLE, READY
```

The datasheet is doc/datasheet.rst, the review of the plan doc/design_review.rst,
and the design-failure notes are in doc/failures/.

## 1. Results

The rows of the specification are listed in the following table with the
worst figure over their corners. Figures marked CI come from `.ci/run` in a
clean clone of commit e1e161c with an empty HOME (tt, slow and fast; five
mismatch samples at tt). Figures marked sim come from `signoff sim` of one
bench after the benches began to remove each bank's output offset: the
frontend bench and rejection at slow and fast on 3dbb1db, rejection at tt
with its five samples on b12d704, powerdown on 582a358. The circuit of
b12d704 differs from 3dbb1db only by the power-down holds of the
integrators and trim segments, which are off while EN is high. In that run every whole front-end bench simulates
the drawn rf_core through the project's reduced extraction
(tools/core_netlist.py, one wire resistor per branch and Magic's
capacitance on one node per net), and the other cells from their
schematics. rf_path comes from signoff/rf_core.toml in the same run, with
signoff's own RC extraction. Every figure is from transistors; no model is
built yet.

| Row | Limit | Figure, worst corner | Run | Status |
|---|---|---|---|---|
| function_typ | at least 12 dB at tt | 19.13 dB | sim | met |
| function | at least 10 dB | 16.24 dB at slow (20.98 fast) | sim | met |
| rejection | at least 35 dB | 43.40 dB at tt (43.74 slow, 46.13 fast) at the bench's tone phase | sim | met |
| rejection_mismatch | at least 35 dB, 5 samples | 42.85 dB in tt sample 2 (42.94, 43.07, 43.79, 43.76 in samples 1, 3, 4, 5) at the bench's tone phase | sim | met |
| model_rejection | at least 50 dB | model not built | | pending |
| cancellation | at least 10 dB | 19.52 dB at tt, trim 2 (19.66 slow, trim 5; 20.94 fast, trim 1) | CI | met |
| noise_figure (stretch) | at most 6 dB | model not built | | not measured |
| s11 | at most -10 dB | -9.76 dB at slow (-10.62 tt, -10.85 fast); the Gm cells' input of about 0.76 pF per side is the cause (doc/failures/frontend-s11-slow.rst) | sim | pending |
| wake | at most 1000 ns | 406.25 ns at every corner | sim | met |
| power | at most 10 mW at tt | 8.47 mW (sequencer 0.31 mW) | sim | met |
| powerdown | at most 5 uA at fast | 4.51 uA (analog 2.78, sequencer 1.73) | sim | met |
| agreement | at most 1 dB | model not built | | pending |
| stability | at least 50 deg | 63.3 deg at slow | CI | met |
| startup | at most 300 ns | 234.6 ns at slow, set by the NC integrator | CI | met |
| logic_bench, logic_unknowns | 0 | bench around the model not built | | pending |
| flow_setup, flow_hold, flow_violations | 0 | flow not built | | pending |
| rf_path (signoff/rf_core.toml) | at most 18 ohm | 16.73 ohm at slow (15.23 tt, 14.94 fast), signoff's RC extraction, 2.70 ohm of wiring | CI | met |

The project's own rows are listed in the following table.

| Row | Limit | Figure, worst corner | Run | Status |
|---|---|---|---|---|
| rejection_22mhz | at least 35 dB | 41.75 dB at tt (49.57 slow, 43.40 fast) at the bench's tone phase | sim | met |
| rejection_22mhz_mismatch | at least 35 dB, 5 samples | 40.84 dB in tt sample 2 (42.26, 42.04, 42.85, 42.05 in samples 1, 3, 4, 5) at the bench's tone phase | sim | met |
| rejection_26p5mhz | at least 35 dB | 38.07 dB at slow (41.98 tt, 42.46 fast) at the bench's tone phase | sim | met |
| rejection_26p5mhz_mismatch | at least 35 dB, 5 samples | 40.19 dB in tt sample 4 (41.79, 42.41, 41.77, 41.85 in samples 1, 2, 3, 5) at the bench's tone phase | sim | met |
| vground_lo | at most 5 ohm | 3.22 ohm at fast (2.49 tt, 2.00 slow) | CI | met |
| stability_nc | at least 50 deg | 64.4 deg at slow (71.7 tt, 72.5 fast) | CI | met |
| vground_nc | at most 20 ohm | 15.6 ohm at slow (10.5 tt, 10.1 fast) | CI | met |
| residue | at most 0.3 % | 0.22 % at slow, NC integrator (main 0.013 %) | CI | met |
| simulation_speed (stretch, goal 0.8) | at most 0.8 s per ns | 1.79 s per ns at tt (1.79 slow, 1.77 fast), eleven runs at once on 8 cores | CI | goal pending |

The banks agree within 0.012 dB in the frontend runs at every corner
and within 0.01 dB in the rejection runs. Since the NC LO turns off in step
63 as well as in step 0, a runt LO pulse at the enable edge no longer lets
the Gm reset kick into one bank (doc/failures/frontend-bank-nc-gain.rst).
The extracted core's outputs carry a fixed differential offset, 0.1 to
1.0 mV per bank at the corners and up to 3.4 mV in the mismatch samples,
which added to the in-band tone as it turned from window to window and sat
in the stopband windows of the rejection runs. The frontend and rejection
benches now stop their tone for one window of each bank, read each bank's
offset there and remove it from every window of that bank
(doc/failures/frontend-wake-extracted-offset.rst). The five windows of the
frontend bench then agree within 0.01 dB at tt and fast and 0.04 dB at
slow, and the wake time is 406.25 ns at every corner. The sequencer's own
Icarus tests (window timing, NC gate, reset, clock stop with EN low) pass
on the RTL and on the synthesised cells in `make test`. Rows that are not
met are explained in signoff/pending and in the notes in doc/failures/.

The LO drivers stay over their power budgets (1.28 and 0.71 mW against 1.2
and 0.6 mW at tt, lo_driver_edge by signoff sim), because the mixer gates
alone take 0.76 and 0.40 mW (lo_driver-power and lo_driver-nc-power). Into
the drawn core the signal driver also rises in 61.3 ps at slow against its
60 ps budget (lo_driver_edge at slow, signoff sim on 3dbb1db,
lo_driver-slow-rise).

## 2. Crossed corners

Each block's short bench was run once outside CI at four corners beyond the
locked three: ff at 1.08 V and 85 C, ss at 1.08 V and 85 C, ff at 1.32 V and
85 C with wcs passives, and ss at 1.08 V and -20 C with bcs passives
(tools/crossed_corners.toml, `signoff sim`; `make crossed-corners` repeats
them). The following table gives the worst figure of each bench. The
rf_core_dc figures are on the RC-extracted core (commit 790a882). The
stability, stability_nc, startup and lo_driver_edge rows were run again on
the schematic after the NC integrator cell, the eight-unit third stage of
the main integrator and the wider bank select devices of the LO drivers
(signoff sim, runs f3), and the others are on the schematic as before.

| Bench, figure | ff, 1.08 V, 85 C | ss, 1.08 V, 85 C | ff, wcs | ss, bcs | Limit or budget |
|---|---|---|---|---|---|
| stability, phase margin (deg) | 70.9 | 65.3 | 70.7 | 55.2 | at least 50 |
| stability, vground_ohm_hf (ohm) | 2.42 | 2.20 | 2.64 | 2.41 | at most 5 |
| stability_nc, phase margin (deg) | 72.5 | 66.0 | 74.6 | 57.1 | at least 50 |
| stability_nc, vground_ohm_2mhz (ohm) | 12.6 | 16.5 | 10.1 | 14.7 | at most 20 |
| startup, settle_ns | 140.7 | 224.2 | 105.4 | 192.3 | at most 300 |
| startup, residue_pct | 0.19 | 0.20 | 0.16 | 0.065 | at most 0.3 |
| startup, gm_reset_settle_ns | 2.19 | 3.28 | 1.79 | 3.10 | within 3.9 |
| rf_core_dc, rpath_ohm_c63 | 16.99 | 17.65 | 16.10 | 15.59 | at most 18 |
| nc_mixer_dc, Ron (ohm) | 12.7 | 13.7 | 10.4 | 11.5 | at most 20 |
| lo_driver_edge, signal rise (ps) | 39.6 | 57.7 | 30.7 | 55.0 | under 60 at slow |
| lo_driver_edge, NC rise (ps) | 39.8 | 57.8 | 31.0 | 54.7 | under 60 at slow |
| code_driver_skew (ps) | 47.9 | 70.7 | 33.8 | 74.6 | under 100 |
| gm_dac_gm, nearest trim code | 2 | 5 | 1 | 5 or 6 | interior |

Every figure holds at these corners. Before the revision the auto-zero
residue read 0.31 % at ss, 1.08 V and 85 C, because the third stage slewed
the bank for about 75 ns there, and the signal LO driver rose in 61.2 ps
(59.6 ps on the current schematic core). The notes
integrator-residue-hot-low-supply and lo_driver-hot-low-supply-rise give the
causes and fixes. The startup settling is now set by the NC integrator, and
its residue row holds both cells. The trim column is the code nearest each
corner's target from the gm_dac block run alone; no cancellation run was
made at these corners. The code driver skew and this column predate the
1.25 times wider Gm cells and were not run again at these corners.

## 3. Simulation speed

The speed of the assembled netlist was measured before the benches were
written, at tt, with the sequencer in co-simulation. The table below gives
the CPU time per simulated ns. The first-cut rows are the difference of a
170 ns and a 220 ns run, so they cover 50 ns of the first window; the later
rows cover whole bench runs. ngspice cuts trtol from 7 to 1 whenever XSPICE
devices are present; the benches keep 7 with xtrtol.

| Netlist | MOS devices | Solver setting | Run | CPU time |
|---|---|---|---|---|
| first cut | 1010 | gear, reltol 1e-4 | 50 ns of window 1 | 15.5 s per ns |
| first cut | 1010 | trap, reltol 1e-3 | 50 ns of window 1 | 5.5 s per ns |
| first cut | 1010 | trap, reltol 1e-3, xtrtol 7 | 220 ns from EN | 444 s in all (594 s without xtrtol) |
| first cut | 1010 | trap, reltol 1e-3, xtrtol 7, KLU | 220 ns from EN | 417 s in all |
| lean cells, first-cut gm_dac | 722 | gear, reltol 1e-4 | rejection deck, 0.75 us | about 85 min |
| lean cells, first-cut gm_dac | 722 | trap, reltol 1e-3, xtrtol 7, KLU | rejection deck, 0.75 us | 19.6 min of wall time on a loaded machine |
| first circuit | 564 | trap, reltol 1e-3, xtrtol 7, KLU | frontend bench, 1.5 us | 1.24 s per ns (1.16 slow, 1.14 fast); 1.42, 1.30 and 1.27 in the CI run of 4d90784 |
| repaired, first-cut gm_dac | 676 | trap, reltol 1e-3, xtrtol 7, KLU | frontend bench, 1.5 us | 0.90 s per ns at tt (signoff sim on 415aa6a) |
| repaired, RC-extracted core | 792 and 1,750 core nodes | trap, reltol 1e-3, xtrtol 7, KLU | frontend bench, 1.5 us | 2.05 s per ns at tt (1.94 slow, 2.00 fast; signoff sim on 30c873a) |
| current, schematic core | 792 | trap, reltol 1e-3, xtrtol 7, KLU | frontend bench, 1.5 us | 1.38 s per ns at tt (1.36 slow, 1.31 fast) in the CI run of 9beee39, eight runs at once |
| current, reduced extraction of the drawn core | 792 and 117 core nodes | trap, reltol 1e-3, xtrtol 7, KLU | frontend bench, 1.5 us | 1.15 s per ns at tt (signoff sim on 8d24bfa) |
| current, reduced core, NC integrator cell, wider Gm cells | not recounted, 117 core nodes | trap, reltol 1e-3, xtrtol 7, KLU | frontend bench, 1.5 us | 1.79 s per ns at tt (1.79 slow, 1.77 fast) in the CI run of e1e161c, eleven runs at once on 8 cores |
| current, seven windows of which two carry no tone | not recounted, 117 core nodes | trap, reltol 1e-3, xtrtol 7, KLU | frontend bench, 2.0 us | 2.20 s per ns at tt and 2.27 at slow with ten runs at once on 8 cores (signoff sim on b12d704), 1.54 at tt with five (signoff sim on 3dbb1db) |

The looser setting was compared with gear and reltol 1e-4 by `make
solver-comparison` on the rejection deck at tt (lean cells with the first-cut
gm_dac, 5 mV tone, read with the current output combination). The 0.5 MHz
window's output differed by 0.04 dB (103.43 against 102.99 mV) and the
rejection by 0.05 dB (42.41 against 42.36 dB), within the 0.2 dB and 1 dB
that the benches allow. Before the Gm cells got their power-down holds, the netlist held 792 MOS devices, 158 rppd
resistors and 144 cap_cmim capacitors, and the sequencer's 200 standard cells
in the powerdown bench. The frontend bench stays above the 0.8 s per ns goal,
which is pending. The whole CI run of 10bc59f took 73 minutes of wall time
on 8 cores, in a clean clone with an empty HOME (88 minutes for e1e161c, and
74 minutes for 9beee39 on the schematic core).

## 4. Tools and commands

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), together with ngspice 45 with d_cosim and Icarus, xschem,
Icarus Verilog, Yosys, Magic, a Python with the klayout module ($PYTHON_EXE)
and the IHP SG13G2 kit under PDK_ROOT. Only a run whose
last line reads SIGNOFF PASS is signed off. While a row stands in
signoff/pending, the run ends in SIGNOFF OPEN.

Two commands do all set-up on a fresh machine. Each first runs
tools/setup.sh, which installs the Debian packages that the build uses and
stops if a machine tool is missing.

| Command | What it does |
|---|---|
| `make signoff` | builds the netlists, the layout and the sequencer, then runs `signoff run` on signoff/rf_core.toml and signoff/frontend.toml |
| `make test` | builds, then runs the measurement tests, the known-answer decks, the sequencer's Icarus tests, the layout's EXTBlock test and the test of the reduced core netlist |

CI (.ci/run) runs `make test`, prints signoff/pending and runs `signoff run`
on every configuration in signoff/. Longer runs are make targets whose results
are recorded here: `make solver-comparison`, `make window-table`,
`make crossed-corners` and `make layout-plot`.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| layout/ | Magic Tcl script of the drawn rf_core |
| spice/ | receiver and frontend levels, sequencer in co-simulation |
| rtl/ | sequencer and its generated window table |
| flow/ | Yosys synthesis of the sequencer to the kit's cells and SPICE |
| benches/ | ngspice decks and command benches |
| tools/ | measurements, window-table search, gm_dac schematic writer, layout post-processing and plot, reduced extraction of the drawn core, crossed-corner configuration, solver comparison, setup |
| tests/ | tests of the measurements, known-answer decks, Icarus tests, planted faults |
| signoff/ | configurations of the front end and of the drawn core, the locked limits and the pending list |
| doc/ | datasheet, review table, design-failure notes |
