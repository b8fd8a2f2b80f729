Design failures
===============

Each entry is a failure met during design, with its cause and the fix. All were seen at the typical
corner unless the entry says otherwise.

Delay line and loop
-------------------

Line too slow
   Eight stages took about 3.4 ns even at the maximum current, because each tap carries about
   20 fF and the switches were of minimum size. The switches were widened to 0.6/1.2 um with heads
   and tails six times the replica, and the line now reaches 1.07 ns with the heads fully on.

Replica bias without degeneration
   The loop locked near threshold with a gain of about 20 ns/V and the bias drew about 100 uA. A
   6 kohm rhigh resistor in the source of the vctl device linearised it.

Source-switched charge pump
   Charge on the gate-source capacitance of the long sources leaked into vctl after each pulse and
   gave a static error of -400 ps. The switches were moved to the drain side.

Acquisition sources on the main switch node
   Their junction capacitance added to the charge dumped at turn-on. They now have their own
   switches.

Loop ringing
   The loop rang with a period of about 20 cycles and 1 ns of overshoot, from bias lag (96 fF
   decoupling on vbp and vbn, large head and tail gates fed by a replica at 1/16 of the current).
   The decoupling was removed, the replica ratio set to 6 with twice the current in the vbn branch,
   heads and tails set to L = 0.2 um, and the loop filter set to 2 pF.

PFD reset pulse and pump switches
   The first reset pulse was 270 ps, from a slow series PMOS reset gate. Cut to 77 ps, it left the
   pump switches no time to settle, so the pump only shared charge and the static error was -29 ps.
   The reset is now about 145 ps with 1 um and 0.5 um switches, which is over the 80 ps of the
   plan and is listed.

Net up charge at zero phase error
   With equal pulse widths the pump delivered net up charge, a static error of -8 ps. The up source
   was set to 3.3 times the reference against 3 times for the sink. This matches charge per cycle
   at the typical lock point only.

Lock window off centre
   lockdet asserted from -210 to +170 ps because its delay inverters (L = 0.3 um) were slow. With
   L = 0.13 um and no delay on the data, it asserts from -75 to +75 ps.

Slow bias wake-up
   vbn rose slowly from a small mirror current after pd fell, taking 8 to 10 ns. Start-up devices
   were added in rbias, and the start delay is quoted on the last clock edge in reset.

Start delay measured on a power-up edge
   The first start-delay figure (0.48 ns) came from the line settling after power-up. The measure
   now takes the line delays while the loop filter is in reset, after EN.

Bias flat in mid-range
   At slow_1p08V_85C the line stalled at 2.40 ns, because vbp bottomed at about 0.25 V once the
   vctl device entered triode against the diode. The heads became 0.13 um devices at nine times
   the replica (six times since the entry "Slow corners locked through the knee"), and a trip
   point near the top of vctl now forces vbn and vbp to the rails. A first trip circuit, a pair
   comparing vctl with VDDA, never tripped because its input pair sat in triode at that common
   mode. A ratioed inverter replaced it.

Sweep levels read before they settled
   One period of settling after each vctl step left spreads of 20 to 130 ps on the steep part of
   the tuning curve. Each level now settles 2.8 periods, and the first one 6.5 periods.

Pump sources of mixed widths
   The replica unit and the sources used different widths, and up and down differed by 10 %. Every
   source is now one device width repeated with ``m``.

Down switches a gate early
   The up switches changed one gate after up, the down switches on dn itself, which gave about
   68 ps of offset in a run of the pfd and pump at zero phase error. A late copy of dn drives the
   down switches now, and the locked loop's static error went from 57 to 36 ps at typical.

Lock bench operating point at slow_1p08V_m40C
   Setting vctl by ``.ic`` alone still failed, on a singular node in a branch's arm. The supplies
   now ramp up from zero, so the operating point is trivial.

Starved lock windows that do not track
   Two lock windows of starved stages on vbn and vbp were tried. One gave about +-45 ps at typical
   but -110 to -35 ps at slow_1p08V_85C and -5 to +90 ps at fast. A symmetric one, where each
   flip-flop's setup time narrows its own side, gave +-35 ps at typical but an empty window at slow
   and +-90 ps at fast. Neither tracks the line, and the fixed window is kept.

Drawn taps unequal
   On the drawn line at typical the tap spacing ran from 286 to 330 ps, 3.0 LSB of integral error
   peak to peak. Neighbouring tap tracks sat 0.6 um apart in a channel of four tracks, so every
   other stage had a neighbour switching the other way beside it, and the last stage drove only
   5.1 and 5.7 fF of wire against 6.5 to 8.5 fF elsewhere, so it was 20 ps fast. The tap tracks
   are now 1.2 um apart, the last stage's wires as long as those of the stage before, and its
   dummy loads larger; the complementary taps, with the longer wires, carry smaller dummies.
   Spacing 298 to 325 ps at the tap buffers, 2.2 LSB peak to peak. The extra wire moved the start
   delay of the line alone at slow_1p08V_85C from 2.05 to 2.18 ns (limit 2.25).

