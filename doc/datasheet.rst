KADRO relaxation oscillator
===========================

KADRO is a 100 kHz relaxation oscillator for SKY130 that draws about
2.5 uA. It clocks the always-on monitor controller of an optical-link
transceiver. A power-down pin stops it, and a wake-up qualifier passes the
clock only after four settled cycles, so the first clock edge that the
controller sees is a whole one. An eight-bit resistor trim is set once at
27 C and 1.8 V and stored with two fractional bits, and the controller
moves it with temperature by one formula (see Trim). Trimmed so, the
frequency stays at 100 kHz within 0.54% from -40 to 85 C and 1.62 to
1.98 V at every process and passive corner that was run; the ten mismatch
samples run at each end of the trim range stayed within 0.55% with the
temperature read 3 C off, and mismatch takes other parts beyond that
figure. Untrimmed, at its default code, the macro holds 75 to 125 kHz
at the locked corners, but not at every combination of process, passives,
supply and temperature (see Beyond the locked corners). The power-down
current is 23.3 nA at the fast corner, 1.98 V, 85 C, and at most
78 nA over the enumeration. The core is drawn and extracted, and the
current mirror is still a schematic, so the macro is not yet a hard macro
with its own layout.

Operation
---------

The oscillator is threshold-referenced. The reference forces the
gate-source voltage of an NMOS device N1 across a res_high_po resistor R,
so Iref = Vgs1/R. A low-voltage cascoded PMOS mirror copies Iref into the
charge current Ic and into the bias of two current-starved NMOS detectors
drawn like N1. Each half period one MIM capacitor ramps from zero at
Ic/C until its detector, biased at N1's current density, trips at Vgs1.
A NOR latch then swaps the capacitors, empties the one that tripped and
toggles osc. Its steering opens the charged capacitor's switch one delay
stage before it closes the empty one's, so the two never share charge. To
first order the half period is R·C and Vgs1 cancels, so
f = 1/(2RC) (Relaxation Oscillators, section 1.3). The detector adds a
delay that falls as the ramp steepens, which the model carries as td
against slope.

R is the block kadro_res: a fixed part of ten equal 0.35/68.75 segments
from vn, and an eight-bit binary ladder of 255 equal 1.41/10.27 units at its
VSS end. Bit k's section holds 2^k units and is bypassed by a 40/0.15 NMOS
switch whose gate is the pin trim\ *k*. A high bit shorts its section, so R
falls and the frequency rises with the code.

The start-up of the self-biased reference senses current rather than
pulsing, so it also restarts the reference after a supply dip. Its sense
node leaves the macro as ref_ok. With en low every node is held: the
reference and mirror are off, both capacitors are empty, the latch is
reset and osc is low.

The qualifier kadro_qual is synthesisable SystemVerilog on the always-on
supply. It holds osc_en low while rst_n is low, and raises it when pd
falls. It counts four rising edges of osc, and ready, a flop clocked on
the falling edge of osc, rises at the falling edge that follows the
fourth. clk is osc AND ready, so clk starts with a whole high phase. The
same flop samples pd, so ready falls only at a falling edge of osc and the
last clk pulse is whole. ref_ok low clears the count at once, and reaches
ready only through that sample, so a dip of the reference that the
oscillator rides through can stretch a clk pulse but never cut one.

.. code-block:: text

               VDDA                                               VCCD
                |                                                   |
    +-----------+---------------------------------------------+     |
    | kadro_osc                                               |     |
    |                                                         |     |
    |  kadro_ref ---- vbp vbc vn ----> kadro_mirror           |     |
    |  N1, N2,          |              ichg | idet1 | idet2   |     |
    |  P1, P2,       kadro_res <---------------------------------- trim0..7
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

