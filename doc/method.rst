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

Inputs are straight rail-to-rail ramps whose time between the header's slew thresholds (10 % and 90 %) is the table's slew, so the full ramp lasts slew / 0.8. Loads are ideal capacitors. Delay runs from the input's 50 % crossing to the output's, and the output slew is its 10 % to 90 % time, as the shipped header states. Every threshold is read from the header, and a header whose rising and falling slew thresholds differ is refused, because the benches ramp both edges alike.

.. list-table::
   :header-rows: 1

   * - bench
     - stimulus
     - figures from one run
   * - combinational
     - the related pin rises at edge A and falls at edge B, side inputs held at the levels in the cell description
     - both output edges and their supply energies
   * - clock to output
     - from the stored state, edge A captures new data; the data moves back while the clock is still active, and edge B a full cycle later stores the old data again
     - both output edges and their supply energies
   * - latch opening
     - the latch is closed on the stored state with the new data settled, edge A opens it; it closes before the data moves back, and edge B opens it again on the old data
     - both output edges and their supply energies
   * - data to output of an open latch
     - the clock holds the latch open from the operating point, the data rises at edge A and falls at edge B
     - both output edges and their supply energies
   * - gated clock
     - the clock gate is enabled (ENA high, SE low), CLK rises at edge A and falls at edge B
     - both GCLK edges and their supply energies

A flop's clock is held active after edge A until the output has settled and the data has moved. A clock that fell during a slow output transition moved DFFHQNx1's clock-to-QN by up to 3.6 % at 0.50 V. A latch must close before its data moves, or the data would pass straight through. The negative-edge flop DFFLQNx2 runs on the same benches as DFFHQNx1 with the clock levels swapped, because every bench takes its active level from the cell's ``clocked_on`` (or a latch's ``enable``).

The window after each edge is sized from the supply, the shift and the load. An output must start within 2 % of its rail and, except after the last edge, reach the other rail within 2 % before the next change of the stimulus. A point whose output has not settled is run again with a window two and then four times as long, and fails with its slew and load named if it still has not settled. The table grids are the kit's own for each cell and arc.

Starting a sequential bench
---------------------------

No sequential bench simulates an initialising cycle. Each starts from the operating point with the clock at rest, the data at its first level and the stored state set by ``.ic`` on internal nodes of the cell.

* The storage nodes (the master and slave of a flop, the latch node of DHLx1, each on the gate net of the inverter it drives) are named in the cell description with their level as a Liberty expression of the inputs and the state, for example ``(!CLK * !D) + (CLK * IQN)`` for a master that follows D while CLK is low. A ``.nodeset`` on the output does not serve, because the output net drives no gate inside the cell.
* The stack nodes between two series devices of a clocked inverter float in some states and keep the charge of the phase that last drove them. Left to the operating point they settle at a leakage equilibrium instead, which moved DFFHQNx1's clock-to-QN by 0.4 ps at 0.70 V and 4.2 ps at 0.50 V and 44 mV against an initialising cycle in a pilot at 20 ps and 1.44 fF, and at 0.50 V and 44 mV the operating point did not converge at all in one state. These nodes are listed as ``floating`` in the description. Their start voltages come from a history run, which simulates the initialising cycle once for each start condition and corner and is cached like any run.
* A run fails when a storage node or the output is more than 2 % of the supply from its expected rail at time zero or just before the first edge.
* Every short start also carries a ``.nodeset`` of every circuit node, at the voltages of an operating point of the same start condition (cell, corner, stored state, clock, data and side levels and floating-node voltages). One run finds that operating point with the plain ``.ic`` start and reads every node at time zero, and it is cached like any run. The ``.ic`` on the storage and floating nodes stays, and the internal nodes of the OSDI devices are left out, because a nodeset on them made every ``reset`` slower by more than it saved. With the nodeset ngspice reaches the operating point without gmin stepping, and the output crossings of DFFHQNx1's setup trials moved by at most 5e-7 ps. The leakage bench, which sets its own ``gmin``, takes no nodeset.

The settled run of a constraint point takes its window from the settled run that its job measured last, 1.5 times that run's clock-to-output plus transition, and the first settled run of a job keeps the window of the supply, shift and load. The stretch retry stays. 1.5 covers the largest growth of the settled clock-to-output between neighbouring slews measured on DFFHQNx1, DFFLQNx2 and DHLx1 (1.47), and ``reports/budget.md`` (section Trial cost levers) gives what both levers saved.

