Design failures
===============

Each entry is a failure met while the first transistor-level KADRO was
brought up, with its cause and its fix.

Trapezoidal ringing in every transient
   The first core run showed logic nodes alternating by about 5 mV from step
   to step, and a current read through a 0 V source swung by 6% around its
   true value while every node was flat. ngspice's default trapezoidal
   integration rings on stiff nodes and on source branch currents. Every
   simulation now uses ``method=gear`` (the ``[spice]`` options of the
   configuration), and currents are taken as averages.

Power-down latched with 148 uA at ff_hot
   With en low, P2 fully on overpowered a minimum-size clamp on N2's gate, so
   N2 stayed on and held vbp low. The clamp on N2's gate is now 2/0.5, twice
   the width at which the latch first breaks.

A second operating point of the reference at tt and ss_cold
   With the cascode bias diode Pb drawn as a strongly inverted low-threshold
   device, its Vsg collapsed as its current fell, vbc rose until the cascodes
   throttled P1's branch, and P2 drove N2's gate to the rail. vn settled at
   0.48 V at tt with ref_ok high for 6 to 8 us. Pb is now a
   standard-threshold 16/0.5 diode, whose offset above the cascodes comes from
   the threshold step and holds at low current. Sixteen initial states at
   each corner now settle within 2 us.

Start-up case that passed with the start-up disabled
   The first start-up measure took 90% of the settled current, which for a
   reference that never started was 90% of a few picoamperes. A case that
   ends below 0.2 uA or without ref_ok now counts as 1000 us, and the time
   runs until the current stays within 10% of its settled value.

Reference stuck with vbc at VDD
   The plan's start-up drove only N2's gate. Started from vbc at VDD with vbp
   and vn at VSS, or from a supply ramp with en high, the reference never
   started at tt, because P1's cascode was off. The start-up now also pulls
   vbc low until Iref is sensed (row 12 of the design review).

Measures of the wake bench found nothing
   Brace expressions such as ``{vccd/2}`` are not evaluated inside a
   ``.control`` block, so every ``meas`` of the first pass failed. The
   levels are now taken from the supply nodes in the control block.

Noise analysis with no data
   A ``save`` line in the jitter deck left ``.noise`` nothing to save, and
   ngspice aborted it. The deck saves everything, which is small for its
   dc, ac and noise runs.

Cosimulation library not rebuilt after a Verilator error
   ``ngspice vlnggen`` exits with status 0 when Verilator fails, so a stale
   library could be used. The make recipe deletes the library first and
   fails when no new one appears. Verilator also reads a comment that
   begins with its own name as a pragma and stops the build, and reports a
   latch inlined onto one bit of the output vector as a false NOLATCH, so
   the wrapper routes each output through a net of its own.

Drawn core at 92.3 kHz with the full MIM top contact
   The generator's MIM top contact spans the whole plate, and Magic
   extracted 52 fF a unit from the metal4 over it to the metal3 bottom
   plate, so the first extracted core ran at 92.3 kHz. The top plates are
   now reached through a narrow contact strip, which leaves about 3 to 5 fF
   a unit. Metal4 only abuts that strip, since metal4 painted over it split
   the contact below its minimum width in Magic's rules.

Ramp-node coupling and detector drain load in the first layout
   A metal5 strap of c1 ran beside a c2 strip and added 9 fF of c1 to c2
   coupling, and the detector drains carried 10 fF, the most sensitive load
   of the loop. Straps now keep 2 um from the strips, and the detector and
   switch devices are flipped with their gates up, so every detector pin
   lies between the first two rows and each drain carries 5.5 fF.

MIM array spacing
   A column pitch of 26.0 um broke the wide-metal4 spacing between a top
   plate and the neighbouring bottom-plate strip, and bottom plates 0.6 um
   apart between rows broke the capm spacing rules of both decks (1.2 um in
   KLayout, 1.34 um in Magic). The pitch is now at least 26.06 um, the rows
   are merged on metal3 and the columns stand 1.5 um apart.

Resistor heads under via1
   A 0.26 um via1 on the 0.25 um heads of res_high_po left 5 nm metal1
   steps that failed spacing and via enclosure. The heads are widened to
   0.26 um in the top cell.

Magic in batch after a script error
   Magic exits with status 0 after an error in a batch script and waits at
   its prompt, so a broken layout script could leave an old GDS in place.
   The make rule closes standard input, deletes the old GDS first and fails
   when no new one is written.

