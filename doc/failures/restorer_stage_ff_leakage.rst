restorer_stage: PMOS conduction at the ring high level in ff
============================================================

With a standard pfet_01v8 the inverter PMOS still conducts at the ring's
high level at ff, 1.98 V, 70 C (VSG about 0.5 V), which drew 12 uA to
13.5 uA and pushed the duty cycle to 61.7% at 30 MHz. The PMOS is now a
pfet_01v8_hvt of the same size, which brings ff to 54% to 59% and 7.5 uA,
and keeps ss above 46%. The dummy load on n2 and n3 uses the same device.
