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
a30c719, made on 2026-12-23, which ended SIGNOFF OPEN with 64 unit tests
passed in 2,282 s of wall time. Later revisions changed only documents.
Rows marked open stand in signoff/pending.

| Row | Limit | tt | ss_cold | ff_hot | Status |
|---|---|---|---|---|---|
| Code errors in the conversion | 0 | 0 | 1 | 0 | met at tt, open at ss_cold |
| Excursion, 0 to 0.4 V at 1.8 V (MHz) | at least 2.1 | 2.016 | 1.603 | 2.236 | open, law too weak |
| Zero-code over full-scale width | at least 16 at tt | 19.5 | 19.5 | 19.7 | met |
| Trimmed zero-input error, 1.8 V, 27 C (kHz) | within 32 | -5.1 | +4.5 | +11.7 | met |
| Trimmed error, 10 mismatch samples at tt (kHz) | within 32 | -11.0 to +9.9 | | | met |
| Trimmed count drift, 0 and 70 C (counts) | within 20, stretch | -30.4, +19.7 | | | stretch, missed |
| Comparator offset, 3 sigma of 20 samples (mV) | within 25 | 5.5 | | | met |
| Supply power at zero input (uW) | at most 200 | 130.1 | | | met |
| Common-mode step overshoot (%) | at most 20 | 12.4 | 3.9 | 19.3 | met |
| Bias start-up (us) | at most 50 | 8.9 | 9.1 | 8.8 | met |
| Clock start-up (us) | at most 50 | 19.6 | 20.7 | 16.6 | met |
| Model rows, logic bench, flow | | | | | open, not built |

At tt the conversion read counts 3200, 3127 and 3043 for 0, +0.3 and
-0.45 V (magnitudes 0, 73 and 127). At ss_cold (1.62 V, 0 C) the trim ends
at coarse 31 and fine 32 below the target, so the zero window reads 127.
At ff_hot (1.98 V, 70 C) the trim ends at coarse 0 and fine 0 about
13 counts above the target, which the zero answer allows, because a count
above the target reads magnitude 0. The trims at 1.8 V and 27 C landed on
coarse 17 (tt), 28 (ss) and 5 (ff), and the ten mismatch samples on coarse
7 to 29, which leaves too little range for the corners (architecture
finding R28, for the next revision). vco_curve read -1.10, -0.98 and -1.12
counts per mV of input common mode at the three corners.

The ring's common mode departs from the specification's VDD/2. The loop
holds it at 0.86 of the inputs' common mode (0.775 V at 1.8 V), because
with the nodes averaging VDD/2 the low level cannot fall below about 0.25 V
without taking the top source's headroom. The law at 0.4 V is then 2.5%,
against 3.8% with the common mode at 0.775 V (make ring-law at tt,
schematic, recorded in doc/law.rst). The ring still follows the inputs' common mode, with a gain
of 0.86.

The power figure is the core at the nominal trim code (about 100 uW) plus the
synthesized logic on kit standard cells, simulated apart and clocked at
the core's own ring frequency with 1 ns edges (about 30 uW). The law
measurement and its three attempts are in doc/law.rst, and the common-mode
sensitivity is an open finding in doc/design_review.rst.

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
Python 3.11, numpy and pytest (`.ci/run` installs the Python packages).
Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. While
any row stands in `signoff/pending`, the verdict is `SIGNOFF OPEN`.

## 5. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and dayspike_core |
| rtl/ | dayspike_logic in SystemVerilog and its co-simulation wrapper |
| benches/ | ngspice testbenches, and block benches under benches/blocks |
| scripts/ | bench driver, measurement code, synthesis and netlist scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests of the logic and of the measurement code |
| doc/ | law measurement, design review, CPU times and design failure notes |
