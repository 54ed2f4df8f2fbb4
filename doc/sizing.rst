Sizing
======

``tclsh bin/bookend size spec/channel.tcl`` sizes every cell of the channel from the spec, the
characterisation's tables and the integrators' measured pedestals, and writes the sizes and the
predictions at every corner and crossing to ``sizing/channel.tcl``. ``tclsh bin/bookend
netlist`` turns the sizes into one netlist a cell in ``netlists/``, the ``channel`` top among
them, and the benches' parameters ``benches/csa_sizes.inc``, and ``layout/csa.tcl`` draws the
csa's sizes. ``make`` runs the three steps after the
characterisation, and ``make test`` runs them again into ``build/``, where sign-off compares
them with the committed files. The plots below are written by ``bookend size -plots doc``,
which the flow runs.

The csa is a folded cascode around one large PMOS input device (*CSA sizing*). The sizer keeps
that circuit and chooses the parts that set its noise, room and deficit:

.. list-table::
   :header-rows: 1

   * - part
     - chosen by the sizer
     - kept as drawn
   * - input device
     - device, length (0.5 to 1 µm), fingers of 20 µm (60 to 160)
     - two rows in an n-tap ring
   * - folding sink
     - length of the eight res_high_po_1p41 units in parallel (6 to 20 µm), so the drop
     - 64 fingers of 4/1 µm, a mirror ratio of 64 with eight units in series in its reference
   * - cascode and load
     -
     - 8 x 10/0.5 µm; 18 x 30/4 µm against 4 in the reference, 4.5 times the reference
   * - Cf
     - units of 30 x 30 µm cap_mim_m3_1
     - PMOS reset switch
   * - reference
     - ``ibias`` from the current row
     - every current a mirror ratio of ``ibias``

The search ranges are those the layout draws. The netlister refuses sizes outside the
template (for example a sink of 70 fingers) with a message that names the key.

Shares of the channel's rows
----------------------------

The csa is sized before the rest of the channel, so the sizer gives it a share of each row.
The rest of the channel takes what the plan and the hand-sized budget give it (*Equations*,
budget at the hand-sized point).

.. list-table::
   :header-rows: 1

   * - share
     - value
     - from
   * - current of the other cells
     - 0.25 mA
     - gain8 0.12, two OTAs 0.08, bias 0.05 mA (plan, section 2)
   * - ENC of the other cells
     - 2,000 e-, so the csa may take √(4,000² - 2,000²) = 3,464 e-
     - x8 terms after the csa at ss_hot in ``bookend budget doc/runs/hand_point.tcl``
   * - deficit by the model
     - 0.35 %
     - 0.5 % for the csa, less the 0.12 to 0.15 % that the benches show beyond the model
       (below)
   * - INL from slewing
     - 0.2 %FS
     - of the 0.5 %FS rows; the loss of a full-scale ramp over 8
   * - window over τ
     - 2.5, with 2 and 3 beside it
     - plan, levers table
   * - loads on the csa output
     - 2.5 pF and 26.7 kΩ (x1 branch), 4 pF (gain8)
     - the stand-ins of the csa benches until the integrators are sized

Every figure is taken at each of the five corners and the two crossings (fs at 85 °C and sf
at -20 °C, both at 1.71 V). The ENC share is judged at the five corners, where the row is
judged, and the crossings enter the choice through the worst ENC. The sizer takes every
corner's own τ of the integrators, res_xhigh_po times MiM as the kit simulates them, and the
Cf that calibration picks there: the least Cf at the corner of longest τ, and more where τ
is shorter, in proportion to 1 - e^-x.

Current and reference
---------------------

The csa draws 64 times ``ibias`` through its sink and one ``ibias`` in each of two reference
branches. With the current row at 1.0 mA, ``iref`` 3 % high and 0.25 mA for the other cells,
``ibias`` = (1.0/1.03 - 0.25) mA/66 = 10.9 µA (rounded down to 0.1 µA). The bias cell of part
three makes it from ``iref`` (10 µA) with a ratio of 1.09. The csa then draws 0.719 mA at
nominal ``iref`` and 0.741 mA with ``iref`` 3 % high, at every corner, since its mirrors are
ratios of one resistor type. ENC is taken with ``iref`` 3 % low, where the input device has the
least gm.

Input device and polarity
-------------------------

