KADRO relaxation oscillator
===========================

KADRO is a 100 kHz relaxation-oscillator hard macro for SKY130 that draws
about 2.5 uA. It clocks the always-on monitor controller of an optical-link
transceiver. A power-down pin stops it at 23 nA, and a wake-up qualifier
passes the clock only after four settled cycles, so the first clock edge
that the controller sees is a whole one. The macro runs from 1.62 to
1.98 V and from -40 to 85 C without a trim.

Operation
---------

The oscillator is threshold-referenced. The reference forces the
gate-source voltage of an NMOS device N1 across a res_high_po resistor R,
so Iref = Vgs1/R. A low-voltage cascoded PMOS mirror copies Iref into the
charge current Ic and into the bias of two current-starved NMOS detectors
drawn like N1. Each half period one MIM capacitor ramps from zero at
Ic/C until its detector, biased at N1's current density, trips at Vgs1.
A NOR latch then swaps the capacitors, empties the one that tripped and
toggles osc. To first order the half period is R·C and Vgs1 cancels, so
f = 1/(2RC) (Relaxation Oscillators, section 1.3). The detector adds a
delay that falls as the ramp steepens, which the model carries as td
against slope.

The start-up of the self-biased reference senses current rather than
pulsing, so it also restarts the reference after a supply dip. Its sense
node leaves the macro as ref_ok. With en low every node is held: the
reference and mirror are off, both capacitors are empty, the latch is
reset and osc is low.

The qualifier kadro_qual is synthesisable SystemVerilog on the always-on
supply. It holds osc_en low while rst_n is low, and raises it when pd
falls. It counts four rising edges of osc, and its ready latch, open while
osc is low, raises ready on the falling edge that follows the fourth.
clk is osc AND ready, so clk starts with a whole high phase. pd is sampled
on the falling edge of osc, and only that sample clears ready, so ready
falls while osc is low and the last clk pulse is whole. ref_ok low clears
the count and ready at once.

.. code-block:: text

               VDDA                                               VCCD
                |                                                   |
    +-----------+---------------------------------------------+     |
    | kadro_osc                                               |     |
    |                                                         |     |
    |  kadro_ref ---- vbp vbc vn ----> kadro_mirror           |     |
    |  N1, R, N2,                      ichg | idet1 | idet2   |     |
    |  P1, P2,                              v       v     v   |     |
    |  start-up      kadro_switch <--- ichg   kadro_det  kadro_det  |
    |     |          c1 | c2 ^                 (c1)       (c2) |     |
    |     |          kadro_cap |               trip1      trip2|     |
    |     |                    |                  \        /  |     |
    |     |                    +- chg*_b, dis* -- kadro_latch |     |
    |     | ref_ok                                   | osc    |     |
    +-----|------------------------------------------|--------+     |
          |                                          |              |
          +----------------> kadro_qual <------------+--------------+
                 rst_n, pd --> (rtl/kadro_qual.sv) --> clk, ready, osc_en -> en

kadro_core (reference, detectors, switches, capacitors and latch) is drawn
in Magic and measures 111 by 167 um (18,139 um2). The mirror kadro_mirror
is a schematic, and kadro_osc is the core with the mirror. The flow places
kadro_qual on a 60 by 60 um die of sky130_fd_sc_hd cells.

.. image:: kadro_core_layout.png
   :alt: kadro_core layout

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Block
     - Direction
     - Supply
     - Function
   * - VDDA
     - kadro_osc
     - supply
     - 
     - Analog supply, 1.62 to 1.98 V
   * - VSSA
     - kadro_osc
     - ground
     - 
     - Analog ground
   * - en
     - kadro_osc
     - input
     - VDDA
     - Enable, high to run, driven by osc_en
   * - osc
     - kadro_osc
     - output
     - VDDA
     - Free-running oscillator output, low in power-down
   * - ref_ok
     - kadro_osc
     - output
     - VDDA
     - High while current flows in the reference
   * - rst_n
     - kadro_qual
     - input
     - VCCD
     - Power-on reset of the always-on domain, low to clear
   * - pd
     - kadro_qual
     - input
     - VCCD
     - Power-down request, high to stop the oscillator
   * - osc_en
     - kadro_qual
     - output
     - VCCD
     - Enable of kadro_osc, NOT pd OR ready, low while rst_n is low
   * - clk
     - kadro_qual
     - output
     - VCCD
     - Qualified clock, osc AND ready
   * - ready
     - kadro_qual
     - output
     - VCCD
     - High from the falling edge of osc after the fourth cycle until the
       shut-down sample
   * - VCCD, VSSD
     - kadro_qual
     - supply
     - 
     - Always-on digital supply and ground, 1.62 to 1.98 V, powered in
       power-down

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - VDDA and VCCD
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Load on osc
     - 
     - one sky130_fd_sc_hd input and 20 fF of route
     - 

