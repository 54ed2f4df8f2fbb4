# bookend-sizer

bookend-sizer is a Tcl tool that characterises, sizes, lays out and calibrates a
charge-readout channel on sky130A. The channel is a charge-sensitive preamplifier followed by
a gated integrator shaper with x1 and x8 outputs. You give it a spec dict, and it characterises
the kit's devices, sizes the channel, writes the SPICE netlists, draws the layout in Magic Tcl
and calibrates the trims. Today every cell of the channel is sized and netlisted: the csa,
gain8 with its x8 trim, both integrators, the common gain trim bank, the pedestal DACs, the
calibration injection, the bias cell and the `channel` top. Only the csa is laid out and
signed off with its own benches. Of the channel's sign-off benches the noise, op, pulse,
linearity and psrr benches are built and run on the channel's schematic at the five corners;
the calibration benches, the other layouts and the calibrate step are not built yet.

## Tools

You need these on your machine:

- tclsh 8.6 with tcllib
- ngspice, Magic, Netgen and KLayout
- gnuplot (with the pngcairo terminal), for the characterisation's plot
- the sky130A PDK under `$PDK_ROOT` (default `/opt/pdk`)
- the machine's sign-off command, `signoff`

## Running it

| command | what it does |
|---|---|
| `make` | runs the flow on the default spec, `spec/channel.tcl` |
| `make test` | builds the device tables, the sizes, the netlist and the layout in `build/`, runs the tests, the guard-ring check and the lone-device gm check, and then the sign-off |

Today `make` checks and prints the spec, characterises the devices at the corners of
`signoff/channel.limits.toml` and the crossings of `spec/crossings.toml` into `tables/` with
the plot `doc/gm_id.png`, sizes every cell into `sizing/channel.tcl` with the study's plots
`doc/sizing_*.png`, writes their netlists and the `channel` top into `netlists/` and
`benches/csa_sizes.inc`, and builds the csa's layout (`build/gds/`). The pedestal DACs are
sized from `sizing/pedestal_spread.csv`, which `tclsh doc/runs/pedestal_spread.tcl` writes
outside CI (about 13 minutes). The sizing is described in `doc/sizing.rst`. You can check a spec of your own
with `tclsh bin/bookend check SPEC`, and `tclsh bin/bookend help` lists the commands. The
characterisation, its tables and its checks are described in `doc/characterisation.rst`.
`tclsh bin/bookend example` prints the thesis's worked example beside the tool's figures, and
`tclsh bin/bookend budget doc/runs/hand_point.tcl` prints the ENC budget at the hand-sized
point; both are described in `doc/equations.rst`. `tclsh doc/runs/chain_table.tcl
sizing/channel.tcl candidates` prints the x8 path's candidates side by side, `tclsh
doc/runs/levers_table.tcl sizing/channel.tcl` the levers on the x8 ENC that `bookend size`
sizes beside the chosen point (`bookend size SPEC -lever NAME` writes one of them), and `tclsh
doc/runs/integrator_corners.tcl` simulates the sized integrators at every corner (outside CI).

`make test` ends by running `signoff run signoff/channel.toml`. The design is signed off only
when the last line of that run is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that
every item that failed is listed in `signoff/pending`, which holds what is not built or not met
yet.

## The spec

The spec is a Tcl dict literal. A line that begins with `#` is a comment. Every value is a
plain number in the unit that ends its key, except `polarity`.

| key | meaning |
|---|---|
| `vdd_v` | supply voltage |
| `cd_pf` | detector capacitance |
| `window_ns` | integration window |
| `full_scale_pc` | full-scale charge |
| `polarity` | `holes` (the output falls) or `electrons` (the output rises), for the charge arriving at `in` |
| `leakage_na` | detector leakage current (Ig) |
| `idd_max_ma` | limit of the quiescent supply current |
| `enc_max_e` | noise limit of the x8 output, as ENC |
| `gain_x1`, `gain_x8` | gains of the two outputs |
| `iref_ua` | reference current into `iref`, from the chip's common bias |
| `iref_tolerance_pct` | tolerance of that current, either way |

## Folders

| folder | contents now |
|---|---|
| `bin/` | `bookend`, with the commands `flow`, `check`, `characterise`, `size`, `netlist`, `gm-check`, `gm`, `example`, `budget`, `layout` and `help` |
| `lib/charz/` | the device characterisation: ngspice decks, the wrdata reader, the tables and their lookup, the lone-device check and the plot |
| `lib/eqn/` | the equation layer: noise sources, ENC of CRRC2 and of the gated integrator, ENC from an ngspice noise table, the channel's ENC budget, deficit, slewing, settling, gain, x8/x1 gap and trim step |
| `lib/sizer/` | spec dict to every cell's sizes and predictions, by gm/ID lookup and the equation layer, with the study's plots |
| `lib/netlist/` | sizes to SPICE for every cell and the `channel` top, and the benches' size parameters |
| `lib/measure/` | the benches' figures: ENC from the noise bench's tables, weighted by the window and split by cell and device, and each output's INL from the linearity bench's points |
| `sizing/` | `channel.tcl`, the sizes and predictions that `bookend size` writes, and `pedestal_spread.csv`, the integrators' pedestals that `doc/runs/pedestal_spread.tcl` writes, both committed |
| `lib/calib/` | not there yet (test-pulse calibration of the trims) |
| `layout/` | Magic Tcl for the `csa` cell (`csa.tcl`), the procedures the cell scripts share (`lib.tcl`) and the guard-ring check (`check_guard_ring.tcl`, run by `make check-guard-ring`) |
| `spec/` | `channel.tcl`, the default spec; `crossings.toml`, the crossings that the characterisation adds to the corners; `bench_crossings.toml`, crossings with their trim codes that only the channel's benches run (`tests/crossings.test`, `doc/runs/channel_benches.tcl`); sign-off runs also write `table.md` and `values.csv` here, which are not committed |
| `tables/` | device and passive tables written by `bookend characterise`, committed; sign-off compares them with the ones `make test` builds |
| `netlists/` | one `.spice` a cell (`csa`, `gain8`, `integrator_x1`, `integrator_x8`, `gain_trim`, `ped_trim_x1`, `ped_trim_x8`, `cal_inj`, `bias`) and the `channel` top, written by `bookend netlist` from `sizing/channel.tcl` |
| `benches/` | the ngspice decks of the `csa` cell (`csa_*.sp`) and `csa_sizes.inc`, their size parameters, written by `bookend netlist`; the channel's benches `noise.sp`, `op.sp`, `pulse.sp`, `linearity.sp` and `psrr.sp`, and the figure scripts `noise_enc.tcl` and `linearity_inl.tcl` |
| `signoff/` | `channel.toml`, the locked specification `channel.limits.toml` and the `pending` list |
| `tests/` | the tcltest suite (`all.tcl`, `*.test`); `cases/` holds its own inputs and `faults/` the patches with deliberate bugs that the sign-off plants; `fixtures/` (files from elsewhere) is not there yet |
| `doc/` | `characterisation.rst` and its plot `gm_id.png`, `performance.rst` (the characterisation's benchmark and the channel benches' time in sign-off), `csa_sizing.rst` (the csa circuit and the measured results of its hand sizing), `sizing.rst` (the sizer, its study and every cell as sized, with the plots `sizing_*.png`), `equations.rst` (the equation layer, the worked example and the budget at the hand-sized point), `design_review.rst` (the review table) and `runs/` (the scripts and inputs that made their figures) |

Everything built goes to `build/`, which `make clean` removes.
