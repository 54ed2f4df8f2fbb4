Equations
=========

The equation layer, ``lib/eqn`` (package ``eqn``), holds the noise, shaping, deficit and gain
formulas that the sizer uses. Every procedure takes SI values (F, Ω, S, A, s, V) whose unit
ends the argument's name, temperatures in °C, and returns ENC in electrons. A value that is
not a number, a capacitance or time constant at or below zero, or a window at or below zero
stops the procedure with an error that names the argument. The formulas come from
*Integrated electronics for the electromagnetic calorimeter of the future linear collider*
(sections 2.6 and 2.7) and from *Microelectronics in experiments* (the slides on the
non-ideal charge preamplifier and on emptying Cf).

You can use it from Tcl::

    lappend auto_path lib
    package require eqn
    eqn::enc_gated [eqn::en2_thermal 8e-3 85] [eqn::in2_shot 30e-9] 134e-12 66.7e-9 200e-9

Three commands of ``bin/bookend`` print its figures:

.. list-table::
   :header-rows: 1

   * - command
     - prints
   * - ``tclsh bin/bookend example``
     - the thesis's worked example beside the tool's figures
   * - ``tclsh bin/bookend budget POINTS``
     - every ENC term of both outputs at each point of a points file
   * - ``tclsh bin/bookend gm -device D -corner C -l UM -vds V -w UM -id MA``
     - gm, gm/ID, VGS and Cgg of a device, looked up in ``tables/``

Noise sources and shaping
-------------------------

.. list-table::
   :header-rows: 1

   * - procedure
     - formula
     - source
   * - ``gm_square_law``
     - gm = √(2 Kp W/L ID)
     - thesis 2.7.1
   * - ``gm_from_table``, ``size_by_gm_id``
     - gm = (gm/ID) ID, W = ID/(ID/W), from a characterisation table
     - *Device characterisation*
   * - ``en2_thermal``
     - en² = 8kT/(3 gm)
     - thesis 2.6
   * - ``in2_shot``
     - in² = 2 q Ig
     - thesis 2.6
   * - ``flicker_corner``, ``flicker_corner_table``
     - the frequency where Af/f meets the white floor
     - thesis 2.6
   * - ``noise_corner``
     - f = in/(2π en Ct), where series and parallel noise are equal
     - thesis 2.6
   * - ``tau_opt``
     - τopt = en Ct/(√3 in)
     - thesis eq. 2.7
   * - ``enc_crrc2``
     - ENC² = (e⁴/128)(en² Ct²/τ + 3 in² τ), at the peak t = 2τ
     - thesis eq. 2.5
   * - ``enc_gated``
     - ENC² = en² Ct²/(2τ (1 - e^-x)) + in² (Δt - τ (1 - e^-x))/(2 (1 - e^-x)²), x = Δt/τ
     - thesis eq. 2.10 and 2.11
   * - ``enc_gated_weighting``
     - ENC² = ½ en² Ct² ∫W′² dt + ½ in² ∫W² dt, integrated in time
     - *bookend-sizer architecture*, section 2
   * - ``enc_density``
     - a density table weighted by 4 sin²(πfΔt)/(1 + (2πfτ)²) and referred by
       G (C1/C2)(1 - e^-x)/Cf
     - thesis 2.7.2
   * - ``device_noise``, ``device_flicker``, ``flicker_fit``
     - a device's input-referred density from a characterisation noise table, scaled to its
       width, fitted as K/f^α + a white floor
     - *Device characterisation*
   * - ``flicker_power``, ``enc_flicker``
     - K Δt^(α-1) ∫ u^-α 4 sin²(πu)/(1 + (2πu/x)²) du, u = fΔt, referred like ``enc_white``
     - *bookend-sizer architecture*, section 2

The weighting function W is the share of a charge arriving at time t that the output holds at
the end of the window, normalised to its peak. A charge that arrives before the window still
counts, because the R1-C1 branch drains into the closed reset and only the rest enters the
window. The gated ENC assumes that the window opens as the charge arrives, as the thesis
does.

