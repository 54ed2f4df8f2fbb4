Device characterisation
=======================

The sizer picks its devices by gm/ID, so it needs tables of the kit's devices at every corner
of the specification. ``bookend characterise`` writes one ngspice deck for each corner and
device, runs the decks in parallel and reads their ``wrdata`` files back into CSV tables under
``tables/``. It covers the three devices that the channel uses:

.. list-table::
   :header-rows: 1

   * - device
     - use
     - lengths (µm)
   * - ``sky130_fd_pr__nfet_01v8``
     - folding sink, cascode, mirrors, switches
     - 0.15 0.25 0.35 0.5 0.6 0.8 1 2 4 8
   * - ``sky130_fd_pr__pfet_01v8``
     - loads, mirrors, switches
     - 0.15 0.25 0.35 0.5 0.6 0.8 1 2 4 8
   * - ``sky130_fd_pr__pfet_01v8_lvt``
     - the csa's input device
     - 0.35 0.5 0.6 0.8 1 2 4 8

The corners are the five of ``signoff/channel.limits.toml`` (tt, ss_hot, ff_cold, sf_hot and
fs_cold), each with its process, resistor and capacitor corner, supply and temperature. The
two crossings of ``spec/crossings.toml`` follow them: fs_hot (fs, res low, cap high, 1.71 V,
85 °C) and sf_cold (sf, res high, cap low, 1.71 V, -20 °C), at which the blocks' shortest
benches run outside sign-off.

Running it
----------

