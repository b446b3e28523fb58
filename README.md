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
clean clone of commit 9beee39 with an empty HOME (tt, slow and fast; five
mismatch samples at tt). In that run the whole front-end benches simulate
rf_core's schematic, because the RC-extracted core stopped the rejection
deck and doubled every run's time (doc/failures/frontend-extracted-core-runs.rst).
Figures marked RC come from `signoff sim` on commit 30c873a with the
RC-extracted core. The cancellation figures (CAN) come from `signoff sim` of
the cancellation bench on commit a270489, since CI's run of 9beee39 stopped
on an unset ROOT in its block runs. Every figure is from transistors, the
schematic or the extracted core as marked; no model is built yet.
From commit 8d24bfa on, the whole front-end benches simulate the project's
reduced extraction of the drawn core (tools/core_netlist.py, one wire
resistor per branch). Figures marked RED come from `signoff sim` at tt on
that commit (doc/failures/frontend-extracted-core-runs.rst): gain 18.47 dB,
bank difference 0.072 dB, S11 -10.72 dB, and rejection 41.55, 47.76 and
38.48 dB at 16, 22 and 26.5 MHz. The other corners have not yet been run on
it.

| Row | Limit | Figure, worst corner | Run | Status |
|---|---|---|---|---|
| function_typ | at least 12 dB at tt | 18.85 dB | CI | met |
| function | at least 10 dB | 16.16 dB at slow (20.64 fast) | CI | met |
| rejection | at least 35 dB | 40.8 dB at fast (41.2 tt, 57.3 slow) | CI | met |
| rejection_mismatch | at least 35 dB, 5 samples | 33.97 dB in tt sample 4 (37.84, 36.79, 34.44, 43.41 in samples 1, 2, 3, 5) | CI | pending |
| model_rejection | at least 50 dB | model not built | | pending |
| cancellation | at least 10 dB | 18.2 dB at fast, trim 2 (25.6 tt, trim 3); refused at slow, where the target 15.1 mS lies on end code 7 | CAN | pending |
| noise_figure (stretch) | at most 6 dB | model not built | | not measured |
| s11 | at most -10 dB | -11.89 dB at slow (-13.45 tt, -13.94 fast) on the schematic core; -9.82 dB at slow (-10.76 tt, -11.00 fast) on the RC-extracted core; -10.72 dB at tt on the reduced core | CI, RC, RED | met on the schematic core; slow not yet run on the reduced core |
| wake | at most 1000 ns | 406 ns at slow and fast; refused at tt, where windows 3 to 5 differ by 0.104 dB against the 0.1 dB settle test | CI | pending |
| power | at most 10 mW at tt | 8.93 mW (sequencer 0.32 mW) | CI | met |
| powerdown | at most 5 uA at fast | 6.69 uA (analog 4.90, sequencer 1.79) | CI | pending |
| agreement | at most 1 dB | model not built | | pending |
| stability | at least 50 deg | 61.8 deg at slow | CI | met |
| startup | at most 300 ns | 171 ns at slow | CI | met |
| logic_bench, logic_unknowns | 0 | bench around the model not built | | pending |
| flow_setup, flow_hold, flow_violations | 0 | flow not built | | pending |
| rf_path (signoff/rf_core.toml) | at most 18 ohm | 16.73 ohm at slow (15.23 tt, 14.94 fast), extracted with wiring resistance | CI | met |

The project's own rows are listed in the following table.

| Row | Limit | Figure, worst corner | Run | Status |
|---|---|---|---|---|
| rejection_22mhz | at least 35 dB | 41.5 dB at tt (42.8 slow, 42.2 fast) | CI | met |
| rejection_22mhz_mismatch | at least 35 dB, 5 samples | 35.53 dB in tt sample 2 (42.85, 37.08, 49.17, 45.13 in samples 1, 3, 4, 5) | CI | met |
| rejection_26p5mhz | at least 35 dB | 38.2 dB at fast (38.7 tt, 40.2 slow) | CI | met |
| rejection_26p5mhz_mismatch | at least 35 dB, 5 samples | 32.50 dB in tt sample 3 (45.95, 37.71, 32.81, 46.91 in samples 1, 2, 4, 5) | CI | pending |
| vground_lo | at most 5 ohm | 3.11 ohm at fast (2.47 tt, 2.00 slow) | CI | met |
| residue | at most 0.3 % | 0.085 % at tt (0.033 slow, 0.029 fast) | CI | met |
| simulation_speed (stretch, goal 0.8) | at most 0.8 s per ns | 1.38 s per ns at tt (1.36 slow, 1.31 fast) | CI | goal pending |

