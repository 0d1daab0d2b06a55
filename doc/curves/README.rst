Curves
======

The curves are drawn by ``make curves``, which runs ``signoff sim
plots/curves.toml waves freq wake tracked`` into ``build/curves`` and then
``plots/curves.py``, which reads that run's records and figures and refuses a
missing or garbled one. kadro_core is simulated extracted from its layout
(capacitance only), and the mirror and the kit cells from their schematics,
which is what "extracted core" means below. Every run but the code sweep is
at the default trim code, 139. The wake-up run cosimulates the
qualifier's RTL through Verilator in ngspice's d_cosim.

.. list-table::
   :header-rows: 1

   * - Figure
     - Content
     - Bench
     - Corner
     - Netlist
   * - ``waves.png``
     - c1 and c2 (``xdut.xcore.c1``, ``xdut.xcore.c2``), trip1 and trip2, and osc over the last two
       periods of a 61 us run
     - ``waves`` (``plots/waves.sp``)
     - tt
     - extracted core
   * - ``freq.png``
     - Frequency against supply, 1.62 to 1.98 V in steps of 60 mV with both supplies swept together, and
       against temperature at -40, -20, 0, 27, 45, 65 and 85 C
     - ``freq`` (``plots/freq.sp``)
     - tt, ss_cold, ff_hot
     - extracted core
   * - ``code.png``
     - Frequency against trim code at codes 0, 32, 64, 96, 128, 139, 160, 192, 224 and 255, each corner at its
       own supply and temperature
     - ``freq`` (``plots/freq.sp``)
     - tt, ss_cold, ff_hot
     - extracted core
   * - ``trim.png``
     - Error against 100 kHz from -40 to 85 C in seven steps, each corner at its own supply, trimmed at 27 C and
       1.8 V, with the temperature-tracked code and with the 27 C code alone
     - ``tracked`` (``benches/trim.py --curve``)
     - tt, ss_cold, ff_hot
     - extracted core
   * - ``wake.png``
     - pd, osc, ready and clk through a wake-up and a shut-down
     - ``wake`` (``benches/wake.sp``)
     - tt
     - extracted core, qualifier RTL
   * - ``../kadro_core_layout.png``
     - The drawn core, from ``make layout-plot``
     - none
     - none
     - layout

The corners are those of ``signoff/kadro.limits.toml``: tt is the typical
process at 1.8 V and 27 C; ss_cold is the slow process at 1.62 V and -40 C with
high resistors and capacitors; ff_hot is the fast process at 1.98 V and 85 C
with low resistors and capacitors. Each sweep of ``freq.png`` moves one
condition and keeps the other two and the passives of its corner, so the
temperature curve of ss_cold is at 1.62 V and that of ff_hot at 1.98 V. The
dashed lines are the untrimmed limits, 75 and 125 kHz. ff_hot lies above
125 kHz at 27 C and colder (125.3 kHz at 27 C, 127.8 kHz at -40 C), as the enumeration in
``doc/runs/enumeration.rst`` also records for the low passives. In
``code.png`` the dashed line is 100 kHz.