``enc_density`` reads a table that ngspice writes in the noise plot::

    set wr_singlescale
    set wr_vecnames
    noise v(out) vin dec 40 1k 1g
    setplot noise1
    let density = onoise_spectrum^2
    wrdata density.dat density

The file must hold a header ``frequency NAME`` and rising frequencies with densities in
V²/Hz. Between rows the density is interpolated in log-log, and the step is short against
the window's ripple (1/(16 Δt)). The table must span at least 99 % of the window's weight
for a white density, so a table that stops below about 1 GHz at τ = 67 ns fails. The density
is taken at the branch input, the csa output for x1 or gain8's output for x8 with G = 8.

1/f noise
~~~~~~~~~

The noise tables give the input-referred density of one 10 µm device from 100 Hz to 100 MHz
at each corner, length, VDS and bias. ``device_flicker`` reads the columns at a device's
current density, scales them by 10 µm/W, and fits K/f^α + white to the columns up to 10 MHz,
each weighted by its own size. K is the 1/f density at 1 Hz. α is searched from 0.5 to 1.5 in
steps of 0.01, and the fit returns the kit's own exponents (0.84 for nfet_01v8, 0.88 for
pfet_01v8_lvt, 0.99 for pfet_01v8). Above 10 MHz the tables' density of a long device at a
low current falls, which neither part of the fit can follow, so those columns are left out.

The gated integrator passes a density at f ≪ 1/Δt as 4 (πfΔt)², so a 1/f term hardly falls
with τ and goes as 1/(W L). For a pure 1/f density the window passes 2 K F(x), with
F(x) = γ + ln x - (e^-x Ei(x) + e^x Ei(-x))/2. ``flicker_power`` integrates the weight in
u = fΔt by Gauss-Legendre pieces that halve towards u = 0, with sin² at its mean above
u = 40, and keeps it on a grid of x in steps of 0.01, interpolated between. It agrees with
2 K F(x) within 1e-8 on the grid and within 1e-5 between.

Worked example
--------------

The thesis's example (2.7.1) takes Kp = 30 µA/V², W/L = 4000, ID = 500 µA, Ig = 30 nA,
Ct = 100 pF and 300 K, with τ = 100 ns and a 200 ns window for the gated integrator (2.7.2).
The tool computes without rounding. Every figure comes from ``tclsh bin/bookend example``.

.. list-table::
   :header-rows: 1

   * - figure
     - tool
     - thesis
     - difference
   * - gm
     - 10.95 mA/V
     - ≃ 10 mA/V
     - +9.5 %
   * - en
     - 1.004 nV/√Hz
     - 1.1 nV/√Hz
     - -8.7 %
   * - in
     - 98.05 fA/√Hz
     - 98 fA/√Hz
     - 0.0 %
   * - τopt
     - 591.3 ns
     - 648 ns
     - -8.8 %
   * - ENC, CRRC2
     - 1,313 e-
     - 1,436 e-
     - -8.6 %
   * - ENC, gated integrator
     - 1,517 e-
     - 1,664 e-
     - -8.9 %
   * - ENC, CRRC2, with en = 1.1 nV/√Hz
     - 1,433 e-
     - 1,436 e-
     - -0.2 %
   * - ENC, gated integrator, with en = 1.1 nV/√Hz
     - 1,660 e-
     - 1,664 e-
     - -0.3 %

