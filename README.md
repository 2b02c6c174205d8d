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

## 1. First conversion

The real-number model of the core, with its table simulated on the
extracted core at tt, trimmed on chip by the real logic and ramped slowly
over both signs under Verilator, with a plot of the code against the input
(about 2 minutes to build and 5 CPU minutes to run):

    make build && make model-ramp

It prints missing_codes and monotonic_errors and writes
build/model/ramp_tt/transfer.png. The plot needs matplotlib
(`python3 -m pip install matplotlib==3.10.8`). The same conversion on
transistors, three windows of 62.5 us at zero, +0.3 V and -0.45 V with
the logic acting in ngspice through d_cosim, takes about 25 CPU minutes:

    make build && signoff sim signoff/dayspike_adc.toml convert --corner tt

The tests, which `.ci/run` calls, build everything, run `signoff run` on
each configuration in signoff/ and then the project's own unit tests:

    make check

## 2. Block diagram

```
          vip ─┬──────────────────────────────┐
          vin ─┼──┐                           │
               │  │   bias_gen ─ vbp ─ trim_source ◄─ coarse[4:0], fine[31:0] ◄─ dayspike_trim
               │  │      │                  │ top
               │  │      vbn         ┌──────┴──────┐
               │  └──────┼──────────►│  vco_ring   │── n1 ─► restorer ─► ring_clk ─┐
               └─────────┼──────────►│ 3 stages +  │                                │
                         │           │ 6 varactors │── n1 n2 n3 ─► cm_loop          │
                         │           └──────┬──────┘                                │
                         └──────────────────┼──── vip/vin midpoint ─► cm_loop       │
                                            bot                                      │
sample ─► sign_comparator (decides while sample is low) ─► sign ─────────────────────┤
                                                                                     ▼
        target[12:0], rst_n, sample ─► dayspike_logic ─► code[7:0], count[12:0], valid
                                             │ count, valid
                                             ▼
        start, load, coarse_in, fine_in ─► dayspike_trim ─► coarse, fine, busy, done, fail, error
```

## 3. Results

Every row of the specification is listed below with its corner, its value,
its limit and the source of its figure: "extracted core" means the ring,
the restorer's first stage and the common-mode loop from their extracted
layouts with the other blocks from their schematics, and "model" the
real-number model whose table comes from the extracted core at the same
corner. The figures are from the clean-clone CI run named in the table's
first line. Open items, each with its reason and best figure, are in
signoff/pending, which CI prints; while any stands there the verdict is
SIGNOFF OPEN. The datasheet, doc/datasheet.rst, holds the curves and the
figures behind these rows.

<!-- results: begin -->
<!-- results: end -->

@CI_TIMES@

## 4. Records outside CI

Longer runs are make targets, and their results are kept in doc/.

| Target | What it runs | Record |
|---|---|---|
| make spike-record | six windows of a spike on transistors with the logic, tt | doc/conversion_records.rst |
| make drift-convert | the conversion at 0 and 70 C with the code found at 27 C | doc/conversion_records.rst |
| make r4-runs | convert on copies with the Vin varactors on vip and with the trim forced to coarse 0, both must fail | doc/conversion_records.rst |
| make trim-reach | the coarse code that ten mismatch samples need at 1.8 V and 27 C, ss and ff | doc/trim_reach.rst |
| make trim-settling | the ring's frequency after trim code steps | doc/trim_settling.rst |
| make crossings | the short benches at the crossings of the ranges | doc/crossings.rst |
| make varactor-cv, ring-law, ring-cm, ring-step | the law's measurements on blocks | doc/law.rst |
| make flow | the stock OpenROAD flow of the digital block, as the flow bench runs it | section 3 |

## 5. Tools

The project needs the `signoff` command, which is installed on the machine
and is the project's sign-off. Only a last line of `SIGNOFF PASS` from
`signoff run` is signed off. While any row stands in `signoff/pending`,
the verdict is `SIGNOFF OPEN`. The project also needs ngspice 45 with
d_cosim, Icarus Verilog 13, Verilator 5, Yosys with read_slang, OpenROAD
with OpenROAD-flow-scripts in `$FLOW_HOME`, the SKY130 PDK under
`$PDK_ROOT`, make, rsync, Python 3.11 with numpy and pytest (`.ci/run`
installs the Debian and Python packages), and the klayout Python module in
the Python that `$PYTHON_EXE` names (/opt/eda/bin/python3 by default),
which draws the core. signoff runs Magic, netgen and KLayout's DRC for the
drawn cells. scripts/datasheet.py, which draws the datasheet's plots, needs
matplotlib, and scripts/plot_settling.py needs ImageMagick's `magick`; CI
runs neither. make r4-runs needs `patch`.

## 6. Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and dayspike_core |
| layout/ | draw_core.py, the klayout.db script that draws vco_ring, restorer_stage and cm_loop |
| rtl/ | dayspike_logic, dayspike_trim and the digital block dayspike_digital in SystemVerilog, and the co-simulation wrapper |
| model/ | the real-number model of the core and its ramp and excursion bench |
| flow/ | settings, constraints and corner timing of dayspike_digital for the stock OpenROAD flow |
| benches/ | ngspice testbenches, the drawn cells' own benches under benches/cells, and block benches under benches/blocks |
| scripts/ | bench driver, measurement code, synthesis and netlist scripts |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | unit tests, the logic testbench and reset test, test tables in tests/cases and planted faults in tests/faults |
| doc/ | datasheet, drawn core and its plots, law measurement, model table, records, design review, CPU times and design failure notes |
