Conversion decks lost their controller in a project path with capitals
=====================================================================

The conversion and over-range decks load the controller with
``sim_args=["$ROOT/build/rtl/adc_ctrl.vvp"]``. ngspice lowercases the whole
model line, quoted string included, so in a clone whose path holds capitals
Icarus was handed a file that does not exist ("Unable to open input file").
ngspice only warns that the co-simulator has no inputs and outputs and runs
the converter on, with reset and the code bits never driven. The conversion
bench ran for 13 minutes of CPU that way before it was stopped by hand. The
figures script would have failed it at the end with "valid never rose". A
four-line d_cosim deck gave the same message with a path in ``/tmp`` that
held capitals, and none once the path was relative.

The conversion bench now copies ``build/rtl/adc_ctrl.vvp`` into its run
folder, where ngspice runs, and names it there without a path. It fails at
once when the controller has not been built. The plain decks need no change,
because ``signoff sim`` copies the controller named in ``sim_args`` into the
run folder and rewrites the line to a relative name. A conversion through the
plain deck in a clone whose path holds capitals (``signoff sim signoff/adc.toml
conversion --corner tt``, commit bff1405, before the deck became
``conversion_deck``) loaded the controller and gave code 19.
