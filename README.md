# KADRO

KADRO is a 100 kHz relaxation-oscillator hard macro for SKY130 that draws a few
microamperes. It clocks the always-on monitor controller of an optical-link
transceiver, so it has a power-down pin and a wake-up qualifier that passes the
clock only once it has settled. It runs from 1.62 to 1.98 V and from -40 to 85 C.

The oscillator is threshold-referenced. The reference forces the gate-source
voltage of an NMOS device N1 across a res_high_po resistor R, so Iref = Vgs1/R.
A low-voltage cascoded PMOS mirror copies Iref into the charge current and into
the bias of two current-starved NMOS detectors drawn like N1. Each half period
one MIM capacitor ramps from zero until its detector trips near Vgs1, and a NOR
latch swaps the capacitors, so to first order f = 1/(2RC) and Vgs1 cancels
(Relaxation Oscillators, section 1.3).

```
            VDDA                                                  VCCD
             |                                                      |
 +-----------+------------------------------------------------+     |
 | kadro_osc                                                  |     |
 |                                                            |     |
 |  kadro_ref ---- vbp vbc vn ----> kadro_mirror              |     |
 |  N1, R, N2,                      ichg | idet1 | idet2      |     |
 |  P1, P2,                              v       v     v      |     |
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

kadro_core (reference, detectors, switches, capacitors and latch) is drawn in
Magic Tcl from the kit's device generators (`layout/kadro_core.tcl`). N1 and
both detector inputs share one row with dummies, R is ten equal segments with
dummy ends, and the eight MIM units form an ABBA/BAAB common-centroid array.
kadro_osc adds the mirror, which stays a schematic, and is the analog macro.
kadro_qual is synthesisable SystemVerilog, placed and routed by the kit's stock
OpenROAD flow on sky130_fd_sc_hd. `model/kadro_model.sv` is a real-number model
of kadro_osc whose parameters come from block runs at each corner.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), describes the macro,
its pins, its electrical characteristics at the locked corners and over a
135-point enumeration, the wake-up sequence and how to integrate it.

![kadro_core layout, 111 by 167 um](doc/kadro_core_layout.png)

## Results

From `signoff run` on `signoff/kadro.toml` and `signoff/kadro_core.toml` as
`.ci/run` ran them on a clean clone on 2026-12-25. kadro_core is simulated
extracted from its layout (capacitance only) and the mirror and kit cells from
their schematics, which is what "extracted core" means below. The startup,
loop and jitter benches run kadro_ref alone, from its schematic. The wake rows
run the qualifier's RTL through Verilator in ngspice's d_cosim. The model,
logic and flow rows are described in the datasheet. The verdict is SIGNOFF
PASS for both `kadro` and `kadro_core`, with every planted fault caught. No
locked corner misses a row. `signoff/pending` lists only the frequency misses
of the full enumeration beyond the locked corners, which wait for the resistor
trim.

| Row | Limit | tt | ss_cold | ff_hot | Netlist | Status |
|---|---|---|---|---|---|---|
| freq_typ (kHz) | 95 to 105 | 97.99 | | | extracted core | met |
| freq_corners (kHz) | 75 to 125 | 97.99 | 80.75 | 122.41 | extracted core | met |
| freq_mismatch (kHz), own row, 10 samples | 95 to 105 | 96.84 to 98.54 | | | extracted core | met |
| freq_supply (%) | at most 3 | 0.42 | 0.24 | 1.20 | extracted core | met |
| duty (%), 10 mismatch samples | 40 to 60 | 49.79 to 50.07 | 49.85 to 50.11 | 49.74 to 50.04 | extracted core | met |
| idd_run (uA) | at most 5 | 2.49 | | | extracted core | met |
| idd_pd (nA) | at most 100 | | | 23.3 | extracted core | met |
| wake_ready (us) | at most 80 | 43.17 | 52.34 | 33.93 | extracted core | met |
| wake_early_pulses | 0 | 0 | 0 | 0 | extracted core | met |
| wake_min_phase (%) | at least 40 | 49.93 | 49.98 | 49.88 | extracted core | met |
| wake_stray_pulses, wake_ready_fall, wake_ready_drops, own rows | 0 | 0 | 0 | 0 | extracted core | met |
| ref_start (us) | at most 10 | 1.87 | 2.63 | 1.03 | schematic | met |
| ref_start_stuck (us), own row | at most 10 | 0.64 | 0.97 | 1.03 | schematic | met |
| ref_headroom (V), own row | at least 0 | 0.171 | 0.166 | 0.061 | schematic | met |
| ref_headroom_cold (V), own row | at least 0.15 | | 0.166 | | schematic | met |
| ref_ok_early (V), own row | at most 0.4 | 0.130 | 0.239 | 0.049 | schematic | met |
| ref_loop (deg) | at least 45 | 82.6 | 83.0 | 82.0 | schematic | met |
| freq_temp (%), stretch | at most 3 | 2.47 | | | extracted core | met |
| jitter (%), stretch, estimate from .noise | at most 0.1 | 0.046 | | | schematic | met |
| model_match (%) | at most 2 | 1.03 | 1.17 | 0.90 | model and extracted core | met |
| vtrip_match (mV), own row | -15 to 15 | -0.21 | 3.25 | -3.23 | schematic | met |
| logic_bench, failed checks | 0 | 0 | | | RTL and model | met |
| logic_reset, unknown outputs | 0 | 0 | | | RTL | met |
| flow_violations | 0 | 0 | | | kadro_qual layout | met |
| flow_setup (ns), slow and fast Liberty, 5% derate | at least 0 | 0 | | | kadro_qual layout | met |
| flow_hold (ns), slow and fast Liberty, 5% derate | at least 0 | 0.233 | | | kadro_qual layout | met |
| kadro_core: DRC, LVS | zero errors, match | | | | layout | met |
| kadro_core: core_freq (kHz), own row | 75 to 125 | 97.95 | 80.75 | 122.41 | extracted core | met |

The corners are those of the specification: tt is 1.8 V and 27 C; ss_cold is
the slow process at 1.62 V and -40 C with high resistors and capacitors; ff_hot
is the fast process at 1.98 V and 85 C with low resistors and capacitors. The
supply bench runs 1.62 and 1.98 V at the process and temperature of each
corner, and the temp bench runs -40, 27 and 85 C at tt. That CI run took 6 min
28 s of wall time on 8 cores, tests, the layout and cosimulation builds and the
stock flow included.

The setup slack of 0 ns is the qualifier's ready latch borrowing at its D pin.
No endpoint violates at either Liberty corner. The model runs about 1% slow
against the transistors at every corner, because a fresh ramp starts from the
charge that the ichg node brings from the other capacitor.

Runs too long for CI are make targets whose results, misses included, are
recorded in `doc/runs/`. `make enumeration` runs osc and wake at 135 points (five
processes, -40, 27 and 85 C, 1.62, 1.8 and 1.98 V, passives low, nominal and
high) and pd at the 45 with nominal passives. Untrimmed, the frequency leaves
75 to 125 kHz at 45 of them, all pairing a passive corner with the transistor
and temperature corners that move the frequency the same way (72.98 to
135.9 kHz). These stay in `signoff/pending` until the resistor trim lands.
Every other figure holds at every point. `make crossings`, `make mismatch` and
`make wake-cases` record the crossings, thirty mismatch samples at each corner
and the wake cases from a supply ramp and through a VDDA sag
([doc/crossings.rst](doc/crossings.rst)). Thirty samples at tt give 96.5 to
98.9 kHz. `make pd-sweep` steps pd across the edges of osc in 1 ns steps on the
flow's gate-level netlist, and `make curves` draws the datasheet's curves. The
margin is smallest at ff_hot, where the frequency stands 2.6 kHz under its
limit (123.4 kHz at worst over thirty samples).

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
| cells/ | one hand-written subcircuit a block; kadro_core and kadro_osc are the levels above |
| layout/ | the Magic Tcl script that draws kadro_core, its make rules and the layout plot |
| rtl/ | kadro_qual.sv, its d_cosim wrapper and the make rules that build it |
| model/ | kadro_model.sv, the real-number model of kadro_osc |
| flow/ | the stock flow's configuration, SDC and script for kadro_qual, and the gate-level pd sweep |
| benches/ | ngspice decks, the loop, model, logic and flow bench scripts, the logic and model testbenches, and the post-scripts of the measurements |
| kadro/ | the measurement code: wrdata reading, edges, oscillator, wake-up and jitter figures, the model's block runs, flow reports |
| signoff/ | the configurations, the locked limits and the pending list |
| sweeps/ | configurations of the runs outside CI (enumeration, crossings, mismatch, wake cases) and their recorder |
| plots/ | the runs and the script that draw the datasheet's curves |
| tests/ | pytest tests of the measurements and the recorder, the qualifier's Icarus testbench, and the planted faults in tests/faults |
| doc/ | the datasheet and its curves, the design review, the design failures, the records of the runs outside CI and the layout plot |
