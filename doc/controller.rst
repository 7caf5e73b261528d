Controller
==========

The controller ``rtl/adc_ctrl.sv`` runs on the kit's 1.2 V standard cells and
clocks every register on the falling edge, when the macro's decision has
settled. After ``rst_n`` is released, or after each valid, it holds ``reset``
high for 32 cycles and then counts the decision on the N falling edges that
follow (N = 64, 1,024 or 4,096 by ``length``, taken into a register during
reset, so a change inside a conversion applies to the next one). The count is loaded into
``code`` on the last of them, ``valid`` is high for one cycle, and ``reset``
rises again at the same edge. An ideal macro gives
m = ceil((N - 1) vin / Vr), which saturates at 0 below the range and at N - 1
above it.

Logic testbench
---------------

``benches/logic_tb.sv`` runs the controller with the real-number model
``model/adc_model.sv`` in Icarus (``iverilog -g2012``) at a 1 MHz clock. The
model runs without ``+model_params``, so it is ideal, and every code is
compared with the equation above. A zero input sits on the threshold and may
read 0 or 1. Every other case must give the ideal code exactly.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Case
     - Inputs
   * - main points, at N = 64, 1,024 and 4,096
     - 0, Vr and 0.3 Vr
   * - transitions, at N = 64, 1,024 and 4,096
     - a thousandth of a step below and above the transitions to codes 1, 2,
       N/2 + 1 and N - 1, and above the last step (N - 1)
   * - out of range, at N = 64 and 4,096
     - 1.5 Vr then 0.3 Vr, -0.5 Vr then 0.7 Vr
   * - ``rst_n`` between clock edges
     - at N = 1,024 after 500 cycles and at N = 64 in the first cycle, then a
       conversion at the same input
   * - ``length`` changed after valid
     - 64, 1,024, 4,096 and back, ``length`` = 11 once
   * - ``length`` changed inside a conversion
     - 4,096 to 64 after 100 cycles and 64 to 4,096 after 10, each followed
       by a conversion at the new length

Each conversion is checked for a single valid, 32 + N falling edges from
``rst_n`` or from the last valid, the code, valid low on the next edge, and
a code that moved only with valid or under ``rst_n``. Under ``rst_n``,
``reset`` must be high and ``valid`` low, and the aborted conversion must give
no valid. The bench prints ``checks`` and ``failures``.

Reset test
----------

``benches/reset_tb.sv`` starts with every input unknown for three cycles,
asserts ``rst_n`` between clock edges, and releases it three cycles later.
From the assertion on it samples ``reset``, ``valid`` and ``code`` at every
clock edge and every output change, through one 64-cycle conversion and a
second ``rst_n`` pulse in the middle of the next. The decision is unknown
until the controller leaves reset, then follows a fixed 16-bit LFSR. The test
prints ``unknown_outputs``, the number of the 14 output bits that were ever
unknown.

``benches/logic.py`` compiles and runs both, and fails when either does not
compile, does not reach ``$finish``, or leaves a figure out.

Implementation
--------------

``flow/run.py`` takes the controller through the kit's stock OpenROAD flow
(``$FLOW_HOME``, platform ihp-sg13g2, Yosys with ``read_slang``) to a routed
and filled layout under ``build/``. ``flow/config.mk`` and
``flow/adc_ctrl.sdc`` hold the settings.

.. list-table::
   :header-rows: 1
   :widths: 35 65

   * - Setting
     - Value
   * - clock
     - 1,000 ns, setup uncertainty 5 ns
   * - decision input
     - arrives 100 ns after the rising edge
   * - ``rst_n``, ``length``, outputs
     - 200 ns input and output delays on the rising edge
   * - derate
     - 0.95 early, 1.05 late, on cells and wires
   * - corners
     - ``CORNERS = slow fast`` (1.08 V at 125 C, 1.32 V at -40 C), hold margin 0.1 ns
   * - clock tree
     - ``CTS_CLUSTER_SIZE`` 8, ``CTS_CLUSTER_DIAMETER`` 50, ``CTS_BUF_DISTANCE`` 100
   * - routing
     - Metal2 to Metal5, tracks at 0.48 um in x and 0.42 um in y on Metal1 to
       Metal5, layer adjustment 0.3
   * - fill
     - ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only, placed before detailed routing

The hold uncertainty is left at zero on purpose. With the 5 ns setup
uncertainty applied to hold too, every register-to-register path needed 5 ns
of delay and the repair ran out of buffers (failure note "Hold repair against
the setup uncertainty").

A hook after the final report writes the worst setup and hold slack of each
corner, after RC extraction, to ``6_corner_slack.rpt``. The script reads it,
the route's DRC report and its metrics, and checks that the final constraints
still carry the derate. It prints ``violations`` (route DRC errors plus nets
that break the antenna rule) and the worst ``setup_slack_ns`` and
``hold_slack_ns`` of the two corners. The flow's ``make lvs`` fails as
installed and is not run.

Results
-------

Both benches were run with ``signoff sim signoff/adc.toml BENCH --corner tt
-j 1``. The logic figures come from the ideal real-number model, and the flow
figures from the routed layout extracted by OpenRCX.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Figure
     - Value
     - Limit
   * - ``logic.failures`` (292 checks)
     - 0
     - at most 0
   * - ``logic.unknown_outputs``
     - 0
     - at most 0
   * - ``flow.violations``
     - 0
     - at most 0
   * - ``flow.setup_slack_ns``, slow (fast 294.54)
     - 293.79
     - at least 0
   * - ``flow.hold_slack_ns``, fast (slow 0.42)
     - 0.17
     - at least 0

The logic bench takes about 2 s. The flow placed 268 cells (42 registers,
4,131 um2, 36% of the core) and took 86 s of wall time and 108 s of CPU time
with two threads.

The planted fault ``tests/faults/controller_extra_cycle.patch`` ends each
conversion one cycle late. Applied to a copy, it gave 84 failures of 292
checks.
