# KADRO

KADRO is a 100 kHz relaxation oscillator for SKY130 that draws a few
microamperes, built to become a hard macro: its core is drawn and extracted,
while its current mirror is still a schematic, so the macro kadro_osc stands in
`signoff/pending` until it is drawn whole. It clocks the always-on monitor
controller of an optical-link transceiver, so it has a power-down pin and a
wake-up qualifier that passes the clock only once it has settled. It runs from
1.62 to 1.98 V and from -40 to 85 C. An eight-bit resistor trim is set once at
27 C and 1.8 V, stored with two fractional bits, and moved with temperature by
the controller through one published formula. Trimmed so, it runs at 100 kHz
within 0.54% over the whole range of temperature and supply at every process
and passive corner run; the ten mismatch samples run at each end of the trim
range stayed within 0.55% with the temperature read 3 C off, and mismatch
takes other parts beyond that figure (`make trim`, extracted core).
The 27 C code alone leaves up to 2.84%.

The oscillator is threshold-referenced. The reference forces the gate-source
voltage of an NMOS device N1 across a res_high_po resistor R, so Iref = Vgs1/R.
A low-voltage cascoded PMOS mirror copies Iref into the charge current and into
the bias of two current-starved NMOS detectors drawn like N1. Each half period
one MIM capacitor ramps from zero until its detector trips near Vgs1, and a NOR
latch swaps the capacitors, so to first order f = 1/(2RC) and Vgs1 cancels
(Relaxation Oscillators, section 1.3). R is a fixed part and a binary ladder of
255 equal units at its VSS end, each section shorted by an NMOS switch whose
gate is a trim pin, so the frequency rises with the code.

```
            VDDA                                                  VCCD
             |                                                      |
 +-----------+------------------------------------------------+     |
 | kadro_osc                                                  |     |
 |                                                            |     |
 |  kadro_ref ---- vbp vbc vn ----> kadro_mirror              |     |
 |  N1, N2,          |              ichg | idet1 | idet2      |     |
 |  P1, P2,       kadro_res <------------------------------------- trim0..7
 |  start-up      kadro_switch <--- ichg   kadro_det  kadro_det     |
 |     |          c1 | c2 ^                 (c1)       (c2)   |     |
 |     |          kadro_cap |               trip1      trip2  |     |
 |     |                    |                  \        /     |     |
 |     |                    +- chg*_b, dis* -- kadro_latch    |     |
 |     | ref_ok                                   | osc       |     |
 +-----|------------------------------------------|-----------+     |
       |                                          |                 |
       +----------------> kadro_qual <------------+-----------------+
              rst_n, pd --> (rtl/kadro_qual.sv) --> clk, ready, osc_en -> en
```

kadro_core (reference, resistor and trim ladder, detectors, switches,
capacitors and latch) is drawn in Magic Tcl from the kit's device generators
(`layout/kadro_core.tcl`). N1 and both detector inputs share one row with
dummies, the fixed part of R is ten equal segments with dummy ends, the ladder's
units form one array with a dummy ring, and the eight MIM units form an
ABBA/BAAB common-centroid array. kadro_osc adds the mirror, which stays a
schematic, and is the analog macro. kadro_qual is synthesisable SystemVerilog,
placed and routed by the kit's stock OpenROAD flow on sky130_fd_sc_hd.
`model/kadro_model.sv` is a real-number model of kadro_osc, trim included,
whose parameters come from block runs at each corner.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), describes the macro,
its pins, its electrical characteristics at the locked corners and over a
135-point enumeration, the trim, the wake-up sequence and how to integrate it.

![kadro_core layout, 177 by 165 um](doc/kadro_core_layout.png)

## Results

