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
(doc/layout.rst). Every figure below comes from a transistor-level
simulation with those three cells taken from their extracted layouts
(capacitance only) and the other blocks from their schematics, in the run
of `.ci/run` on a clean clone of revision 5d46930, made on 2026-12-23. That
run passed in 3,533 s of wall time and 349.1 CPU minutes on 8 cores. The
three cell configurations ended SIGNOFF PASS, the core configuration ended
SIGNOFF OPEN with only the rows of signoff/pending open, and 88 unit tests
passed. signoff labels the core configuration's figures "schematic" in its
own output, which is wrong for these mixed netlists and stands in
signoff/pending as a tool row. Of the later revisions, a9f9414 moved the
whole-period arithmetic of the settling bench into scripts/measure.py and
restored the power bench's check for the logic netlist. Its unit tests
passed and the power bench gave the same figure at tt, but no clean-clone
CI was run on it. The others changed only documents.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Code errors in the conversion | 0 | 0 | 0 | 0 | met |
| Excursion, 0 to 0.4 V at 1.8 V (MHz) | at least 2.1 | 3.058 | 2.438 | 3.758 | met; 2.6 MHz design value at ss_cold open |
| Zero-code over full-scale width | at least 16 at tt, 20 stretch | 20.7 | 22.9 | 21.3 | met |
| Trimmed zero-input error, 1.8 V, 27 C (kHz) | within 32 | +10.2 | -6.9 | +9.2 | met |
| Trimmed error, 10 mismatch samples at tt (kHz) | within 32 | -6.3 to +16.3 | | | met |
| Trimmed count drift, 0 and 70 C (counts) | within 20, stretch | -33.0, +27.3 | | | stretch, missed |
| Comparator offset, 3 sigma of 20 samples (mV) | within 25 | -4.9 to +4.2 | | | met |
| Supply power at zero input, trimmed code (uW) | at most 200 | 158.05 | | | met |
| Common-mode step, peak against 100 mV or the step (%) | at most 20 | 1.64 | 1.48 | 1.31 | met |
| Bias start-up (us) | at most 50 | 8.26 | 9.35 | 7.29 | met |
| Clock start-up (us) | at most 50 | 15.44 | 16.24 | 14.17 | met |
| Ring alone, excursion with ideal bias (MHz, signoff/vco_ring.toml) | at least 2.1 | 3.51 | 2.58 | 4.20 | met |
| Restorer stage duty on a 64 MHz swing (%, signoff/restorer_stage.toml) | 40 to 60 | 50.1 | 45.6 | 52.6 | met |
| Loop transconductance at balance (uS, signoff/cm_loop.toml) | at least 20 | 59.2 | 56.7 | 57.1 | met |
| Model rows, logic bench, flow | | | | | open, not built |

The trim at 1.8 V and 27 C landed on coarse 21 fine 6 (tt), 22/20 (ss)
and 14/4 (ff), and the mismatch samples at tt on coarse 20 to 24. Every
search step is timed from the second clock rise inside its window, because
ngspice's `meas ... rise=1 td=` can return an instant before td that is no
edge, which sent one sample 417.5 kHz high in an earlier run
(doc/failures/trim_step_phantom_edge.rst). The same bench with ten samples
at ss_cold and ff_hot, run apart with `signoff sim` at revision 878d0ae,
landed within -14.5 to +10.9 kHz and -11.8 to +8.8 kHz. The search times
its steps over 1 us after a 0.5 us wait, not over the 5 us that the
specification's trim task names. On the extracted core that window reads
within 0.0055% of the settled frequency after a coarse step and within
0.0101% after a 16-unit fine step (make trim-settling at revision 510b51e,
doc/trim_settling.rst), against a trim row of 0.05%.

The power row is read at the code that the bench's own short search finds:
the ring ran 64.012 MHz at coarse 21 fine 6, the core drew 120.4 uW, and
the synthesized logic on kit standard cells, simulated apart at the core's
ring frequency with 1 ns edges, 37.6 uW.

The ring runs at 64 MHz, so the zero-input target is 4000 counts a
62.5 us window. Production trims at 1.8 V and 27 C, and make trim-reach
reads the coarse code that ten mismatch samples need there, on the drawn
core: mean + 3 sigma 26.70 at ss with high resistors and mean - 3 sigma
10.26 at ff with low resistors, so both keep two codes to spare inside the
range of 0 to 32.28 (revision df6de61, doc/trim_reach.rst). At ss_cold and
1.62 V the conversion read 3872 counts in the -0.45 V window, magnitude 127
with one count to spare, and at ff_hot 3656. vco_curve read V(bot) of
0.115, 0.106 and 0.107 V, V(top) of 0.877, 0.958 and 0.760 V, and -1.06,
-1.04 and -1.05 counts per mV of input common mode at the three corners.
The schematic's figures, from the CI run of revision 50936a3, are kept in
doc/law.rst for comparison.

The ring's common mode departs from the specification's VDD/2. The
common-mode loop holds the node average at the inputs' midpoint less VDD/2
plus an offset that tracks a replica ring stage, so the low level V(bot)
stays near 0.10 to 0.12 V at every corner and the ring follows the inputs'
common mode one for one. cm_step read the node average at 0.533 V at tt,
0.545 V at ss_cold and 0.519 V at ff_hot with the inputs at VDD/2
(extracted, CI run of 3e6c6dc). The varactors' law lives at the bottom of
the swing: with the low level at 0.10 V instead of 0.14 V the ring's law
at 0.4 V is 4.7% against 3.8% at ss and 0 C (make ring-law, schematic with
ideal supplies, recorded in doc/law.rst), and a ring centred at VDD/2 could
not hold a low level under about 0.25 V. What remains of the common-mode
sensitivity is the varactors' wells on VDD
(doc/failures/cm_sensitivity_body_term.rst). The law measurement and its
five attempts are in doc/law.rst, the crossings of the ranges in
doc/crossings.rst, and the design review's findings in
doc/design_review.rst.

Still open beside the unbuilt parts (signoff/pending): the trim does not
reach the resistor corner run against the MOS corner (ff, 70 C, 1.98 V
with high resistors ends 5.4 MHz slow at the top code, schematic, revision
ddbe097), the excursion at ss_cold is 2.44 MHz against the 2.6 MHz design
value (extracted), cm_loop and bias_gen draw more than their current
budgets (schematic, revision 8d0efb8), V(bot) spreads by about 25 mV sigma
under mismatch (schematic, an earlier revision), and CI's 349 CPU minutes
would take about 175 minutes on a machine with 2 cores, against 120. On
8 cores the wall time is set by convert's longest run, 3,227 CPU s, and
stands 67 s under the 60 minutes that CI is held to.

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
netgen and KLayout's DRC for the drawn cells. scripts/plot_settling.py,
which draws doc/trim_settling.png from `make trim-settling`, needs
ImageMagick's `magick` (Debian's imagemagick package); CI does not run it.
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While
any row stands in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and dayspike_core |
| layout/ | draw_core.py, the klayout.db script that draws vco_ring, restorer_stage and cm_loop |
| rtl/ | dayspike_logic in SystemVerilog and its co-simulation wrapper |
| flow/ | settings, constraints and corner timing of dayspike_digital for the stock OpenROAD flow |
| benches/ | ngspice testbenches, the drawn cells' own benches under benches/cells, and block benches under benches/blocks |
| scripts/ | bench driver, measurement code, synthesis and netlist scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the logic and of the measurement code |
| doc/ | drawn core and its plots, law measurement, design review, CPU times and design failure notes |