Count kept over a short power-down during the wake
   With rst_n and ref_ok high, pd rising during the count dropped osc_en at
   once, so osc stopped low and no falling edge came to sample pd. The count
   survived, and the next wake reached ready after the cycles left over
   (one rising edge after three). In the macro only ref_ok, falling 76 to
   201 ns after en, cleared the count, so a shorter pd pulse did the same.
   Before ready, pd high now clears the count at once. The Icarus testbench
   of the qualifier holds the case, with a planted copy of the old clear.

Oscillator figures from a stopped oscillator
   The cycle finder took the settled edges wherever they were, so a 100 kHz
   square wave that stopped at 50 us of an 81 us record still gave 100 kHz
   and 50%, a current that rose after the stop was never averaged, and a
   record cut short by an aborted run passed. The cycles must now run to
   the end of the record, within one and a half of the longest settled
   phase, and every post script refuses a record that ends before the stop
   time that its deck prints.

Wake figures blind to shut-down
   A clk pulse after ready fell was not counted, so a qualifier that
   ignored pd passed every wake row. The wake figures now count stray clk
   pulses after shut-down, flag a ready still high at the second falling
   edge of osc after pd rises, and count falls of ready while running.

Runts inside the edge band
   Early clk pulses were found with a band of 10% around the threshold, so
   a runt to 0.97 V against 0.9 V was not counted, nor was a clk high from
   the start of the record. Early and stray pulses are now counted at the
   bare threshold, and a clk high at the start counts as one.

Loop margin at the first crossing only
   A return ratio that crosses unity twice was judged at the first
   crossing. The margin is now the worst over every crossing, and a gain
   still above one at the top of the sweep is refused.

Measurement tests with equal supplies
   Every measurement test ran with VDD equal to VCCD, so a post script that
   took its threshold from the wrong supply passed. The tests now use
   1.98 V against 1.62 V, in both orders where it matters.

Cascode bias from a resistor drop
   A cascode bias set by a drop that follows Iref·R follows the NMOS Vgs1,
   which moves the wrong way at fs, 85 C, where P1's drain window is only
   about 0.12 V wide, and the best fit left about 5 mV. A single
   low-threshold diode moves too little. The bias is two stacked
   low-threshold diodes, the second wide and short, whose drop is 10 to
   25 mV fast and hot, 0.2 V at tt and 0.45 V slow and cold.

Slow start-up with the large P1
   With P1 at 80/16 the sense released the start-up before vbp had come
   down, and start-up took 4.6 to 7.2 us. A weak pull on vbp (xkickp) now
   brings the mirror gates down while the start-up is on. At l=1 it pulled
   vbp under vn at ss_cold, the start-up never released and the reference
   drew 135 uA, so it is l=4. Routing the same pull into vn instead made
   the start-up oscillate.

Cascode leakage in power-down
   64/1 cascodes leaked about 77 nA each at ff_hot with en low. P1's
   cascode and the charge cascode are 64/2. The detector cascodes stay
   64/1, since at 64/2 their channel charge slowed the detector and
   ss_cold fell to 78.9 kHz.

P2 off its ratio to P1
   P2 at 20/4 carried 1.2 times Iref against the 80/16 P1, because the two
   sizes fall in different model bins. P2 and the detector outputs are
   17/4.

Start-up measure that voided a run
   In the first draft of the bench-local start-up subcircuit, a failed t90
   measure voided the whole run instead of giving a case 1000 us. The
   start-up times are now computed from vectors.

MIM of the sense node against its via
   The metal3 under the top-plate via of the 5 x 5 um sense capacitor broke
   the capacitor spacing rules of both decks (1.2 um in KLayout, 1.34 um in
   Magic). The via sits 1.7 um from the plate, and the vertical metal3
   routing keeps 1.4 um from the capacitor. A metal4 link placed 0.5 um off
   the top plate's contact strip broke metal4 spacing and left the plate
   open in LVS; it now lies on the strip's centre.

Ready latch read by read_slang
   Read by read_slang, the ready latch's asynchronous clear became gating
   of its enable, which put pd and the resets in osc's clock path. Setup
   missed by about 1001 ns. The flow reads the RTL with Yosys's own
   reader, which keeps the clear and maps the latch to dlrtn.

Wake record voided by its time digits
   benches/wake.sp and wake_sag.sp wrote time with seven digits. At ff,
   1.98 V, 85 C with high passives two cosimulated time points 0.4 ps
   apart printed as one time, and the reader refused the record. Both now
   write ten digits, as the ramp case did.

Bias block run slowed by the latch
   The first bias run of the model loaded the detector with the latch in
   a DC sweep. The latch's two stable states made ngspice step gmin at
   most points, and the run took 88 s at tt. The DC runs now leave the
   latch out, since its load only acts in the ramp runs, where it stays.

