Planted faults lost after the joined core and the settled start
===============================================================

The clean-clone CI run of commit 0016fba gave SIGNOFF FAIL on both
configurations, with every specification row met and two planted faults
not caught.

The layout fault of the core (S3x's dummy drain on y) is caught by LVS in
``signoff/core.toml``, and its build was ``make layout``. That target had
come to include the joined core netlist, whose rule runs ``signoff
extract`` and stops when the layout does not match the schematic. The
fault's build therefore failed before LVS could run, which signoff does not
count as a catch. ``make layout`` now writes the GDS alone, and the joined
netlist has its own target, ``make extracted``, which ``make signoff``, the
demo and the conversion targets call. The fault of S1i's well builds with
``make layout extracted``, so that its model bench simulates the faulty
layout.

The fault of S1i's well is caught by the model bench at ff_hot. With the
well on vin, the table cycles at vin = 0 differed by 83.2 ppm, and the bench
stopped with an error that the start had not died out, so it printed no
INL. An error is not a failed row, so the fault counted as missed. The
spread of those cycles is now the bench's figure ``zero_spread_ppm``, held
by the row ``model_start_settled`` (at most 4 ppm), and the bench goes on to
the model's sweeps. An unsettled start still fails the sign-off, now through
that row, and the fault can move inl_10b_ff_hot again.
