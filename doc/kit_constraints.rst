Constraints against the kit
===========================

The release report compares our setup and hold tables at ``tt_0p70v_fresh`` with the kit's own tables of the same cell in its TT SEQ library. Every entry of each ``rise_constraint`` and ``fall_constraint`` table is compared on the same indices, ours less the kit's. Recovery and removal tables are compared in the same way where a cell has them.

A table with an entry more than 3 ps from the kit's must be explained in this note, or the release report fails. Each explanation is read from a measured waveform of the cell at the entries in question, not from the tables alone.

Each explanation is a subsection whose heading is the cell's short name, the constrained pin, the timing type and the table, for example ``DFFHQNx1 D setup_rising rise_constraint``, underlined with ``-``. The report shows the explanations of the tables past 3 ps only.

The explanations are measured with ``figard probe``, which runs the characterisation's own setup or hold trial of one table entry at the offsets given. It prints the settled delay, measured with the data long settled, and then for each offset whether the trial passes, the measured delay and its pushout in percent of the settled delay. A flop's trial passes when the new value is stored and the clock-to-output delay is at most 10 % over the settled delay, which is the criterion of the search that writes our tables. A latch's hold trial is judged on the held level alone, so the probe prints only pass or fail for it.

The probes of DFFHQNx1 read the tables of the release build of commit 91b72d1. The DFFLQNx2 and DHLx1 tables probed come from a characterisation of the two cells at ``tt_0p70v_fresh`` at commit 6caf1d0 in a scratch build folder. The report reads the release build of commit 453fc2b, whose constraint tables at ``tt_0p70v_fresh`` differ from those of the release build of commit 4f6d86c by a nodeset start and sized settled windows, with the same counts past 3 ps and largest differences within 0.01 ps. Against the probed tables, its DFFHQNx1 tables have the same counts past 3 ps and largest differences within 0.02 ps, and its DFFLQNx2 tables the same counts and largest differences within 0.01 ps. DHLx1's setup and hold were searched again there on a finer grid (section Setup, hold and pulse width of the note Measurement method), which moved each table's largest difference by 0.05 to 0.07 ps at the same entry and left 13 entries of the hold ``fall_constraint`` past 3 ps instead of 15. The DHLx1 subsections below give the figures of the tables probed. Every probe of DFFHQNx1 below was run at commit 2b18e7d, whose working tree held uncommitted changes, at ``tt_0p70v_fresh`` with the load of the constraint searches (0.72 fF) and a scratch build folder. We first ran the probe once at each of the 61 entries past 3 ps, with our value and the kit's value as written in the two libraries as the offsets (``--offsets OURS KIT``). The results are:

- Each of our values passes, with a pushout between 6.89 % and 10.00 %.
- Wherever the kit's value is smaller than ours, it fails our trial, so the kit is optimistic there in our simulation.
- Wherever the kit's value is larger than ours, it passes with a pushout under 10 %, so the kit is pessimistic there.

Each subsection then gives a finer sweep at the largest difference and at one other entry of the table. Storage node levels were read from the same trial decks, run with the master node (``N_M6_g``) and the slave node (``N_M11_g``) saved as well.

The probes of DFFLQNx2 and DHLx1 were run in the same way at commit 6caf1d0, whose working tree held uncommitted changes to the documentation only, at ``tt_0p70v_fresh`` with the load of the constraint searches (1.44 fF for DFFLQNx2, 0.72 fF for DHLx1) and a scratch build folder. A latch's setup trial passes when Q ends at the new value and its delay from D's 50 % crossing is at most 10 % over the delay with the latch left open. Its hold trial passes when Q stays within 10 % of the supply (70 mV) of its held level from the start of the run to the strobe, so a glitch that recovers still fails. The first run at each of the 100 entries past 3 ps gave these results:

- Each of our values passes. At the 53 entries with a printed pushout it lies between 8.77 % and 9.99 %, except at DHLx1 ``setup_falling`` ``fall_constraint`` with D slew 320 ps and CLK slew 40 ps (-2.10 %), where the trials just before ours have no output edge.
- At the 14 entries where the kit's value is smaller than ours, it fails our trial, 13 times without an output edge.
- At the 86 entries where the kit's value is larger than ours, it passes.

DFFLQNx2's master and slave nodes carry the same names as DFFHQNx1's, and DHLx1 stores its state on ``N_M7_g``. The levels of these nodes and of D, CLK and the output were read with a scratch script outside the repository. It builds each trial with the characterisation's own ``constraint_run`` and runs it in the probe's simulator session at the same offsets with these nodes saved as well. Its verdicts agree with the probe's at all 181 trials that both ran. The probe prints only pass or fail for a latch hold, so the sizes of Q's glitch in the two DHLx1 hold subsections come from that script.

ICGx2's tables probed come from a characterisation of the cell at ``tt_0p70v_fresh`` at commit 004b609 in a scratch build folder, and the release build of commit 453fc2b wrote the same file, and every ICGx2 probe below was run on them at that commit, with the ``--pin`` option added to the probe in the working tree, at the load of the constraint searches (1.44 fF). The kit repeats each of these groups under a ``when`` condition (``!SE`` for ENA, ``!ENA`` for SE) with the same values, and the unconditional group is compared. An enabled trial (setup with the pin rising, hold with it falling) passes on a whole GCLK pulse with CLK-to-GCLK at most 10 % over the settled value, and a disabled trial (setup with the pin falling, hold with it rising) when GCLK stays within 10 % of ground from the start to the strobe. Both need the latch node ``N_M6_g`` on its rail at the strobe. A script run once at each of the 261 ICGx2 entries past 3 ps, with our value and the kit's as the two offsets, gave the counts in the subsections below. It called the probe's own trial function and verdict, and each of our values passed.

DFFHQNx1 D setup_rising rise_constraint
---------------------------------------