Every bench holds VCCD equal to VDDA. Other pairings were not run. The
locked corners are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - tt
     - typical
     - 1.8 V
     - 27 C
     - typical
   * - ss_cold
     - slow
     - 1.62 V
     - -40 C
     - high
   * - ff_hot
     - fast
     - 1.98 V
     - 85 C
     - low

Electrical characteristics
--------------------------

The locked-corner figures come from ``signoff run signoff/kadro.toml`` as
``.ci/run`` ran it on a clean clone on 2026-12-25. "Extracted core" means
kadro_core extracted from its layout (capacitance only) with the mirror and
the kit cells from their schematics. "Schematic" means every block from its
schematic. The wake rows cosimulate the qualifier's RTL through Verilator in
ngspice's d_cosim. The enumeration columns give the least, typical and
greatest value over the 135 points of ``make enumeration`` (five processes,
-40, 27 and 85 C, 1.62, 1.8 and 1.98 V, passives low, nominal and high),
recorded in ``runs/enumeration.rst``, on the extracted core. The
power-down current is enumerated at the 45 points with nominal passives,
since the passives do not move leakage.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Enumeration least / typical / greatest
     - Netlist
   * - freq_typ, frequency (kHz)
     - 95 to 105
     - 97.99
     - 
     - 
     - 
     - extracted core
   * - freq_corners, frequency (kHz)
     - 75 to 125
     - 97.99
     - 80.75
     - 122.41
     - 72.98 / 97.99 / 135.9, 45 points outside
     - extracted core
   * - freq_supply, change from 1.62 to 1.98 V (%)
     - at most 3
     - 0.42
     - 0.24
     - 1.20
     - 
     - extracted core
   * - duty, 10 mismatch samples (%)
     - 40 to 60
     - 49.79 to 50.07
     - 49.85 to 50.11
     - 49.74 to 50.04
     - 49.58 / 49.90 / 50.01
     - extracted core
   * - idd_run, running current of kadro_osc (uA)
     - at most 5
     - 2.49
     - 
     - 
     - 1.83 / 2.49 / 3.51
     - extracted core
   * - idd_pd, power-down current of kadro_osc (nA)
     - at most 100
     - 
     - 
     - 23.3
     - 0.12 / 0.21 / 78.3
     - extracted core
   * - wake_ready, enable to ready (us)
     - at most 80
     - 43.17
     - 52.34
     - 33.93
     - 30.51 / 43.17 / 58.00
     - extracted core, RTL
   * - wake_early_pulses, clk pulses before ready
     - 0
     - 0
     - 0
     - 0
     - 0 / 0 / 0
     - extracted core, RTL
   * - wake_min_phase, shortest clk phase after ready (% of period)
     - at least 40
     - 49.93
     - 49.98
     - 49.88
     - 49.57 / 49.93 / 50.00
     - extracted core, RTL
   * - ref_start, reference start-up (us)
     - at most 10
     - 1.87
     - 2.63
     - 1.03
     - 
     - schematic
   * - ref_loop, phase margin of the reference loop (deg)
     - at least 45
     - 82.6
     - 83.0
     - 82.0
     - 
     - schematic
   * - model_match, model against transistors (%)
     - at most 2
     - 1.03
     - 1.17
     - 0.90
     - 
     - model and extracted core
   * - logic_bench, failed checks
     - 0
     - 0
     - 
     - 
     - 
     - RTL and model
   * - logic_reset, unknown outputs after reset
     - 0
     - 0
     - 
     - 
     - 
     - RTL
   * - flow_violations, routing and DRC violations
     - 0
     - 0
     - 
     - 
     - 
     - kadro_qual layout
   * - flow_setup, worst setup slack (ns)
     - at least 0
     - 0
     - 
     - 
     - 
     - kadro_qual layout
   * - flow_hold, worst hold slack (ns)
     - at least 0
     - 0.233
     - 
     - 
     - 
     - kadro_qual layout

The flow rows stand in the tt column only because the flow times kadro_qual
at the kit's own Liberty corners, ss at 100 C and 1.60 V and ff at -40 C and
1.95 V, each with a 5% derate. The setup slack of 0 ns is the ready latch
borrowing at its D pin, and no endpoint violates at either corner. Timed
alone, the slow corner gives a hold slack of 0.88 ns and the fast corner
0.23 ns.