Slow corners locked through the knee
   With two more sweep levels, at 0.80 and 0.90 V, the drawn line's tuning curve at
   slow_1p08V_85C stayed at 2.69 to 2.71 ns from 0.72 to 0.90 V (2.86 to 2.90 ns at -40 C), so the
   line reached T/2 only where the knee took vbn and vbp to the rails. The loop hunted across the
   knee and never set READY, and the pump's matched range ended at 0.81 V, below the lock point.
   Tripling the heads with the switches at 1.2/0.6 um left the curve flat at 2.27 and 2.38 ns,
   and even the rail gave only 1.96 to 1.99 ns, because the drawn wiring adds about half to a
   stage's load and the switches then set the shortest delay. The switches are now 1.8/0.9 um,
   the heads and tails 8 and 4.8 um at six times the replica, and the degeneration a 0.9 um
   rhigh (about 3 kohm) under a vctl device 2 um long; the pump's copy has the same device and
   three times the resistor, and six half units with two more while acq. A version with 10 um
   heads at ten times a smaller replica left the level below lock unsettled at typical and fast
   (6 to 15 ps of spread). The line bench on the extracted line now reaches 1.96 ns at 0.80 V at
   slow_1p08V_85C and 1.98 ns at slow_1p08V_m40C, locks at 0.49, 0.58, 0.63 and 0.45 V (typical,
   slow 85 C, slow -40 C, fast), and gives loop gains of 0.32, 0.17, 0.17 and 0.54 (0.42, 0.22,
   0.23 and 0.71 while acq). The cost is about 16 uA more VDDA at typical and a dline of
   297.2 x 19.1 um (5665 um^2, from 3997).

Down current behind a large step of vctl
   At fast_1p32V_m40C the wake-up overshot 35 LSB. From the rail the first cycles moved vctl by
   0.42 V each, and the down sources' gate bn, which the replica amplifier sets behind its
   0.6 pF pole, still carried the current of the high vctl, so the next cycles pulled vctl
   0.06 V below lock. In runs of the loop alone (line, pfd, pump, lockdet and tap buffers, with
   lf_rst and acq from sources) an amplifier twice as fast cut the overshoot to 10 LSB but slowed
   the typical wake-up, and one four times as fast rang. Two thirds of each down source now
   follow bp through a diode mirror at once, the amplifier trims the other third, and the
   acquisition sources are on the mirror alone. On the line of the time this cut the overshoot
   at fast to 15 LSB, kept typical at 0.36 LSB, and sped the descent from the rail at slow from
   0.013 to 0.04 V a cycle.

Branches
--------

Spurious edge on 0x05 to 0x8C
   arm re-armed about 0.35 ns after upd, shorter than the time a new code takes to reach y (mux RC
   and the slow shared node, about 1.2 ns), so a pulse made by the switch itself passed. The re-arm
   delay was lengthened.

0x7F to 0x80 edge 3.7 LSB early
   Switching all four selects left old charge on the newly selected nodes of the multiplexer tree,
   so the mux output sat at 0.2 V for 400 ps before the P8 edge. A buffer inside tgmux16 now gives
   the tree one small inverter to drive (-1.4 LSB), and the tap buffer's output wire was lightened
   (-0.3 LSB).

Interpolator gain error with fast edges
   With 60 ps input edges the step across a segment boundary was +1.3 to +2.3 LSB. The mux output
   stage was made weak (L = 0.4 um), so the edges that reach the interpolator were slow. It was
   later cut to 0.15/0.3 um at L = 0.13 um for the update path (see below), an edge of about
   0.2 ns, and the ``dnl`` bench at typical reads +0.17 and -0.25 LSB with it.

Kit delay cells too costly
   Four sg13g2_dlygate4sd3_1 cells in arm drew 34 uW. A starved inverter chain replaced them.

Symmetric delay re-armed at once
   The delayed copy of the disarm signal was still high when pass fell, so arm re-armed at once and
   passed a switch pulse (0x6D to 0x13, +53 LSB). Only the rising edge is delayed now.

Re-arm too early, then too late
   At 1.27 ns the hysteresis stage's 170 ps lag let arm see y low after y had risen (0x6D to 0x13,
   +60 LSB). At about 2.1 ns a cycle at a constant code was skipped (a 10 ns period) and 0x7F to
   0x80 was 7.5 LSB off. At about 1.6 ns a new code whose edge fell inside the window waited a full
   period, and the ``top`` run at typical counted 2 code faults. No fixed delay works, so arm now
   decides on each rising edge of y from a replica of the update path that ``upd`` starts, and
   ctrl loads by the sign of the step.

