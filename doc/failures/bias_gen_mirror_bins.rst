bias_gen: mixing ratio drifted across model bins
================================================

The PTAT and CTAT output mirrors were first scaled by W alone (4.6 um and
6 um against a 4 um diode). The lvt PMOS model is binned at W = 3, 5 and
7 um, so the ratio changed with temperature and the output coefficient
moved the wrong way when the CTAT share was raised. Every mirror device
now stays in the 1 um to 3 um bin, the larger ratios are made by repeating
a W = 2 um device, and the coefficient became monotonic in the trim widths.
The same effect led the trim source to use repeated cells instead of nf.
