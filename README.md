# ronphase

ronphase is an 8-bit, two-branch phase modulator hard macro for an outphasing transmitter on
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V). From two 8-bit codes it makes two 200 MHz clocks, S1
and S2, whose phases step by 360°/256 (19.53 ps). One delay-locked line of current-starved
differential stages gives sixteen taps 312.5 ps apart, shared by both branches. Each branch buffers
the sixteen taps, selects taps k and k+1 with two multiplexers (static NAND trees on a one-hot
decode of the four MSBs), and interpolates between them with sixteen inverter slices on the four
LSBs. The line (dline) is drawn in Magic, and every macro bench simulates its extracted netlist. A SystemVerilog block
sequences wake-up and loads each branch's code once per output cycle, on the rising edge of the
passed pulse. A step below zero reaches the selects at once and any other change on the pulse's
falling edge, and arm passes the next edge of y only once a replica of the update path has caught
up with the change.

```
 CKP,CKN ─► ckrx ─► dline: stage 0 + 8 × dstage + rbias ─P0..P15─┬─► branch 1 ─► S1
                     │ ref (stage 0 complement)   ▲ vctl   │ P8    └─► branch 2 ─► S2
                     ▼                            │        ▼
                    pfd ──up/dn──────────────► cpump     lockdet ─► ctrl ◄─ EN, PH1, PH2
                                               (cap_cmim)           │ pd, lf_rst, acq, READY, codes

 branch b:  P0..P15 ─► tapbuf (16) ─► tgmux16 A (tap k), tgmux16 B (tap k+1) ─► interp ─► y_b
            y_b ─► arm (hysteresis, one pulse a cycle, READY) ─► outdrv with TRIM_b ─► S_b
            rising edge of the passed pulse ─► ctrl branch register ─► sel[3:0], therm[15:0], upd
            mux A edge samples taps P0, P4 ─► ctrl's R0/R1 choice
```

## Results

Every figure below comes from the schematic (transistor-level SPICE of every analog block, with
estimated wire loads, ctrl through d_cosim where the bench runs the whole macro) in the one
`signoff run signoff/ronphase.toml` of `make test` that `.ci/run` made on a clean clone of this
revision's circuits, except where a row says otherwise. No block is drawn yet, so nothing here is
from an extracted layout, and no model exists yet. The verdict was SIGNOFF OPEN: `function_typical`
is met, and every other row stands in `signoff/pending` with its reason.

| row | limit | typical | slow 85 C | slow -40 C | fast -40 C | met |
|---|---|---|---|---|---|---|
| function_typical, code faults | 0 | 0 | | | | yes |
| function_corners, code faults | 0 | 0 | line can't reach T/2 (3.035 ns at its fastest) | line can't reach T/2 (2.991 ns) | macro run stopped past 30 minutes | no |
| power (mW) | 1.2 | 1.744 (analog 0.819, ctrl 0.926) | | | | no |
| dnl_max (LSB) | 0.8 | 0.171 | line can't reach T/2 (3.021 ns) | line can't reach T/2 (2.976 ns) | 0.152 | no |
| dnl_min (LSB) | -0.8 | -0.248 | as above | as above | -0.403 | no |
| static_phase_error (ps) | 10 | 9.18 | 560 | operating point fails | operating point fails | no |
| wakeup_time (ns) | 200 | 140.1 | no READY in 170 ns | operating point fails | operating point fails | no |
| wakeup_phase (LSB) | 1 | 0.48 | no READY | operating point fails | operating point fails | no |
| startup (ns) | 2.25 | 2.07 | 3.19 | operating point fails | operating point fails | no |
| loop_stability (LSB) | 1 | 0.068 | 3.99 | operating point fails | operating point fails | no |
| branch_skew (ps), mean ± 3σ | ±40 | -4.8 ± 107 over 17 of 20 samples (3 stopped in the line search) | | | | no |
| jitter (ps rms, stretch, estimate from .noise) | 2 | 3.13 | line can't reach T/2 | line can't reach T/2 | no figure from the noise runs | no |
| pd_current (µA, stretch, at 85 C) | 1 | | | | 4.41 (ctrl 3.24), from a later run of the bench alone | no |