``tests/test_start.py`` holds every sequential bench of DFFHQNx1, DFFLQNx2, DHLx1 and ICGx2, with the nodeset, to the same bench behind an initialising cycle, both data polarities, with ``tmax`` at 0.25 ps: every delay arc within 0.1 ps and every setup, hold and pulse-width answer within 0.2 ps, and DHLx1's setup also after a closed phase that held the other state. The delay arcs of DFFHQNx1 are held at 0.70 V and at 0.50 V and 44 mV, and every other case at 0.50 V and 44 mV only, where the floating nodes move the delay most, because CI has no room for both. DFFHQNx1's setup and hold at 0.70 V are compared with an initialising cycle in ``tests/test_constraint_sweep.py``. ICGx2's test pin runs on the same benches as its enable and is left out there.

Every edge of a sequential stimulus starts and ends on a 1 fs grid. DHLx1 at ``tt_0p70v_fresh`` stopped on "timestep too small" in one hold trial whose clock ramp started 35 as after a time point of the solver, and ran with the start moved by 0.1 fs or more. ICGx2 at ``tt_0p70v_pbti10`` stopped the same way in one SE setup trial (SE slew 10 ps, CLK slew 80 ps) at its stop time, 4e-25 s short of it, so a search trial that stops on "Timestep too small" runs once more 1 fs later, a two-hundredth of the search's resolution, and fails if it stops again. Any other ngspice error fails the trial at once.

Histories
---------

The floating stack nodes remember what the cell did before the run, and at 0.50 V a setup or hold moves with that memory by several ps. Each cell description lists the histories that its setup, hold and pulse-width tables are searched under, and every entry holds the largest answer over them.

.. list-table::
   :header-rows: 1

   * - history
     - how the run starts
     - searched for
   * - ``same``
     - the initialising cycle above. A latch or clock gate that starts open is first closed on the state the run starts from, then opened again one wait (the larger of 400 ps and 1.5 settle times at 1 fF) before the run
     - every bench, and every constraint table
   * - ``settled``
     - the inputs held at the run's first levels until every floating node has settled. The floating nodes get no ``.ic`` and take the DC operating point of the start
     - the constraint tables of DFFHQNx1, DFFLQNx2, DHLx1 and ICGx2
   * - ``other``
     - as ``same``, but the closed phase holds the other state, and the data moves to its first level while the latch is closed
     - the constraint tables of DHLx1 and ICGx2 whose trials start with the latch open, which leaves out DHLx1's pulse and ICGx2's low pulse
   * - ``closed``
     - the clock held at the level that closes the master or latch on the run's state until every floating node has settled, with the data at the value that stored it. The history run starts from that DC operating point, with the floating nodes free, and then follows ``same`` from the opening edge: a flop's clock goes to rest and the data moves to its first level one wait later, and a latch opens, each one wait before the run
     - the constraint tables of DFFHQNx1 and DHLx1 whose trials start with the master or latch open, which leaves out DFFHQNx1's low pulse and DHLx1's pulse

A settled start is the limit of a clock stopped at the run's first level, as a clock gate or a wait during a voltage switch leaves it, and a closed start the limit of a clock stopped at the other level and then restarted. The nodes take hundreds of ns to get there. At ``tt_0p50v_both44`` DFFHQNx1's setup with D falling needs up to 5.11 ps more closed than under ``same`` (``reports/history_study.md``), and ``tests/test_stopped_clock.py`` holds that table within 3 ps of a hand-written bench whose clock stood high for 1 us before a low phase of 440 ps. DHLx1's setup with D falling at 320 / 320 ps and ``tt_0p50v_both44`` was 129.02 ps under ``same``, 134.87, 138.54 and 139.86 ps with the latch held open 10 ns, 100 ns and 1 us before the run (the history run at a 20 ps time step, the trials at 2 ps), and 139.86 ps settled. ngspice stopped on a singular matrix in some of these operating points, in DFFHQNx1's at 0.50 V and 44 mV when solved free and in ICGx2's high pulse there when solved from the floating voltages of ``same``. A settled or closed operating point is therefore solved free and, where ngspice stops, once more from those voltages, and a second stop fails the run.

