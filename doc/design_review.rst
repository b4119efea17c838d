Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the requirements
and the plan. They worked concrete cases by hand and reported faults they could show. A second
review of the plan added two cases on start-up and on the P2E output. The table keeps each
finding, its failing case, how bad it was, what we changed, and the test or run that covers it
today. The figures in the first table are those of the ``.ci/run`` of the schematic revision
(2930 s) where no other run is named. The ``.ci/run`` of commit 9f37895 on the extracted core
with gain 32 holds every row named here at every corner, with the worst figures in the README
and the datasheet. ``signoff/pending`` holds the chopper mode, which is not built yet, and the
simulation budget, which that run missed (D3 below).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - R1
     - A minimum S3 (14 to 28 kOhm at ss_cold, mid-rail) puts a pole inside the auto-zero loop
       and leaves 50 to 54 deg of margin. A half-size dummy of a 0.3 um switch is below the
       model's minimum width.
     - high
     - S3 is a 1u/2u TG, 3.0 kOhm at ss_cold and 3.0 V mid-rail (4.7 kOhm at ss_hot), from a DC
       sweep of sw_tg outside CI. Its dummies are 0.5u/1u.
     - ``loops`` at every corner in both ranges, run once outside CI (tt, ss_cold, ss_hot,
       ff_hot): pm_az_deg from 71 to 96 deg. In CI at every corner through ``pm_autozero``
       (worst 71.0 deg at ss_cold, gain 8). ``offset_g8`` with 20 mismatch samples holds at
       every corner (worst 146 uV at ff_hot on the schematic; 91.4 uV on the extracted core in
       the ``.ci/run`` of fe6b525).
   * - R2
     - CMC, X and A reach only capacitors in the small-signal benches, so the operating point
       fails or the output CM sits at a rail, and .ac reads a dead stage.
     - high
     - ``benches/networks.sp`` gives each such node a noiseless 1 GOhm path to its switched
       steady state, and CMC the Castello relation. 1 TOhm was tried first and lost to the
       leakage of the open switches. ``loops`` and ``noise`` print their operating-point CM.
     - Project rows ``loops_op_cm`` and ``noise_op_cm`` (30 mV).
       ``tests/test_loops_bench.py`` runs a copy of ``loops`` without the CMC path, which must
       fail, and checks that PM moves less than 1 deg from 1 GOhm to 10 GOhm (0.001 deg at tt).
   * - R3
     - A transient that starts unsettled clips the first staircase samples.
     - high
     - Transient decks start from ``.ic`` on the outputs, vcm and the RANGE latch. A bench
       source holds CMC at vbcm in the operating point and at the settled Castello relation
       through the first microsecond of p1, then carries no current (``BCMC`` in
       ``benches/source.sp``, see P1 below). Only ``startup`` starts uncharged.
     - Project rows ``first_sample_cm`` and ``dcgain_first_sample_cm`` (50 mV). Worst 4.0 mV
       at ss_hot, gain 2, extracted, in the ``.ci/run`` of d1503b3 (22.6 mV in that of fe6b525,
       before the settled start). The first sample is part of ``function_tt``.
   * - R4
     - A RANGE edge late in p1 joins Cx to X without its offset charge.
     - medium
     - RANGE is taken by a master-slave latch in clkgen at the rising edge of p1.
     - ``rangestep`` (project row, 1.25 % of FS) at every corner; ``clk_range_latch`` on the
       clkgen bench.
   * - R5
     - Planted faults that could not fail their rows.
     - high
     - Faults chosen to move their figure well past the limit.
     - The offset fault (S4 returns Cf to vbcm) fails ``offset_nominal_g8``, the gain fault (one
       Cin unit off X) fails ``gain_nominal_g8`` and ``model_own_gain_g8``, and the layout fault
       (a Cin unit on the Cf net) fails lvs: each caught in the ``.ci/run`` of fe6b525.
   * - R6
     - The noise estimate missed the p1 noise that the X nodes freeze.
     - medium
     - Three terms, each once: 2kT/Cin, the p1 sampled charge from .noise, and the p2 output
       .noise over G squared. See the design notes for why the p1 term is the sampled charge.
     - ``tests/test_noise_estimate.py`` on RC networks with a known kT/C; ``noise_g8``.
   * - R7
     - The p2 load is about 2.5 pF, not 1.5 pF.
     - low
     - gm of the input pair is 540 uS at ss_hot (620 uS at tt), from an operating point of
       ota_fc with bias_casc outside CI.
     - ``settling_g8`` at every corner (worst 0.0058 % at ss_cold in the run of fe6b525, at the
       solver's resolution; design notes, simulation cost).
   * - R8
     - CI time was not budgeted.
     - medium
     - Settled starts and five-cycle dcgain records.
     - Recorded in the design notes bench by bench: the ``.ci/run`` of fe6b525 spent 138.9
       minutes of simulation against the budget of 150 (see N1).
   * - R9
     - Coupling from X to Y or OUT costs 0.4 % of gain a fF on the extracted core.
     - low
     - X stays on TopMetal1 with VSS shields where it leaves the array, away from Y, Z and OUT.
     - Extracted coupling in the design notes (0.23 to 0.31 fF beyond the units themselves);
       ``gain_error_g8`` on the extracted core, worst -0.366 % at ff_hot (``.ci/run`` of fe6b525).
   * - S1
     - Start-up judged against the end of its own record passes a circuit still recovering,
       or stuck at a rail.
     - medium
     - ``startup`` applies half-scale input, takes its reference from a run started settled at
       the same corner, and requires the CM within 50 mV of vcm. A record that never gets
       ready fails.
     - ``startup`` at every corner; ``tests/test_pga_measure.py`` covers the never-ready case.
   * - S2
     - P2E had no load or lead time, and no bench sampled with it.
     - medium
     - P2E drives at most 200 fF and leads p2 by at least 3 ns at every corner. The transient
       benches load the outputs with kit-transistor TGs on 1 pF, clocked by P2E.
     - ``clk_p2e_lead`` on the clkgen bench (250 fF load); every transient bench.

Second review: simulation cost, the drawn core and the faults
-------------------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - M1
     - The input was read at p1e's mid-rail crossing, after S3's kick had moved the pins, and
       the output where P2E had fallen to 90 %, after the next sampler's turn-off had moved it.
     - medium
     - ``pga_measure.py`` reads the input 2 ns before p1e leaves 95 % of the supply and the
       output 2 ns before P2E does. The held value is its own figure (``held_gain_err_pct``,
       ``held_err_pct_fs``).
     - ``test_edge_kicks_do_not_move_the_figures`` and ``test_input_is_read_before_p1e_leaves_the_rail``
       in ``make test``. dcgain at tt, gain 8, schematic: offset 20.8 uV became 1.19 uV and gain
       error +0.0045 % became -0.066 % (``signoff sim ... dcgain --corner tt --samples 0``).
   * - N1
     - The extracted core costs more a time point than the schematic.
     - high
     - dcgain runs three cycles from its settled start instead of five. The decks hold CMC in
       the operating point instead of finding it in a first run, take 100 ns steps where the
       circuit is still, solve the transients with KLU and a charge floor of 0.1 fC, and choose
       a pivot again below a tenth of its column, which ended the solver stops (design notes,
       simulation cost and design failures).
     - Extracted core: 192 MOS against 97 in the schematic core. ``scripts/sim_cost.py`` sums
       ngspice's ``rusage`` of every run of a whole ``.ci/run``: 138.9 minutes in the run of
       fe6b525, within the 150 of the budget (263.8 in the run of bdf3d5b).
   * - N2
     - The model misses the extracted coupling onto X.
     - high
     - The model bench takes G from every extracted capacitance between X and A, Y or OUT, only
       X to ground and the OTA input into beta, and tau from a full-scale step in p2.
     - ``model_gain_g8`` and ``model_gain_g2`` at every corner on the extracted core (run of fe6b525: +0.0025 % and -0.0009 % worst).
   * - N3
     - No fault moves a model figure, and lvs is no check of the models configuration.
     - medium
     - The layout fault stands in ``signoff/pga_core.toml`` (kind analog). The project rows
       ``model_own_gain_g8`` and ``model_own_gain_g2`` hold the model's own gain within 1 % of 8
       and 2, and the gain fault (one Cin unit off X) has two entries.
     - ``signoff run signoff/pga_core.toml`` (a Cin unit wired to the Cf net fails lvs).
       ``signoff run signoff/saicds_pga.toml``: the gain fault fails ``gain_nominal_g8`` and
       ``model_own_gain_g8`` (run of fe6b525).
   * - N4
     - OTA dummies at the pair's ends would fail LVS.
     - medium
     - Each input-pair dummy has gate, source and drain on the tail net, so LVS drops it.
     - lvs of pga_core in ``signoff/pga_core.toml`` (match, 192 devices extracted).
   * - N5
     - Benches of the sub-blocks stay schematic once pga_core is the drawn leaf.
     - low
     - ``ota``, ``loops`` and ``noise`` build their networks from the sub-blocks' own files and
       are tagged schematic. Every transient bench runs the extracted core.
     - The tags in the README.

Third review: settled reads, the balanced core, the model's physics and a plain testbench
-----------------------------------------------------------------------------------------

The signed-off IP was read again as a design review would: the records of a whole ``.ci/run``,
the extracted core, the model and its bench, and plain testbenches of an integrator's kind.
The figures in the last column come from the ``.ci/run`` of d1503b3 unless another run
is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - P1
     - dcgain read its offset on the first cycle while the output CM was still moving by 20 to
       30 mV, and the extracted core turned CM into differential output. dcgain read +24 uV at
       tt where the settled zero samples of the wave record read -22 uV (gain 8).
     - high
     - A settled start: the bench source on CMC holds the settled Castello relation through the
       first microsecond of p1. The vbcm diode is 3 % narrower, so the settled output CM lies
       within a few mV of vcm. dcgain prints ``cm_drift_mv``.
     - Project row ``dcgain_cm_drift`` (1.0 mV) at every corner in both ranges, worst 0.56 mV
       (ss_cold, gain 2). ``make settled-check`` compares dcgain's offset with the wave
       record's settled zero samples at every corner in both ranges: within 0.09 uV (design
       notes, settled start).
   * - L1
     - p1e ran 1.4 um from the AP plate bus (AP to p1e 2.03 fF, AN to p1e 0.54 fF).
     - high
     - The static range lines lie next to the corridors behind VSS, p1e beyond them.
     - ``doc/pn_table.rst`` (A to p1e 0.000 and 0.004 fF). The settled offset without
       mismatch is -3.0 to -0.6 uV in both ranges at every corner (settled-check run).
   * - L2
     - S2 stood in the left switch column only (AN to YN 6.11 fF against 0.71 fF).
     - medium
     - S2 is two half-size switches, one in each column, in the netlist and the drawing.
     - ``doc/pn_table.rst`` (A diffusion 23.35 um2 on both sides). LVS.
   * - L3
     - X wiring differed per side and the gain-2 feedback groups sat 9 um apart (XN 132.7 fF,
       XP 137.6 fF).
     - medium
     - The placement table is its own mirror image with P and N swapped, and the top-plate
       wiring is drawn once and mirrored. The Cf + Cx groups share a centroid.
     - ``doc/pn_table.rst``: XN 153.30 fF, XP 153.38 fF, within 0.001 fF to every clock net.
   * - L4
     - The X lines ran 3 um apart over 74 um (XN to XP 21.9 fF).
     - medium
     - A TopMetal1 VSS line between them, a twist at the centre, shields up to the input
       pair's gate tracks.
     - ``doc/pn_table.rst``. XN to XP is 22.2 fF, not lower: most of it comes from the array's
       neighbouring plates. It loads both X equally.
   * - L5
     - The OTA's gate tracks were not mirror images (X to tail 17.2 against 14.9 fF).
     - medium
     - Mirror-image tracks, one outer and one middle track for each X.
     - ``doc/pn_table.rst``: X to tail 15.87 and 15.93 fF.
   * - L6
     - Sinks, sources, cascodes and CMC halves were interdigitated without end dummies.
     - low
     - Common-centroid rows with end dummies that LVS drops.
     - LVS of ``signoff/pga_core.toml``, the drawing.
   * - L7
     - The OTA's tie ring was closed in Metal1 only, and the switch columns had no ring.
     - low
     - Rings closed in diffusion around the OTA and each switch column.
     - DRC of ``signoff/pga_core.toml``, ``make rules`` (LU.b 15.2 um).
   * - Q1
     - The model's fixed-point solution oscillated beyond full scale (2.28 V for 0.33 V in,
       1.25 V for 0.37 V at gain 8).
     - high
     - The model brackets its root between 0 and G vin, and clips where the transistors do.
     - Project rows ``model_inrange`` (0.05 % of FS) and ``model_overrange`` (2 % of FS) at
       every corner. The Icarus bench sweeps a steep A table from -3 to +3 times full scale.
   * - Q2
     - The incremental A stood where the static error needs the large-signal A.
     - medium
     - A(v) = v / e(v), with e(v) the integral of dv/A over the OTA's incremental gain.
     - The model rows above. ``thd_model`` (-111.2 dB at tt on the model bench of 52bc0c2).
   * - Q3
     - Row 7 tested G alone, so a wrong A or swapped betas passed.
     - medium
     - The model runs on the transistors' own sampled inputs, in range and over range.
     - ``model_inrange``, ``model_overrange``.
   * - Q4
     - The settling term was inert and t2 a constant.
     - low
     - t2 is the model's own p2 less a measured dead time.
     - The Icarus bench clocks the model with a 150 ns p2 and checks that the sample moves.
   * - Q5
     - G averaged the sides, while the A nodes share charge by their capacitance.
     - low
     - G from the charge balance of the two A nodes, with floating plates folded in series.
     - The gain fault's model entry (``model_own_gain_g8``). With the fault, G8 = 7.458
       against 7.451 for the transistors at tt.
   * - Q6
     - The swing was taken where the incremental A beta is 1.
     - medium
     - The clip is read from the transistor record at four times full scale.
     - ``model_overrange``.
   * - Q7
     - No test drove the parameter code with known inputs.
     - medium
     - Made-up simulator outputs run through ``bench()`` and the SystemVerilog runner.
     - ``tests/test_model_bench.py``, which a planted swap of beta8 and beta2
       (``tests/faults/model_bench_beta_swap.patch``) fails. The Icarus bench catches a swap of
       the A tables (``tests/faults/model_table_swap.patch``).
   * - H1
     - A plain testbench stopped the simulator: no operating point without nodesets, and
       "timestep too small" with NaN at a slow CLK edge.
     - high
     - ``noopiter`` in both configurations' options, which the datasheet recommends. Load
       caps on the fast inverters that follow clkgen's slow stages (clock input, delay line,
       gap ramps), so the step is short where they trip.
     - Project row ``userbench`` (1.25 % of FS) at every corner, a plain pulse CLK with 100 ns
       edges and supply ripple. Clkgen alone ran 36 of 36 runs through at three corners and
       twelve ripple frequencies, against 9 stops in 12 at tt without the caps (design notes,
       NaN stops).