The ``dnl`` and ``skew`` benches run the line at the vctl where its settled eight-stage delay is T/2
within 1 ps, found by short runs of the line alone, and both branches with their codes from bench
sources, without ctrl. The ``dnl`` figures are the worst of both branches over codes 128 to 144.
``skew`` reads eight segments (codes 0x08 to 0xE8 in steps of 0x20) and gives each sample's worst.
The ``top`` bench starts from near lock, holds the first code 15 cycles while the loop recovers from
its start, then applies random codes every cycle with held codes, -180° and +90° to +179° steps
and new taps rising just after the switch. Its worst edge at typical was 2.2 LSB from its code in a
``signoff sim`` run of the same bench (4 LSB is the fault tolerance). The power-down bench failed in
that CI run, because its own instance of ctrl still had the old ports. It was mended after the run,
and its figure comes from one `signoff sim` run of that bench alone (16 minutes).

Bench run times in that CI run, with eight runs at once on an eight-core machine:

| bench | run time |
|---|---|
| lock | 19 minutes at typical, 14 at slow_1p08V_85C, 2 where the operating point fails |
| top | 42 minutes at typical (1 for the line search, about 27 for the macro, 14 for ctrl's transistor replay), 32 at fast, 1 at the slow corners |
| dnl | 9 to 11 minutes at typical and fast, 2 at the slow corners |
| skew | 3.4 to 4.8 minutes a sample, 20 samples |
| jitter | 2.4 minutes at typical, 4 at fast, 1 at the slow corners |

`.ci/run` printed 297 simulation core-minutes (the spans of the run folders) against the 240 that
the project allows, and a wall time of 62 minutes.

## Commands

| command | what it does |
|---|---|
| `make` | synthesises ctrl, compiles its simulation models and runs the `top` bench at the typical corner, printing its figures |
| `make layout` | draws dline in Magic from the cells' SPICE (`layout/dline.tcl`) into `build/layout/dline.gds` |
| `make test` | unit tests, then `signoff run` on every configuration in `signoff/` (`ronphase.toml`, and `dline.toml` for the drawn line), then prints `signoff/pending` |
| `signoff run signoff/crossed/ronphase_ctrl_load.toml` | outside CI: ctrl on kit-cell transistors with the load swept across P4's edge (R23) |
| `signoff run signoff/crossed/ronphase_crossed.toml` | outside CI: the line, pump and top benches at the crossed corners |

The project needs the `signoff` command, ngspice 45 with d_cosim and Icarus, Yosys with
`read_slang`, Magic, the klayout Python module, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed is listed in
`signoff/pending`. `.ci/run` installs the pinned Python packages (numpy, scipy, matplotlib,
pytest, klayout), also numpy for the interpreter that runs `signoff`, and calls `make test`.

## Ports

| pin | direction | description |
|---|---|---|
| VDDA, VDDD, VSS | supply | 1.08 to 1.32 V. VDDA feeds ckrx, dline, pfd, cpump and lockdet. VDDD feeds the branches and ctrl |
| CKP, CKN | input | 200 MHz reference, complementary CMOS levels, 50% duty |
| EN | input | asynchronous. Low selects power-down and resets the logic |
| PH1[7:0], PH2[7:0] | input | codes, sampled on the rising edge of CKP. Bits [7:4] select segment k and bits [3:0] the fine code |
| TRIM1[3:0], TRIM2[3:0] | input | static two's-complement output delay trim, about 5 ps a step |
| S1, S2 | output | phase-modulated clocks, each driving one PA-driver input. Low in power-down and until READY |
| READY | output | asserted once both outputs carry their codes' phases |

## Layout of the repository

| folder | contents |
|---|---|
| `cells/` | one analog block a file as a SPICE subcircuit, and the levels above them (`branch.sp`, `ronphase.sp`) |
| `rtl/` | `ronphase_ctrl.sv`, its synthesis script and the d_cosim wrapper used in the macro runs |
| `benches/` | the ngspice decks and command benches that print the figures |
| `ronphase/` | measurement code (edges, phases, code faults, DNL, skew) and the deck helpers of the command benches |
| `scripts/` | `ctrl_power.py`, the replay of ctrl on kit-cell transistors for its supply power, and `sim_minutes.py`, which adds up the run folders' core-minutes |
| `layout/` | the Magic script that draws dline, its placement helpers, the GDS fix for rhigh, the wiring table and the layout picture |
| `signoff/` | the sign-off configurations (the macro and the drawn line), their locked limits, the list of open items, and in `crossed/` the configurations run outside CI |
| `doc/` | the design review table, the design failure notes and the picture of the drawn line |
