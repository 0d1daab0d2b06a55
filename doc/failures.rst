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