We probed the largest difference (D slew 5 ps, CLK slew 320 ps, ours -11.98 ps, the kit's -3.38 ps) and the entry at D slew 320 ps and CLK slew 10 ps (ours 40.85 ps, the kit's 34.31 ps), at commit 2b18e7d and ``tt_0p70v_fresh``::

    figard probe --cell DFFHQNx1 --constraint setup_rising --table rise_constraint --slews 5 320 --offsets -12.2 -11.9824 -11 -10 -8 -6 -3.3817 0 40 80
    figard probe --cell DFFHQNx1 --constraint setup_rising --table rise_constraint --slews 320 10 --offsets 34.3139 36 38 40 40.5 40.846 45 60

At the largest difference the first printed::

    settled CLK to QN 97.95 ps, limit 107.75 ps (10% pushout)
     offset ps  trial        delay ps  pushout %
      -12.2000  fail          110.41     +12.72
      -11.9824  pass          106.36      +8.58
      -11.0000  pass          100.26      +2.35
      -10.0000  pass           97.09      -0.88
       -8.0000  pass           93.56      -4.48
       -6.0000  pass           91.97      -6.10
       -3.3817  pass           91.15      -6.94
        0.0000  pass           90.85      -7.25
       40.0000  pass           96.21      -1.78
       80.0000  pass           97.91      -0.04

With the 320 ps clock ramp, QN falls sooner when D rises near the clock's 50 % crossing than when D has long settled. Of the offsets probed the delay is least at 0 ps (7.25 % under settled) and is back at the settled value only at 80 ps. On the late side it climbs steeply and crosses the limit between -11.98 and -12.2 ps. At the kit's value our trial captures with a pushout of -6.94 %, so at this entry the kit asks for D 8.6 ps earlier than our criterion needs and is pessimistic.

At D slew 320 ps and CLK slew 10 ps the trial at the kit's value (34.31 ps) does not capture, and the delay stays past the limit up to 40.5 ps (+10.55 %). The kit is optimistic there by 6.5 ps in our simulation.

The 17 entries past 3 ps fall into two groups:

- 12 entries where ours is below the kit's, mostly in the CLK slew 160 ps and 320 ps columns. The kit's value passes at all of them, with a pushout from -6.94 % to -1.98 % in the 320 ps column, from -3.84 % to -2.56 % in the 160 ps column and of +4.33 % and +0.85 % at the other two.
- 5 entries where ours is above the kit's, at D slew 320 ps with CLK slews 5 ps to 40 ps and at D slew 160 ps with CLK slew 40 ps. The kit's value fails our trial at all of them.

In the slow clock columns the kit's values do not sit at one pushout level of our simulation, so what places them there stays unexplained by what we ran.

DFFHQNx1 D setup_rising fall_constraint
---------------------------------------

We probed the largest difference (D slew 20 ps, CLK slew 320 ps, ours -43.69 ps, the kit's -34.24 ps) and the entry at D slew 320 ps and CLK slew 40 ps (ours 31.12 ps, the kit's 26.29 ps), at commit 2b18e7d and ``tt_0p70v_fresh``::

    figard probe --cell DFFHQNx1 --constraint setup_rising --table fall_constraint --slews 20 320 --offsets -45 -43.6922 -42 -38 -34.2404 -20 0 40 80
    figard probe --cell DFFHQNx1 --constraint setup_rising --table fall_constraint --slews 320 40 --offsets 26.2891 28 30 31.1226 35 45

At the largest difference the first printed::

    settled CLK to QN 97.31 ps, limit 107.04 ps (10% pushout)
     offset ps  trial        delay ps  pushout %
      -45.0000  fail          119.69     +22.99
      -43.6922  pass          107.00      +9.96
      -42.0000  pass          104.24      +7.12
      -38.0000  pass          103.12      +5.97
      -34.2404  pass          103.39      +6.25
      -20.0000  pass          104.13      +7.01
        0.0000  pass          103.22      +6.07
       40.0000  pass           98.31      +1.03
       80.0000  pass           97.36      +0.05

With the 320 ps clock ramp, D may fall more than 40 ps after the clock's 50 % crossing and still be stored. In the waveform at the kit's value the master node still follows D while the clock is between 0.40 V and 0.46 V, and QN then rises 103.39 ps after the clock crossing. At the offsets probed from 0 ps to -42 ps the delay stays between 103.12 ps and 104.24 ps (a pushout of 6 % to 7 %), and it crosses the limit only between -43.69 and -45 ps. The kit's value lies on this flat stretch with a pushout of 6.25 %, so it passes our trial and asks for D 9.5 ps earlier than our criterion needs.

At D slew 320 ps and CLK slew 40 ps the trial at the kit's value (26.29 ps) stores the new value with a pushout of 46.96 %, and the delay is within the limit only from our value (31.12 ps, +9.88 %) on. The kit is optimistic there by 4.8 ps in our simulation.

The 15 entries past 3 ps fall into two groups:

- 10 entries where ours is below the kit's, all at CLK slew 160 ps (D slews 5 ps to 20 ps) or 320 ps (every D slew). The kit's value passes at all of them, with a pushout of 5.43 % to 5.44 % at 160 ps and 6.18 % to 7.57 % at 320 ps.
- 5 entries where ours is above the kit's, at D slew 320 ps with CLK slews 5 ps to 40 ps and at D slew 160 ps with CLK slew 5 ps. The kit's value fails our trial at all of them, with a pushout of 20.06 % to 46.96 %.

The pushout at the kit's value stays within 5.4 % to 7.6 % at the 10 entries in the slow clock columns, but at the largest difference the delay changes by only 1.1 ps over the offsets probed from 0 ps to -42 ps, so a pushout level near 6 % does not fix a setup time in our simulation. Why the kit's values lie where they do on that stretch stays unexplained by what we ran.

DFFHQNx1 D hold_rising rise_constraint
--------------------------------------