A flop reaches no closed phase that held the other state, because its master holds the stored state through the phase before every edge, so the cell reader refuses ``other`` for it. Which histories a cell lists comes from ``reports/history_study.md``, made by ``figard history-study`` at ``tt_0p70v_fresh`` and ``tt_0p50v_both44``. It searches every constraint table under every history that the cell's logic reaches, at the first, middle and last slews of both axes, and lists ``same`` and then, while some history needs more than the search's 0.2 ps over all those listed at some point, the one that needs most. ``tests/test_historystudy.py`` holds every description to the committed study.

Each point is searched first under the history that needed most at the same point at the nearest earlier corner, else at the point before it in the job, else under the first listed. Every other history gets its own settled run and one trial at that answer, and is searched only where the trial fails: from that answer plus the gap it showed at the point before, with a 0.5 ps first step, else from that answer with a 1 ps first step. ``figard verify`` does the same at its unseen points, searching the others from the table's value with a 0.5 ps first step where it lies above the first answer. A pulse-width point is tried over each data value and history in the same way, and a later one is searched from the larger of the table's value and the widest answer so far with a 1 ps first step. ``tests/test_latch_history.py`` compares DHLx1's setup with D falling at 160 / 320 ps and ``tt_0p50v_both44`` with a sweep on a hand-written deck in which the latch has been open on the old value since the operating point, measured with ngspice's ``meas``.

The settled start does not bound every open time. At ``tt_0p50v_both44`` ICGx2's SE setup with the pin falling at 5 / 320 ps needs 82.0 ps under ``same``, 91.5, 98.1 and 102.1 ps with the latch held open 10 ns, 100 ns and 1 us, and 99.1 ps settled, because N_M3_s passes 0.492 V at 1 us on its way to the 0.455 V of the operating point. That miss stands on ``signoff/pending``.

Setup, hold and pulse width
---------------------------

A constraint is the offset at which the cell still captures, judged by clock-to-output pushout. A setup offset runs from the data's 50 % crossing to the clock's, a hold offset from the clock's to the data's, and a pulse width between the two 50 % crossings of the clock. Each trial is judged at a strobe 1.5 times the settled clock-to-output plus 1.5 times its transition plus 10 ps after the capturing edge. It passes when every storage node and the output are within 10 % of the supply from the rails of the new state and the clock-to-output is no more than 10 % above its value with the data long settled, at the smallest load of the cell's grid. A trial that captures nothing is an ordinary observation of the search. Simulator errors stay failures.

.. list-table::
   :header-rows: 1

   * - table
     - trial
   * - ``setup_rising``, rise and fall
     - the data moves to the value to be stored before the clock edge
   * - ``hold_rising``, rise and fall
     - the data holds the value to be stored through the clock edge and then moves away
   * - ``min_pulse_width``, rise (high pulse) and fall (low pulse)
     - one clock pulse of the given width with the data long settled at 0 and at 1; the table holds the larger width
   * - latch ``setup_falling``, rise and fall
     - the latch is open on the old value and the data moves to the new one before the closing edge
   * - latch ``hold_falling``, rise and fall
     - the latch is open on the value to be held, closes, and the data then moves away
   * - clock gate ``setup_rising`` and ``hold_rising`` of ENA (SE low) and of SE (ENA low), rise and fall
     - the gate's latch is open while CLK is low; the pin moves before the rising edge (setup) or holds its level through it and then moves away (hold)
   * - clock gate ``min_pulse_width``, rise and fall
     - a high pulse with the gate enabled, and a low pulse during which the open latch takes ENA at 0 and at 1; the table holds the larger width

A latch's setup and hold are taken against its closing edge, and its reference moves the data with the latch left open. A setup trial passes when the latch ends on the new value and its data-to-output delay, from the data's 50 % crossing, is no more than 10 % above that reference. A hold trial has no output edge at all, so it passes when the output stays within 10 % of the supply of its level from the start of the run to the strobe and every storage node is right at the strobe. An output that glitches and recovers therefore fails. Such a trial gives the search no figure to interpolate on, so a latch's hold is closed by bisection. Both strobes sit after the later of the two crossings. ``tests/test_latch_sweep.py`` compares one latch setup, one latch hold and one DFFLQNx2 setup with a sweep in 1 ps steps on hand-written decks.