At a middle size (L 0.6 µm, 100 fingers) pfet_01v8_lvt leaves 0.47 V of room for a falling
output at its worst corner, and pfet_01v8 3 mV, because its reset level sits near the floor.
With holes at ``in`` (the spec's polarity) the sizer takes pfet_01v8_lvt. A rising output
would be pulled up by the load current alone and slew for about 250 ns, so the template draws
a falling output only, and a spec with electrons stops with that reason.

.. figure:: sizing_input.png

   ENC of the csa at the worst of ss_hot, sf_hot and the fs, 85 °C crossing against the input
   width, with ``iref`` 3 % low and x = 2.5 (``bookend size -plots doc``). The dots meet every
   share; pfet_01v8 (dashed) is drawn for a rising output, which it suits.

ENC falls with width, because gm/ID rises towards weak inversion faster than Cgs adds to Ct,
and rises with length. A short device is the quietest but fails at the fs, 85 °C crossing,
where the input's VSG falls to 0.2 V and the load's output resistance with it, so that
G0 and the deficit fail there. The sizer takes the quietest point that meets every share:
L = 0.8 µm and 160 fingers (3,200 µm). This is the widest input that the layout draws, and ENC
still falls by about 0.5 % for ten more fingers there.

Sink drop, floor and Cf
-----------------------

.. figure:: sizing_sink.png

   The folding sink's share of the input device's en² at ss_hot and the highest output floor
   against the sink's drop, for the chosen input (``bookend size -plots doc``).

The sink's noise falls as 1/Rs and the floor rises with the drop. Cf must hold 10 pC in the
least room with the MiM at its low end, so a higher floor costs Cf, Ct and ENC. The sizer
takes units of 14 µm (Rs = 438 Ω at tt, a drop of 0.31 V), where the share is 0.25 of en² at
ss_hot and 0.33 at the fs, 85 °C crossing.

The least room is at the sf, -20 °C, 1.71 V crossing: the reset level 1.71 - 0.702 V and the
floor 0.622 V leave 0.386 V. At cap low a unit is 1.6079 pF, so 10 pC needs
10/(0.386 x 1.6079) = 16.1 units, and Cf is 17 units, 30.9 pF at tt. The trim bank is not
built yet, so the code of least Cf is Cf alone; the bank only adds to it.

Sizes
-----

.. list-table::
   :header-rows: 1

   * - instance
     - size
     - current at tt
   * - ``xmin``
     - pfet_01v8_lvt, 160 x 20/0.8 µm
     - 0.649 mA
   * - ``xmns``
     - nfet_01v8, 64 x 4/1 µm
     - 0.698 mA
   * - ``xrs0`` to ``xrs7``
     - res_high_po_1p41, 14 µm, in parallel
     -
   * - ``xmnc``, ``xmpl``
     - 8 x 10/0.5 µm, 18 x 30/4 µm
     - 49 µA
   * - ``xcf``
     - cap_mim_m3_1, 17 x 30 x 30 µm
     -
   * - ``ibias``
     - 10.9 µA in
     -

Predictions
-----------

The table is printed by ``tclsh doc/runs/sizing_table.tcl sizing/channel.tcl`` with the
figures named in its first column. ENC is the csa's own part (input device, sink, load and
leakage), at nominal ``iref`` unless named. ``enc_bench_e`` is the case of the csa noise bench
(τ = 66.7 ns, the corner's Cf, no leakage), to compare with ``csa_enc``.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - sf_cold
   * - ``gm_in_ms``
     - 9.327
     - 8.673
     - 10.19
     - 8.781
     - 10.01
     - 8.247
     - 10.6
   * - ``cgs_pf``
     - 6.543
     - 6.866
     - 6.312
     - 6.75
     - 6.495
     - 7.274
     - 5.945
   * - ``reset_v``
     - 1.327
     - 1.253
     - 1.417
     - 1.199
     - 1.476
     - 1.486
     - 1.008
   * - ``floor_v``
     - 0.6118
     - 0.6942
     - 0.5383
     - 0.6951
     - 0.5376
     - 0.6064
     - 0.6222
   * - ``room_v``
     - 0.7157
     - 0.5588
     - 0.8789
     - 0.5043
     - 0.9382
     - 0.8798
     - 0.3862
   * - ``room_charge_pc``
     - 22.12
     - 19.38
     - 24.02
     - 13.78
     - 32.54
     - 30.51
     - 10.56
   * - ``cf_pf``
     - 30.91
     - 34.68
     - 27.33
     - 27.33
     - 34.68
     - 34.68
     - 27.33
   * - ``cf_cal_pf``
     - 33.14
     - 34.68
     - 30.79
     - 29.2
     - 37.57
     - 37.57
     - 29.2
   * - ``tau_ns``
     - 80
     - 103.2
     - 60.14
     - 81.36
     - 76.3
     - 76.3
     - 81.37
   * - ``enc_input_e``
     - 2476
     - 2591
     - 2403
     - 2696
     - 2307
     - 3039
     - 2050
   * - ``enc_sink_e``
     - 1290
     - 1305
     - 1293
     - 1347
     - 1254
     - 1736
     - 973.4
   * - ``enc_load_e``
     - 677.1
     - 688.2
     - 671.4
     - 711.4
     - 650.3
     - 829.4
     - 560.4
   * - ``enc_leakage_e``
     - 167.7
     - 168.9
     - 169.2
     - 167.7
     - 167.8
     - 167.8
     - 167.7
   * - ``enc_csa_e``
     - 3088
     - 3165
     - 3062
     - 3272
     - 2971
     - 3864
     - 2516
   * - ``enc_csa_iref_low_e``
     - 3136
     - 3212
     - 3111
     - 3320
     - 3016
     - 3922
     - 2555
   * - ``enc_csa_x2_e``
     - 2878
     - 2964
     - 2839
     - 3044
     - 2771
     - 3599
     - 2345
   * - ``enc_csa_x2.5_e``
     - 3088
     - 3165
     - 3062
     - 3272
     - 2971
     - 3864
     - 2516
   * - ``enc_csa_x3_e``
     - 3296
     - 3366
     - 3280
     - 3496
     - 3168
     - 4126
     - 2686
   * - ``enc_bench_e``
     - 3253
     - 3704
     - 2861
     - 3480
     - 3059
     - 3986
     - 2671
   * - ``g0``
     - 3082
     - 2911
     - 3204
     - 2957
     - 3111
     - 1197
     - 3537
   * - ``g0_ratio``
     - 9.526
     - 10.09
     - 8.759
     - 8.082
     - 10.79
     - 4.151
     - 9.667
   * - ``gbp_rad_s``
     - 2.494e+08
     - 2.106e+08
     - 3.011e+08
     - 2.595e+08
     - 2.43e+08
     - 2.003e+08
     - 3.133e+08
   * - ``gbp_ratio``
     - 0.6165
     - 0.5843
     - 0.6585
     - 0.5675
     - 0.6742
     - 0.5556
     - 0.6851
   * - ``rise_ns``
     - 12.98
     - 13.69
     - 12.15
     - 14.1
     - 11.87
     - 14.4
     - 11.68
   * - ``slew_ns``
     - 18.66
     - 18.31
     - 19.09
     - 19.09
     - 18.31
     - 18.31
     - 19.09
   * - ``slew_inl_pct``
     - 0.1411
     - 0.1981
     - 0.08247
     - 0.1486
     - 0.1276
     - 0.1276
     - 0.1486
   * - ``deficit_pct``
     - 0.199
     - 0.1918
     - 0.2089
     - 0.2349
     - 0.1723
     - 0.339
     - 0.194
   * - ``idd_ma``
     - 0.7194
     - 0.7194
     - 0.7194
     - 0.7194
     - 0.7194
     - 0.7194
     - 0.7194
   * - ``idd_iref_high_ma``
     - 0.741
     - 0.741
     - 0.741
     - 0.741
     - 0.741
     - 0.741
     - 0.741

.. figure:: sizing_corners.png

   ENC of the csa at every corner and crossing, with that corner's τ and the Cf that
   calibration picks there, at x = 2, 2.5 and 3 (``bookend size -plots doc``).

At x = 2.5 the csa takes 2,971 to 3,272 e- at the five corners with its 1/f (3,864 e- at the
fs, 85 °C crossing), which leaves at least √(4,000² - 3,272²) = 2,301 e- at sf_hot for
everything after it. At x = 2 the csa's part falls by about 7 %, and at x = 3 it rises by about 7 %.

Predictions against simulation
------------------------------

The sized csa was simulated on its schematic by ``signoff sim signoff/channel.toml csa_op
csa_pulse csa_noise --schematic`` at each corner and at the two crossings (``--corner sf_hot
--at temp=-20`` and ``--corner fs_cold --at temp=85 --at vdd=1.71``). These runs are outside
CI. The extracted figures at the five corners are in the sign-off report that CI writes.

.. list-table::
   :header-rows: 1

   * - figure
     - tt, predicted
     - tt, simulated
     - ss_hot, predicted
     - ss_hot, simulated
     - fs, 85 °C, predicted
     - fs, 85 °C, simulated
     - sf, -20 °C, predicted
     - sf, -20 °C, simulated
   * - current (mA)
     - 0.719
     - 0.710
     - 0.719
     - 0.711
     - 0.719
     - 0.709
     - 0.719
     - 0.709
   * - reset level (V)
     - 1.328
     - 1.330
     - 1.253
     - 1.253
     - 1.486
     - 1.487
     - 1.009
     - 1.010
   * - floor (V)
     - 0.612
     - 0.611
     - 0.694
     - 0.703
     - 0.606
     - 0.617
     - 0.622
     - 0.610
   * - charge in the room (pC)
     - 22.1
     - 22.2
     - 19.4
     - 19.1
     - 30.5
     - 30.2
     - 10.6
     - 10.9
   * - G0 at the reset level
     - 3,082
     - 3,450
     - 2,911
     - 3,055
     - 1,197
     - 990
     - 3,537
     - 3,406
   * - GBP (rad/s)
     - 2.49e8
     - 2.03e8
     - 2.11e8
     - 1.71e8
     - 2.00e8
     - 1.61e8
     - 3.13e8
     - 2.52e8
   * - closed-loop output (Ω)
     - 477
     - 585
     - 471
     - 577
     - 496
     - 605
     - 460
     - 570
   * - deficit (%)
     - 0.199
     - 0.325
     - 0.192
     - 0.320
     - 0.339
     - 0.463
     - 0.194
     - 0.387
   * - ENC of the noise bench (e-)
     - 3,044
     - 3,049
     - 3,522
     - 3,527
     - 3,725
     - 3,844
     - 2,499
     - 2,446

The sizer's operating point is also held by ``tests/sizer.test``, which simulates the sized
csa at tt: the input gm comes to 8.91 mS against 9.03 mS predicted and the current to
0.709 mA against 0.719 mA.

The levels, the room, the current and the noise agree within 3 %. Three predictions miss by
more than 20 % and are listed in ``signoff/pending``:

- The deficit is 0.09 to 0.19 % higher in simulation than the model, Cd/(G0 Cf) plus the x1
  branch's Ct e^-x/(Cf gm R1), gives. The sizer's share of 0.35 % for the model leaves
  room for it, and every corner and crossing stays under 0.5 % on the schematic. The source of the extra part is
  not settled. The load's gate, which a 2 MΩ and 20 pF filter feeds, may be kicked through its
  gate-drain capacitance when the output falls.
- GBP is predicted as gm/(Cf + CL), about 23 % above the simulation, and the closed-loop
  output resistance 18 % below it, because the output node carries more capacitance than Cf
  and the two stand-in loads.
- G0 at the reset level at the fs, 85 °C crossing is 990 in simulation, and the prediction of
  1,197 is 21 % high; at tt the prediction of 3,082 is 11 % low against 3,450. The load's output resistance is interpolated between the
  table's drain voltages of 0.2 and 0.5 V, and its VSD there is 0.22 V.

The extracted csa at the five corners gives the table below, from ``signoff run
signoff/channel.toml`` in CI (commit of this sizing), printed by ``tclsh doc/runs/csa_table.tcl
build/signoff/channel/spec/values.csv``.

.. list-table::
   :header-rows: 1

   * - row
     - unit
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
   * - ``csa_idd``
     - mA
     - 0.7095
     - 0.7109
     - 0.7077
     - 0.7107
     - 0.7079
   * - ``csa_reset_level``
     - V
     - 1.33
     - 1.253
     - 1.423
     - 1.199
     - 1.481
   * - ``csa_floor``
     - V
     - 0.6107
     - 0.7029
     - 0.5337
     - 0.6997
     - 0.5318
   * - ``csa_room``
     - V
     - 0.7196
     - 0.5496
     - 0.8896
     - 0.4997
     - 0.9495
   * - ``csa_room_charge``
     - pC
     - 22.24
     - 19.06
     - 24.32
     - 13.66
     - 32.93
   * - ``csa_g0``
     - 
     - 3449
     - 3055
     - 3708
     - 3034
     - 3607
   * - ``csa_g0_ratio``
     - 
     - 10.66
     - 10.59
     - 10.14
     - 8.293
     - 12.51
   * - ``csa_g0_fs_ratio``
     - 
     - 10.4
     - 9.429
     - 10.43
     - 5.075
     - 14.3
   * - ``csa_gbp``
     - rad/s
     - 1.938e+08
     - 1.643e+08
     - 2.319e+08
     - 1.984e+08
     - 1.912e+08
   * - ``csa_gbp_ratio``
     - 
     - 0.3994
     - 0.3798
     - 0.4226
     - 0.3615
     - 0.442
   * - ``csa_rout``
     - ohm
     - 573.5
     - 568.5
     - 577.3
     - 676.1
     - 487.5
   * - ``csa_slew``
     - ns
     - 48.97
     - 51.4
     - 46.51
     - 52.3
     - 45.83
   * - ``csa_settle``
     - ns
     - 43.23
     - 46.12
     - 40.15
     - 46.9
     - 39.75
   * - ``csa_fs_gain``
     - 
     - 1
     - 1
     - 1
     - 0.9992
     - 1
   * - ``csa_deficit``
     - %
     - 0.391
     - 0.38
     - 0.412
     - 0.492
     - 0.329
   * - ``csa_enc``
     - e-
     - 3106
     - 3593
     - 2711
     - 3349
     - 2929

Against the hand-sized csa (*CSA sizing*, also extracted), the sized one has the same noise in
the noise bench within 0.6 % at every corner (3,593 against 3,589 e- at ss_hot). Its deficit
falls from 0.50 to 0.39 % at tt and from 0.63 to 0.49 % at sf_hot, and on the schematic from
0.71 to 0.46 % at the fs, 85 °C crossing, where G0 at the reset level rises from 609 to 990.
It costs a larger input (3,200 against 2,000 µm) and two more Cf units. Extraction adds
about 0.07 % to the schematic's deficit, so the extracted deficit is 0.18 to 0.26 % above the
model, and at sf_hot it comes within 0.01 % of the csa's 0.5 % share.

Limits
------

- The tables hold one finger width (10 µm). The sink's 4 µm fingers are looked up there, in
  another bin of the kit's model.
- The load's VSD at the reset level is the input's VSG, and the tables hold VDS of 0.2, 0.5
  and 1.2 V only. The sizer interpolates gm/gds between them.
- The floor is I Rs + 2/(gm/ID) of the sink and of the cascode + 50 mV. It agrees with the
  bench's floor (where G0 falls to 100 Cd/Cf) within 12 mV at the runs above.
- The x1 branch and gain8 are stand-ins until part two sizes them, so the deficit, GBP and
  slew figures will move with the real loads.
- τ follows the kit's simulated resistor, which has no temperature coefficient (design review
  row 32). The real resistor's drift is left to the trim bank (*Trims, injection and
  pedestal*).

The x8 path and the integrators
-------------------------------

``bookend size`` then sizes gain8 and both integrators from the csa as sized, and
``bookend netlist`` writes ``netlists/gain8.spice``, ``netlists/integrator_x1.spice`` and
``netlists/integrator_x8.spice``. The cells are transistor-level templates. Neither is laid out
yet (so R1 has no dummies drawn), and neither is in the sign-off's cells. Both are in the
``channel`` top (*Trims, injection and pedestal*).

- gain8 is one cascoded nfet input into a cascoded pfet load, with Cin and Cfb of MiM and a
  transmission-gate reset across Cfb. Its load is ``current_ratio`` units of ``ibias`` and its
  biases take 1.25 units more.
- The integrator is R1 (res_xhigh_po_0p35 units in series), C1 and the gate switch in series
  at the OTA's inverting input, and C2 with its reset switch as feedback. The OTA is a folded
  cascode with a native nfet_03v3_nvt input pair, which takes a reference from 0.5 V (x1, whose
  output rises) to 1.3 V (x8, whose output falls), a class AB output pair and a Miller
  capacitor that shrinks with C2/(C1 + C2). In hold and in reset a second Miller capacitor of
  2.9 pF is switched in, so that the held loop is stable at a feedback factor near one and
  its output noise is low. The OTA draws ``ota_ratio`` times ``ibias``.

The sizes, from ``tclsh bin/bookend size spec/channel.tcl``:

.. list-table::
   :header-rows: 1

   * - cell
     - sizes
   * - gain8
     - 60 fingers of 10/0.5 µm at 0.12 mA (11 units of 10.9 µA); Cin 16 and Cfb 1 MiM unit of
       12.35 µm (0.31 pF), so G = 16; its load's and its nfet cascode's gate lines filtered
   * - integrator_x1
     - C1 3 and C2 1 unit of 13.08 µm (1.05 and 0.35 pF); R1 6 units of 1.16 µm (50 kΩ); gate
       switch nfet 4 µm, pfet 16 µm; OTA 3 units of 10.9 µA; reference 0.5 V
   * - integrator_x8
     - C1 6 and C2 4 units (2.1 and 1.4 pF); R1 3 units of 1.0 µm (21.5 kΩ); the same gate
       switch and OTA; reference 1.3 V

The search
~~~~~~~~~~

The sizer compares the plan's three x8 paths at x = 2, 2.5 and 3, with every C2x8 and C2x1 of
its grid of 0.35 pF units and C1/C2 the whole number that puts full scale near 0.9 V at the
output. C1 and C2 stay within what the OTA was simulated stable with (C1 0.7 to 4 pF, C2 0.35
to 2 pF). At every corner and crossing it takes:

- the whole ENC budget of lib/eqn, that is the csa as sized, gain8 with its noise gain, R1 with
  the gate switch, the OTA at its input, each pedestal DAC behind its filter, kT/C2, the held
  output's noise and both resets, with Cinj in Ct;
- τ of each branch with the csa's output resistance or Ro8 and the OTA's share of the branch;
- the x8/x1 gap with the simulated and with the real resistor, and the x1 gain's spread over
  the corners at -20, 27 and 85 °C;
- the peak currents at full scale, the deficit with the x1 branch as sized, and the channel's
  current with ``iref`` 3 % high.

A point must keep the gap's spread within the 4 % x8 trim, the gain's spread within 21 %
(15 steps of 1.4 %), the peak currents within what the OTA (0.1 mA) and gain8 deliver, the
modelled deficit within 0.35 % and the channel within 1.0 mA. The deficit's branch term takes
the branch's whole resistance (R1, the gate switch and the OTA's share), which leaves out the
csa's own output resistance and so errs high. The channel's current is the csa's 0.741 mA,
gain8's load and biases, two OTAs and the bias cell (4.17 units of ``ibias``), every mirror with ``iref``
3 % high. The constant-gm line of candidate (b) follows the real resistor instead, so its
current is taken at each corner's temperature with the model file's tc1.

The OTA model follows the template:

- gm1 of one input device is its side current over n kT/q with n = 1.4, because the tables hold
  no native device. 4.1 µA a side gives 0.113 mS at tt.
- gm2 of the output pair (pfet_01v8 and nfet_01v8 at their rest current) is looked up in the
  tables.