The project holds further rows of its own:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - ss_cold
     - ff_hot
     - Netlist
   * - freq_mismatch, 10 samples (kHz)
     - 95 to 105
     - 96.84 to 98.54
     - 
     - 
     - extracted core
   * - wake_stray_pulses, wake_ready_fall, wake_ready_drops
     - 0
     - 0
     - 0
     - 0
     - extracted core, RTL
   * - ref_start_stuck, start-up from the second zero-current state (us)
     - at most 10
     - 0.64
     - 0.97
     - 1.03
     - schematic
   * - ref_headroom, smallest Vds - Vdsat (V)
     - at least 0
     - 0.171
     - 0.166
     - 0.061
     - schematic
   * - ref_headroom_cold (V)
     - at least 0.15
     - 
     - 0.166
     - 
     - schematic
   * - ref_ok_early, ref_ok on a supply ramp before current flows (V)
     - at most 0.4
     - 0.130
     - 0.239
     - 0.049
     - schematic
   * - vtrip_match, detector trip against Vgs1 (mV)
     - -15 to 15
     - -0.21
     - 3.25
     - -3.23
     - schematic

kadro_core has its own configuration, ``signoff/kadro_core.toml``, which
holds zero DRC errors in KLayout and Magic, an LVS match of 114 devices and
the core's own frequency row (97.95, 80.75 and 122.41 kHz).

Wake-up and power-down
----------------------

.. image:: curves/wake.png
   :alt: pd, osc, ready and clk through a wake-up and a shut-down at tt

With rst_n high and pd falling, osc_en rises at once. The reference starts
and ref_ok rises within about 0.2 us, C1 ramps from zero, and osc rises at
the end of a full first half period. ready rises on the falling edge of osc
after the fourth rising edge, and clk follows osc from the next rising
edge. From pd low to ready takes 43.2 us at tt and at most 58.0 us over the
enumeration (sf, 1.8 V, 85 C, high passives).

When pd rises, the next falling edge of osc samples it. ready falls there,
osc_en falls with it, and the macro returns to power-down with osc low. The
last clk pulse is therefore whole, and ready is low by the second falling
edge of osc after pd rises at the latest. A pd pulse before ready clears
the count at once, and the next wake counts four fresh cycles.

The qualifier's timing assumes pd from the controller, which is clocked by
clk. pd raised before ready comes from another source. If it rises within a
gate delay of the falling edge of osc that ends the count, ready can pulse
for a gate delay while clk stays low. The gate-level sweep in
``runs/qualifier_pd_sweep.rst`` steps pd across that edge in 1 ns steps and
finds no unknown output and no short clk pulse, but its cell models have no
delays, so it shows the order of events and not the width of that window.

Beyond the locked corners
-------------------------

Without the trim, the frequency leaves 75 to 125 kHz at 45 of the 135
enumeration points. All of them pair the passive corners with the
transistor and temperature corners that move the frequency the same way.
39 points run over 125 kHz, up to 135.9 kHz at fs, 1.62 V, -40 C with low
passives, and 6 run under 75 kHz, down to 72.98 kHz at ff, 1.98 V, 85 C
with high passives. R and C at their low corners alone raise 1/(RC) by
1.32, and at their high corners lower it to 0.79, against a window of 1.67
to 1. These points wait for the resistor trim and are listed in
``signoff/pending``. Every other figure holds at every point. The
power-down current peaks at 78.3 nA at fs, 1.98 V, 85 C.

The crossings, thirty mismatch samples at each corner and the wake cases
are recorded in ``crossings.rst``. Thirty samples at tt give 96.5 to
98.9 kHz (sigma 0.61%), and 121.0 to 123.4 kHz at ff_hot, where the margin
to 125 kHz is smallest.

.. image:: curves/freq.png
   :alt: frequency against supply and temperature at tt, ss_cold and ff_hot

The curves above sweep one condition at a time and keep the passives of
each corner, so ff_hot crosses 125 kHz below 45 C (127.8 kHz at -40 C),
as the enumeration records for its low-passive points.

Stretch rows
------------

.. list-table::
   :header-rows: 1

   * - Row
     - Target
     - Figure
     - Netlist
   * - freq_temp, drift from 27 C over -40 to 85 C at tt (%)
     - at most 3
     - 2.47
     - extracted core
   * - jitter, period jitter, an estimate from .noise (% rms)
     - at most 0.1
     - 0.046
     - schematic

ngspice has no periodic noise analysis, so the jitter is the noise at the
detector input near its trip, from .noise, divided by the ramp's slope.

Supply sags
-----------

A sag of VDDA to 1.2 V for 20 us is ridden through at every corner, and
osc keeps its phases. A sag to 0.8 V collapses the reference. At tt and
ff_hot, osc and ref_ok then read low at the qualifier's inputs, ref_ok
clears ready at once, and the clk pulse that was high is cut to 19.8% (tt)
and 21.3% (ff_hot) of the period. At ss_cold both still read high, and the
clk pulse stretches over the sag. A brown-out of this depth can therefore
shorten the last clk pulse. The records are in ``crossings.rst``.

