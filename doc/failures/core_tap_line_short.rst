Shared tap line in the switch row
=================================

The first drawing of integrator_core took each tap strip to the channel on its
own metal2 line at the height of the strip. The switch row holds two groups,
the pMOS of S1i and S1r in a well on vref and the nMOS switches on the
substrate, and both strips sat at the same height. The substrate tie's line
ran left over the well tie's line, so LVS reported the ports vssa and vref
shorted through the substrate net.

Each tap strip is now joined by a short metal1 strap to its row's own
diffusion bus of the bulk net (vref, vssa, vdda or tail), which every row
holds. No tap line leaves a row.