We probed the largest difference (D slew 320 ps, CLK slew 5 ps, ours -27.97 ps, the kit's -19.54 ps) and the entry at D slew 5 ps and CLK slew 320 ps (ours 15.60 ps, the kit's 11.12 ps), at commit 2b18e7d and ``tt_0p70v_fresh``::

    figard probe --cell DFFHQNx1 --constraint hold_rising --table rise_constraint --slews 320 5 --offsets -29 -27.9669 -26 -24 -22 -19.5422 -15 0
    figard probe --cell DFFHQNx1 --constraint hold_rising --table rise_constraint --slews 5 320 --offsets 11.1162 13 15 15.6001 16 18 25 80

At the largest difference the first printed::

    settled CLK to QN 48.85 ps, limit 53.73 ps (10% pushout)
     offset ps  trial        delay ps  pushout %
      -29.0000  fail           57.40     +17.51
      -27.9669  pass           53.35      +9.22
      -26.0000  pass           50.72      +3.83
      -24.0000  pass           49.72      +1.78
      -22.0000  pass           49.23      +0.79
      -19.5422  pass           48.92      +0.15
      -15.0000  pass           48.68      -0.35
        0.0000  pass           48.62      -0.48

A negative hold offset puts the crossing of the slow D ramp before the clock's. The pushout grows smoothly as D rises earlier, and the limit is crossed between -27.97 and -29 ps. At the kit's value our trial captures with a pushout of 0.15 %, so at this entry the kit's value corresponds to a clock-to-QN still at its settled value, and the kit asks for D to be held 8.4 ps longer than our criterion needs.

At D slew 5 ps and CLK slew 320 ps the trial at the kit's value (11.12 ps) does not capture, and neither does the trial at 15 ps. In the waveform at the kit's value the master node follows the new D while the clock is still below 0.42 V, and the slave and QN stay where they were. At our value (15.60 ps) the master node dips and recovers, and QN rises with a pushout of 9.70 %. The kit is optimistic there by 4.5 ps in our simulation.

The 16 entries past 3 ps fall into two groups:

- 11 entries where ours is below the kit's, at D slew 160 ps (CLK slews 5 ps to 80 ps) and 320 ps (CLK slews 5 ps to 160 ps). The kit's value passes at all of them, with a pushout between -1.28 % and +0.32 %.
- 5 entries where ours is above the kit's, in the CLK slew 320 ps column with D slews 5 ps to 80 ps. The kit's value fails our trial at all of them.

At the slow data slews the kit's values therefore sit where our clock-to-QN is within 1.3 % of its settled value, against the 10 % of our criterion. We ran nothing that tells why the kit's hold is short in the 320 ps clock column.

DFFHQNx1 D hold_rising fall_constraint
--------------------------------------

We probed the largest difference (D slew 80 ps, CLK slew 320 ps, ours 48.58 ps, the kit's 40.87 ps) and the entry at D slew 5 ps and CLK slew 160 ps (ours 40.84 ps, the kit's 36.26 ps), at commit 2b18e7d and ``tt_0p70v_fresh``::

    figard probe --cell DFFHQNx1 --constraint hold_rising --table fall_constraint --slews 80 320 --offsets 40.8696 44 46 47 48 48.5808 52 60
    figard probe --cell DFFHQNx1 --constraint hold_rising --table fall_constraint --slews 5 160 --offsets 36.2625 38 39 40 40.8427 45 60

At the largest difference the first printed::

    settled CLK to QN 97.95 ps, limit 107.75 ps (10% pushout)
     offset ps  trial        delay ps  pushout %
       40.8696  fail   no output edge
       44.0000  fail   no output edge
       46.0000  fail          127.01     +29.67
       47.0000  fail          113.58     +15.96
       48.0000  fail          109.24     +11.53
       48.5808  pass          107.62      +9.87
       52.0000  pass          102.35      +4.49
       60.0000  pass           98.43      +0.49

With the 320 ps clock ramp the master stays open well after the clock's 50 % crossing. In the waveform at the kit's value D falls while the clock is between 0.33 V and 0.51 V, the master node rises to the supply with the new D, and the slave and QN do not switch, so the trial does not capture. At our value the master node rises only part way and returns, and QN falls with a pushout of 9.87 %. The kit is optimistic at this entry by 7.7 ps in our simulation.

At D slew 5 ps and CLK slew 160 ps the trial at the kit's value (36.26 ps) does not capture either. The delay is past the limit up to 40 ps (+15.28 %) and within it from our value (40.84 ps, +9.71 %) on, so the kit is optimistic there by 4.6 ps.

The 13 entries past 3 ps fall into two groups:

- 11 entries where ours is above the kit's, in the CLK slew 160 ps column (D slews 5 ps to 20 ps and 160 ps) and the 320 ps column (every D slew). The kit's value fails our trial at all of them, with no capture at 9 and a pushout of 15.98 % and 22.79 % at the other two.
- 2 entries where ours is below the kit's, at D slew 80 ps with CLK slews 20 ps and 40 ps. The kit's value passes at both, with a pushout of 4.79 % and 5.20 %.

The kit's hold is therefore short of what our trial needs at every entry past 3 ps in the slow clock columns, by up to 7.7 ps. We ran nothing that tells why.

DFFLQNx2 D setup_falling rise_constraint
----------------------------------------

We probed the largest difference (D slew 320 ps, CLK slew 40 ps, ours 21.25 ps, the kit's 14.77 ps) and the entry at D slew 5 ps and CLK slew 320 ps (ours -60.05 ps, the kit's -56.35 ps), at commit 6caf1d0, ``tt_0p70v_fresh`` and 1.44 fF::

    figard probe --cell DFFLQNx2 --constraint setup_falling --table rise_constraint --slews 320 40 --offsets 14.766 16 18 19 20 20.5 21.251 22 25 40
    figard probe --cell DFFLQNx2 --constraint setup_falling --table rise_constraint --slews 5 320 --offsets -61 -60.053 -59 -58 -57 -56.3487 -50 -30 0