Early first edge after a large negative step
   With the code loaded on the passed pulse's rising edge, a step of -116 or -128 LSB switched the
   selects only about 0.35 ns before the new tap's edge, because the path from a tap to the
   branch clock took 1.84 ns, 0.55 ns of it in the mux output stage (L = 0.4 um). The mux output
   never fell fully, and the new code's first edge came 7 to 10 LSB early. The output stage is now
   0.15/0.3 um at L = 0.13 um, and the path takes 1.44 ns. These figures come from short runs of one
   branch (schematic, typical) with tap sources of 300 ps edges, not from a committed bench.

Replica too slow for a -180 degree step
   The first replica of the update path (four decode gates, the old mux output stage and 20 % more
   node capacitance) let arm decide 1.83 ns after upd, 0.18 ns before the edge of a -128 LSB step.
   With two decode gates, the new output stage and a quarter of the interpolator node, the margin
   is 0.41 ns, and the replica still settles 0.44 ns after the switch pulse of a +120 LSB step
   (same short runs).

First pulse after READY at the reset code
   In the ``lock`` bench at typical, the first S1 pulse after READY came at code 0x00's phase, 128
   LSB from the 0x80 presented, because the branch register loaded only on the falling edge of a
   passed pulse. arm now passes the first pulse after READY to ctrl alone, which loads the code on
   its rising edge, and enables S on that pulse's falling edge. The ``lock`` bench at typical reads
   0.48 LSB.

Taps loaded unequally by the copy choice
   The first wires from q0, q4 and the mux A output to ctrl added 3 fF to those nets only. Codes of
   segment 0 came about 2.7 LSB late against the others, and the interpolator's gain fell, so the
   ``top`` run at typical counted 29 code faults. Every tap buffer output and both mux outputs now
   carry one equal minimum inverter, and the wires to ctrl hang behind a second one.

Near-lock start kicks the loop
   In a ``top`` run at typical the loop filter fell by 24 mV within the first cycles after the
   start from near lock and recovered with a time constant of about 30 ns, so the outputs drifted
   about 6 LSB against CKP while the codes were measured (17 code faults). A run of the line with
   the pfd and the pump from the same start showed two causes. The operating point, taken with P8
   high, left the pfd's dn output set, and the ref enable was set by that dn only after ref's first
   edge had passed, so dn stayed on for 5.2 ns and vctl fell from 0.728 to 0.611 V. The ref enable
   is now set while P8 is low after a reset, so ref and P8 are both enabled before their next
   rising edges, and the near-lock runs start the pfd with both outputs low. The same run then held
   vctl within 0.5 mV of its start. ``top`` had held its first code 15 cycles to ride out the kick,
   and holds it 3 cycles now.

Branch registers unknown in Icarus
   With EN low from time zero, Icarus saw no falling edge of EN, so the branch registers, which are
   clocked only once READY is set, stayed unknown and d_cosim showed them as code 0. They take their
   reset from READY now, which the sequencer clears on the clock while EN is low.

Tap buffer crowbar limiters
   Series limiters in tapbuf saved no power, because the load on its output dominates. They were
   removed.

Trim step of 12 to 13 ps
   The first trim units were too large for the driver. Smaller units and a stronger driver give
   about 5 ps a step.

Trim step of 4 ps
   With the trim at 0, each TRIM1 bit alone moved S1 by +4.09, +7.93, +15.75 and -33.55 ps at
   typical (``trimstep``), 3.9 to 4.2 ps a step, so the trim covered -33.5 to +27.8 ps. The sense
   and the weights were right, and the load stages behind the switches on n2 were too small. Load
   stages of 0.27/0.54 um in place of 0.15/0.3 um give 4.93 to 5.27 ps a step and -42.2 to
   +34.8 ps. They slow the rise of n2 by about a tenth.

Transmission-gate mux edge
   The transmission-gate tree gave a 2 V/ns output edge, which turned the reading inverter's
   threshold spread and the gates' resistance spread into about 6 ps a path, and a two-level
   version still about 6 ps. The mux is now a static tree of NAND gates on a one-hot decode, whose
   every stage reads an edge of 9 V/ns or faster, about 2 ps a path.

Pmos length spread on timed edges
   At L = 0.13 um every pmos that drives a timed rising edge carried about 2 % of its delay as
   spread, whatever its width. Those devices are 0.2 um long now.

Long slice devices compressed the interpolation
   Slices of 0.5/1.85 um left saturation as x fell, so the slices that start on the later tap
   added less than their share: each fine step was about 0.7 LSB and the segment step 3 LSB
   (dnl_max 2.98). The interpolation gain was 0.82 at L = 1.85 um and 0.96 at 0.5 um. The slices
   are 0.3/0.5 um with an 8 um cap_cmim on x.

Update replica slower in one direction
   The rebuilt replica took 1.8 to 2.6 ns in one direction of upd, because of weak untimed edges
   and the heavier copy of x. At 2.6 ns skew and dnl dropped every other pulse, and at 1.8 ns the
   pass came late on alternate cycles, so the DNL alternated with cycle parity. Stronger untimed
   edges in the mux and a copy whose node rises as slowly as it falls re-arm in 1.32 and 1.29 ns.

