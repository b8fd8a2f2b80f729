Design review findings
======================

The plan was reviewed before design by reviewers who had no part in it, working concrete cases by
hand. A second reading of the plan against the specification added cases C1 to C3. Each finding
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
     - One rising edge per output cycle. arm passes whole pulses of y, the passed pulse's falling
       edge disarms it and clocks the branch register, and arm re-arms after y is seen low behind a
       settling delay.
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
     - ``lock`` bench, branch 1 at 0x80, ``phase_at_ready_lsb``. It fails (128 LSB) for another
       cause, the reset code in the branch register, which is pending
   * - R4
     - With a slow shared node, 0x08 to 0x50 put y at 0.48 of the swing when P5 rose 206 ps after
       the switch, so a partial clock could split sel from therm.
     - high
     - Hysteresis on y, so a runt is a full pulse or none, and the register clocked by the passed
       pulse's falling edge.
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
     - arm re-arms only after the branch's ``upd`` output toggles, then waits about 1.6 ns (the time
       a new code takes through the multiplexer and the interpolator), then for y low. On the
       synthesised netlist upd switches up to 360 ps before the last therm bit, which the 1.6 ns
       covers at typical. The SDC path from the branch clock to sel, therm and upd is not written.
     - ``top`` bench at typical. The corners, the routed delays and the SDC are pending
   * - C2
     - Choosing R0 or R1 from the code's nominal quadrant keeps a quarter period of margin only if
       the load delay is a multiple of T/4. At 1.4 ns, 0x3F loads from R0 while R0 changes.
     - high
     - The choice is made from the code plus the measured CKP-to-load delay (``LOAD_OFFSET`` = 105
       LSB in the RTL, read from the bclk edges of the ``top`` run at typical), so each copy is read
       near the middle of its stable half period.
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
