Characterisation method
=======================

The bench characterises a flip-flop from ngspice transients of its extracted netlist. It measures
clock-to-Q delay and output transition on the kit's delay grid, the capacitance of every input,
and setup and hold times on the kit's constraint grid, and writes them as Liberty. A setup or
hold time is the least skew at which the cell still captures the new data with a clock-to-Q no
more than a fixed push-out above a reference taken with the skew relaxed. Every search ends on a
fixed lattice of 0.25 ps, which keeps the written tables independent of the number of workers.
The bench then checks its own constraint tables between grid points and adds grid points where
interpolation misses.

The cases that shaped these rules are kept in ``design_review.rst``, with the test or run that
covers each. A finding named in this guide (S-C1, for example) is a row of those tables.

Clock-to-Q tables
-----------------

One transient gives both output edges of a grid point. The clock has three active edges, of
which the first stores 0, the second captures 1 and the third captures 0. Every output carries
the same load, so ``Q`` and ``Q_N`` come from one run, as in most of the sign-off tool's own
decks (finding Q2).

The clock stays high and low for one settle time each. The settle time is the clock ramp plus
1 ns plus 15 ns per pF of load, so each phase holds a full ramp and active edges are two settle
times apart (finding P1). Edge times are threshold crossings. The data changes just after the
falling clock ramp, which leaves a full high phase after the capturing edge and at least 1 ns
before the next ramp starts (finding Q1).

An output must settle within 2% of its rail before the next edge. If it has not, the settling
part of the settle time (1 ns plus 15 ns per pF) is doubled and the point runs again. After two
doublings the point is an error (finding P2).

The bench also simulates the centre of every grid cell. Where the interpolated table misses a
centre by more than 5% or 2 ps, the index gains points, at most six times. A row or column of
cells that misses in two or more places is split along that axis only, and a cell that misses
alone is split along both. This check only places grid points. Delay and slew tables are judged
by ``signoff`` (finding P4).

Pin capacitance
---------------

The capacitance of an input is ``(|Q_rise| + |Q_fall|) / (2 * VDD)``, where ``Q_rise`` and
``Q_fall`` are the charges its source delivers over one rising and one falling ramp (finding
Q4). It is averaged over the states of the clock and data inputs, with asynchronous pins held
inactive. The ramp has the second slew of the kit's delay index, and the charge is counted from
the start of the ramp to 1 ns after its end.

Push-out criterion
------------------

An evaluation passes when Q crosses the output threshold toward the captured value, never moves
back, and ends within 10% of its rail. Its clock-to-Q must also be no more than the reference
times ``1 + pushout / 100``. A run without such a crossing is a fail, not an error, so a search
can pass through failing skews (finding R1). Liberty constraints are taken at
``liberty_pushout_pct = 2`` and the contours at ``pushout_pct = 10``. At 10% the sign-off tool
found ``dfrtp_4`` still failing at the written setup (finding R2).

A Liberty criterion of 1% cannot be used. At slow clock edges clock-to-Q hardly moves over a wide
range of setup skews, so the 1% crossing lies on a plateau and jumps by tens of picoseconds with
sub-picosecond noise. You can see this with a scan of ``dfrtp_4`` at ``tt_025C_1v80``, with D
falling, an 875 ps clock slew and a 71.2 ps data slew::

    python3 -m attempcontours scan sky130A tt_025C_1v80 sky130_fd_sc_hd__dfrtp_4 \
        setup fall 875 71.2 0,20,40,100,200,400,2000 --estimate-ps 350

It gave 692.87, 652.76, 645.68, 642.43, 642.11, 638.73 and 635.92 ps. The 1% limit (642.3 ps)
is crossed somewhere between 100 and 200 ps, where the curve moves by 0.3 ps in 100 ps. The 2%
limit (648.6 ps) is crossed near 30 ps, where it moves by 0.35 ps per ps. With a 1% criterion
the own check of the ``dfrtp_4`` setup with D falling still missed by 51.7 ps after two rounds
of added grid points. That was a run of ``dfrtp_4`` at ``tt_025C_1v80`` alone at commit 7773f4a,
whose default was 1%.

The sign-off tool accepts entries at either criterion. In a trial it accepted 1% setup entries,
because it simulated the cell 14 ps above the written value, where it worked, and at 70% of it,
where it was disturbed. Every ``signoff run`` checks one entry of each setup and hold table in
this way. In the sign-off runs on the libraries of commit 0a524e9 it found the cell working at
every such entry of both kits.

Constraint stimulus
-------------------

