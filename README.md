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
worst figure over their corners. Every figure is from the schematic (no
layout is drawn yet). Figures marked CI come from `signoff run
signoff/frontend.toml` in a clean clone of commit b065702 (tt, slow and fast;
five mismatch samples at tt). Figures marked FE come from `signoff sim
signoff/frontend.toml frontend --corner tt,slow,fast` on commit 4d90784,
because that CI run met an error in the frontend bench's CPU-time reading,
which is mended.

| Row | Limit | Figure, worst corner | Run | Status |
|---|---|---|---|---|
| function_typ | at least 12 dB at tt | 15.0 dB | FE | met |
| function | at least 10 dB | 13.5 dB at slow (20.4 fast) | FE | met |
| rejection | at least 35 dB | 38.2 dB at slow (40.5 tt, 46.7 fast) | CI | met |
| rejection_mismatch | at least 35 dB, 5 samples | 35.5 dB, tt sample 4 | CI | met |
| model_rejection | at least 50 dB | model not built | | pending |
| cancellation | at least 10 dB | 21.7 dB at tt, trim 4 (24.9 slow, trim 6; 23.1 fast, trim 2) | CI | met |
| noise_figure (stretch) | at most 6 dB | model not built | | not measured |
| s11 | at most -10 dB | -7.7 dB at slow (-8.0 tt, -8.4 fast) | FE | pending |
| wake | at most 1000 ns | refused: banks differ by 3.2 dB at tt | FE | pending |
| power | at most 10 mW at tt | 9.61 mW (sequencer 0.28 mW) | FE | met |
| powerdown | at most 5 uA at fast | 9.97 uA | CI | pending |
| agreement | at most 1 dB | model not built | | pending |
| stability | at least 50 deg | 54.6 deg at slow | CI | met |
| startup | at most 300 ns | 164 ns at slow | CI | met |
| logic_bench, logic_unknowns | 0 | bench around the model not built | | pending |
| flow_setup, flow_hold, flow_violations | 0 | flow not built | | pending |

The sequencer's own Icarus tests (window timing, reset, clock stop with EN
low) pass on the RTL and on the synthesised cells in `make test`. Rows that
are not met are explained in signoff/pending and in the notes in
doc/failures/.

## 2. Simulation speed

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
| current | 564 | trap, reltol 1e-3, xtrtol 7, KLU | frontend bench, 1.5 us | 1.24 s per ns (1.16 slow, 1.14 fast); 1.42, 1.30 and 1.27 in the CI run of 4d90784 |

The looser setting was compared with gear and reltol 1e-4 by `make
solver-comparison` on the rejection deck at tt (lean cells with the first-cut
gm_dac, 5 mV tone, read with the current output combination). The 0.5 MHz
window's output differed by 0.04 dB (103.43 against 102.99 mV) and the
rejection by 0.05 dB (42.41 against 42.36 dB), within the 0.2 dB and 1 dB
that the benches allow. The current netlist holds 564 MOS devices, 52 rppd
resistors and 142 cap_cmim capacitors, and the sequencer's 191 standard cells
in the powerdown bench. The frontend bench stays above the 0.8 s per ns goal,
which is pending.

## 3. Tools and commands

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
| `make test` | builds, then runs the measurement tests, the known-answer decks, the sequencer's Icarus tests and the layout's EXTBlock test |

CI (.ci/run) runs `make test`, prints signoff/pending and runs `signoff run`
on every configuration in signoff/. Longer runs are make targets whose results
are recorded here: `make solver-comparison`, `make window-table`,
`make crossed-corners` and `make layout-plot`.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| layout/ | Magic Tcl script of the drawn rf_core |
| spice/ | receiver and frontend levels, sequencer in co-simulation |
| rtl/ | sequencer and its generated window table |
| flow/ | Yosys synthesis of the sequencer to the kit's cells and SPICE |
| benches/ | ngspice decks and command benches |
| tools/ | measurements, window-table search, gm_dac schematic writer, layout post-processing and plot, crossed-corner configuration, solver comparison, setup |
| tests/ | tests of the measurements, known-answer decks, Icarus tests, planted faults |
| signoff/ | configurations of the front end and of the drawn core, the locked limits and the pending list |
| doc/ | datasheet, review table, design-failure notes |
