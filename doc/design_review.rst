Design review findings
======================

The plan was reviewed before design by reviewers who had no part in it, working concrete cases by
hand. A second reading of the plan against the specification added cases C1 to C3. The first
circuit was then measured block by block at the four corners, and a review of the revised plan
added R11 to R26. The corners revision was measured and reviewed again (R27 to R44), and the plan
was revised from it. Faults found later in runs of the macro and its blocks are F1 to F3. Each finding
below holds its failing case, its severity, the fix taken (or the reason for none) and the bench
or run that covers it. A finding whose covering run is not built yet says so, and its part stands
in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 33 8 30 24

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - Selects switched 0.6 ns after the branch's rising edge gave two or three rising edges in one
       cycle (0x05 then 0x8C gave a second edge at 3.33 ns, 0xE0 a third at 4.98 ns).
     - high
     - One rising edge per output cycle. arm passes whole pulses of y, the branch register
       captures on the passed pulse's rising edge, and arm passes the next edge only once a replica
       of the update path has caught up with the change (R17).
     - ``top`` bench, ``code_faults`` with random codes every cycle
   * - R2
     - Multiplexers hung on the taps loaded the line with the codes. The step 0x1F to 0x20 went
       non-monotonic and branch 2 moved 3.8 LSB when branch 1 changed segment.
     - high
     - Sixteen tap buffers per branch, so every line node sees two constant gate loads.
     - ``dnl`` bench, segment 8 on both branches with the other branch at another code
   * - R3
     - READY opened the output gate at any phase, so for code 0x80 S rose 113 LSB from its phase in
       a 0.3 ns pulse.
     - high
     - arm enables the output on the branch's own falling edge after READY.
     - ``lock`` bench, PH1 = 37 and PH2 = 200 held through the wake-up, ``phase_at_ready_lsb``. The
       first two passed pulses after READY are held, so S starts with the settled code (F2)
   * - R4
     - With a slow shared node, 0x08 to 0x50 put y at 0.48 of the swing when P5 rose 206 ps after
       the switch, so a partial clock could split sel from therm.
     - high
     - Hysteresis on y, so a runt is a full pulse or none, and the pass decision latched on y's
       rising edge, so a pulse is passed whole or not at all.
     - ``top`` bench, code pairs whose new tap rises just after the switch
   * - R5
     - R1 sampling PH directly on CKN could take a half-changed code (0x7F to 0x80 as 0xFF or 0x00).
     - high
     - R1 copies R0 on CKN, so PH has one sampling window at CKP.
     - in the RTL. The logic bench that changes PH at CKN and the flow timing of the half-cycle
       path are not built yet (pending)
   * - R6
     - At wake-up the PFD could pair ref's first edge with the wrong P8 edge, and the line stayed at
       its shortest delay.
     - high
     - lf_rst resets the PFD, and its ref input is enabled only after the first P8 edge.
     - ``lock`` bench at one EN phase (0.1 ns after CKP rises). The second phase, T/2 later, is
       pending
   * - R7
     - The wake-up slew used the loop gain at lock, which is 4 to 10 times the gain at the start
       delay, so the slew took 24 to 36 cycles at the slow corner.
     - high
     - Slew budgeted with the gain at the start delay, and 2.5 times the pump current until the
       first window hit.
     - ``lock`` bench, ``ready_ns`` at every corner
   * - R8
     - The PFD compared a starved P8 edge with a sharp reference, which locks P8 early by 23 to
       65 ps.
     - high
     - ref is taken from stage 0, a dstage ahead of the line, so both PFD inputs carry the same
       edge.
     - ``lock`` bench, ``static_error_ps`` at every corner
   * - R9
     - 72 flip-flops at about 7 uW each took 0.55 mW against 0.10 mW budgeted.
     - medium
     - Branch registers hold 8 bits and decode after them. ctrl is budgeted 0.40 mW.
     - ``top`` bench, ``power_mw`` with ctrl simulated on kit-cell transistors
   * - R10
     - With ctrl as transistors in the macro, a 400 ns lock run would take 33 to 133 minutes.
     - medium
     - ctrl runs through d_cosim in the macro and on transistors alone for its power, ``top``,
       ``dnl`` and ``skew`` start near lock, ``lock`` stops after the settling it needs.
     - bench run times in the README, CI wall time printed by ``.ci/run``
   * - C1
     - At the slow corner, after a -160 degree step, arm's settling delay could end before ctrl
       had switched sel and therm, see the old y still low, re-arm, and then pass the new tap's
       pulse that was already high, about 20 LSB early.
     - high
     - Replaced by R17's fix: arm decides on each rising edge of y whether a replica of the update
       path, started by ``upd``, has caught up. The replica holds two decode gates for the therm
       decode that follows ``upd`` on the synthesised netlist. The SDC path from the branch clock to
       sel, therm and upd is not written.
     - ``top`` bench at typical. The corners, the routed delays and the SDC are pending
   * - C2
     - Choosing R0 or R1 from the code's nominal quadrant keeps a quarter period of margin only if
       the load delay is a multiple of T/4. At 1.4 ns, 0x3F loads from R0 while R0 changes.
     - high
     - Replaced by R20's fix: the choice comes from the quadrant of the branch's own mux A edge,
       sampled from the taps P0 and P4, so it no longer depends on a delay read at one corner.
     - ``top`` bench at typical counts any mixed or wrong code as a fault. The margin at each
       corner and the SDC are pending
   * - C3
     - One trim per branch removes skew at one code only. Tap-buffer and mux-leg mismatch moves the
       skew by about 6.7 ps rms between segments, 20 ps at three sigma.
     - medium
     - ``skew`` measures equal codes in four segments (0x00, 0x40, 0x80, 0xC0) on each die and
       reports the worst. A mismatch budget of its own and the trim bench over all sixteen
       segments are pending.
     - ``skew`` bench (four segments). ``trim`` is not built yet (pending)
   * - R11
     - The line could not reach T/2 at either slow corner: its fastest eight-stage delay was 3.04 ns
       at slow_1p08V_85C and 2.99 ns at slow_1p08V_m40C, and its start delay 3.1 ns.
     - high
     - rbias has a trip point near the top of vctl that takes vbn and vbp to the rails, and the
       tap buffer's input is about half its first area. dline is drawn, and every macro bench
       simulates its extracted netlist. On the drawn line the curve went flat near 2.7 ns at slow,
       so the stage switches are now 1.8/0.9 um with 8 um heads at six times the replica, and the
       degeneration is about 3 kohm under a vctl device 2 um long. The extracted line reaches
       1.96 and 1.98 ns at vctl 0.80 V at the slow corners and locks between 0.45 and 0.63 V.
     - ``line`` bench at every corner (start delay, tuning curve, lock vctl, Kdl), and ``startup``
       of ``dline.toml`` on the extracted line
   * - R12
     - The typical static error was read from a run still drifting, and the pump's up and down
       currents were never within 5 %, with a reset pulse of 135 to 223 ps.
     - high
     - The pump steers always-on sources into a held copy of vctl, a replica sets the down gate,
       every source is one device width, acq's switches are static, and a late copy of dn matches
       the up switches' timing. The pfd's reset pulse is unchanged. The lock bench reads the static
       error only once the loop moves by less than 0.05 LSB a cycle.
     - ``pump`` bench (up and down over vctl, matched range), ``line`` (mismatch at the lock vctl),
       ``lock`` ``static_error_ps`` (pending)
   * - R13
     - The loop gain was 0.095 at typical and 0.24 at fast, and the fast loop overshot 2.1 LSB with
       the acquisition current.
     - high
     - The loop filter is 0.95 pF. With the line's lock points between 0.45 and 0.63 V and the pump
       at six half units (two more while acq), K is 0.17 to 0.54 over the corners (0.22 to 0.71
       while acq). Two thirds of each down source follow a diode mirror of bp at once and the
       replica amplifier trims the rest, so a large step of vctl no longer leaves the down current
       behind (the fast wake-up had overshot 35 LSB).
     - ``line`` ``loop_gain`` at every corner, ``lock`` ``overshoot_lsb`` (pending)
   * - R14
     - The lock window did not track the line (-72 to +58 ps at typical, about ±150 ps at slow), so
       READY could rise with about 2 LSB of error.
     - high
     - Not mended. Two windows of starved stages were tried and neither tracked the line at slow
       and fast (``doc/failures.rst``), so the fixed window stays.
     - ``lock`` ``phase_at_ready_lsb`` at every corner (pending)
   * - R15
     - The lock bench's operating point failed at slow_1p08V_m40C with the loop filter floating.
     - medium
     - The lock bench ramps its supplies from zero, so its operating point is trivial.
     - ``lock`` at slow_1p08V_m40C
   * - R16
     - One path from tap to S had σ = 23 ps, so the branch skew was about 98 ps at three sigma.
     - high
     - The mux is a static NAND tree on a one-hot decode, every stage reading an edge of 9 V/ns or
       faster, pmos devices on timed rising edges are 0.2 um long, and each stage's share of the
       path's spread is written beside its devices.
     - ``skew``, 20 samples, all sixteen segments
   * - R17
     - No fixed re-arm delay worked at any corner: y rose from the switch 1.45 to 1.69 ns after the
       branch clock at typical, 2.13 to 2.20 ns at slow and 1.06 to 1.33 ns at fast.
     - high
     - arm re-arms from a replica of the update path started by each ``upd`` toggle (two decode
       gates, a select inverter with its gate load, one mux leg and output stage, a quarter of the
       interpolator node). The pass decision is a latch that is open while y is low and closes on
       y's rising edge. ``upd`` toggles only on a change of the applied code.
     - ``top`` ``code_faults`` at typical. The corners are pending
   * - R18
     - The DNL run drifted 4.1 LSB while it measured, and one late edge came from the re-arm
       window.
     - high
     - The ``dnl`` bench runs the line at a fixed vctl that it finds itself, with no loop to drift,
       and R17's fix removes the re-arm window.
     - ``dnl`` at every corner: +0.17 and -0.25 LSB at typical, +0.15 and -0.40 LSB at fast; no
       figure at the slow corners (pending)
   * - R19
     - Tap buffers took 85 µW a branch and arm 48 µW, and the PA-driver inverter was counted in
       the macro's power.
     - medium
     - arm has no flop clocked every cycle (one latch, and an enable flop whose clock stops once
       set). Tap-buffer gating and the load's own supply are not built yet.
     - ``top`` ``power_mw`` (pending)
   * - R20
     - LOAD_OFFSET came from the typical run, so at slow_1p08V_85C the copy choice kept 16 of 64 LSB
       of margin, and d_cosim gave ctrl one clock-to-Q at every corner.
     - high
     - The choice comes from the quadrant of the branch's own mux A edge, sampled from the buffered
       taps P0 and P4 (``QUADRANT_R0`` in the RTL). ctrl's d_cosim delays come from the kit's
       Liberty at each corner (clock-to-Q and the output xor2).
     - ``top`` at every corner. The flow's SDC is pending
   * - R21
     - Under a rule that loads every code on the rising edge, a positive step above about +100° at
       fast passed an early switch edge (0x00 to 0x70 gave a period of 0.44 T).
     - high
     - The step sets the switch: below zero or +1 to +31 on the rising edge of the passed pulse
       (F1), +32 or more on its falling edge. The applied code is the XOR of a rising-edge part and
       a falling-edge part, so no select bit glitches.
     - ``top`` with +90° to +179° steps (``tests/test_ctrl_rules.py`` checks the rule in RTL). The
       fast corner is pending
   * - R22
     - At slow the first circuit took 2.13 to 2.20 ns to reach y, against the 2.0 ns budget, and the
       lock bench's 0x80 branch made a -180° step from the reset code at its first load.
     - high
     - The mux output stage was cut from L = 0.4 µm to 0.13 µm, which shortens the path from a tap
       to the branch clock by about 0.4 ns, and after READY the first passed pulse only loads the
       code, so S starts on the next one. The mux is now a static NAND tree, and neither it nor
       the slices take their current from vbn and vbp yet.
     - ``lock`` ``phase_at_ready_lsb`` and ``top`` at typical. The slow corner is pending
   * - R23
     - Taps sampled by the load itself can steer that load into a bit-by-bit mix of two codes, which
       Icarus cannot show.
     - high
     - The quadrant is sampled by the mux A edge, which comes at least 0.5 ns before the load.
     - ``ctrl_load`` in ``signoff/crossed/ronphase_ctrl_load.toml``, run outside CI at typical and
       slow_1p08V_85C: no mixed load
   * - R24
     - The power table added to 0.91 mW with several blocks under-counted.
     - medium
     - Budgets taken from measured figures (1.06 mW). The savings toward 0.9 mW are not made yet.
     - ``top`` ``power_mw`` (pending)
   * - R25
     - The benches as listed needed at least 384 core-minutes, against 240.
     - high
     - ``skew`` and ``dnl`` run the line at a vctl that they find themselves and both branches,
       without ctrl. The lock search is one run of the line over three vctl levels. ``top`` holds
       its first code 3 cycles, runs 12 steps and its macro run at reltol 3e-3, and ctrl's power
       replay runs at a 50 ps step after a faster wake-up. ``.ci/run`` prints its wall time and
       the core-minutes of the run folders.
     - CI's printed core-minutes and the README's bench times. The CI run of 266468e took 434
       core-minutes with every corner running, over the 240 allowed, which is pending
   * - R26
     - The jitter bench's lock search reported a lock point at slow_1p08V_85C where the line cannot
       reach T/2.
     - medium
     - The jitter bench takes its vctl from the same sweep as ``line``, ``skew`` and ``dnl``, which
       fails when T/2 is out of the line's range.
     - ``jitter`` at every corner
   * - R27
     - At slow_1p08V_85C a -128 step reached the selects 2.35 ns after the old tap edge against a
       window of 0.3 to 1.4 ns, and a step of +36 gave a 10.7 ns period.
     - high
     - Negative steps loaded by the branch's mux A edge and the rest by a tap-relative clock (ldclk).
       Not built.
     - ``top`` at the slow corners, function_corners (pending)
   * - R28
     - Held-out outphasing codes lost edges and put edges 5 to 12 LSB late after small steps, which
       random codes seldom make.
     - high
     - ``top`` runs small steps up (F1). Runs of small steps that turn are not built.
     - ``top`` function_typical and function_corners
   * - R29
     - The ``dnl`` bench changed every code 3.75 ns after its sample, so at slow a -16 step raced the
       update path and dnl_min read -7.5 LSB.
     - high
     - Each code loaded where ctrl's rule loads it. Not built.
     - ``dnl`` at the slow corners (pending)
   * - R30
     - At slow P8 carried a tap wire and load that ref lacked, and up drove a gate that dn did not, so
       the loop locked about 21 to 23 ps off.
     - high
     - Equal loads on both detector inputs and on up and dn, a shorter reset path, ref saved by
       ``lock``. Not built in full.
     - ``lock`` static_phase_error (pending)
   * - R31
     - At fast the bias lag left the acquisition current on through the in-window pulse, and the line
       overshot 1.54 LSB.
     - high
     - Acquisition current only on pulses longer than the reset pulse plus about 4 LSB. Not built.
     - ``lock`` loop_stability at fast (pending)
   * - R32
     - Tap P0 sat about 5 LSB from the other taps at fast, because the static dummy on the last stage
       was balanced at typical.
     - high
     - A ninth dummy stage loads the last stage. Not built.
     - ``top`` at fast, function_corners (pending)
   * - R33
     - The per-branch tap buffer's input read the tap with 19.7 mV of threshold spread, 8.4 ps a path
       against a 2 ps share.
     - high
     - One input stage per tap shared by both branches. Not built.
     - ``skew`` branch_skew (pending)
   * - R34
     - Skew read fine code 8, which averages two buffers and two legs, and not fine 0, the worst case.
     - medium
     - Skew at fine 0 in every segment. Not built.
     - ``skew`` (pending)
   * - R35
     - The macro drew 1.957 mW against 1.2 mW, and sizing alone reaches about 1.55 mW.
     - high
     - Only taps k and k+1 switch, one-hot multiplexers, no interpolator capacitor, lockdet stopped
       after READY. Not built.
     - ``top`` power (pending)
   * - R36
     - ``top``'s power window did not change every load's code with steps of both signs, and ctrl's
       input pins were unloaded.
     - medium
     - A window in which every load changes code, with pin loads and the replay from the macro's
       state. Not built.
     - ``top`` power (pending)
   * - R37
     - ``layout/dline.tcl`` with its placer and track planner has no common-centroid stage or replica
       device.
     - high
     - A short script with one hand-drawn common-centroid stage tile placed nine times. Not built.
     - ``dline.toml`` drc, lvs and ``line`` on the extracted line
   * - R38
     - Sign-off took 358 to 434 core-minutes, with lock runs 54 to 119 ns past READY.
     - high
     - ``lock`` stops 60 ns after READY. ``set xtrtol=7`` and skew without the line are not built.
     - ``.ci/run``'s core-minutes, bench_time (pending)
   * - R39
     - ``make`` on a fresh clone stops for want of ``build/layout/dline.gds``.
     - medium
     - ``all`` builds the layout too.
     - ``make`` on a fresh clone of 64b9a49: dline drawn, ``top`` at typical ran (0 faults), exit 2
       on the missed power row
   * - R40
     - A load on the mux A edge can close arm's latch on its own cycle's edge, and lands late at slow.
     - high
     - upd reaches arm's comparison through a latch open while y is high. Not built, as the mux A load
       of R27 is not.
     - ``update`` bench (not built)
   * - R41
     - A clock taken from tap k+7 reads a stage that never switches, and its own select change can
       clock it.
     - high
     - Tap k+7's stage switches, and the load clock is armed by each mux A edge for one edge. Not
       built.
     - ``update`` bench (not built)
   * - R42
     - The revised power budget was under its own evidence (1.35 to 1.47 mW).
     - high
     - The SoC's launch flip-flops stand in for R0, budgets from measured figures. Not built.
     - ``top`` power (pending)
   * - R43
     - The revised bench table was under its own arithmetic (``update`` over every step 560 to 790
       core-minutes).
     - medium
     - ``update`` on the windows' edge steps in CI, the full sweep outside. Not built.
     - ``.ci/run``'s core-minutes (pending)
   * - R44
     - One trim per die cannot remove spread that differs from segment to segment (36% of eight-die
       runs over 10 ps at typical).
     - high
     - The untrimmable spread gets 1.4 ps a path. Not built.
     - ``trim`` trimmed_skew (not built, pending)
   * - F1
     - Steps of +1 to +8, loaded on the passed pulse's falling edge, let arm's replica settle 4.84
       to 4.98 ns after the edge, too late for the next one (26 faults at typical).
     - high
     - Steps of +1 to +31 load on the rising edge, while the new taps are already high.
     - ``top``, small steps up at every corner
   * - F2
     - The first S2 edge after READY for code 200 came 1.16 LSB early at slow_1p08V_85C, because S
       followed the first edge after the load from the reset code.
     - high
     - arm holds S through a second passed pulse after READY.
     - ``lock`` ``phase_at_ready_lsb`` at every corner
   * - F3
     - The pump's matching amplifier loop had 1.4 degrees of phase margin at slow_1p08V_m40C,
       because bn and rep are both high-impedance nodes. The trim step was 4.0 ps, now 5 ps.
     - high
     - Not fixed. Series-RC compensations gave 54 to 74 degrees, but each worsened the fast
       overshoot or the typical static error.
     - ``pumploop`` at every corner, ``lock`` loop_stability