From `signoff run` on `signoff/kadro.toml` and `signoff/kadro_core.toml` as
`.ci/run` ran them on a clean clone on 2026-12-26, at the default trim code
139. kadro_core is simulated extracted from its layout (capacitance only) and
the mirror and kit cells from their schematics, which is what "extracted core"
means below. signoff words such a row "met on the schematic", because the
mirror is not drawn. The startup, loop, jitter and ladder benches run kadro_ref
and kadro_res alone, from their schematics. The wake rows run the qualifier's
RTL through Verilator in ngspice's d_cosim. The model, logic and flow rows are
described in the datasheet. The verdict is SIGNOFF OPEN for `kadro`, whose
one failing row, codestep_min_phase, stands in `signoff/pending`, and SIGNOFF
PASS for `kadro_core`; all seven planted faults were caught.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | signoff's status |
|---|---|---|---|---|---|---|
| freq_typ (kHz) | 95 to 105 | 97.30 |  |  | extracted core | met on the schematic |
| freq_corners (kHz) | 75 to 125 | 97.30 | 79.92 | 121.95 | extracted core | met on the schematic |
| freq_mismatch (kHz), own row, 10 samples | 95 to 105 | 96.77 to 98.03 |  |  | extracted core | met on the schematic |
| freq_supply (%) | at most 3 | 0.21 | 0.39 | 0.04 | extracted core | met on the schematic |
| supply_window_min, supply_window_max (kHz), own rows, 1.62 and 1.98 V | 75 to 125 | 97.16 to 97.37 | 79.92 to 80.23 | 121.90 to 121.95 | extracted core | met on the schematic |
| supply_window_max_mismatch (kHz), own row, 10 samples | at most 125 |  |  | 121.34 to 122.64 | extracted core | met on the schematic |
| duty (%), 10 mismatch samples | 40 to 60 | 49.85 to 50.31 | 49.86 to 50.28 | 49.85 to 50.33 | extracted core | met on the schematic |
| idd_run (uA) | at most 5 | 2.49 |  |  | extracted core | met on the schematic |
| idd_pd (nA) | at most 100 |  |  | 23.3 | extracted core | met on the schematic |
| wake_ready (us) | at most 80 | 43.32 | 52.75 | 33.96 | extracted core | met on the schematic |
| wake_early_pulses | 0 | 0 | 0 | 0 | extracted core | met on the schematic |
| wake_min_phase (%), with a code written on clk's edge after ready | at least 40 | 46.61 | 47.94 | 44.92 | extracted core | met on the schematic |
| wake_stray_pulses, wake_ready_fall, wake_ready_drops, own rows | 0 | 0 | 0 | 0 | extracted core | met on the schematic |
| ref_start (us) | at most 10 | 1.77 | 2.51 | 0.90 | schematic | met on the schematic |
| ref_start_stuck (us), own row | at most 10 | 0.54 | 0.97 | 0.90 | schematic | met on the schematic |
| ref_headroom (V), own row | at least 0 | 0.171 | 0.168 | 0.061 | schematic | met on the schematic |
| ref_headroom_cold (V), own row | at least 0.15 |  | 0.168 |  | schematic | met on the schematic |
| ref_ok_early (V), own row | at most 0.4 | 0.130 | 0.239 | 0.049 | schematic | met on the schematic |
| ref_loop (deg) | at least 45 | 82.5 | 83.1 | 81.8 | schematic | met on the schematic |
| freq_temp (%), stretch | at most 3 | 2.57 |  |  | extracted core | met on the schematic |
| jitter (%), stretch, estimate from .noise | at most 0.1 | 0.046 |  |  | schematic | met on the schematic |
| model_match (%) | at most 2 | 0.051 | 0.032 | 0.096 | model and extracted core | met on the schematic |
| model_trim_match (%), own row, at the model's trimmed code | at most 2 | 0.022 | 0.060 | 0.138 | model and extracted core | met on the schematic |
| vtrip_match (mV), own row | -15 to 15 | 0.48 | 3.50 | -2.97 | schematic | met on the schematic |
| ladder_step_min, ladder_step_max, own rows, 10 samples | 0.5 to 1.5 | 0.880 to 1.247 | 0.874 to 1.243 | 0.902 to 1.267 | schematic | met on the schematic |
| trim_error (%), own row, 27 C, 1.8 V (code) | at most 0.5 | 0.148 (code 150) | 0.110 (code 221) | 0.056 (code 40) | extracted core | met on the schematic |
| trim_supply (%), own row, 1.62 to 1.98 V at 27 C | at most 1 | 0.218 | 0.295 | 0.085 | extracted core | met on the schematic |
| trim_temp (%), own row, tracked code at -40, 27 and 85 C (codes) | at most 1 | 0.184 (141 to 159) | 0.295 (215 to 229) | 0.210 (30 to 52) | extracted core | met on the schematic |
| trim_temp_untracked (%), own stretch row, the 27 C code alone | at most 1 | 2.42 | 2.72 | 2.65 | extracted core | missed on the schematic (stretch, printed) |
| codestep_ref_ok, codestep_clocked_ref_ok, own rows | 0 | 0 | 0 | 0 | extracted core | met on the schematic |
| codestep_clocked_min_phase (%), own row, written just after a rising edge of osc | at least 40 | 46.45 | 47.94 | 44.97 | extracted core | met on the schematic |
| codestep_min_phase (%), own row, written in mid-phase | at least 40 | 39.45 | 40.51 | 38.36 | extracted core | missed on the schematic, in `signoff/pending` |
| logic_bench, failed checks | 0 | 0 |  |  | RTL and model | met on the schematic |
| logic_reset, unknown outputs | 0 | 0 |  |  | RTL | met on the schematic |
| flow_violations | 0 | 0 |  |  | kadro_qual layout | met |
| flow_setup (ns), slow and fast Liberty, 5% derate | at least 0 | 1497.17 |  |  | kadro_qual layout | met |
| flow_hold (ns), slow and fast Liberty, 5% derate | at least 0 | 0.234 |  |  | kadro_qual layout | met |
| kadro_core: DRC, LVS | zero errors, match |  |  |  | layout | pass, 377 devices and 19 ports |
| kadro_core: core_freq (kHz), own row | 75 to 125 | 97.30 | 79.92 | 121.95 | extracted core | met |