ICGx2's latch is open while CLK is low and takes ENA + SE, as the kit's ``statetable`` gives it, and GCLK is ``CLK & IQ``. The cell description carries the ``statetable`` rows, and the reader derives from them the clock level at which the latch is open and the value it takes, which the benches use as they use a latch's ``enable`` and ``data_in``. Its setup and hold are taken against the rising edge, which closes the latch, and judged on the check and the pin's edge:

.. list-table::
   :header-rows: 1

   * - trial
     - the gate ends
     - a trial passes when
   * - setup with the pin rising, hold with it falling
     - enabled
     - GCLK crosses 50 % with CLK-to-GCLK no more than 10 % above its settled value, reaches within 10 % of the supply and stays there to the strobe, and the latch node is right at the strobe
   * - setup with the pin falling, hold with it rising
     - disabled
     - GCLK stays within 10 % of ground from the start of the run to the strobe, and the latch node is right at the strobe

A GCLK pulse that dips or stops short fails, and so does a GCLK glitch that recovers before the strobe. The reference of every trial is the enabled gate with the pin long settled, whose CLK-to-GCLK also places the strobe of the disabled trials. The disabled trials have no output edge and close by bisection. The side states are those of the kit's ``when`` conditions in which the pin sets the gate: ENA with SE low, and SE with ENA low. The cell reader refuses a side state of any cell in which the constrained pin does not change the next state, because the search would then see one verdict at every offset.

The high pulse of CLK is searched with the gate enabled only, because a disabled gate passes no pulse to judge. Its GCLK pulse must cross 50 % within the pushout and reach within 10 % of the supply before the strobe, and it may fall once CLK has fallen. The low pulse opens the latch on the new ENA, and the rising edge that ends it must give a whole GCLK pulse (ENA at 1) or leave GCLK low from that edge to the strobe (ENA at 0).

A search is bracketed from a guess and closed to 0.2 ps, taking the passing end. A point's guess is the plane through its three searched neighbours, else a linear extrapolation along its row or column in the slews themselves (the kit's slews double, so the change doubles). Its first step is a tenth of the change extrapolated, at least 0.5 ps. The first point of a table starts at 0 ps (setup and hold) or 0.6 times the settled clock-to-output (pulse width), with a first step of the larger of 0.5 ps, a tenth of the larger slew and 5 % of the settled clock-to-output, because at the smallest slews a constraint follows the cell's own delay more than the slews. At most 6 doublings bracket it, and a search that has not closed within 2k + 10 trials fails with its trials printed. Closing steps are secant steps on the measured clock-to-output against its target, and bisections where a trial has no output edge. Where the answer is estimated within 0.2 ps of one end of a wider bracket, the closing trial goes 0.19 ps from that end, so that the verdict the estimate expects closes the bracket in one run.

A constraint writes the tables that the kit gives it, listed as ``tables`` in the cell description where it is not both, and a test holds each list to the kit's. DHLx1's pulse width has the high pulse only.

A description may add slews to both axes of a constraint's grid (``extra_slews``), and the tables are written on the merged index. DHLx1's setup takes 60, 120, 200, 240 and 280 ps, and its hold 60 and 120 ps. At 0.50 V the latch's D-to-Q pushout falls only about 0.35 ps for each ps of offset near the 10 % limit, so its setup bends between the kit's slews, and ``figard verify`` missed the midpoint 240 / 240 ps of the kit's grid by 7.0 ps at ``tt_0p50v_both44``. With 200, 240 and 280 ps added, every cell centre from 160 ps up lay within 0.9 ps of its direct search at that corner. The release of commit 6caf1d0 then missed four more points by 3.04 to 3.41 ps, in the setup at 120 / 120 ps (0.50 V) and 120 / 320 ps (0.60 V) and in the hold at 120 / 320 ps (``tt_0p60v_pbti44``), and passed 5 / 60 ps of the setup and 60 / 320 ps of the hold by less than 0.5 ps, so 60 and 120 ps were added to both. ICGx2's setup and hold take 240 ps. With every history searched, verify's worst points on the kit's grid lay at 240 / 240 ps, 2.62 ps from the direct search at ``tt_0p50v_both44``, 2.48 ps at ``tt_0p50v_pbti10`` and 2.45 ps at ``tt_0p50v_fresh``, and with 240 ps added the worst setup or hold point was 1.16 ps and 1.12 ps (``doc/design_review.rst``, H5).

