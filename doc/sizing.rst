Sizing
======

``tclsh bin/bookend size spec/channel.tcl`` sizes the ``csa`` from the spec and the
characterisation's tables, and writes the sizes and the predictions at every corner and
crossing to ``sizing/channel.tcl``. ``tclsh bin/bookend netlist`` turns the sizes into
``netlists/csa.spice`` and the benches' parameters ``benches/csa_sizes.inc``, and
``layout/csa.tcl`` draws the same sizes. ``make`` runs the three steps after the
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
     - 2878
     - 2987
     - 2815
     - 3101
     - 2710
     - 3600
     - 2344
   * - ``enc_csa_iref_low_e``
     - 2922
     - 3031
     - 2859
     - 3147
     - 2751
     - 3654
     - 2380
   * - ``enc_csa_x2_e``
     - 2668
     - 2786
     - 2592
     - 2874
     - 2511
     - 3336
     - 2173
   * - ``enc_csa_x2.5_e``
     - 2878
     - 2987
     - 2815
     - 3101
     - 2710
     - 3600
     - 2344
   * - ``enc_csa_x3_e``
     - 3085
     - 3186
     - 3032
     - 3324
     - 2906
     - 3861
     - 2512
   * - ``enc_bench_e``
     - 3044
     - 3522
     - 2621
     - 3309
     - 2802
     - 3725
     - 2499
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

At x = 2.5 the csa takes 2,710 to 3,101 e- at the five corners (3,600 e- at the fs, 85 °C
crossing), which leaves at least √(4,000² - 3,101²) = 2,530 e- at sf_hot for everything after
it. At x = 2 the csa's part falls by about 7 %, and at x = 3 it rises by about 7 %.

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
  row 32). The real resistor's drift is left to the trim bank (part three).

The x8 path and the integrators
-------------------------------

``bookend size`` then sizes gain8 and both integrators from the csa as sized, and
``bookend netlist`` writes ``netlists/gain8.spice``, ``netlists/integrator_x1.spice`` and
``netlists/integrator_x8.spice``. The cells are transistor-level templates: gain8 is an nfet
input with a cascode into a cascoded pfet load, reset by a transmission gate across Cfb, and
the integrator is an OTA with C1, R1 (res_xhigh_po_0p35) and a transmission-gate gate switch
at its input, C2 with a transmission-gate reset as feedback. Neither is laid out yet, and
neither is in the sign-off's cells.

The sizer compares the three x8 paths of the plan at x = 2, 2.5 and 3, with every C2x8 and
C2x1 of its grid of 0.35 pF units, and C1/C2 the whole number that puts full scale near 0.9 V
at the output. At every corner and crossing it takes the whole ENC budget of lib/eqn (the csa
as sized, gain8 with its noise gain, R1, the OTA, a DAC of 10 kΩ, kT/C2, the hold and both
resets), τ of each branch with the csa's output resistance, Ro8 and the OTA's
(1 + CL/C2)/gm, the x8/x1 gap with the simulated and with the real resistor, the x1 gain's
spread over the corners at -20, 27 and 85 °C, the peak currents and the deficit with the x1
branch as sized. A point must keep the gap's spread within the 4 % C2x8 trim, the gain's
spread within 21 % (15 steps of 1.4 %), the peak currents within what the OTA (0.1 mA) and
gain8 deliver, and the modelled deficit within 0.35 %. Candidate (b) takes gm8 from a
constant-gm line on res_xhigh_po, so Ro8 follows the resistor.

.. figure:: sizing_x8_path.png

   ENC of x8 at the worst corner or crossing against C1x8 for each candidate and x, each
   point with its best x1 branch (``bookend size -plots doc``). No point meets every share
   at the default spec.

No point meets every share. The OTA's (1 + CL/C2)/gm with C2x1 of 1 pF or more leaves R1x1 too
small for the x1 branch's deficit term Ct e^-x/(Cf gm R1). The sizer then writes the point
with the fewest failures and the least deficit, candidate (a) at x = 3 with C1x8 = 3 pF, and
lists its failures in ``sizing/channel.tcl`` (``chain x8_path chosen_fails``) and in
``signoff/pending``: the modelled deficit is 0.56 %, and ENC x8 is 3,645 to 4,200 e- at the
five corners (4,619 e- at the fs, 85 °C crossing), above the row at ss_hot and sf_hot.

``tests/chain.test`` simulates the sized gain8 and the x1 integrator at tt. gain8's input gm
is 2.30 mS against 2.38 mS predicted and its closed-loop output resistance 4.38 kΩ against
4.33 kΩ. The integrator's τ is 97.8 ns against 65.2 ns predicted, because the template's OTA
is not the one the sizer models, and its A0 holds at rest (1.4e5) but not 1 V above it. Both
misses are listed.
