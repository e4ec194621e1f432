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
opposite to the one under test. The test edge follows once the clock has been
high and low and the data ramp has room to start after the first edge's
clock-to-Q plus margin, so the time between the edges grows with the setup skew.
The transient runs four clock-to-Q estimates past the test edge, or longer when
the data returns late.

Constraint tables use one output load, the first load index of the kit's delay
table. Liberty constraints use ``liberty_pushout_pct = 1`` and the contours use
``pushout_pct = 10``.

Each table entry has its own clock-to-Q reference, taken with setup and hold
relaxed at the relaxed end of its bracket, and accepted only when one bracket
width more relaxation moves it by less than 1%. Entries at the first data slew
start from a wide bracket (four clock-to-Q estimates plus both ramps on each
side). Entries at later data slews follow the entry at the previous data slew
of the same clock slew, kind and edge, with a bracket of plus and minus
``10 ps + 0.3 * (difference of the data ramps)`` around its result.

Own check of constraint tables
------------------------------

One off-grid point per arc kind cannot bound the worst error. The bench
therefore searches again at the centre of every grid cell of every written
constraint arc and data edge (four cells of a 3 by 3 table, nine of a 4 by 4
table, for setup and hold and both data edges), seeded from the interpolated
value, and gates on the worst error against the bound of 5% or 2 ps, whichever
is larger. Where a centre misses, the grid gains the mid clock slew and mid data
slew of that cell and the new entries are searched, at most twice. An arc that
still misses is left out of the written library and stands on the pending list
with its measured error.

Clock-to-Q tables
-----------------

One transient gives both edges: three clock edges, of which the first stores 0,
the second captures 1 and the third captures 0. Every output is loaded with the
same capacitance, so ``Q`` and ``Q_N`` come from one run, as in most of the
sign-off tool's own decks. Edges are spaced by the clock ramp plus 1 ns plus
15 ns per pF of load, and an output that has not settled within 2% of its rail
before the next edge is an error. The between-point bound is checked at the
centre of every grid cell. Where a centre misses, the index gains the mid slew
and mid load of that cell, at most twice.

Pin capacitance
---------------

Each input's capacitance is the charge that its source delivers over one rising
and one falling ramp, divided by the supply, averaged over the states of the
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
  relaxed. Of the 13 rays, two run along the asymptotes, one aims at their
  corner, and five aim at points on each asymptote at 0.05, 0.1, 0.2, 0.4 and
  0.8 reference clock-to-Q delays from the corner. The candidate uses the same
  anchor and rays.

Contour flag limit
  The limit of a contour point is the larger of 2 ps and 2% of the smaller
  magnitude of the baseline point's setup and hold times, not of the ray
  length. A contour is flagged when the median over its points of the shift
  divided by the point's limit is 1 or more. A Liberty table entry is flagged
  when it moves by more than the larger of 2 ps and 2% of the baseline entry.
