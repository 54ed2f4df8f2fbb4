Design review
=============

This table follows the review of the channel plan row by row: three more cases from a second
review of the plan (rows 23 to 25), the first measured csa (row 26), a review of the changed
plan worked with hand calculations (rows 27 to 31), a simulation of the kit's resistor over
temperature (row 32), the characterisation's reading of the model file (row 33), a .noise
run of the sized csa and gain8 (row 34), a review of the plan's levers on the x8 ENC (rows 35
to 39), two gaps in the documents (row 40) and a crossing of the passives against the
transistors (row 41). Each row gives the failing case, its severity (S serious, a binding row
or CI fails; M minor), the fix or the reason for none, and the test
or run that covers it now. A row whose part is not built says so, and the part is listed in
``signoff/pending``.

The runs named here are:

- ``signoff run signoff/channel.toml``, the sign-off that CI runs, whose ``csa_*`` rows and
  goals are printed at the five corners of the specification on the extracted ``csa``;
- ``sh doc/runs/input_device.sh``, one operating point of each candidate input device at the
  corners and at the two crossings (sf at -20 °C, fs at 85 °C, both at 1.71 V);
- the crossing runs of *CSA sizing* (``signoff sim`` at sf, -20 °C and fs, 85 °C,
  both at 1.71 V), which are run outside CI;
- ``make tables``, the characterisation of *Device characterisation*, which CI runs and
  sign-off compares with the committed ``tables/``, and ``make check-gm``, its lone-device
  check at the sized bias of the csa's and gain8's input devices;
- ``tests/charz.test``, the characterisation's tests in the tcltest suite;
- ``tests/eqn.test``, the equation layer's tests (*Equations*), and
  ``tclsh bin/bookend budget doc/runs/hand_point.tcl``, its ENC budget at the hand-sized
  point;
- ``tclsh bin/bookend size spec/channel.tcl``, the sizer, with its predictions in
  ``sizing/channel.tcl``, its tests ``tests/sizer.test`` and ``tests/chain.test`` and the
  schematic runs of the sized csa at the corners and crossings in *Sizing*;
- ``tclsh doc/runs/integrator_corners.tcl``, the sized integrators' bench at every corner and
  crossing, and ``tclsh doc/runs/pedestal_spread.tcl``, their pedestals at every corner and in
  a Monte Carlo at tt, both run outside CI;
- ``tests/trim.test``, ``tests/bias.test`` and ``tests/channel.test``, the trims, the
  injection, the pedestal DACs, the bias cell and the channel top, sized and simulated at tt;
- the channel's noise bench ``benches/noise.sp``, which sign-off runs at the five corners,
  ``tclsh doc/runs/noise_corners.tcl`` at the crossings outside CI, and its tests
  ``tests/measure.test``, ``tests/noise_bench.test`` and ``tests/cell_noise.test``;
- ``tclsh bin/bookend size spec/channel.tcl -lever NAME``, one lever's sizing, the noise bench
  on its netlists by ``tclsh doc/runs/noise_corners.tcl -netlists DIR -sizing FILE``, and the
  levers' tests ``tests/levers.test``;
- ``tests/crossings.test``, the channel's linearity bench at the crossings of
  ``spec/bench_crossings.toml`` with their trim codes, in the tcltest suite.