kadro_core (reference, resistor and trim ladder, detectors, switches,
capacitors and latch) is drawn in Magic and measures 177.1 by 164.7 um
(29,169 um2), of which the ladder's array takes 65.3 by 150.5 um. The
mirror kadro_mirror is a schematic, and kadro_osc is the core with the
mirror. The flow places kadro_qual on a 60 by 60 um die of
sky130_fd_sc_hd cells.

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
   * - trim0 to trim7
     - kadro_osc
     - input
     - VCCD
     - Trim code, trim7 the most significant bit. A high bit shorts its
       ladder section, so the frequency rises with the code. The default
       code, 139 (1000 1011), is the reset value of the controller's trim
       register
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
``.ci/run`` ran it on a clean clone on 2026-12-26, at the default code 139.
"Extracted core" means kadro_core extracted from its layout (capacitance
only) with the mirror and the kit cells from their schematics. signoff
writes such a row as "met on the schematic", because the mirror is not
drawn. "Schematic" means every block from its schematic. The wake rows
cosimulate the qualifier's RTL through Verilator in ngspice's d_cosim.
The enumeration columns give the least, typical and greatest value over the
135 points of ``make enumeration`` (five processes, -40, 27 and 85 C, 1.62,
1.8 and 1.98 V, passives low, nominal and high), recorded in
``runs/enumeration.rst``, on the extracted core at the default code. The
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
     - 97.30
     - 
     - 
     - 
     - extracted core
   * - freq_corners, frequency (kHz)
     - 75 to 125
     - 97.30
     - 79.92
     - 121.95
     - 72.98 / 97.30 / 133.27, 45 points outside
     - extracted core
   * - freq_supply, change from 1.62 to 1.98 V (%)
     - at most 3
     - 0.21
     - 0.39
     - 0.04
     - 
     - extracted core
   * - duty, 10 mismatch samples (%)
     - 40 to 60
     - 49.85 to 50.31
     - 49.86 to 50.28
     - 49.85 to 50.33
     - 50.01 / 50.02 / 50.03
     - extracted core
   * - idd_run, running current of kadro_osc (uA)
     - at most 5
     - 2.49
     - 
     - 
     - 1.84 / 2.49 / 3.48
     - extracted core
   * - idd_pd, power-down current of kadro_osc (nA)
     - at most 100
     - 
     - 
     - 23.3
     - 0.12 / 0.21 / 78.26
     - extracted core
   * - wake_ready, enable to ready (us)
     - at most 80
     - 43.32
     - 52.75
     - 33.96
     - 31.32 / 43.32 / 57.86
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
     - 46.61
     - 47.94
     - 44.92
     - 44.92 / 46.61 / 47.94
     - extracted core, RTL
   * - ref_start, reference start-up (us)
     - at most 10
     - 1.77
     - 2.51
     - 0.90
     - 
     - schematic
   * - ref_loop, phase margin of the reference loop (deg)
     - at least 45
     - 82.5
     - 83.1
     - 81.8
     - 
     - schematic
   * - model_match, model against transistors (%)
     - at most 2
     - 0.051
     - 0.032
     - 0.096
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
     - 1497.17
     - 
     - 
     - 
     - kadro_qual layout
   * - flow_hold, worst hold slack (ns)
     - at least 0
     - 0.234
     - 
     - 
     - 
     - kadro_qual layout

The flow rows stand in the tt column only because the flow times kadro_qual
at the kit's own Liberty corners, ss at 100 C and 1.60 V and ff at -40 C and
1.95 V, each with a 5% derate. The worst setup path is ready to the osc_en
output against its output budget. Hold is timed at the kit's fastest
Liberty, 1.95 V, while VCCD reaches 1.98 V.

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
     - 96.77 to 98.03
     - 
     - 
     - extracted core
   * - supply_window_min and supply_window_max, frequency at 1.62 and
       1.98 V (kHz)
     - 75 to 125
     - 97.16 to 97.37
     - 79.92 to 80.23
     - 121.90 to 121.95
     - extracted core
   * - supply_window_max_mismatch, 10 samples (kHz)
     - at most 125
     - 
     - 
     - 121.34 to 122.64
     - extracted core
   * - wake_stray_pulses, wake_ready_fall, wake_ready_drops
     - 0
     - 0
     - 0
     - 0
     - extracted core, RTL
   * - ref_start_stuck, start-up from the second zero-current state (us)
     - at most 10
     - 0.54
     - 0.97
     - 0.90
     - schematic
   * - ref_headroom, smallest Vds - Vdsat (V)
     - at least 0
     - 0.171
     - 0.168
     - 0.061
     - schematic
   * - ref_headroom_cold (V)
     - at least 0.15
     - 
     - 0.168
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
     - 0.48
     - 3.50
     - -2.97
     - schematic
   * - model_trim_match, model at its own trimmed code (%)
     - at most 2
     - 0.022
     - 0.060
     - 0.138
     - model and extracted core
   * - ladder_step_min and ladder_step_max, each step over the mean step,
       10 samples
     - 0.5 to 1.5
     - 0.880 to 1.247
     - 0.874 to 1.243
     - 0.902 to 1.267
     - schematic
   * - trim_error, trimmed at 27 C, 1.8 V (%)
     - at most 0.5
     - 0.148 (code 150)
     - 0.110 (code 221)
     - 0.056 (code 40)
     - extracted core
   * - trim_supply, trimmed, 1.62 to 1.98 V at 27 C (%)
     - at most 1
     - 0.218
     - 0.295
     - 0.085
     - extracted core
   * - trim_temp, tracked code at -40, 27 and 85 C, the corner's supply
       (%, worst of the three against 100 kHz)
     - at most 1
     - 0.184 (codes 141 to 159)
     - 0.295 (codes 215 to 229)
     - 0.210 (codes 30 to 52)
     - extracted core
   * - trim_temp_untracked, the 27 C code alone, printed as a stretch row
       (%)
     - at most 1
     - 2.42, missed
     - 2.72, missed
     - 2.65, missed
     - extracted core
   * - codestep_ref_ok, falls of ref_ok when the code steps
     - 0
     - 0
     - 0
     - 0
     - extracted core
   * - codestep_min_phase, shortest phase over the new period (%)
     - at least 40
     - 39.45, missed
     - 40.51
     - 38.36, missed
     - extracted core
   * - codestep_clocked_ref_ok, falls of ref_ok when the code is written
       just after a rising edge of osc
     - 0
     - 0
     - 0
     - 0
     - extracted core
   * - codestep_clocked_min_phase, shortest phase over the new period from
       the one that holds that write (%)
     - at least 40
     - 46.45
     - 47.94
     - 44.97
     - extracted core

