# ronphase

ronphase is an 8-bit, two-branch phase modulator hard macro for an outphasing transmitter on
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V). From two 8-bit codes it makes two 200 MHz clocks, S1
and S2, whose phases step by 360°/256 (19.53 ps). One delay-locked line of current-starved
differential stages gives sixteen taps 312.5 ps apart, shared by both branches. Each branch buffers
the sixteen taps, selects taps k and k+1 with two multiplexers (static NAND trees on a one-hot
decode of the four MSBs, their pull-down stacks mirrored), and interpolates between them with sixteen inverter slices on the four
LSBs. The line (dline) is drawn in Magic, and every macro bench simulates its extracted netlist. A SystemVerilog block
sequences wake-up and loads each branch's code once per output cycle, on the rising edge of the
passed pulse. A step below zero or of +1 to +31 reaches the selects at once, a larger step up on
the pulse's falling edge, and arm passes the next edge of y only once a replica of the update path has caught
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
784577f; every row that this run shares with the CI run of 337aee1 gave the same figure. dline
is drawn, and every macro bench simulates its extracted netlist (capacitance only); every other
analog block is its transistor-level schematic, and ctrl runs through d_cosim with its output delays
from the kit's Liberty at that corner. No model exists yet. The verdicts were SIGNOFF PASS for
`signoff/dline.toml` and SIGNOFF OPEN for `signoff/ronphase.toml`: `function_typical`, `startup`,
`wakeup_time`, `wakeup_phase` and `trim_step` are met, and every other row stands in
`signoff/pending` with its reason.

| row | limit | typical | slow 85 C | slow -40 C | fast -40 C | met |
|---|---|---|---|---|---|---|
| function_typical, code faults | 0 | 0 | | | | yes |
| function_corners, code faults | 0 | 0 | 14 | 11 | 22 (edges 4.1 to 6.4 LSB off) | no |
| power (mW) | 1.2 | 1.987 (analog 1.371, ctrl 0.617) | | | | no |
| dnl_max (LSB), codes 128 to 144 | 0.8 | 0.110 | 1.027 | 1.458 | 0.242 | no |
| dnl_min (LSB), codes 128 to 144 | -0.8 | -0.239 | -7.514 | -7.227 | -0.331 | no |
| static_phase_error (ps), line delay from s0p rising to P8 rising (the eight stages that the loop locks) against T/2 | 10 | 9.996 | 21.44 | 22.42 | 3.15 | no |
| wakeup_time (ns) | 200 | 130.2 | 170.4 | 160.4 | 105.1 | yes |
| wakeup_phase (LSB) | 1 | 0.12 | 0.19 | 0.21 | 0.09 | yes |
| startup (ns) | 2.25 | 0.949 | 1.521 | 1.487 | 0.620 | yes |
| loop_stability (LSB) | 1 | 0.13 | 0.02 | 0.03 | 1.45 | no |
| pump_loop_margin (degrees, pump alone, least over vctl) | 45 | 11.1 | 11.6 | 1.4 | 10.5 | no |
| trim_step (ps, each TRIM1 bit alone) | 4.5 to 5.5 | 5.12, 4.97, 4.93, 5.27 | | | | yes |
| branch_skew (ps), mean ± 3σ | ±40 | -77.0 / +69.2 (20 samples; per-sample worst -36.5 to +32.1, mean -3.9, σ 24.4) | | | | no |
| jitter (ps rms, stretch, estimate from .noise) | 2 | 4.38 | 3.65 | 3.30 | 4.29 | no |
| pd_current (µA, stretch, at 85 C) | 1 | | | | 75.47 (still settling) | no |

The line locks below the bias knee at every corner (vctl 0.49, 0.58, 0.63 and 0.45 V), and both
slow corners wake up and settle, with a static error of 21 to 23 ps. The typical static error meets
its limit by 0.004 ps. At the slow corners the update path, whose mux and slices are not biased from
vbn and vbp, leaves edges far off after large random steps and a DNL step of -7.5 LSB, and steps of
+32 and more, which load on the falling edge, can still lose their next edge. At fast the tap
balance, set on the earlier line at typical, leaves edges 4.1 to 6.4 LSB off. The small steps up of
``top`` lose no pulse at any corner. The pump's matching loop (``pumploop``, opened at the replica's
trimmed gate) has too little phase margin at every corner, because bn and the replica node rep are
both high-impedance. ``pdown`` reads 75.47 µA (VDDA 71.05 µA), which is not the static power-down
current but VDDA's current still settling in the 10 to 30 ns window from a powered-up start, so the
static power-down current has not been measured.