.. list-table::
   :header-rows: 1
   :widths: 4 8 34 4 30 20

   * - #
     - area
     - failing case
     - sev
     - fix, or why none
     - covered by
   * - 1
     - budget
     - A searched calibration on the extracted channel takes about 600 transients, some
       50 minutes on 2 cores.
     - S
     - Gain and pedestal benches apart, the trims measured and computed in 2 to 3 transients,
       one extracted transient timed first.
     - Nothing yet: the calibration is not built.
   * - 2
     - budget
     - The ENC budget counted only the input device; the R1 of an x8 integrator with
       C1x8 = 1 pF alone gives about 8,500 e-.
     - S
     - Every term in lib/eqn, and the x8 gain made ahead of its integrator so that its R1
       term is divided by 8.
     - Partly: ``csa_enc`` prints the csa's own share (input device, sink, load, cascode and
       bias filters) at every corner. lib/eqn carries every term, each held to a hand
       calculation by a test ``eqn-term-*`` (input device, sink, load, leakage, gain8, R1 of
       x1 and x8, OTA, kT/C2, the hold, both resets), and ``bookend budget`` prints them. The
       channel's noise bench measures ENC at the five corners (row 34).
   * - 3
     - operation
     - The integrator branches load the csa output (closed-loop resistance about 800 Ω); a
       branch still drawing current at the end of the window leaves charge on Cd.
     - S
     - The csa drives only the x1 branch (R1x1 at least 40 Ct/(gm Cf)) and the input capacitor
       of gain8; the sum of the deficit terms held under 0.5 %.
     - ``csa_deficit`` (10 pC, 200 ns, with a 2.5 pF and 26.7 kΩ x1 branch and 4 pF for gain8)
       and ``csa_rout`` at every corner, ``csa_g0`` and the G0 goal. The tests
       ``eqn-deficit-*``, ``eqn-rout-csa`` and ``eqn-tau-lengthened`` hold the formulas, and the
       worst branch is named in either order. The sizer holds the modelled deficit with the x1
       branch under 0.35 % at every corner and crossing; the sized csa's schematic gives 0.27 to
       0.46 % (*Sizing*), and the model's miss is listed. The integrators are not built.
   * - 4
     - limits
     - At 1.71 V the csa output clips 10 pC in either polarity with an 11 pF Cf.
     - S
     - The input device and polarity chosen from measured levels, and Cf sized for the room at
       the worst corner or crossing with the MiM low.
     - ``csa_room``, ``csa_floor`` and the goal ``csa_room_charge`` (at least 10 pC with the
       corner's Cf) at every corner; the sf, -20 °C crossing run. The sizer sizes Cf for the
       least room over the corners and crossings with the MiM unit at cap low (test
       ``sizer-cf-cap-low``: 17 units for 0.386 V at sf, -20 °C), and the sized csa holds
       10.9 pC there. The trim bank is not built, so the code with the least Cf is Cf alone.
   * - 5
     - limits
     - With Δt/τ = 2 the τ spread moves the gain by -13.4 % to +10.1 %, beyond a 4-bit bank.
     - S
     - Δt/τ = 3 and a bank by the 1/Cf law with a largest step of 1.1 to 1.4 %.
     - ``eqn-bank-step`` takes the largest step at the least Cf total in either order. The
       sizer sizes the bank for the x1 gain spread at x = 2.5 (18.3 % with the real resistor):
       Cu 0.384 pF, steps of 1.05 to 1.24 % (``trim-range-hand``, ``trim-bank-step-law``,
       ``trim-bank-past``). The bank is netlisted, its capacitance per code simulated at tt
       within 2.6 % of code times Cu (``trim-bank-capacitance``), and in the channel top.
       calib_gain is not built.
   * - 6
     - operation
     - One code on Cf can't hold x1 and x8 within ±1 % when finite OTA gain separates them.
     - S
     - The gap budgeted from A0 and GBW, A0 at least 70 dB, and a trim on C2x8.
     - The formulas only: ``eqn-gain-finite``, ``eqn-gap-finite-gain`` (-9.5/A0 from gain8),
       ``eqn-gap-tau`` and ``eqn-gap-spread`` (the worst corner in either order). The
       integrators are not built.
   * - 7
     - operation
     - The test pulse can't see the MiM corner, since Cinj and Cf are both MiM.
     - S
     - The calibrated charge is defined through Cinj; the datasheet states the MiM tolerance
       of the absolute scale.
     - The sizer sizes Cinj (6 MiM units, 2.1 pF) and *Sizing* states the charge scale's MiM
       tolerance. cal_inj injects 1.051 pC at tt (``trim-injection-charge``) and moves x1 by
       its charge times the gain in the channel (``channel-event-pulse``). The datasheet and
       the run with a current-source charge beside the test pulse are not built.
   * - 8
     - limits
     - A planted fault may not reach its limit in a good design.
     - S
     - Each faulted figure predicted first; a fault that misses stays a listed miss.
     - The sizer predicts each faulted figure at every corner (``faults`` in
       ``sizing/channel.tcl``, ``trim-faults``). R1x1 doubled and a quarter of the input
       current fail their rows by far in the prediction; bit 0 cleared only at sf_hot by
       0.09 %, and the deficit with a quarter of the current stays under its row. The four
       faults are listed in ``signoff/pending`` with these predictions; the bias cell, whose
       csa line the first fault cuts, is now in the channel.
   * - 9
     - limits
     - The reset of C2 leaves kT/C2, which C1 does not block and .noise does not show.
     - M
     - Counted in lib/eqn and measured by a transient noise run.
     - ``eqn-term-kt-c2`` holds the term to a hand calculation, and the budget counts it. The
       channel's event bench at tt (``tests/channel.test``) runs the reset, window, gate and
       hold; the timing bench with transient noise is not built.
   * - 10
     - limits
     - A bias that follows res_xhigh_po grows the current at the res-low corners.
     - M
     - Size the current at the worst corner, or a bias that does not follow the resistor.
     - ``csa_idd`` at every corner. The bias cell mirrors ``iref`` alone (``tests/bias.test``),
       so no current follows the resistor but the pedestal DACs' strings (0.6 µA at most); the
       sizer sizes the channel at its worst corner, 0.9933 mA with ``iref`` 3 % high and the
       strings (``trim-channel-current``), and the channel draws 0.9755 mA at tt
       (``channel-op-current``). The op bench ``benches/op.sp`` puts it at 0.974 to 0.976 mA at
       the five corners in ``signoff run`` (``current`` on the schematic) and 0.982 mA at ff, res
       low, 85 °C, 1.89 V outside CI (*Sizing*, "The channel's benches").
   * - 11
     - limits
     - The worked example's miss reason was wrong: the thesis rounds gm and then en.
     - M
     - The pending row gives that reason.
     - The tests ``eqn-example-*``: gm and in are within 5 % of 11 mA/V and 98 fA/√Hz; en,
       τopt and gm against the printed 10 mA/V miss and stay listed in ``signoff/pending`` with
       this reason. With the thesis's rounded en its own ENC formulas give 1,433 and 1,660 e-
       against its 1,436 and 1,664 e-.
   * - 12
     - errors
     - tcltest's runAllTests does not exit, so a failing suite can exit 0.
     - S
     - ``tests/all.tcl`` ends in ``exit [tcltest::runAllTests]``; a skipped test counts as a
       failure.
     - A deliberately failing test, run once outside the committed suite, makes
       ``tclsh tests/all.tcl`` exit 1 (closing note of the issue).
   * - 13
     - limits
     - pfet_01v8 sits at VSG 0.83 to 1.12 V and lvt at 0.19 to 0.65 V, so the reset level and
       the room depend on the device; the ENC estimate was low.
     - S
     - pfet_01v8_lvt with a falling output (holes into ``in``), chosen from the measured table.
     - ``sh doc/runs/input_device.sh``; ``csa_reset_level`` at every corner;
       ``csa_enc`` at ss_hot. The characterisation covers pfet_01v8_lvt at the corners and
       the two crossings, and ``tables/worst_corner.csv`` names each figure's worst corner from
       the tables; the test ``worst-committed`` holds it to the largest VSG of pfet_01v8_lvt
       at sf, -20 °C (smallest at fs, 85 °C) and the largest VGS of nfet_01v8 at fs_cold
       (smallest at sf_hot). The sizer picks the device with the most room in the charge's
       direction (``sizer-device-room`` in both orders, ``sizer-device-rooms`` at the default
       spec: 0.47 V for lvt, 3 mV for pfet_01v8), and checks the room at every corner and
       crossing.
   * - 14
     - change
     - A folding sink that adds only 25 % to en² needs about 0.7 V, so the output can't fall
       far enough.
     - S
     - The sink degenerated by a resistor; its drop (0.25 V) and the floor chosen together.
     - ``csa_floor`` and ``csa_enc`` at every corner; ``eqn-term-sink`` holds the sink's
       share, 3/(2 Rs gm) far into degeneration and less through the sink device. The sizer
       chooses the drop with Cf (plot ``doc/sizing_sink.png``): 0.31 V at tt, a share of 0.25
       at ss_hot.
   * - 15
     - change
     - The csa slews at full scale, so the gated integrator loses an amplitude-dependent part.
     - S
     - The output falls, where the sink current is available; the slew time checked.
     - ``csa_slew`` (10 pC) beside ``csa_settle`` (0.1 pC) and ``csa_fs_gain`` at every corner;
       ``eqn-slew-time`` and ``eqn-slew-loss`` (1.0 % at 23 ns and 8.1 % at 110 ns, against
       the plan's 1.1 % and about 7 %). The sizer holds the slewing's INL under 0.2 %FS at
       every corner (``sizer-slew``: 18.7 ns at tt). The linearity bench ``benches/linearity.sp``
       puts the x1 INL at 0.10 to 0.19 %FS at the five corners in ``signoff run``; the x8 INL
       misses at three of them, listed (``channel:spec:inl_x8/schematic``).
   * - 16
     - change
     - gain8's output resistance and closed-loop τ add to τx8 alone, and its gm spread moves the
       gap by twice its budget.
     - S
     - gm of gain8 about 2.4 mS or more, A0 at least 70 dB, R1x8 at least 10 Ro8, the C2x8 trim
       (built on gain8's Cin, since 0.5 % of C2x8 is below the kit's least MiM unit).
     - Ro8 and the OTA's share in τx8 (``eqn-budget-tau``, ``chain-tau-x8``) and the gap tests
       of row 6. The sizer's x8-path table gives each candidate's gap spread with the simulated
       and the real resistor (*Sizing*); the chosen x16 path spreads 1.2 % (1.7 % with the real
       resistor) against the 4 % x8 trim: 4 bits of 10.7 fF on Cin, steps of 0.27 %
       (``trim-x8``, ``trim-x8-wide``, ``trim-x8-small``), each code simulated at tt within
       8 % (``trim-x8-capacitance``). The sized gain8's
       closed-loop output resistance at tt is 8.31 kΩ against 8.24 kΩ predicted
       (``chain-gain8-ro``) and its A0 3,700 at full swing (``chain-gain8-a0``). gain8 is not
       laid out.
   * - 17
     - change
     - A differential gain8 at 0.06 mA adds 1,900 to 3,200 e-.
     - S
     - A single cascoded input device at about 0.12 mA.
     - ``eqn-term-gain8`` gives 1,415 e- at 2.4 mS and 85 °C with the noise gain 9/8. gain8 is
       a single cascoded nfet at 0.12 mA in its template, 2.29 mS at tt (``chain-gain8-gm``),
       drawing 0.129 mA with its biases (``chain-gain8-current``). Its term is 1,790 e- at
       ss_hot in the budget of *Sizing*. It is not laid out.
   * - 18
     - change
     - A bias referenced to res_xhigh_po draws 1.25 mA at res low and 85 °C.
     - M
     - A bias that does not follow the resistor; the op bench run at that crossing.
     - The sizer takes candidate (b)'s constant-gm gain8 at each corner with the real
       resistor: it draws 0.20 mA at res low and 85 °C and puts the channel at 1.07 mA, so (b)
       fails (``chain-current-constant-gm``, ``chain-current-past``). The bias cell mirrors
       ``iref`` alone, so res low at 85 °C draws what the worst corner does: the op bench at ff,
       res low, 85 °C, 1.89 V gives 0.982 mA (``doc/runs/channel_benches_crossings.csv``).
   * - 19
     - change
     - gain8's reset leaves √(kT (Cin + Cfb)) unless it is released with rst_csa.
     - S
     - Release gain8 with rst_csa, at least 5 τx8 before rst_int.
     - ``eqn-term-gain8-reset`` (5,817 e- released in the window, 39 e- released 5 τx8
       ahead). gain8 and the timing bench are not built.
   * - 20
     - change
     - With lvt the reset level sits only 0.19 to 0.24 V below VDD at fast and hot, where a
       cascoded PMOS load is in triode.
     - M
     - A single long PMOS load near weak inversion (VDSsat below 0.15 V), and an input length
       of 0.6 µm, which raises VSG there.
     - The fs, 85 °C, 1.71 V crossing run of ``csa_op`` (G0 at the reset level against
       100 Cd/Cf) in *CSA sizing*. The characterisation includes that crossing (fs_hot):
       ``tables/worst_corner.csv`` gives pfet_01v8_lvt there the least VSG (0.220 V at
       0.5 µA/µm and L 0.5 µm) and the least gm/ID of any corner, and ``make check-gm`` runs
       there too. The sizer holds G0 above 100 Cd/Cf there with the load's output resistance
       at the input's VSG; that rules out the shorter inputs, and the sized csa's schematic
       gives G0 990 at the reset level there (3.4 times the bar, against 609 for the hand-sized
       csa). The channel's noise, pulse and linearity benches run at that crossing outside CI
       (``doc/runs/noise_corners.csv``, ``doc/runs/channel_benches_crossings.csv``): the deficit
       is 0.353 % and the x8 INL 4.67 %, which is listed.
   * - 21
     - change
     - At 10 pC gain8 clips and drives its input below ground, forward-biasing an NMOS
       switch's diffusion.
     - M
     - A PMOS or transmission-gate reset, or a clamp, and an over-range case on the benches.
     - gain8's template resets through a transmission gate. The linearity bench runs 10 pC and
       then 0.625 pC in the next cycle: x8 is within 0.03 % of full scale of a clean cycle at
       the five corners (``recovery_x8_pct``).
   * - 22
     - change
     - The csa's GBP is about 3.4e8 rad/s against the course notes' 1e9 rad/s.
     - M
     - The rise time enters the trim range; the GBP goal printed and listed where missed.
     - The goal on ``csa_gbp_ratio``, missed at every corner and listed in
       ``signoff/pending``; ``eqn-bars`` and ``eqn-rise-loss`` (1.9 and 3.3 % for rise time
       constants of 18 and 26 ns at x = 3). The bank's range takes the csa's predicted rise at
       every corner and temperature (``trim-gain-hand``).
   * - 23
     - noise
     - A noise bench that weights only the csa's output density leaves out the integrator's
       R1, OTA and reset noise. R1 alone gives (Cf/q)·√(2kT/(C1 (1 - e^(-Δt/τ)))), 6,700 e-
       with Cf = 11 pF, C1 = 1 pF and Δt/τ = 2, and would pass unseen.
     - S
     - Take .noise at ``out_x8`` with the integrator's reset open, weight it by the window
       alone and add kT/C2; carry R1, the OTA and C2 in the ENC budget.
     - lib/eqn carries R1, the OTA and kT/C2 (``eqn-term-r1-x1`` gives 6,720 e- for this
       case), and ``eqn-density-*`` weights an ngspice density by the window and R1-C1 branch,
       held to the closed form within 1 % and to a transient of white noise within 10 %. The
       noise bench stays a case row of ``signoff/pending``, beside the integrator's.
   * - 24
     - operation
     - Nothing ends the window or holds the result: the output keeps moving after 200 ns
       (+1.5 % at 210 ns with Δt/τ = 2), and a bench that reads exactly at 200 ns hides it.
     - S
     - A gate switch in series with each R1 that opens at the end of the window, a stated hold
       time, and the outputs read at its end.
     - The integrator template has the gate switch and holds its output; its bench reads the
       held output 1 to 3 µs after the gate opens, with the droop and the recovery from the
       hold capacitor's switch (0.49 to 0.95 µs) at every corner (*Sizing*,
       ``doc/runs/integrator_corners.tcl``). The channel's pulse and linearity benches drive the
       gate and read both outputs 2 µs into the hold (*Sizing*, "The channel's benches").
   * - 25
     - operation
     - The outputs have no stated load; a 2 pF sampling load adds (1 + CL/C2)/gm to R1 and
       separates the gains by more than the common trim can mend.
     - S
     - State the largest output load and put it on both outputs in every bench; size the OTAs
       and C2 for it, with an x8 trim if the gains still separate.
     - The sizer takes the 2 pF load in the OTA's share of each branch, Cc/(C2 gm1) +
       CL/(C2 gm2) for the Miller OTA, and in the peak currents; the integrator benches carry
       it (``chain-integrator-x1-tau``, ``chain-integrator-x8-tau``). Every channel bench puts
       2 pF on both outputs.

   * - 26
     - measured
     - The extracted csa gives 3,589 e- at ss_hot at Δt/τ = 3, and gain8 at 2.4 mS about
       1,400 to 1,550 e-, so the ENC row fails at x = 3 with the planned current split.
     - S
     - The sizer trades x (2 to 3), the input W, the sink drop and the current of gain8, each
       lever with its cost.
     - ``csa_enc`` at every corner. The sizer gives the csa's part at x = 2, 2.5 and 3 at
       every corner with that corner's τ and calibrated Cf (``doc/sizing_corners.png``), and
       sizes the csa for a share of 3,464 e- that leaves 2,000 e- for the rest. Part two
       trades the chain: the x16 path at x = 2.5 is predicted at 4,829 to 5,545 e- at the five
       corners and 6,258 e- at the fs, 85 °C crossing with 1/f and the branch's delays, and
       the noise bench gives 4,694 to 6,015 e- (row 34), which is listed (*Sizing*).
   * - 27
     - change
     - The x8 branch can't reach its τ with C1x8 = 20 pF, because the closed-loop output
       resistance of gain8 and the OTA fill it; R1x8 ≥ 10 Ro8 can't hold.
     - S
     - The x8 path as one problem, with three candidates compared side by side.
     - The τx8 formula (``eqn-budget-tau``, ``chain-tau-x8``), and the sizer's side-by-side
       table of the three candidates (*Sizing*, ``doc/sizing_x8_path.png``). The sizer chooses
       (c), a gain of 16 ahead, where R1x8 (21.5 kΩ) is most of τx8; the sized x8 integrator's
       τ at tt is 62.1 ns against 62.7 ns predicted (``chain-integrator-x8-tau``).
   * - 28
     - change
     - A class-A x8 OTA on 0.04 mA slews at x8 full scale and fails INL x8.
     - S
     - The OTAs and gain8 deliver C1·V/τ·(1 + CL/C2) at full scale without slewing.
     - The formula (``eqn-peak-current``), and the sizer's peak-current check
       (``chain-peak-past``) against 0.1 mA for the OTA. The integrator's OTA has a class AB
       output; at full scale its gain is within 0.5 % of a tenth step's at tt
       (``chain-integrator-x8-linear``) but up to 1.17 % off at ss_hot, which is listed. The
       channel's linearity bench misses the x8 INL at full scale at tt, ff_cold and sf_hot, its
       x8 OTA's peak current being 27 to 42 µA (``channel:spec:inl_x8/schematic``).
   * - 29
     - change
     - ENC was budgeted at nominal τ; calibration adds Cf where τ is short. The row also put the
       resistor body's tc1 at -1.47e-3/K.
     - S
     - ENC budgeted at every corner with its own τ and code; the kit's tc1 for the τ span.
     - ``tables/passives.csv`` gives the body tc1 as the model file writes it,
       -1.47e-3 - 5e-7·Rs, which is -2.47e-3/K at 2,000 Ω/□ (-2.32e-3 at res low,
       -2.62e-3 at res high), not -1.47e-3/K; the test ``passives-file-res-high`` holds it to a
       hand reading. The difference is listed in ``signoff/pending`` for the trim range. The
       sizer takes ENC at every corner and crossing with the corner's τ and the Cf that
       calibration picks there (*Sizing*). The tc1 is row 33's.
   * - 30
     - change
     - The csa draws 0.71 mA from an ideal 11 µA source and the channel had no reference
       input; a resistor-referenced bias follows the ±15 % corner.
     - S
     - ``iref`` at 10 µA ± 3 %, every current a mirror ratio of it.
     - ``tables/passives.csv`` gives Rs of res_xhigh_po as 1,700, 2,000 and 2,300 Ω/□. The
       sizer sets the csa's reference from the current row with ``iref`` 3 % high
       (``sizer-bias``: 10.9 µA) and predicts 0.741 mA there (``sizer-current``); a spec of
       0.975 mA fails and one of 0.98 mA sizes (``sizer-spec-just-*``). ``channel`` takes
       ``iref`` into the bias cell, whose lines are 12/11 of it (``tests/bias.test``); the
       channel draws 0.9755 mA at tt with ``iref`` 3 % high (``channel-op-current``), and the
       op bench 0.974 to 0.976 mA at the five corners in ``signoff run``.
   * - 31
     - change
     - Minor figures: the x = 2 bank step, √(kT·Cf), the R1 terms from x = 3 to 2.5, the
       rise-time loss and the transient length.
     - M
     - Figures corrected in the plan; the deficit defined as the course notes do.
     - ``csa_deficit`` reads the charge left on Cd; ``eqn-term-csa-reset`` gives √(kT·Cf) as
       2,099 and 2,428 e- for 27.3 pF at 27 °C and 30.6 pF at 85 °C. The bank is sized for
       x = 2.5, with steps of 1.05 to 1.24 % (``trim-bank-step-law``). The pulse bench reads the
       channel's deficit the same way (``pulse.deficit_pct``), and one channel transient to the
       end of the hold takes 13.1 s at tt (*Characterisation performance*, "Channel benches in
       sign-off").
   * - 32
     - measured
     - The kit's ngspice model applies no temperature coefficient to the body of
       res_xhigh_po, so no simulation shows the resistor's drift.
     - S
     - The bank sized for the real span; a calibration run outside CI with R1 scaled by the
       stated tc1; a row in ``signoff/pending``.
     - ``tables/passives.csv`` shows the simulated 0.35 x 35 µm unit at -20, 27 and 85 °C
       (constant within 0.01 %) beside the same unit scaled by the model file's tc1 and tc2
       (+12 % at -20 °C, -13 % at 85 °C); the test ``passives-table-drift`` holds both. The
       cap_mim_m3_1 model has no temperature coefficient. The sizer sizes the bank for the
       real span (``trim-range-hand``: 18.3 % against 13.4 % simulated). The calibration run
       is not built. The model file's tc1 is -1.47e-3 - 5e-7 Rs per kelvin (row 33).
   * - 33
     - measured
     - The body tc1 of res_xhigh_po is -1.47e-3 - 5e-7·Rs per kelvin in the model file,
       -2.47e-3/K at 2,000 Ω/□, not the -1.47e-3/K of rows 29 and 32, so the real τ spans 0.66
       to 1.46 of nominal and the x1 gain spread at x = 2.5 is 18.3 %, not 13.4 %.
     - S
     - The trim range takes the table's tc1; the bank is sized for 18.3 % with mismatch and
       rise time; the calibration crossing scales R1 by the table's tc1.
     - ``tables/passives.csv`` carries the model file's tc1 and tc2 and the unit scaled by them
       (``r_unit_tc_kohm``), held to a hand reading by ``passives-file-res-high`` and
       ``passives-table-drift``. The sizer sizes the bank from that column: 18.3 % against
       13.4 % with the simulated resistor (``trim-range-hand``). The calibration crossing is not
       built (``charz:res_tc1`` in ``signoff/pending``).
   * - 34
     - measured
     - The sizer's noise model leaves out 1/f and the bias lines: a .noise run of the sized csa
       and gain8 gives 4,892 and 5,419 e- at tt and ss_hot against 3,301 and 3,488 e-, gain8
       alone 3,803 and 4,305 e- against 1,625 and 1,787 e-, so the ENC row fails before the
       integrators' own terms; the x8 branch collects 63 % of a test charge at 108 ns, not
       80 ns.
     - S
     - Every noise term held to a .noise run of its cell, 1/f included; the channel's noise
       bench at every corner; the x8 path sized again with the plan's levers.
     - The noise bench ``benches/noise.sp`` with ``benches/noise_enc.tcl`` runs in ``signoff
       run`` at the five corners (``enc`` and the stretch rows on the schematic) and at the
       crossings by ``tclsh doc/runs/noise_corners.tcl``: 4,694 to 6,015 e- at x8 (6,453 at
       fs, 85 °C), cell by cell in *Sizing*, "The noise bench"; ``tests/measure.test`` holds its
       weighting to closed forms on a white and a 1/f source, and ``tests/noise_bench.test``
       its gain to a transient and the sizer's ENC to it (x8 within 20 % everywhere, x1 listed
       as ``sizer:enc_x1_model``). The sizer carries 1/f from the noise tables and gain8's
       cascode lines (``eqn-flicker-*``), and ``tests/cell_noise.test`` holds the csa, gain8
       and the x8 integrator to their own .noise at tt (the integrator listed as
       ``sizer:integrator_x8_cell_noise``). The branch's delays are in the sizer, held to the
       step of ``tests/cases/x8_tau_step_tt.sp`` by ``chain-step-x8-t63`` and
       ``chain-step-x8-collected``. The kit's resistors are noisy in every sign-off run
       (``[spice] init``, ``kit:res_xhigh_noise``). The x8 path is sized again (rows 35 to
       39): 4,289 to 5,525 e- at the five corners, still above the row
       (``channel:spec:enc/schematic``).
   * - 35
     - review of the change
     - Cf's output-plate reset steps the csa output by -0.09 to +0.39 V at release, which
       gain8 at x16 can't follow; the plate tied to the output drags the input with it, so
       three switches are needed.
     - S
     - gain8 gets its own release edge after the csa settles, ``rst_int`` at least 5 τx8
       later; three switches.
     - Sized as a lever and not built: ``tclsh bin/bookend size spec/channel.tcl -lever
       plate_reset`` and the noise bench on its netlists (``doc/runs/noise_plate_reset.csv``,
       3,564 to 4,725 e-) in *Sizing*, "Levers side by side"; it fails the deficit share, so
       the switches, the release edge and the timing bench are not drawn
       (``lever:plate_reset``). ``levers-plate-room`` and ``levers-plate-fraction`` hold the
       room and the reference.
   * - 36
     - review of the change
     - A pfet-input gain8 has 0.51 to 0.60 V of room against the 0.53 to 0.69 V that x8 full
       scale needs, and lowers gain8's term only 9 % at the same area.
     - S
     - Struck; gain8 keeps an nfet input with larger area, a filtered cascode line and Cin
       within the csa's load.
     - The sizer checks gain8's swing against its room at every corner and crossing
       (``levers-gain8-swing``) and chooses the nfet input and Cin (``levers-gain8-order``,
       ``levers-gain8-feasible``, ``levers-csa-load``); the bench runs of the choices are in
       *Sizing*, "The x8 path sized again".
   * - 37
     - review of the change
     - With Cf × k, G and C1x1/C2x1 fall by k, so the terms after gain8 do not move; k near
       0.5 needs 0.73 V of room and puts G0 near the top of the output range.
     - S
     - The sizer trades k, G and C1/C2 together with G0 at the reference.
     - The ``plate_reset`` lever takes G0 with the load at vdd less the reference and lets the
       room set Cf (9 units, G = 8): the model's deficit is 0.49 to 0.90 % against its 0.35 %
       share (``levers-plate-room``; ``sizing/channel.tcl``, ``chain levers``). A Cf that the
       room can't hold at cap low is refused (``levers-room-short``, ``levers-room-held``).
   * - 38
     - review of the change
     - An x8 branch without gain8 refers every term after the csa at x1, about 13,600 e- at
       ss_hot.
     - S
     - Struck.
     - None needed; *Sizing*, "Levers side by side", says so.
   * - 39
     - review of the change
     - An output-plate reset pushes each event's 10 pC through the reference unless Cf's
       plates are shorted first; a divider within the current row is too slow.
     - M
     - Plates shorted first; the reference and the extra switch count in the current row.
     - The ``plate_reset`` lever takes 18 µA more in the current row (``rest_current_ma``
       0.268); the reference is not built, and the op and timing benches that would show it
       are not written (``lever:plate_reset``).
   * - 40
     - issue: documents
     - Users were told neither that a charge past full scale leaves the next event low, nor
       that the x8 trim misses the x8 gain.
     - M
     - Both stated in *Sizing*.
     - None; ``sizer:x8_trim_gap``.
   * - 41
     - issue: x1 INL at a crossing
     - At ss, -20 °C, 1.71 V with the passives low the bank's gates on the csa output bent the
       x1 gain (0.77 %FS).
     - S
     - The gates moved to the csa's input.
     - ``tests/crossings.test``.

The two-gain range stretch row needs an x8 ENC of 1,950 e- or less. It stays a stretch miss,
listed in ``signoff/pending``, because the csa's own share already exceeds it (``csa_enc``).