- The OTA's share of the branch is Cc/(C2 gm1) + CL/(C2 gm2), the Miller form. The single-stage
  (1 + CL/C2)/gm1 of the plan was 2.7 to 3 times the simulated share.
- The OTA's input noise is 8kT/(3 gm1) times 1 + 4.3, and the held output's noise is
  (2/3) kT (1 + 10.8)/(Cc + Cc_hold). Both excess factors come from runs that injected each
  device's thermal noise as an ac current (x8 at tt and ss_hot). Those runs were made outside
  CI and are not in the repository, so the noise model is listed in ``signoff/pending``
  (``sizer:ota_noise``).

The candidates
~~~~~~~~~~~~~~

The table gives each candidate's best point, or the point nearest to meeting every share
where none does, with its ENC terms at its worst corner. It is printed by ``tclsh
doc/runs/chain_table.tcl sizing/channel.tcl candidates``.

.. list-table::
   :header-rows: 1

   * - figure
     - (a) gain8, R1x8 and C1x8
     - (b) gain8 into C1x8, constant-gm bias
     - (c) x16 ahead, C1x8/C2x8 halved
   * - ``result``
     - meets every share
     - nearest
     - meets every share
   * - ``x``
     - 2.5
     - 3
     - 2.5
   * - ``c1x8_pf``
     - 3.15
     - 3.15
     - 2.1
   * - ``c2x8_pf``
     - 1.05
     - 1.05
     - 1.4
   * - ``r1x8_ohm``
     - 1.268e+04
     - 0
     - 2.218e+04
   * - ``worst_corner``
     - fs_hot
     - fs_hot
     - fs_hot
   * - ``worst_enc_x8_e``
     - 6829
     - 8684
     - 6258
   * - ``deficit_pct``
     - 0.3062
     - 0.291
     - 0.3062
   * - ``gap_spread_pct``
     - 1.925
     - 6.35
     - 1.216
   * - ``real_gap_spread_pct``
     - 2.889
     - 3.927
     - 1.708
   * - ``gain_spread_pct``
     - 16.03
     - 10.76
     - 16.03
   * - ``peak_ota_ua``
     - 45.53
     - 92.06
     - 50.89
   * - ``peak_gain8_ua``
     - 14.44
     - 29.19
     - 19.46
   * - ``current_ma``
     - 0.2517
     - 0.325
     - 0.2517
   * - ``channel_current_ma``
     - 0.9927
     - 1.066
     - 0.9927
   * - ENC ``input`` at the worst corner
     - 3298
     - 4668
     - 3257
   * - ENC ``sink`` at the worst corner
     - 1884
     - 2667
     - 1860
   * - ENC ``load`` at the worst corner
     - 900
     - 1274
     - 888.8
   * - ENC ``leakage`` at the worst corner
     - 176.6
     - 179.4
     - 179.9
   * - ENC ``gain8`` at the worst corner
     - 2416
     - 2911
     - 2268
   * - ENC ``r1`` at the worst corner
     - 1232
     - 282.4
     - 799.7
   * - ENC ``ota`` at the worst corner
     - 2262
     - 3151
     - 1117
   * - ENC ``dac`` at the worst corner
     - 199.2
     - 174.7
     - 198.1
   * - ENC ``kt_c2`` at the worst corner
     - 712.9
     - 625
     - 640.3
   * - ENC ``hold`` at the worst corner
     - 1128
     - 989.4
     - 1135
   * - ENC ``gain8_reset`` at the worst corner
     - 9.184
     - 0.0008464
     - 15.18
   * - ENC ``csa_reset`` at the worst corner
     - 2.993
     - 0.0002788
     - 5.091
   * - ENC ``input_flicker`` at the worst corner
     - 603.8
     - 706.4
     - 605.3
   * - ENC ``sink_flicker`` at the worst corner
     - 1386
     - 1632
     - 1389
   * - ENC ``load_flicker`` at the worst corner
     - 47.22
     - 54.31
     - 47.41
   * - ENC ``gain8_cascode`` at the worst corner
     - 76.92
     - 107.2
     - 72.21
   * - ENC ``gain8_bias`` at the worst corner
     - 1788
     - 2491
     - 1678
   * - ENC ``gain8_flicker`` at the worst corner
     - 3315
     - 3843
     - 3158
   * - ENC ``gain8_load_flicker`` at the worst corner
     - 225.7
     - 255.1
     - 215.4
   * - ENC ``gain8_cascode_flicker`` at the worst corner
     - 46.96
     - 54.43
     - 44.73
   * - ENC ``gain8_bias_flicker`` at the worst corner
     - 588
     - 680.4
     - 560.1
   * - ENC ``ota_flicker`` at the worst corner
     - 455.6
     - 528
     - 228.2

(b) fails: the channel draws 1.066 mA with iref 3 % high, above 1 mA.

(b) fails: the channel draws 1.066 mA with iref 3 % high, above 1 mA.

(b) fails: the channel draws 1.066 mA with iref 3 % high, above 1 mA.

The sizer takes the point of least ENC at the worst corner or crossing among those that meet
every share, which is candidate (c) at x = 2.5. Candidate (b) would have the least noise,
because it has no R1x8 and takes C1x8 at 3.15 pF, but its constant-gm gain8 draws 0.20 mA at
res low and 85 °C and puts the channel at 1.07 mA. Candidate (a) holds C1x8 at 3.15 pF, where
R1x8 plus Ro8 plus the OTA fill τx8, and its OTA and R1 terms are 1.5 to 2 times those of (c). (c) puts
a gain of 16 ahead, so the terms after gain8 are divided by 16, and its gap spreads least
(1.2 %, 1.7 % with the real resistor), because R1x8 is most of τx8.

.. figure:: sizing_x8_path.png

   ENC of x8 at the worst corner or crossing against C1x8 for each candidate and x, each
   point with its best x1 branch (``bookend size -plots doc``). Dots meet every share.

The x1 branch is set by the deficit. Its term Ct e^-x/(Cf gm R) wants the branch's resistance
high, so C1x1 is the least the grid and the template allow (3 units, 1.05 pF, with R1x1 of
50 kΩ). The x1 output's own ENC is then predicted at 22,100 to 29,000 e- at the five corners, mostly
R1, the OTA and the hold, which only the x1 stretch row asks about; the noise bench gives
28,800 to 40,500 e- (``sizer:enc_x1_model``).

The ENC budget
~~~~~~~~~~~~~~

Term by term, in electrons, at ss_hot and at the fs, 85 °C, 1.71 V crossing, each with its own
τ and the Cf that calibration picks there (``tclsh doc/runs/chain_table.tcl sizing/channel.tcl
budget ss_hot fs_hot``):

.. list-table::
   :header-rows: 1

   * - term
     - x8 ss_hot
     - x1 ss_hot
     - x8 fs_hot
     - x1 fs_hot
   * - ``input``
     - 2952
     - 2974
     - 3257
     - 3362
   * - ``sink``
     - 1487
     - 1498
     - 1860
     - 1920
   * - ``load``
     - 783.9
     - 789.8
     - 888.8
     - 917.4
   * - ``leakage``
     - 183.7
     - 178.6
     - 179.9
     - 175.8
   * - ``gain8``
     - 1993
     - 
     - 2268
     - 
   * - ``r1``
     - 814.6
     - 1.988e+04
     - 799.7
     - 1.997e+04
   * - ``ota``
     - 979.9
     - 1.58e+04
     - 1117
     - 1.844e+04
   * - ``dac``
     - 193.7
     - 1836
     - 198.1
     - 1892
   * - ``kt_c2``
     - 630.4
     - 9586
     - 640.3
     - 9712
   * - ``hold``
     - 1118
     - 8760
     - 1135
     - 8876
   * - ``gain8_reset``
     - 39.93
     - 
     - 15.18
     - 
   * - ``csa_reset``
     - 13.94
     - 8.445
     - 5.091
     - 1.95
   * - ``input_flicker``
     - 597.1
     - 592
     - 605.3
     - 608.4
   * - ``sink_flicker``
     - 1015
     - 1007
     - 1389
     - 1398
   * - ``load_flicker``
     - 43.29
     - 42.84
     - 47.41
     - 47.52
   * - ``gain8_cascode``
     - 62.51
     - 
     - 72.21
     - 
   * - ``gain8_bias``
     - 1448
     - 
     - 1678
     - 
   * - ``gain8_flicker``
     - 2841
     - 
     - 3158
     - 
   * - ``gain8_load_flicker``
     - 195.3
     - 
     - 215.4
     - 
   * - ``gain8_cascode_flicker``
     - 39.74
     - 
     - 44.73
     - 
   * - ``gain8_bias_flicker``
     - 498.4
     - 
     - 560.1
     - 
   * - ``ota_flicker``
     - 206.1
     - 3271
     - 228.2
     - 3674
   * - total
     - 5545
     - 2.899e+04
     - 6258
     - 3.078e+04

At the five corners ENC x8 is predicted at 4,210 to 4,867 e- (4,474 e- at tt), above the
4,000 e- row, and at 5,500 e- at the fs, 85 °C crossing (``sizer:x8_fs_hot``). The model
carries 1/f of every device it sizes: the csa's input, sink and load, gain8's input, load and
both cascodes, and each OTA's input pair, for which nfet_01v8 stands in because the tables hold
no native device. gain8's pfet cascode gate line is a bare diode, so its own noise enters
through the gds of the load below the cascode; the csa's lines and gain8's load gate and nfet
cascode gate are filtered far below the band and have no term. Every term is referred to the share that the
branch collects by the window's end, with its delays (*Where the x8 branch's time goes*
below). Ct holds Cinj (2.1 pF) beside Cd, Cgs and Cf, and the DAC term is the string behind
its filter (*Trims, injection and pedestal* below). ``tests/cell_noise.test`` holds each cell
to its own .noise at tt: the csa 5.5 % above it, gain8 21.3 % below (its 1/f agrees, its
white part is 30 % low; ``sizer:gain8_cell_noise``) and the x8 integrator 22 % below
(``sizer:integrator_x8_cell_noise``), both listed; gain8's input gm, gm/gds and VDS at tt are
held within 20 % as well. The channel's noise bench
(*The noise bench* below) puts the x8 ENC 3 % below to 9 % above these predictions at every
corner and crossing.

Predictions at every corner
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Printed by ``tclsh doc/runs/sizing_table.tcl sizing/channel.tcl -cell chain`` with the figures
named in its first column. The gains are before trim, with the corner's Cf alone. The currents
are with ``iref`` 3 % high; ``chain_current_ma`` is gain8, both OTAs and the bias cell.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - sf_cold
   * - ``enc_x8_e``
     - 5121
     - 5545
     - 4829
     - 5227
     - 5134
     - 6258
     - 4285
   * - ``enc_x1_e``
     - 2.527e+04
     - 2.899e+04
     - 2.213e+04
     - 2.61e+04
     - 2.46e+04
     - 3.078e+04
     - 2.102e+04
   * - ``tau_x1_ns``
     - 80.01
     - 101.5
     - 61.9
     - 83.6
     - 75.08
     - 83.44
     - 76.17
   * - ``tau_x8_ns``
     - 80
     - 101.9
     - 62
     - 82.56
     - 76.49
     - 86.15
     - 74.45
   * - ``x_x8``
     - 2.5
     - 1.963
     - 3.226
     - 2.422
     - 2.615
     - 2.321
     - 2.686
   * - ``gap_pct``
     - -3.925
     - -5.493
     - -2.627
     - -4.246
     - -3.762
     - -5.732
     - -2.75
   * - ``gain_x1_v_pc``
     - 0.08896
     - 0.07297
     - 0.106
     - 0.09966
     - 0.08036
     - 0.07802
     - 0.102
   * - ``gain_x8_v_pc``
     - 0.6837
     - 0.5517
     - 0.8256
     - 0.7634
     - 0.6187
     - 0.5884
     - 0.7937
   * - ``gm8_ms``
     - 2.378
     - 2.087
     - 2.657
     - 2.095
     - 2.643
     - 2.094
     - 2.641
   * - ``ro8_ohm``
     - 8242
     - 9243
     - 7522
     - 9502
     - 7321
     - 9214
     - 7568
   * - ``gm_ota_ms``
     - 0.1129
     - 0.0946
     - 0.1338
     - 0.0946
     - 0.1338
     - 0.0946
     - 0.1338
   * - ``gm_ota_out_ms``
     - 0.4133
     - 0.3612
     - 0.4747
     - 0.3612
     - 0.4745
     - 0.3613
     - 0.4743
   * - ``ota_x1_ohm``
     - 2.426e+04
     - 2.654e+04
     - 2.241e+04
     - 3.033e+04
     - 1.953e+04
     - 2.654e+04
     - 2.242e+04
   * - ``ota_x8_ohm``
     - 7368
     - 8192
     - 6702
     - 9139
     - 5982
     - 8191
     - 6705
   * - ``peak_x1_ua``
     - 26.59
     - 20.39
     - 36.36
     - 28.38
     - 25.45
     - 22.9
     - 31.15
   * - ``peak_x8_ua``
     - 38.47
     - 30.32
     - 50.89
     - 40.3
     - 37.28
     - 33.1
     - 44.69
   * - ``peak_gain8_ua``
     - 15.84
     - 13.34
     - 19.46
     - 15.41
     - 16.4
     - 14.56
     - 17.09
   * - ``gain8_current_ma``
     - 0.1375
     - 0.1375
     - 0.1375
     - 0.1375
     - 0.1375
     - 0.1375
     - 0.1375
   * - ``ota_current_ma``
     - 0.03368
     - 0.03368
     - 0.03368
     - 0.03368
     - 0.03368
     - 0.03368
     - 0.03368
   * - ``chain_current_ma``
     - 0.2517
     - 0.2517
     - 0.2517
     - 0.2517
     - 0.2517
     - 0.2517
     - 0.2517