The thesis rounds gm to 10 mA/V and then en to 1.1 nV/√Hz, and its τopt and ENC carry the
rounded en. With that en its own formulas give its ENC within 0.3 %. The tests hold gm to
11 mA/V (the unrounded value of the thesis's formula) and in to 98 fA/√Hz within 5 %. en,
τopt and gm against the printed 10 mA/V miss by about 9 %, and stay listed in
``signoff/pending`` with this reason. The ENC figures are only compared.

ENC budget
----------

``eqn::budget`` takes one point, a dict of the keys below, and returns every term of both
outputs, their quadrature sums, the two time constants and the shares of the sink and load.
A missing or unknown key fails.

.. list-table::
   :header-rows: 1

   * - keys
     - meaning
   * - ``temp_c``, ``window_s``, ``leakage_a``, ``reset_lead_s``
     - temperature, window, detector leakage, time from the release of ``rst_csa`` (and
       gain8) to the opening of ``rst_int``
   * - ``cd_f``, ``cgs_f``, ``cf_f``, ``cbank_f``
     - the parts of Ct
   * - ``gm_in_siemens``, ``sink_rs_ohm``, ``gm_sink_siemens``, ``gm_load_siemens``
     - the csa's input device, degenerated folding sink and load
   * - ``gain8``, ``gm8_siemens``, ``gain8_excess``, ``cin8_f``, ``cfb8_f``, ``cp8_f``
     - gain8's gain, input device, the noise its own load adds, and its capacitors
   * - ``r1x1_ohm``, ``c1x1_f``, ``c2x1_f``, ``r1x8_ohm``, ``c1x8_f``, ``c2x8_f``, ``gate_ohm``
     - the integrators' branches and the gate switch
   * - ``gm_ota_x1_siemens``, ``gm_ota_x8_siemens``, ``ota_excess``
     - each OTA's input device and the noise that the rest of the OTA adds to the pair
   * - ``ota_x1_ohm``, ``ota_x8_ohm``
     - each OTA's share of its branch's resistance, (1 + CL/C2)/gm for a single stage
       (``eqn::ota_single``) or Cc/(C2 gm1) + CL/(C2 gm2) for a Miller OTA (``eqn::ota_miller``)
   * - ``hold_x1_f``, ``hold_x8_f``, ``hold_excess``
     - the capacitance that sets the held output's noise bandwidth (CL for a single stage, the
       feedback factor times Cc for a Miller OTA) and the excess of the held output's noise
       over (2/3) kT/C
   * - ``dac_x1_ohm``, ``dac_x8_ohm``, ``dac_x1_f``, ``dac_x8_f``
     - each pedestal DAC's resistance at its tap and the filter capacitance on the
       integrator's reference
   * - ``flicker_input``, ``flicker_sink``, ``flicker_load``
     - optional: 1/f of the csa's devices, pairs of K and α at the input's gate with each
       device's share of the input's power, (gm_s/(1 + gm_s Rs)/gm)² for the sink and
       (gm_load/gm)² for the load
   * - ``flicker_gain8``, ``flicker_gain8_load``, ``flicker_gain8_cascode``,
       ``flicker_gain8_bias``, ``gain8_cascode_v2_hz``, ``gain8_bias_v2_hz``
     - optional: 1/f of gain8's input, load and cascodes and of its cascode gate lines, and
       the white floor of the cascodes and the lines, at gain8's input gate
   * - ``flicker_ota_x1``, ``flicker_ota_x8``
     - optional: 1/f of each OTA's input pair at its input
   * - ``delayed``
     - optional: each branch's parts as simulated, a dict of ``csa_gbp_rad_s``,
       ``gate_x1_ohm``, ``gate_x8_ohm``, ``ota_x1_ohm`` and ``ota_x8_ohm``

The time constants include the source that drives each branch:
τx1 = (R1x1 + Rgate + Ct/(gm Cf) + Rota,x1) C1x1 and
τx8 = (R1x8 + Rgate + Ro8 + Rota,x8) C1x8, with Ro8 = (Cin + Cfb + Cp)/(Cfb gm8) and Rota the
OTA's share.
Each branch's terms then use its own τ.

Delays in series with each branch
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A transient of the sized channel at tt (``tests/cases/x8_tau_step_tt.sp``) collects 63 % of a
small charge at the x8 output only after 109 ns, against the 80 ns that τx8 gives. The branch
sits behind three stages that each add a delay, and two of its parts were taken wrong. With
``delayed`` in the point, the budget gives each branch its RC with the parts as simulated,
τb = C1 (R1 + Rgate + Rsource + Rota), where Rota = 1.15 Cc/(C2 gm1) has no CL term and
Rgate is 0.2 V over the current of both switch devices at VDS = 0.2 V from the tables, with the
channel at the reference (0.5 V for x1, 1.3 V for x8). The branch then has these delays in
series:

.. list-table::
   :header-rows: 1

   * - delay
     - branches
     - model
   * - the csa's closed-loop rise
     - x1, x8
     - 1.2 Ct/(Cf GBP) (``eqn::csa_rise``)
   * - gain8's output pole
     - x8
     - Ro8 × 0.75 pF
   * - the OTA's output lag
     - x1, x8
     - Rota (C2 + 0.26 pF)