Stage shares from node crossings
   Splitting a path's spread by the differences between node crossings put 4.1 ps on outdrv, but
   a run with mismatch in outdrv alone gave 1.9 ps. The rest was the spread of the branch clock's
   edge. Shares are attributed by switching a block's mismatch off.

Mux input place in its NAND stacks
   With every segment at fine code 0 on the drawn line at typical, the branch's phase rose by
   0, 0.6, 1.2 and 1.5 LSB over the four inputs of each level-1 group and by about 0.5 LSB from one
   group to the next, 4.5 LSB peak to peak with the line's own 3 LSB. The level-1 and level-2
   NAND gates pulled down through stacks of four, so the rising edge of their output also charged
   the inner nodes above the input that switched, one more for each place down the stack. Each
   stack is now two stacks at half width in opposite orders, which charge three inner nodes
   whichever input switches; the same run then followed the tap buffers' own spacing within
   0.5 LSB.

Interpolator A and B slices unequal
   On ideal taps 312.5 ps apart the interpolator's all-B edge came 294.6 ps after its all-A edge,
   and the step from code 15 to the next segment's code 0 was 1.64 LSB (dnl_max 0.906 in the
   macro). x's fall kicks tb through the gates of the A enables, and the min-size inverter that
   makes tb let it dip. Its inverters at 0.3/0.6 um bring the gap to 303 ps. The rest of the bow,
   fine steps from 1.19 down to 0.76 LSB, is the slices' current falling with x (R22, pending).
   With this and the line's balanced taps, ``dnl`` at typical read +0.11 and -0.23 LSB.

Code-dependent phase error of about 3 LSB at typical
   In the CI run of the revision before this one, ``top`` at typical counted one code fault:
   after the calibration on the held first code, the edges of the other codes came 2 to 3.6 LSB
   from their codes, and one 4.03 LSB against the 4 LSB tolerance. The error followed the
   segment: runs of all sixteen segments at one fine code on the line with both branches found the
   mux's place-dependent delay and the drawn line's uneven taps (the two entries above, and
   "Drawn taps unequal"). After both fixes and the interpolator's stronger enables, ``top`` at
   typical (``signoff sim``, schematic branches on the extracted line) counted no fault, with every
   settled edge within 1.63 LSB of its code.

First S edge after a mid-segment load at slow
   At slow_1p08V_85C the first S2 edge after READY came 1.16 LSB before S2's final phase for code
   200. The branch register holds the reset code 0 until the first passed pulse after READY, which
   loads 200 as a step of -56 on its rising edge, and S followed from the next y edge, about 3 ns
   after upd. At slow the interpolator has not settled from a mid-segment fine code by then, and
   that edge alone came about 0.8 LSB early against the edges that follow. The line's own drift
   after READY adds about 0.3 LSB. arm now holds S through a second passed pulse as well, with a
   second flip-flop behind the output enable's, so S follows from the second edge after the load.
   ``lock`` reads 0.08, 0.26, 0.23 and 0.05 LSB (typical, slow 85 C, slow -40 C, fast), with
   READY where it was (130.2, 170.4, 160.4 and 105.1 ns).

Small steps up lost pulses
   A step of zero or more was loaded on the falling edge of the passed pulse. y is high 2.99 to
   3.02 ns of the 5 ns period at typical, and upd followed the falling edge by 0.39 to 0.41 ns.
   arm's replica settled 1.20 to 1.28 ns later, 4.84 to 4.98 ns after the pulse's rising edge,
   while a step of +1 brings the next edge 5.02 ns after it. arm closed on that edge before the
   replica had settled, so a step of +1 to about +8 lost a pulse or passed the next one late, and
   ``top`` at typical counted 26 faults on its small steps. Steps of +1 to +31 are now loaded on
   the rising edge, like steps below zero. The new taps are then already high, and the replica
   settles 1.81 to 1.90 ns after the rising edge at typical, long before the next edge. ``top``
   counted no fault at typical and none in its small steps at slow_1p08V_85C and slow_1p08V_m40C.
   At fast_1p32V_m40C the small steps lost no pulse, and their edges carry the corner's static
   error of 4.2 to 6.5 LSB.

   Steps of +32 and more still load on the falling edge, because at fast a new tap that rises
   after arm has re-armed passes a second edge in the same cycle (R21). A rule that loaded +1 to
   +63 on the rising edge also gave no fault at typical and none in the small steps at
   slow_1p08V_85C, but it was not run at fast, where the replica settles earlier than the 93 to 97
   LSB of typical, and +31 keeps an estimated 0.7 ns to spare there. At both slow corners the
   falling-edge loads settle 6.15 to 6.41 ns after the edge, so a step up to about +75 loaded there
   still loses its next edge (+34 gave a period of 10.70 ns at slow_1p08V_m40C, and +72 one of
   11.38 ns at slow_1p08V_85C).