Simulation
~~~~~~~~~~

``tests/chain.test`` simulates the sized gain8 and both integrators at tt, each loaded as in
the channel (gain8 with the x8 branch, each integrator with 2 pF) and driven at full scale
with a 10 ns ramp, which stands for the csa's rise time. gain8 as sized again has an input gm
of 2.57 mS against 2.68 mS predicted, Ro8 8.84 kΩ against 8.22 kΩ, its current 0.129 mA
against 0.134 mA and its A0 8,100 at rest and 8,000 up its swing. The integrators' τ is 72.4 ns (x1) and 62.1 ns (x8)
against 79.5 and 62.7 ns predicted without the source's resistance, their A0 is 2.6e5 or more
over the 0.9 V swing, and each draws 30 to 32 µA against 32.7 µA.

The same bench at every corner and crossing is run outside CI by ``tclsh
doc/runs/integrator_corners.tcl``. ``tau_pred_ns`` and ``gain_pred`` are the sizer's τ without
the source's resistance and 1 - e^(-200 ns/τ); the bench's gains are the output over
(C1/C2) times the step, read at the end of the window, for a full-scale step and a tenth of
it. The droop is taken from 1 to 3 µs after the gate opens, and the pedestal at 1 µs.

integrator_corners: running 14 ngspice decks, 3 at a time
.. list-table::
   :header-rows: 1

   * - cell
     - ``corner``
     - ``tau_pred_ns``
     - ``tau_small_ns``
     - ``gain_pred``
     - ``gain_ratio_small``
     - ``gain_ratio``
     - ``a0``
     - ``a0_high``
     - ``high_v``
     - ``droop_mv``
     - ``recovery_ns``
     - ``pedestal_mv``
     - ``peak_out_ma``
     - ``idd_ma``
     - ``ron_gate_ohm``
   * - x1
     - tt
     - 79.53
     - 72.38
     - 0.9191
     - 0.9484
     - 0.9443
     - 3.789e+05
     - 3.608e+05
     - 0.8997
     - -0.376
     - 583
     - 10.91
     - 0.03996
     - 0.03048
     - 287.7
   * - x1
     - ss_hot
     - 101
     - 93.12
     - 0.8621
     - 0.8932
     - 0.8882
     - 2.783e+05
     - 2.985e+05
     - 0.8996
     - -0.319
     - 683.2
     - 8.079
     - 0.03325
     - 0.03058
     - 454
   * - x1
     - ff_cold
     - 61.48
     - 53.52
     - 0.9613
     - 0.9833
     - 0.9799
     - 4.299e+05
     - 4.569e+05
     - 0.8996
     - -0.414
     - 820.7
     - 14.41
     - 0.04716
     - 0.03046
     - 170.4
   * - x1
     - sf_hot
     - 83.11
     - 72.91
     - 0.9099
     - 0.9479
     - 0.9435
     - 2.718e+05
     - 2.813e+05
     - 0.8996
     - -0.432
     - 813.2
     - 11.84
     - 0.04044
     - 0.03079
     - 350.3
   * - x1
     - fs_cold
     - 74.62
     - 69.78
     - 0.9315
     - 0.9534
     - 0.9484
     - 4.565e+05
     - 5.246e+05
     - 0.8997
     - -0.358
     - 628.7
     - 9.997
     - 0.03885
     - 0.03024
     - 234.4
   * - x1
     - fs_hot
     - 82.87
     - 75.2
     - 0.9105
     - 0.9431
     - 0.9363
     - 2.257e+05
     - -1.953e+04
     - 0.8687
     - -8.505
     - 2866
     - -0.2182
     - 0.03623
     - 0.03077
     - 371.4
   * - x1
     - sf_cold
     - 75.76
     - 69.12
     - 0.9286
     - 0.9548
     - 0.9512
     - 4.352e+05
     - 4.383e+05
     - 0.8997
     - -0.29
     - 523.9
     - 11.51
     - 0.04384
     - 0.02962
     - 278.8
   * - x8
     - tt
     - 62.69
     - 62.15
     - 0.9588
     - 0.97
     - 0.965
     - 3.012e+05
     - 2.658e+05
     - 0.8999
     - 0.4206
     - 811.9
     - -18.99
     - 0.04279
     - 0.03221
     - 357.4
   * - x8
     - ss_hot
     - 79.94
     - 81.34
     - 0.9181
     - 0.9277
     - 0.9169
     - 1.89e+05
     - 1.657e+05
     - 0.8999
     - 0.3581
     - 639.9
     - -17.01
     - 0.03758
     - 0.03202
     - 440.7
   * - x8
     - ff_cold
     - 48.14
     - 44.06
     - 0.9843
     - 0.9923
     - 0.9902
     - 3.831e+05
     - 3.381e+05
     - 0.8999
     - 0.4726
     - 948.8
     - -22.15
     - 0.04556
     - 0.03253
     - 287.6
   * - x8
     - sf_hot
     - 65.05
     - 61.73
     - 0.9538
     - 0.9689
     - 0.9599
     - 1.736e+05
     - 1.501e+05
     - 0.8999
     - 0.4665
     - 923.3
     - -20.05
     - 0.03549
     - 0.03235
     - 452.4
   * - x8
     - fs_cold
     - 59.1
     - 60.2
     - 0.9661
     - 0.9735
     - 0.9666
     - 4.241e+05
     - 3.722e+05
     - 0.8999
     - 0.4173
     - 809.7
     - -18.78
     - 0.04451
     - 0.03215
     - 282.4
   * - x8
     - fs_hot
     - 64.26
     - 64.27
     - 0.9555
     - 0.9674
     - 0.9566
     - 1.889e+05
     - 1.443e+05
     - 0.8981
     - -3.698
     - 2734
     - -24.43
     - 0.03934
     - 0.03231
     - 347.5
   * - x8
     - sf_cold
     - 60.51
     - 60.45
     - 0.9633
     - 0.9728
     - 0.9697
     - 3.397e+05
     - 3.155e+05
     - 0.8999
     - 0.3524
     - 490.3
     - -13.84
     - 0.04354
     - 0.03151
     - 405.6

- τ is within 14 % of the prediction at every point.
- A full-scale step's gain is 0.36 to 0.72 % (x1) and 0.22 to 1.17 % (x8) below a tenth step's,
  because the first stage can drive the small Miller capacitor with half its tail at most and
  the error at the inverting input reaches 90 to 160 mV at the step. This is listed
  (``sizer:integrator_corner_linear``); the channel's INL rows are not measured yet.
- When the gate opens, the hold capacitor's switch kicks the Miller node, and the output
  recovers to within 0.5 mV of its held value in 0.49 to 0.95 µs. The hold time is therefore stated as 2 µs or
  more with the outputs read at its end, never in its first microsecond. The droop after that
  is 0.29 to 0.47 mV over 2 µs, except at the fs, 85 °C crossing, where the lvt switches at the
  inverting input leak, the x1 output falls 8.5 mV (x8 3.7 mV) and never settles within 0.5 mV
  before 2.7 µs. There, x1 also reaches only
  0.87 V of its swing. Both are listed (``sizer:integrator_fs_hot``).
- The gate switch's on-resistance is 170 to 454 Ω at both references, against the 300 Ω that
  the sizer adds to R1. The gate, hold and reset switches leave a pedestal of up to 14 mV (x1)
  and -24 mV (x8), which the pedestal DACs take with the offsets (*The pedestal DACs*).

Trims, injection and pedestal
-----------------------------

``bookend size`` then sizes the trims, the calibration injection, the pedestal DACs and the
bias from the csa and the x8 path as sized, and ``bookend netlist`` writes each cell and the
``channel`` top as one subcircuit a file. The sizes are in ``sizing/channel.tcl`` (``gain_trim``,
``cal_inj``, ``ped_trim_x1``, ``ped_trim_x8``, ``bias``, the trim keys of ``gain8``, and the
predictions under ``trims`` and ``faults``).

.. list-table::
   :header-rows: 1

   * - cell
     - netlist
     - what it holds
     - simulated at tt by
   * - common bank on Cf
     - ``gain_trim.spice``
     - bit i is 2^i MiM units of Cu from ``out`` to a plate that a transmission gate joins to
       ``in``, the csa's input, whose level holds while the output swings
     - ``tests/trim.test``
   * - x8 trim
     - in ``gain8.spice``
     - the same bank on gain8's Cin, its gates at gain8's virtual ground, ports
       ``x8trim3`` to ``x8trim0``
     - ``tests/trim.test``
   * - calibration injection
     - ``cal_inj.spice``
     - Cinj from ``in`` to a plate that a transmission gate joins to the pulse line while
       ``cal_en`` is high and an nfet holds at vss otherwise
     - ``tests/trim.test``
   * - pedestal DAC of each output
     - ``ped_trim_x1.spice``, ``ped_trim_x8.spice``
     - a res_xhigh_po string from vss to vdd, a tree of switches that picks one of 32 taps,
       and a MOS capacitor on the reference
     - ``tests/trim.test``
   * - bias
     - ``bias.spice``
     - ``iref`` mirrored into the four lines of the csa, gain8 and both integrators
     - ``tests/bias.test``
   * - channel
     - ``channel.spice``
     - every cell above with the csa, gain8 and both integrators
     - ``tests/channel.test``

The common bank on Cf
~~~~~~~~~~~~~~~~~~~~~

The bank must cover the spread of the x1 gain that calibration sees. The test pulse comes
through Cinj, a MiM capacitor like Cf, C1 and C2, so the MiM corner cancels and the spread is
that of the settling (1 - e^-x), the csa's rise time and the integrator's A0. The sizer takes
it at every corner and crossing at -20, 27 and 85 °C with the resistor as the model file gives
it (body tc1 of -2.47e-3/K at 2,000 Ω/□), and beside it with the resistor as ngspice simulates
it, without tc1. The spread is 18.3 % with the real resistor, from ss_hot at -20 °C to ff_cold
at 85 °C (13.4 % as simulated). With 0.3 % for mismatch the bank is 4 bits of Cu = 0.384 pF by
the 1/Cf law: one step is 1.24 % at Cf alone and 1.05 % at all codes, and the range is 18.6 %.
A spread that 15 steps of 1.4 % can't cover stops the sizer with a message
(``trim-bank-past``). At tt the bank's capacitance from ``in`` to ``out`` is within 0.1 % of
code times Cu at codes 1, 2, 4, 8 and 15, and under 1 fF when open. The gates sit on the csa's
input rather than its output: there they hold one level through the event at every corner,
so their resistance can't bend the x1 gain with the charge.

