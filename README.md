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

kadro_core (reference, detectors, switches, capacitors and latch) is the part
that will be drawn. kadro_osc adds the mirror and is the analog macro.
kadro_qual is synthesisable SystemVerilog.

## Results

From `signoff run signoff/kadro.toml` as `.ci/run` ran it on a clean clone on
2026-12-25, on the schematic: every
analog block is transistor-level SPICE with junction areas and estimated wire
loads, and no layout is drawn or extracted yet. The wake rows run the
qualifier's RTL through Verilator in ngspice's d_cosim. The verdict is SIGNOFF
OPEN, and what stands open is in `signoff/pending`.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| freq_typ (kHz) | 95 to 105 | 98.37 | | | met |
| freq_corners (kHz) | 75 to 125 | 98.37 | 82.67 | 120.59 | met |
| freq_supply (%) | at most 3 | 0.03 | 0.51 | 0.22 | met |
| duty (%), 10 mismatch samples | 40 to 60 | 49.80 to 50.14 | 49.88 to 50.21 | 49.82 to 50.16 | met |
| idd_run (uA) | at most 5 | 2.42 | | | met |
| idd_pd (nA) | at most 100 | | | 5.63 | met |
| wake_ready (us) | at most 80 | 41.10 | 49.06 | 33.40 | met |
| wake_early_pulses | 0 | 0 | 0 | 0 | met |
| wake_min_phase (%) | at least 40 | 49.99 | 50.00 | 49.98 | met |
| ref_start (us) | at most 10 | 0.33 | 0.61 | 0.40 | met |
| ref_start_stuck (us), own row | at most 10 | 0.30 | 0.28 | 0.40 | met |
| ref_loop (deg) | at least 45 | 79.2 | 78.3 | 80.9 | met |
| freq_temp (%), stretch | at most 3 | 3.08 | | | missed |
| jitter (%), stretch, estimate from .noise | at most 0.1 | 0.067 | | | met |
| model_match, logic_bench, logic_reset, flow_* | | | | | not built |

The corners are those of the specification: tt is 1.8 V and 27 C; ss_cold is
the slow process at 1.62 V and -40 C with high resistors and capacitors; ff_hot
is the fast process at 1.98 V and 85 C with low resistors and capacitors. The
supply bench runs 1.62 and 1.98 V at the process and temperature of each
corner, and the temp bench runs -40, 27 and 85 C at tt. That CI run took 1 min
15 s of wall time on 8 cores, tests and the cosimulation build included.

## Use

Two commands do all the set-up:

    make          # the oscillator at the typical corner, with its figures
    make test     # the tests of the project's own measurements

`make signoff` runs the whole sign-off, and `.ci/run` does what CI does.

The project needs these tools on the PATH: `signoff`, ngspice 45 with XSPICE
and `vlnggen`, Verilator, g++, Python 3 with NumPy (pytest is installed by
`make test` when missing), and the SKY130 kit under `$PDK_ROOT`. `signoff` is
the sign-off tool, and its last line is the verdict: only SIGNOFF PASS is
signed off. SIGNOFF OPEN means that everything failing is on the pending list.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | one hand-written subcircuit a block; kadro_core and kadro_osc are the levels above |
| rtl/ | kadro_qual.sv, its d_cosim wrapper and the make rules that build it |
| benches/ | ngspice decks, the loop bench script and the post-scripts of the measurements |
| kadro/ | the measurement code: wrdata reading, edges, oscillator, wake-up and jitter figures |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests of the measurements, and the planted faults in tests/faults |
| doc/ | the design review and the design failures |