Skew bench one period early
   Once arm held a second passed pulse after READY, S started a period later than the ``skew``
   bench expected, and every sample of its CI run stopped with no S edge in the window of its first
   code. The bench now expects its first edge at least two periods after the clock starts. Two
   samples at typical then ran to the end (worst skews -36.27 and +13.03 ps).

Logic
-----

Outputs without a driver after mapping
   Yosys did not know the kit cells' pin directions, so every output had no driver after
   dfflibmap and abc. The Liberty is now read with ``read_liberty -lib`` first.

Latch clock gate raced EN
   A latch gate written with EN as its reset came out of Yosys as a plain latch with D = EN. EN
   rising while CKP was high cut a clock edge, and lf_rst released a cycle early in the gate-level
   simulation. A flop on the falling edge of CKP now gates the clocks.

Gate flop clocked in power-down
   The gate flop was clocked by CKP in power-down, a few uW. Its clock is now held by EN low and by
   its own output.

No reset in Icarus from an initialiser
   An initialiser (``logic en = 0``) makes no falling edge, so the asynchronous reset never fired
   and the registers stayed unknown. Benches drive EN from unknown to 0 with an event.

Double transient in batch mode
   In ``ngspice -b`` a ``.control`` block that holds ``run`` ran the ``.tran`` a second time, and
   with d_cosim the second pass failed ("This VVP simulation has already run"). Every control block
   ends with ``quit``.

Benches
-------

Macro run time
   The first ``top`` run (the whole macro with about 1,700 PSP devices, 166 ns) was still running
   after 30 minutes. Each Newton iteration cost about 14 ms, and the transient needed about 500
   iterations a nanosecond at ``reltol=1e-4``. The benches now use KLU and ``reltol=1e-3`` with Gear
   integration, which cut the iterations a nanosecond by about two thirds.

Loop filter not set under uic
   With ``uic`` the ``.ic`` on vctl did not reach the capacitor inside cap_cmim, whose inner plate
   sits behind a 55 mohm resistor, so the line started at zero current. Both nodes are set now.

Line disturbed at the start of a near-lock run
   From a settled operating point with CKP low, the line's first rising edge reached P8 in 1.25 ns
   instead of 2.5 ns, and the PFD answered with a 1.5 ns down pulse that moved vctl by 40 mV. The
   runs from near lock now start with CKP high, so the first edge through the line is a falling
   one, and the PFD waits for its first P8 edge as it does after a reset.

Start point from a lighter line
   The start value of vctl came from the line alone with static gate loads on the taps, which
   miss the Miller charge of the switching tap buffers, and it was 20 to 30 mV low. The line alone
   now drives real tap buffers.

Power replay before READY
   A replay of ctrl with its wake-up prefix at a 1 ns clock had not reached READY when its window
   opened, so the branch registers idled and ctrl read 0.44 mW instead of about 0.92 mW. The
   sequencer needs about 16.5 prefix cycles, so the prefix now has 18 at 2 ns, and the replay fails
   when READY is below half of VDDD as its window opens.

Edges that move with the time step
   On the line at a fixed vctl, with Gear integration and ``reltol=1e-3`` at a 50 ps step, DNL edges
   wandered 3 to 5 ps from cycle to cycle and two identical branches disagreed by up to 0.5 LSB.
   ``dnl`` runs its search and its run at a 20 ps step. The eight-stage delay at one vctl is about
   15 ps longer at a 50 ps step than at 10 ps, so a vctl found at one step is off lock at another.
   The macro runs still take their start vctl from a search at 50 ps and run at 20 ps.

Skew read at the sign-off step
   The first 30 ns of skew's sample 1 at typical (five equal codes on both branches) were run again
   outside CI with other integration settings. Taking trapezoidal integration at ``reltol=1e-4`` as
   the reference (Gear at ``reltol=1e-4``, and Gear at ``reltol=1e-3`` with a 10 ps step, agree
   with it within 1.5 ps), the benches' setting, Gear at ``reltol=1e-3`` with a 50 ps step, puts
   every S edge 27 to 38 ps late and each segment's skew up to 4.0 ps off (-6.95, -25.51, 5.56 and
   8.67 ps against -10.99, -21.69, 4.17 and 11.67 ps). Trapezoidal integration at ``reltol=1e-3``
   was 20 % faster but up to 18 ps off, Gear at ``reltol=2e-3`` up to 8 ps off, and Gear at
   ``reltol=3e-4`` within 1.3 ps at 1.45 times the time. The skew figure keeps the benches'
   setting, whose error is small against the 21 ps sigma of the samples; the common lateness
   cancels in skew, DNL and the calibrated fault count, and the loop's own figures are closed-loop.
   Each accepted time point takes about six Newton iterations, and 92 % of the run is device
   evaluation; ``newtrunc``, ``gmin=1e-10`` and ``rshunt=1e9`` changed the count of iterations by
   1 % or less, so the run time follows the number of PSP devices and simulated nanoseconds.