The x8 trim
~~~~~~~~~~~

The plan puts the x8 trim on C2x8. Its step of at most 0.5 % of C2x8 (1.4 pF) would be a MiM
unit of 3.7 fF, about 1.2 µm on a side, and the kit's generator draws no MiM under 2 × 2 µm
(about 9 fF). The trim therefore adds to gain8's Cin (5 pF) instead, which sets the x8 gain
alone in the same way, and keeps the ports ``x8trim3`` to ``x8trim0``. The gaps of x8 against
x1 run from -1.44 to -0.21 % (1.7 % with the real resistor); with a 0.5 % margin each side
they are within the least range of 4 % for the sized RC alone; the branch's delays widen the
gap past the trim's range (``sizer:x8_trim_gap``). The trim is 4 bits of 13.3 fF (2.43 µm
units), steps of 0.27 % of Cin. Code 0 gives 0.988 of the nominal gain, for which Cfb is widened to
0.316 pF, and code 15 gives 1.028. Gaps that 15 steps of 0.5 % can't cover, or a step below
the least MiM unit, stop the sizer (``trim-x8-wide``, ``trim-x8-small``). ``tests/trim.test``
holds the trim's capacitance per code at tt, with gain8's reset closed, to the units it
draws (``trim-x8-capacitance``).

The calibration injection
~~~~~~~~~~~~~~~~~~~~~~~~~

Cinj is 6 integrator units (2.1 pF), 1.05 pC from a 0.5 V pulse, within the x8 range. At tt a
0.5 V pulse injects 1.051 pC, and nothing measurable when disabled. Cinj also sits on the
input, so the sizer's Ct now holds it (about +1.5 % on the csa's terms). The charge scale
carries the MiM tolerance of Cinj, about ±11.5 % at the kit's corners, because the test pulse
can't see it.

The pedestal DACs
~~~~~~~~~~~~~~~~~

Each integrator resets its output to its reference, so a DAC on the reference moves the
output's pedestal one for one. The pedestal with no signal is the switches' charge and the
OTA's offset, measured by ``tclsh doc/runs/pedestal_spread.tcl`` (outside CI, about
13 minutes): each integrator at every corner and crossing, and 100 Monte Carlo samples at tt
with fixed seeds. The kit scales mismatch by its ``mult`` parameter and not by ngspice's
``m=``, so the Monte Carlo's copies of the netlists carry ``mult=`` beside every ``m=``. The
run writes ``sizing/pedestal_spread.csv``, which ``bookend size`` reads:

.. list-table::
   :header-rows: 1

   * - pedestal (mV)
     - corners, least
     - corners, greatest
     - tt, Monte Carlo mean
     - sigma
   * - x1
     - 1.90 (fs_hot)
     - 18.94 (ff_cold)
     - 14.82
     - 1.57
   * - x8
     - -25.67 (fs_hot)
     - -14.32 (sf_cold)
     - -20.02
     - 1.95

The spread at tt is almost all the OTA's offset (the offset and the pedestal move together,
and their difference has a sigma of 0.1 to 0.16 mV), while the corners move the switches'
charge. The DAC must hold the corners' range with 3 sigma each side, -2.8 to 23.7 mV at x1 and
-31.5 to -8.5 mV at x8.

The string runs from vss to vdd, so the reference is a fraction of the supply, and the target
of each output (0.5 V for x1 and 1.3 V for x8 at 1.8 V) is taken to scale with the supply too.
The LSB is the largest that stays at or under 2.5 mV at 1.89 V. The sizer then picks the long
units (0.35 × 35 µm) below and above the 31 short units that put the window's middle nearest to
the target less the pedestals' middle, and checks the window at 1.71, 1.8 and 1.89 V. Below
half the supply the tree's switches are nfets and the filter a pfet to vdd, above it pfets and
an nfet to vss, each with the most gate drive. Pedestals that 31 steps can't hold at the lowest
supply stop the sizer (``trim-pedestal-past``), and so does a garbled or short pedestal table
(``trim-pedestal-table``).

.. list-table::
   :header-rows: 1

   * - DAC
     - string
     - LSB at 1.8 V
     - reference, codes 0 to 31
     - current
     - resistance at code 16
     - filter
   * - x1
     - 5 + 14 long units, 31 of 0.94 µm, 5.11 MΩ
     - 2.368 mV
     - 0.4544 to 0.5278 V
     - 0.35 µA
     - 1.01 MΩ
     - pfet 32 × 10/8 µm, 13.6 pF
   * - x8
     - 29 + 10 long units, 31 of 1.91 µm, 10.5 MΩ
     - 2.381 mV
     - 1.2836 to 1.3574 V
     - 0.17 µA
     - 2.05 MΩ
     - nfet 32 × 10/8 µm, 17.4 pF

The filter keeps the string's noise far below the band (RC of 14 and 36 µs). The window passes
C1/C2 of the reference's change over the window, (2kT/C)(1 - e^(-Δt/RC)), and the held output
sits on the reference itself, kT/C; ``eqn::enc_reference`` refers both like kT/C2, which puts
the DAC term at 175 to 200 e- at x8 and about 1,100 to 1,300 e- at x1.

At tt (``tests/trim.test``) the taps come within a tenth of an LSB of the string's: the LSB is
2.368 and 2.380 mV against 2.368 and 2.381 mV, and the string draws 0.353 and 0.172 µA. The
noise at the reference at code 16 is 131 and 187 nV/√Hz at 1 Hz against √(4kTR) of 130 and
184 nV/√Hz, and 15.3 and 14.4 µV in all against √(kT/C) of 17.5 and 15.4 µV: the filter is
17.7 and 20.0 pF in simulation, 30 % and 15 % above the gate capacitance that the sizer takes
from the tables, so the sizer's DAC term errs high.

The kit's res_xhigh_po body is a behavioural resistor, which ngspice's .noise leaves noiseless
unless ``set enable_noisy_r`` is given before the deck is read: a 0.35 × 35 µm unit then shows
65.4 nV/√Hz, 4kTR of its 257.9 kΩ, and 2.2 nV/√Hz without it. The DAC's noise test sets it.
The same holds for R1 of both integrators and the bias filters, so sign-off sets it for every
run (``[spice] init`` in ``signoff/channel.toml``) and the noise bench counts them
(``kit:res_xhigh_noise``). With it set, the transient of gain8's bench in the tests stopped at
its first time step, so the tests set it only for .noise.

The bias and the channel's current
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The bias cell takes ``iref`` into 11 nfet units and sources four lines
of 12 pfet units, 10.909 µA each (12/11 against 1.09, 0.08 % high), to the csa, gain8 and both
integrators. Each unit is a long device (3/12 µm) under a wide lvt cascode that shares its
gate, and the pfet diode runs at 2 units. It draws 4.17 units of ``ibias``, 45.4 µA, and its
lines are within 0.1 % at tt (``tests/bias.test``) and, in a run outside CI, within 0.16 % at
every corner and crossing.

The channel then draws 0.9933 mA with ``iref`` 3 % high at its worst corner: the csa's
0.741 mA, ``chain_current_ma`` in the predictions above, which counts the bias cell, and
0.6 µA for both DACs' strings at 1.89 V with the resistor low. No line follows the resistor,
so res low at 85 °C draws the same. A spec whose current with the DACs passes
``idd_max_ma`` stops the sizer (``trim-channel-current``).

The channel top
~~~~~~~~~~~~~~~

``netlists/channel.spice`` joins the cells with the ports of the architecture. The csa drives
the x1 integrator and gain8, gain8 drives the x8 integrator, and ``rst_csa`` releases the csa
and gain8 together.

.. list-table::
   :header-rows: 1

   * - port
     - use
   * - ``in``
     - the detector's charge, holes into ``in``
   * - ``vdd``, ``vss``
     - supply
   * - ``iref``
     - 10 µA ± 3 % into the bias cell, from the chip's common bias
   * - ``rst_csa``
     - high closes the resets of the csa and gain8
   * - ``rst_int``
     - high closes the integrators' resets; low opens the window
   * - ``gate``
     - high closes the switch in series with each R1; low ends the window and holds
   * - ``tp``, ``cal_en``
     - test pulse line, and the switch that joins it to Cinj
   * - ``gtrim3`` .. ``gtrim0``
     - code of the common bank on Cf
   * - ``x8trim3`` .. ``x8trim0``
     - code of the x8 trim
   * - ``ptrim_x1_4`` .. ``ptrim_x1_0``, ``ptrim_x8_4`` .. ``ptrim_x8_0``
     - codes of the pedestal DACs
   * - ``out_x1``, ``out_x8``
     - outputs, each for a 2 pF load; x1 rises and x8 falls with the charge

A charge above the 10 pC full scale can leave the csa below its reset level after the
cycle's reset, and the next event then reads low; the benches cover charges up to full scale
only.

``tests/channel.test`` simulates the channel at tt with Cd = 100 pF and 2 pF on each output,
gain code 0, x8 code 8 and both DAC codes 16:

.. list-table::
   :header-rows: 1

   * - figure
     - simulated
     - predicted
   * - current with ``iref`` 3 % high
     - 0.9755 mA
     - 0.9932 mA
   * - csa reset level
     - 1.330 V
     - 1.328 V
   * - x1 and x8 references at code 16
     - 0.4924 and 1.3220 V
     - 0.4923 and 1.3217 V
   * - x1 gain, 1 pC, read 2.2 µs into the hold
     - 90.0 mV/pC
     - 89.0 mV/pC
   * - x8 gain, the same
     - -693 mV/pC
     - -690 mV/pC
   * - x1 step from the test pulse through Cinj
     - 94.7 mV
     - 93.4 mV
   * - pedestals
     - 15.4 and -20.3 mV
     - 14.7 and -19.8 mV (each integrator alone)

The event bench opens ``rst_csa`` at 0.5 µs, ``rst_int`` at 1.0 µs and the gate at 1.2 µs.
The sign-off's op, noise, pulse, linearity and psrr benches use other timing ("The channel's
benches").

Note these limits of the trims as sized:

- The calibration routine that sets the codes is not built, so no bench has trimmed a gain or
  a pedestal yet.
- The x1 pedestal's corner spread comes from the switches' charge at fs_hot (1.9 mV against
  11 to 19 mV elsewhere), which a calibration at tt can't see.
- None of these cells is laid out.

The planted faults of the specification move these figures, predicted by ``tclsh
doc/runs/sizing_table.tcl sizing/channel.tcl -cell faults``. The calibration takes the code of
least error against the least gain at code 0. With R1x1 doubled the bank can't raise the gain,
so the error stays. Clearing bit 0 moves only an odd code. A quarter of the input's current
is taken from the tables, and ENC and the deficit are scaled by gm/gm(I/4), which is rough.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - sf_cold
   * - ``code``
     - 6
     - 0
     - 11
     - 5
     - 8
     - 5
     - 7
   * - ``trimmed_error_pct``
     - 0.0786
     - 0.001606
     - -0.2709
     - -0.09389
     - -0.5316
     - -0.09372
     - 0.3055
   * - ``bit0_cleared_error_pct``
     - 0.0786
     - 0.001606
     - 0.8314
     - 1.089
     - -0.5316
     - 1.089
     - 1.465
   * - ``r1_doubled_error_pct``
     - -10.38
     - -20.98
     - 0.06951
     - -12.03
     - -7.797
     - -11.02
     - -9.16
   * - ``gm_quarter_ms``
     - 2.781
     - 2.61
     - 2.988
     - 2.63
     - 2.97
     - 2.534
     - 3.043
   * - ``enc_x8_quarter_e``
     - 6977
     - 7350
     - 6777
     - 7236
     - 6876
     - 8534
     - 5838
   * - ``deficit_quarter_pct``
     - 0.6676
     - 0.6376
     - 0.7123
     - 0.7842
     - 0.5807
     - 1.103
     - 0.6758

