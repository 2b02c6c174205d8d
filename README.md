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

Every figure below comes from a transistor-level schematic simulation (no
layout is drawn yet) in the run of `.ci/run` on a clean clone of revision
50936a3, made on 2026-12-23, which ended SIGNOFF OPEN with 68 unit tests
passed in 2,497 s of wall time. Later revisions changed only documents and
comments.
Rows marked open stand in signoff/pending, with the parts not built yet.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Code errors in the conversion | 0 | 0 | 0 | 0 | met |
| Excursion, 0 to 0.4 V at 1.8 V (MHz) | at least 2.1 | 3.098 | 2.531 | 3.887 | met; 2.6 MHz design value at ss_cold open |
| Zero-code over full-scale width | at least 16 at tt, 20 stretch | 21.7 | 22.9 | 21.1 | met |
| Trimmed zero-input error, 1.8 V, 27 C (kHz) | within 32 | +12.6 | -10.8 | -1.4 | met |
| Trimmed error, 10 mismatch samples at tt (kHz) | within 32 | -14.0 to +7.2 | | | met |
| Trimmed count drift, 0 and 70 C (counts) | within 20, stretch | -34.0, +28.4 | | | stretch, missed |
| Comparator offset, 3 sigma of 20 samples (mV) | within 25 | -4.9 to +4.2 | | | met |
| Supply power at zero input (uW) | at most 200 | 153.5 | | | met |
| Common-mode step, peak against 100 mV or the step (%) | at most 20 | 1.69 | 1.54 | 1.43 | met |
| Bias start-up (us) | at most 50 | 8.26 | 9.35 | 7.29 | met |
| Clock start-up (us) | at most 50 | 15.31 | 16.24 | 14.14 | met |
| Model rows, logic bench, flow | | | | | open, not built |

The ring runs at 64 MHz, so the zero-input target is 4000 counts a
62.5 us window. At tt the conversion read counts 4001, 3889 and 3759 for
0, +0.3 and -0.45 V (magnitudes 0, 111 and 127); at ss_cold (1.62 V, 0 C)
4001, 3946 and 3870 (0, 54 and 127, three counts inside full scale); at
ff_hot (1.98 V, 70 C) 4000, 3827 and 3645. The trim at 1.8 V and 27 C landed
on coarse 18 (tt), 20 (ss) and 11 (ff), and the ten mismatch samples at tt
on coarse 17 to 21. Ten mismatch samples at each locked extreme keep two
coarse codes to spare at three sigma (the reach bench as make trim-reach
runs it, on the circuits of revision 8d0efb8, recorded in
doc/failures/trim_source_coarse_reach.rst). vco_curve read V(bot) of
0.116, 0.104 and 0.103 V, V(top) of 0.875, 0.950 and 0.753 V, and -1.06,
-1.14 and -0.89 counts per mV of input common mode at the three corners.

The ring's common mode departs from the specification's VDD/2. The
common-mode loop holds the node average at the inputs' midpoint less VDD/2
plus an offset that tracks a replica ring stage, so the low level V(bot)
stays near 0.10 to 0.12 V at every corner and the ring follows the inputs'
common mode one for one. cm_step read the node average at 0.532 V at tt,
0.545 V at ss_cold and 0.519 V at ff_hot with the inputs at VDD/2. The
varactors' law lives at the bottom of the swing: with the low level at
0.10 V instead of 0.14 V the ring's law at 0.4 V is 4.7% against 3.8% at
ss and 0 C (make ring-law, ideal supplies, recorded in doc/law.rst), and a
ring centred at VDD/2 could not hold a low level under about 0.25 V. What
remains of the common-mode sensitivity is the varactors' wells on VDD
(doc/failures/cm_sensitivity_body_term.rst).

The power figure is the core at its trimmed code (116.8 uW) plus the
synthesized logic on kit standard cells, simulated apart and clocked at
the core's own ring frequency with 1 ns edges (36.7 uW). The law
measurement and its five attempts are in doc/law.rst, the crossings of the
ranges in doc/crossings.rst, and the design review's findings in
doc/design_review.rst.

Still open beside the unbuilt parts (signoff/pending): the trim does not
reach the resistor corner run against the MOS corner (ff, 70 C, 1.98 V with
high resistors ends 5.4 MHz slow at the top code), the excursion at
ss_cold is 2.53 MHz against the 2.6 MHz design value, cm_loop and bias_gen
draw more than their current budgets, and V(bot) spreads by about 25 mV
sigma under mismatch.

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