At the largest difference the first printed::

    settled CLK to QN 75.44 ps, limit 82.98 ps (10% pushout)
     offset ps  trial        delay ps  pushout %
       14.7660  fail   no output edge
       16.0000  fail   no output edge
       18.0000  fail   no output edge
       19.0000  fail          107.13     +42.01
       20.0000  fail           88.06     +16.73
       20.5000  fail           85.31     +13.09
       21.2510  pass           82.85      +9.83
       22.0000  pass           81.32      +7.80
       25.0000  pass           78.09      +3.52
       40.0000  pass           75.42      -0.03

With the 320 ps data ramp, D is still near the middle of its swing when the falling clock closes the master (0.376 V at the clock's 50 % crossing at the kit's value, 0.387 V at ours). At the kit's value the master node falls from the supply to 0.16 V about 34 ps after the clock's crossing and then returns to the supply, so the slave and QN keep the old value and the trial has no output edge. The trials up to 18 ps have no output edge either. At 19 ps QN falls with a pushout of 42.01 %, and the delay is within the limit only from our value (+9.83 %) on. The kit is optimistic at this entry by 6.5 ps in our simulation.

At D slew 5 ps and CLK slew 320 ps, D rises 56 to 61 ps after the clock's 50 % crossing, while the slowly falling clock is near 0.25 V and the master is still open. From -30 ps to -58 ps the pushout stays between 5.91 % and 7.05 %. It crosses the limit only between our value (+9.90 %) and -61 ps, where the master node falls to 0.12 V and recovers without a capture. The kit's value lies on the flat stretch with a pushout of 6.47 %, so it passes and asks for D 3.7 ps earlier than our criterion needs.

The 11 entries past 3 ps fall into two groups:

- 7 entries where ours is above the kit's, at D slew 320 ps with CLK slews 5 ps to 160 ps and at D slew 160 ps with CLK slew 40 ps. The kit's value gives no output edge at all of them.
- 4 entries where ours is below the kit's, in the CLK slew 320 ps column at D slews 5, 10, 20 and 80 ps. The kit's value passes at all of them, with a pushout of 6.47 % to 7.05 %.

At the slow data slews the kit's setup is too short for the master to capture in our simulation. In the slow clock column it sits on a stretch where the pushout changes little with the offset. We ran nothing that tells why the kit's values lie where they do.

DFFLQNx2 D setup_falling fall_constraint
----------------------------------------

We probed the largest difference (D slew 20 ps, CLK slew 320 ps, ours -15.19 ps, the kit's -10.89 ps) and the entry at D slew 80 ps and CLK slew 160 ps (ours 2.14 ps, the kit's 5.42 ps), at commit 6caf1d0, ``tt_0p70v_fresh`` and 1.44 fF::

    figard probe --cell DFFLQNx2 --constraint setup_falling --table fall_constraint --slews 20 320 --offsets -16 -15.1886 -14.5 -14 -13 -12 -10.8896 -8 0 20 60
    figard probe --cell DFFLQNx2 --constraint setup_falling --table fall_constraint --slews 80 160 --offsets 1.5 2.1446 3 4 5.424 10 30

At the largest difference the first printed::

    settled CLK to QN 119.17 ps, limit 131.09 ps (10% pushout)
     offset ps  trial        delay ps  pushout %
      -16.0000  fail   no output edge
      -15.1886  pass          129.62      +8.77
      -14.5000  pass          121.30      +1.79
      -14.0000  pass          119.15      -0.01
      -13.0000  pass          116.58      -2.17
      -12.0000  pass          114.98      -3.52
      -10.8896  pass          113.74      -4.55
       -8.0000  pass          111.94      -6.07
        0.0000  pass          111.12      -6.76
       20.0000  pass          113.25      -4.97
       60.0000  pass          118.80      -0.31

A negative setup offset puts D's fall after the clock's 50 % crossing, which the 320 ps clock ramp allows because the master stays open until the clock is well below its middle. At -16 ps the master node rises to 0.46 V and falls back, and QN keeps its old level. At our value the master node reaches the supply and QN rises with a pushout of 8.77 %, and from -14 ps on the delay is at or below its settled value. The trial thus goes from no capture to the settled delay within about 2 ps, and the search closed on that step at 8.77 % rather than near 10 %. The kit's value lies 4.3 ps on the passing side, with QN 4.55 % faster than settled, so the kit is pessimistic at this entry.

At D slew 80 ps and CLK slew 160 ps the trial behaves in the same way. At 1.5 ps the master node rises to 0.49 V and falls back without an output edge, our value passes at +9.94 %, and the kit's value passes at -1.81 %.

All 3 entries past 3 ps have ours below the kit's, at D slew 20 ps with CLK slew 320 ps and at D slews 80 ps and 160 ps with CLK slew 160 ps. The kit's value passes at all three, with a pushout of -4.55 %, -1.81 % and -0.50 %, so it sits where QN is no later than with D long settled. A pushout limit of 0 % instead of 10 % would move our value by about 1.2 ps at the largest difference and about 2 ps at 80 / 160 ps, less than the differences of 4.3 ps and 3.3 ps. What places the kit's values further out stays unexplained by what we ran.

DFFLQNx2 D hold_falling rise_constraint
---------------------------------------

We probed the largest difference (D slew 320 ps, CLK slew 80 ps, ours 9.03 ps, the kit's 20.44 ps) and the entry at D slew 160 ps and CLK slew 40 ps (ours 6.20 ps, the kit's 14.58 ps), at commit 6caf1d0, ``tt_0p70v_fresh`` and 1.44 fF::

    figard probe --cell DFFLQNx2 --constraint hold_falling --table rise_constraint --slews 320 80 --offsets 8 9.0327 10 12 14 16 18 20.4423 25 40
    figard probe --cell DFFLQNx2 --constraint hold_falling --table rise_constraint --slews 160 40 --offsets 5.5 6.2022 8 10 12 14.5807 20 40

