Latch kickback flipped the comparator
=====================================

The first comparator fed its regenerative latch directly from the preamp
output and from the 100 fF node that holds the preamp's level at the end of
reset. When the strobe turned on the latch tail, the tail node jumped by nearly
2 V and coupled through the gate capacitance of the latch inputs. The preamp
output, a high-impedance node, moved up by 0.4 V and the hold node by 64 mV.
The step of about 150 mV that a 1 mV input leaves on the preamp output was
swamped, and a -1 mV input was read as 1 at tt.

An always-on second stage now sits between the two nodes and the latch: a
pMOS pair at 2.5 uA with matched diode loads. Its outputs have equal impedance,
so the latch kick is common to both, and the preamp output sees only the
overlap capacitance of the pair. The comparator testbench reads a decision
within 1.7 ns at ss_cold for +1 mV and -1 mV.
