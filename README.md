# dayspike_adc

dayspike_adc is a hard macro for multichannel wearable neural recording on
SKY130 at 1.8 V. It is a companding VCO-based ADC at 16 kS/s with a sign bit
and a 7-bit magnitude. A three-stage current-starved ring carries a pair of
pfet_01v8 varactors on every node, with their source and drain on the two
inputs and their bodies on VDD, so the ring slows as an even function of the
differential input. The logic counts ring edges in each 62.5 us window and
outputs the saturating distance of the count from the zero-input target.
Background noise therefore falls in a wide zero code while spikes keep fine
steps.

## 1. Block diagram

```
            vip ─┬──────────────────────────────┐
            vin ─┼──┐                           │
                 │  │   bias_gen ─ vbp ─ trim_source ◄─ coarse[4:0], fine[31:0]
                 │  │      │                  │ top
                 │  │      vbn         ┌──────┴──────┐
                 │  └──────┼──────────►│  vco_ring   │── n1 ─► restorer ─► ring_clk ─┐
                 └─────────┼──────────►│ 3 stages +  │                                │
                           │           │ 6 varactors │── n1 n2 n3 ─► cm_loop          │
                           │           └──────┬──────┘   RC sense, vcm_ref from       │
                           └──────────────────┼───────── vip/vin, OTA, tracking sink  │
                                              bot                                      │
  sample ─► sign_comparator (vip, vin; decides while sample is low) ─► sign ──────────┤
                                                                                       ▼
                          target[12:0], rst_n, sample ─► dayspike_logic ─► code[7:0], count[12:0], valid
```

## 2. Results

The ring, the restorer's first stage and the common-mode loop are drawn
(doc/layout.rst), and every figure below comes from a transistor-level
simulation with those three cells taken from their extracted layouts
(capacitance only) and the other blocks from their schematics, in the run
of `.ci/run` on a clean clone of revision 3e6c6dc, made on 2026-12-23 in
2,999 s of wall time.
That run ended SIGNOFF FAIL on one row, the trim with mismatch, whose
sample 3 missed, so `make check` stopped there and did not reach the
restorer_stage and vco_ring configurations or the unit tests (each
configuration ended SIGNOFF PASS when run alone at revision 945bc7e). The
row now stands in signoff/pending with its cause, and no clean-clone run
has been made since. Later revisions changed only
documents and the pending list. Rows marked open stand in signoff/pending,
with the parts not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Code errors in the conversion | 0 | 0 | 0 | 0 | met |
| Excursion, 0 to 0.4 V at 1.8 V (MHz) | at least 2.1 | 3.058 | 2.438 | 3.758 | met; 2.6 MHz design value at ss_cold open |
| Zero-code over full-scale width | at least 16 at tt, 20 stretch | 20.7 | 22.9 | 21.3 | met |
| Trimmed zero-input error, 1.8 V, 27 C (kHz) | within 32 | +8.6 | -9.5 | +10.4 | met |
| Trimmed error, 10 mismatch samples at tt (kHz) | within 32 | -6.1 to +15.7, and +417.5 | | | open, sample 3 missed |
| Trimmed count drift, 0 and 70 C (counts) | within 20, stretch | -32.8, +27.5 | | | stretch, missed |
| Comparator offset, 3 sigma of 20 samples (mV) | within 25 | -4.9 to +4.2 | | | met |
| Supply power at zero input (uW) | at most 200 | 152.3 | | | met |
| Common-mode step, peak against 100 mV or the step (%) | at most 20 | 1.64 | 1.48 | 1.31 | met |
| Bias start-up (us) | at most 50 | 8.26 | 9.35 | 7.29 | met |
| Clock start-up (us) | at most 50 | 15.44 | 16.24 | 14.17 | met |
| Ring alone, excursion with ideal bias (MHz, signoff/vco_ring.toml) | at least 2.1 | 3.51 | 2.58 | 4.20 | met |
| Restorer stage duty on a 64 MHz swing (%, signoff/restorer_stage.toml) | 40 to 60 | 50.1 | 45.6 | 52.6 | met |
| Loop transconductance at balance (uS, signoff/cm_loop.toml) | at least 20 | 59.2 | 56.7 | 57.1 | met |
| Model rows, logic bench, flow | | | | | open, not built |

