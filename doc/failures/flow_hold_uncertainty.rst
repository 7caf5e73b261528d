Hold repair against the setup uncertainty
=========================================

The first flow run of the controller stopped in clock tree synthesis with
RSZ-0060 (max buffer count reached). The constraints gave
``set_clock_uncertainty 5.0`` without ``-setup``, so OpenSTA applied the 5 ns
to hold as well. Every register-to-register path then missed hold by about
4.8 ns, and the repair inserted 101 buffers before it gave up.

The uncertainty now applies to setup alone. The flow's own hold margin of
0.1 ns stays, and the routed block closes hold with 0.17 ns at the fast corner
after the 5% derate.