Review of the modes: gain 32 and the chopper mode
-------------------------------------------------

The plan of the two modes that the specification announces was read against the extracted core
before either was built. The figures in the last column come from the ``.ci/run`` of 9f37895
unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, status
   * - D1
     - Gain 32 misses 1.0 % on the coupling and mismatch of the two-range core: 0.49 fF of X to
       Y and OUT gives G32 = 31.79 (-0.65 %), with a 3 sigma ratio error of 0.34 % and 0.19 %
       of finite A, about 1.18 % at ss_hot.
     - high
     - Cf32 is sized on its extracted capacitance: 6.38 x 6.375 um (``SMALL_UM`` in
       ``scripts/gen_cap_array.py``) for an excess of 0.76 fF over its unit, with the coupling
       table in the design notes and in ``doc/pn_table.rst`` (G32 = 32.0046 from the extracted
       netlist, capacitors alone).
     - Project row ``gain_error_g32`` at ff_hot, 20 samples: -0.700 %. ``make sweep-modes`` at
       every corner (a06eda8, the same circuit, ``doc/sweep_modes.rst``): -0.38 to -0.70 %, all
       met. ``gain_nominal_g32`` -0.354 % (ff_hot), ``model_gain_g32`` +0.0029 % (ss_hot).
   * - D2
     - A small unit is 4:1 only in the kit model: Magic adds 0.47 fF to a 6.4 um unit, so four
       of them extract 0.37 % above a 250 fF unit, which moves gain 8 by -0.37 %.
     - medium
     - Cf8 stays one 250 fF unit of Cin's size, so gains 8 and 2 use one unit size throughout,
       and only Cf32 is a small unit, sized on extraction (D1).
     - ``doc/pn_table.rst`` (``make pn-table``) on the extracted netlist: G8 7.9898, G2 1.9992,
       G32 32.0046, equal to the model bench's charge balance. The locked gain rows:
       ``gain_error_g8`` -0.354 % and ``gain_error_g2`` -0.148 % (ff_hot, 20 samples).
   * - D3
     - The new rows break the budget: gain 32 about +53 and the chopper about +62 CPU-minutes on
       120, and 90 new MOS about +30 % a time point, near 300 CPU-minutes.
     - high
     - Nominal rows at every corner and the mismatch rows at the worst corner in CI, the sweep of
       every corner as ``make sweep-modes`` with its record in ``doc/``; the run-count table in
       the design notes; ``make signoff`` prints the cost of each bench.
     - Not met. The run of 9f37895 spent 258.9 CPU-minutes against 200 (5,912,611 Newton
       iterations, as many a dcgain run as before gain 32; the same iterations at the rate of
       the run of d1503b3 would take about 160 minutes). Three attempts are recorded in the
       design notes (simulation cost), and the budget stands in ``signoff/pending`` as
       ``ci_cost``. The chopper mode is not built yet.
   * - D4
     - The chopper toggle has no defined state with CHOP low: a toggle powered up in state 1
       with CHOP tied low samples crossed for ever.
     - medium
     - Planned: the latched CHOP low holds the toggle in state 0, and CHS is the state AND the
       latched CHOP.
     - Not built yet: the chopper mode stands in ``signoff/pending``.
