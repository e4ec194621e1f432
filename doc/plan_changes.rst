Changes to the plan
===================

The bench follows the architecture plan except where this page says otherwise.
Each change came from building the first cells or from the second review of the
plan. The design review table in ``design_review.rst`` lists the cases that led
to them and the test or run that covers each.

Constraint stimulus
-------------------

A data pulse that must cross the input threshold at the setup skew before the
clock and again at the hold skew after it is drawn as the two full ramps, each
from rail to rail over ``slew * slew_derate / (upper - lower)``, clipped where
they intersect. Both threshold crossings stay where the skews put them. When
setup plus hold is zero or less no pulse exists, and the evaluation counts as a
fail without simulation.

Every constraint evaluation has two clock edges. The first one stores the value
opposite to the one under test. Its rising and falling edges are sharp (the
first slew of the kit's delay index). Only the test edges have the slews under
test: the clock's test edge, and the data edge whose skew is searched. The data
edge of a hold test that arrives at the relaxed setup skew has the slew of the
references' data edge (the first data slew of the kit's constraint index), which
keeps transients at large slews short. The clock is low for a fixed time before
the test edge, half of each of the two ramps plus the larger of 1 ns and three
clock-to-Q estimates, whatever the skew. A low phase that shrank with the setup
skew moved clock-to-Q by up to 3% on ``dfrtp_4`` and put a step into the push-
out curve. In a hold test it is low for a whole leaving ramp longer, that of the
least data slew of the kit's constraint index at or above the tested one, so
that entries and check points between two such slews share one low phase. A slow
leaving ramp with a negative hold would otherwise start while the clock is still
high, so the master would never hold the clean captured level (design review
finding S-C1). The first pulse stays high as long as a relaxed setup needs, so
the arriving data ramp starts at least two clock-to-Q estimates plus 0.3 ns
after the first edge. The transient runs one and a half clock-to-Q estimates
plus 0.2 ns past the test edge. In a hold test it also runs one estimate plus
0.3 ns past the end of the leaving data ramp, whatever the sign of the hold
skew. A negative hold at a slow data slew starts the leaving ramp before the
clock, and the ramp can end after the clock edge (design review finding C1).

The other skew is relaxed to four clock-to-Q estimates plus the clock ramp plus
the ramp of the tested data edge, or in a hold test the ramp of the slew that
sets its low phase. That ramp is at least as long as the leaving ramp, which can
start before the clock, and the pulse still reaches its rail four estimates
before it starts. Half of each ramp would end the relaxed data ramp four
estimates before the clock ramp starts and would cost 2% less. But it left the
pulse of an ``ihp-sg13g2`` hold at a slow data slew at its rail for less time,
and that moved one hold entry by 0.5 ps (``stimulus_study.rst``).

Constraint tables use one output load, the first load index of the kit's delay
table. The contours use ``pushout_pct = 10``.

Liberty push-out criterion
--------------------------

Liberty constraints are taken at ``liberty_pushout_pct = 2``, not at the 1%
that the plan starts from. At slow clock edges clock-to-Q hardly moves over a
wide range of setup skews, so the 1% crossing lies on a plateau and jumps by
tens of picoseconds with sub-picosecond noise. You can see it with this scan
of ``dfrtp_4`` at ``tt_025C_1v80``, D falling, 875 ps clock slew and 71.2 ps
data slew::

    python3 -m attempcontours scan sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 \
        setup fall 875 71.2 0,20,40,100,200,400,2000 --estimate-ps 350

It gave 692.87, 652.76, 645.68, 642.43, 642.11, 638.73 and 635.92 ps. The 1%
limit (642.3 ps) is crossed somewhere between 100 and 200 ps, where the curve
moves by 0.3 ps in 100 ps, while the 2% limit (648.6 ps) is crossed near 30 ps,
where it moves by 0.35 ps per ps. At 1% the own check of ``dfrtp_4`` setup
(D falling) still missed by 51.7 ps after two rounds of added grid points, in a
run of ``dfrtp_4`` at ``tt_025C_1v80`` alone at commit 7773f4a, whose default
was 1%. In a trial ``signoff`` accepted 1% setup entries (it simulated the cell
14 ps above the written value, where it worked, and at 70% of it, where it was
disturbed). Every ``signoff run`` checks the written tables the same way, on one
entry of each setup and hold table. In the sign-off runs on the libraries of
commit 0a524e9 it found the cell working at every such entry of both kits.

References and brackets
-----------------------

The clock-to-Q reference of a setup entry is taken with the setup skew relaxed
to four clock-to-Q estimates plus both ramps and the data never returning, at
the first data slew of the kit's constraint index. Every setup entry that
captures the same level at the same clock slew shares it, because the data slew
moves it by hundredths of a picosecond only. It is accepted only when one more
such step of relaxation moves it by less than 0.25%, an eighth of the Liberty
push-out, because a tolerance equal to the push-out accepts a reference that is
already pushed out. Hold entries of one level and clock slew that share a low
phase share a reference of their own, one run of their hold stimulus with the
data never leaving, because the longer low phase moves clock-to-Q by a few
hundredths of a picosecond. It is run once the setup reference of that level and
clock slew has settled. A constraint run that stops too soon after the clock for
a capture at the push-out limit to settle within 0.1 ns is an error, since it
would count that capture as a fail (finding S-C2).