The two codestep_min_phase misses stand in ``signoff/pending``: a mid-phase
step from the default code to all zeros lengthens the period 1.35 times,
and the phase that it lands in has run part of its ramp at the old slope,
with the mirror's lag on top (see Trim). The controller writes on the
rising edge of clk, which the codestep_clocked rows hold. The trim rows
trim at 27 C and 1.8 V at the process and passives of each corner;
trim_temp then runs the tracked code at -40 and 85 C at the corner's own
supply. trim_temp_untracked is the same run with the 27 C code alone, a
stretch row that prints the error that tracking removes.

kadro_core has its own configuration, ``signoff/kadro_core.toml``, which
holds zero DRC errors in KLayout and Magic, an LVS match of 377 devices
and the core's own frequency row (97.30, 79.92 and
121.95 kHz), in the same CI run.

Trim
----

.. image:: curves/code.png
   :alt: frequency against trim code at tt, ss_cold and ff_hot

This curve is drawn by ``make curves`` from the freq bench
(``plots/freq.sp``) of ``plots/curves.toml`` at ten codes, on the
extracted core.

The ladder bench (``benches/ladder.sp``) biases kadro_res with the
reference and reads R = vn / I at all 256 codes in one DC sweep. At tt, R
runs from 1367.7 kohm at code 0 to 693.8 kohm at code 255 in
steps of 2.643 kohm, 0.38% of R at code 255, and is
1000.3 kohm at the default code. That is 1.41 to 0.71 of the R that gives
100 kHz at tt, so the temperature-tracked code keeps room at both ends.
Over ten mismatch samples at each locked corner every step lies within
0.874 to 1.267 of the mean step, against 0.5 to 1.5. The steps are largest
at the major carries, where the closed switches change most.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - R at code 0 (kohm)
     - 1367.7
     - 1483.2
     - 1230.2
   * - R at code 255 (kohm)
     - 693.8
     - 742.5
     - 632.4
   * - mean step (kohm)
     - 2.643
     - 2.905
     - 2.344
   * - R at the default code, 139 (kohm)
     - 1000.3
     - 1079.4
     - 904.4

A production trim is one code, chosen at 27 C and 1.8 V with a reference
clock, as the trim bench (``benches/trim.py``) does it:

#. Wake the macro with the default code and measure its frequency.
#. Take the code whose R, from the ladder's known R(code), is R at the
   default code times that frequency over 100 kHz, and measure it and its
   two neighbours in one batch.
#. While no two neighbouring codes bracket 100 kHz, measure the pair that a
   secant in log f against log R through the nearest measured codes
   predicts, up to four batches in all. A part that runs above 100 kHz at
   code 0 keeps 0, and one that runs below it at code 255 keeps 255. A
   part that finds no bracket in four batches fails.
#. Interpolate between the bracketing pair and round half up to a quarter
   of a code. Store that code27, ten bits with two fractional ones, in
   non-volatile memory.

At tt the trim bench runs 10 oscillator runs in 3 batches.

Temperature-tracked code
~~~~~~~~~~~~~~~~~~~~~~~~

R rises with temperature (the kit's res_high_po body by about 500 ppm/C,
its heads not at all), and the detector delay takes back only about a
fifth of it, so a code set at 27 C drifts by up to 2.84% over -40 to
85 C. The monitor controller reads the module's temperature for its own
diagnostics, and moves the code with it. From code27 and the temperature T
it computes