At the largest difference the first printed::

    settled CLK to QN 79.98 ps, limit 87.98 ps (10% pushout)
     offset ps  trial        delay ps  pushout %
        8.0000  fail           89.38     +11.75
        9.0327  pass           87.93      +9.93
       10.0000  pass           86.89      +8.64
       12.0000  pass           85.34      +6.70
       14.0000  pass           84.30      +5.39
       16.0000  pass           83.55      +4.45
       18.0000  pass           82.98      +3.75
       20.4423  pass           82.45      +3.09
       25.0000  pass           81.77      +2.24
       40.0000  pass           80.68      +0.86

D holds 0 through the falling clock edge and then rises on a 320 ps ramp, and at our value it is already at 0.33 V when the clock crosses its middle. As D keeps rising, the master node, which is at the supply for D low, dips to 0.43 V about 47 ps after the clock's crossing and recovers, and QN rises with a pushout of 9.93 %. At the kit's value the master node dips only to 0.56 V and the pushout is 3.09 %. The pushout falls by about 1.1 % a ps over the first 3 ps past our value and by about 0.3 % a ps near the kit's value, so the 11.4 ps between the two spans pushouts from 9.93 % to 3.09 %. The kit is pessimistic at this entry by 11.4 ps in our simulation.

At D slew 160 ps and CLK slew 40 ps the trial is alike. The master node dips by 254 mV at our value (+9.77 %) and by 101 mV at the kit's (+2.33 %). The kit's entry also stands out of its own row. From CLK slew 20 ps to 40 ps and from 40 ps to 80 ps the kit's values at D slew 160 ps rise by 10.4 ps and 7.5 ps, where ours rise by 6.9 ps and 11.8 ps, and the pushout at the kit's value is 2.33 % here against 4.10 % and 4.53 % at its two neighbours in the row.

All 18 entries past 3 ps have ours below the kit's. They lie in the D slew 80 ps row (CLK slews 5 ps to 40 ps), the 160 ps row (5 ps to 160 ps), the 320 ps row (every CLK slew) and at D slew 5 ps with CLK slew 20 ps. The kit's value passes at all of them, with a pushout from 0.99 % to 5.70 %.

The kit's hold is longer than our criterion needs at these entries by 3.4 ps to 11.4 ps. Since the pushout at its values ranges from 0.99 % to 5.70 %, no single pushout limit of our trial reproduces it, and we ran nothing that tells why it lies where it does.

DFFLQNx2 D hold_falling fall_constraint
---------------------------------------

We probed the largest difference (D slew 80 ps, CLK slew 20 ps, ours -11.41 ps, the kit's -6.79 ps) and the entry at D slew 320 ps and CLK slew 10 ps (ours -28.39 ps, the kit's -24.10 ps), at commit 6caf1d0, ``tt_0p70v_fresh`` and 1.44 fF::

    figard probe --cell DFFLQNx2 --constraint hold_falling --table fall_constraint --slews 80 20 --offsets -12.5 -11.4084 -10.5 -9.5 -8.5 -7.5 -6.7867 -4 0 10
    figard probe --cell DFFLQNx2 --constraint hold_falling --table fall_constraint --slews 320 10 --offsets -29 -28.3917 -27 -26 -25 -24.096 -20 0

At the largest difference the first printed::

    settled CLK to QN 69.18 ps, limit 76.10 ps (10% pushout)
     offset ps  trial        delay ps  pushout %
      -12.5000  fail   no output edge
      -11.4084  pass           75.86      +9.66
      -10.5000  pass           73.31      +5.98
       -9.5000  pass           72.16      +4.30
       -8.5000  pass           71.49      +3.33
       -7.5000  pass           71.03      +2.67
       -6.7867  pass           70.78      +2.31
       -4.0000  pass           70.09      +1.31
        0.0000  pass           69.48      +0.44
       10.0000  pass           68.77      -0.59

A negative hold offset puts D's 50 % crossing before the clock's. D holds 1 and then falls, so the master node, which is at 0 V for D high, starts to rise while the master is closing. At our value it peaks at 0.44 V about 14 ps after the clock's crossing and returns to 0 V, and QN falls with a pushout of 9.66 %. At -12.5 ps the master node goes on to the supply and keeps D's new value, so QN stays at its old level. At the kit's value the master node peaks at 0.34 V and the pushout is 2.31 %. The kit is pessimistic at this entry by 4.6 ps in our simulation.

At D slew 320 ps and CLK slew 10 ps the master node peaks at 0.43 V at our value (+9.57 %) and at 0.38 V at the kit's (+4.32 %). The trial at -29 ps still stores the held value, with a pushout of 12.20 %.

All 7 entries past 3 ps have ours below the kit's, at D and CLK slews of 5 / 5, 40 / 10, 40 / 20, 80 / 20, 160 / 80, 320 / 10 and 320 / 20 ps. The kit's value passes at all of them, with a pushout from 1.34 % to 4.32 %. As for the rise table, the kit's values do not sit at one pushout level of our trial, and why they lie where they do stays unexplained by what we ran.

DHLx1 D setup_falling rise_constraint
-------------------------------------

We probed the largest difference (D slew 320 ps, CLK slew 80 ps, ours 18.71 ps, the kit's 11.28 ps) and the entry at D slew 20 ps and CLK slew 320 ps (ours -44.49 ps, the kit's -39.72 ps), at commit 6caf1d0, ``tt_0p70v_fresh`` and 0.72 fF::

    figard probe --cell DHLx1 --constraint setup_falling --table rise_constraint --slews 320 80 --offsets 11.2797 13 15 17 18 18.7108 20 25 40
    figard probe --cell DHLx1 --constraint setup_falling --table rise_constraint --slews 20 320 --offsets -45 -44.485 -43 -42 -41 -39.7219 -30 0

At the largest difference the first printed::

    settled D to Q 59.27 ps, limit 65.20 ps (10% pushout)
     offset ps  trial        delay ps  pushout %
       11.2797  fail   no output edge
       13.0000  fail   no output edge
       15.0000  fail   no output edge
       17.0000  fail   no output edge
       18.0000  fail           66.87     +12.82
       18.7108  pass           65.06      +9.76
       20.0000  pass           63.65      +7.39
       25.0000  pass           62.60      +5.61
       40.0000  pass           59.98      +1.20

