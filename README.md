# ronphase

ronphase is an 8-bit, two-branch phase modulator hard macro for an outphasing transmitter on
IHP SG13G2 (sg13_lv devices, 1.08 to 1.32 V). From two 8-bit codes it makes two 200 MHz clocks, S1
and S2, whose phases step by 360°/256 (19.53 ps). One delay-locked line of current-starved
differential stages gives sixteen taps 312.5 ps apart, shared by both branches. Each branch buffers
the sixteen taps, selects taps k and k+1 with two transmission-gate multiplexers on the four MSBs,
and interpolates between them with sixteen inverter slices on the four LSBs. A SystemVerilog block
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
estimated wire loads, ctrl through d_cosim) in one `signoff run signoff/ronphase.toml` of
`make test` on a clean clone. No block is drawn yet, so nothing here is from an extracted layout,
and no model exists yet. Rows that are not met stand in `signoff/pending` with their reasons. The
wake-up figures were taken by `benches/lock_post.py` from the waveforms of the first EN phase in that
run, because signoff voided the run when its second phase failed (d_cosim can't run twice in one
ngspice session); the bench now runs one phase.

| row | limit | typical | slow 85 C | slow -40 C | fast -40 C | met |
|---|---|---|---|---|---|---|
| function_typical, code faults | 0 | 2 | | | | no |
| function_corners, code faults | 0 | 2 | not locked | not locked | 20 | no |
| power (mW) | 1.2 | 1.209 (analog 0.773, ctrl 0.436) | | | | no |
| dnl_max (LSB) | 0.8 | 0.87 | no edge at code 144 | 28.5 | 2.18 | no |
| dnl_min (LSB) | -0.8 | -0.97 | no edge at code 144 | -2.6 | -3.63 | no |
| static_phase_error (ps) | 10 | 9.3 | 560 | operating point fails | 3.2 | no |
| wakeup_time (ns) | 200 | 140 | no READY in 170 ns | operating point fails | 105 | no |
| wakeup_phase (LSB) | 1 | 128 | no READY | operating point fails | 128 | no |
| startup (ns) | 2.25 | 2.04 | 3.17 | operating point fails | 1.38 | no |
| loop_stability (LSB) | 1 | 0.04 | 4.0 | operating point fails | 2.1 | no |
| branch_skew (ps), mean ± 3σ of 19 samples | ±40 | 16 ± 132 | | | | no |
| jitter (ps rms, stretch, estimate from .noise) | 2 | 4.49 | 3.77 | operating point fails | 4.49 | no |
| pd_current (µA, stretch, at 85 C) | 1 | | | | 2.89 | no |

The fast-corner DNL figures come from an earlier run of the same `dnl` bench on the same cells. The
rows `trimmed_skew`, `evm`, `model_agreement`, the logic bench rows and the flow rows have no bench
yet.

Bench run times, measured with eight benches running at once on an eight-core machine:

| bench | run time |
|---|---|
| lock | 15 minutes for one EN phase at typical, run alone (35 minutes for two phases with eight benches running) |
| top | 21 minutes at typical, with ctrl's transistor run for power |
| dnl | 15 to 25 minutes |
| skew | 6 minutes a sample, 20 samples |
| jitter | 3 to 8 minutes |
| pdown | under 5 minutes |

The CI run took 64 minutes.

## Commands

| command | what it does |
|---|---|
| `make` | synthesises ctrl, compiles its simulation models and runs the `top` bench at the typical corner, printing its figures |
| `make test` | unit tests, then `signoff run` on every configuration in `signoff/`, then prints `signoff/pending` |

The project needs the `signoff` command, ngspice 45 with d_cosim and Icarus, Yosys with
`read_slang`, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every check that failed is listed in
`signoff/pending`. `.ci/run` installs the pinned Python packages (numpy, scipy, matplotlib,
pytest), also numpy for the interpreter that runs `signoff`, and calls `make test`.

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
| `scripts/` | `ctrl_power.py`, the replay of ctrl on kit-cell transistors for its supply power |
| `signoff/` | the sign-off configuration, its locked limits and the list of open items |
| `doc/` | the design review table and the design failure notes |