The factors 1.2 and 1.15 and the capacitances 0.75 pF and 0.26 pF are fitted to transient and
.ac runs of the present sizes at the five corners (``tests/cases/x8_tau_step_tt.sp``,
``tests/cases/x8_tau_parts_tt.sp``), not derived. You should expect them to move when gain8,
the OTAs or the csa are sized again. ``eqn::collected`` gives the share of a step that the
branch has collected at the window's end, the step response of one real pole per delay and
τb: 1 − Σk τk^(n−1) e^(−Δt/τk)/Πj≠k (τk − τj). The branch's own term,
1 − e^(−Δt/τb) Πi τb/(τb − τi), is nearly all of it at 200 ns. ``eqn::t63`` finds the time to
1 − 1/e of the same response. Every term that is referred to a charge through 1 − e^−x takes
the collected share instead, and so do the sizer's ``gain_x1_v_pc``, ``gain_x8_v_pc`` and
``gap_pct``. The reset steps are not referred through the share, so they keep their form. The
noise bandwidth of each term is still that of τb alone, because the window's weighting was not
derived again for the delayed response.

In the sizer's predictions ``tau_x1_ns`` and ``tau_x8_ns`` remain the RC of the parts that R1
is sized with (a 300 Ω gate switch and the OTA share with its CL/(C2 gm2) term), so they stay at
window/x at tt. ``tau_branch_x1_ns`` and ``tau_branch_x8_ns`` are τb with the parts as
simulated, ``csa_rise_ns``, ``gain8_output_ns``, ``ota_x1_output_ns`` and ``ota_x8_output_ns``
are the delays, and ``t63_x1_ns``, ``t63_x8_ns``, ``collected_x1`` and ``collected_x8`` the time
to 63 % and the share at the window's end. The x8 trim is still centred on the gap of the sized
RC alone (``gap_rc_pct``), and the peak currents, the deficit and the x1 gain spread also use
that RC, because each of them picks a size or rejects a point.

.. list-table::
   :header-rows: 1

   * - term
     - referred to the input
   * - ``input``
     - en² = 8kT/(3 gm) on Ct, through the window
   * - ``sink``
     - (3/2)(γ gm_s + Rs gm_s²)/(γ gm (1 + gm_s Rs)²) of en², which tends to 3/(2 Rs gm)
       far into degeneration
   * - ``load``
     - gm_load/gm of en²
   * - ``leakage``
     - in² = 2 q Ig, through the window
   * - ``gain8``
     - its en² (1 + excess) × ((Cin + Cfb + Cp)/Cin)² at the csa output, referred by Cf
   * - ``r1``
     - 4kT (R1 + Rgate) at the branch input, referred by Cf/G; with all of τ in R1 it is
       (Cf/(G q)) √(2kT/(C1 (1 - e^-x)))
   * - ``ota``
     - a density at the branch input, referred by Cf/G
   * - ``dac``
     - the DAC's noise filtered by RC on the reference: the window passes C1/C2 of its
       change, (2kT/C)(1 - e^(-Δt/RC)), and the held output sits on the reference, kT/C; both
       referred like kT/C2
   * - ``kt_c2``
     - √(kT/C2) at the output, referred by Cf C2/(G C1 (1 - e^-x))
   * - ``hold``
     - the OTA's output noise in the hold, (2/3) kT (1 + excess)/C, referred like kT/C2, with
       C the hold capacitance of the point
   * - ``gain8_reset``
     - √(kT (Cin + Cfb))/Cfb at gain8's output, by e^(-lead/τx8)
   * - ``csa_reset``
     - √(kT Cf), by e^(-lead/τ)
   * - ``input_flicker``, ``sink_flicker``, ``load_flicker``
     - the 1/f pairs on Ct, through the window, like ``input``
   * - ``gain8_flicker``, ``gain8_load_flicker``, ``gain8_cascode_flicker``,
       ``gain8_bias_flicker``
     - the 1/f pairs × ((Cin + Cfb + Cp)/Cin)² at the csa output, referred by Cf (x8 only)
   * - ``gain8_cascode``, ``gain8_bias``
     - the white floor of the cascodes and the lines, referred like ``gain8`` (x8 only)
   * - ``ota_flicker``
     - the OTA pair's 1/f pairs at the branch input, referred by Cf/G