The latch is open with Q low, and D rises on a 320 ps ramp before the closing edge. At the kit's value D is at 0.37 V when the clock crosses its middle. The storage node falls from the supply to 0.32 V and returns, and Q rises by 60 mV before falling back, so the trial has no output edge. At 17 ps Q reaches 0.32 V and still falls back. From 18 ps on Q switches, and the delay is within the limit from our value (+9.76 %) on. The kit is optimistic at this entry by 7.4 ps in our simulation.

At D slew 20 ps and CLK slew 320 ps, D rises 40 ps to 45 ps after the clock's 50 % crossing, while the slowly falling clock (near 0.28 V) still holds the latch open. The pushout climbs from 1.51 % at -30 ps to 9.44 % at our value and 11.61 % at -45 ps. The kit's value passes with a pushout of 3.45 %, so the kit is pessimistic there by 4.8 ps.

The 12 entries past 3 ps fall into two groups:

- 5 entries where ours is above the kit's, at D slew 320 ps with CLK slews 10 ps to 160 ps. The kit's value gives no output edge at all of them.
- 7 entries where ours is below the kit's, at D slews 5 ps to 20 ps with CLK slews 160 ps and 320 ps and at D slew 40 ps with CLK slew 10 ps. The kit's value passes at all of them, with a pushout of 3.43 % to 4.45 %.

At D slew 320 ps the kit's setup is too short for the latch to pass D at all in our simulation. Elsewhere the kit's values sit near a pushout of 4 %. We ran nothing that tells why.

DHLx1 D setup_falling fall_constraint
-------------------------------------

We probed the largest difference (D slew 5 ps, CLK slew 320 ps, ours 23.69 ps, the kit's 20.51 ps) and the other entry past 3 ps, at D slew 320 ps and CLK slew 40 ps (ours 45.10 ps, the kit's 42.08 ps), at commit 6caf1d0, ``tt_0p70v_fresh`` and 0.72 fF::

    figard probe --cell DHLx1 --constraint setup_falling --table fall_constraint --slews 5 320 --offsets 20.5139 21.5 22.5 23 23.6878 25 30 50
    figard probe --cell DHLx1 --constraint setup_falling --table fall_constraint --slews 320 40 --offsets 42.0801 43 44 44.5 45.1025 47 55

At the largest difference the first printed::

    settled D to Q 25.68 ps, limit 28.25 ps (10% pushout)
     offset ps  trial        delay ps  pushout %
       20.5139  fail           28.66     +11.59
       21.5000  fail           28.52     +11.05
       22.5000  fail           28.39     +10.54
       23.0000  fail           28.33     +10.30
       23.6878  pass           28.25      +9.98
       25.0000  pass           28.10      +9.40
       30.0000  pass           27.62      +7.52
       50.0000  pass           26.63      +3.70

D falls in 5 ps some 21 ps to 24 ps before the clock's 50 % crossing, and Q follows while the 320 ps clock ramp closes the latch. At the kit's value Q is still at 0.66 V when the clock crosses its middle, and it falls 28.66 ps after D's crossing, against 25.68 ps with the latch left open. The delay shrinks by only 0.13 ps for each ps that D moves earlier, so the 3.2 ps between the kit's value and ours changes the delay by 0.41 ps. The kit's value fails our limit with a pushout of 11.59 %, and a limit of 12 % would have passed it.

At D slew 320 ps and CLK slew 40 ps the verdict turns on whether Q switches at all. At the kit's value Q falls to 0.38 V as the latch closes and then returns to the supply, and at 44.5 ps it falls to 0.26 V and returns. At our value it switches, 2.10 % faster than with the latch left open. The kit is optimistic there by 3.0 ps in our simulation.

At both entries past 3 ps the kit's value is smaller than ours and fails our trial, once on the pushout and once without an output edge. At the first entry the difference comes from how flat the delay is near our limit. At the second the latch does not pass D at the kit's value in our simulation, and we ran nothing that tells why the kit's value lies there.

DHLx1 D hold_falling rise_constraint
------------------------------------

We probed the largest difference (D slew 320 ps, CLK slew 20 ps, ours -28.13 ps, the kit's -16.81 ps) and the entry at D slew 5 ps and CLK slew 20 ps (ours 7.63 ps, the kit's 11.65 ps), at commit 6caf1d0, ``tt_0p70v_fresh`` and 0.72 fF::

    figard probe --cell DHLx1 --constraint hold_falling --table rise_constraint --slews 320 20 --offsets -29 -28.1328 -26 -24 -22 -20 -18 -16.8122 -10 0
    figard probe --cell DHLx1 --constraint hold_falling --table rise_constraint --slews 5 20 --offsets 7 7.6321 8.5 9.5 10.5 11.6534 15 30

The probe failed the trial at the first offset of each run (-29 ps and 7 ps) and passed it at the others. The scratch script ran the same trials. For the largest difference it gave Q's largest rise towards the supply and Q's largest distance from 0 V in either direction, which the criterion judges, between the start of the run and the strobe::

     offset ps  trial   Q rise mV  % of supply  distance mV
      -29.0000  fail         91.5        13.07         91.5
      -28.1328  pass         66.6         9.51         66.6
      -26.0000  pass         29.3         4.18         29.3
      -24.0000  pass         14.1         2.01         14.1
      -22.0000  pass          8.2         1.16          8.2
      -20.0000  pass          5.9         0.84          7.0
      -18.0000  pass          4.7         0.68          6.5
      -16.8122  pass          4.3         0.61          6.1
      -10.0000  pass          2.5         0.35          4.7
        0.0000  pass          3.0         0.43          4.1

