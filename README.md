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

RESULTS_TABLE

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
