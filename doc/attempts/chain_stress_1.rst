.. ============================================================================
.. chain_stress_1.rst           Divider chain device stress, first pass
.. ============================================================================

Divider chain device stress, attempt 1
======================================

1. Design
---------

The divider chain start bench (benches/divstart.sp) runs both divide-by-2
stages, the level converter and the counter with the bias and their loads
from a 4 ns ramp of both supplies. A replica of a ring output stage on the
shared tail bias clocks the chain at 3 GHz once the bias runs. For each of
the 78 lv devices of the converter and the counter the bench takes, at every
time point, the largest voltage between any two terminals, and prints the
worst over 34 ns.

The level converter's input gates first rose to 2.2 V at the end of the
ramp. An lv NMOS switch across each feedback resistor now holds the gates at
the inverter threshold until an hv NMOS on the tail bias releases it (failure
note 46). A second counter was then tried in which every TSPC flip-flop is a
static master-slave pass-gate flip-flop with weak holders, with clock phases
from one shared stage and the feedback gate's stacks reordered so that no
node floats.

2. Results
----------

The following table gives the worst lv device of the chain (V, limit 1.32)
from the divider chain start bench, schematic. The converter figures are the
converter's own worst device.

.. list-table::
   :header-rows: 1

   * - Netlist
     - tt
     - ss
     - ff
   * - First converter, TSPC counter
     - 2.222 (xc2c.xmn1p)
     - 2.185 (xc2c.xmn1p)
     - 2.248 (xc2c.xmn1p)
   * - Converter with start-up hold, TSPC counter
     - 1.452 (xcnt.xf1.xmn2)
     - 1.373 (xcnt.xf1.xmn2)
     - 1.522 (xcnt.xf1.xmn2)
   * - Converter alone, with start-up hold
     - 1.239
     - 1.274
     - 1.299
   * - Static flip-flop counter, not kept
     - 1.296
     - 1.232
     - 1.356

3. Analysis
-----------

Through the ramp itself no device of the chain now exceeds 1.32 V. The
remaining stress is normal clocking of the counter. In the TSPC flip-flop the
rising clock lifts the floating y node to about 1.33 V through the precharge
PMOS, and the falling clock draws x to -0.23 V before the stacked PMOS can
charge it, so the evaluation NMOS sees 1.45 V at tt. The static counter
removes the floating nodes, but at ff, where vdd is 1.26 V and only 60 mV of
headroom remains, the pass gates' charge injection still gives 1.356 V, and a
plain inverter driven from the counter clock reaches 1.331 V. That counter
also added 7 MOS, 13 to 25 ps of clock-to-div delay and up to 1.5 points of
duty, so it was not kept. The next attempt must slow the counter clock's
edges or clamp the internal nodes at ff without losing the count at 1.1
times the highest band (5.81 GHz at ff).