Ladder bench that lost its vectors
   The first ladder bench stepped the code in a control loop with ``alter``
   and ``op``. Each ``op`` opens a new plot, so the vector that collected R
   was out of reach at the second code and the run stopped. The bench now
   decodes the code from one swept source with a behavioural source on
   each gate, and a single ``dc`` sweep gives all 256 codes.

Code-step deck that lost its step times
   The code-step deck computed the bit levels and the step times with
   ``let`` and used them after the next ``tran``, which had opened a plot
   of its own. The deck keeps them in plain variables (``set``), which
   outlive the plot. Its first pass ran 40 us, which at ss_cold ends
   before the fourth rising edge, and now runs 50 us.

Code step that cuts a phase
   Stepping the code from the default to all zeros in the middle of a high
   phase gives a phase of 38.4% (ff_hot) to 40.6% (ss_cold) of the new
   period, against 40%. The charge current follows R only as vbp settles,
   and vbp carries about 20 pF of mirror gates on 1/gm of P1, a time
   constant of about 2.5 us, so the phase that holds the step stays near
   the old half period. A quarter of the compensation did not move it, and
   a quarter of P1's area met 40% at the cost of twice the part-to-part
   sigma of Ic. The row stays open in ``signoff/pending``.

Via cut lost off the grid
   A via square centred off the 5 nm grid had both edges rounded inwards.
   Magic kept the via but wrote no cut into the GDS, and LVS found s8 open.
   The layout script snaps a square's corner, not its centre.

Via1 on a transistor's contact strip
   A 0.26 um via1 on the generator's 0.23 um source and drain strips fails
   Magic's via.5a. A 0.26 by 0.32 um metal1 patch lies under each strip
   via, and a 0.32 by 0.26 um one under the gate via.

Switch fingers left apart
   At l=0.15 with several fingers, the generator alternates the gate
   contacts top and bottom whatever ``topc`` says, and joins no fingers.
   The switches strap their even and odd strips on metal2 bars and join the
   gates with a metal1 loop round the side.

A ladder section one unit short passes LVS
   LVS merges the series units of a section and accepts sizes within 1%,
   so a bit-7 tap one unit off (127 units for 128) would match. The layout
   script reads the units of each section from the netlist and stops when
   a section does not hold 2^k units. The units of each section in the
   first extraction of the ladder were counted from its netlist.

Oscillator periods 0.23% short at the default tolerance
   With ``reltol=1e-4`` and a 20 ns maximum step, the periods of one
   oscillator run at tt, 55 C, default code, jumped between 10.409 and
   10.434 us from cycle to cycle, and frequencies over a few cycles came out
   up to 0.23% high. The drift at fixed codes scattered by 0.2 to 0.3%
   between neighbouring codes, and the supply change at ff_hot read 0.95%
   where it is 1.09%. With a 5 ns step, ``reltol=1e-5`` or ``reltol=3e-5``
   every cycle agrees within 0.001 us at 10.433 us. The decks that measure a
   frequency (osc, core_osc, supply, temp, and the oscillator runs of the
   trim, drift and model benches) set ``reltol=3e-5`` in their control
   blocks, which costs about a third more time. The wake, code-step and
   start-up decks keep 1e-4, since their figures are times and phase shares
   with margins far above that error.
   At 3e-5 the steps next to the enable edge came closer than the seven
   digits that osc.sp printed, and one mismatch sample at ss_cold wrote the
   same time twice, which the reader refuses. Those decks print ten digits.

Second state of the reference at fs, -40 C, 1.62 V with low passives
   A DC sweep of the reference over the codes at that point lands near the
   top of the ladder on a second solution, with gate2 at the supply, ref_ok
   high and Iref 0.925 uA at code 255 against 1.253 uA. With gate2 at the
   supply N2 is a closed switch from vbp to vn, P1 is driven into triode
   with 4 mV across it, and P1's cascode alone sets the current through
   vbc, which the bias leg takes from vn. That loop crosses once more about
   3 mV of vbp above the level at which ref_ok falls, so current flows and
   ref_ok high is true there. ``make second-state`` (``runs/second_state.rst``)
   finds the solution at codes 248 and 255 with vbp held, starts the
   reference in it with en high, and kicks vn. The state is unstable: 60 fC
   into vn ends it in 13.2 to 13.5 us with ref_ok high throughout, and 60 fC
   out of vn in 11.3 to 11.9 us with one fall of ref_ok as the start-up
   fires. Untouched, the solver's own error ends it after 49.6 to 56.5 us.
   The design is unchanged, and the run is recorded.

