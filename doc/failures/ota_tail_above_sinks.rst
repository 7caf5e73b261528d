OTA slew limited by the folding sinks
=====================================

The first OTA ran its input pair from a 30 uA tail into folding sinks of
20 uA. In the first integrate phase after reset at vin = vref the output rose
at 2 V/us instead of the 4 V/us expected from 20 uA into about 5 pF, and the
error 450 ns into the phase was 500 ppm of the step at tt.

While x is pulled low the x-side input device delivers more than its sink can
take, so its drain rises towards the tail, the device drops into triode, and
only the sink current (20 uA) flows there. The other 10 uA of the tail goes
through the reference side and is subtracted in the mirror, which leaves
10 uA for the output. The tail and both sinks were set to 25 uA. The supply
current of a folded cascode is twice the sink current whatever the tail is,
so the OTA stays at 59 uA at tt, and the output now slews at 25 uA in both
directions.
