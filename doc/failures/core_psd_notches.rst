pSD notches between pMOS fingers
================================

The pMOS rows of integrator_core are drawn as single-finger PCell units 0.6 um
apart. The PCell's pSD reaches 0.18 um past the active area at the sides but
0.4 um past it at the gate ends, so a pSD rectangle drawn 0.18 um around each
row closed the gap only between the active areas and left 0.24 um notches at
both ends of every gap. The kit's deck reported 74 pSD.b markers.

One pSD rectangle now covers each pMOS group, 0.18 um past the outer fingers
and 0.4 um above and below the tallest finger.
