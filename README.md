# ronphase

ronphase is an 8-bit, two-branch phase modulator hard macro for an outphasing transmitter on
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V). From two 8-bit codes it makes two 200 MHz clocks, S1
and S2, whose phases step by 360°/256 (19.53 ps). One delay-locked line of current-starved
differential stages gives sixteen taps 312.5 ps apart, shared by both branches. Each branch buffers
the sixteen taps, selects taps k and k+1 with two multiplexers (static NAND trees on a one-hot
decode of the four MSBs, their pull-down stacks mirrored), and interpolates between them with sixteen inverter slices on the four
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

Every figure below comes from the one `make test` that `.ci/run` made on a clean clone of commit
b17334e, whose circuits are this revision's (a run of the commit before it, e429f1d, gave the same
figures except jitter, whose deck changed between them). dline is drawn, and every macro bench
simulates its extracted netlist (capacitance only); every other analog block is its transistor-level
schematic, and ctrl runs through d_cosim with its output delays from the kit's Liberty at that
corner in ``top`` (the ``lock`` deck keeps the typical delays at every corner). No model exists
yet. The verdicts were SIGNOFF PASS for `signoff/dline.toml` and SIGNOFF OPEN for
`signoff/ronphase.toml`: `function_typical` and `startup` are met, and every other row stands in
`signoff/pending` with its reason.

| row | limit | typical | slow 85 C | slow -40 C | fast -40 C | met |
|---|---|---|---|---|---|---|
| function_typical, code faults | 0 | 0 (every settled edge within 1.75 LSB of its code) | | | | yes |
| function_corners, code faults | 0 | 0 | 19 | 29 | 2 (two edges 4.2 and 4.3 LSB off) | no |
| power (mW) | 1.2 | 2.084 (analog 1.333, ctrl 0.750) | | | | no |
| dnl_max (LSB) | 0.8 | 0.139 | 0.724 | no value (no edge on the first step) | 0.294 | no |
| dnl_min (LSB) | -0.8 | -0.229 | -2.694 | no value | -0.360 | no |
| static_phase_error (ps) | 10 | 6.93 | loop still drifting (2.3 LSB over its last cycles) | still drifting (7.7 LSB) | 4.96 | no |
| wakeup_time (ns) | 200 | 115.2 | no READY | no READY | 100.2 | no |
| wakeup_phase (LSB) | 1 | 0.72 | no READY | no READY | 0.11 | no |
| startup (ns) | 2.25 | 1.355 | 2.170 | 2.120 | 0.883 | yes |
| loop_stability (LSB) | 1 | 0.74 | 24.51 | 37.76 | 35.43 | no |
| branch_skew (ps), mean ± 3σ | ±40 | -3.4 ± 64.0 over 20 samples (-67.4 to +60.6) | | | | no |
| jitter (ps rms, stretch, estimate from .noise) | 2 | 4.38 | 2.30 | 1.50 | 5.09 | no |
| pd_current (µA, stretch, at 85 C) | 1 | | | | 5.21 (ctrl 3.33) | no |

At typical every row of the lock bench is now inside its limit; the slow corners lock at a vctl
within 0.2 V of the rail, at the bias trip point, and have not settled when the run ends. The jitter
deck now shares the summed delay of the mux's tree node and its output inverter, which at fast
cross half the supply in the other order; the run of e429f1d, before that change, gave no jitter at
fast.

`startup` of `dline.toml`, on the drawn line alone with its real tap loads, read 1.374 ns at
typical, 2.185 ns at slow_1p08V_85C, 2.133 ns at slow_1p08V_m40C and 0.897 ns at fast_1p32V_m40C.
dline measures 221.3 x 18.1 µm (3997 µm²), with 6.1 to 8.7 fF of wiring on each tap
(`make layout-wiring`). Its picture is `doc/dline_layout.png`. Its tap tracks are 1.2 µm apart and
the last stage's wires as long as those of the stage before, so the taps at typical lie within
2.2 LSB peak to peak of a straight line (3.1 LSB before); the mux's stacks are mirrored, so the
branch follows the taps' spacing (`doc/failures.rst`).

The ``line`` bench (run in CI by `dline.toml`; the ``pump`` bench has no row and runs only by hand)
steps vctl through seven levels in one run of the line with its real tap loads
and reads the settled eight-stage delay at each. ``dnl``, ``skew``, ``jitter`` and ``top`` take their
vctl from a run over three levels around the corner's lock point, and from the whole curve when those
do not bracket it. ``dnl`` and ``skew`` run the line at that vctl and both branches without ctrl. The
``dnl`` figures are the worst of both branches over codes 128 to 144, and ``skew`` gives each
sample's worst over all sixteen segments at code 8 of each. The ``top`` bench starts from near lock,
holds the first code 3 cycles, calibrates over 3, then runs 12 steps on each branch, random and with
held codes, -180° and +90° to +179° steps and new taps rising just after the switch. Its macro run
uses reltol 3e-3.

Outside CI, `signoff run signoff/crossed/ronphase_ctrl_load.toml` (ctrl's synthesised netlist on
kit-cell transistors, six loads of branch 1 across P4's rising edge) gave SIGNOFF PASS with no mixed
load at typical and at slow_1p08V_85C (run before this revision's analog changes; ctrl is unchanged). ``top`` of
`signoff/crossed/ronphase_crossed.toml` ran once at each of its crossed corners with this revision's
circuits (`signoff sim`): no code fault at slow_1p32V_m40C, at fast_1p08V_85C and at typical with
slow and with fast passives. At fast_1p08V_85C the line is shorter than T/2 even at the lowest
level of the sweep (2.48 ns at vctl 0.38 V); its lock search starts from a hint below the sweep and
finds 0.377 V, near the bottom of the pump's matched range, so the ``line`` bench, whose sweep has no
hint, fails there. The ``line`` and ``pump`` benches at the crossed corners were run before the tap
wiring changed (start delay 1.22, 1.29 and 1.29 ns and lock vctl 0.663, 0.539 and 0.460 V at the
other three, pump mismatch 2.65 to 2.81 % at all four) and not again.

Bench times in the CI run of e429f1d, as core-minutes of their run folders, with eight runs at once on an
eight-core machine:

| bench | core-minutes |
|---|---|
| skew | 152 (20 samples, about 7.5 minutes each) |
| lock | 107 (four corners) |
| top | 67 (four corners, with ctrl's transistor replay at typical) |
| dnl | 53 (four corners) |
| pdown | 19 |
| jitter | 14 (four corners) |
| line of `dline.toml` | 8 (four corners) |

`.ci/run` printed 429.5 simulation core-minutes against the 240 that the project allows, and a
wall time of 70 minutes (418.7 and 67 minutes in the run of e429f1d, whose bench times are
above; the two runs differ in the machine's load, not in what they simulate, except jitter).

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
