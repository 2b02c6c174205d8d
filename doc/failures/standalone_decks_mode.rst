Standalone decks and the compatibility mode
===========================================

The sign-off runs set ngbehavior=hsa in ngspice's start-up file. A
standalone deck without it gave the same trim pins, references and device
multipliers, but a common mode 16 mV lower and a ring about 0.8% faster at
the same code. Block benches under benches/blocks run without that mode, so
their figures are for characterisation only. Every figure in the table of
results comes from a sign-off run.