`startup` of `dline.toml`, on the drawn line alone with its real tap loads, is met at every corner,
with the line's start delay between 0.635 and 1.542 ns. dline measures 297.2 x 19.1 µm (5665 µm²),
with 8.6 fF of wiring on a tap on average and 9.6 fF at most (`make layout-wiring`). Its picture is
`doc/dline_layout.png`.

The ``line`` bench (run in CI by `dline.toml`; the ``pump`` bench has no row and runs only by hand)
steps vctl through nine levels, 0.32 to 0.90 V and the reset rail, in one run of the line with its
real tap loads and reads the settled eight-stage delay at each. In the CI run it read loop gains of
0.32, 0.17, 0.17 and 0.54 (0.42, 0.22, 0.23 and 0.71 while acq) and a delay of 1.96 and 1.98 ns at
0.80 V at the two slow corners. ``dnl``, ``skew``, ``jitter`` and ``top`` take their
vctl from a run over three levels around the corner's lock point, and from the whole curve when
those do not bracket it. ``dnl`` and ``skew`` run the line at that vctl and both branches without
ctrl. The ``dnl`` figures are the worst of both branches over codes 128 to 144, and ``skew`` gives
each sample's worst over all sixteen segments at code 8 of each. The ``top`` bench starts from near
lock, holds the first code 3 cycles, calibrates over 3, then runs 12 steps on each branch, random and
with held codes, -180° and +90° to +179° steps and new taps rising just after the switch, then
24 cycles of small steps up: +1 every cycle across code 0, +1 every second cycle, and +2 to +8 from
held codes. An output period longer than 1.5T + 4 LSB counts as a lost pulse. Its macro run uses
reltol 3e-3. ``lock`` runs the macro from EN, with PH1 = 37 and PH2 = 200 held from time zero and
ctrl's delays from the Liberty at its corner, and stops 60 ns after READY. It takes each output's
final phase from its last four edges, and gives ``wakeup_phase`` (the farthest edge from READY on,
the first included) only once the line delay and both output phases move by less than 0.05 LSB a
cycle over the last six cycles.

Outside CI, `signoff run signoff/crossed/ronphase_ctrl_load.toml` (ctrl's synthesised netlist on
kit-cell transistors, six loads of branch 1 across P4's rising edge) gave SIGNOFF PASS with no mixed
load at typical and at slow_1p08V_85C, run before this revision's analog and ctrl changes. The
``line``, ``pump`` and ``top`` benches of `signoff/crossed/ronphase_crossed.toml` ran once at each
crossed corner on this revision's circuits (`signoff sim`). The line and pump rows are met at all
four: start delay 0.92 to 0.98 ns, loop gain 0.26 to 0.40 (0.34 to 0.52 while acq), pump match within
2.91 %. ``top`` counted no fault at fast_1p08V_85C and at typical with slow passives, 2 at typical
with fast passives (edges 4.0 and 4.1 LSB off) and 6 at slow_1p32V_m40C (4.2 to 4.6 LSB off).

Bench times in the CI run of 784577f, as core-minutes of their run folders, with eight runs at once
on an eight-core machine:

| bench | core-minutes |
|---|---|
| skew | 157 (20 samples) |
| lock | 120 (four corners, each stopped 60 ns after READY) |
| top | 100 (four corners of 44 cycles, with ctrl's transistor replay at typical) |
| dnl | 50 (four corners) |
| jitter | 11 (four corners) |
| line of `dline.toml` | 11 (four corners, with dline's other checks) |
| pdown | 8 |
| trimstep | 6 (typical) |
| pumploop | 0.3 (four corners) |

`.ci/run` printed 463.7 simulation core-minutes against the 240 that the project allows, and a
wall time of 82 minutes (4891 s).

## Commands

| command | what it does |
|---|---|
| `make` | synthesises ctrl, compiles its simulation models, draws dline and runs the `top` bench at the typical corner, printing its figures; it ends with an error while a row that `top` gives is missed (power, 1.987 mW), as `signoff sim` does |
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
| EN | input | asynchronous. Low selects power-down and resets the logic. ctrl has no power-on reset, so EN must be held low while VDDA and VDDD come up, and the wake-up starts from EN rising after that |
| PH1[7:0], PH2[7:0] | input | codes, sampled on the rising edge of CKP. Bits [7:4] select segment k and bits [3:0] the fine code |
| TRIM1[3:0], TRIM2[3:0] | input | static two's-complement output delay trim of about 5 ps a step, -42.2 to +34.8 ps at typical (``trimstep``) |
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
