Characterisation performance
============================

``bookend characterise`` writes one ngspice deck for each corner and device, so a whole
characterisation of the three devices and a passive deck at the five corners and the two
crossings is 28 ngspice starts. Each deck loads the corner's models once and then steps L with ``alterparam`` and
``reset`` inside its ``.control`` loop, running the dc sweeps of VGS at each VDS and the
``.noise`` runs on the noise grid without leaving ngspice. The decks are make targets, one run
folder and one thread each, and as many run at once as the machine has cores. You can set
another count with ``BOOKEND_JOBS`` (``BOOKEND_JOBS=2``, for example, as on the 2-core CI
machine). The grid and the decks are described in *Device characterisation*, section *The
decks*.

The alternative is one deck a point, in which every bias point pays for an ngspice start and a
model load of its own. ``doc/runs/per_point_slice.tcl`` measures that cost on a 10-point
slice of the same work: nfet_01v8 at tt, W = 10 µm, L = 0.5 µm, VDS = 0.5 V, and VGS from
0.1 V to 1.45 V in 0.15 V steps (every third gate voltage of the noise grid). Each of its
decks loads the corner's models with the library's own model load, reads id, gm, gds and cgg
at an operating point and runs one ``.noise`` at the seven frequencies of the grid. The
decks run one after another, and the script fails if a log shows an error or a value is
missing. It also prints the number of points that the whole characterisation computes,
counted from the grid, the corners and the crossings.

Points computed
---------------

.. list-table::
   :header-rows: 1

   * - kind
     - points
   * - dc (L, VDS, VGS at every corner, crossing and device)
     - 46,788
   * - noise (seven frequencies each, on biases that lie on the dc grid)
     - 13,384
   * - passive operating points (three temperatures at each corner and crossing)
     - 21

Results
-------

This is a benchmark, not a test. No figure here has a limit, and nothing fails on it. The
figures are the wall time of the whole process, median of 3 runs after one warm-up, with the
least and the greatest of the 3 in parentheses. They were taken on 2026-12-23 on a machine
with 8 cores (``nproc``), with the commands below, run from the repository root:

.. code-block:: sh

   env BOOKEND_JOBS=1 tclsh bin/bookend characterise -out build/bench/tables -work build/bench/charz
   env BOOKEND_JOBS=2 tclsh bin/bookend characterise -out build/bench/tables -work build/bench/charz
   tclsh doc/runs/per_point_slice.tcl

.. list-table::
   :header-rows: 1

   * - run
     - ngspice starts
     - points computed
     - wall time, median (min to max)
   * - characterisation, ``BOOKEND_JOBS=1``
     - 28
     - 46,788 dc, 13,384 noise, 21 passive
     - 22.22 s (22.20 to 22.27 s)
   * - characterisation, ``BOOKEND_JOBS=2``
     - 28
     - 46,788 dc, 13,384 noise, 21 passive
     - 15.02 s (14.66 to 15.07 s)
   * - one deck a point, 10-point slice
     - 10
     - 10 dc, 10 noise
     - 2.18 s (2.16 to 2.22 s)
   * - one deck a point, whole grid (extrapolated)
     - 46,788
     - 46,788 dc, 13,384 noise
     - about 10,180 s, or 2.8 h (10,090 to 10,370 s)

The last row was not run. It is an extrapolation, the slice's time per deck (2.18 s / 10 =
0.218 s) times the 46,788 dc points, with the slice's least and greatest times giving the
range. It assumes that every point costs what a slice point costs. That overstates the dc-only
points a little, since each slice deck also runs a ``.noise``, and it leaves out the 21
passive points, which would add about 5 s. One deck a point would therefore take about 460
times as long as the characterisation with one run at a time.

The spread of each row is within 3 % of its median. The machine was shared with other work. Two workers are only
1.5 times as fast as one. The runs are read and the tables written in one Tcl process after
the runs, which more workers can't shorten; how much of the time that takes was not measured.

The following were not measured: one deck a point over the whole grid, any worker count other
than 1 and 2 (including the default of 8 on this machine), a real 2-core CI machine (the
``BOOKEND_JOBS=2`` row ran on the 8-core machine), a run with a cold file cache, and how the
time of a characterisation divides between ngspice and the reading and writing of tables.

Channel benches in sign-off
---------------------------

The channel's linearity bench (``benches/linearity.sp``) repeats one transient of the whole
channel through reset, window and hold for each of its charges. Before writing it, one such
transient at tt, 10 pC, to 3.45 µs (the end of the 2 µs hold) was timed with ``sh
doc/runs/one_event.sh``, which runs the bench's circuit with its sweep cut to one charge:
13.1 s of wall time, median of 3 runs after one warm-up (12.7 to 13.7 s), on 2026-12-24 on the
8-core machine while another ngspice job ran beside it. Alone, the whole linearity deck at tt
took 2 min 8 s (one run).

Sign-off's short form is what CI runs at each of the five corners:

.. list-table::
   :header-rows: 1

   * - bench
     - analyses a corner
     - transient time a corner
   * - ``op``
     - one operating point
     - none
   * - ``pulse``
     - one transient of two channels to 1.45 µs
     - about 18 s
   * - ``linearity``
     - 16 transients of one channel to 3.45 µs (x8 in eighths of 1.25 pC, x1 in steps of
       1.25 pC to 10 pC, 9 charges each, sharing 0 and 1.25 pC), and one of two cycles to
       7.45 µs for the over-range recovery
     - 17 to 18 times one transient; 7 to 9 minutes in sign-off pinned to two cores
   * - ``psrr``
     - one .ac point at 1 MHz
     - none

That is 18 transient lengths a corner, about 90 over the five corners. The crossings, and the
current at res low and 85 °C, run outside CI (``doc/runs/channel_benches.tcl``, about 3
minutes a corner), except the linearity bench at ``ss_cold_passives_low``: ``tests/crossings.test``
runs it in ``make test``, 362 s on one core (one run), on the second core beside the rest of
the suite. Pinned to two cores of the 8-core machine (``taskset -c 0,1 bash .ci/run``, where
``nproc`` gives 2), with nothing else running, one ``.ci/run`` on a clean clone took 3,480 s,
58 minutes: the test suite 8.7 minutes, sign-off's spec check 2,525 s and its faults 340 s.
That is within the 60 minutes that CI may take, but close to them; the commit before, with
the crossing test in series and other jobs on the other cores, took 3,434 s. The linearity
benches are the largest part: 436 to 539 s a corner in that sign-off, two jobs at a time on
the two cores. A real 2-core machine was not timed.
