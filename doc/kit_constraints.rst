Constraints against the kit
===========================

The release report compares our setup and hold tables at ``tt_0p70v_fresh`` with the kit's own tables of the same cell in its TT SEQ library. Every entry of each ``rise_constraint`` and ``fall_constraint`` table is compared on the same indices, ours less the kit's. Recovery and removal tables are compared in the same way where a cell has them.

A table with an entry more than 3 ps from the kit's must be explained in this note, or the release report fails. Each explanation is read from a measured waveform of the cell at the entries in question, not from the tables alone.

Each explanation is a subsection whose heading is the cell's short name, the constrained pin, the timing type and the table, for example ``DFFHQNx1 D setup_rising rise_constraint``, underlined with ``-``. The report shows the explanations of the tables past 3 ps only.

The explanations are measured with ``figard probe``, which runs the characterisation's own setup or hold trial of one table entry at the offsets given. It prints the settled delay, measured with the data long settled, and then for each offset whether the trial passes, the measured delay and its pushout in percent of the settled delay. A flop's trial passes when the new value is stored and the clock-to-output delay is at most 10 % over the settled delay, which is the criterion of the search that writes our tables. A latch's hold trial is judged on the held level alone, so the probe prints only pass or fail for it.

Our DFFHQNx1 tables are those of the release build of commit 91b72d1. Every probe of DFFHQNx1 below was run at commit 2b18e7d, whose working tree held uncommitted changes, at ``tt_0p70v_fresh`` with the load of the constraint searches (0.72 fF) and a scratch build folder. We first ran the probe once at each of the 61 entries past 3 ps, with our value and the kit's value as written in the two libraries as the offsets (``--offsets OURS KIT``). The results are:

- Each of our values passes, with a pushout between 6.89 % and 10.00 %.
- Wherever the kit's value is smaller than ours, it fails our trial, so the kit is optimistic there in our simulation.
- Wherever the kit's value is larger than ours, it passes with a pushout under 10 %, so the kit is pessimistic there.

Each subsection then gives a finer sweep at the largest difference and at one other entry of the table. Storage node levels were read from the same trial decks, run with the master node (``N_M6_g``) and the slave node (``N_M11_g``) saved as well.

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
