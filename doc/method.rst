Measurement method
==================

Every figure comes from a transient or DC run of the kit's extracted netlist in libngspice, with ``bsimcmg.osdi`` and ``7nm_TT.pm`` at 25 C. A worker process holds one session, loads the OSDI model once, sources a deck once and then changes the corner and the stimulus with ``alterparam`` and ``reset``. ``tmax`` is 2 ps on every transient.

Netlists
--------

``figard netlist`` copies the cell's subcircuit and its parasitic subcircuits from the kit's ``.sp`` into ``build/netlist/CELL.sp``. Device names change from ``M`` to ``N`` (ngspice wants that for OSDI models), ``W=`` is dropped because the OSDI BSIM-CMG sizes by ``nfin`` and rejects ``w``, and every device gets ``delvtrand={-dvthn}`` (NMOS) or ``delvtrand={-dvthp}`` (PMOS). A positive ``delvtrand`` lowers the threshold magnitude, so the minus sign makes a positive shift age the device. The netlist defines no ``dvthn``, ``dvthp`` or ``vdd``. Our decks and signoff's corners set them.

Shift proof
-----------

A one-fin ``nmos_rvt`` and ``pmos_rvt`` (L = 20 nm), written through the same device rule as the cells, are swept in DC at a drain bias of 50 mV. The threshold is the gate voltage at which the drain current reaches 100 nA, interpolated in log current on a 0.5 mV sweep.

.. list-table::
   :header-rows: 1

   * - requirement
     - bound
   * - extracted shift against the requested one (10, 20, 30 and 44 mV)
     - 1 mV
   * - sign
     - NMOS threshold rises, PMOS threshold falls (more negative)
   * - polarity that a mode leaves alone
     - 0.1 mV

``figard shift-proof`` prints the table and fails on any miss. The table of the run recorded in ``reports/shift_proof.md`` has every shift within 0.001 mV.

Delay and slew
--------------

Inputs are straight rail-to-rail ramps whose 10 % to 90 % time is the table's slew, so the full ramp lasts slew / 0.8. Loads are ideal capacitors. Delay runs from the input's 50 % crossing to the output's, and the output slew is its 10 % to 90 % time, as the shipped header states.

.. list-table::
   :header-rows: 1

   * - bench
     - stimulus
     - figures from one run
   * - combinational
     - the related pin rises at edge A and falls at edge B, side inputs held at the levels in the cell description
     - both output edges
   * - clock to output
     - a fast initialising clock edge, then measured edges A and B that store opposite data; data changes well away from every active edge
     - both output edges

The clock is held active after a measured edge until the output has settled. A clock that fell during a slow output transition moved DFFHQNx1's clock-to-QN by up to 3.6 % at 0.50 V.

The window after each edge is sized from the supply, the shift and the load. An output must start within 2 % of its rail and, except after the last edge, reach the other rail within 2 % before the next edge. A point whose output has not settled is run again with a window two and then four times as long, and fails with its slew and load named if it still has not settled. The table grids are the kit's own for each cell and arc.

Pin capacitance
---------------

The pin is ramped up and down with a 20 ps slew while every output carries the smallest load of the cell's grid. The capacitance of each edge is the charge drawn from the pin's source over the swing divided by the supply. Each side state in the cell description is measured, and the Liberty file carries the largest value with the range seen.
