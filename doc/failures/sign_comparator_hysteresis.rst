Sign comparator: hysteresis from the latch load
===============================================

The first version drove the NAND SR latch straight from the StrongARM
outputs. The input capacitance of each NAND gate depends on the state it
holds, so the two output nodes carried slightly different loads after each
decision and the next decision leaned toward the previous one. A known
20 mV offset read back anywhere from 18.2 to 22.1 mV, and the nominal
offset moved by about 2 mV with the search path.

Two inverters were placed between each StrongARM output and the latch. Their
input capacitance does not depend on the latch state, and the known offset
now reads back as 20.00 mV with either input order.