A pulse width extrapolated from the slews before it steps first by at least 2 % of its slew. Where the pulse gets narrower than its ramp the width bends up towards the ramp: the low pulse of DFFLQNx2 at ``tt_0p50v_both44`` and 160 ps passed between 200 and 240 ps, where the smaller slews pointed at 166 ps with a step of 0.5 ps, which six doublings cannot reach.

A pulse width is never searched below the width at which a pulse with straight ramps of the table's slew still reaches the upper slew threshold. With 10 % and 90 % that width is the slew itself, which is where the kit's own tables sit from 40 ps up.

A pulse-width table holds the wider pulse of the two data values. Once one value has been searched at a slew, the other gets a single trial at that answer and is searched only if it fails. The width bends where it meets its floor, and linear interpolation on the kit's seven slews missed by up to 7.9 ps there at 0.50 V and 44 mV, so every interval whose searched midpoint lies more than 0.8 ps from the straight line gains that midpoint, for up to three passes. The refined slews are written as the table's own ``index_1``, and each corner is refined on its own.

``figard verify`` searches the fixed unseen points of every constraint table directly (the midpoints of every interval of the first and last rows and columns and of the diagonal, and one point three quarters into the last interval of each axis) and compares them with the bilinear value of the written table. A difference over 3 ps fails the command and CI. At every aged corner it also simulates every delay and slew table at the same points, and a difference over 5 % of the simulated value or 2 ps, whichever is larger, fails it too. ``tests/test_constraint_sweep.py`` compares one setup and one hold answer with a sweep of the data edge in 1 ps steps, written apart from the search on its own deck with an initialising cycle and measured with ngspice's ``meas``.

Searching across corners
------------------------

A release searches each cell's constraint tables cold only at the fresh nominal corner. Every other corner predicts its points from corners already searched, and the pool runs each job once the jobs it needs have finished, picking the ready job with the longest chain of jobs behind it first.

.. list-table::
   :header-rows: 1

   * - corner
     - predicted from
     - guess
     - first step
   * - fresh, 0.70 V
     - its own grid neighbours, as above
     - plane or row extrapolation
     - a tenth of the change, at least 0.5 ps
   * - fresh, 0.60 V and 0.50 V
     - the fresh 0.70 V table
     - the plane of this corner's searched neighbours plus the 0.70 V answer's departure from the plane through the same neighbours, times the ratio of the settled clock-to-output at the two supplies; for a point with no neighbours the 0.70 V answer times that ratio
     - a tenth of the change from 0.70 V, at least 0.5 ps
   * - 10 mV, or any aged corner with one lower shift built
     - the one lower shift of the same supply and mode, fresh counting as 0 mV
     - its answer times the ratio of the settled clock-to-output here to that there; an earlier pulse width on its floor stays on the floor
     - a tenth of the predicted change, at least 0.5 ps
   * - 20 mV and 44 mV
     - the two highest lower shifts of the same supply and mode, fresh counting as 0 mV
     - linear extrapolation in the shift
     - half the change between the two, at least 0.5 ps; once a neighbour has been searched at this corner, its miss (found less predicted), at least 0.5 ps

An aged prediction then adds the residual (found less predicted) of the point searched before it in the same row, else the same column, at this corner. Where one lower shift predicts, its first step becomes half that residual, at least 0.5 ps. The residual is taken against the prediction before any residual, so a constant offset is carried from point to point rather than alternating.

The ratio carries a large aging step. DFFHQNx1's high pulse at a CLK slew of 5 ps needs 81.86 ps at ``tt_0p50v_fresh`` and 127.14 ps at ``tt_0p50v_both44``. Built without the 10 and 20 mV corners at commit 9aa232c, the 44 mV search started from the fresh answer with a 0.5 ps step, doubled six times to 113.86 ps with every trial failed, and left the corner out (``doc/design_review.rst``, H6). A constraint near zero still brackets with the 0.5 ps floor on the step (DFFHQNx1's hold fall at 80 / 5 ps moves from -0.60 ps fresh to +1.16 ps at ``tt_0p50v_pbti10``). A pulse width on its floor says nothing of the ratio, so it is predicted on the floor, at the fresh lower supplies too.