The banks agree within 0.10 dB at the corners (bank_difference_db of 0.10,
0.01 and 0.10 dB at tt, slow and fast in CI) and within 0.21 dB in the
mismatch samples. Read per path in the CI waveforms, the NC output alone
rejects only about 32 dB at every tone at tt, against 59, 45 and 44 dB for
the main output alone at 16, 22 and 26.5 MHz, so the NC path sets the
combined stopband and its spread under mismatch. The sequencer's own Icarus tests
(window timing, NC gate, reset, clock stop with EN low) pass on the RTL and
on the synthesised cells in `make test`. Rows that are not met are explained
in signoff/pending and in the notes in doc/failures/.

After the CI run of 9beee39 the NC integrators got their own cell,
integrator_nc, at about half the amplifier current, the main integrator's
third stage grew from 7 to 8 units, and the LO drivers' bank select devices
doubled. These figures come from `signoff sim` on the schematic, one bench
and corner at a time, and are listed in the following table. No CI run has
been made of this revision.

| Row or figure | Limit | Figure | Run |
|---|---|---|---|
| power | at most 10 mW at tt | 8.08 mW (analog 7.76, sequencer 0.32) | frontend at tt |
| function_typ | at least 12 dB at tt | 18.80 dB, banks within 0.10 dB | frontend at tt |
| s11 | at most -10 dB | -13.48 dB at tt | frontend at tt |
| wake | at most 1000 ns | refused at tt, window 4 differs from window 5 by 0.103 dB | frontend at tt |
| simulation_speed (stretch) | at most 0.8 s per ns | 1.20 s per ns at tt | frontend at tt |
| powerdown | at most 5 uA at fast | 6.20 uA (analog 4.41, sequencer 1.79) | powerdown at fast |
| stability | at least 50 deg | 63.3 deg at slow (70.9 tt, 69.8 fast) | stability |
| vground_lo | at most 5 ohm | 3.22 ohm at fast (2.49 tt, 2.00 slow) | stability |
| stability_nc | at least 50 deg | 64.4 deg at slow (71.7 tt, 72.5 fast) | stability_nc |
| vground_nc | at most 20 ohm | 15.6 ohm at slow (10.5 tt, 10.1 fast) | stability_nc |
| startup | at most 300 ns | 234.6 ns at slow (143.7 tt, 86.7 fast), set by the NC integrator | startup |
| residue | at most 0.3 % | 0.22 % at slow, NC integrator (main 0.018); 0.071 % at tt, main | startup |
| LO power, 4 signal drivers | 1.2 mW budget at tt | 1.28 mW | lo_driver_edge at tt |
| LO power, 4 NC drivers | 0.6 mW budget at tt | 0.71 mW | lo_driver_edge at tt |
| LO edges | under 60 ps at slow | 54.9 ps rising, 54.2 ps falling (NC 55.0, 54.6) | lo_driver_edge at slow |

The LO drivers stay over their power budgets, because the mixer gates alone
take 0.76 and 0.40 mW (lo_driver-power and lo_driver-nc-power). The
rejection, cancellation and mismatch benches have not been run on this
revision.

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
made at these corners.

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

The looser setting was compared with gear and reltol 1e-4 by `make
solver-comparison` on the rejection deck at tt (lean cells with the first-cut
gm_dac, 5 mV tone, read with the current output combination). The 0.5 MHz
window's output differed by 0.04 dB (103.43 against 102.99 mV) and the
rejection by 0.05 dB (42.41 against 42.36 dB), within the 0.2 dB and 1 dB
that the benches allow. The current netlist holds 792 MOS devices, 158 rppd
resistors and 144 cap_cmim capacitors, and the sequencer's 200 standard cells
in the powerdown bench. The frontend bench stays above the 0.8 s per ns goal,
which is pending. The whole CI run of 9beee39 took 74 minutes of wall time
(411 minutes of CPU) on 8 cores.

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