R1x1 doubled leaves -7.8 to -21 % at every corner but ff_cold, far past the trimmed gain's
1 %. Bit 0 cleared is caught only where the code is odd. That is sf_hot among the five corners,
with 1.09 % against 1 %, so the catch is narrow. A quarter of the input current raises ENC x8
to 6,319 to 6,853 e- at the five corners. The sizer puts its deficit at 0.58 to 0.78 %, under
the 1.0 % row, but the pulse bench gives 4.9 % at tt, so sign-off plants that fault
(*The channel's benches* below). The narrow case is listed with its fault in
``signoff/pending``.

The noise bench
---------------

``benches/noise.sp`` measures the channel's ENC on the schematic, and ``signoff run`` runs it
at the five corners of the specification (the rows ``enc``, ``enc_stretch``, ``enc_x1`` and
``two_gain_range``). Run it yourself at one corner with::

    signoff sim signoff/channel.toml noise --schematic --corner tt

and at the crossings, or at any named corner, with ``tclsh doc/runs/noise_corners.tcl -corners
"fs_hot sf_cold"`` (about a minute a corner, one ngspice job at a time), which writes
``doc/runs/noise_corners.csv``. The tables below come from ``tclsh doc/runs/noise_corners.tcl
-corners "tt ss_hot ff_cold sf_hot fs_cold fs_hot sf_cold"`` and ``tclsh
doc/runs/noise_table.tcl x8`` (and ``x1``); the script and ``signoff run`` agree within 0.1 %,
though sign-off loads the kit's models by another route.

How it measures
~~~~~~~~~~~~~~~

The deck holds the channel as it is during the window: both resets open, the gate closed,
``iref`` 3 % low (least gm), Cd = 100 pF on ``in``, 2 pF on each output, common gain code 6,
x8 code 8 and both pedestal codes 16. Noiseless resistors of 1 GΩ (csa, gain8) and 100 MΩ
(integrators) across each reset give the operating point; their poles lie under 5 kHz. A
1e15 Ω shunt on every node (``option rshunt``) keeps the operating point's gmin stepping at tt,
in sign-off's hsa mode, from taking a resistor body through the root of a negative number,
which ngspice reports as an error; it moves the dc paths' offsets by a few µV. The
deck writes the .ac transimpedance and ngspice's per-device .noise densities from 100 Hz to
1 GHz, 50 points a decade, and ``benches/noise_enc.tcl`` (``lib/measure``) turns them into
figures:

- each output is read across its C2 (``v(out) - v(inv)``): that charge is what the hold
  keeps, while the OTA's own noise on ``inv`` during the window is not held;
- the output's noise is weighted by the window alone, 4 sin²(π f Δt) with Δt = 200 ns, and
  integrated with the density linear between points; the part above 1 GHz follows the last
  decade's slope and must be under 1 %;
- the charge gain at the window's end is h(Δt) = -4 ∫ Im H(f) sin(2π f Δt) df from the same
  .ac, so the signal carries the branch's real delays; the same integral at 10 to 1,000 ns
  gives the time to 63 % and the share collected by the window's end;
- each device's weighted power is summed by cell (the instance under ``xdut``), and the cells
  must add up to the total within 1 %; the three largest devices are printed with their 1/f
  and channel (or thermal) parts;
- the terms that .noise can't show, kT/C2, gain8's and the csa's reset steps and the held
  output's noise, come from the sizer's budget (lib/eqn) at the corner, referred by the
  bench's gain, and are printed apart; ``enc_x8_e`` and ``enc_x1_e`` add them in quadrature;
- ``range`` is the x1 full scale, 10 pC, over ``enc_x8_e``.

.. list-table::
   :header-rows: 1

   * - figure
     - meaning
   * - ``enc_x8_e``, ``enc_x1_e``
     - ENC at each output, .noise and the reset and hold terms
   * - ``enc_x8_noise_e``
     - the .noise part alone
   * - ``enc_x8_CELL_e``
     - one cell's share: ``csa``, ``gain8``, ``int_x1``, ``int_x8``, ``bias``, ``ped_x1``,
       ``ped_x8``, ``gain_trim``, ``cal_inj``
   * - ``enc_x8_top1_e`` .. ``top3``, ``_flicker_e``, ``_channel_e``
     - the three largest devices, named in the log, and their parts
   * - ``enc_x8_kt_c2_e``, ``_gain8_reset_e``, ``_csa_reset_e``, ``_hold_e``
     - the sizer's terms referred by the bench's gain
   * - ``gain_x8_v_pc``, ``collected_x8_pct``, ``t63_x8_ns``
     - charge gain at the window's end, its share of the full gain, time to 63 %
   * - ``dc_path_*_mv``
     - offset across each dc path (8.9 mV at most)
   * - ``range``
     - 10 pC over ``enc_x8_e``

``tests/measure.test`` holds the weighting to closed forms through an ideal chain: a white
source gives en·Cf/(q √(2τ(1 - e^-x))) and a 1/f source √(2K F(x)), with F(x) = γ + ln x -
(e^-x Ei(x) + e^x Ei(-x))/2, each within 0.02 %; it also fails garbled, short, gapped and
headless tables, a sweep that stops before the noise falls, and devices that don't add up.
``tests/noise_bench.test`` holds the gain from the .ac's sine integral to a transient of the
same circuit with 0.1 pC: within 0.2 % at both outputs, and the time to 63 % within 0.7 %.

Results
~~~~~~~

The x8 output, each cell on the bench beside the sizer's terms for it (the sizer has none for
the bias cell, the gain trim and the injection); "reset and hold" are the sizer's terms as the
bench refers them:

.. list-table::
   :header-rows: 1

   * - e- at x8
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - sf_cold
   * - csa, bench
     - 3148
     - 3448
     - 2950
     - 3378
     - 2993
     - 3915
     - 2578
   * - csa, sizer
     - 3389
     - 3599
     - 3259
     - 3600
     - 3233
     - 4144
     - 2808
   * - gain8, bench
     - 3006
     - 3575
     - 2627
     - 3151
     - 2928
     - 3748
     - 2486
   * - gain8, sizer
     - 2474
     - 2717
     - 2312
     - 2519
     - 2511
     - 3066
     - 2065
   * - int_x8, bench
     - 1600
     - 1985
     - 1339
     - 1768
     - 1482
     - 2047
     - 1301
   * - int_x8, sizer
     - 1107
     - 1291
     - 953
     - 1148
     - 1074
     - 1392
     - 895
   * - ped_x8, bench
     - 18
     - 22
     - 16
     - 17
     - 20
     - 25
     - 14
   * - ped_x8, sizer
     - 152
     - 194
     - 120
     - 149
     - 155
     - 198
     - 121
   * - int_x1, bench
     - 146
     - 168
     - 130
     - 157
     - 138
     - 205
     - 108
   * - int_x1, sizer
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - bias, bench
     - 120
     - 123
     - 119
     - 114
     - 130
     - 146
     - 91
   * - bias, sizer
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - gain_trim, bench
     - 91
     - 118
     - 70
     - 104
     - 80
     - 89
     - 338
   * - gain_trim, sizer
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - cal_inj, bench
     - 51
     - 70
     - 36
     - 53
     - 49
     - 71
     - 39
   * - cal_inj, sizer
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - .noise, bench
     - 4643
     - 5356
     - 4176
     - 4953
     - 4448
     - 5802
     - 3829
   * - reset and hold (sizer)
     - 1144
     - 1357
     - 977
     - 1194
     - 1108
     - 1400
     - 958
   * - total, bench
     - 4782
     - 5525
     - 4289
     - 5095
     - 4584
     - 5968
     - 3947
   * - total, sizer
     - 4474
     - 4867
     - 4210
     - 4680
     - 4361
     - 5500
     - 3712
   * - sizer over bench
     - -6%
     - -12%
     - -2%
     - -8%
     - -5%
     - -8%
     - -6%

The x1 output:

.. list-table::
   :header-rows: 1

   * - e- at x1
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - sf_cold
   * - csa, bench
     - 3283
     - 3550
     - 3127
     - 3538
     - 3120
     - 4106
     - 2686
   * - csa, sizer
     - 3465
     - 3621
     - 3392
     - 3675
     - 3320
     - 4264
     - 2853
   * - int_x1, bench
     - 31375
     - 37986
     - 26709
     - 33650
     - 29651
     - 39645
     - 25926
   * - int_x1, sizer
     - 22397
     - 25604
     - 19640
     - 23125
     - 21834
     - 27431
     - 18549
   * - ped_x1, bench
     - 464
     - 548
     - 404
     - 446
     - 493
     - 632
     - 392
   * - ped_x1, sizer
     - 1474
     - 1836
     - 1193
     - 1450
     - 1505
     - 1892
     - 1232
   * - gain8, bench
     - 115
     - 139
     - 100
     - 117
     - 114
     - 172
     - 89
   * - gain8, sizer
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - bias, bench
     - 1035
     - 1293
     - 870
     - 1197
     - 898
     - 1174
     - 915
   * - bias, sizer
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - gain_trim, bench
     - 96
     - 122
     - 76
     - 111
     - 84
     - 95
     - 351
   * - gain_trim, sizer
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - cal_inj, bench
     - 53
     - 72
     - 38
     - 56
     - 51
     - 74
     - 41
   * - cal_inj, sizer
     - 
     - 
     - 
     - 
     - 
     - 
     - 
   * - .noise, bench
     - 31628
     - 38241
     - 26969
     - 33921
     - 29892
     - 39944
     - 26153
   * - reset and hold (sizer)
     - 11810
     - 13711
     - 10230
     - 12126
     - 11518
     - 14119
     - 10013
   * - total, bench
     - 33761
     - 40624
     - 28845
     - 36023
     - 32034
     - 42366
     - 28004
   * - total, sizer
     - 25269
     - 28994
     - 22127
     - 26101
     - 24604
     - 30779
     - 21024
   * - sizer over bench
     - -25%
     - -29%
     - -23%
     - -28%
     - -23%
     - -27%
     - -25%

The x8 path sized again
~~~~~~~~~~~~~~~~~~~~~~~

The first sizing put gain8's input at 15 x 10/0.5 µm with Cin 4 pF, chosen for its white
noise alone, and left its nfet cascode's gate line unfiltered. On the bench gain8 was then
the largest cell at x8 (3,682 e- at tt: its input 3,314 e-, 1/f 2,496 and channel 2,180; its
load 1,184 e-; the cascode line's diode and leg 1,052 e-). The sizer now chooses gain8's
input and Cin for the least x8 ENC at the worst corner or crossing, and gain8 draws an RC
filter on the cascode's gate as it did on the load's:

- gain8's input length (0.5 or 1 µm), fingers of 10 µm (15 to 120) and Cin (4 to 5 pF) are
  searched at the best point of the chain, the chain is swept again with the choice, and the
  two steps repeat until the choice holds (``sizer::gain8_choice``, three sweeps);
- Cin with its trim and C1x1 must stay within the 6.5 pF load that the csa is sized for,
  since more load costs the csa's slew INL share (``gain8's Cin and C1x1 load the csa``);
- gain8's swing at x8 full scale, G·1.25 pC/Cf, must stay within its room, from its input's
  VGS up to vdd less 2/(gm/ID) of its load and its pfet cascode and 50 mV: 0.53 to 0.69 V
  against 0.66 to 0.89 V over the corners and crossings;
- R1 of each branch must stay within the integrator template's 80 kΩ.

The sizer takes 60 fingers of 10/0.5 µm and Cin 5 pF (16 units of 12.35 µm). On the bench at
tt (``doc/runs/noise_corners.tcl -netlists`` on hand-edited copies of ``netlists/gain8.spice``,
outside CI) the choices around it gave:

.. list-table::
   :header-rows: 1

   * - gain8, filtered cascode line
     - ENC x8 at tt (e-)
     - gain8 (e-)
   * - 15 x 10/0.5 µm, Cin 4 pF (the line unfiltered: 5,225)
     - 5,150
     - 3,554
   * - 30 x 10/1 µm, Cin 5 pF
     - 5,004
     - 3,364
   * - 60 x 10/1 µm, Cin 5 pF
     - 5,135
     - 3,574
   * - 60 x 10/0.5 µm, Cin 5 pF, the sizer's choice
     - 4,788
     - 3,010
   * - 90 x 10/0.5 µm, Cin 5 pF
     - 4,839
     - 3,102
   * - 30 x 10/1 µm, Cin 7.8 pF, beyond the csa's load
     - 4,819
     - 3,065
   * - the same with the load at L = 4 µm
     - 4,773
     - 2,994