Where the slope of the excess (clock-to-output less its target, against the offset) is known from the same point at the nearest earlier corner, or else from the point searched before it at this corner, the first step is read off the first trial. It goes to where that trial's excess and the slope put the answer, and 0.05 ps past it, provided that lies within four plain first steps. A prediction places the first trials only, so every answer still rests on a passing and a failing trial 0.2 ps apart. A needed job that failed is passed as missing, and the job predicts from what remains, or searches cold.

A setup or hold table is searched in slices of at most four data-slew rows, one job each, so that one 49-point table does not hold a corner up. Answers are keyed by row and column, and a table is written only when every point is answered exactly once. Pulse-width tables are one job each and are predicted through the earlier corners' tables, interpolated linearly at each slew. A pulse-width point starts with the data value that needed the wider pulse at the same slew at the nearest earlier corner, and where the other value fails its single trial, its search is predicted the same way. Corners that are not asked for are not waited for, so the CI sample's ``tt_0p50v_both44`` is searched cold.

A corner at which any job fails is left out of the written library, an earlier file of it is removed, and the command prints the pending row that names it with the reason.

The cache key of a run holds the hash of ``figard/spice`` and of the measurement module that interprets the run, with the modules of ``figard.measure`` that it imports, found by walking every import in the source. The rendered deck is in the key, so a new cell or bench leaves the entries of the others valid. Values from the kit header and the cell description reach a measurement only through the run's arguments, which are in the key too.

Derates and Eq. 3
-----------------

``figard derate`` reads each aged library and the fresh library of the same supply and writes, for every table, the aged entry against the fresh one at every grid point. Delay and slew derates are aged over fresh, given only where the fresh entry is at least 1 ps. Setup, hold and pulse-width derates are increases in ps, because those tables cross zero. Each table is summarised by its least, median and greatest derate and the grid point of the greatest. The full tables go to ``build/derate/CORNER.csv``, one row an entry.

``figard verify`` plays each derate back at the same unseen points as the direct runs: the interpolated ratio times the interpolated fresh table, or the fresh table plus the interpolated increase, against the same direct simulation or search, within 5 % or 2 ps for delay and slew and 3 ps for constraints. A point whose interpolation would use an entry with no ratio fails. The playback needs the fresh corner of the same supply, so the CI sample's ``tt_0p50v_both44`` is not played back, and verify says so.

The derate script of an aged corner (``sta/derate_CORNER.tcl``) is plain OpenSTA, sourced after the fresh libraries of that supply are read and the design is linked, because ``link_design`` drops the derates set before it. It sets ``set_timing_derate -late -cell_delay`` per lib cell and defines ``set_aging_uncertainty``, which the user calls after ``create_clock`` with the setup and hold margins of their own constraints, and which sets every clock's uncertainty to each margin plus the corner's largest setup or hold increase of the flops. OpenSTA looks up a cell-delay derate by the edge at the arc's input, so each input edge of a cell gets the greater of the greatest ratios of the output edges it leads to, both of them for a clock edge. A ratio below 1 is written as 1 and an increase below 0 as 0, so the script never makes a cell faster or a margin smaller, and both are rounded up, ratios to 1e-4 and increases to 0.001 ps. Each factor bounds its cell's aged-over-fresh delay ratio at equal input slew and load. On a path the aged stages also see slower slews, which the derate does not carry, so at 0.50 V a derated path delay can fall short of the aged one. ``figard verify`` times the path of ``sta/path.v`` (DFFHQNx1, two NAND2xp33, DFFHQNx1) with ``sta/path.sdc``, once on the fresh libraries with the script and its procedure and once on the aged libraries, and fails where the derated setup or hold slack is larger than the aged one. On that path the setup uncertainty that ``set_aging_uncertainty`` adds covered the shorter derated delay. The slack difference is reported as the script's pessimism.

Eq. 3 of *Aging-Aware Voltage Scaling* (Section I), ``t = k / (Vdd - Vth_eff - dVth)^2``, is fitted to each entry of each delay table (``cell_rise`` and ``cell_fall``) of one arc, supply and mode, on the fresh, 10 mV and 44 mV tables. With ``u = 1 / (Vdd - Vth_eff)`` it reads ``1 / sqrt(t) = (1 - u dVth) / (sqrt(k) u)``, a straight line in ``dVth``, so each entry is a linear least-squares fit in ``y = 1 / sqrt(t)`` with a closed form, each residual divided by ``y`` so that the residuals are relative. A flat entry gives ``u = 0`` and a falling one ``u < 0``, and both stay finite. A singular system, a delay that is not positive, or a line that reaches zero between 0 mV and the largest shift or at 20 mV is a failed fit and fails the check. The fit predicts the 20 mV table, which it never saw, and ``figard verify`` fails where any entry errs by more than 5 %. ``Vth_eff = Vdd - 1 / u`` is reported as a figure (least, median and greatest over the entries with ``u > 0``, and the count of flat or falling entries), never gated.