Bench settings tried for run time
   The lock deck at a 50 ps step instead of 20 ps, at typical, had used 30 minutes of one core
   without finishing, where the CI run at 20 ps took 29, because the integration error and not the
   step's cap sets the time points. It was stopped and the deck keeps 20 ps. The power-down bench's
   operating point went through dynamic and true gmin stepping, both failing, before source
   stepping found it; with ``gminsteps=0`` source stepping alone gives the same operating point
   (every node within 0.1 uV) in 5.3 minutes instead of 14.8, and the bench the same 5.214 uA.
   That setting was later dropped (Power-down operating point, below).

Line sweep stopped on its vctl source
   At slow_1p08V_85C the whole-curve sweep of ``dnl``, at a 20 ps step, stopped on 'timestep too
   small' at the ideal vctl source as vctl jumped to the rail and the bias trip point switched.
   The ramp between levels is 500 ps now, and vctl is driven through 1 kohm, which carries no DC
   current into the bias's gate.

Wake-up prefix too fast at slow
   A replay of ctrl on kit-cell transistors with its wake-up prefix at 1.25 ns never reached READY
   at slow_1p08V_85C, because the gated CKP net, one sg13g2_and2_1 on every R0 clock pin, reached
   only about 0.8 V in the 0.625 ns high phase. ``ctrl_load`` wakes up at 2.5 ns. The power replay
   keeps 1.25 ns, as it runs at typical only.

Core-minutes counted through links
   The first count of CI's simulation time followed the link to ctrl's simulation file in each
   run folder, so a folder's span began when ctrl was compiled. The power-down bench, which runs
   for seconds, counted 19 minutes, and the whole run 297 core-minutes where its own files span
   220. Links are left out of the count now.

ctrl's output delay without its output gate
   The d_cosim wrapper gave ctrl's outputs the clock-to-Q of one flip-flop (190 ps) at every
   corner. The applied code leaves ctrl through an xor2 after the flip-flops, and the kit's
   Liberty gives 308 ps for both at typical, 467 ps at slow and 211 ps at fast. The macro runs now
   take both delays from the Liberty at their corner.

Power-down operating point
   In the CI run with arm's second output-enable flip-flop, ``pdown`` at fast_1p32V_m40C and 85 C
   stopped on its operating point: with ``gminsteps=0`` (see above) source stepping failed and the
   transient operating point ended on 'timestep too small', every node NaN. The same deck with
   ngspice's default order converged by dynamic gmin stepping and read 75.47 uA (VDDA 71.05 uA,
   logic 3.23 uA) in 8.2 minutes of one core (ngspice on the run folder of `signoff sim`). The deck
   now keeps the default order. Which node source stepping could not carry was not found.

Wake-up phase against an early final phase
   The ``lock`` bench held 0x80 and 0x03, whose fine codes sit on or next to a tap and show little
   of a load's settling, and took the final phase from the last two S edges of a 230 ns run, about
   58 ns after READY at slow_1p08V_85C. It read 0.27 LSB there for wakeup_phase. It now holds 37
   and 200, takes ctrl's delays from the Liberty at its corner, and gives the figure only once the
   line delay and both output phases move by less than 0.05 LSB a cycle over its last six cycles.
   On the same circuit it read 1.16 LSB at slow_1p08V_85C. The run stops 60 ns after READY and
   takes 22 to 28 minutes of one core a corner, against about 35 for the 230 ns run.

``top`` without small steps
   The steps of ``top`` were random codes, steps near -128, +64 to +127 and held codes, so none of
   its runs held a step of +1 to +8, the kind that a real outphasing signal makes every cycle.
   ``top`` now adds 24 cycles of small steps after its random ones: +1 every cycle across code 0
   and +2 to +7 from held codes on branch 1, and +1 every second cycle, +8 from a held code and +1
   every cycle on branch 2. ``code_faults`` names late and early edges and counts a period longer
   than 1.5T + 4 LSB as a lost pulse. On the circuits of that time the run at typical counted 26
   faults: 17 lost pulses and 9 edges 7.6 to 16.4 LSB late.

Open failures
-------------

These were found by the benches and are not mended yet. Each stands in ``signoff/pending``.

Static error at the slow corners
   With the lock points moved below the knee, both slow corners wake up (READY at 170 and 160 ns)
   and settle to 0.02 LSB a cycle within 230 ns, but the locked line sits 21.4 ps
   (slow_1p08V_85C) and 22.7 ps (slow_1p08V_m40C) from T/2, against 7.2 ps at typical and 5.0 ps
   at fast (CI run of 266468e). The line bench reads the pump's up and down within 1.6 % at those lock points, so the
   offset is not the sources' DC mismatch; the pfd's reset pulse and the switches' charge at the
   slower edges are the likely cause and were not measured apart.

