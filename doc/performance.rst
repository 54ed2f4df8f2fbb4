Characterisation performance
============================

``bookend characterise`` writes one ngspice deck for each corner and device, so a whole
characterisation of the three devices and a passive deck at five corners is 20 ngspice
starts. Each deck loads the corner's models once and then steps L with ``alterparam`` and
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
counted from the grid and the corners.

Points computed
---------------

.. list-table::
   :header-rows: 1

   * - kind
     - points
   * - dc (L, VDS, VGS at every corner and device)
     - 30,492
   * - noise (seven frequencies each, on biases that lie on the dc grid)
     - 9,688
   * - passive operating points (three temperatures at each corner)
     - 15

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
     - 20
     - 30,492 dc, 9,688 noise, 15 passive
     - 15.68 s (15.43 to 16.80 s)
   * - characterisation, ``BOOKEND_JOBS=2``
     - 20
     - 30,492 dc, 9,688 noise, 15 passive
     - 11.49 s (11.03 to 11.99 s)
   * - one deck a point, 10-point slice
     - 10
     - 10 dc, 10 noise
     - 2.40 s (2.26 to 2.44 s)
   * - one deck a point, whole grid (extrapolated)
     - 30,492
     - 30,492 dc, 9,688 noise
     - about 7,320 s, or 2.0 h (6,890 to 7,430 s)

The last row was not run. It is an extrapolation, the slice's time per deck (2.40 s / 10 =
0.240 s) times the 30,492 dc points, with the slice's least and greatest times giving the
range. It assumes that every point costs what a slice point costs. That overstates the dc-only
points a little, since each slice deck also runs a ``.noise``, and it leaves out the 15
passive points, which would add about 4 s. One deck a point would therefore take about 470
times as long as the characterisation with one run at a time.

The spread of each row is within 9 % of its median. The machine was shared with other work,
and a first series of the ``BOOKEND_JOBS=1`` run spread from 15.60 to 20.36 s (median
17.49 s). It was discarded and run again, and the table gives the second series.

The following were not measured: one deck a point over the whole grid, any worker count other
than 1 and 2 (including the default of 8 on this machine), a real 2-core CI machine (the
``BOOKEND_JOBS=2`` row ran on the 8-core machine), a run with a cold file cache, and how the
time of a characterisation divides between ngspice and the reading and writing of tables.
