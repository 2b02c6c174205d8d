Core model: a frequency cache that missed unknown codes
=======================================================

To shorten the model's ramps, dayspike_core_model keeps the last
frequency it looked up and computes it again only when the input or the
trim code moves. The first version compared the codes with != . Before
the trim register leaves reset the codes are unknown, and != on an
unknown value is itself unknown, which the if takes as false. The model
could then keep the frequency of the unknown code after the code had
become known, until the input moved.

Fix: the codes are compared with !== , which is true whenever the value
or its unknown bits change. The logic testbench rescales the model's
table for its trim cases, so it also clears the cache after each rescale
and after restoring the table.