Fast wake-up overshoot
   At fast_1p32V_m40C the last step of acquisition carries the line from 3.4 LSB short of T/2 to
   1.3 LSB past it, and it settles 0.2 LSB short, so the overshoot reads 1.5 LSB against 1. In an
   80 ns run of the loop alone, one acquisition half unit instead of two brought the line to T/2
   from below without passing it, but it slows the slow corners' wake-up, whose READY is already
   at 170 ns of the 200 allowed. A replica with acquisition units of its own, so that the trim
   also holds while acq is on, made it worse (1.48 against 1.07 LSB in 120 ns runs of the loop
   alone). Neither was taken.

Power-down current still settling
   The power-down bench read 75.4 uA at fast_1p32V_m40C and 85 C with this revision's line and pump,
   71.1 uA of it on VDDA, against 5.2 uA before them. The bench starts from an operating point with
   ctrl's outputs low, so the macro enters power-down in the first nanoseconds. VDDA's current then
   still decays through the 10 to 30 ns window (78 uA at 10 ns, 60 uA at 30 ns), and with the earlier
   pump in the same run it decays from 44 to 28 uA, so both the line and the pump add to a tail that
   the window does not outlast. The static current and the nodes behind the tail are not found.

Jitter deck on the earlier sizes
   The jitter deck printed no jitter_ps at typical and fast in the CI run of 266468e, and 3.65 and
   3.30 ps at the slow corners. Its own copy of a line stage and its branch stages still carry the
   earlier sizes, so it does not describe this revision's line.

Branch skew at equal codes
   After the branch path was sized for mismatch, 20 samples at typical gave worst skews of -29.3
   to +22.0 ps, so -60.3 to +44.4 ps at three sigma against +-40 ps. With the mirrored mux stacks
   and the balanced line the same 20 samples gave -30.0 to +41.8 ps, mean -3.4 ps and sigma
   21.3 ps, so -67.4 to +60.6 ps at three sigma, and -73.4 to +66.6 ps in the CI run of 266468e
   (sigma 23.3 ps). With outdrv's trim load units at 0.27/0.54 um and arm's second held pulse,
   the same 20 samples (`signoff sim` at typical on 2203004, and the CI run of 784577f) gave -36.5
   to +32.1 ps, mean -3.9 ps and sigma 24.4 ps, so -77.0 to +69.2 ps at three sigma. Each
   segment's skew has a sigma of 6.4 to 15.5 ps. The tap buffer's input, halved for the line's
   speed, has about 11 mV of threshold spread, 5 to 6 ps at the lock slope against its 2 ps share.

Pump matching loop near oscillation
   The loop that sets the down sources' trim gate bn, through the replica's trimmed half unit and
   back to the amplifier, has 1.4 degrees of phase margin at slow_1p08V_m40C (vctl 0.58 V) and 10
   to 12 degrees at the other corners (``pumploop``). bn and the replica's middle node rep are
   both high-impedance nodes, so the 0.6 pF on bn is not a dominant pole and two poles lie below
   the 60 to 140 MHz crossover. A resistor in series with the capacitor gives the loop a clear
   margin in the pump alone, but each version tried let the fast wake-up overshoot further, and
   none was taken.

ctrl power doubled
   Loading by the step's sign needs a captured code and two XOR parts in each branch register, so
   ctrl grew from 61 to 97 flip-flops, 84 of them clocked every cycle, and its replay at typical
   reads about 0.92 mW against the 0.40 mW budget. Each part is now clocked only by the loads that
   change it, through a latch-held enable, which read 0.887 mW against 0.935 mW in a replay of the
   same recorded inputs at typical (both at a 50 ps step). The captured codes are now clocked
   only by steps above zero, on the rising edge of the fall part's gated clock, because no other
   load reads them. This cut the flip-flops clocked every cycle after READY from 50 to 34 and the
   replay of the last CI run's inputs at typical from 0.750 to 0.591 mW. R0 and R1 are 32 of
   those 34. Loading the code into two copies in turn, so that each copy is clocked every other
   cycle, read 0.543 mW in the same replay. It was left out, because the copies then change about
   one gate later at the branch mux, against the open copy margin, and ``ctrl_load`` no longer
   finds R0 and R1 in the netlist. R1 as latches was left out, because R0 changes on the edge that
   would close them.

Attempts on the rows not met
----------------------------

Each row below stands in ``signoff/pending``. Its attempts are listed in order, with the figures of
the run that followed each one.