.. code-block:: text

   code(T) = saturate(round(code27 - (N0 - code27) d(T, code27)), 0, 255)

where R(code) is R0 + (255 - code) Ru, so N0 = R0/Ru + 255, and d is the
relative change of R that gives the frequency of 27 C back at T. d is
fitted over the 15 process and passive combinations, each at its own
code27, from oscillator runs at codes 0, 139 and 255 at -40, -10, 27, 55
and 85 C and 1.8 V (``make tracking``, ``runs/tracking_fit.rst``, extracted
core). With t = T - 27 and q = 4 code27,

.. code-block:: text

   d(T, q) = (K10 t + K11 t q + K20 t^2 + K21 t^2 q) / 2^40

The constants are defined once, in ``kadro/tracking.toml``, which the
benches read:

.. list-table::
   :header-rows: 1

   * - Constant
     - Value
     - Meaning
   * - N0Q
     - 2070
     - 4·N0, N0 = 517.5 codes
   * - K10
     - -426822547
     - t term, 2^-40 per degree C
   * - K11
     - -11855
     - t·q term, 2^-40 per degree C and quarter code
   * - K20
     - -1163323
     - t² term, 2^-40 per degree C squared
   * - K21
     - 74
     - t²·q term, 2^-40 per degree C squared and quarter code
   * - T range
     - -40 to 85
     - degrees C, to which a reading is held
   * - scale
     - 2^40
     - of D, with q in quarter codes

The controller evaluates the formula in signed 64-bit integers, with the
temperature in whole degrees C:

.. code-block:: text

   T = min(max(T, -40), 85)                  -- readings outside are held
   t = T - 27
   D = K10*t + K11*t*q + K20*t*t + K21*t*t*q
   N = q * 2^40 - (N0Q - q) * D               -- N0Q = 4 N0 = 2070
   code = (N + 2^41) >> 42                    -- 0 where N + 2^41 < 0
   code = min(code, 255)

The shift rounds half a code up, for negative values too, so the result is
rounded once. Every intermediate value stays under 2^52 in magnitude. The
code is saturated at 0 and 255. The correction stays inside the ladder
over -40 to 85 C for code27 from 10.5 to 248.25 (``runs/tracking_fit.rst``). A part whose code27 lies
outside that span loses part of its correction at the cold end (low
code27) or the hot end (high code27).

The controller writes code(T) into the trim register on the rising edge of
clk, each time it reads the temperature. One degree moves the code by at
most about 0.3 of a code, so each such write changes the period by well
under 1%.

Trimmed accuracy
~~~~~~~~~~~~~~~~

``make trim`` (``runs/trim.rst``, extracted core) trims each of the 15
process and passive combinations at 27 C and 1.8 V as above, then runs the
tracked code and the 27 C code alone at the nine points of -40, 27 and
85 C and 1.62, 1.8 and 1.98 V, and the tracked code again with the
temperature read 3 C low and 3 C high. It also trims ten mismatch samples
at both ends of the range (ff with high passives and fs with low
passives).

.. list-table::
   :header-rows: 1

   * - Condition
     - Worst error against 100 kHz
     - Where
   * - 27 C, 1.8 V, 15 corners
     - 0.18%
     - sf with res and cap high
   * - 27 C, 1.8 V, ten samples at each end
     - 0.21%
     - ff with res and cap high, sample 3
   * - 27 C, 1.62 to 1.98 V
     - 0.30%
     - ss with res and cap high
   * - -40 to 85 C, 1.62 to 1.98 V, tracked code
     - +0.54%
     - sf with nominal passives, -40 C
   * - the same, ten samples at each end
     - -0.44%
     - ff with res and cap high, sample 5
   * - the same, temperature read 3 C low or high
     - +0.54%, and -0.55% over the ten samples
     - sf with nominal passives; fs with res and cap low, sample 5
   * - -40 to 85 C, 1.62 to 1.98 V, 27 C code alone
     - -2.84%
     - fs with res and cap high, 85 C

The worst error over the three supplies at each temperature, for each
corner (``runs/trim_temperature.rst``), with the tracked code and with the
27 C code alone:

.. list-table::
   :header-rows: 1

   * - Process, passives
     - code27
     - -40 C, tracked
     - -40 C, 27 C code
     - 27 C
     - 85 C, tracked
     - 85 C, 27 C code
   * - tt, low
     - 31.25
     - -0.25
     - +2.11
     - -0.19
     - -0.04
     - -2.67
   * - tt, nominal
     - 149.5
     - -0.39
     - +2.35
     - +0.22
     - -0.08
     - -2.48
   * - tt, high
     - 228.5
     - -0.36
     - +2.38
     - +0.20
     - -0.15
     - -2.52
   * - ss, low
     - 23.5
     - +0.23
     - +2.44
     - +0.18
     - +0.07
     - -2.47
   * - ss, nominal
     - 142
     - +0.29
     - +2.41
     - -0.18
     - +0.23
     - -2.58
   * - ss, high
     - 221.25
     - +0.32
     - +2.35
     - -0.30
     - +0.14
     - -2.72
   * - ff, low
     - 39.75
     - -0.16
     - +2.16
     - +0.09
     - -0.24
     - -2.68
   * - ff, nominal
     - 157.5
     - -0.20
     - +2.24
     - +0.15
     - -0.20
     - -2.62
   * - ff, high
     - 236.5
     - -0.37
     - +2.32
     - +0.20
     - -0.18
     - -2.58
   * - sf, low
     - 38.25
     - +0.43
     - +2.48
     - -0.22
     - +0.13
     - -2.62
   * - sf, nominal
     - 154.5
     - +0.54
     - +2.70
     - +0.21
     - +0.07
     - -2.48
   * - sf, high
     - 232.5
     - +0.40
     - +2.81
     - +0.28
     - +0.08
     - -2.46
   * - fs, low
     - 25.25
     - -0.28
     - +2.04
     - -0.18
     - -0.23
     - -2.83
   * - fs, nominal
     - 145
     - -0.34
     - +2.10
     - -0.13
     - -0.13
     - -2.77
   * - fs, high
     - 225.25
     - -0.31
     - +2.05
     - -0.21
     - -0.16
     - -2.84

.. image:: curves/trim.png
   :alt: trimmed error against temperature at tt, ss_cold and ff_hot, with and without the tracked code

This curve is drawn by ``make curves`` from the tracked bench
(``benches/trim.py --curve``) of ``plots/curves.toml``, on the extracted
core: each locked corner trimmed at 27 C and 1.8 V, then run from -40 to
85 C at its own supply.

The plan's budget of 1% set 0.25% for quantisation, 0.25% for the supply at
ff, 85 C, 0.35% for the spread of the coefficient and 0.14% for a reading
3 C off. Measured, the single rounding of code27 leaves at most 0.21% at
the trim point, the supply adds at most 0.30% less that at 27 C, the fit
leaves 0.295% against the runs it was fitted on (``runs/tracking_fit.rst``),
and a reading 3 C off adds at most 0.27% to a part's worst point (ff with
nominal passives, -0.20% to -0.47%), since 3 C moves the code by about one
step. These terms do not fall on the same point, and the worst point of
the runs made is 0.55%, and a part under mismatch can go beyond it. The
codes that the tracked code reaches run from 13 to 244, and code27 from 23.5 to 236.5,
inside the span over which the correction holds.

Writing the code while the macro runs
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Write the trim code on the rising edge of clk, or lengthen the period by at
most 25% in one write. A write on the rising edge of clk lands at the start
of a high phase, and the phase that holds it runs almost wholly at the new
current. The code-step bench writes from the default code to all zeros and
to all ones through a kit flop clocked by osc, a few nanoseconds after its
rising edge. Every phase from the one that holds the write onward stays
at 46.45% (tt), 47.94% (ss_cold) and 44.97% (ff_hot) of the new period or
more, and ref_ok stays high (CI). In the wake bench the
trim register on clk writes all zeros on the second rising edge of clk
after ready, and every clk phase stays at 46.61% (tt), 47.94% (ss_cold) and 44.92%
(ff_hot) or more of its own settled period (CI).

Written at any other moment, the phase that holds the write has run part
of its ramp at the old slope. From the default code to all zeros the
period lengthens about 1.35 times, and a write in mid-phase leaves that
phase at 39.45% (tt), 40.51% (ss_cold) and 38.36% (ff_hot) of the new period (code-step bench), and one at 90% of a
high phase 36.56 to 36.87% (``make codestep-late``, ``runs/codestep_late.rst``). An
ideal current source would still leave about 38% for the late write, so no
mirror keeps 40% for every moment of such a write. The row
codestep_min_phase stays in ``signoff/pending`` for that reason.

Default code
~~~~~~~~~~~~