Integration
-----------

Supplies
   VDDA feeds only kadro_osc, so the running current is the macro's own.
   VCCD feeds kadro_qual and must stay up in power-down. en is driven from
   VCCD, and a VCCD below VDDA by more than a threshold would leave the
   macro's enable inverters partly on. That pairing was not run.

Clock constraint
   The flow constrains osc as a 5 us clock, a third shorter than the
   fastest enumeration point (135.9 kHz, 7.36 us). Inputs and outputs are
   budgeted at a fifth of the period. One false path crosses the ready
   latch's output and the count's clear pins, because ready lets pd clear
   the count only once ready is low and a cleared count keeps ready low.
   Clear-to-Q arcs are timed (``sta_preset_clear_arcs_enabled``), so the
   asynchronous fall of ready into clk is checked.

Model
   ``model/kadro_model.sv`` is a real-number model of kadro_osc with its
   ports. Each half period the active capacitor ramps at ICHARGE/CRAMP from
   zero to VTRIP, the detector adds DELAY at that slope (linear between
   three measured slopes), and osc toggles. ref_ok rises REF_START after
   en, and en low or a supply bit low holds osc and ref_ok low. Every
   parameter must be given, and none has a default. The model bench
   (``benches/model.py``) takes them from block runs at the corner:

   - VTRIP, the detector's trip at its own bias, from a DC sweep of
     kadro_det fed by kadro_ref and kadro_mirror;
   - ICHARGE, the charge current through the steering switch, averaged over
     the ramp from 0 to VTRIP as the time to fill a capacitor;
   - CRAMP, from the ramps of the extracted core with a known current into
     ichg, between 10% and 90% of VTRIP;
   - DELAY at three slopes, from the same core at 0.7, 1 and 1.4 times
     ICHARGE, from the trip to the edge of osc;
   - REF_START, from en to ref_ok in the same run.

   .. list-table::
      :header-rows: 1

      * - Parameter
        - tt
        - ss_cold
        - ff_hot
      * - VTRIP (V)
        - 0.6425
        - 0.7015
        - 0.5955
      * - ICHARGE (uA)
        - 0.6433
        - 0.6528
        - 0.6599
      * - CRAMP (pF)
        - 4.822
        - 5.405
        - 4.274
      * - slope (V/us)
        - 0.1334
        - 0.1208
        - 0.1544
      * - DELAY at that slope (ns)
        - 339.6
        - 458.0
        - 265.3
      * - REF_START (us)
        - 0.113
        - 0.218
        - 0.073
      * - model frequency (kHz)
        - 96.98
        - 79.80
        - 121.31
      * - transistor frequency (kHz)
        - 97.99
        - 80.75
        - 122.41

   The model runs about 1% slow at every corner, because a fresh ramp
   starts from the charge that the ichg node brings from the other
   capacitor. The logic bench (``benches/kadro_logic_tb.sv``) runs the
   qualifier's RTL around the model with the parameters of tt, through
   the wake cases and a sequence of 1,000 clk pulses.

Verification
------------

CI runs ``make test`` and ``signoff run`` on every configuration in
``signoff/``. Five planted faults are caught there: a start-up that never
fires (ref_start), a start-up that leaves the cascode bias stuck
(ref_start_stuck), detector inputs drawn at l=1 in place of N1's l=4, which
fails freq_typ (106.5 kHz) and moves the model's VTRIP 33 to 57 mV under
Vgs1 (vtrip_match), a serpentine jumper left out of the layout (LVS), and a
qualifier whose pd clears ready at once (logic_bench).

Runs outside CI are make targets, recorded in ``runs/``:

.. list-table::
   :header-rows: 1

   * - Target
     - Record
   * - ``make enumeration``
     - ``runs/enumeration.rst``
   * - ``make crossings``
     - ``runs/crossings.rst``
   * - ``make mismatch``
     - ``runs/mismatch.rst``
   * - ``make wake-cases``
     - ``runs/wake_cases.rst``
   * - ``make pd-sweep``
     - ``runs/qualifier_pd_sweep.rst``
   * - ``make curves``
     - ``curves/README.rst``

Not run:

- the mirror as a drawn cell, since it is a schematic;
- the start-up, loop and jitter benches on the extracted core, since they
  run kadro_ref alone from its schematic;
- VCCD apart from VDDA;
- the resistor trim, which is later work.

Curves
------

.. image:: curves/waves.png
   :alt: c1, c2, trip1, trip2 and osc over two periods at tt

The ramps of c1 and c2, the detector outputs and osc over two periods at
tt, on the extracted core, from ``make curves``. ``curves/README.rst``
names the run of each curve.