Every constraint evaluation has two clock edges. The first stores the value opposite to the one
under test, and its rising and falling edges are sharp (the first slew of the kit's delay index).
Only the test edges have the slews under test. These are the clock's second rising edge and the
data edge whose skew is searched. Constraint tables use one output load, the first load index of
the kit's delay table.

Every time of the stimulus is set from a clock-to-Q estimate, the larger clock-to-Q of the
written delay tables at the clock slew and that load (finding S-C2). In a setup test the data
pulse arrives at the tested skew before the clock and leaves at a relaxed hold skew after it. In
a hold test it arrives at a relaxed setup skew and leaves at the tested hold skew. The relaxed
skew is four clock-to-Q estimates plus the clock ramp plus the ramp of the tested data edge.

The pulse must cross the input threshold at the setup skew before the clock and again at the
hold skew after it. It is drawn as two full ramps, each from rail to rail over
``slew * slew_derate / (upper - lower)`` and clipped where they intersect. Both threshold
crossings thus stay where the skews put them. When setup plus hold is zero or less no pulse
exists, and the evaluation counts as a fail without simulation.

The clock is low for a fixed time before the test edge, whatever the skew. That time is half of
each of the two clock ramps plus the larger of 1 ns and three clock-to-Q estimates. A low phase
that shrank with the setup skew moved clock-to-Q by up to 3% on ``dfrtp_4`` and put a step into
the push-out curve. The first clock pulse stays high as long as a relaxed setup needs, so the
arriving data ramp starts at least two clock-to-Q estimates plus 0.3 ns after the first edge. The
transient runs one and a half clock-to-Q estimates plus 0.2 ns past the test edge.

A hold test differs in four ways.

* The clock is low for a whole leaving ramp longer, that of the least data slew of the kit's
  constraint index at or above the tested one. Entries and check points between two such slews
  therefore share one low phase. A slow leaving ramp with a negative hold would otherwise start
  while the clock is still high, and the master would never hold the clean captured level
  (finding S-C1).
* The relaxed setup skew uses the ramp of the slew that sets the low phase. That ramp is at
  least as long as the leaving ramp, which can start before the clock, and the pulse still
  reaches its rail four estimates before the leaving ramp starts.
* The data edge that arrives at the relaxed setup skew has the slew of the references' data edge
  (the first data slew of the kit's constraint index), which keeps transients at large slews
  short.
* The transient also runs one clock-to-Q estimate plus 0.3 ns past the end of the leaving data
  ramp, whatever the sign of the hold skew. A negative hold at a slow data slew starts the
  leaving ramp before the clock, and the ramp can end after the clock edge (finding C1).

Relaxing by half of each ramp instead of whole ramps would end the relaxed data ramp four
estimates before the clock ramp starts, and would cost 2% less. It left the pulse of an
``ihp-sg13g2`` hold at a slow data slew at its rail for less time, and that moved one hold entry
by 0.5 ps (``stimulus_study.rst``). The bench therefore relaxes by whole ramps.

References
----------

The clock-to-Q reference of a setup entry is taken with the setup skew relaxed and the data
never returning, at the first data slew of the kit's constraint index. Every setup entry that
captures the same level at the same clock slew shares it, because the data slew moves it by
hundredths of a picosecond only. A reference is accepted only when one more step of relaxation
of the same size moves it by less than 0.25%, an eighth of the Liberty push-out. A tolerance
equal to the push-out would accept a reference that is already pushed out (findings R8 and P3).

Hold entries of one level and clock slew that share a low phase share a reference of their own.
It is one run of their hold stimulus with the data never leaving, because the longer low phase
moves clock-to-Q by a few hundredths of a picosecond. It is run once the setup reference of that
level and clock slew has settled. Each run report lists every reference with its skew and runs.

A constraint run that stops too soon after the clock for a capture at the push-out limit to
settle within 0.1 ns is an error, since it would count that capture as a fail (finding S-C2).

Runs that start from a stored state
-----------------------------------

Most of a constraint run is stimulus that many runs share: the conditioning pulse, the settling
after it and, in a hold test, the relaxed data edge and the long low phase. A run that shares
such a stretch with an earlier run of the same circuit starts where the stretch ends, from the
state the earlier run had there.

The state of a cell is the voltage of every net of its subcircuit that is not a port, and of its
outputs (``decks.state_nodes``, which reads them from the netlist). The charges of the devices
follow from these voltages, so they fix what the cell does next. The nodes inside the device
models are solved again at the operating point. Every state node has a holder in the circuit: a
behavioural current source of 1000 S times the node's distance from a stored value, on at time
zero only. The operating point of a restarted run therefore takes the stored state, and the
transient then runs free. In other runs the holders are switched off.

A donor is a run whose raw file keeps every state node. There are two kinds, and both run before
any run that may start from them.

* For each captured level and clock slew, a conditioning run has the setup stimulus with the
  data never arriving. A setup test or reference of that level and clock slew shares its
  stimulus up to the start of its data ramp. Where a slow data ramp and a small setup keep the
  first clock pulse high for longer, it shares the stimulus only up to the conditioning run's
  falling clock edge (finding R-S2).
* Each hold reference is the donor of the hold tests that share it, which differ from it only
  from the start of the leaving data ramp.

The match, not the group, picks the start. A run starts from the donor of its groups whose
waveforms and loads equal its own for longest (``decks.agreement``). It starts at the donor's last
time point at least 1 ps before the waveforms part, and before the start of the test clock ramp,
from which the judge reads the run. Its waveforms are shifted to count from there, and the times
read back have the start added. A judge that finds its run starting after the test clock ramp
starts is an error (finding R-S5). A donor that was itself restarted keeps times from its own
start on, and gives no start earlier than that (finding R-S3). A run that no donor matches starts
at time zero. The stored states belong to the circuit text of one cell at one corner, so a donor
never serves another temperature, model card or option (finding R-S1).

A restarted run agrees with the whole run within 0.01 ps of clock-to-Q on ``dfrtp_4``
(``tests/test_states.py::test_restarted_run_agrees_with_the_whole_run``). The switched-off holders
change clock-to-Q by about 0.004 ps, because the entries of zero they add move the rounding
(``tests/test_states.py::test_switched_off_holders_leave_a_run_unchanged``). Where clock-to-Q
rises slowly with the skew at the push-out limit, such a change moves the least passing skew by
a lattice step (finding R-S4). In the CI sample characterised at commit fed37e6 with 8 workers,
compared with the CI run of 14466a0, 71 of 619 written constraint entries moved by 0.25 ps and
one by 0.5 ps, with the same grids. That entry (``sg13g2_dfrbp_2`` hold rise at 18.6 ps clock and
1574.1 ps data slew) is -20.5 ps restarted and -21.0 ps from time zero at the 5 ps step, and
-20.0 ps both ways at a 1 ps step. On the kits' grids no entry moved by more than 0.25 ps
(``restart_study.rst``).

Search
------

Every search returns the least passing skew on a fixed lattice of 0.25 ps, confirmed by a pass
there and a fail one lattice step below (finding R16). Because the result is a lattice point
confirmed on both sides, it does not depend on the number of workers.

The searches of one table start in stages, and each stage is a lock-step search of its own. At
the first data slew the least and greatest clock slews of an arc start from a wide bracket, with
the relaxed skew on each side. The clock slews between start from the line through these two
results, plus and minus ``10 ps + 0.4 * (difference of the two results)``. At each clock slew the
entry at the last data slew then follows the first with a bracket of plus and minus ``10 ps +
0.3 * (difference of the data ramps)``, and the entries between start from the line through
these two results with the same margin as above (finding S3).

Both ends of a bracket are checked first. A bracket whose ends do not straddle the boundary
doubles on its failing side, at most four times. Inside the bracket the search interpolates on
``ln(max(clock-to-Q - reference, floor))``, where the floor is 1% of the push-out margin and a
fail counts as at or above the limit (finding R15). It halves instead when fewer than two runs
lie above the floor, when the curve bends the wrong way, or when a poor step could leave more
rounds than halving plus two.

While fewer searches are open than there are workers, each search runs several skews a round.
These are the interpolated point, its lattice neighbour and points spread over the bracket.

A search that finds no boundary, or a reference that does not settle, stops the run once the
searches that run beside it have ended. The error names the bench, kit, corner and cell, and
every failed entry by its arc, data edge and slews (``setup arc, D fall, clock slew 18.6 ps, data
slew 18.6 ps``). A failed contour search names its bench, kit, corner and cell in the same way.

Own check of constraint tables
------------------------------

One off-grid point per arc kind cannot bound the worst error, and neither can the cell centres
alone. Along the clock slew the tables bend one way and along the data slew the other, so the
two interpolation errors can cancel at a centre while the middle of a cell edge, where only one
of them acts, misses (finding S1). The bench therefore checks the centre and the middle of every
edge of every grid cell, for every written constraint arc and data edge. That is 16 points for
a 3 by 3 table. The bound is 5% or 2 ps, whichever is larger.

Each point needs two runs, one at the interpolated value plus the bound and one at the value
minus the bound. A pass at the first and a fail at the second put the boundary within the bound.
The bound is taken from the interpolated value as the larger of 2 ps and 5%/1.05 of its
magnitude, which is never wider than the bound taken from the simulated value (finding O4). Both
runs are rounded toward the value onto the search lattice. This only tightens the check, and it
lets a later search of the same point start from them (finding O2).

The run below the value goes first for every point of a round. A pass there shows a pessimistic
table, so the run above is made only where it failed (finding O1). A side that an earlier run of
the same point settles (a pass at or below it, or a fail at or above it) is not run again. A
point keeps its verdict while its interpolated value is unchanged.

Refinement
----------

Where a point misses, the arc's grid gains points. An edge middle that misses splits the
interval it lies in, and a centre that misses while its four edge middles pass splits both of
its intervals (finding S2). An interval is split at its geometric mean where its ends differ by
a factor of four or more, since the slew dependence bends most at the small end. Otherwise it is
split at its middle.

A new entry that lies on a checked point starts from the runs of that check, the highest fail
and the lowest pass. Where all of them passed or all failed, it starts from the nearest of them
and a point twice the larger of 5 ps and 5% beyond it (finding O3). Other new entries start from
the interpolated value, plus and minus the larger of 5 ps and 5%.

The check repeats at most six times, and the report gives the number of rounds each arc needed.
Each arc keeps its own grid. After the last round every point that still misses is searched to
measure its error, which is judged against 5% or 2 ps of the simulated value. An arc with a
point beyond that is left out of the written library and stands on the pending list with its
error (finding O5).

Data pins, conditions and stored levels
---------------------------------------

The kit description gives each cell's pin roles, written from the kit's functional model (its
``ff`` group and Verilog model): the clock, every data pin with the condition of the other data
pins under which it is tested, the asynchronous pins, the outputs and the next-state function.
``attempcontours/roles.py`` reads them and derives every arc of the cell.

.. code-block:: toml

   [cell_roles.sky130_fd_sc_hd__sdfxtp_1]
   clock = "CLK"
   data = {D = "!SCE", SCD = "SCE", SCE = "D ^ SCD"}
   outputs = {Q = false}
   ff = {state = "IQ", state_inverted = "IQ_N", clocked_on = "CLK", next_state = "(D & !SCE) | (SCD & SCE)"}

A condition is a Liberty logic expression ("1" for none). Each assignment of the other data pins
that makes it true is a side state, in which those pins are held while the data pin is tested, and
asynchronous pins are held where their ``clear`` or ``preset`` expression is false. A data pin that
the condition does not read is not held at one level, because it still loads the input stage: with
SCE high the setup of a falling SCD was 2.6 to 2.7% larger with D high than with D low in a
review's runs on the kit's schematic netlist (finding R-S16-4). The next state must depend on the
data pin in every side state, so that the conditioning clock edge stores the value opposite to the
one under test. Where the
captured value is the opposite of the pin's level (SCE rising with D high and SCD low captures a
0), the judge expects the opposite ``Q`` edge.

.. list-table::
   :header-rows: 1

   * - Pin of ``sdfxtp_1``
     - Side states
     - Arcs written with
   * - D
     - SCE low, with SCD low and with SCD high
     - ``when : "!SCE"``, ``sdf_cond : "SCE == 1'b0"``
   * - SCD
     - SCE high, with D low and with D high
     - ``when : "SCE"``, ``sdf_cond : "SCE == 1'b1"``
   * - SCE
     - D low and SCD high, D high and SCD low (two stored levels)
     - no condition, each entry the larger of the levels

A condition that holds for one assignment of the pins it reads gives the arcs' ``when`` and
``sdf_cond`` (``!SCE`` and ``SCE == 1'b0`` on D). Every side state of a pin is a stored level, and
each entry of the pin's table is the larger of its levels, because the cell must work at the
written value in every side state that the arc's ``when`` allows. SCE is tested with D high and
SCD low, and with D low and SCD high, and its arcs carry no condition. The levels are searched as
separate searches that share the table's grid. The own check of a point runs both levels at the
interpolated value plus and minus the bound: the table is optimistic there where either level
fails above it, inside where either fails below it and both pass above, and pessimistic where both
pass below it. A point outside the bound is measured at both levels, and the larger is its value.

A condition on the stored state (DE of ``edfxtp_1``, ``D ^ IQ``) needs a criterion for an unchanged
``Q``, which is not built, so such a pin cannot be characterised yet.

The levels of a select can differ widely. In ``liberty/cells/sky130A__tt_025C_1v80.lib`` (run
20261221-111241-rcagbhxu of ``atc run benches/cells.toml`` at commit 640120b, 8 workers) the setup of a rising SCE
at a 1500 ps clock slew and a 10 ps data slew is 140.75 ps with D high and SCD low and 87.75 ps
with D low and SCD high, and the setup of a falling SCE at the same slews is 174.5 ps with D low
and SCD high and 148.75 ps with D high and SCD low, as the spot step of CI prints. Testing SCD at
both levels of D raised its falling setup by up to 14 ps (0.7675 to 0.7815 ns at a 10 ps clock
slew and 1500 ps data slew) against run 20261221-083744-y5prfd2q at commit 37f373c, which held D
low. That run took 13,956 transients and
6,329 worker seconds for ``sdfxtp_1``. The kit's 3 by 3 constraint grids grew to between 6 by 3
and 8 by 8 points in two to four refinement rounds, after which all 1,230 check points of the 12
arcs lay inside the bound.

The clock-to-Q tables and the capacitance runs use the first data pin in its first side state. The
contour of a pin with several stored levels passes a run where every level passes against its own
reference. Its clock-to-Q is the contour's reference, the larger of the levels' references, times
the largest ratio of a level's clock-to-Q to its reference, so that the 10% limit keeps its
meaning along every ray. Its asymptotes are the larger of the levels' asymptotes.

Simulation step and stimulus
----------------------------

Every transient uses gear integration with ``reltol`` 1e-3, a maximum step of 5 ps and
``trtol`` 0.15. ``scripts/step_study.py`` characterises the CI sample on the kits' own grids,
without refinement, at several steps and ``trtol`` values, and compares every clock-to-Q delay,
output transition and setup and hold entry with the 5 ps run. A setting is usable when no entry
moves by more than 0.25 ps. In ``step_study.rst`` steps of 6, 7 and 10 ps moved setup and hold
entries by 0.5, 0.75 and 1 ps, and the bench keeps 5 ps (finding R9). An earlier study at
commit 5cbf989 found 20 and 40 ps unusable as well.

``scripts/stimulus_study.py`` makes the same comparison between the constraint stimulus of a
baseline commit and that of each later commit. ``stimulus_study.rst`` gives the largest move of
each, and lists every entry that a correction moves by more than 0.25 ps. It gave the 0.5 ps move
of the half-ramp relaxation above, and it measured the correction of finding S-C1, which moved
``dfrbp_2`` hold entries at slow data slews by up to 17.5 ps and ``dfrtp_4`` ones by up to 1 ps.

Bench settings
--------------

You can change these values in the ``[settings]`` and ``[options]`` tables of a bench file. The
CI sample (``benches/ci_sample.toml``) uses the defaults. Every value must lie in its range, ends
included, and a bench file that breaks a range or a rule below is refused when it is read, before
any run starts. The error names the file, the setting and its range.

.. list-table::
   :header-rows: 1

   * - Table
     - Key
     - Default
     - Least
     - Greatest
     - Sets
   * - ``settings``
     - ``liberty_pushout_pct``
     - 2.0
     - 1
     - below ``pushout_pct``
     - push-out criterion of the Liberty constraints, in percent
   * - ``settings``
     - ``pushout_pct``
     - 10.0
     - above ``liberty_pushout_pct``
     - 40
     - push-out criterion of the contours, in percent
   * - ``settings``
     - ``resolution``
     - 0.25e-12
     - 0.01e-12
     - 1e-12, and a quarter of ``bound_abs``
     - search lattice in seconds
   * - ``settings``
     - ``max_doublings``
     - 4
     - 0
     - 8
     - doublings of a bracket that does not straddle the boundary
   * - ``settings``
     - ``reference_tolerance``
     - 0.0025
     - 1e-4
     - 0.01, and a quarter of ``liberty_pushout_pct`` / 100
     - move of a reference, as a fraction, below which it is accepted
   * - ``settings``
     - ``bound_pct``
     - 5.0
     - 0
     - 25
     - relative bound of the own check, in percent
   * - ``settings``
     - ``bound_abs``
     - 2e-12
     - 0.1e-12, and four times ``resolution``
     - 20e-12
     - absolute bound of the own check in seconds
   * - ``settings``
     - ``max_refinements``
     - 6
     - 0
     - 10
     - rounds of added grid points per arc
   * - ``settings``
     - ``seconds_per_evaluation``
     - 3.0
     - 0.5
     - 600
     - expected cost of one transient in a batch, in seconds
   * - ``settings``
     - ``seconds_per_load``
     - 3.0
     - 0
     - 600
     - expected cost of loading a batch's models, in seconds
   * - ``options``
     - ``method``
     - ``gear``
     - -
     - -
     - integration method, ``gear``, ``trap`` or ``trapezoidal``
   * - ``options``
     - ``reltol``
     - 1e-3
     - 1e-6
     - 1e-2
     - relative tolerance
   * - ``options``
     - ``step``
     - 5e-12
     - 0.1e-12
     - 5e-12
     - maximum step in seconds
   * - ``options``
     - ``trtol``
     - 0.15
     - 0.01
     - 7
     - truncation error factor

The ends of most ranges only catch a value in the wrong unit. The others have these reasons.

* The push-out criteria must be at least 1%. The search interpolates on clock-to-Q above a floor of
  a hundredth of the push-out margin, and at 1% that floor is still 0.01 ps for a clock-to-Q of
  100 ps. That is the agreement of a restarted run with a whole one, so a smaller push-out lets
  the search follow numerical noise. A Liberty push-out of 1% is still a poor choice (see
  Push-out criterion).
* ``pushout_pct`` must be at most 40%. A constraint run stops 1.5 clock-to-Q estimates plus
  0.2 ns after the test clock and must still see a capture at the limit settle, which holds a
  50% push-out of a reference equal to the estimate. The limit of 40% leaves room for a reference
  above the estimate.
* ``liberty_pushout_pct`` must lie below ``pushout_pct``, so that every written setup and hold time
  lies on the safe side of the contour of its cell.
* ``reference_tolerance`` must be at least 1e-4, the agreement of a restarted run with a whole one
  at a clock-to-Q of 100 ps. It may be at most a quarter of the Liberty push-out (0.5% at the
  default 2%), because an accepted reference can already be pushed out by up to its tolerance
  (finding P3).
* ``resolution`` must be at least 0.01 ps, for the same reason as the push-out. It may be at most a
  quarter of ``bound_abs``, because the own check rounds its runs toward the table value onto the
  lattice and must keep most of its bound.
* ``max_doublings`` may be at most 8. Every doubling doubles the bracket, and the longest transient
  with it.
* ``seconds_per_evaluation`` must be at least 0.5 s. Twenty times the expected cost of a batch
  stops a hung ngspice (finding R6), and at 0.5 s that limit stays well above the 2.3 worker seconds
  of a clock-to-Q transient of ``sg13g2_dfrbp_2`` (CI run of bd47c90 in ``benchmark.rst``).
* ``reltol`` must be at least 1e-6, because below it ngspice's voltage tolerance ``vntol`` (1 uV)
  governs instead.
* ``step`` may be at most 5 ps, the step whose results were measured against a 1 ps step
  (``step_study.rst``, and the tests that compare one clock-to-Q and one constraint entry). Steps of
  6 to 10 ps moved table entries by 0.5 to 1 ps, and at 50 ps a contour point that passed lay 1%
  below its limit at a 1 ps step, past the 0.5% of the contour check (finding R-B1).
* ``trtol`` may be at most 7, ngspice's own default.

Transistor fingerprints
-----------------------

Every run also fingerprints the transistors of the bench's cells at each corner, at the corner's
own temperature and at -40 and 125 C (``atc fingerprint``, part of ``atc run``). The devices come
from the extracted netlists and must be the device types that the kit description lists. A
binned card (sky130A) is swept at the most common drawn size of every bin the cells use, since a
card edit to one bin leaves the other bins' sweeps unchanged (finding R17). The unbinned
ihp-sg13g2 devices take their most common size.

Each size is swept at a drain voltage of the corner's supply and of 50 mV, with the gate from 0 V
to the larger of the device's rated voltage and the supply in 10 mV steps (finding R19). Source
and bulk sit at 0 V, and a PMOS takes negative gate and drain voltages (finding R18). The sweep
reads the source current, because the sky130 models send gmin times VDB from drain to bulk
(finding R7). The fit and the report take a PMOS's gate and drain voltages, its VT0 and its current
as positive magnitudes, so a PMOS VT0 of 0.45 V is a threshold at a gate voltage of -0.45 V.

The fit follows the thesis "Cryo-CMOS modelling and calibration at 4 Kelvin: tools, methods, and
applications" (abstract): a Z-score filter, then the simplified EKV model.

1. Currents at or below 100 pA, a hundred times ngspice's 1 pA abstol, are cut as one range from
   the start of the sweep. Where the current above that floor starts on a plateau, the floor is
   raised over it, and the cut stays one range from the start. The current stops rising by more
   than the noise when the median of the pairwise slopes of log10 ID over the first ten points
   above the floor is at most 0.02 decade a point (the filter's noise floor below). Three outliers
   of three or ten times among them make or hide a plateau in 2 of the 960 ways they can be placed
   (computed in the review, finding R-P4), and a plateau point that an outlier takes below the floor is passed over. The plateau is the median current of the first five of them, and every
   point up to the last at or below 22.2 times it is cut. At 22.2 times, a constant leakage makes
   up at most 4.5% of a kept point's current, 0.02 decade of its log. A leaky device when hot, or a
   measured sweep whose off current lies above the floor, would otherwise keep its plateau, which
   the fit reads as weak inversion. On an S-EKV sweep (VT0 0.45 V, n 1.3) with 0.3 nA added, the
   fit without the plateau cut ran ``lambda_c`` to its bound and moved VT0 by 158 mV and n by 49%,
   and a cut that kept the points from where the current has doubled over the plateau still moved
   VT0 by 23 mV and n by 7%. With the cut VT0 moves by 2.0 mV and n by 0.9%, and the first point
   kept, the first to carry at most 4.5% of leakage, is not filtered (the printout of
   ``python3 -m pytest -s tests/test_fingerprint.py -k leakage`` at commit 1871021). A sweep that
   rises from its first point, as weak inversion does by about 0.1 decade a point, has no plateau.
2. The filter takes log10 of the current, removes each five-point window's local slope (the median
   of its adjacent slopes, so that one outlier does not tilt it), and takes the residual from the
   window's running median. The z-score is centred on the median residual
   and scaled by 1.4826 times the median absolute deviation, with a floor of 0.02 decade under
   the scale. Points with ``|z|`` above 3 are removed in one pass. The three points at each end are
   judged against a line through the four points inside them (median slope and level): the third
   shares each of its windows with the two end points, so outliers on all three would be the
   window's majority. A filter that would remove more than 10% of a sweep is an error, since above
   about 11% outliers hide each other.
3. The S-EKV model gives the normalised charge at each end of the channel from
   ``2q + ln q = (VG - VT0) / (n UT) - V / UT`` and the current
   ``ID = Ispec ((qs^2 + qs) - (qd^2 + qd)) / (1 + lambda_c (qs - qd))``, where velocity saturation
   keeps the drain charge at or above the charge at which the current peaks. ``ln ID`` is fitted
   with SciPy's ``least_squares`` (n within 1 to 3, ``lambda_c`` within 0 to 2) from five starts:
   VT0 by maximum-gm extrapolation, n from the least subthreshold swing, Ispec from the
   weak-inversion intercept and ``lambda_c = 0.3``, and that start with VT0 moved by 150 mV either
   way and ``lambda_c`` at 0.05 or 1. Where the model cannot follow a device the fit has more than
   one minimum, and VT0 takes up the misfit. The least cost wins, and a fit whose starts within 1%
   of that cost end more than 5 mV apart in VT0 is not identified (finding R-F1).
4. The VDD sweep is fitted first. The 50 mV sweep is then fitted with ``lambda_c`` fixed to the
   VDD sweep's value, and its error is reported but not held to the limit. A VDD fit that is not
   identified fixes nothing, and its 50 mV sweep is left unfitted.

A fit with any parameter on its bound (VT0 at either end of the sweep, n at 1 or 3, ``lambda_c``
at 0 or 2, each within a millionth of its range) is not identified, and so a bound value is never fixed in the 50 mV fit. So is a sweep
with fewer than 20 points in strong inversion (VG above VT0 + 0.2 V) or above the cut, or with a
least swing below ``UT ln 10``. A device has a fingerprint at a corner and temperature when its
VDD fit is identified with a median error of ID in strong inversion of at most 5%, and its 50 mV
fit is identified too, since that fit gives VT0 at low drain bias. A device without one is a failed
check: ``atc fingerprint`` and ``atc run`` print it as a MISS with its error or the reason its fit
is not identified, the JSON summary lists it (``misses`` and ``not_identified``), and it must stand
on ``signoff/pending`` under ``attempcontours:fingerprint:KIT/CORNER/DEVICE/TC``, one row for
either cause. DEVICE carries the model bin where the kit's cards are binned (``pfet_01v8_hvt_b32``),
so two bins of one device type have rows of their own. ``atc pending`` fails when such a row is missing.

The report (``build/fingerprints/KIT/CORNER.md``, with a CSV and a JSON summary) also recomputes the
thesis's figures. The strong-inversion figure is the median error of every VDD sweep against 5%.
The filter figure fits every VDD sweep at the corner's temperature again under a seeded noise
model (2% log-normal noise on every point and 5% of the points multiplied or divided by 10,
seeds 0 to 19) with and without the filter, and gives the VT0 and n errors against the clean fit
as median and worst case. A device whose worst filtered error exceeds 2% stands on the pending
list too. The same study with outliers of 1.3 and 3 times is reported beside it, since outliers of
10 times fail an unfiltered fit by their size alone (finding R-F5). ``signoff`` holds the
strong-inversion figure of each device at each of -40, 27 and 125 C at which it meets it, with
the corner's models from its own header (``atc fingerprint-bench``), so that a later change at
any of them fails sign-off (finding R-F6).

Two limits stay. VT0 is not specific to the threshold: a mobility edit (``ua`` times 1.5 in one
sky130A bin) moved the fitted VT0 by 20 mV (finding R-F2). And a threshold edit of 30 mV moves
the fitted VT0 by 27 to 29 mV on sky130A (finding R-F3). The comparison gives a shift even where
the strong-inversion figure misses, and holds the shift to its 2 mV and 1% flags.

In the sample run (``taskset -c 2,3 python3 -m attempcontours fingerprint benches/ci_sample.toml``
at commit 1871021), no sweep has a leakage plateau above the 100 pA floor and the filter removes
no point of any clean sweep. The ihp-sg13g2 devices (``sg13_lv_nmos`` and ``sg13_lv_pmos``,
0.42/0.13 um) meet both figures, except that the ``sg13_lv_nmos`` fit at -40 C ends with
``lambda_c`` on its bound of 0 and so is not identified (its strong-inversion error there is
2.29%). ``dfrtp_4`` uses ``nfet_01v8`` bins 48 and 40, ``pfet_01v8_hvt`` bins 48, 40 and 32, and
``special_nfet_01v8`` (finding R-F7). Of these, ``pfet_01v8_hvt`` bin 48 meets the
strong-inversion figure at every temperature, the ``nfet_01v8`` bins miss it at -40 C only,
``pfet_01v8_hvt`` bin 40 misses it at 125 C, bin 32 misses it at 25 C and is not identified at
125 C (``lambda_c`` on its bound of 0), and ``special_nfet_01v8`` misses it at every temperature
by 0.07 to 1.5%. The filter figure holds for ``nfet_01v8`` bin 48 and both ihp-sg13g2 devices
only. Every device without a fingerprint and every filter miss is listed in ``signoff/pending``.

Setup-hold contours
-------------------

For each data pin of a cell and each of its edges, ``atc contours`` (part of ``atc run``) traces
the set of setup and hold skew pairs at which clock-to-Q is pushed out by exactly 10% over the
reference (``pushout_pct``), at the middle clock and data slews of the pin's constraint index in
the kit (the lower of the two middle ones for an even count) and the first load. The other data
pins are held in the pin's side states, and a pin with several stored levels is traced at all of
them as described under "Data pins, conditions and stored levels". The clock-to-Q estimate comes from one
clock-to-Q run at that clock slew and load.

1. The setup asymptote (hold relaxed) and the hold asymptote (setup relaxed) are the tables'
   searches at 10%. The reference is the tables' hold reference.
2. The anchor has both skews relaxed, rounded up onto the 0.25 ps lattice, and must capture;
   an anchor that fails is an error naming the cell and edge.
3. Thirteen rays leave the anchor: two parallel to the axes, which meet the asymptotes, one toward
   the asymptotes' corner, and five toward points on each asymptote at 0.05, 0.1, 0.2, 0.4 and 0.8
   reference clock-to-Q delays from the corner. Each ray's far end lies 10 ps past the first
   asymptote it crosses and must fail; a far end that passes is an error, never a point at the
   ray's end.
4. Each ray is searched on a 0.25 ps lattice of its length with the bench's own search. The written
   point is the last passing lattice point, confirmed by a fail one step further.
5. Near the knee one 0.25 ps step along a ray can move clock-to-Q by more than 1% of the limit, so
   the last passing lattice point can lie well below it. While a point's clock-to-Q lies more than
   0.25% below the limit, the step along that ray is halved: the run half a step past the point
   either passes and becomes the point, or fails and becomes its confirming fail. All such rays
   halve together, one run each a round. The 0.25% is half the tolerance of the 1 ps check below,
   and the other half is left to the difference between the 5 ps and 1 ps steps. A ray still
   short of the limit at 1/64 of the lattice step (0.0039 ps) is an error that names the cell,
   edge and ray, because its clock-to-Q does not rise continuously to the limit there. The CSV
   gives each point's final step.
6. Runs with both skews given take the hold test's conditioning and low phase, with the arriving
   data edge at the tested slew, and start from stored states as the tables' runs do.

A contour is named by the data edge that arrives before the clock. Its setup side belongs to the
setup table of that edge, and its hold side to the hold table of the opposite edge, because the
data that arrived rising leaves falling after the clock. The contour of a rising ``D`` is therefore
compared with the kit's setup ``rise_constraint`` and hold ``fall_constraint``, and the report
names the leaving edge in its hold columns.

The knee is the crossing of the ray toward the corner, and the report gives its distance from the
corner. ``build/contours/KIT/CORNER/CELL`` (``CELL.PIN`` for a data pin other than the first)
holds a CSV (the anchor, ray directions, reference and every point, which a candidate reads back
to use the same rays), a PNG of both edges with their asymptotes and knees, and a report with the
checks and the cost.

Two checks use a second simulation. The axis rays must meet the asymptote searches within 0.5 ps.
The knee of each data edge is run again from time zero at a 1 ps step, and its clock-to-Q must lie
within 0.5% of the limit; beside it the report gives its distance from the 5 ps search's own
clock-to-Q. Both checks are accuracy gates: a failed one fails ``atc pending`` and may not stand
on ``signoff/pending``. On the CI sample the knees lie 0.004% and 0.129% (``dfrtp_4``, rising and
falling ``D``) and 0.063% and 0.031% (``dfrbp_2``) from the limit at the 1 ps step, and the 1 ps
and 5 ps runs differ by at most 0.169%. Halving the step took 11 transients of the 636 of both
cells (run of ``atc contours`` on the CI sample at the commit that wrote this paragraph). Before
the step was halved, the knee of ``dfrtp_4`` with a falling ``D`` lay 0.77% below the limit,
because one 0.25 ps lattice step along that ray moves clock-to-Q by about 1.2% of the limit.

Comparison of a baseline and a candidate
----------------------------------------

``atc compare BENCH`` compares a candidate with a baseline that differs from it in exactly one
way: a model card, a simulator option or a corner. The baseline is a published run of ``atc run``
(``build/`` by default, or ``--baseline DIR``). Its report, contour files and extracted netlists are
read, and its transients are never run again. The candidate is run with the baseline's settings
and options (recorded in its report), on the baseline's netlists, grids, thresholds, anchors and
rays, with the one change applied. A baseline that is missing, not one whole published run, or
whose report, tables, settings or contour cannot be read stops the comparison, and so does a
netlist that differs from the one the baseline was run from.

A comparison bench names the baseline's kit, corner and cells, what to compare, the flag limits
and the change. This is ``benches/compare_raised_nmos.toml``:

.. code-block:: toml

   name = "raised-nmos-vth0"
   baseline = "build"

   [[run]]
   kit = "sky130A"
   corner = "tt_025C_1v80"
   cells = ["sky130_fd_sc_hd__dfrtp_4"]

   [scope]
   edges = ["rise"]
   rays = ["setup_axis", "setup_0.2", "corner", "hold_0.2", "hold_axis"]
   clock_slews_ps = [500.0]
   data_slews_ps = [500.0]

   [candidate]
   card = {device = "sky130_fd_pr__nfet_01v8", offsets = {vth0 = 0.030}}

.. list-table::
   :header-rows: 1

   * - Table
     - Key
     - Default
     - Meaning
   * - ``[scope]``
     - ``edges``
     - both
     - data edges whose contours are compared
   * - ``[scope]``
     - ``rays``
     - all 13
     - rays of those contours
   * - ``[scope]``
     - ``clock_slews_ps``, ``data_slews_ps``
     - every entry
     - a sub-grid of the baseline's setup and hold tables; each slew must be on the baseline's grid
   * - ``[flags]``
     - ``contour_ps``, ``contour_pct``
     - 2, 2
     - limit of a contour point
   * - ``[flags]``
     - ``liberty_ps``, ``liberty_pct``
     - 2, 2
     - limit of a table entry
   * - ``[flags]``
     - ``vt0_mv``, ``n_pct``
     - 2, 1
     - limits of a fingerprint

Each flag limit lies between 0.01 and 100. The ``[candidate]`` table holds exactly one of these
keys, and a bench with none or more than one is refused:

.. list-table::
   :header-rows: 1

   * - Change
     - Key
     - Candidate
   * - card
     - ``card = {device, offsets, bins}``
     - a derived card, written at run time from the kit file that defines the device, with each
       named parameter raised by its offset (in SPICE units) wherever the device's definition
       assigns it, or in the listed bins (``.model NAME.N``) only
   * - card
     - ``card = {device, file}``
     - a card file that stands in for the kit file defining the device
   * - option
     - ``option = {reltol = ...}`` or ``option = {method = ...}``
     - one simulator option, which must differ from the baseline's
   * - corner
     - ``corner = "NAME"``
     - another shipped corner of the kit
   * - corner
     - ``corner = {name, process, vdd, temperature}``
     - a corner that the kit does not ship, with one of its process sections

A derived card is refused when the device, a listed bin or a parameter is not found in the
definition, when a parameter is set in some of the changed bins and not in others, and when an
offset is too small to survive the card's digits. A card change is also refused when no device of
the compared cells uses the device or the listed bins (finding R-CMP4), because it would compare
equal to no change at all. On ihp-sg13g2 the PSP cards have no ``vth0``, and the threshold is
offset through the instance parameter ``delvto`` (``benches/compare_ihp_card.toml``). A stand-in file is included wherever the kit's
model library reaches the file it replaces. An offset of zero is allowed, because it tests the
comparison itself: nothing may be flagged. A simulator option is also set in the device sweeps.
A corner that the kit does not ship keeps the baseline corner's Liberty header for thresholds and
units.

Contours
  The candidate runs the baseline's anchor of each compared data edge first. An anchor that does
  not capture stops the comparison with an error naming the cell and edge. The candidate's own
  reference and clock-to-Q estimate come from its own runs at the contour's clock slew, data slew
  and load. Each compared ray is searched from a bracket 8 ps either side of the baseline's point,
  which the search doubles outward, up to eight times, where the candidate's point lies beyond it
  (at ``ss_n40C_1v28`` the points move by a median of 465 ps in ``doc/comparisons.rst``, finding
  R-CMP1), and its step is halved as
  in the baseline. The shift of a point is the baseline's ray length less the candidate's. It is
  positive when the candidate needs larger skews, which a slower candidate does not always do:
  the two sides of a contour can move opposite ways (finding R-CMP2), so the report also gives the
  shift of each asymptote and their sum, the change of the window's width. The limit of a point is the
  larger of 2 ps and 2% of the smaller magnitude of the baseline point's setup and hold times. A
  contour is flagged when the median over its points of abs(shift) over limit is 1 or more, so a
  faster candidate is flagged as well as a slower one (finding R20), while the histograms keep
  the sign.

Tables
  The candidate searches each compared setup and hold entry at the Liberty push-out with its own
  references, from a bracket around the baseline's entry (the larger of 5 ps and 5% either side).
  An entry is flagged when it moves by more than the larger of 2 ps and 2% of the baseline entry.
  Arcs that the baseline left out of its library are not compared. Both runs' compared entries
  are written as Liberty beside the report (setup and hold arcs only, thresholds and units from
  the kit's header), which OpenSTA reads without a warning and Yosys maps. A candidate table with
  more than one grid point is checked like the baseline's at every grid-cell centre and edge
  middle, without refinement. An arc that misses is left out of the candidate's library and stops
  the comparison.

Second runs
  Each candidate cell is checked by runs from time zero, without stored states. The knee of each
  compared data edge (or its first compared ray) is run at a 1 ps step and its clock-to-Q must lie
  within 0.5% of the candidate's limit. One setup entry, of a compared data edge where there is
  one, must pass at its value and fail one entry flag limit short of it, so that an entry wrong by
  its flag limit or in its sense cannot pass both. A second run that disagrees stops the
  comparison.

Fingerprints
  The device sweeps of both runs are run in the comparison, at each run's own temperature and at
  -40 and 125 C, and each pair of sweeps is fitted from the same current, the larger of the two
  runs' cut levels, so that a change of leakage alone does not cross the flag (finding R-P3). Sweeps
  are paired by device, bin, drain voltage (VDD or 50 mV) and temperature, and the run's own
  temperature pairs with the other run's own. A shift is given wherever both fits are identified,
  also where a run misses the strong-inversion figure (finding R-F2). A bin is flagged when
  abs(dVT0) is at least 2 mV or abs(dn)/n at least 1% in any of its sweeps, or when the device
  has a fingerprint at a temperature in one run only. The strong-inversion figure is taken on
  every fitted sweep. Where the candidate sweeps a temperature that the baseline does not, the
  thesis's filter figure is recomputed there on the same seeded noise and reported (finding
  R-CMP8).

Extrapolated corners
  A corner whose temperature lies outside -40 to 125 C is marked ``extrapolated`` in every report
  row and CSV row and in the ``comment`` of its Liberty library. It is never compared with a kit
  table.

The report (``build/compare/NAME/report.md``) gives the change, the verdict, the criterion, the
flag limits and the bench settings, a histogram of the signed contour shifts for each cell and data
edge (PNG), the contour, table and fingerprint shifts (also as CSV files), the flags and the cost.
For an option change it prints the numerical noise floor: the largest abs(shift) of the contour
points and table entries, and the largest abs(dVT0) and abs(dn)/n. ``atc compare`` prints every
flag. With ``--fail-on-flags`` it exits with 1 when anything is flagged, and its error names the
flagged kinds (``flagged contour, fingerprint``), which the ``raised_nmos_threshold`` fault of
``signoff/sky130hd.toml`` relies on.

CI runs two comparisons against the sample it has just characterised, both on the rising ``D`` of
``dfrtp_4`` with five rays and the four table entries at the contour's 500 ps slews, and the fault
runs a third. ``doc/comparisons.rst`` gives these and the other benches under ``benches/``, with the
run that made them, and the figures below come from those runs at commit 39c0db3. With ``vth0``
of ``nfet_01v8`` raised by 30 mV, VT0 of both ``nfet_01v8`` bins rises by 27 to 31 mV, the contour
moves by a median of 17.5 ps (8.75 times its limit) and the hold asymptote by 13.25 ps, and the
candidate takes 61 transients. The setup asymptote of the rising ``D`` stays at 104.25 ps, because
the reference clock-to-Q slows by 4.8% (499.8 ps in the baseline's contour file, 523.7 ps behind
the candidate's limit in its second-run check) and the pushed-out
clock-to-Q by the same share, so the hand check that a slower NMOS moves it to a larger setup is a
listed miss on ``dfrtp_4`` (``signoff/pending``). On ``dfrbp_2`` a ``delvto`` of 30 mV on
``sg13_lv_nmos`` moves it by 10 ps. Tightening ``reltol`` from 1e-3 to 1e-4 moves no contour point
or table entry by more than one 0.25 ps lattice step and no VT0 by more than 0.08 mV, so the
numerical noise floor lies well below every flag limit.

Committed cells libraries
-------------------------

CI rebuilds the CI sample on every landing, but not the cells outside it. ``benches/cells.toml``
characterises them at their kit's typical corner, and ``atc publish-cells`` copies the Liberty of
that run to ``liberty/cells/KIT__CORNER.lib`` with a second comment line that names a build digest.
The digest is the SHA-256 of the digests of the modules that build decks, run, measure, search and
write a library, every template, the kit description and the bench, and
``liberty/cells/KIT__CORNER.digest.json`` lists each file's own digest with the run. CI signs the
library off with its own ``signoff`` configuration (``signoff/sky130hd-cells.toml``), which
simulates its delays and slews and one entry of each constraint table again.

Two checks tie the library to the code (finding R22). ``atc digest`` fails when the checkout's
digest differs from the library's, and names the files that changed, so a change to the method
must come with a rebuilt library. ``atc spot benches/spot.toml`` characterises, from scratch, one
entry of each arc kind that only these cells have, and compares it with the committed entry within
the larger of 1% and 0.5 ps, the tolerance of ``signoff``'s check of rebuilt views. For the select
SCE both stored levels are searched and the larger is compared. A spot entry takes its clock-to-Q
estimate from one clock-to-Q run at its clock slew and the first load, as a contour does.

Rules for parts not built yet
-----------------------------

The later parts of the bench will start from these rules.

Enable arcs
  For arcs whose correct result is an unchanged ``Q`` (``edfxtp_1`` with ``DE`` inactive), a pass
  is ``Q`` staying within 10% of its stored rail until the stop time. Both ``DE`` cases are
  tested.


