Joined core fingers stop the conversion's supply ramp
=====================================================

Magic gives every finger of the drawn integrator core its own instance, so
the core's 36 schematic MOS devices become 94 instances, about a quarter of
the MOS instances of a channel. A script joined each group of parallel
fingers (same gate, bulk, length and pair of diffusion nets) into one
instance with the summed width, ``ng`` equal to the number of fingers, and
the summed areas and perimeters, and kept every capacitor. A finger that
Magic gives ``as = 0`` took the values that the kit's subcircuit computes for
it. The result had 37 MOS instances. ``signoff sim`` accepted it as the
project's extracted netlist (``extracted = "path"``, netgen: "Circuits match
uniquely"), and the kit's mismatch follows the summed width, so a joined
device draws the spread of its fingers' mean.

At tt the alternating bench, with the breakpoint windows of
``coarse_step_starts.rst``, took 129 s of CPU on the joined core against
143 s on Magic's netlist, with 17,697 against 17,665 accepted points and
81.31 against 81.45 ppm. The stability and integrator benches gave an
integrate-phase margin of 88.91 deg and a charge error of 394.2 ppm at 0.1 Vr
on it, against 88.9 deg and 395 ppm in the clean-clone sign-off run on
Magic's netlist.

The agreement bench's transistor conversion, which is the conversion deck
with its 5 ns largest step, then stopped at 2.44 us of its 10 us supply ramp
with "timestep too small" (``signoff sim signoff/adc.toml agreement --corner
tt``). A copy of the same deck on Magic's netlist ran past that point
(``ngspice -b``, stopped by hand after 96 s). The joined core changes the
Newton iterates of the ramp enough to meet the failure that
``coarse_step_starts.rst`` describes, at a step that Magic's netlist survives.
The conversion deck's step and stimulus were not changed for this at first,
so the benches kept Magic's netlist and the script was taken out.

The conversion and over-range decks then took the ramp and edge windows of
the channel decks, with breakpoint corners every 5 ns through the 10 us
ramp, and the script came back (``layout/join_fingers.py``, run by ``make
layout``). On the joined core the conversion bench at tt ran through the ramp
and gave code 19 and code_diff 0 (benches of commit e337b6f). Its transistor
conversion took 187,129 accepted and 61,963 rejected points, 816,337
iterations and 1,285 s of CPU on 2,427 equations. The same conversion at
commit c151aba, on Magic's netlist and without the windows, took 168,927
and 69,017 points, 795,263 iterations and 1,530 s on 2,822 equations, run at
the same time on the same machine. Every figure of the conversion moved by
less than 0.5 mV or 0.01 uA.
