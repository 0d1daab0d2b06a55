Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. The table keeps each fault that they showed,
with the case that fails, the fix taken into the plan or the circuit, and the
test or run that covers it. Rows 1 to 11 come from the first review of the
plan, row 12 from a second one, and rows 13 to 22 from a review of the first
transistor-level circuit. Rows 29 to 33 come from the review of the plan for
the resistor trim, rows 34 to 39 from a review of the built specification,
and rows 23 to 28 and 40 were found on the way. A run named here is a bench of
``signoff/kadro.toml`` at tt, ss_cold and ff_hot, with kadro_core extracted
from its layout and the mirror from its schematic, unless the row says
otherwise. Benches that run kadro_ref alone (startup, loop, jitter) use its
schematic. Parts that are not built yet are listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - Two planted faults could not fail their rows. A qualifier that
       releases ready on the rising edge still gives a first clk pulse of
       about 50%, and detectors moved off N1's density shift the model's own
       Vtrip, so model_match cannot move.
     - high
     - The logic fault is a qualifier whose pd clears ready at once, aimed at
       logic_bench, whose bench checks that ready and clk change only while
       osc is low and that no pulse is under 40%. The detector fault is aimed
       at freq_typ.
     - Not built yet: both faults wait for the logic bench and the model
       (``fault_qualifier_ready``, ``fault_detector_density`` in the pending
       list). The start-up faults of row 12 and of ref_start are planted now.
   * - 2
     - The wake bench never shut the macro down while osc was high, so the
       runt guard was never run on transistors.
     - high
     - The wake bench raises pd 10% into a high phase of clk after ready.
     - wake at tt, ss_cold and ff_hot: the last clk pulse is whole and
       wake_min_phase is met (49.98% or more).
   * - 3
     - With P1 a plain diode, Ic/Iref is 2 to 3.7% low and differs between
       corners, and N5's gate adds about 1.5% to the ramp node. A model built
       on R·C sees neither.
     - high
     - P1 is the input of the low-voltage cascode with its gate on its
       cascode's drain. The model is to take Ic, Vtrip, Cramp and td from
       block runs at each corner.
     - startup prints ic_over_iref at every corner (1.000 at tt, 1.000 at
       ss_cold, 1.004 at ff_hot). The model and its block runs are not built
       yet (``model``, ``kadro:spec:model_match``).
   * - 4
     - The reference stack may not fit at ss_cold, 1.62 V, with a
       standard-threshold PMOS mirror (about 1.17 V of threshold at -40 C).
     - high
     - N2 and every mirror PMOS device are low-threshold devices. A device
       run found 1.23 V of Vsg for a 4/4 pfet_01v8 at 0.5 uA, ss, -40 C,
       which settled the choice.
     - startup prints Vds − Vdsat of N1, N2, P1, P2 and every mirror output
       and cascode at every corner, and the rows ref_headroom and
       ref_headroom_cold hold the smallest of them (0.166 V at ss_cold, N2);
       supply at ss_cold meets freq_supply with 0.24%.
   * - 5
     - Nothing reset the qualifier or the latch at power-up. With pd low
       while both supplies ramp, the count and ready power up at random and
       the latch can ring when both trips fall together.
     - high
     - rst_n clears the qualifier and holds osc_en low. The latch is
       reset-dominant and is held in reset with en low.
     - The wake case from a 100 us supply ramp (``make wake-cases``,
       recorded in doc/crossings.rst) reaches ready 43.2 us (tt) and
       52.3 us (ss_cold) after rst_n with no early pulse. The Icarus reset
       test (``kadro:spec:logic_reset``) is not built yet. The wake bench
       starts with rst_n asserted and pd low at every corner.
   * - 6
     - A 1.1 mm res_high_po body gives about 89 kHz at tt, and the poly-width
       term was missing from the corner spread.
     - medium
     - R is ten segments of 99.5 um at 0.35 um width, 1.00 Mohm at tt with
       its heads.
     - osc at tt, ss_cold and ff_hot (97.95, 80.75 and 122.41 kHz on the
       extracted core). A device run of one 1 mm res_high_po body gave
       0.996 Mohm at tt, 27 C, against the hand figure of 1.0 Mohm.
   * - 7
     - Independent passive corners fall outside 75 to 125 kHz, since R·C
       alone spans 1.68 to 1.
     - medium
     - No fix until the resistor trim lands. The crossings are run outside
       CI and recorded as misses with their figures.
     - ``make crossings``, recorded in doc/crossings.rst: 131.2 to 134.7 kHz
       with low passives at -40 C and 73.0 kHz with high passives at ff,
       85 C, listed in ``signoff/pending``.
   * - 8
     - A stalled oscillator blocked power-down and left ready high after a
       VDDA sag collapsed Iref.
     - medium
     - The start-up's sense leaves the macro as ref_ok, which clears the count
       and ready and drops osc_en while pd is high.
     - startup's dip case shows ref_ok and Iref back within 0.55 us at every
       corner. The wake case with a 20 us VDDA sag while osc is high
       (``make wake-cases``, doc/crossings.rst) rides through 1.2 V at every
       corner; at 0.8 V the qualifier reads ref_ok low and cuts the last clk
       pulse to about 20%, the stated brown-out behaviour.
   * - 9
     - pd reached the ready latch unsynchronised, so ready could go
       metastable and clk carry a pulse under 1 ns.
     - low
     - Shut-down goes through a flop on the falling edge of osc.
     - The gate-level Icarus sweep waits for the flow's netlist
       (``qualifier_pd_sweep``).
   * - 10
     - The CI time budget counted half of the runs.
     - low
     - Decks set a 20 to 50 ns maximum step and save only the nodes that
       they measure.
     - The wall time of the first whole CI run, recorded in the README.
   * - 11
     - The stretch row freq_temp cannot be met by the resistor alone.
     - low
     - Recorded as an expected miss until a compensation is designed.
     - temp at tt: −2.47% at 85 C and +1.81% at −40 C. The stretch row is
       met since the repairs of rows 19 and 21; which of their changes
       narrowed the drift was not isolated.
   * - 12
     - The reference has a second zero-current state. With en high, vbc at
       VDD and vbp and vn at VSS, the start-up holds N2 on, but P1's cascode
       is off, so vn stays at 0 V, the bias leg never pulls vbc down and
       ref_ok never rises. A slow supply recovery with en high gives no kick.
     - high
     - The start-up also pulls vbc low until Iref is sensed.
     - startup's stuck case (``.ic`` on vbc, vbp and vn) and the project's
       own row ref_start_stuck, 1.03 us or less at every corner. With the
       vbc pull-down removed, the stuck case and the supply-ramp case never
       start at tt; that patch is planted as the fault
       ``startup_leaves_cascode_bias``.
   * - 13
     - The qualifier's count survived a pd pulse. With ref_ok held high, pd
       rising 1 us into a low phase after three rising edges of osc dropped
       osc_en at once, osc stopped low, and no falling edge sampled pd, so
       the next wake reached ready after one rising edge, not four. A 50 ns
       pulse did the same, and in the macro only ref_ok (falling 76 to
       201 ns after en) cleared the count.
     - high
     - Before ready, pd high clears the count at once. Once ready is up, pd
       still reaches ready only through the falling-edge sample, so the last
       clk pulse stays whole.
     - The Icarus testbench tests/qualifier/kadro_qual_wake_tb.sv (run by
       ``make test``): four wakes, each of four fresh cycles, with pd
       pulses of 30 us and 50 ns during the count in both phases, and a
       planted copy of the old clear that it must catch.
   * - 14
     - The oscillator measurement passed a stopped oscillator. A 100 kHz
       square wave that stops at 50 us of an 81 us record gave 100 kHz and
       50%, a current that rose after the stop was not averaged, and a
       record cut short passed.
     - high
     - The cycles must run to the end of the record, within one and a half
       of the longest settled phase, and every post script refuses a record
       that ends before the stop time that its deck prints.
     - tests/test_measure_oscillator.py: stops low and high with the current
       rising after the stop, a record that ends early, a log without its
       stop time, for osc, supply and temp.
   * - 15
     - The wake measurement stopped looking at ready. A clk pulse after
       ready fell was not counted, and a qualifier that ignored pd passed
       every wake row.
     - medium
     - New figures stray_pulses, ready_fall_late (ready still high at the
       second falling edge of osc after pd rises) and ready_drops, held at
       zero by the rows wake_stray_pulses, wake_ready_fall and
       wake_ready_drops.
     - tests/test_measure_wake.py (a stray pulse after shut-down, a
       qualifier that ignores pd, ready late by one edge); wake at every
       corner: all three figures are 0.
   * - 16
     - Edge finding hid a clk runt to 0.97 V against 0.9 V before ready, and
       a clk high before enable, since the band was ±10% and only rising
       edges counted.
     - low
     - Early and stray pulses are counted at the bare threshold, and a clk
       high at the start of the record counts as one.
     - tests/test_measure_wake.py: runts just above and just below the
       threshold, clk high at the start.
   * - 17
     - The loop margin took the first unity crossing only. A return ratio
       crossing at 0.79 MHz (60.8 deg) and again at 10.1 MHz (−74.1 deg)
       reported 60.7 deg.
     - low
     - The margin is the worst over every crossing, and a gain still above
       one at the top of the sweep is refused.
     - tests/test_measure_loop.py with the worst crossing first and last;
       loop at every corner (82.0 deg or more).
   * - 18
     - Every measurement test used VDD = VCCD = 1.8 V, so swapped supply
       variables, a threshold from the wrong supply, two removed refusals
       and a period averaged over one cycle all passed.
     - low
     - The tests run with 1.98 V against 1.62 V, in both orders where it
       matters.
     - Each of the five changes, tried on a copy, fails at least one test
       of tests/test_measure_wake.py or tests/test_measure_oscillator.py.
   * - 19
     - Cascodes left saturation at the crossings: P1's cascode at −0.14 V
       (fs, 1.98 V, 85 C), −0.065 V (ff, 1.62 V, 85 C, low passives) and
       −0.05 V (fs, 1.8 V, 27 C). The bias rested on the threshold step
       between standard and low-threshold PMOS, which moves with corner.
     - medium
     - The cascode bias is two stacked low-threshold diodes, the second
       wide and short, so the bias follows the mirror's own threshold. The
       cascodes are wide (64/2, detector cascodes 64/1).
     - startup at every corner (rows ref_headroom and ref_headroom_cold);
       ``make crossings``: the smallest margin over fourteen crossings is
       0.046 V (fs, 1.98 V, 85 C), and 0.053 V over thirty mismatch
       samples at ff_hot (``make mismatch``).
   * - 20
     - ref_ok read high before current flowed during a supply ramp with en
       high, from VDDA 0.77 to 0.90 V at tt (100 us ramp) and 0.50 to
       0.84 V at ss_cold (1 ms ramp).
     - low
     - A 50 fF MIM carries the sense node up with VDD until vn turns the
       pull-down on, and the pull-down is drawn like N1, so ref_ok rises at
       about 70% of Iref.
     - startup's two ramp cases (20 us and 100 us) and the row ref_ok_early
       (at most 0.4 V): 0.13 V at tt, 0.24 V at ss_cold, 0.05 V at ff_hot,
       and at most 0.28 V over the crossings.
   * - 21
     - Frequency under mismatch: ten samples at tt gave 94.6 to 104.0 kHz
       (sigma about 2.6%), set by the 16/4 mirror from P1 to the charge
       output (Ic sigma 3.0%).
     - medium
     - P1 and the charge output are 80/16 (1280 um2 each). P2 and the
       detector outputs share one smaller size, since an error in their
       ratio to P1 moves Vgs1 and the detector trip together.
     - ``make mismatch``: thirty samples at tt give 96.5 to 98.9 kHz (sigma
       0.61%); CI holds the row freq_mismatch (95 to 105 kHz over the ten
       samples of duty at tt).
   * - 22
     - The start-up bench repeated its five cases line by line over 284
       lines.
     - low
     - One bench-local subcircuit, instantiated for each of six cases (a
       slow ramp added).
     - benches/startup.sp, 137 lines; both start-up faults still fail their
       rows.

   * - 23
     - The ready latch's asynchronous clear, read by read_slang, became
       gating of the latch enable, so pd and the resets entered osc's clock
       path. Setup missed by about 1001 ns and hold repair ran out of
       buffers.
     - high
     - flow/config.mk reads the RTL with Yosys's own reader, which maps the
       latch to a latch with clear (dlrtn).
     - the flow bench: no violation, setup slack 0 ns (the latch borrowing),
       hold slack 0.23 ns.
   * - 24
     - With clear-to-Q arcs timed, the loop from ready through the count's
       clear and count[2] back to the open latch let the timer borrow a
       whole phase and report about -1001 ns of setup.
     - medium
     - One false path through the latch output and the count's clear pins.
       ready lets pd clear the count only once ready is low, and a cleared
       count keeps ready low, so no path along it is true.
     - the flow bench, and ``make pd-sweep`` on the flow's netlist.
   * - 25
     - pd raised exactly at the falling edge of osc that ends the count,
       before ready, gives a ready pulse of zero width in the RTL, since the
       latch opens on counted while the count's clear is still on its way.
       clk stays low, because osc is low.
     - low
     - None at first. pd can rise before ready only from a source that clk
       does not clock, and the datasheet gives the window. Since ready is
       a flop (row 35), the flop takes either the count or pd there, or
       goes metastable, and no zero-width pulse is left.
     - ``make pd-sweep``: no unknown output and no clk pulse under 40% over
       61 offsets across that edge, with zero-delay cell models, so the
       width of the window is not measured.
   * - 26
     - trip2 reaches only 0.66 to 0.77 V for 16 to 19 ns in some cycles at
       tt, while trip1 reaches the rail for about 62 ns.
     - low
     - None. The latch's reset input switches at a low level, and the pulse
       ends only when the latch has flipped and dis2 empties c2, so a pulse
       that flips nothing runs on to the rail.
     - duty 49.58 to 50.01% over the 135 points of ``make enumeration``,
       and the ramps and trips curve.
   * - 27
     - The model runs about 1% slow against the transistors at every
       corner. A fresh ramp starts from the charge that the ichg node
       brings from the other capacitor, which T/2 = Cramp Vtrip / Ic + td
       leaves out.
     - low
     - None at first, inside the 2% of model_match. Repaired with row 36.
     - the model bench at tt, ss_cold and ff_hot.
   * - 28
     - The logic bench cannot reach the qualifier's own clear of the count
       by pd before ready, because the model drops ref_ok with en and
       ref_ok low clears the count too.
     - low
     - The qualifier's own testbench holds ref_ok high and covers that path.
     - ``make test``: tests/qualifier/kadro_qual_wake_tb.sv, which also
       fails on a planted copy of the old clear.
   * - 29
     - Ladder steps break their limit at the major carries. With switches
       at 0.2 of a step, the 63 to 64 carry closes six switches and opens
       one, a step of about 1.9 steps, and 0.35 um units carry about 0.3
       step of sigma there.
     - high
     - Every switch is 40/0.15, under 40 ohm at ss, -40 C with its source
       at 0.3 V, so the six switches that the 127 to 128 carry adds stay
       under a tenth of a step. The 255 equal units are 1.41/10.27 (about
       0.7% sigma each), drawn in one array with dummies.
     - The ladder bench at every corner over ten samples holds
       ladder_step_min (at least 0.5) and ladder_step_max (at most 1.5).
       The planted ``ladder_bits_swapped.patch`` gives a step of 65 and
       fails ladder_step_max.
   * - 30
     - No code can be loaded before the first wake, and the pin polarity
       contradicted R(code).
     - medium
     - A trim pin is its switch's gate, a high bit shorts its section and
       the frequency rises with the code. The default code, now 139, is the
       trim register's reset value and every untrimmed row is judged at
       it. The code may change while the macro runs.
     - The code-step bench at every corner: ref_ok stays high
       (codestep_ref_ok). The shortest phase (codestep_min_phase) is
       38.4 to 40.6% of the new period against 40%, and stays in
       ``signoff/pending`` after three attempts (``failures.rst``, "Code
       step that cuts a phase").
   * - 31
     - A regenerative detector had no release.
     - high
     - No regenerative stage was added. The detector is unchanged, and is
       judged on the untrimmed window, the supply change and the drift.
     - None needed while the detector has no such stage.
   * - 32
     - Clears gated by osc low race its rising edge. ref_ok falling, or pd
       from an unclocked source, a gate delay before osc rises could leave
       ready metastable or let it fall after osc rises.
     - high
     - ready is a flop on the falling edge of osc with rst_n as its only
       clear. ref_ok low clears the count at once and reaches ready only
       through that sample. A stopped oscillator holds ready, and with it
       osc_en, until rst_n, as the datasheet states.
     - ``tests/qualifier/kadro_qual_ref_ok_tb.sv`` (ref_ok dips in each
       phase, osc stopped high and low), which fails the planted
       ``ref_ok_clears_ready_at_once.patch``; ``make pd-sweep`` on the
       flow's netlist.
   * - 33
     - The trim limits were unreachable or inconsistent. Successive
       approximation keeps the last code on one side of 100 kHz, and a 27 C
       trim leaves the temperature drift.
     - high
     - Eight bits, then the neighbouring code, keeping the nearer. The
       error over temperature is printed and recorded, not held. The
       untrimmed enumeration misses stay printed with the passive-spread
       analysis.
     - The trim bench at every corner holds trim_error (0.5%) and
       trim_supply (1%). ``make trim`` trims the 15 process and passive
       corners and ten samples at both ends of the range.
   * - 34
     - A ref_ok dip cuts a clk pulse. ref_ok low for 300 ns, 30% into a clk
       high phase with osc running on, cleared the ready latch at once and
       left a pulse of 15% of the period.
     - high
     - As row 32.
     - As row 32; the logic bench also drops ref_ok alone twice while osc
       runs, with every check on.
   * - 35
     - The setup row showed borrowing, not margin. flow_setup read 0 ns,
       the ready latch borrowing behind a false path.
     - medium
     - ready is a flop, so the false path is gone. rst_n and ref_ok are
       false paths from their ports in the SDC, with the reason. The
       period, 5 us, comes from 187.4 kHz at code 255 at fs, 1.62 V,
       -40 C with low passives, and the config states that hold is timed at
       1.95 V while VCCD reaches 1.98 V.
     - The flow bench: no violation, setup slack 1497 ns, hold slack
       0.234 ns.
   * - 36
     - The model's slope came from an ideal source, so the mirror's output
       and the start step that the ichg node gives a fresh ramp were
       missing (2.86% at fs, 1.62 V, -40 C with low passives), and four
       parameters never acted.
     - medium
     - The slope, the start step and the delay come from the macro itself
       at codes 0, the default and 255, the start step is in the half period, the
       delay is taken at the running slope, and R(code) and Vgs1(code)
       come from the ladder run biased by the reference.
     - The model bench at every corner (model_match, and model_trim_match
       at the code that the model trims to); ``make model-extremes``:
       0.038% and 0.028% at the two frequency extremes of the enumeration.
   * - 37
     - At ff, 85 C with low passives the frequency is highest at 1.62 V, and
       no row looked there.
     - medium
     - The default code is set for that point and for freq_mismatch.
     - supply_window_min and supply_window_max at every corner, and
       supply_window_max_mismatch over ten samples at ff_hot (124.72 kHz
       at worst).
   * - 38
     - The documents overstated. The datasheet opened with "without a
       trim" and "stops it at 23 nA", and the README wrote "met" where
       signoff writes "met on the schematic".
     - low
     - The datasheet's opening gives the untrimmed window and the
       power-down current over the enumeration. The README explains why
       signoff writes "on the schematic": the mirror is not drawn.
     - The datasheet and the README, against ``signoff/pending`` and
       ``runs/enumeration.rst``.
   * - 39
     - The delay estimate of Relaxation Oscillators, section 1.3.1,
       eq. (30), with a 25 fF detector node gives 2.0% of the period, and
       the extracted core measures about three times that.
     - record
     - None. The detector's net pull-down current is zero at its trip, so
       its drain, about 55 fF with the cascodes' drains, moves only as the
       ramp overdrives it. The datasheet gives both at each corner.
     - The model bench's delay at the running slope at each corner.
   * - 40
     - At fs, -40 C, 1.62 V with low passives, a DC sweep of the reference
       over the codes lands near the top of the ladder on a second state
       with gate2 at VDD and vbp near vn, ref_ok high and Iref 0.925 uA
       against 1.253 uA at code 255.
     - low
     - None in the circuit. Started from power-down the reference leaves
       the state: the macro runs at 175.7 kHz at code 236 there, and wakes
       with ready in 23.7 us. Started in the state, the reference leaves it
       within 13.5 us of a 60 fC kick on vn either way (``failures.rst``,
       "Second state of the reference"). The model's ladder run sweeps both
       ways and keeps points where N2 is saturated.
     - ``signoff sim sweeps/enumeration.toml osc`` and ``wake`` at that
       point with trim_code 236; ``make second-state``
       (``runs/second_state.rst``) at codes 248 and 255.

Review of the plan for the temperature-tracked trim
---------------------------------------------------

Rows 41 to 45 come from the review of the plan for the temperature-tracked
trim, which took up the code step and the change with supply at ff, 85 C.
Runs are named as in the table above. Supply terms of the frequency is the
record of ``make supply-term``, whose transients step at 2 ns (row 45).

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 41
     - The code-step row asked for what no mirror can give, and the write
       that the controller makes was never run. 142 to 0 at 90% of a high
       phase at ff_hot leaves that phase at 37.02% of the new period, and
       about 38.3% with an ideal current source. The charge current reaches
       63% of its step in 1.31 us at ff_hot.
     - high
     - The controller writes the code on the rising edge of clk, at the
       start of a high phase. codestep_clocked_min_phase and
       codestep_clocked_ref_ok hold that write, from the default code to
       all zeros and to all ones. codestep_min_phase stays printed in the
       pending list with the step's own size and the mirror's lag as its
       cause. The wake bench writes all zeros on the second rising edge
       of clk after ready and shuts down three whole cycles later.
     - codestep at every corner, CI of 2026-12-26 at the default code
       139: the clocked write leaves 46.45% (tt), 47.94% (ss_cold) and
       44.97% (ff_hot), with ref_ok high. wake with the write:
       wake_min_phase 46.61% (tt), 47.94% (ss_cold) and 44.92% (ff_hot).
       ``make codestep-late`` and its record: a write at 90% of a high
       phase leaves 36.78% (tt), 36.56% (ss_cold) and 36.87% (ff_hot).
   * - 42
     - The write rule's measure. Measured against the new period, even a
       write on the rising edge of clk leaves the pulse before it at 36.8%.
     - low
     - A code-step row measures from the phase that holds the write onward.
       The wake figures judge each phase that ends by the write against the
       settled period before it, and every later phase against the settled
       period before shut-down.
     - tests/test_measure_codestep.py and tests/test_measure_wake.py: a
       short phase before and after the write in both orders, a write off
       the rising edge, and a write time that is missing, garbled or
       outside the record. wake at tt, ss_cold and ff_hot: the pulse before
       the write is 36.90%, 36.79% and 36.97% of the new period and about
       50% of the old.
   * - 43
     - At ff, 85 C with low passives the untrimmed frequency fell 0.95%
       from 1.62 to 1.98 V (supply at the old default code 142, 123.50 to 122.33 kHz) on
       the extracted core and 0.57% on the schematic, four times the 0.25% that the trim
       leaves there. ``make supply-term`` gave 1.09% for the loop, of which
       the start step of each ramp took 1.13%, td 0.31%, and Iref, Ic/Iref
       and the detector trip together -0.32%.
     - high
     - The steering switches break before they make (Design failures,
       "Start step that shrank with VDD"). Made first, they let the two
       capacitors share charge for one delay stage, which quickens with
       VDD. td is left as it is, since at ff_hot it now offsets Iref.
     - supply on the extracted core, CI of 2026-12-26 at the default code
       139: freq_supply 0.04% at ff_hot, 0.21% at tt and 0.39% at ss_cold,
       against 0.95, 0.41 and 0.24% before, and 0.03% at ff_hot on the
       schematic. ``make supply-term``: -0.04, -0.21 and -0.39%, the start
       step under 0.03% at every corner. osc: 97.30, 79.92 and 121.95 kHz,
       so ff_hot at 1.62 V runs 1.253 times tt against 1.274.
       freq_mismatch 96.77 to 98.03 kHz and supply_window_max_mismatch
       121.34 to 122.64 kHz over ten samples. kadro_core: DRC and LVS
       clean.
   * - 44
     - With the start step gone, Iref sets the change at tt and ss_cold. It
       rises 0.22 to 0.26% from 1.62 to 1.98 V, since P2 is not cascoded
       and N1's current rises 2.4% (startup at tt, 1.62 and 1.98 V), while
       the cascoded detector bias rises 0.3%. The step had offset it, so the
       change at ss_cold grows from 0.24 to 0.38%. The step also grew with
       temperature, so the drift at tt grows from 2.34 to 2.57%.
     - low
     - None. A cascode on P2 would need about 0.15 V more than P2's 0.24 V
       at ss_cold, by the margins of P1 and P2 that startup prints, and was
       not tried. Both figures stay inside the 1% target of the supply
       change and the 3% of the drift.
     - supply at ss_cold (0.39%) and temp at tt (2.57%: +2.06% at -40 C,
       -2.57% at 85 C), CI of 2026-12-26.
   * - 45
     - The benches' 20 ns longest step lets the latch flip in one step with
       its trip input still low. In the first supply-term ramp runs at
       ff_hot, q fell while trip2 stood at 0.02 V, and c2's delay read
       232.6 ns in alternate cycles against 258.3 ns. Before the fix, the
       supply bench read 0.95% at ff_hot and the supply-term run, at 2 ns,
       1.09%.
     - medium
     - The supply-term bench steps at 2 ns, and 1 ns moves its frequencies
       by under 0.003%. The decks that measure a frequency in CI (osc,
       core_osc, supply, temp, and the oscillator runs of the trim, drift
       and model benches) keep the 20 ns step but run at reltol = 3e-5,
       where every cycle of a run at tt, 55 C agrees within 0.012% with
       runs at 5 ns or at reltol = 1e-5, for a third more time where 2 ns
       costs four times (Design failures, "Oscillator periods 0.23% short
       at the default tolerance").
     - ``make supply-term``: every settled ramp of a run gives the same
       delay within 0.1 ns, and the terms add up to the loop's change within
       0.05% at every corner. supply at ff_hot at reltol = 3e-5: 0.04%,
       against -0.04% in the supply-term run.
   * - 46
     - The 1% absolute accuracy had been narrowed to 27 C with no pending
       row. With one code set at 27 C the trimmed frequency moved by up to
       -3.04% over -40 to 85 C, the README's "within 0.5%" held only at the
       trim point, and it called the macro a hard macro while the mirror is
       a schematic.
     - high
     - The controller moves the code with temperature by one formula
       (Trim, in the datasheet). The trim bench writes the tracked code at
       -40 and 85 C at the corner's own supply, and the row trim_temp holds
       it within 1%. The README's opening gives the conditions of each
       figure, and kadro_osc stands in the pending list until it is drawn
       whole.
     - trim at every corner (trim_temp, and trim_temp_untracked printed);
       ``make trim`` (``runs/trim.rst``, ``runs/trim_temperature.rst``):
       the tracked code holds -0.39 to +0.54% over the nine points of
       temperature and supply at each of the 15 corners, and within 0.55%
       with the temperature read 3 C off and over ten mismatch samples at
       each end. The 27 C code alone leaves up to -2.84%.
   * - 47
     - Documents claimed what their runs contradict: ready rising again
       after a 0.8 V sag, the SDC's 187.4 kHz in no record, the eq. (30)
       rows with no run behind them, curves that named their runs
       elsewhere.
     - medium
     - Each claim corrected from a run: the sag texts from the wake_sag
       bench, the fastest oscillator recorded by ``make fastest`` and named
       in the SDC, eq. (30) computed from the model bench's figures by
       ``make detector-delay``, and each curve's run named beside it.
     - ``runs/wake_cases.rst``, ``runs/fastest.rst``,
       ``runs/detector_delay.rst``, ``curves/README.rst``.
   * - 48
     - The reference's second state at fs, -40 C, 1.62 V with low passives
       had no entry in the design failures.
     - low
     - Recorded, no change in the circuit (row 40).
     - ``make second-state`` (``runs/second_state.rst``).
   * - 49
     - The correction runs off the ladder at both ends: fs with low
       passives needs codes near 0 and fewer at -40 C, ff with high
       passives codes near 250 and more at 85 C.
     - high
     - The ladder spans 0.71 to 1.41 of the R for 100 kHz at tt (693.8 to
       1367.7 kohm, ladder bench at tt), with N0 = 517.5 from the ladder.
       The controller saturates at 0 and 255, and the datasheet gives the
       span of code27, 10.5 to 248.25, over which the correction stays inside
       the ladder from -40 to 85 C.
     - ``make tracking`` (``runs/tracking_fit.rst``); ``make trim``: the
       codes reached run from 13 to 245 (code27 from 23.25 to 237.5, samples included), and ten mismatch samples at
       each end of the range stay within -0.44% with the tracked code and -0.55% with the reading 3 C off.
   * - 50
     - The 1% budget did not close: two roundings, 0.95% of supply change
       at ff, 85 C, and 0.35 to 0.69% of coefficient spread with one pair of
       constants.
     - high
     - code27 is stored with two fractional bits, so the code is rounded
       once. The supply change at ff_hot fell from 1.09% to under 0.05%
       (row 43). d is fitted at each corner's own code27 with terms in the
       code, which leaves 0.295% of residual.
     - ``make trim``: worst over the nine points +0.54% (sf, nominal passives,
       -40 C), and
       0.55% with the temperature read 3 C off either way.
   * - 51
     - R(code) carries two temperature coefficients: the resistor heads
       have none, so the drift at a fixed code differs between the ends of
       the ladder.
     - medium
     - d has terms in t·q and t²·q. It is also fitted at each corner's own
       code27 rather than at the fixed codes, since the detector delay's
       share of the period, and with it part of the drift, follows the
       frequency, which a fixed code sets apart at each corner and which the
       trim brings to 100 kHz everywhere. Fitted at the fixed codes 0, 139
       and 255, the same terms leave 0.345% at the trimmed codes against
       0.295%. d is the relative change of R that restores the 27 C
       frequency, not the frequency's drift, since the frequency runs as
       about R^-0.98.
     - ``make tracking``: drift runs at codes 0, 139 and 255 at -40, -10,
       27, 55 and 85 C over the 15 corners (``runs/tracking.rst``), and
       the fit (``runs/tracking_fit.rst``).

Rows 52 to 57 come from a review of the changed plan (the steering that
breaks before it makes, the tracked code's arithmetic and fit, and the
production trim), by a reviewer who had only the specification and the
plan.

.. list-table::
   :header-rows: 1
   :widths: 4 22 7 27 40

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 52
     - By the plan's own figures the ladder is too short for the tracked
       code at its ends: fs with low passives at code27 near 0 loses up to
       16 codes at -40 C, ff with high passives near 249 wants 258 at
       85 C.
     - high
     - None in the ladder. With the steering that breaks first the
       frequencies fell, and the corners trim to code27 from
       23.25 to 237.5,
       samples included,, inside the span over which the correction holds.
     - ``make trim`` over 15 corners and ten mismatch samples at each end:
       -0.44% with the tracked code and -0.55% with the reading 3 C off.
   * - 53
     - The 1% budget recomputed: a 3 C reading error costs 0.16 to 0.18%,
       quantisation 0.23% (0.35% where a step is 1.5 times nominal), the
       supply 0.30%, so about 1.0 to 1.2% in all.
     - high
     - None in the scheme: the supply term fell under 0.05% and the
       measured terms add to well under 1%.
     - ``make trim``: the rounding of code27 leaves at most 0.21% at the
       trim point, the supply 0.30% at 27 C, the fit 0.295%, and a reading
       3 C off adds up to 0.27% to a part's worst point; the worst point of
       the runs made is 0.55%.
   * - 54
     - A temperature reading outside the range was not held: a reading of
       -32768 or 32767 gives code 255, and 64-bit arithmetic overflows for a
       32-bit raw reading.
     - medium
     - The controller holds T to -40 to 85 C before the polynomial, and the
       evaluation refuses any intermediate value beyond 64 bits.
     - tests/test_tracking.py: readings of -41, 86, -32768, 32767 and 2^40,
       every code27 at the range's ends and at ±32767 within 64 bits, and a
       planted coefficient that overflows.
   * - 55
     - The tester's procedure was undefined at the ends of the ladder,
       without a bracket, and with noise.
     - low
     - Every batch stays within 0 to 255, a part past either end keeps that
       end only once the end code itself is measured, codes are never run
       twice, and a part with no bracket after four batches fails.
     - tests/test_trim_search.py: targets beyond both ends, a frequency
       that falls with the code, a short batch, a zero frequency, and a
       search cut off at two batches.
   * - 56
     - With the steering broken first, the charge node ichg might float in
       power-down.
     - low
     - None. chg1_b is low and dis1 high while en is low, so ichg rests on
       the empty c1 through its steering switch. That PMOS switch does not
       pull ichg fully to ground: at ff_hot, 1.98 V, 85 C it rests at
       0.169 V, held by leakage, and brings about 2 fC to C1 at enable.
     - pd at ff_hot prints ichg_max, the highest ichg over the last 10 us
       of power-down.
   * - 57
     - The plan still defined d as the frequency's drift at fixed codes and
       described a successive-approximation trim, beside the new text.
     - low
     - The datasheet gives one definition of d and the production trim as
       run.
     - The datasheet, section Trim.
   * - 58
     - Documents gave 0.55% as a bound under mismatch; it is the worst of
       ten samples at each end.
     - low
     - Stated as the worst of the runs made.
     - README; datasheet, Trimmed accuracy.
