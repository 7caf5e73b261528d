Conversion run at the default tolerance
=======================================

The 64-cycle conversion takes about 21 minutes at tt with ``reltol = 1e-4``
and more than 30 minutes at ss_cold, where it ran past the bench's time-out.
With ``reltol = 1e-3`` a 20 us trial was a third faster, but the whole run
stopped with a timestep too small at tt (vin = 0 and vin = vref) and at
ss_cold, all within the conversion after reset. A maximum step of 20 ns
instead of 5 ns failed the same way during the supply ramp. The bench keeps
the project's ``reltol = 1e-4`` and a 5 ns step, and its time-out is raised to
60 minutes.
