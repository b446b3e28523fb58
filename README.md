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
front end wakes from power-down in well under 1 us, so the radio can be duty
cycled. The technique follows "An LPTV Noise Cancellation Technique for a
0.9-V Filtering-by-Aliasing Receiver Front-End with >67-dB Stopband
Rejection", section II.

```
 RF_P --+-- R DAC 6b --- signal mixer, 4 phases x A/B ---> 8 main integrators --> OUT_M (8)
  50 ohm|
        +-- Cin -- Gm DAC 6b, trim 3b -- Cc -- NC mixer --> 8 NC integrators ----> OUT_N (8)
 LO0..LO3 --> 16 LO drivers, gated by bank
 CLK 256 MHz --> sequencer --> R code, Gm code, bank, auto-zero, Gm reset, enable, SAMPLE, READY
```

The datasheet is doc/datasheet.rst, the review of the plan doc/design_review.rst,
and the design-failure notes are in doc/failures/.

## 1. Results

RESULTS_TABLE

## 2. Simulation speed

CPU_TABLE

## 3. Tools and commands

The project needs `signoff`, the sign-off command installed on this machine
(`signoff help`), together with ngspice 45 with d_cosim and Icarus, xschem,
Icarus Verilog, Yosys and the IHP SG13G2 kit under PDK_ROOT. Only a run whose
last line reads SIGNOFF PASS is signed off. While a row stands in
signoff/pending, the run ends in SIGNOFF OPEN.

Two commands do all set-up on a fresh machine. Each first runs
tools/setup.sh, which installs the Debian packages that the build uses and
stops if a machine tool is missing.

| Command | What it does |
|---|---|
| `make signoff` | builds the netlists and the sequencer, then runs `signoff run signoff/frontend.toml` |
| `make test` | builds, then runs the measurement tests, the known-answer decks and the sequencer's Icarus tests |

CI (.ci/run) runs `make test`, prints signoff/pending and runs `signoff run`
on every configuration in signoff/. Longer runs are make targets whose results
are recorded here: `make solver-comparison` and `make window-table`.

## 4. Layout of the repository

| Folder | Contents |
|---|---|
| xschem/ | leaf cells, one xschem schematic each |
| spice/ | receiver and frontend levels, sequencer in co-simulation |
| rtl/ | sequencer and its generated window table |
| flow/ | Yosys synthesis of the sequencer to the kit's cells and SPICE |
| benches/ | ngspice decks and command benches |
| tools/ | measurements, window-table search, solver comparison, setup |
| tests/ | tests of the measurements, known-answer decks, Icarus tests, planted faults |
| signoff/ | configuration, the locked limits and the pending list |
| doc/ | datasheet, review table, design-failure notes |
