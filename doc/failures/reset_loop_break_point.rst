Break point of the reset loop
=============================

The reset loop was first broken in the out wire by double injection, as the
integrate phase is. The return ratio there fell at 20 dB per decade from
100 Hz to 10 MHz, but its phase rose to +90 degrees, so it behaved as
-gm/(s C2) and the margin read at its crossing meant nothing. The closed-loop
response at x with vcm_x driven gave the same curve.

With the OTA output current taken away, out and x are still joined by C2 and
by the preamp, and the two close a positive loop: out drives x through the
preamp, and x drives out back through C2. The return ratio at the out wire
therefore has a pole in the right half-plane, and the Bode margin does not
apply. The reset loop is now broken in the wire from Saz to x, with the
integrate loop through C2 closed. That return ratio has one unity crossing,
near gm/(2 pi C2) of the preamp (580 to 840 kHz over the corners), with about
82 degrees of margin.