.. list-table::
   :header-rows: 1

   * - command
     - what it does
   * - ``make``
     - the flow: writes ``tables/`` and the plot ``doc/gm_id.png``
   * - ``make tables``
     - writes ``build/tables/`` and ``build/plots/gm_id.png``; ``make test`` runs it, and
       sign-off compares ``build/tables/*.csv`` with the committed ``tables/*.csv``
   * - ``tclsh bin/bookend characterise [-limits FILE] [-crossings FILE] [-out DIR] [-work DIR] [-plot PNG]``
     - the same for other corners or folders (``-crossings ""`` leaves the crossings out)
   * - ``make check-gm``
     - the lone-device check below, on ``build/tables`` at the bias of ``build/sizing``

The runs go to ``build/charz/<corner>/<device>/`` (and ``<corner>/passives/``), one folder
each, with ``deck.sp``, ``run.log`` and the ``wrdata`` files. They are make targets
(``build/charz/jobs.mk``), run as many at once as the machine has cores, or as
``BOOKEND_JOBS`` says. Every deck sets ``num_threads=1``. A whole characterisation is 28
ngspice starts (21 device decks and 7 passive decks); *Characterisation performance* gives
its wall time.

No table is written until every run has been read. A run fails the command when its log shows
an ngspice error or does not reach the deck's last line, when a ``wrdata`` file is missing or
holds a line that is not a header or a row of numbers, or when a sweep has a point missing.

The decks
---------

Each deck loads the models once. The load is the process section of
``libs.tech/combined/sky130.lib.spice`` written out, with the resistor and capacitor corner
of the specification swapped in (the kit pairs them with typical transistors only). A
``.control`` loop then steps L with ``alterparam`` and ``reset``, because ``alter`` of ``l``
on a binned model keeps the old bin. Within each length, the deck runs:

- ``.noise`` at each gate voltage of the noise grid, from 100 Hz to 100 MHz at one point a
  decade. The drain current is sensed by a 0 V source into a 1 Ω transresistance, so that
  ``inoise_spectrum`` is the input-referred voltage density. The noise runs come before the
  ``save``, which would keep their vectors out;
- a ``dc`` sweep of the gate at each drain voltage, after a ``save`` of the device's
  ``@m`` vectors (id, gm, gds and cgg), which a dc sweep needs.

.. list-table:: Grid
   :header-rows: 1

   * - quantity
     - values
   * - W
     - 10 µm, one finger (every W from 7 µm to 1.01 mm is one bin of the kit)
   * - \|VDS\|
     - 0.2, 0.5 and 1.2 V
   * - VGS (VSG for a pfet)
     - -0.2 V to the corner's VDD in 25 mV steps; the negative end reaches weak inversion in
       pfet_01v8_lvt at fs and 85 °C, which conducts 0.02 µA/µm at 0 V
   * - noise bias
     - \|VDS\| 0.5 and 1.2 V, \|VGS\| from 0.1 V in 50 mV steps
   * - noise frequencies
     - 100 Hz, 1 kHz, 10 kHz, 100 kHz, 1 MHz, 10 MHz, 100 MHz

A pfet is driven with negated voltages, and its table keeps them the other way round (VSG, VSD
and its source current), so that every table reads as an nfet's. Source and bulk are tied.

Tables
------

Every CSV begins with comment lines that name the device, the generator and the units, and
then a header line. The files are generated; do not edit them.

.. list-table::
   :header-rows: 1

   * - file
     - columns
   * - ``mos_<device>.csv``
     - ``corner l_um vds_v vgs_v id_w_ua_um gm_id_per_v gm_gds cgg_w_ff_um``
   * - ``noise_<device>.csv``
     - ``corner l_um vds_v vgs_v id_w_ua_um gm_id_per_v`` and ``vn_100hz_nv_rthz`` to
       ``vn_100mhz_nv_rthz``, the density of one 10 µm device; it scales as √(10 µm/W)
   * - ``passives.csv``
     - the resistor and MiM units at each corner and at -20, 27 and 85 °C (below)
   * - ``worst_corner.csv``
     - each figure at every corner at one bias, with the least, the greatest and the worst
       corner

The sizer reads the tables through ``charz::lookup``::

    package require charz
    set table [charz::read_table tables/mos_pfet_01v8_lvt.csv]
    charz::lookup $table ss_hot 0.6 1.2 gm_id_per_v 15 id_w_ua_um

which returns ID/W at ss_hot, L = 0.6 µm, \|VDS\| = 1.2 V and gm/ID = 15 /V. The lookup goes by
``gm_id_per_v``, ``id_w_ua_um`` or ``vgs_v`` and returns any column. It interpolates linearly
in the lookup column (in log ID/W for ``id_w_ua_um``) and then linearly in L between the two
nearest lengths. VDS must be one of the table's values. A value or length outside the table
fails with the range that the table holds; the lookup never extrapolates. Where the lookup
column takes a value more than once, the crossing at the highest gate voltage is taken. This
matters for pfet_01v8, whose gm/ID has a hump near 0.02 to 0.1 µA/µm (see the plot).

Worst corners
-------------

``tables/worst_corner.csv`` looks every figure up at L = 0.5 µm, \|VDS\| = 0.5 V and
ID/W = 0.5 µA/µm, so that the tables, not the corners' names, say which corner is worst. At
this bias, over the corners and the crossings, it gives:

.. list-table::
   :header-rows: 1

   * - figure
     - nfet_01v8
     - pfet_01v8
     - pfet_01v8_lvt
   * - largest \|VGS\| (slowest)
     - fs_cold, 0.675 V
     - sf_cold, 1.160 V
     - sf_cold, 0.706 V
   * - smallest \|VGS\| (fastest)
     - sf_hot, 0.545 V
     - fs_hot, 0.872 V
     - fs_hot, 0.220 V
   * - least gm/ID
     - ss_hot, 18.2 /V
     - ss_hot, 13.3 /V
     - fs_hot, 11.6 /V
   * - greatest density at 100 MHz
     - ss_hot
     - ss_hot
     - fs_hot
   * - greatest density at 1 kHz
     - fs_hot
     - sf_hot
     - sf_hot

In this kit sf gives the slow pfets and the fast nfet, and fs the reverse, whatever the
library's comments say, and the temperature moves VGS as much as the process does. The
largest VSG of both pfets is therefore at sf and -20 °C and the smallest at fs and 85 °C, and
the nfet's VGS goes the other way. pfet_01v8_lvt at fs, 85 °C and 1.71 V also has the least
gm/ID and the most white noise at this current, and its VSG of 0.22 V leaves the csa's load
the least headroom.

Passive corners
---------------

``tables/passives.csv`` reads the sheet resistance and body temperature coefficients of
res_xhigh_po and the area capacitance and edge bias of cap_mim_m3_1 from the kit's model
files at each corner, and simulates a 0.35 x 35 µm resistor and a 30 x 30 µm MiM unit at
-20, 27 and 85 °C. It also simulates res_high_po_1p41 units of 5 and 20 µm
(``high_po_5um_kohm``, ``high_po_20um_kohm``), from which the sizer takes the sheet and end
resistance of the csa's sink degeneration. Unlike res_xhigh_po, this resistor follows
temperature in the kit's model: 1.40, 1.43 and 1.47 kΩ for 5 µm at tt.

.. list-table::
   :header-rows: 1

   * - corner
     - Rs (Ω/□)
     - body tc1 (1/K)
     - R unit, simulated (kΩ)
     - R unit with the file's tc, -20 / 85 °C (kΩ)
     - MiM unit (pF)
   * - typical
     - 2,000
     - -2.47e-3
     - 257.94
     - 289.45 / 223.33
     - 1.818
   * - res and cap high
     - 2,300
     - -2.62e-3
     - 296.63
     - 334.98 / 254.21
     - 2.040
   * - res and cap low
     - 1,700
     - -2.32e-3
     - 219.26
     - 244.48 / 191.76
     - 1.608

The simulated resistor does not move with temperature (within 0.01 %), because the kit's
ngspice model gives its body a voltage-dependent expression that takes no tc1. The column
``r_unit_tc_kohm`` therefore scales the simulated unit at 27 °C by the body tc1 and tc2 that
the model file states (tnom 25 °C). Note that the file writes the body tc1 as
-1.47e-3 - 5e-7·Rs, that is -2.47e-3/K at 2,000 Ω/□, not -1.47e-3/K. The MiM model has no
temperature coefficient, and its corners move the unit by +12.2 % and -11.6 %. Over the
corners and -20 to 85 °C, τ = R1·C1 of a real circuit therefore spans about 0.66 to 1.46 of
nominal, while the simulations see only 0.75 to 1.29; ``signoff/pending`` keeps this open for
the trim bank.

gm/ID plot
----------

.. figure:: gm_id.png

   gm/ID against ID/W at L = 0.5 µm and \|VDS\| = 0.5 V, made by ``make``
   (``bookend flow``, which calls ``bookend characterise -plot doc/gm_id.png``).

Each curve is flat in weak inversion, at 1/(n·kT/q) (about 31 /V at -20 °C and 22 /V at
85 °C for the nfet), and falls roughly as 1/√(ID/W) into strong inversion. The hot corners lie
together below the cold ones.

Lone-device check
-----------------

``make check-gm`` reads the input devices of the sizing that ``make test`` has just built
(``input_devices`` in ``build/sizing/channel.tcl``): the csa's input (pfet_01v8_lvt,
160 x 20/0.8 µm at 0.6486 mA, \|VDS\| = 1.2 V) and gain8's (nfet_01v8, 60 x 10/0.5 µm at
0.1199 mA, VDS = 0.5 V), each at the current and drain voltage at which the sizer read the
tables. For each it finds the gate voltage by a dc sweep at every corner and crossing, reads gm
from the operating point there, and compares it with the table's gm/ID at the same ID/W times
ID. Every corner and crossing must agree within 5 %. ``tclsh bin/bookend gm-check -sizing
FILE`` runs the same on another sizing file, and a file without input devices, or with a
device that the tables do not hold, stops with a message (``tests/charz.test``).

The differences are 0.25 % or less:

.. list-table:: ``make check-gm`` on the committed sizing and tables
   :header-rows: 1

   * - corner
     - csa, operating point (mS)
     - csa, table (mS)
     - gain8, operating point (mS)
     - gain8, table (mS)
   * - tt
     - 9.327
     - 9.328
     - 2.382
     - 2.377
   * - ss_hot
     - 8.677
     - 8.673
     - 2.088
     - 2.086
   * - ff_cold
     - 10.188
     - 10.190
     - 2.657
     - 2.655
   * - sf_hot
     - 8.782
     - 8.782
     - 2.096
     - 2.094
   * - fs_cold
     - 10.020
     - 10.007
     - 2.646
     - 2.642
   * - fs_hot (crossing)
     - 8.246
     - 8.248
     - 2.095
     - 2.092
   * - sf_cold (crossing)
     - 10.600
     - 10.600
     - 2.646
     - 2.639

The sign-off plants ``tests/faults/table_current_unit.patch`` (ID/W written ten times too
low) and requires this check to fail on it.

Tests
-----

``tests/charz.test`` holds the characterisation's tests. The figures that sign-off does not
simulate again are compared once with a second ngspice run or a hand calculation:

.. list-table::
   :header-rows: 1

   * - figure
     - compared with
     - tolerance
   * - gm of nfet_01v8 (L 4 µm) and pfet_01v8_lvt (L 0.6 µm) at a table point
     - the central difference of ID over ±5 mV in a second deck that loads the kit with
       ``.lib`` and sets L directly
     - 2 % (ID within 0.2 %)
   * - noise density of pfet_01v8_lvt at 1 kHz
     - ``.noise`` at 1 kHz in a second deck
     - 1 %
   * - noise density of pfet_01v8_lvt at 100 MHz
     - √(8kT/3gm) with the table's gm
     - 15 %
   * - Rs, tc1, tc2, Ca and dw at res and cap high
     - the values of the kit's files, typed into the test as the files write them
     - exact
   * - the resistor's spread, the MiM unit and the drift at 85 °C in ``passives.csv``
     - 2,300/2,000, Ca·(30 µm + dw)², the hand tc1 and tc2
     - 0.5 %, 0.1 %, 0.1 %

The other tests feed the reader a garbled, a short, a ``nan`` and a missing ``wrdata`` file,
a limits file with the kit ``nokit``, a corner without ``vdd`` and a garbled corner line, and
look up just outside each edge of a table; each must fail with a message that names the file
and the fault.