The best of these on the bench is the sizer's choice: more gate area lowers the input's 1/f,
and its Cgs raises the noise gain (Cin + Cfb + Cgs)/Cin, so that 1 µm of length costs more in
channel noise than it saves in 1/f. A longer load (L = 4 µm) saves 1 % and takes headroom from
gain8's swing, so it is not taken.

Levers side by side
^^^^^^^^^^^^^^^^^^^

``bookend size`` also sizes the csa and the x8 path again for each lever of the plan that the
sizer can hold (``sizer::lever_study``, written under ``chain levers`` in
``sizing/channel.tcl``), and ``bookend size -lever NAME`` writes one lever's sizing, which
``bookend netlist -sizing`` turns into netlists for the bench. The table is ``tclsh
doc/runs/levers_table.tcl sizing/channel.tcl``; the bench rows are ``doc/runs/noise_corners.csv``
(as sized), ``doc/runs/noise_current_split.csv`` and ``doc/runs/noise_plate_reset.csv``
(``tclsh doc/runs/noise_corners.tcl -netlists DIR -sizing FILE`` on each lever's netlists):

.. list-table::
   :header-rows: 1

   * - 
     - as sized
     - ``current_split``
     - ``gain8_cin``
     - ``plate_reset``
   * - what changes
     - gain8's input and Cin, its cascode line filtered
     - ibias 10.0 µA: the csa's input 54 µA lower, gain8 at 0.17 mA
     - the csa sized for a 9 pF load, gain8's Cin up to 7 pF
     - Cf's output plate reset to 0.876 vdd, 18 µA for the reference
   * - Cf units, G
     - 17, 16
     - 17, 16
     - 23, 16
     - 9, 8
   * - predicted ENC x8, five corners (e-)
     - 4,210 to 4,867
     - 4,156 to 4,770
     - 4,683 to 5,497
     - 3,251 to 3,639
   * - predicted, fs 85 °C 1.71 V (e-)
     - 5,500
     - 5,420
     - 6,163
     - 4,092
   * - bench ENC x8 at tt, ss_hot (e-)
     - 4,782, 5,525
     - 4,774, 5,686
     - 
     - 3,564, 4,135
   * - bench at sf_hot, fs 85 °C (e-)
     - 5,095, 5,968
     - 
     - 
     - 3,880, 4,725
   * - csa deficit, worst (model)
     - 0.34 %
     - 0.35 %
     - 0.26 %
     - 0.90 % (sf_hot)
   * - fails
     - none
     - the csa's slew INL share at ss_hot (0.217 %)
     - none, but every corner is worse
     - the deficit share at every corner, the slew INL share at ss_hot
   * - cost
     - 10 pF of nfet MOS capacitor and 10 resistor units for the line's filter
     - the csa's input term rises as its gm falls
     - the csa's sink drop and Cf grow to keep its slew share
     - three switches, a release edge for gain8 after the csa settles, ``rst_int`` 5 τx8
       later, the reference in the current row, and G0 at the top of the output range

Two levers of the plan are struck. A pfet-input gain8 rests at vdd less its VSG and has 0.51
to 0.60 V of room against the 0.53 to 0.69 V that x8 full scale needs, and at the same area
it lowers gain8's term by 9 % only (design review row 36). An x8 branch on the csa's output
without gain8 refers every term after the csa at x1 instead of divided by 16, about 13,600 e-
at ss_hot (design review row 38).

Three attempts
^^^^^^^^^^^^^^

No point meets the 3,800 e- that the issue asks of the schematic at every corner, nor the
4,000 e- row. The attempts, each run on the noise bench:

1. gain8 sized again (the point as built): the input 60 x 10/0.5 µm, Cin 5 pF, the cascode
   line filtered. The bench gives 4,289 (ff_cold) to 5,525 e- (ss_hot), 4,782 at tt and
   5,968 at the fs, 85 °C crossing, 8 to 9 % under the first sizing. It stops because gain8's
   input is at the optimum of area against Cgs, Cin at the csa's load share, and what is
   left is the csa itself (3,148 e- at tt) and the x8 integrator (1,600 e-).
2. The current split: the csa's input 54 µA lower and gain8 at 0.17 mA. The bench gives 4,774
   at tt and 5,686 e- at ss_hot, no better, because the csa's term rises as much as gain8's
   falls (csa 3,266 against 3,148 e- at tt, gain8 2,845 against 3,006), and the csa misses its
   slew INL share at ss_hot.
3. Cf × 0.53 with Cf's output plate reset: the lever's netlists (9 Cf units, G = 8, the csa's
   template without the three switches, whose noise is left out) give 3,564 at tt, 4,135 at
   ss_hot, 3,880 at sf_hot and 4,725 e- at the fs, 85 °C crossing. It stops twice: ss_hot and
   sf_hot stay above 3,800 e-, where the x8 integrator (2,003 e- at ss_hot) is now as large as
   gain8, and the csa's G0 at the reference, with the load at 0.21 V of VSD, puts the model's
   deficit at 0.49 to 0.90 % against its 0.35 % share; the measured deficit runs 1.4 to 2 times
   the model (``sizer:csa_deficit_model``), so the 1 % row would fail at sf_hot. Its switches,
   gain8's release edge and the reference are not drawn.

The best figure of a point that keeps every other share is attempt 1's, 5,525 e- at ss_hot,
and ``channel:spec:enc/schematic`` lists it. The next lever is the x8 integrator's OTA pair
(its channel noise is the largest device of that cell) with C1x8 and C2x8 beyond the
template's 4 and 2 pF.

The x1 output misses the 4,000 e- stretch row by far (28,000 to 42,400 e-) because its
integrator's OTA and R1 meet a C1x1 of 1.05 pF, which the deficit row keeps small. The
two-gain range, 10 pC over the x8 ENC, is 10,500 to 15,800 against 32,000.

Where the x8 branch's time goes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The branch collects 63 % of a test charge after 105 ns at tt and 131 ns at ss_hot on the
bench (``t63_x8_ns``), not after its RC of 80 and 102 ns. A step study of the branch
(``tests/cases/x8_tau_step_tt.sp`` and ``x8_tau_parts_tt.sp`` at the five corners) found the
rest in series with the RC: the csa's own rise into Cd (21.7 ns at tt), gain8's output pole
(5.9 ns) and the OTA's output lag behind the charge it collects (7.5 ns), while the OTA's
share of the RC is 1.15 Cc/(C2 gm1) with no load term (4.5 kΩ, not the 7.4 kΩ the sizer took).
The sizer now adds these delays (``eqn::branch_delays``, *Equations*) and refers every term
to the share collected by the window's end (``collected_x8``: 0.887 at tt against
1 - e^-2.5 = 0.918); ``tests/chain.test`` holds its t63 and share at tt to the step's within
2.4 % and 0.3 %. The four constants are fitted to runs of the present sizes and are listed
(``sizer:delay_fit``), and the x8 trim, centred on the RC's gap alone, does not cover the gap
that the delays open (``sizer:x8_trim_gap``).

Transient noise against the bench
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tclsh doc/runs/trnoise_enc.tcl`` (outside CI, 64 minutes) places a trnoise source, white plus
K/f^α, at the gate of each of three large devices at tt, sized from the bench's own .noise of
that device (``xcsa.xmin``, ``xgain8.xmin``, ``xint_x8.xmnsr``), checks each source's
spectrum alone against ngspice's scaling (within 10 % from 1 to 100 MHz), and runs 50
channels through reset, window, gate and a 2 µs hold. The rms of the held x8 output over the
gain is 4,037 ± 408 e- (``doc/runs/trnoise_enc.csv``).

.. list-table::
   :header-rows: 1

   * - the three devices at x8, tt
     - e-
     - transient over it
   * - transient, 50 windows
     - 4,037 ± 408
     -
   * - bench as it reads now, across C2 (``tclsh doc/runs/noise_devices.tcl tt xdut.xcsa.xmin
       xdut.xgain8.xmin xdut.xint_x8.xmnsr``)
     - 4,176
     - 0.97 ± 0.10
   * - bench as the run read it, out_x8 alone (commit 3c4078c)
     - 4,736
     - 0.85 ± 0.09

The transient agrees with the bench within the 20 % that the plan asks in both readings, and
it favours the reading across C2: the x8 integrator's ``xmnsr`` gives 651 e- across C2 against
1,574 e- at out_x8. The run is not repeatable, though: ngspice-45's trnoise drew other values on
every run with the same seed (``set rndseed``, ``.option seed`` and ``setseed`` were tried), so
its 50 windows are a score, and the script as committed stops at its check that the sources sit
at the bench's three largest devices, since the third is now gain8's load ``xgain8.xmpl``
(``trnoise:enc_x8`` in ``signoff/pending``).

What the bench leaves out
~~~~~~~~~~~~~~~~~~~~~~~~~

- The common gain code is 6 at every corner, because a deck can't tell ss_hot from sf_hot;
  calibration picks 0 to 11 (``bench:noise_fixed_code``).
- The dc paths are tied to inner nets by their schematic names, which a flat extracted
  netlist does not keep (``bench:noise_dc_paths``).
- The inv node's own capacitance passes a share Cp/C2 of the OTA's noise on inv into the hold,
  which reading across C2 leaves out (``bench:noise_inv_charge``).
- The reset and hold terms are the sizer's, not simulated; the hold's excess factor comes from
  runs outside the repository (``sizer:ota_noise``).

The channel's benches
---------------------

