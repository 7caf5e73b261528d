Residual figure taken while the integrator still settled
========================================================

The first residual run at tt read 1,218 ppm at vin = vref against the
488 ppm limit, while vin = 0 read 5 ppm. The figure was the drift from the end
of cycle 1 to the end of cycle 10. The output steps listed cycle by cycle
showed no steady error of that size. At vin = vref the first cycle runs with
D = 0 and moves the output by a whole packet (0.25 V), and cycles 3 and 4
still added 2.2 mV and 0.4 mV while the loop and the references recovered from
that step and from the release of reset. From cycle 6 on, both channels
drifted by a steady 20 to 25 uV a cycle.

The settling after reset is a one-time offset of the conversion, not a charge
left each cycle. The bench now runs ten cycles after reset and fits the
drift over the second half of them. Fitted over cycles 5 to 10, the data of
the first run read 80 ppm at vin = 0 and 102 ppm at vin = vref.