A term whose key the point leaves out is left out of the sums, so the hand-sized point below
has none of them. A cascode's gate noise reaches the output through the conductance of the
device below it, so the sizer gives gain8's nfet cascode the share (gds/gm)² of the input,
and the pfet cascode and its line (gds_load/gm8)². A line is the diode's own density and its
feeding leg's, the latter times (gm_leg/gm_diode)². Lines filtered far below the band (the
csa's three, gain8's load gate and its nfet cascode's gate) have no term, and the OTAs' lines
drive both sides of the pair alike and have none either.

The ``hold`` term is not in the plan's table. The converter samples the output while the
integrator holds, and the OTA then shows about kT/C of its own noise: C is CL for a single
stage and the feedback factor times the Miller capacitance for a Miller OTA.

Budget at the hand-sized point
------------------------------

``doc/runs/hand_point.tcl`` holds the point. The csa is the hand-sized netlist of
*CSA sizing*, with gm and Cgg from the tables at each corner (``bookend gm``). gain8, the
integrators, the OTAs and the DACs take the plan's starting numbers:
gain8 at 2.4 mS with Cin = 4 pF, Cfb = 0.5 pF and 1 pF of its own gate; C1/C2 = 4/2 pF for x1
and 12/6 pF for x8; no R1x8, so that τx8 stays near 80 ns (design review row 27); a 300 Ω
gate switch, 0.8 mS OTAs whose loads add 1.5 times their input pair's noise, 2 pF loads, a DAC
of 1 MΩ behind a 20 pF filter, and ``rst_csa`` released 400 ns ahead of the window. The MiM
capacitors follow the corner's unit and R1x1 the simulated res_xhigh_po unit. The table is
printed by ``tclsh bin/bookend budget doc/runs/hand_point.tcl``.

.. list-table::
   :header-rows: 1

   * - x8 term (e-)
     - tt
     - ss_hot
     - fs_hot (crossing)
   * - input
     - 2,365
     - 2,648
     - 2,731
   * - sink
     - 1,348
     - 1,539
     - 1,634
   * - load
     - 662
     - 721
     - 766
   * - leakage
     - 168
     - 168
     - 168
   * - gain8
     - 1,319
     - 1,525
     - 1,525
   * - r1
     - 125
     - 147
     - 147
   * - ota
     - 328
     - 387
     - 387
   * - dac
     - 173
     - 217
     - 217
   * - kt_c2
     - 303
     - 360
     - 360
   * - hold
     - 678
     - 852
     - 852
   * - gain8_reset
     - 36
     - 68
     - 68
   * - csa_reset
     - 13
     - 24
     - 24
   * - **ENC x8**
     - **3,213**
     - **3,652**
     - **3,761**
   * - τx8, x
     - (ns) ns, 2.54
     - 78.6 ns, 2.30
     - 86.9 ns, 2.30

At this point the x8 row of 4,000 e- is met with about 6 % to spare at the crossing, before
the trim bank adds to Ct and before calibration moves Cf with the corner. The csa's three
terms take about 70 % of the sum of squares. The x1 output comes to 10,900 to 13,400 e-,
mostly R1x1 with C1x1 = 4 pF (7,400 to 9,000 e-), the hold, kT/C2x1 and the OTA, all
divided by 1 rather than 8. No binding row is set on x1, and the stretch row ``enc_x1``
stays listed in ``signoff/pending``.

As a check against simulation, the input, sink and load terms at x = 3 (τ = 66.7 ns) come to
2,996 e- at tt and 3,497 e- at ss_hot, 3.7 % and 2.6 % below the ``csa_enc`` of the
extracted csa (3,112 and 3,589 e-, *CSA sizing*), which also holds the cascode and the bias
filters.

Deficit, slewing and settling
-----------------------------