ref_ok high without current after a sag to 0.8 V
   In the wake_sag case at tt with the sag at 0.8 V, pd powers the macro
   down during the sag. As VDDA returns, ref_ok rises with it and reads
   high at the qualifier for 0.6 us, from VDDA at about 0.9 V to 1.5 V,
   while en is low and no current flows. The running reference had left
   the sense node low, its pull-up gives picoamperes under 0.9 V, and the
   50 fF capacitor to VDDA lifts it by only part of the supply's rise. The
   qualifier is unaffected there, since osc_en is low and osc is still.
   It is not repaired in this revision. The event times come from
   ``signoff sim sweeps/wake_cases.toml wake_sag --at sag_v=0.8`` at tt.

Code-step miss put on the mirror alone
   The entry "Code step that cuts a phase" gave the mirror's gate node, a
   time constant of about 2.5 us, as the cause. The charge current reaches
   63% of its step 1.31 us after the write at ff_hot (design review, row
   41), and more than half of the drop from 50% is the step's own size.
   142 to 0 lengthens the period 1.35 times (8.19 to 11.05 us in codestep
   at ff_hot), and the phase that holds the write has run part of its ramp
   at the old slope, so even an ideal current source leaves 43.5% of the
   new period for a write in mid-phase and 38.4% for one at 90% of the
   phase. The mirror's lag takes the mid-phase write to 38.4%. No write
   that lengthens the period by more than 25% keeps 40% at every moment of
   a phase, whatever the mirror. The controller writes on the rising edge
   of clk, at the start of a high phase, and the row
   codestep_clocked_min_phase holds that write.

Clocked write placed from the first pass
   The first clocked write in the code-step deck was placed 2 ns after the
   rising edge that the first pass found. In the second pass at ff_hot that
   edge came 22 ns later, because a breakpoint near the trip changed the
   time steps, so the code changed at the end of the low phase and the post
   refused the record. The write now comes from a kit flop on osc in the
   run itself, behind 3 ns of RC so that one time step cannot hold both the
   edge and the write. An XSPICE flop was tried first, but ngspice then cuts
   trtol to 1 for the whole deck, and the run at ff_hot took 278 s against
   229 s with the kit flop.

Trim bits from a bare brace expression
   The first wake deck with a code write gave each bit as
   ``v(keep) * {floor(trim_code / 1) - ...}``. ngspice pasted the brace's
   text without parentheses, so the bits stood at 1.6 to 114 V, every
   switch was on and the macro ran at 135 kHz at tt. Each brace inside a
   behavioural source is now in parentheses.

Start step that shrank with VDD
   At ff, 85 C with low passives the frequency fell 0.95% from 1.62 to
   1.98 V on the extracted core. Block runs at both supplies (Supply terms
   of the frequency) put 1.13% of the period on the start step of each
   ramp, which fell from 12.9 to 5.9 mV, against 0.31% on td and -0.21% on
   Iref. The steering switches made before they broke, so for one stage of
   the latch's delay taps both capacitors hung on ichg and the charged one
   poured charge into the empty one. The stage is quicker at 1.98 V, so
   less charge crossed. The steering now breaks before it makes. ichg
   holds the charge current for the stage between and hands it to the new
   ramp. In the model's ramp deck at ss_cold, 1.62 V, stepped at 1 ns, ichg
   rose 90 mV in that stage with the charge cascode still saturated. The
   change at ff_hot is 0.002% on the supply bench and 0.04% in the
   supply-term run.

Latch flipped by a long time step
   The first supply-term ramp runs stepped at 20 ns, as the benches do. In
   some cycles the latch flipped in one step while its trip input was still
   at 0.02 V, so c2's delay read 232.6 ns in alternate cycles against
   258.3 ns, and the terms missed the loop's change by up to 0.8% under
   mismatch. The supply-term runs now step at 2 ns, where every
   settled ramp gives the same delay within 0.1 ns and the terms add up
   within 0.05%. The frequency decks run at ``reltol=3e-5`` instead (see
   "Oscillator periods 0.23% short at the default tolerance"), which costs a
   third where 2 ns costs four times.

Planted ladder fault that no longer applied
   The planted fault that swaps the switches of trim bits 6 and 7 was
   written against units of 1.41/9.9. Once the ladder was rebuilt with
   1.41/10.27 units for the tracked code's range, its hunks no longer
   matched, and sign-off's fault check failed on the patch instead of on
   ladder_step_max. The patch is made again against the rebuilt ladder,
   and ``tests/test_fault_patches.py`` dry-runs every planted patch named
   in ``signoff/`` against the tree, so a drifted one fails ``make test``.