A negative hold offset puts D's 50 % crossing before the clock's. The latch holds Q at 0 V and D rises on a 320 ps ramp, so at our value D is at 0.40 V when the clock crosses its middle. The storage node falls from the supply to 0.31 V and recovers, and Q rises to 67 mV about 31 ps after the clock's crossing before returning to 0 V. Near our value the glitch grows quickly, from 29 mV at -26 ps to 92 mV at -29 ps. At the kit's value the storage node falls only to 0.49 V and Q rises by 4.3 mV (0.61 % of the supply), close to the 3.0 mV that Q still moves when D crosses together with the clock. The kit's hold therefore leaves Q all but undisturbed at this entry, and it is 11.3 ps longer than our 10 % criterion needs.

At D slew 5 ps and CLK slew 20 ps the script gave a rise of Q of 133.7 mV at 7 ps, 69.0 mV at our value, 21.8 mV at 8.5 ps and 5.0 mV (0.72 %) at the kit's value.

At all 32 entries past 3 ps ours is below the kit's, and the kit's value passes. The scratch script, run at our value and the kit's value at each of them, gave a rise of Q of 59.6 mV to 69.9 mV (8.51 % to 9.98 % of the supply) at ours and of 3.2 mV to 9.0 mV (0.46 % to 1.29 %) at the kit's. At the kit's values Q's largest distance from 0 V in either direction is at most 16.6 mV.

The kit's latch hold for a rising D thus sits where Q moves by about 1 % of the supply, against the 10 % of our criterion, and the two differ by 3.2 ps to 11.3 ps over these entries. Why the kit's values lie there we cannot tell from what we ran.

DHLx1 D hold_falling fall_constraint
------------------------------------

We probed the largest difference (D slew 320 ps, CLK slew 5 ps, ours -41.06 ps, the kit's -34.96 ps) and the entry at D slew 160 ps and CLK slew 5 ps (ours -29.58 ps, the kit's -23.97 ps), at commit 6caf1d0, ``tt_0p70v_fresh`` and 0.72 fF::

    figard probe --cell DHLx1 --constraint hold_falling --table fall_constraint --slews 320 5 --offsets -42 -41.055 -40 -39 -38 -37 -36 -34.9622 -30 -20
    figard probe --cell DHLx1 --constraint hold_falling --table fall_constraint --slews 160 5 --offsets -30.5 -29.575 -28 -27 -26 -25 -23.9683 -15 0

The probe failed the trial at the first offset of each run (-42 ps and -30.5 ps) and passed it at the others. For the largest difference the scratch script gave Q's largest dip from the supply and its largest distance from the supply in either direction::

     offset ps  trial    Q dip mV  % of supply  distance mV
      -42.0000  fail         84.9        12.13         84.9
      -41.0550  pass         69.1         9.87         69.1
      -40.0000  pass         54.6         7.80         54.6
      -39.0000  pass         43.7         6.24         43.7
      -38.0000  pass         35.1         5.01         35.1
      -37.0000  pass         28.4         4.06         28.4
      -36.0000  pass         23.6         3.38         23.6
      -34.9622  pass         20.5         2.92         20.5
      -30.0000  pass         13.6         1.94         14.0
      -20.0000  pass         10.7         1.52         11.4

The latch holds Q at the supply and D falls on a 320 ps ramp, so at our value D is at 0.28 V when the clock crosses its middle. The storage node rises from 0 V to 0.39 V about 10 ps after the clock's crossing and returns, and Q dips by 69.1 mV (9.87 %) about 16 ps after the crossing. At the kit's value the storage node rises to 0.33 V and Q dips by 20.5 mV (2.92 %). The kit's hold is 6.1 ps longer than our criterion needs at this entry.

At D slew 160 ps and CLK slew 5 ps the script gave a dip of Q of 91.5 mV at -30.5 ps, 69.0 mV at our value and 16.5 mV (2.36 %) at the kit's value.

At all 15 entries past 3 ps ours is below the kit's, and the kit's value passes. The scratch script, run at both values at each of them, gave a dip of Q of 66.1 mV to 69.6 mV (9.44 % to 9.94 %) at ours and of 14.4 mV to 32.6 mV (2.06 % to 4.66 %) at the kit's.

The kit's values for a falling D leave Q a dip of 2 % to 5 % of the supply, while those for a rising D leave a rise of about 1 %, so no single glitch size reproduces both of the kit's tables in our simulation. What sets them stays unexplained by what we ran.

ICGx2 ENA setup_rising rise_constraint
--------------------------------------