The untrimmed default code is not the code for 100 kHz at tt. Untrimmed,
two rows close the window: freq_mismatch holds tt at 95 kHz or more under
mismatch, and supply_window_max holds ff, 85 C with low passives at
125 kHz or less, where the frequency stands 1.253 times tt. The default
code, 139, puts tt at 97.30 kHz and ff, 85 C at 1.62 V at 121.95 kHz (CI).
Over ten mismatch samples in CI, tt runs 96.77 to 98.03 kHz
(freq_mismatch) and ff, 85 C at 1.62 V 121.34 to 122.64 kHz
(supply_window_max_mismatch). With the part-to-part sigma of ``make
mismatch`` (0.59% at tt, 0.55% at ff_hot), 139 leaves tt 4.0 sigma above
95 kHz (3.7 sigma from the thirty samples' mean, 97.13 kHz) and ff, 85 C
at 1.62 V 4.6 sigma under 125 kHz, taking ff_hot's sigma at 1.8 V for
1.62 V. A trimmed part runs at 100 kHz.

Wake-up and power-down
----------------------

.. image:: curves/wake.png
   :alt: pd, osc, ready and clk through a wake-up and a shut-down at tt

This curve is drawn by ``make curves`` from the wake bench
(``benches/wake.sp``) of ``plots/curves.toml`` at tt, on the extracted
core with the qualifier's RTL cosimulated.

With rst_n high and pd falling, osc_en rises at once. The reference starts
and ref_ok rises within about 0.2 us, C1 ramps from zero, and osc rises at
the end of a full first half period. ready rises on the falling edge of osc
after the fourth rising edge, and clk follows osc from the next rising
edge. From pd low to ready takes 43.32 us at tt and at most 57.9 us over
the enumeration (sf, 1.8 V, 85 C with res and cap high).

When pd rises, the next falling edge of osc samples it. ready falls there,
osc_en falls with it, and the macro returns to power-down with osc low. The
last clk pulse is therefore whole, and ready is low by the second falling
edge of osc after pd rises at the latest. A pd pulse before ready clears
the count at once, and the next wake counts four fresh cycles.

ref_ok low clears the count at once. ready falls at the next falling edge
of osc, and the count starts again when ref_ok returns, so a dip that the
oscillator rides through costs four cycles of clk and cuts no pulse. An
oscillator that has stopped, high or low, gives no falling edge: ready,
and with it osc_en, then hold until rst_n, so a stopped macro cannot be
powered down by pd alone. No supply inside the operating range stops it.

The qualifier's timing assumes pd from the controller, which is clocked by
clk. pd raised before ready comes from another source. If it rises at the
falling edge of osc that ends the count, the ready flop may take the count
before pd: ready then rises, one whole clk pulse follows, and the next
falling edge takes pd. The flop can also go metastable there. The
gate-level sweep in
``runs/qualifier_pd_sweep.rst`` steps pd across that edge in 1 ns steps and
finds no unknown output and no short clk pulse, but its cell models have no
delays, so it shows the order of events and not the width of that window.

Beyond the locked corners
-------------------------

At the default code the frequency leaves 75 to 125 kHz at 45 of the 135
enumeration points (``make enumeration``, ``runs/enumeration.rst``,
extracted core). All of them pair the passive corners with the transistor
and temperature corners that move the frequency the same way. 36 points
run over 125 kHz, up to 133.27 kHz at ss, 1.98 V, -40 C with res and cap
low, and 9 run under 75 kHz, down to 72.98 kHz at ff, 1.62 V, 85 C with
res and cap high. R and C at their low corners alone raise 1/(RC) by
1.32, and at their high corners lower it to 0.79, a span of 1.68 to 1
against a window of 1.67 to 1, so no default code can centre them. They
stand in ``signoff/pending``. Trimmed, every one of the 15 process and
passive combinations runs at 100 kHz within 0.54% over the operating
range (see Trim). Every other figure holds at every point. The power-down
current peaks at 78.3 nA at fs, 1.98 V, 85 C.

The crossings, thirty mismatch samples at each corner and the wake cases
are recorded in ``crossings.rst`` and ``runs/``. Thirty samples at the
default code give 95.41 to 98.62 kHz at tt (sigma 0.59%) and 119.7 to
123.4 kHz at ff_hot (sigma 0.55%), extracted core (``make mismatch``,
``runs/mismatch.rst``).

.. image:: curves/freq.png
   :alt: frequency against supply and temperature at tt, ss_cold and ff_hot

This curve is drawn by ``make curves`` from the freq bench
(``plots/freq.sp``) of ``plots/curves.toml``, on the extracted core.

The curves above sweep one condition at a time and keep the passives of
each corner, so ff_hot crosses 125 kHz when it is cold, as the enumeration
records for its low-passive points.

Detector delay
--------------

The delay estimate of Relaxation Oscillators, section 1.3.1, eq. (30),
assumes the detector's drain is pulled by its whole transconductance. The
current-starved detector has zero net current at its trip, and its drain,
about 55 fF with the drains of the 64 um detector-bias cascodes, moves only
as the ramp overdrives it. The model bench measures the delay from the
trip to the edge of osc at the running slope. ``make detector-delay``
runs that bench at each locked corner and computes eq. (30) from the
same run's figures (``runs/detector_delay.rst``), with kadro_core
extracted for the delay and the frequency:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - eq. (30) with a 25 fF node, share of the period (%)
     - 1.98
     - 1.43
     - 2.60
   * - eq. (30) with a 55 fF node (%)
     - 2.93
     - 2.12
     - 3.85
   * - measured td, each half period (ns)
     - 333
     - 455
     - 264
   * - measured 2 td over the period (%)
     - 6.48
     - 7.27
     - 6.44

Eq. (30) is taken with k = 0.7, Vth at the detector's trip and Id at
Iref = Vgs1/R, which the detector bias copies, both at the default code,
with the corner's supply and temperature and the transistor frequency.
Unlike the estimate, the measured delay grows at cold, where it
offsets part of R's temperature coefficient, so the detector is judged on
the untrimmed window, the supply change and the drift rather than on its
delay.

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
     - 2.57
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
osc keeps its phases (49.5% at worst, tt). In each sag case pd rises
10 us into the sag, so the case ends in a shut-down. A sag to 0.8 V
collapses the reference. At tt and ff_hot, osc and ref_ok fall with VDDA
and read low at the qualifier's inputs within 0.2 ns of each other, so
the clk pulse that was high ends there. At tt ref_ok comes first, so
ready falls with that edge of osc and the pulse ends at 19.8% of the
period. pd then powers the macro down with ready low, so ready does not
rise again. At ff_hot osc
comes first and ready stays high through the sag. Its shut-down waits for
the return of VDDA, when osc runs again for one clk pulse of 14.6% of the
period before the next falling edge takes pd. At ss_cold both still read
high, and the clk pulse stretches over the sag. A brown-out of this depth
can therefore leave a short last clk pulse, which no qualifier can keep
whole when osc itself falls. At tt, as VDDA returns with the macro
powered down, ref_ok reads high for 0.6 us with no current, from VDDA at
about 0.9 to 1.5 V. The record is ``runs/wake_cases.rst``, from ``make
wake-cases``, and ``crossings.rst`` gives the order of events from the
same bench at tt and ff_hot.

Integration
-----------

Supplies
   VDDA feeds only kadro_osc, so the running current is the macro's own.
   VCCD feeds kadro_qual and the trim register and must stay up in
   power-down. en and the trim pins are driven from VCCD. The trim
   switches sit at the VSS end of the ladder, under about 0.35 V, so they
   have at least 1.2 V of gate drive whatever VDDA is. A VCCD below VDDA
   by more than a threshold would leave the macro's enable inverters
   partly on. That pairing was not run.

Trim register
   Eight bits, reset to 139, on VCCD and clocked by clk. After the first
   wake the controller writes code(T) from the stored code27 and the
   temperature it reads, and writes it again on the rising edge of clk each
   time it reads a new temperature (see Trim).

Clock constraint
   The flow constrains osc as a 5 us clock: the fastest oscillator at any
   code is code 255 at ss, 1.98 V, -40 C with low passives, 191.7 kHz
   (5.22 us) with the core extracted (``make fastest``,
   ``runs/fastest.rst``). Inputs and outputs are budgeted at
   a fifth of the period. rst_n and ref_ok are asynchronous, so the SDC
   sets false paths from them: osc is held still while rst_n is low and
   when ref_ok rises, and a fall of ref_ok reaches ready only through a
   falling edge of osc. Clear-to-Q arcs are timed
   (``sta_preset_clear_arcs_enabled``).

Model
   ``model/kadro_model.sv`` is a real-number model of kadro_osc with its
   ports, trim[7:0] among them. For a code it computes

   - R = R_OPEN − Σ trim[k]·R_BITk,
   - Vgs1 = VGS1_OPEN + VGS1_SWING·ln(R_OPEN/R), and Vtrip = VTRIP_OPEN +
     Vgs1 − VGS1_OPEN, since the detectors copy N1's density,
   - Ic = MIRROR·Vgs1/R and the slope Ic/CRAMP,
   - T/2 = CRAMP·(Vtrip − STEP)/Ic + DELAY, with STEP and DELAY linear in
     the slope between three measured slopes.

   A code change mid-ramp changes Ic and Vtrip at once. ref_ok rises
   REF_START after en, and en low or a supply bit low holds osc and ref_ok
   low. Every parameter must be given, and none has a default. The model
   bench (``benches/model.py``) takes them from block runs at the corner:

   - R_OPEN and R_BITk from a least-squares fit of R over all 256 codes,
     biased by the reference at each code's own Iref, and VGS1_OPEN and
     VGS1_SWING from vn in the same run;
   - VTRIP_OPEN from the detector's trip at its own bias at the default
     code;
   - SLOPE, STEP and DELAY at codes 0, 139 and 255, from the macro itself
     (the real mirror into the extracted core): the slope over 10 to 90%
     of the trip, the start step as the ramp's line taken back to the edge
     that began it, and the delay from the trip to the edge of osc;
   - MIRROR and CRAMP from the charge current and the slope at the default
     code, and REF_START from en to ref_ok.

   .. list-table::
      :header-rows: 1

      * - Figure
        - tt
        - ss_cold
        - ff_hot
      * - model frequency at code 139 (kHz)
        - 97.35
        - 79.94
        - 122.07
      * - transistor frequency at code 139 (kHz)
        - 97.30
        - 79.92
        - 121.95
      * - code the model trims to
        - 149
        - 215
        - 54
      * - model at that code (kHz)
        - 99.90
        - 99.85
        - 100.07
      * - transistors at that code (kHz)
        - 99.88
        - 99.91
        - 100.21
      * - charge current at code 139 (uA)
        - 0.6462
        - 0.6553
        - 0.6640
      * - CRAMP (pF)
        - 4.822
        - 5.405
        - 4.274

   ``make model-extremes`` (``runs/model_extremes.rst``) runs the model
   bench at the two frequency extremes of the enumeration. The logic bench
   (``benches/kadro_logic_tb.sv``) runs the qualifier's RTL around the
   model with the parameters of tt, through the wake cases, two ref_ok
   dips and a sequence of 1,000 clk pulses.

Verification
------------

CI runs ``make test`` and ``signoff run`` on every configuration in
``signoff/``. Six planted faults are caught there: a start-up that never
fires (ref_start), a start-up that leaves the cascode bias stuck
(ref_start_stuck), detector inputs drawn at l=1 in place of N1's l=4,
which fails freq_typ and moves the model's trip under Vgs1 (vtrip_match),
the switches of trim bits 6 and 7 swapped (ladder_step_max), a serpentine
jumper left out of the layout (LVS), and a qualifier whose pd clears ready
at once (logic_bench).

Runs outside CI are make targets, recorded in ``runs/``:

.. list-table::
   :header-rows: 1

   * - Target
     - Record
   * - ``make enumeration``
     - ``runs/enumeration.rst``
   * - ``make tracking``
     - ``runs/tracking.rst``, ``runs/tracking_fit.rst`` and the constants
       ``kadro/tracking.toml``
   * - ``make trim``
     - ``runs/trim.rst``, ``runs/trim_temperature.rst``
   * - ``make model-extremes``
     - ``runs/model_extremes.rst``
   * - ``make crossings``
     - ``runs/crossings.rst``
   * - ``make mismatch``
     - ``runs/mismatch.rst``
   * - ``make wake-cases``
     - ``runs/wake_cases.rst``
   * - ``make supply-term``
     - ``runs/supply_term.rst``
   * - ``make codestep-late``
     - ``runs/codestep_late.rst``
   * - ``make fastest``
     - ``runs/fastest.rst``
   * - ``make detector-delay``
     - ``runs/detector_delay.rst``
   * - ``make second-state``
     - ``runs/second_state.rst``
   * - ``make pd-sweep``
     - ``runs/qualifier_pd_sweep.rst``
   * - ``make curves``
     - ``curves/README.rst``

Not run:

- the mirror as a drawn cell, since it is a schematic;
- the start-up, loop and jitter benches on the extracted core, since they
  run kadro_ref and kadro_res alone from their schematics;
- the ladder bench on the extracted core, since it is a DC run of
  kadro_res and extraction adds only capacitance;
- VCCD apart from VDDA;
- a code write at other places in a phase than just after its rising edge,
  its middle and 90% of it;
- the tracked code under a temperature that changes while the macro runs,
  since every trim run holds one temperature;
- the trim's frequency measurement with a tester's resolution, since the
  benches take the frequency from simulated edges.

Curves
------

.. image:: curves/waves.png
   :alt: c1, c2, trip1, trip2 and osc over two periods at tt

The ramps of c1 and c2, the detector outputs and osc over two periods at
tt. This curve is drawn by ``make curves`` from the waves bench
(``plots/waves.sp``) of ``plots/curves.toml``, on the extracted core.
``curves/README.rst`` gives the content and corners of each curve.
