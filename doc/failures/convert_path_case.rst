Conversion bench: the logic lost in a capitalised path
======================================================

A conversion at ss_cold run from a work tree named with a capital letter
(signoff sim convert, schematic, circuits of revision a9ff95c) read count 0
and valid 0 in every window, three code errors, while ngspice
counted 3999, 3945 and 3867 ring periods in the same windows. Its log
held "Unable to open input file" for the logic image and a warning of 17
and 22 mismatched co-simulator ports: ngspice lowercases the whole deck,
the d_cosim sim_args string too, so the image's absolute path named a
folder that does not exist. Clones with lowercase paths, as CI's is, were
not affected.

Fix: the bench links the image into its own run folder, where ngspice
runs, and the deck names the link by a lowercase relative name. The bench
also fails at once with the log's line when the co-simulation does not
load, instead of counting windows that the logic never saw.
