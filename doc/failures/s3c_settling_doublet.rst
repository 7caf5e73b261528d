Slow settling through the C3 reference switch
=============================================

With S3c at 0.6 um (5.2 kohm at ss_cold), the integrator bench gave a settling
error of 188 ppm of the step 450 ns into the integrate phase at ss_cold, while
tt and ff_hot gave about 55 ppm. The last millivolts decayed with a time
constant of about 45 ns, twice that of the loop crossover.

In the integrate phase C3 hangs on the output through S3c, so the load carries
a zero near 1/(2 pi R C3), about 8 MHz at ss_cold, just above the 5 MHz loop
crossover. The pole-zero pair left a slow tail in the step response. S3c was
widened to 1.5 um (1.9 kohm at ss_cold), which brings the error to 8 ppm at
every corner. Its own channel charge lands on y and vcm_y, outside the island.
The extra capacitance on y does shift how the S3x channel splits when S3x
opens, which moved the offset at ff_hot from -0.11 fC to -0.21 fC.
