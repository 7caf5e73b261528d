Bias extraction refused before its joined netlist existed
==========================================================

The bias's own configuration names the joined netlist
``build/extracted/bias_joined.spice`` on its cell, and the rule that writes
that file first runs ``signoff extract signoff/bias.toml bias``. From a
clean build directory the extraction stopped with "there is no file
build/extracted/bias_joined.spice" and wrote no netlist, so the joined file
could never be made. An earlier trial had passed only because a joined file
was left over from a run before the key was added.

The rule now runs ``signoff extract -D joined= signoff/bias.toml bias``. The
configuration takes the path from its entry ``joined`` of ``[vars]``, and the
empty value clears it for the extraction alone.