.. list-table::
   :header-rows: 1

   * - procedure
     - formula
     - source
   * - ``deficit_gain``
     - Cd/(G0 Cf)
     - course notes, non-ideal charge preamplifier
   * - ``deficit_branch``
     - Ct e^(-Δt/τ)/(Cf gm R1) for a branch on the csa output
     - design review row 3
   * - ``deficit``
     - the sum of both, with the branch that takes most
     -
   * - ``rout_csa``, ``tau_lengthened``
     - Ct/(gm Cf), and τ = (R1 + Rout) C1
     - design review row 3
   * - ``slew_time``
     - (Q + CL ΔV)/I
     - design review row 15
   * - ``slew_loss``
     - 1 - (1 - e^-x (τ/ts)(e^(ts/τ) - 1))/(1 - e^-x), a ramp of ts against a step
     - design review row 15
   * - ``g0_least``, ``gbp_least``
     - 100 Cd/Cf, and 10 Cd/(Cf τ)
     - course notes
   * - ``rise_tau``, ``rise_loss``
     - Cd/(GBP Cf), and the gain lost at the window's end by that pole before the branch
     - course notes; design review row 22
   * - ``peak_current``
     - C1 V/τ (1 + CL/C2)
     - design review row 28

The slew loss takes the whole ramp, so it gives 8.1 % for 110 ns at x = 3 where the plan
says about 7 %, and 1.0 % for 23 ns where it says 1.1 %.

Gain, gap and trim step
-----------------------

``eqn::gain`` returns the gain of one output in V/pC, (1/Cf) G (C1/C2)(1 - e^-x), with each
loss as a factor: gain8's finite gain 1/(1 + noise gain/A0), the integrator's
1/(1 + (1 + (C1 + Cp)/C2)/A0), the csa's 1/(1 + Cd/(G0 Cf)) and its rise time. ``eqn::gap``
divides the x8 gain by G times the x1 gain, and ``eqn::gap_spread`` names the corner whose
gap is farthest from zero. ``eqn::bank_step`` is Cu/Cf_total, and ``eqn::bank_largest_step``
takes it at the least total.

Tests
-----

``tests/eqn.test`` runs in ``make test``. The checks are:

- the worked example (above);
- the weighting-function ENC against the closed form within 0.2 %;
- an ngspice .noise table of a 10 kΩ resistor (``tests/cases/eqn_resistor_noise.cir``),
  which must be 4kTR, weighted by the window: within 1 % of the closed form and of the plan's
  R1 term;
- white noise simulated in time through the same branch and window (2,000 windows, a fixed
  seed), within 10 % of the closed form; it gave 6,313 e- against 6,163 e-, and a factor of
  √2 would be 41 % off;
- each budget term against a hand calculation at one point, most of them at the plan's own
  figures (6,720 e- for its 6,700 e- R1 case, 1,415 e- for gain8, 3,017 e- for the input
  device at ss_hot);
- the deficit's worst branch, the gap's worst corner and the bank's largest step, each with
  unequal inputs in both orders;
- a made-up noise table of a pure 1/f density (``tests/cases/noise_flicker.csv``) fitted
  back to α = 1 and its K, and its window power against 2 K F(x) at x = 1, 2.5 and 4 within
  1e-4; K/f^0.84 with two floors fitted back; K halved by twice the width; the 1/f and line
  terms of a budget point against ``enc_flicker`` and ``enc_white`` by hand;
- missing, garbled, falling and one-row density tables, a table that spans too little of
  the window, a noise table with three frequencies or a garbled density, a fit of three rows,
  a window at or below zero, negative capacitances, flicker keys that are not pairs and
  incomplete points files, each of which must fail.

``tests/cell_noise.test`` runs each of the csa, gain8 and the x8 integrator alone at tt with
its sized bias and the kit's resistors noisy (``tests/cases/*_noise_tt.sp``), weights its
.noise by the same window, τx8 and Cf as the sizer's terms, and holds the cell's sum to them
within 20 % or as a listed miss in ``signoff/pending``. gain8 and the integrator are referred
to their inputs, the integrator through the voltage across C1, whose charge C2 keeps. The
test prints each term beside the .noise of its devices, 1/f (``.1overf``) and channel
(``.id``) apart.