Leakage and internal power
--------------------------

Leakage is taken in every state: every input combination and, for a flop or a closed latch, both stored states. An open latch holds its data, so it has one state for each input combination (six states for DHLx1 and twelve for ICGx2, as in the kit). The history run of a held state stores it through the first input that can store it with the others at their levels, else with the other inputs moved to levels that store it and back once the latch has closed (ICGx2 in ``CLK * ENA * SE`` with IQ low). A cell description may leave some floating nodes to the operating point in the held states (``leakage_from_operating_point``). ICGx2 does so for the stack of its output NAND, which sits a threshold below the supply with CLK high and IQ low, where rounding puts it at the supply. Rounded, it gave 174.7 pW in ``CLK * ENA * SE * !GCLK`` at ``tt_0p70v_fresh`` against signoff's 254.1 pW, and 239.4 pW left to the operating point. The benches keep these nodes' history voltages, because at 0.50 V and 44 mV the NAND stack moved the setup with ENA rising by 2.3 ps. Both leakage benches set ngspice's ``gmin`` to 1e-15 S. At its default of 1e-12 S every node at the supply leaks about 1 pA through ``gmin``, which in the release build's first run put DFFHQNx1 at 225 pW in the state ``!CLK * D * !QN`` at ``tt_0p70v_nbti10``, where the same held run gives 134 pW with 1e-15 S and signoff's own simulation gave 139.7 pW. A combinational cell is solved for its DC operating point. A flop is held in its state for 200 ps from the start above and its supply current is read at the end, where it must have moved less than 2 % over the last tenth. Its floating nodes start at the rail that last drove them, the history run's voltage rounded to the nearest rail, so the figure is the leakage of the state about 200 ps after it is reached. A cell held longer in the state, as behind a stopped clock, leaks more, because its floating nodes leave the rails for the operating point's equilibrium. With the operating point's equilibrium and the default ``gmin``, DFFHQNx1 drew 244 pW in the state ``CLK * !D * QN`` at 0.70 V in the first characterisation of the sample, where signoff's own simulation gave 146.8 pW. That comparison has not been repeated with the smaller ``gmin``. The Liberty file carries each state with its ``when`` and the mean as ``cell_leakage_power``.

Internal energy comes from the delay runs. It is the supply energy drawn from the edge to the next change of the stimulus, less the quiet current just before the edge times the window, and for a rising output less the load's C V\ :sup:`2`, which the supply delivers into the load. It is written per arc as ``rise_power`` and ``fall_power`` on the output pin, over the arc's own grid.

Pin capacitance
---------------

The pin is ramped up and down with a 20 ps slew while every output carries the smallest load of the cell's grid. The capacitance of each edge is the charge drawn from the pin's source over the swing divided by the supply. Each side state in the cell description is measured, and the Liberty file carries the largest value with the range seen.

Timed path
----------

The critical path of ``sta/path.v`` is simulated as one deck, rendered from the Verilog netlist itself (``figard/decks/path.sp``), with the shifted cell netlists of ``build/netlist``. One clock source drives both flops with the table slew of 20 ps, each net between cells carries 1 fF, the capture output carries the flop's smallest load index (0.72 fF) and the NAND2xp33 side inputs are tied to the supply. The same description writes the OpenSTA constraints: ``set_clock_transition`` for the slew, because OpenSTA ignores ``set_input_transition`` on an ideal clock, ``set_load`` on the three nets and the output, the tied inputs by ``set_case_analysis`` and no uncertainty.

Every flop holds the value that its data pin shows when the run starts, set by ``.ic`` on its storage nodes and, for its floating stack nodes, from the cell's own history run at the same state and inputs, as the cell's other benches start. Storage nodes alone do not serve: at ``tt_0p70v_both44`` the operating point of the path then stopped on a singular matrix. The data pin of the launch flop moves at 20 ps, the launch edge follows one settle time later, the clock falls halfway through the period and rises again for the capture edge.