static_phase_error and loop_stability
   1. First circuit: the line could not reach T/2 at either slow corner, so those corners never
      locked, and the fast loop overshot 2.1 LSB with the acquisition current (K 0.24).
   2. Bias to the rails at the top of vctl, faster stages and a current-steering pump with a
      replica-matched down source: every lock row met at typical, but the slow corners locked only
      through the knee and kept drifting, and fast overshot 35 LSB.
   3. Two starved-stage lock windows (R14): neither tracked the line, and the fixed one stays.
   4. Line switches 1.5 times wider with six-times heads, the pump at six half units with two more
      while acq, and two thirds of each down source on a fast mirror: READY at every corner
      (105 to 170 ns), overshoot 0.02 to 0.03 LSB except 1.54 LSB at fast, static error 5.0 and
      7.2 ps at fast and typical but 21.4 and 22.7 ps at the slow corners (CI run of 266468e).

dnl_max and dnl_min
   1. First circuit: +0.87 and -0.97 LSB at typical, from arm's re-arm window and the tap spacing.
   2. The bench on the line at a vctl that it finds itself, and arm re-armed by a replica of the
      update path: +0.17 and -0.25 LSB at typical, +0.15 and -0.40 at fast, no figure at slow.
   3. Slices resized for mismatch, then stronger interpolator enables and balanced tap wiring:
      +0.14 and -0.23 LSB at typical; at slow the lock search put the line up to 385 ps off T/2.
   4. The line locked below the knee: the line is within 0.2 ps of T/2 at every corner, and the
      figures are +0.10/-0.23 LSB at typical and +0.24/-0.33 at fast, but at the slow corners the
      fine steps alternate by up to 1.5 LSB and branch 2's first step is -7.5 LSB (the mux and
      the slices are not biased from vbn and vbp, R22).

function_corners
   1. Codes loaded by the step's sign, arm re-armed by a replica of the update path, the line
      taken to T/2 at every corner and the branch path sized for mismatch: 1, 11, 16 and 8 faults
      (typical, slow 85 C, slow -40 C, fast).
   2. Mirrored mux stacks and balanced tap wiring: 0, 19, 29 and 2.
   3. The line locked below the knee at the slow corners: 0, 9, 6 and 13; at slow the edges lie
      up to 107 LSB off after large steps, and at fast 4.2 to 6.2 LSB off, as the tap balance was
      set on the earlier line at typical.
   4. Steps of +1 to +31 loaded on the rising edge, in ``top`` with 24 cycles of small steps and
      periods over 1.5T + 4 LSB counted as lost pulses: 0, 14, 11 and 22. The small steps pass at
      both slow corners and lose no pulse at fast, where every fault is the static error of 4.2 to
      6.5 LSB. At slow the falling-edge loads settle 6.15 to 6.41 ns after the edge, so the random
      steps of +34 and +72 lose their next edge, and periods of 7.75 to 8.15 ns and edges 45 to
      107 LSB off follow the large steps.

power
   1. First circuit: 1.209 mW.
   2. Branch registers' parts clocked only by the loads that change them: ctrl 0.935 to 0.887 mW
      in a replay, but the macro grew to 2.08 mW with the current-steering pump, the wider branch
      path and the step-sign registers.
   3. Captured codes clocked only by steps above zero: ctrl 0.593 mW, the macro 1.957 mW at
      typical (analog 1.364 mW).

branch_skew
   1. First circuit: sigma 44 ps over 19 samples.
   2. Branch path sized for mismatch: -60.3 to +44.4 ps at three sigma.
   3. Mirrored mux stacks and balanced tap wiring: -67.4 to +60.6 ps at three sigma.

pump_loop_margin
   1. A rhigh of about 9 kohm in series with the 0.6 pF on bn: the crossover rose to 360 to
      580 MHz and the least margin read 39 degrees at slow -40 C and 42 at fast (pump alone).
      About 18 kohm left 10 degrees. Neither was run in the macro.
   2. A 1 um rhigh (about 3.3 kohm) from bn to 0.85 pF, with the down sources' trimmed gates on
      the capacitor side: 65 to 74 degrees, the pump's up and down within 2.5 to 2.8 % as before,
      and the line bench's loop gains unchanged (0.32, 0.17, 0.17 and 0.54). The lock run at
      slow_1p08V_m40C read 23.04 ps, 0.03 LSB and READY at 165.2 ns, but at fast_1p32V_m40C the
      line overshot 4.51 LSB against 1.54, as vctl fell 6 mV below its final value after the
      last acquisition step. Left out.
   3. The same resistor with the 0.6 pF: 56 to 66 degrees, but the overshoot at fast read
      2.57 LSB (static error 5.32 ps, READY at 100.2 ns). Left out.
   4. The same resistor and 0.6 pF with the down sources' trimmed gates on bn, the amplifier's
      side: 54.3 to 63.5 degrees, the pump's up and down within 2.5 to 2.8 %. The lock runs read
      an overshoot of 1.29 LSB at fast_1p32V_m40C (1.50 without the resistor, same bench) and
      22.28 ps, 0.02 LSB and 0.29 LSB of wake-up phase at slow_1p08V_m40C, but a static error of
      10.23 ps at typical against 9.18 without it, over the 10 ps limit. Why bn's resistor moves
      the typical offset was not found. Left out.
