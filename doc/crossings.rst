Crossings, mismatch and wake cases
==================================

The locked corners pair each process extreme with the supply, temperature
and passives that make it worst for one figure. The runs recorded here go
beyond them: the crossings that the specification's ranges allow, thirty
mismatch samples at each locked corner, the wake-up from a supply ramp
and through a VDDA sag, and the reference started in its second state.
They are too long or too many for CI, so each is a make target that runs
signoff on a configuration of its own in ``sweeps/`` and writes its
figures, misses included, to ``doc/runs/``. Every run below but the second
state simulates kadro_core extracted from its layout, with the mirror and
the kit cells from their schematics, at the default trim code 139.

.. list-table::
   :header-rows: 1

   * - Target
     - Configuration
     - Record
   * - ``make crossings``
     - ``sweeps/crossings.toml``
     - ``doc/runs/crossings.rst``
   * - ``make mismatch``
     - ``sweeps/mismatch.toml``
     - ``doc/runs/mismatch.rst``
   * - ``make wake-cases``
     - ``sweeps/wake_cases.toml``
     - ``doc/runs/wake_cases.rst``
   * - ``make second-state``
     - ``sweeps/second_state.toml``
     - ``doc/runs/second_state.rst``

Crossings
---------

Fourteen crossings run the osc, supply, pd and startup benches: slow and
cold at both supply ends, fast and hot at low supply with nominal and low
passives, sf and fs at both temperature ends, fs at typical conditions,
low passives with slow or typical transistors at -40 C, and high passives
with fast or typical transistors at 85 C.

Every transistor figure holds at every crossing. Duty stays within 50.01 to
50.02%, the frequency moves by at most 0.43% between 1.62 and 1.98 V (ss,
-40 C, low passives), the reference starts within 2.4 us, and ref_ok stays
under 0.25 V on a supply ramp until current flows. The smallest headroom of
any reference or mirror device is 0.046 V (fs, 1.98 V, 85 C), so every
device stays saturated. Power-down current peaks at 78 nA at fs, 1.98 V,
85 C, against a limit that the specification states at the fast corner
only.

Five crossings miss the untrimmed frequency window of 75 to 125 kHz, all
of them crossings of the passive corners with the temperature that moves
the frequency the same way:

.. list-table::
   :header-rows: 1

   * - Crossing
     - Frequency
   * - ss, 1.98 V, -40 C, res and cap low
     - 133.3 kHz
   * - ss, 1.62 V, -40 C, res and cap low
     - 132.7 kHz
   * - tt, 1.8 V, -40 C, res and cap low
     - 130.3 kHz
   * - tt, 1.8 V, 85 C, res and cap high
     - 74.7 kHz
   * - ff, 1.98 V, 85 C, res and cap high
     - 73.0 kHz

R and C at their low corners alone raise 1/(RC) by 1.32, and at their high
corners lower it to 0.79, against a window of 1.67 to 1. The resistor's
temperature coefficient adds about 3% at each end, and the process moves
Vtrip against Vgs1 and the detector delay by a few percent more. No
default code can hold these crossings, so they stay listed in
``signoff/pending`` with the enumeration's figures. Trimmed at 27 C and
1.8 V and moved with temperature by the tracked code, every process and
passive corner runs at 100 kHz within 0.54% over -40 to 85 C and 1.62 to
1.98 V (``runs/trim.rst``).

.. include:: runs/crossings.rst

Mismatch
--------

Thirty fixed-seed samples at each locked corner run the osc and startup
benches. Before the mirror was resized, ten samples at typical gave 94.6
to 104.0 kHz (a sigma of about 2.6%), because the 16/4 low-threshold
mirror from P1 to the charge output set Ic with a sigma of 3.0%. With P1
and the charge output at 80/16, thirty samples of the final circuit at the
default code, 139, give 95.41 to 98.62 kHz at typical (mean 97.13 kHz,
sigma 0.576 kHz, 0.59%), 78.16 to 81.24 kHz at ss_cold (sigma 0.70%) and
119.7 to 123.4 kHz at ff_hot (sigma 0.55%), from the extracted core. Duty
stays within 49.85 to 50.33%, the reference starts within 2.69 us, and the
smallest headroom is 0.163 V at ss_cold and 0.055 V at ff_hot, from the
schematic. CI keeps ten samples at each corner for duty and ten at
typical for the frequency (the row freq_mismatch).