- The arrival is the launch clock's 50 % crossing to the capture pin's 50 % crossing, with the capture edge three settle times later, where the capture pin must be within 10 % of its new rail.
- The minimum period is the least launch-to-capture time at which the capture flop stores the launched value with clock-to-output within 10 % of its settled value, the setup criterion. It is searched like setup from the arrival plus a quarter of the settled clock-to-output, closed to 0.1 % of the period, and fails where even the shortest period the clock ramps allow (50 ps) passes.

OpenSTA times both edges of the capture pin on the corner's libraries. Its period is the arrival plus the capture flop's library setup time at the arriving slew, which is the launch-to-capture time at zero setup slack. Both figures must lie within 10 % of the SPICE figures on both edges. OpenSTA then writes the path's SDF to three decimal places, a second OpenSTA reads it back over the same libraries, and the annotated arrival must equal the table arrival within the rounding of three delays and two reports (0.0025 ps).

A hand-written deck of the same path (``tests/cases/path_second.sp``) reaches its state through three clock pulses from a free operating point instead. At ``tt_0p70v_fresh`` its arrival agreed with the bench within 0.2 ps, but its capture passed about 1 ps earlier, because the capture flop's floating stack nodes hold a different charge after pulses that toggled it. The test that compares the two therefore holds the period to 3 ps. The two edges' minimum periods are 12 ps apart at that corner (128.8 and 116.8 ps), so a swapped edge still falls out.

Mapping
-------

``figard map`` maps ``synth/counter.v`` with the libraries of each corner. The counter is a four-bit step with an enable, and each cell kind of the corner sets the define of its own block. Every block drives an output or the count, so ``synth`` keeps it. The clock ``clk`` is a port whenever a sequential kind is present, and ``count`` is an input when no positive-edge flop holds it.

.. list-table::
   :header-rows: 1

   * - kind
     - define
     - block
     - cells
   * - logic
     - none
     - ``count_next`` from ``count`` and ``enable``
     - INVx1, NAND2xp33
   * - posedge_flop
     - ``POSEDGE_FLOP``
     - ``count`` register on the rising edge of ``clk``
     - DFFHQNx1
   * - negedge_flop
     - ``NEGEDGE_FLOP``
     - ``count_next`` registered on the falling edge of ``clk`` into the output ``count_fall``
     - DFFLQNx2
   * - latch
     - ``LATCH``
     - ``count_next`` held in the output ``count_held``, transparent while ``clk`` is high
     - DHLx1
   * - clock_gate
     - ``CLOCK_GATE``
     - ``count_next`` registered on the rising edge of ``clk`` into ``count_taken`` when ``take`` is high
     - ICGx2 and DFFHQNx1

``synth -noabc`` is followed by ``dfflibmap`` with every sequential library of the corner and by a single ``abc -g NAND`` whose script leaves out ``scorr``, because that step prints a warning on every run once the flops are outside ABC. ``dfflibmap`` maps ``$_DFF_P_`` to DFFHQNx1, ``$_DFF_N_`` to DFFLQNx2 and ``$_DLATCH_P_`` to DHLx1, and adds the inverters that the QN-only flops need. The techmap of ``synth/cells_map.v`` then turns ``$_NAND_`` and ``$_NOT_`` into NAND2xp33 and INVx1.

``clockgate -liberty`` runs before ``dfflibmap`` where the corner has a clock gate, and turns the enable of ``count_taken`` into one ICGx2 in front of its four flops, whose SE it ties low. It gates rising-edge flops only, so the clock-gate kind needs the positive-edge flop kind at the same corner. OpenSTA then times the gated registers with a propagated clock, and the check fails unless their worst setup and hold paths run from ``clk`` through CLK and GCLK of the gate.

The latch is placed in the counter as a ``$dlatch`` cell and read with ``read_verilog -icells``. Yosys 0.69 warns on every latch it infers from a process, ``always_latch`` included, and any Yosys warning fails the check.

The check fails on any ``$_`` cell left, on a cell that is not one of the corner's own, on a kind of the corner that ``stat`` does not show, and on any warning of Yosys or of OpenSTA, which then times the mapped netlist with ``check_setup -verbose``. The tests map the negative-edge flop, latch and clock-gate kinds with made-up scalar libraries from ``tests/cases/mapping``.
