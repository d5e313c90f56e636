Bus ports shifted every later port
==================================

The first netlists of duragc_array and duragc_dec declared ``sel[15:1]`` and ``k[3:0]`` as single bus pins. xschem writes such a port as one comma-joined token in the ``.subckt`` line, and ngspice reads that token as one node, so every port after it was connected one place off. In the first transient of the array with the opamp, ``p1e`` landed on another net, the autozero switches never closed and the output stayed at the rail.

Fix: every bit is its own port pin (``sel[15]`` to ``sel[1]``, ``k[3]`` to ``k[0]``). Buses are still used inside the cells, where xschem expands them into separate instances.