Four more decks in ``benches/`` put the whole ``channel`` schematic through the plan's timing,
and ``signoff run`` runs them at the five corners (the rows ``current``,
``ballistic_deficit``, ``inl_x1``, ``inl_x8`` and, as a stretch, ``psrr``). Each feeds the
channel from {vdd}, ``iref`` from a 10 µA source of its own (10.3 µA in the op bench, the
current row's 3 % high), puts Cd = 100 pF on ``in`` and 2 pF on each output, and holds both
pedestal codes at 16. The common gain code and the x8 code come from ``.param gain_code`` and
``x8_code``, 6 and 8 unless a corner gives its own, as the noise bench holds them.

.. list-table::
   :header-rows: 1

   * - bench
     - what it runs
     - figures
   * - ``op.sp``
     - the operating point with both resets and the gate closed, as between events
     - ``idd_ma``; each bias line's current in the diode that takes it (``line_*_ua``); the
       reset levels of the csa, gain8 and both outputs, and the pedestal references
   * - ``pulse.sp``
     - one cycle of two channels, 10 pC and 1.25 pC as the window opens
     - ``deficit_pct``, the charge left on Cd at the window's end over 10 pC (Cd times the
       input's move from just before the charge); ``peak_x1_ua`` at 10 pC and ``peak_x8_ua``
       at 1.25 pC, each OTA's output current, its output pfet's less its nfet's
   * - ``linearity.sp``
     - one cycle a charge, both outputs read 2 µs into the hold: 0 to 1.25 pC in eighths and
       on to 10 pC in steps of 1.25 pC; then 10 pC and, after 1 µs of reset, 0.625 pC
     - ``benches/linearity_inl.tcl`` (``lib/measure``) fits a least-squares line through the
       nine charges of each output and prints ``inl_x1_pct`` and ``inl_x8_pct``, the greatest
       distance from it over the fitted full-scale swing, the worst charge, each gain and rest
       level, and ``recovery_x8_pct``, x8 in the cycle after 10 pC against the same charge in
       a clean cycle
   * - ``psrr.sp``
     - a 1 V ac ripple on vdd at 1 MHz with the channel as during the window, held by the noise
       bench's dc paths
     - ``psrr_x8_db`` and ``psrr_x1_db``, the supply's ripple over each output's, read across
       its C2

The timing is the plan's: ``rst_csa`` opens at 0.5 µs and releases gain8; ``rst_int`` opens
0.7 µs later, five times the x8 branch's 131 ns to 63 % at ss_hot on the noise bench, as the
charge arrives in 5 ns; the gate opens at the end of the 200 ns window, and the outputs are
read at 3.4 µs, 2 µs into the hold. Run one bench at one corner with ``signoff sim
signoff/channel.toml linearity --schematic --corner tt``, and all four at any corner with
``tclsh doc/runs/channel_benches.tcl -corners "tt ss_hot"`` (outside CI, about 3 minutes a
corner; ``-corner "NAME PROCESS RES CAP VDD TEMP"`` takes a corner that no file names). The
script, ``doc/runs/noise_corners.tcl`` and ``tests/crossings.test`` start ngspice with the
settings that sign-off gives it for sky130 (``measure::run_bench``).

``spec/bench_crossings.toml`` holds crossings that only these benches run, each with the codes
that calibration picks there: ``ss_cold_passives_low`` is ss, -20 °C, 1.71 V with res and cap
low, where the common bank adds the most units (code 9 puts the x1 test-pulse step nearest
tt's at code 6 in a run outside the repository, since the calibration routine is not built;
x8 code 15). ``tests/crossings.test`` runs the linearity bench at each of them in
the tcltest suite and holds both INL rows to the specification's limits, or to their rows in
``signoff/pending``. It also holds the codes' substitution, and fails a code that the bench
doesn't set or that is past 15. ``tests/linearity.test`` holds the INL fit
to a hand calculation on made-up points with the worst point first and last, a point that
puts INL just past 0.5 %, and garbled, missing, repeated and too few points, which fail.

Results
~~~~~~~

From ``tclsh doc/runs/channel_benches.tcl -corners "tt ss_hot ff_cold sf_hot fs_cold"``
(``doc/runs/channel_benches.csv``) and, outside CI, ``tclsh doc/runs/channel_benches.tcl
-corners "fs_hot sf_cold ss_cold_passives_low" -corner "ff_res_low_hot ff low low 1.89 85"``
(``doc/runs/channel_benches_crossings.csv``), which takes the current at res low and 85 °C at
the ff process and 1.89 V, where the current is highest; the table is ``tclsh
doc/runs/bench_figures.tcl`` on both. Every column has the common code at 6 and the x8 code at
8, except ``ss_cold_passives_low`` at 9 and 15:

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
     - fs_hot
     - sf_cold
     - ss_cold_passives_low
     - ff_res_low_hot
   * - ``op.idd_ma``, iref 3 % high (mA)
     - 0.9755
     - 0.9740
     - 0.9758
     - 0.9758
     - 0.9746
     - 0.9753
     - 0.9683
     - 0.9659
     - 0.9818
   * - ``pulse.deficit_pct`` at 10 pC (%)
     - 0.218
     - 0.242
     - 0.200
     - 0.272
     - 0.188
     - 0.353
     - 0.253
     - 0.190
     - 0.300
   * - ``linearity.inl_x1_pct`` (%FS)
     - 0.116
     - 0.173
     - 0.103
     - 0.185
     - 0.154
     - 0.089
     - 0.179
     - 0.103
     - 0.131
   * - ``linearity.inl_x8_pct`` (%FS)
     - 0.575
     - 0.152
     - 3.777
     - 1.678
     - 0.287
     - 4.669
     - 0.409
     - 0.763
     - 7.856
   * - x8 after 10 pC, next cycle (%FS)
     - -0.006
     - -0.013
     - +0.003
     - +0.028
     - -0.005
     - -0.031
     - +0.093
     - +0.064
     - -0.014
   * - ``psrr.psrr_x8_db`` at 1 MHz (dB)
     - -39.1
     - -37.8
     - -40.2
     - -39.7
     - -38.4
     - -38.1
     - -40.0
     - -40.1
     - -40.0
   * - ``psrr.psrr_x1_db`` at 1 MHz (dB)
     - -18.7
     - -17.3
     - -20.0
     - -19.7
     - -17.7
     - -17.5
     - -19.8
     - -19.7
     - -19.9
   * - gain x1 (V/pC)
     - 0.0835
     - 0.0693
     - 0.0989
     - 0.0942
     - 0.0749
     - 0.0734
     - 0.0957
     - 0.0959
     - 0.0977
   * - gain x8 (V/pC)
     - -0.6418
     - -0.5238
     - -0.7432
     - -0.7091
     - -0.5819
     - -0.5143
     - -0.7470
     - -0.7556
     - -0.6551
   * - peak OTA current x1 at 10 pC (µA)
     - 29.7
     - 22.2
     - 39.6
     - 32.6
     - 28.0
     - 25.4
     - 35.7
     - 40.5
     - 36.2
   * - peak OTA current x8 at 1.25 pC (µA)
     - 34.1
     - 26.7
     - 41.7
     - 33.8
     - 33.2
     - 29.4
     - 38.9
     - 41.2
     - 38.1
   * - csa reset level (V)
     - 1.328
     - 1.250
     - 1.421
     - 1.197
     - 1.479
     - 1.484
     - 1.008
     - 1.064
     - 1.610
   * - gain8 reset level (V)
     - 0.572
     - 0.544
     - 0.594
     - 0.499
     - 0.640
     - 0.558
     - 0.579
     - 0.625
     - 0.513
   * - x1 and x8 reset levels (V)
     - 0.492, 1.322
     - 0.468, 1.256
     - 0.517, 1.388
     - 0.468, 1.256
     - 0.517, 1.388
     - 0.468, 1.256
     - 0.468, 1.256
     - 0.468, 1.256
     - 0.517, 1.388
   * - bias lines, least to greatest (µA)
     - 11.23 to 11.23
     - 11.21 to 11.23
     - 11.23 to 11.23
     - 11.22 to 11.23
     - 11.23 to 11.23
     - 11.22 to 11.23
     - 11.21 to 11.22
     - 11.22 to 11.22
     - 11.23 to 11.24

- The current (0.966 to 0.982 mA), the deficit (0.19 to 0.35 %) and the x1 INL (0.09 to
  0.19 %) hold their rows at every corner and crossing.
- The x8 INL misses 0.5 % at tt (0.575 %), ff_cold (3.78 %) and sf_hot (1.68 %), at ss,
  -20 °C, 1.71 V with the passives low (0.763 %, ``crossing:inl_x8/ss_cold_passives_low``),
  and at both runs outside CI (4.67 % at fs, 85 °C and 7.86 % at ff, res low, 85 °C),
  always at full scale: the x8 path compresses above about 0.8 pC. A probe of the 1.25 pC cycle at fs, 85 °C
  (the bench's deck with gain8's and x8's nodes read, run by hand and not committed) shows
  gain8's pfet cascode leaving saturation: its gate line holds the load's drain 0.47 V
  under vdd, 0.17 V above gain8's output at full scale. At ff, res low, 85 °C gain8 follows
  within 3 %, but the x8 OTA's output, 0.82 V below its reference with the gain code at 6,
  stops near 0.47 V and moves 0.1 V in the hold. The corners hold the common code at 6; the
  calibration's code at a fast corner adds Cf and would narrow that swing
  (``channel:spec:inl_x8/schematic``).
- x8 recovers from 10 pC within the next cycle: its output after 1 µs of reset is within
  0.03 % of full scale of a clean cycle at the five corners and within 0.1 % at the
  crossings.
- The supply rejection at 1 MHz is -40 to -38 dB at x8, against the 40 dB stretch row: the
  input rests at vdd less the input device's VSG while Cd is tied to ground, so a ripple on
  vdd puts Cd times the ripple on the input as a charge (``stretch:psrr``).
- The quarter-bias fault (``tests/faults/bias_quarter_deficit.patch``, the csa's bias line
  drawn with 3 of its 12 units) gives a deficit of 4.9 % at tt on the pulse bench, far past
  the 1 % row, and sign-off plants it as a [[fault]]; the sizer's estimate of 0.58 to 0.78 %,
  which scaled the deficit by gm alone, was far too low, and why was not studied.

The sizer against the benches
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``tclsh doc/runs/bench_table.tcl doc/runs/channel_benches.csv`` (and the crossings' table)
sets each figure beside the sizer's prediction. The sizer's gains are taken with Cf alone,
so they are scaled to the benches' codes: the common code 6 adds 6 units of 0.384 pF to Cf,
and the x8 code 8 gives 1.0093 of x8's nominal gain.

.. list-table::
   :header-rows: 1

   * - bench; sizer (sizer over bench)
     - tt
     - ss_hot
     - ff_cold
     - sf_hot
     - fs_cold
   * - channel current, iref 3 % high (mA)
     - 0.9755; 0.9927 (+2 %)
     - 0.974; 0.9927 (+2 %)
     - 0.9758; 0.9927 (+2 %)
     - 0.9758; 0.9927 (+2 %)
     - 0.9746; 0.9927 (+2 %)
   * - deficit at 10 pC (%)
     - 0.218; 0.1575 (-28 %, over 20 %)
     - 0.242; 0.1769 (-27 %, over 20 %)
     - 0.2; 0.1432 (-28 %, over 20 %)
     - 0.272; 0.1816 (-33 %, over 20 %)
     - 0.188; 0.1382 (-26 %, over 20 %)
   * - gain x1 (V/pC)
     - 0.08349; 0.08279 (-1 %)
     - 0.06927; 0.06791 (-2 %)
     - 0.09891; 0.09863 (-0 %)
     - 0.09417; 0.09275 (-2 %)
     - 0.07491; 0.07478 (-0 %)
   * - gain x8 (V/pC)
     - -0.6418; 0.6418 (-0 %)
     - -0.5238; 0.5177 (-1 %)
     - -0.7432; 0.7747 (+4 %)
     - -0.7091; 0.7149 (+1 %)
     - -0.5819; 0.5816 (-0 %)
   * - peak current x1 (uA)
     - 29.73; 26.59 (-11 %)
     - 22.16; 20.39 (-8 %)
     - 39.59; 36.36 (-8 %)
     - 32.56; 28.38 (-13 %)
     - 28.02; 25.45 (-9 %)
   * - peak current x8 (uA)
     - 34.1; 38.47 (+13 %)
     - 26.71; 30.29 (+13 %)
     - 41.69; 50.85 (+22 %, over 20 %)
     - 33.82; 40.05 (+18 %)
     - 33.25; 37.47 (+13 %)

.. list-table::
   :header-rows: 1

   * - bench; sizer (sizer over bench)
     - fs_hot
     - sf_cold
     - ss_cold_passives_low
     - ff_res_low_hot
   * - channel current, iref 3 % high (mA)
     - 0.9753; 0.9927 (+2 %)
     - 0.9683; 0.9927 (+3 %)
     - 0.9659; no prediction
     - 0.9818; no prediction
   * - deficit at 10 pC (%)
     - 0.353; 0.3062 (-13 %)
     - 0.253; 0.1448 (-43 %, over 20 %)
     - 0.19; no prediction
     - 0.3; no prediction
   * - gain x1 (V/pC)
     - 0.0734; 0.07261 (-1 %)
     - 0.09565; 0.09493 (-1 %)
     - 0.09586; no prediction
     - 0.09774; no prediction
   * - gain x8 (V/pC)
     - -0.5143; 0.5521 (+7 %)
     - -0.747; 0.7448 (-0 %)
     - -0.7556; no prediction
     - -0.6551; no prediction
   * - peak current x1 (uA)
     - 25.35; 22.9 (-10 %)
     - 35.66; 31.15 (-13 %)
     - 40.46; no prediction
     - 36.17; no prediction
   * - peak current x8 (uA)
     - 29.39; 33.06 (+12 %)
     - 38.86; 44.68 (+15 %)
     - 41.19; no prediction
     - 38.13; no prediction

The current (+2 to +3 %) and both gains (-2 to +7 %, the x8 gain at fs, 85 °C read from a
compressed fit) agree. The deficit is 26 to 43 % under the bench (``sizer:channel_deficit``),
the part that ``sizer:csa_deficit_model`` already lists, and the x8 peak current is 22 % over
it at ff_cold (``sizer:peak_x8``). The sizer has no prediction at a corner given whole to the
bench script.