The corners are those of the specification: tt is 1.8 V and 27 C; ss_cold is
the slow process at 1.62 V and -40 C with high resistors and capacitors; ff_hot
is the fast process at 1.98 V and 85 C with low resistors and capacitors. The
supply bench runs 1.62 and 1.98 V at the process and temperature of each
corner, and the temp bench runs -40, 27 and 85 C at tt. The trim bench trims
at 27 C and 1.8 V at the process and passives of each corner, then writes the
temperature-tracked code and runs it at -40 and 85 C at the corner's own
supply. That CI run took 21 min 25 s of wall time on 8 cores, tests, the
layout and cosimulation builds, the stock flow and the planted faults
included.

The default code, 139, is the reset value of the controller's trim register.
It is not the code for 100 kHz at tt: untrimmed, freq_mismatch holds tt at
95 kHz and supply_window_max holds ff, 85 C with low passives at 125 kHz at
1.62 V, where it runs 1.253 times tt. With the part-to-part sigma of
`make mismatch` (0.59% at tt, 0.55% at ff_hot, thirty samples), 139 leaves tt
4.0 sigma above 95 kHz and that point 4.6 sigma under 125 kHz. The controller
writes the code on the rising edge of clk, which codestep_clocked_min_phase
holds. A code stepped from 139 to all zeros in the middle of a phase leaves
that phase at 38.4 to 40.5% of the new period against 40%: the write
lengthens the period 1.35 times, the phase has run part of its ramp at the
old slope, and the charge current follows R only as the mirror's gate node
settles. That row stays in `signoff/pending` after three recorded attempts
([doc/failures.rst](doc/failures.rst)).