The three cell configurations' figures are extracted. cm_loop's come from
the same CI run, and restorer_stage's and vco_ring's from `signoff run` of
each configuration alone at revision 945bc7e, because that CI run stopped
before reaching them. The trim at 1.8 V and 27 C landed on coarse 21 (tt), 22 (ss)
and 14 (ff), and the mismatch samples at tt on coarse 20 to 24, about three
codes above the schematic because the drawn ring carries more capacitance
than its old estimates. At ss_cold and 1.62 V the conversion read 3872
counts in the -0.45 V window, magnitude 127 with one count to spare, and at
ff_hot 3656. vco_curve read V(bot) of 0.115, 0.106 and 0.107 V, V(top) of
0.877, 0.958 and 0.760 V, and -1.06, -1.04 and -1.05 counts per mV of input
common mode at the three corners. The schematic's figures, from the CI run
of revision 50936a3, are kept in doc/law.rst for comparison.

The ring runs at 64 MHz, so the zero-input target is 4000 counts a
62.5 us window. make trim-reach was last run on the schematic of revision
8d0efb8, where ten mismatch samples at each locked extreme kept two coarse
codes to spare at three sigma (doc/failures/trim_source_coarse_reach.rst).
The drawn core trims about three codes higher, which leaves the slow
extreme near the top code; the record has not been run on the drawn core
yet and stands in signoff/pending.

The ring's common mode departs from the specification's VDD/2. The
common-mode loop holds the node average at the inputs' midpoint less VDD/2
plus an offset that tracks a replica ring stage, so the low level V(bot)
stays near 0.10 to 0.12 V at every corner and the ring follows the inputs'
common mode one for one. cm_step read the node average at 0.533 V at tt,
0.545 V at ss_cold and 0.519 V at ff_hot with the inputs at VDD/2
(extracted, CI run of 3e6c6dc). The
varactors' law lives at the bottom of the swing: with the low level at
0.10 V instead of 0.14 V the ring's law at 0.4 V is 4.7% against 3.8% at
ss and 0 C (make ring-law, schematic with ideal supplies, recorded in
doc/law.rst), and a
ring centred at VDD/2 could not hold a low level under about 0.25 V. What
remains of the common-mode sensitivity is the varactors' wells on VDD
(doc/failures/cm_sensitivity_body_term.rst).

The power figure is the core at its trimmed code (116.6 uW, extracted)
plus the synthesized logic on kit standard cells, simulated apart and
clocked at the core's own ring frequency with 1 ns edges (35.7 uW), both
from the CI run of 3e6c6dc. The law
measurement and its five attempts are in doc/law.rst, the crossings of the
ranges in doc/crossings.rst, and the design review's findings in
doc/design_review.rst.

Still open beside the unbuilt parts (signoff/pending): one of the ten
mismatch trims at tt read an unsettled step and ended 417.5 kHz high
(extracted, CI run of 3e6c6dc), the coarse reach has not been recorded on
the drawn core, the trim does not reach the resistor corner run against the
MOS corner (ff, 70 C, 1.98 V with high resistors ends 5.4 MHz slow at the
top code, schematic, revision ddbe097), the excursion at ss_cold is
2.44 MHz against the 2.6 MHz design value (extracted), cm_loop and bias_gen
draw more than their current budgets (schematic, revision 8d0efb8), and
V(bot) spreads by about 25 mV sigma under mismatch (schematic, an earlier
revision).

## 3. Use

A conversion of zero, +0.3 V and -0.45 V inputs on transistors at the
typical corner, with the logic acting in ngspice through d_cosim:

    make build && signoff sim signoff/dayspike_adc.toml convert --corner tt

The tests, which build everything, run `signoff run` on each configuration
in signoff/ and then the project's own unit tests:

    make check

## 4. Tools

The project needs the `signoff` command, which is installed on the machine
and is the project's sign-off. It also needs ngspice 45 with d_cosim, Icarus
Verilog 13, Yosys with read_slang, the SKY130 PDK under `$PDK_ROOT`, make,
Python 3.11, numpy and pytest (`.ci/run` installs the Python packages), and
the klayout Python module in the Python that `$PYTHON_EXE` names
(/opt/eda/bin/python3 by default), which draws the core. signoff runs Magic,
netgen and KLayout's DRC for the drawn cells.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While
any row stands in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and dayspike_core |
| layout/ | draw_core.py, the klayout.db script that draws vco_ring, restorer_stage and cm_loop |
| rtl/ | dayspike_logic in SystemVerilog and its co-simulation wrapper |
| benches/ | ngspice testbenches, the drawn cells' own benches under benches/cells, and block benches under benches/blocks |
| scripts/ | bench driver, measurement code, synthesis and netlist scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the logic and of the measurement code |
| doc/ | drawn core and its plots, law measurement, design review, CPU times and design failure notes |