The largest difference (ENA slew 320 ps, CLK slew 160 ps, ours 109.52 ps, the kit's 94.74 ps)::

    figard probe --cell ICGx2 --pin ENA --constraint setup_rising --table rise_constraint --slews 320 160 --offsets 94.738 100 105 109 109.3 109.516 115

    settled CLK to GCLK 37.50 ps, limit 41.26 ps (10% pushout)
     offset ps  trial        delay ps  pushout %
       94.7380  fail   no output edge
      100.0000  fail   no output edge
      105.0000  fail           46.58     +24.20
      109.0000  fail           41.56     +10.82
      109.3000  fail           41.34     +10.23
      109.5160  pass           41.19      +9.83
      115.0000  pass           38.87      +3.63

At the kit's value the latch has not taken ENA when CLK rises, and GCLK makes no pulse at all. At 105 ps it pulses 24 % late. At 40 ps and 40 ps, where ours is 2.4 ps above the kit's, the kit's 52.06 ps gave a pulse 19.16 % late.

At all 31 entries past 3 ps ours is above the kit's, and the kit's value fails our trial, at 16 of them without a GCLK pulse. Our values pass with a pushout of 9.58 % to 9.99 %. The kit's setup with ENA rising is optimistic by up to 14.8 ps in our simulation, and what criterion places it stays unexplained by what we ran.

ICGx2 ENA setup_rising fall_constraint
--------------------------------------

The largest difference (ENA slew 10 ps, CLK slew 320 ps, ours 29.95 ps, the kit's 39.62 ps), a disabled trial judged on the held level alone::

    figard probe --cell ICGx2 --pin ENA --constraint setup_rising --table fall_constraint --slews 10 320 --offsets 29.5 29.946 32 35 39.62

The probe failed the trial at 29.5 ps and passed it at 29.946 ps and above, the kit's value among them. At all 9 entries past 3 ps ours is below the kit's, all with the 160 ps or 320 ps CLK slew, and the kit's value passes. The kit asks for ENA to fall up to 9.7 ps earlier than GCLK held low needs.

ICGx2 ENA hold_rising rise_constraint
-------------------------------------

The largest difference (ENA slew 320 ps, CLK slew 320 ps, ours -118.92 ps, the kit's -71.42 ps), a disabled trial::

    figard probe --cell ICGx2 --pin ENA --constraint hold_rising --table rise_constraint --slews 320 320 --offsets -119.3 -118.92 -110 -100 -90 -71.416

The probe failed the trial at -119.3 ps and passed it at -118.92 ps and above. At 40 ps and 40 ps, ours -47.38 ps at the 0.72 fF of ``tests/test_gate_sweep.py`` and the kit's -29.84 ps, the trials at -47.6, -47.375, -40, -35 and -29.8438 ps at 1.44 fF all passed. That test's sweep found GCLK below 13 mV there while the latch node rose to 0.45 V and came back to its rail by the strobe.

At all 49 entries ours is more than 3 ps below the kit's, and the kit's value passes. In our tables the setup with ENA rising lies 6.05 ps to 13.46 ps above the negative of the hold with ENA rising (6.43 ps at 40 ps and 40 ps), so a rising ENA leaves the gate neither cleanly enabled nor cleanly disabled only within that window. The kit's two tables put it 22.2 ps wide at 40 ps and 40 ps. The kit's hold is pessimistic here in our simulation by up to 47.5 ps (median 22.8 ps).

ICGx2 ENA hold_rising fall_constraint
-------------------------------------

The largest difference (ENA slew 160 ps, CLK slew 160 ps, ours -48.66 ps, the kit's -40.73 ps), an enabled trial::

    figard probe --cell ICGx2 --pin ENA --constraint hold_rising --table fall_constraint --slews 160 160 --offsets -49 -48.66 -46 -44 -40.728

    settled CLK to GCLK 37.50 ps, limit 41.26 ps (10% pushout)
     offset ps  trial        delay ps  pushout %
      -49.0000  fail           41.63     +11.00
      -48.6600  pass           41.18      +9.81
      -46.0000  pass           39.10      +4.25
      -44.0000  pass           38.39      +2.35
      -40.7280  pass           37.83      +0.88

At all 41 entries past 3 ps ours is below the kit's, and the kit's value passes with a pushout of 0.32 % to 3.50 %, against 9.28 % to 9.99 % at ours. The kit's hold with ENA falling sits at a pushout of a few percent of our simulation, so it is pessimistic against our 10 % by up to 7.9 ps.

ICGx2 SE setup_rising rise_constraint
-------------------------------------

The largest difference (SE slew 320 ps, CLK slew 320 ps, ours 136.22 ps, the kit's 122.39 ps), an enabled trial::

    figard probe --cell ICGx2 --pin SE --constraint setup_rising --table rise_constraint --slews 320 320 --offsets 122.39 128 132 136 136.223

    settled CLK to GCLK 47.47 ps, limit 52.22 ps (10% pushout)
     offset ps  trial        delay ps  pushout %
      122.3900  fail   no output edge
      128.0000  fail           61.77     +30.13
      132.0000  fail           55.74     +17.41
      136.0000  fail           52.34     +10.26
      136.2230  pass           52.21      +9.97

At all 37 entries past 3 ps ours is above the kit's, and the kit's value fails our trial, at 24 of them without a GCLK pulse. Our values pass with a pushout of 9.70 % to 10.00 %. As for ENA, the kit's setup with the pin rising is optimistic in our simulation, here by up to 13.8 ps.

ICGx2 SE setup_rising fall_constraint
-------------------------------------

The largest difference (SE slew 20 ps, CLK slew 320 ps, ours 32.82 ps, the kit's 39.82 ps), a disabled trial::

    figard probe --cell ICGx2 --pin SE --constraint setup_rising --table fall_constraint --slews 20 320 --offsets 32.5 32.822 35 37 39.822

The probe failed the trial at 32.5 ps and passed it at 32.822 ps and above. Of the 10 entries past 3 ps, 9 are below the kit's, all with the 160 ps or 320 ps CLK slew, and the kit's value passes there. At the tenth ours is above the kit's by just over 3 ps, and the kit's value fails our trial.

ICGx2 SE hold_rising rise_constraint
------------------------------------

The largest difference (SE slew 320 ps, CLK slew 320 ps, ours -122.79 ps, the kit's -74.23 ps), a disabled trial::

    figard probe --cell ICGx2 --pin SE --constraint hold_rising --table rise_constraint --slews 320 320 --offsets -123.2 -122.794 -110 -100 -90 -74.225

The probe failed the trial at -123.2 ps and passed it at -122.794 ps and above. At all 49 entries ours is more than 3 ps below the kit's, and the kit's value passes, as for ENA (median 23.7 ps).

ICGx2 SE hold_rising fall_constraint
------------------------------------

The largest difference (SE slew 320 ps, CLK slew 320 ps, ours -57.75 ps, the kit's -49.90 ps), an enabled trial::

    figard probe --cell ICGx2 --pin SE --constraint hold_rising --table fall_constraint --slews 320 320 --offsets -58 -57.745 -55 -52 -49.899

    settled CLK to GCLK 47.47 ps, limit 52.22 ps (10% pushout)
     offset ps  trial        delay ps  pushout %
      -58.0000  fail           52.53     +10.65
      -57.7450  pass           52.17      +9.91
      -55.0000  pass           49.75      +4.81
      -52.0000  pass           48.59      +2.35
      -49.8990  pass           48.15      +1.43

At all 35 entries past 3 ps ours is below the kit's, and the kit's value passes with a pushout of 0.04 % to 3.43 %, against 9.29 % to 9.98 % at ours.
