Trim source: too little coarse range below the fast corner
==========================================================

With a main leg of 66 cells and a coarse step of 1.52% of it, the ring
trimmed at 27 C and 1.8 V to coarse 16 at tt, 18 at ss_cold and 7 at
ff_hot (trim, schematic, revision f000825). make trim-reach then drew ten
mismatch samples at each locked extreme on revision a9ff95c and read the
coarse code that each needs, interpolated between coarse 2, 16/16 and
29/32 (the reach bench of benches/crossings/crossings.toml, schematic):

- ss_cold (1.62 V, 0 C): 20.5 to 26.0, sigma 1.59, so three sigma stays
  under coarse 29.
- ff_hot (1.98 V, 70 C): 0.63 to 7.27, mean 3.64, sigma 2.28, so three
  sigma falls to coarse -3.2, and four of the ten samples had no two
  codes to spare below them.

The fast corner sits further from tt than the slow one, about +10% of
frequency against -6% at code 16/16, and a coarse step moves the frequency
by only about 0.9%, because V(top) rises with the current.

Fix: the coarse step is widened by a quarter and centred two codes higher.
The main leg has 47 cells, and vbl's mirror has five devices against four,
so a cell carries 1.25 times its old current and tt trims near coarse 18.
The fine diode has 25 cells, so a fine unit keeps its old current (about
0.06% of the top current) and 32 units span 1.3 coarse steps. The sink
copy of cm_loop follows (94 main cells, still two per coarse cell), and
the OTA's bias takes three sink cells instead of four, so both keep their
share of the top current.

With the circuits of revision 8d0efb8 (run from a work tree just before
that commit) the trim bench landed at coarse 18 (tt), 20 (ss_cold) and 11
(ff_hot) at 27 C and 1.8 V, and the reach bench with ten samples, as make
trim-reach runs it, read (schematic):

- ss_cold: 22.5 to 26.7, mean 24.4, sigma 1.24, mean + 3 sigma 28.1.
- ff_hot: 6.1 to 10.3, mean 8.3, sigma 1.51, mean - 3 sigma 3.7.

The bench printed 22.7 to 27.0 and 6.1 to 10.4, because its top code was
still taken as coarse 30.6, which held for the old fine diode of 20 cells.
The figures above are recomputed from each sample's printed f_low_mhz and
f_high_mhz with coarse 29 and every fine unit at 30.28, and the bench now
derives that code from the fine diode.

Both extremes now keep two codes to spare at three sigma of ten samples.
The margin is about one code at either end, so the resistor corner, which
the locked corners pair with the MOS corner, is not covered when it runs
the other way (bias_gen_resistor_crossing.rst).

The drawn core trims about three codes above the schematic, so the reach
was recorded again on the extracted core at 1.8 V and 27 C, where every
part is trimmed, in doc/trim_reach.rst. Both MOS corners keep two codes to
spare at three sigma of ten samples there, with mean + 3 sigma at 26.70
at ss_tester and mean - 3 sigma at 10.26 at ff_tester (make trim-reach,
extracted core, revision df6de61).