Runs too long for CI are make targets whose results, misses included, are
recorded in `doc/runs/`. `make tracking` runs the oscillator at codes 0, 139
and 255 from -40 to 85 C at each of the 15 process and passive combinations and
fits the controller's constants on them (`kadro/tracking.toml`, largest residual
0.295%, [doc/runs/tracking_fit.rst](doc/runs/tracking_fit.rst)). `make trim`
trims each of the 15 combinations at 27 C and 1.8 V, runs the tracked code and
the 27 C code at -40, 27 and 85 C and 1.62, 1.8 and 1.98 V, the tracked code
again with the temperature read 3 C low and high, and ten mismatch samples at
both ends of the range. At 27 C and 1.8 V every corner trims to 100 kHz within
0.18% (0.21% over the samples) and within 0.30% from 1.62 to 1.98 V. With the
tracked code every corner stays within -0.39 to +0.54% over the whole range,
and within 0.55% with the reading 3 C off over the ten samples run at each end,
which bound no part; the 27 C code alone leaves up to -2.84%. The codes reached
run from 13 to 245, samples included
([doc/runs/trim.rst](doc/runs/trim.rst),
[doc/runs/trim_temperature.rst](doc/runs/trim_temperature.rst)).
`make enumeration` runs osc and wake at 135 points (five processes, -40, 27 and
85 C, 1.62, 1.8 and 1.98 V, passives low, nominal and high) and pd at the 45
with nominal passives, at the default code. There the frequency leaves 75 to
125 kHz at 45 points (72.98 to 133.27 kHz), all pairing a passive corner with
the transistor and temperature corners that move the frequency the same way.
The passives alone span 1.68 to 1 against a window of 1.67 to 1, so no default
code can centre them, and they stay in `signoff/pending` beside the trimmed
figures. Every other figure holds at every point. `make crossings`, `make
mismatch` and `make wake-cases` record the crossings, thirty mismatch samples
at each corner and the wake cases from a supply ramp and through a VDDA sag
([doc/crossings.rst](doc/crossings.rst)), and `make model-extremes` the model
at the enumeration's two frequency extremes. `make supply-term` splits the
frequency's change from 1.62 to 1.98 V at each locked corner into Iref, the
charge mirror, the detector trip, the start step and the detector delay, each
from a block run at both supplies
([doc/runs/supply_term.rst](doc/runs/supply_term.rst)). `make codestep-late`
writes the code at 90% of a high phase, `make fastest` finds the fastest
oscillator at code 255 for the qualifier's clock, `make detector-delay` sets
the detector delay against Relaxation Oscillators, section 1.3.1, eq. (30), and
`make second-state` starts the reference in its second state and kicks it
out. `make pd-sweep` steps pd across the edges of osc in 1 ns steps on the
flow's gate-level netlist, and `make curves` draws the datasheet's curves.

## Use

Two commands do all the set-up:

    make          # the oscillator at the typical corner, with its figures
    make test     # the tests of the project's own measurements

`make signoff` runs the whole sign-off on every configuration in `signoff/`,
`make layout` draws the core, `make flow` runs the qualifier through the stock
flow into `build/flow`, and `.ci/run` does what CI does.

The project needs these tools on the PATH: `signoff`, ngspice 45 with XSPICE
and `vlnggen`, Verilator, g++, Icarus Verilog, Magic, Netgen, KLayout, Python 3
with NumPy (pytest is installed by `make test` when missing), the SKY130
kit under `$PDK_ROOT`, and OpenROAD-flow-scripts under `$FLOW_HOME` with its
OpenROAD, Yosys and KLayout. `make curves` installs matplotlib. `signoff` is
the sign-off tool, and its last line is the verdict: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything failing is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block, except kadro_res, which cells/kadro_res.py types out; kadro_core and kadro_osc are the levels above |
| layout/ | the Magic Tcl script that draws kadro_core, its make rules and the layout plot |
| rtl/ | kadro_qual.sv, its d_cosim wrapper and the make rules that build it |
| model/ | kadro_model.sv, the real-number model of kadro_osc |
| flow/ | the stock flow's configuration, SDC and script for kadro_qual, and the gate-level pd sweep |
| benches/ | ngspice decks, the loop, model, logic, flow, trim, drift, second-state and supply-term bench scripts, the trim register's include, the logic and model testbenches, and the post-scripts of the measurements |
| kadro/ | the measurement code: wrdata reading, edges, oscillator, wake-up, jitter, ladder and code-step figures, the production trim, the controller's temperature-tracked code and its constants (`kadro/tracking.toml`, written by `make tracking`), the model's block runs, the supply terms, the second state, flow reports |
| signoff/ | the configurations, the locked limits and the pending list |
| sweeps/ | configurations of the runs outside CI (enumeration, drift runs of the tracked code and its fit, trim, model extremes, supply terms, crossings, mismatch, wake cases, late code writes, fastest oscillator, detector delay, second state), their generators and their recorders |
| plots/ | the runs and the script that draw the datasheet's curves |
| tests/ | pytest tests of the measurements and the recorder, the qualifier's Icarus testbench, and the planted faults in tests/faults |
| doc/ | the datasheet and its curves, the design review, the design failures, the records of the runs outside CI and the layout plot |