The searches of one table start in three stages per arc and clock slew, each a
lock-step search of its own. The entry at the first data slew starts from a
wide bracket (the relaxed skew on each side). The entry at the last data slew
follows it with a bracket of plus and minus ``10 ps + 0.3 * (difference of the
data ramps)``. The entries between start from the line through these two
results, plus and minus ``10 ps + 0.4 * (difference of the two results)``.

Search
------

Every search returns the least passing skew on a fixed lattice of 0.25 ps,
confirmed by a pass there and a fail one lattice step below. Both ends of the
bracket are checked first, and a bracket whose ends do not straddle the
boundary doubles on its failing side, at most four times. Inside the bracket the
search interpolates on ``ln(max(clock-to-Q - reference, floor))``, where the
floor is 1% of the push-out margin and a fail counts as at or above the limit.
It halves instead when fewer than two runs lie above the floor, when the curve
bends the wrong way, or when a poor step could leave more rounds than halving
plus two. While fewer searches are open than there are workers, each search
runs several skews a round: the interpolated point, its lattice neighbour and
points spread over the bracket. Because the result is a lattice point confirmed
on both sides, it does not depend on the number of workers.

Own check of constraint tables
------------------------------

One off-grid point per arc kind cannot bound the worst error, and neither can
the cell centres alone. Along the clock slew the tables bend one way and along
the data slew the other, so the two interpolation errors can cancel at a centre
while the middle of a cell edge, where only one of them acts, misses. The bench
therefore checks the centre and the middle of every edge of every grid cell of
every written constraint arc and data edge (16 points of a 3 by 3 table) against
the bound of 5% or 2 ps, whichever is larger. Each point needs two runs: one at
the interpolated value plus the bound and one at the value minus the bound. A
pass at the first and a fail at the second put the boundary within the bound.
The bound is taken from the interpolated value as the larger of 2 ps and 5%/1.05
of its magnitude, which is never wider than the bound taken from the simulated
value. Both runs are rounded toward the value onto the search lattice, which
only tightens the check and lets a later search of the same point start from
them. The run below the value goes first for every point of a round, and a pass
there shows a pessimistic table, so the run above is made only where it failed.
A side that an earlier run of the same point settles (a pass at or below it, a
fail at or above it) is not run again. A point keeps its verdict while its
interpolated value is unchanged.

Where a point misses, the arc's grid gains points. An edge middle that misses
splits the interval it lies in, and a centre that misses while its four edge
middles pass splits both of its intervals. An interval is split at its geometric
mean where its ends differ by a factor of four or more, since the slew
dependence bends most at the small end, and at its middle otherwise. A new entry
that lies on a checked point starts from the runs of that check: the highest
fail and the lowest pass, or, where all of them passed or all failed, the
nearest of them and a point twice the larger of 5 ps and 5% beyond it. The
others start from the interpolated value, plus and minus the larger of 5 ps and
5%. The check repeats, at most six times, and the report gives the number of
rounds each arc needed. Each arc keeps its own grid. After the last round every
point that still misses is searched to measure its error, which is judged
against 5% or 2 ps of the simulated value. An arc with a point beyond that is
left out of the written library and stands on the pending list with its error.

Clock-to-Q tables
-----------------

One transient gives both edges: three clock edges, of which the first stores 0,
the second captures 1 and the third captures 0. Every output is loaded with the
same capacitance, so ``Q`` and ``Q_N`` come from one run, as in most of the
sign-off tool's own decks. The clock stays high and low for one settle time
each, the clock ramp plus 1 ns plus 15 ns per pF of load, so active edges are two
settle times apart and each phase holds a full ramp. Edge times are threshold
crossings. The data changes just after the falling clock ramp, which leaves a
full high phase after the capturing edge and at least 1 ns before the next ramp
starts. An output that has not settled within 2% of
its rail before the next edge doubles the settling part and runs again, at
most twice, and is an error after that. The centre of every grid cell is
simulated as well, and where the interpolated table misses it by more than 5%
or 2 ps the index gains points, at most six times. A row or column of cells that
misses in two or more places is split along that axis only, and a cell that
misses alone is split along both. This only places grid points: delay and slew
are judged by ``signoff``.

Pin capacitance
---------------

Each input's capacitance is ``(|Q_rise| + |Q_fall|) / (2 * VDD)``, where
``Q_rise`` and ``Q_fall`` are the charges its source delivers over one rising and
one falling ramp, averaged over the states of the
clock and data inputs with asynchronous pins held inactive. The ramp uses the
second slew of the kit's delay index and the charge is counted from the start of
the ramp to 1 ns after its end.

Edits for parts not built yet
-----------------------------

These rules are written now so that the later parts start from them.

Enable arcs
  For arcs whose correct result is an unchanged ``Q`` (``edfxtp_1`` with ``DE``
  inactive), a pass is ``Q`` staying within 10% of its stored rail until the
  stop time. Both ``DE`` cases are tested.

Contour rays
  The baseline's setup and hold asymptotes are found first, with the other skew
  relaxed. Of the 13 rays, two leave the anchor parallel to the axes (their
  crossings with the contour are the asymptotes), one aims at their
  corner, and five aim at points on each asymptote at 0.05, 0.1, 0.2, 0.4 and
  0.8 reference clock-to-Q delays from the corner. The candidate uses the same
  anchor and rays.

Contour flag limit
  The limit of a contour point is the larger of 2 ps and 2% of the smaller
  magnitude of the baseline point's setup and hold times, not of the ray
  length. A contour is flagged when the median over its points of the shift
  divided by the point's limit is 1 or more. A Liberty table entry is flagged
  when it moves by more than the larger of 2 ps and 2% of the baseline entry.