.. include:: runs/mismatch.rst

Wake cases
----------

The supply-ramp case ramps VDDA and VCCD together from 0 V over 100 us
with pd low and rst_n held low until 105 us, then raises pd at 190 us. At
tt and ss_cold ready rises 43.3 and 52.7 us after rst_n is released, no
clk pulse passes before it, the shortest clk phase after it is 49.98% of
the settled period, and no pulse follows the shut-down.

The sag case drops VDDA from its corner value for 20 us, starting 10% into
the second clk high phase after ready, and raises pd 10 us into the sag.
A sag to 1.2 V is ridden through at every corner: osc keeps its phases,
ready falls on the first falling edge of osc after pd rises, and the
shortest clk phase is 49.5% of the period (tt).

A sag to 0.8 V is below what the reference stack needs. At tt and ff_hot
osc and ref_ok follow VDDA down and cross the input threshold of the gates
on VCCD within 0.2 ns of each other, so the clk pulse that was high ends
there. Which of the two the qualifier takes first decides what follows.
At tt ref_ok crosses first and clears the count, so the falling edge of
osc samples a cleared count and ready falls with it, 1 us into the sag.
That is the one drop of ready at tt, and the pulse ends at 19.8% of the
period. pd then rises with ready low, so osc_en falls at once, the macro
stays powered down and ready does not rise again. At ff_hot osc crosses
first, the flop takes the count and ready stays high through the sag. pd
then waits for a falling edge of osc, which comes only once VDDA has
returned: osc reads high again, one clk pulse of 14.6% of the period
passes, and ready falls at the next falling edge, 10.3 us after pd rose.
At ss_cold both still read high at 0.8 V, so the clk pulse stretches over
the sag. The qualifier cannot keep a pulse that osc itself cuts short or
restarts, so a brown-out of this depth can leave a short last clk pulse.

When VDDA returns at tt with the macro powered down, ref_ok rises with
VDDA and reads high at the qualifier for 0.6 us, from VDDA at about 0.9 V
to 1.5 V, before the sense pull-up takes it low. No current flows then.
The sense node was left low by the running reference, its pull-up gives
picoamperes under 0.9 V, and its 50 fF capacitor to VDDA lifts it by only
part of the supply's rise (``failures.rst``, "ref_ok high without current
after a sag to 0.8 V"). The event times come from the same bench run alone
with ``signoff sim sweeps/wake_cases.toml wake_sag --corner C --samples 0
--at sag_v=0.8`` at tt and at ff_hot, whose figures equal the record's.
These misses are a stated behaviour outside the supply range, not a row
of the specification.

.. include:: runs/wake_cases.rst

Second state of the reference
-----------------------------

At fs, -40 C, 1.62 V with low passives the reference has a second DC
solution near the top of the ladder, with gate2 at the supply, N2 a closed
switch, ref_ok high and Iref at 0.90 to 0.93 uA against 1.22 to 1.25 uA.
The bench (``benches/second_state.py``) runs kadro_ref, kadro_res and the
mirror from their schematics at codes 248 and 255. It steps vbp in 0.2 mV
steps with the loop through N2 broken, takes the zero of the current into
vbp where gate2 is at the supply, N2 out of saturation and ref_ok high,
and solves the operating point from there with the loop closed. A wake
from power-down at the same code gives the normal Iref. The reference
then starts at the state's own solution, every node set by ``.ic``, with en
high, for 100 us: once untouched, and once each with 60 fC into and out
of vn, a 6 uA pulse of 10 ns at 5 us from an ideal current source. Iref
has returned once it stays within 1% of normal for the last 10 us of the
record, and each time runs from 5 us.

Both kicks end the state within 13.5 us. Charge into vn raises N1's
current and pulls gate2 off the supply with ref_ok high throughout, while
charge out of vn lets ref_ok fall once for about 0.2 us as the start-up
fires. Untouched, the state ends after 49.6 us at code 248 and 56.5 us at
code 255, as the solver's error grows, with one fall of ref_ok at code
255. The state is therefore unstable, and no change to the design was
made.

.. include:: runs/second_state.rst

