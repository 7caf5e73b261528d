Coarse steps in the model's channel deck
========================================

The model bench measures its charge table on one channel of bias, level
shifter, phase generator, comparator, C2 and the extracted core, with the
decision input of the phase generator and the input set cycle by cycle. Its
first cut copied the conversion deck's start (10 us supply ramp, largest step
5 ns), which the conversion survives over 110 us. Run by hand with ngspice at
tt on the cells of the bench, the channel deck stopped every time with
"timestep too small" at vdda, each time within a nanosecond of a rising clock
edge after the end of reset:

.. list-table::
   :header-rows: 1

   * - Start and largest step
     - Result
   * - 10 us ramp, 10 ns
     - stopped at 17.5 us
   * - 10 us ramp, 5 ns
     - stopped at 24.5 us
   * - 10 us ramp, 5 ns, 100 pF on vdda and vddd
     - stopped at 11.5 us, after a singular matrix in the core
   * - 2 us ramp, 2 ns, 100 pF on vdda and vddd
     - stopped at 10.5 us
   * - 2 us ramp, 1 ns, 100 pF on vdda and vddd
     - ran to the end (29.5 us), 7.0 min of CPU

The deck therefore starts as the residual deck does (2 us ramp, 100 pF on
both supplies, reset released after 6 us) and keeps the 1 ns largest step of
that deck. Why the rising edges fail with coarser steps in this deck and not
in the conversion deck was not found. The cost is the same item as
``deck_step`` in ``signoff/pending``.
