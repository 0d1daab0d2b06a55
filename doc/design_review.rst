Design review
=============

The plan was reviewed before design work by reviewers who had only the
specification and the plan. The table keeps each fault that they showed,
with the case that fails, the fix taken into the plan or the circuit, and the
test or run that covers it. Rows 1 to 11 come from the first review of the
plan and row 12 from a second one. A run named here is a bench of
``signoff/kadro.toml`` on the schematic unless the row says otherwise. Parts
that are not built yet are listed in ``signoff/pending``.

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
       ss_cold, 1.005 at ff_hot). The model and its block runs are not built
       yet (``model``, ``kadro:spec:model_match``).
   * - 4
     - The reference stack may not fit at ss_cold, 1.62 V, with a
       standard-threshold PMOS mirror (about 1.17 V of threshold at -40 C).
     - high
     - N2 and every mirror PMOS device are low-threshold devices. A device
       run found 1.23 V of Vsg for a 4/4 pfet_01v8 at 0.5 uA, ss, -40 C,
       which settled the choice.
     - startup prints Vds − Vdsat of N1, N2, P1, P2 and every mirror output
       at every corner (0.163 V or more at ss_cold); supply at ss_cold meets
       freq_supply with 0.51%.
   * - 5
     - Nothing reset the qualifier or the latch at power-up. With pd low
       while both supplies ramp, the count and ready power up at random and
       the latch can ring when both trips fall together.
     - high
     - rst_n clears the qualifier and holds osc_en low. The latch is
       reset-dominant and is held in reset with en low.
     - The Icarus reset test (``kadro:spec:logic_reset``) and the wake case
       from a 100 us supply ramp (``wake_supply_ramp``) are not built yet.
       The wake bench starts with rst_n asserted and pd low at every corner.
   * - 6
     - A 1.1 mm res_high_po body gives about 89 kHz at tt, and the poly-width
       term was missing from the corner spread.
     - medium
     - R is ten segments of 99.5 um at 0.35 um width, 1.00 Mohm at tt with
       its heads.
     - osc at tt, ss_cold and ff_hot (98.4, 82.7 and 120.6 kHz). A device run
       of one 1 mm res_high_po body gave 0.996 Mohm at tt, 27 C, against the
       hand figure of 1.0 Mohm.
   * - 7
     - Independent passive corners fall outside 75 to 125 kHz, since R·C
       alone spans 1.68 to 1.
     - medium
     - No fix until the resistor trim lands. The crossings are to be run
       once outside CI and recorded as misses with their figures.
     - Not run yet (``crossings``).
   * - 8
     - A stalled oscillator blocked power-down and left ready high after a
       VDDA sag collapsed Iref.
     - medium
     - The start-up's sense leaves the macro as ref_ok, which clears the count
       and ready and drops osc_en while pd is high.
     - startup's dip case shows ref_ok and Iref back within 0.47 us at every
       corner. The wake case with a sag while osc is high is not built yet
       (``wake_vdda_sag``).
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
     - temp at tt: −3.08% at 85 C and +2.78% at −40 C, listed in
       ``signoff/pending``.
   * - 12
     - The reference has a second zero-current state. With en high, vbc at
       VDD and vbp and vn at VSS, the start-up holds N2 on, but P1's cascode
       is off, so vn stays at 0 V, the bias leg never pulls vbc down and
       ref_ok never rises. A slow supply recovery with en high gives no kick.
     - high
     - The start-up also pulls vbc low until Iref is sensed.
     - startup's stuck case (``.ic`` on vbc, vbp and vn) and the project's
       own row ref_start_stuck, 0.40 us or less at every corner. With the
       vbc pull-down removed, the stuck case and the supply-ramp case never
       start at tt; that patch is planted as the fault
       ``startup_leaves_cascode_bias``.
