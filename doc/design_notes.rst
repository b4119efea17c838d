Design notes
============

saicds_pga is a correlated double sampling SC amplifier around a PMOS-input folded-cascode OTA.
In p1 the OTA sits in unity feedback through S3, the input is sampled on the bottom plates of
Cin, and Cf is reset to vcm. In p2, S2 shorts the two A nodes and S5 closes Cf around the OTA,
so the output is (Cin/Cf) times the sampled input with the OTA offset removed. Figures quoted
here are schematic figures from ``signoff sim`` or ``signoff run`` at the corner named, unless a
note says otherwise.

Sizing
------

* The OTA runs 80 uA in the tail and 20 uA in each output branch. Sinks and sources are 6 um
  long and sit in strong inversion, so their noise current stays well below the input pair's.
  The input pair is 160u/0.5u in weak inversion for gm (620 uS at tt, 540 uS at ss_hot, from an
  operating point of ota_fc with bias_casc run outside CI).
* Open-loop gain is 89 dB at tt and 87.5 dB at ss_hot with the outputs at vcm, and 86.5 dB or
  more with them 0.5 V either side (``ota`` bench, every corner). Gain error at full scale is
  0.004 % at gain 8 and 0.05 % at gain 2 (``dcgain``, tt, no mismatch).
* S3 is a 1u/2u TG: 3.0 kOhm at ss_cold and 4.7 kOhm at ss_hot at mid-rail (a DC sweep of
  sw_tg outside CI), so its pole stays off the auto-zero crossover. S1 and S2 are 4u/8u, S4, S5 and the series range TG 2u/4u.
* bias_casc draws 35 uA from VDD in five 5 uA branches, one 10 uA branch and the 5 uA vcm
  divider. The OTA units (NMOS 3u/6u at 5 uA, PMOS 30u/6u at 10 uA) are the bias diodes'
  units, so every mirror ratio is a whole number of units. The vbcm diode is the exception
  (2.9u, see the settled start below).
* The Castello CMFB uses Cc = 200 fF and Cs = 100 fF. CMC stays within 2 mV of vbcm at every
  corner once settled.
* clkgen is a NAND non-overlap generator with long-L delay inverters. Its gap is 8.5 to
  12.5 ns and the early phases lead by 7.09 ns or more across the four corners (clkgen bench,
  CI). Load caps after each slow stage keep ngspice's steps short where the chain switches
  (see the NaN stops below).

Phase margins from ``loops`` (schematic, the last CI run; the same figures as a run outside CI
before the solver option changed):

========  ===========  ===========  ============  ============
corner    pm_az g8     pm_az g2     pm_cmfb g8    pm_cmfb g2
========  ===========  ===========  ============  ============
tt        80.4 deg     93.5 deg     87.5 deg      85.6 deg
ss_cold   71.1 deg     92.6 deg     87.3 deg      85.1 deg
ss_hot    79.2 deg     95.5 deg     88.3 deg      85.7 deg
ff_hot    84.2 deg     92.0 deg     87.8 deg      86.1 deg
========  ===========  ===========  ============  ============

Changes to the plan
-------------------

* cap_array has a VSS port. The dummy ring needs a net of its own, and the eight listed ports
  carry none.
* bias_casc does not pass IREF to the OTA. vbn comes from a diode of its own fed by a PMOS
  mirror, so the pin and its wiring never reach the sinks. This costs 5 uA, inside the 40 uA
  budget.
* The noise estimate takes the p1 term as the charge that X freezes,
  ``CX vX - Cin vA - Cf vY``, from one .noise output, instead of the X-node noise times
  (CX/Cin)^2 summed with kT/Cin as if the two were independent. In p1, vX and vA move together
  through Cin and the 2 kOhm source: at tt the X node alone carries 160 uV and the A node
  162 uV, while the charge they freeze is 91 uV referred to the input (.noise runs of the p1
  configuration outside CI; 91 uV is also the ``p1_uvrms`` that the noise bench prints). The independent sum
  read 237 uV for a circuit whose sampled charge gives 116 uV (tt; 133 uV at ff_hot in CI). We keep 2kT/Cin on top, which
  counts the source and S1 noise twice and keeps the estimate conservative. CX takes 15 % over
  the array for the OTA gate (145 fF, from an AC run of ota_fc outside CI), wiring and switch
  junctions.
* The small-signal DC paths are 1 GOhm, not 1 TOhm (see below).

Design failures
---------------

Each entry gives what was seen, the cause and the fix.

* **The operating point of the whole circuit failed at every attempt.** The shared stimulus had
  no source on VDD, so the IP ran from whatever leaked in through CLK. We added VSUP.
* **An include picked up the wrong file.** ``saicds_pga.sp`` included ``clkgen.sp`` by bare
  name, and ngspice resolved it against the bench folder, where the clkgen bench has the same
  name. Every include in ``spice/`` now names ``../spice/``.
* **Transients stopped with "timestep too small" at the IREF node**, at a clock edge somewhere
  in the long records. A 20 kOhm rhigh filter between the reference diode and vbn, whose model
  warned of its voltage limit near zero bias, went first, and the diode node got 150 fF of
  cap_cmim. The bench's ideal 10 uA source could push the diode node anywhere during a Newton step, so
  the bench now takes IREF from a kit PMOS mirror on VBENCH, a real source with a few MOhm of
  output resistance and bounded by its supply. The stop still came back, about once in 200 runs
  and at a different clock edge whenever anything changed (one ss_hot dcgain sample in the
  first full CI run), while the node itself sat still at 1.109 V. It is numerical: ngspice's
  ``rshunt`` of 1 TOhm from every node to ground, which is below the leakage of an open kit
  switch, makes every failing case we kept run through, so the configuration sets it for all
  benches. It does not cure the stop: at ss_cold with 100 ns CLK edges (dcgain, both gains) the
  run still stops with "trouble with node iref" at a CLK edge, with or without rshunt, with more
  capacitance on IREF and with an ideal reference current. With the bias nets held by ideal
  sources, in a diagnostic copy outside the project, the same stop moves to clkgen's first
  inverter output, so the node that ngspice names is not the cause. The same deck runs through
  with 20 ns edges. On the extracted core the same stop broke the wave and startup records at
  tt, gain 8, in a whole ``signoff run``. Every variant that passed those three cases changed
  how Newton's convergence is judged or perturbed the steps (abstol of 10 pA, chgtol of 1e-16,
  100 fF on the CLK pin), while more capacitance on IREF, an ideal reference current, trap
  integration, maxord 2 and a larger gmin did not. We read this as the device current test
  failing at nodes that sit still while a clock edge has cut the step, so the configurations
  now set abstol to 10 pA, far below every bias and signal current. chgtol 1e-16 was rejected
  because it more than doubled the run time of the wave record. rshunt stays. That reading was
  wrong: the cause, a stale pivot, is two entries below.
* **The stop "at IREF" is a NaN, and IREF is only the first node that ngspice tests.** With
  ``set ngdebug`` in the run's ``.spiceinit`` every retry of the failing step reports "node iref
  is nan" (settle at tt, gain 8, with reltol 3e-4, a diagnostic copy outside the project), and the
  clkgen block bench alone reports "clock", its first node, in the same way. A resistor added
  ahead of IREF in the deck stays finite, because it is not coupled to the rest. The kit's MOS
  are OSDI devices, and ngspice evaluates them at the last Newton iterate, with no prediction
  from the accepted states as its own MOS models make. Once a Newton solve fails, every retry at
  an eighth of the step starts from the failed iterate, so a single divergence that leaves a NaN
  runs the step down to 1e-19 s whatever the circuit does. The first failure comes at a clock
  transition solved in one long step: CLK crossing the input inverter's threshold, the first
  steps of a CLK edge after a breakpoint, or the RANGE latch taking a new value. The named node
  is not the cause, and the circuit has no fault there. Until the next entry, every setting that
  lengthened the steps through the clock edges raised the rate of these stops, and dcgain at tt,
  gain 2, with 100 ns CLK edges stopped at 3.99 us.
* **The NaN comes from a stale pivot in the LU factorisation.** Sparse 1.3 keeps the pivot order
  of earlier steps while each pivot stays above pivrel (0.001 by default) times the largest
  entry of its column, so a pivot that a switching stage has made small is kept, and the solve
  can return node voltages far enough out for the OSDI MOS models to give NaN (in a DC run of
  one sg13_hv_nmos outside the project, its currents stay finite up to 1e6 V on the drain and
  are NaN at 1e10 V). Four stops were reproduced in copies of run folders outside the project
  (extracted core, schematic clkgen): dcgain at ss_cold, sample 12, and at ff_hot, sample 20,
  with chgtol 0.1 fC and 20 ns steps; dcgain at tt, gain 2, with 100 ns CLK edges; and the
  clkgen block bench at tt with chgtol 0.1 fC under KLU. The first three stopped where the slow
  ramp of a gap node hands over to clkgen's return inverter and the NAND behind it (the last
  accepted steps were 0.4 to 1.4 ns long), the fourth as the RANGE latch took a new value. With
  pivrel 0.1, which chooses a pivot again once it falls below a tenth of its column, each of
  the four ran through. It costs no time points: dcgain at tt, gain 8, takes 7,685 Newton
  iterations with it and 7,655 without (KLU, chgtol 0.1 fC). Both
  configurations now set pivrel 0.1. The earlier mends (abstol 10 pA, rshunt) stay, as they
  cost nothing; we read them as perturbations that moved the same failure elsewhere. No whole
  run without them under pivrel 0.1 has been made.
* **One time step crossed a whole 100 ns CLK edge.** With the looser charge tolerance below,
  dcgain at tt, gain 2, with 100 ns CLK edges (a copy outside the project, extracted core)
  still stopped at 2 us under pivrel 0.1: the step
  had grown to 20 ns along the straight edge and carried the whole clock chain through its
  switching in one step. The CLK edges in ``benches/source.sp`` are now ten straight segments
  whose corners are breakpoints, so no step is longer than a tenth of an edge, and
  ``slow_clk_gain_g2`` runs dcgain at gain 2 with 100 ns edges at every corner.
* **A wave record read "time does not increase".** Near six of the 200 CLK edges of wave at
  ss_cold, gain 2, ngspice took steps of a few fs, and ``wrdata`` with 10 digits printed two
  time points as one (whole ``signoff run --only spec`` of the working tree, outside CI). The
  decks now print 16 digits, enough for every double.
* **KLU has no noise analysis, and its operating point warns of a singular matrix** at a PSP
  noise node (the same whole run: noise failed at every corner, 27 of 176 dcgain runs warned
  and then solved the point by gmin stepping, and the model bench failed on the warning). The
  transient decks choose KLU in ``benches/source.sp``; the small-signal decks and the model
  bench's own records keep Sparse 1.3.
* **A fault's layout build failed in one whole run.** The two entries of the gain fault build
  their copies at the same time, and the kit's PCell loader writes and deletes
  ``via_stack_code_pre.py`` in the shared temporary folder, so one build found the file gone
  (``.ci/run`` of 1f6774c). ``make layout`` now gives each build its own ``TMPDIR`` under
  ``build/``, and three builds at once pass.
* **The model bench read no OTA result at ff_hot** in the whole run of d6f7a52. One operating
  point of the sweep needed gmin stepping, and ngspice's note on stderr landed inside an echoed
  line of stdout, so the line did not parse and the bench failed as it should. The bench now
  keeps the two streams in separate files and still fails on an error in either.
* **One mismatch sample at ss_cold failed its operating point** on the extracted core (dcgain,
  gain 2, sample 2): gmin and source stepping and the transient operating point all failed at
  clkgen's ``p1_early``. The nodeset on the phase pins left the non-overlap latch's inner nets
  free. ``benches/source.sp`` now also sets the p1 state of clkgen's inner nets, and the same
  deck runs through.
* **The small-signal operating point put the output CM 460 to 610 mV low.** The 1 TOhm DC
  path on CMC lost to the leakage of the open CMFB switches, about 1 pA. At 1 GOhm the CM is
  within 2 mV of vcm and PM moves by 0.001 deg when the path becomes 10 GOhm.
* **The first sample of every transient came out at gain 2.** The ``.ic`` on rng held only the
  slave output of the RANGE latch, and the slave is transparent in the first p1, so it took the
  master's random state. The master node is now set too.
* **The first whole-circuit record read a gain error of +0.47 %.** The held value of the next
  sampler carried that sampler's own charge injection. The figure now reads the PGA output
  where P2E has fallen to 90 % of the supply, just before the sampler opens. The held value is
  still printed, as ``held_err_pct_fs`` (0.48 % of FS at tt, gain 8), so the next stage sees
  what its own switch costs.
* **The first noise estimate read 237 uV against 180 uV.** Two causes. The sinks and sources
  of the first OTA were 2 um long in moderate inversion and carried more noise current than
  the input pair, so they became 6 um long in strong inversion. The plan's sum also treated
  the X and A node noise as independent, which they are not in p1 (see above).
* **The whole-circuit operating point failed at the non-overlap latch** once the supply was
  right. A ``.nodeset`` on the phase nets in ``benches/source.sp`` gives the solver the p1
  state. The clkgen block bench ramps its supply instead, for the same reason.
* **reltol 1e-3 on the long wave record broke it twice.** Half of the eight corner runs stopped
  with "timestep too small" at IREF, and at ss_cold, gain 2, one sample in 104 came out at
  gain 8 because the RANGE latch master jumped to its other state within one coarse time step
  as p2 fell. The same run at reltol 1e-4 holds the master within 9 mV of its rail and every
  sample in place, so wave runs at the configuration's reltol of 1e-4 again.
* **ngspice read a subcircuit parameter named ``ln`` as its logarithm.** clkgen's length
  parameters are ``lnmos`` and ``lpmos``.
* **The two phase families overlapped during a supply ramp at ss_cold** in the first clkgen,
  near 0.96 V, because the slow feedback was stale. Each NAND now has a third input from a fast
  inverter on the other family's late phase.

* **TopMetal1 space at the mirrored Cx drop.** Two via pads at different heights did not fit
  the 5.4 um gap of row 3 (TM1.b). Both drops stay at the gap's centre, and the N half's Metal3
  jog steps down 0.6 um instead.
* **Overlapping ptap PCells gave ContBar errors** (CntB.a, CntB.b, CntB.b2, M1.c1) where the
  tie rings were closed in diffusion. Plain Activ and pSD bridges now join strip and column.
* **The first X twist left 2.5 fF more X to VSS on one side**, because one X ran in TopMetal1
  and the other in TopMetal2. Both X now leave their crossing down a TopMetal2 riser, and XN's
  lower line runs 1.8 um further, which leaves 0.011 fF.
* **The lower of two bottom-plate corridors carried 3 to 4 fF more to VSS**, from two VSS
  neighbours against one and longer tracks. A VSS line above the first corridor and tracks of
  equal length for both nets of a pair bring A and Y within 0.4 fF.
* **A common-centroid row gave its end net a longer bus** (OUTP 2 fF over OUTN), since the row
  is a palindrome. Each row bus now also spans the mirror image of its partner's bus.
* **The model's fixed-point solution oscillated beyond full scale.** Eight fixed-point steps on
  an A that falls steeply gave 2.28 V for 0.33 V in and 1.25 V for 0.37 V at gain 8. The model
  now brackets its root, and its transfer is monotonic for any A table.
* **The gain fault's loose plate was counted on A.** The patch leaves one Cin unit's top plate on
  a net of its own, and counting its 250 fF on AP gave G8 = 7.491 against 7.451 for the
  transistors. A net that reaches no port or device is now folded into its neighbours as a
  series capacitance (G8 = 7.458).
* **A fault entry reruns the whole model bench at every corner.** With the transistor record
  that would have cost about 8 CPU-minutes for the gain fault. The model's own gain from G, beta
  and A is now the ``model_own`` bench of a few seconds a corner, and the fault runs only that.
* **The model's dead time read 4 us in the first whole run with the clkgen caps.** The bench
  took the end of CLK's low phase as the first CLK rise after the output was read, and the
  read (2 ns before P2E falls) had moved from just before CLK's rise to just after it, so the
  next period's rise was taken, t2 came out negative and the model gave zero (``model_gain``
  at -100 %). The low phase now ends at the first CLK rise after p2 starts.

* **The model lost about three times more to finite A at gain 32 than the transistors.** With
  gain 32 in, the model bench at tt on the extracted core gave ``model_inrange`` 0.0416 % of
  FS against its 0.05 % limit, nearly all of it at gain 32, and the model's gain sat 0.082 %
  under the transistors'. The bench swept ota_fc with the kit's default ``pre_layout=1``, which
  adds each transistor's drawn overlap and fringe capacitance. Its own feedback from X to the
  output (0.094 fF) then counted that wiring once more, since the extracted core already holds
  it. Beside it, the extracted capacitances from X to the OTA's inner nets (the folding nodes,
  which follow the output) counted as load on X alone. At beta 0.023 each 0.1 fF of feedback
  moves G32 by about 0.16 %. The sweep now sets ota_fc's transistors to the core's own
  ``pre_layout`` (0 on the drawn core), which leaves 0.028 fF of own feedback. It also reads the
  swing of each inner net beside X per volt of output, and a capacitance from X to such a net
  counts in Cf by that share (0.016 fF). With both, ``model_inrange`` is 0.0012 % and the gain at
  gain 32 is 0.0015 % off the transistors (``signoff sim signoff/saicds_pga.toml model --corner
  tt --samples 0`` at f447080, model against extracted).
* **A cheaper clkgen met the model record's NaN stop at tt.** To save Newton iterations at
  each CLK edge, delay3 was made slow in its PMOS alone (7.75u, no long NMOS) and the gap
  stages slow only as they fall (11.5u NMOS, no long PMOS). dcgain at tt, gain 8, took 7,368
  iterations against 8,213, its figures unchanged within 0.03 uV and 0.001 %, and the clkgen
  rows held at every corner. In the whole ``.ci/run`` of e533b0d the model record at tt then
  stopped with "timestep too small" at 118.14 us, cycle 29, while the output slewed to the
  gain-2 level of -1.5 full scales in 17 to 35 ns steps (``trouble with node "iref"``, which
  names no cause); the same deck stopped at the same instant when run again. This is the spot
  where the record stopped before (model bench, below), and the clock edges are 139 ns behind,
  so we read it as the same latent Newton divergence on a long step that the new time points
  happened to meet. clkgen is back to its stages of f447080, and with them the model bench
  ran through at all four corners (``signoff sim signoff/saicds_pga.toml model --samples 0``
  on a copy). The ten per cent stays unclaimed until the slewing record has a cure of its own.
* **signoff took a CM figure for a missing unit prefix.** With the output CM within a few mV of
  vcm, ``cm_first_mv`` read 1.58 mV against its 50 mV limit, and signoff declared the row not
  measured, since a figure some 30 times under its limit looks like a value in the wrong unit.
  The dcgain and wave benches list their CM figures in ``as_printed``.
* **vcm is kicked every phase.** At tt, gain 2, vcm jumps by +13 mV at the start of p1 and
  -19 mV at the start of p2 and decays with about 0.85 us (165 kOhm and 2.05 pF), so at the end
  of p1 it is still 1.3 mV above its DC value. The first p1 after the operating point has no
  kick, so on the core before the balance work dcgain's zero sample at gain 2 read 1 to 2 uV
  apart from the settled wave samples. Not mended: a stiffer vcm needs more current or a buffer.
  On the balanced core the two agree within 0.09 uV.
* **The attempts at the NaN stops that failed** (clkgen alone, 12 ripple frequencies, or the
  userbench). A Schmitt trigger at the clock input stopped at the first edge, because its own
  regeneration is just such a fast trip after a slow ramp. A long-L first inverter stopped 10
  times in 12, weak keepers in the RANGE latch 4 in 12 and keepers built as an inverter and a TG
  5 in 12. KLU, pivrel 0.5 and 0.9, rshunt 1 GOhm, gmin 0.1 nS and itl4 3 to 50 all still
  stopped. trtol 1 and the default chgtol ran clkgen alone through but cost 70 % more time
  points, and the whole IP still stopped with them (ss_cold at 5.04 us with trtol 1, tt at
  15 us with the default chgtol).

NaN stops with slow clock edges
-------------------------------

In a plain integrator testbench (pulse CLK with 100 ns edges, supply ripple, Sparse solver) the
transient stopped with "timestep too small" and every node NaN. The step had grown to 20 ns before
the CLK ramp crossed the threshold of the clock input inverter, so the whole clkgen chain had to
switch within one step. PSP has no voltage limiting, so Newton overshot and diverged. ngspice keeps
iterating for 100 iterations whatever itl4 says, so the iterates reached megavolts, and the JUNCAP
junctions returned NaN. ngspice then retries every shorter step from the last iterate, because the
OSDI devices ignore the predictor, so the NaN is never cleared.

The device was found with a shim, outside the project, that wraps the PSP evaluation and
reports the first NaN whose inputs were finite. On clkgen alone (tt, ripple at 9.7 kHz, stop at
13.03 us) it is the PMOS of p1_sense at D = -7.7e8 V, G = -4.7e4 V and S = B = 3.318 V. In the
userbench at tt (stop at 15.07 us) it is the NMOS of the RANGE slave keeper's stack at
D = -8.1e6 V, S = 9.3e4 V and G = -5.9e3 V. Both NaNs are in a junction residual, and both
biases are iterates of a Newton loop that had diverged for about 28 iterations. The node that
ngspice names (iref, or clock on clkgen alone) is only the first node it checks.

A failure on a short step stays bounded and the retry recovers, so we made the steps short where
the chain switches. MOS load caps on clock_b (5u/5u, both rails) and clock_t (3u/3u) slow those
two edges enough that the truncation test shortens the step before the input stages trip. On
clkgen alone (schematic, 80 us decks outside the project's benches, 71713cc), 36 runs (12
ripple frequencies at each of three corners) ran through, against 9 stops in 12 at tt and 3 in
3 at ff without the caps. Every userbench corner ran through (extracted core, 71713cc).

The first whole ``.ci/run`` with these caps (07f2db6, on a clean clone) still stopped twice in
about 270 runs, both as p2 rose: dcgain at tt, gain 2, with 100 ns CLK edges at 2.024 us, and wave at ss_cold, gain 8, at 200.013 us. A trace of every PSP
evaluation in the first of these shows the Newton iterates leave the rails first at
p1_feedback, the output of the return inverter that ends the slow gap ramp, then in the p2 NAND
and the p2 and P2E chains, and the first NaN comes from the OTA's PMOS sources at iterates of
-1e5 V. It is the same pattern as at the clock input: a fast inverter that trips at the end of a
slow ramp, over a step that the ramp let grow. The restoring inverters after every slow stage
(p1_feedback, p2_feedback, and p1_delay2, p1_late and their p2 twins) now carry the same 3u/3u
load caps. Both stopped decks ran through with the caps on the feedback nodes (copies of their
run folders), and with the full set clkgen alone ran 36 of 36 through again (schematic clkgen of
d1503b3, 12 ripple frequencies at tt, ss and ff, 27 C),
where the caps on clock_b and clock_t alone had stopped once in 12 at ff. The gap grows by
about 1 ns (8.5 to 12.5 ns over the corners), the early leads by about 1.2 ns (7.09 ns or more)
and the clkgen supply current to at most 3.9 uA (clkgen bench, schematic, ``.ci/run`` of
d1503b3). These runs lower the rate of the stops but do
not prove it zero: the defect is ngspice's retry from the last iterate of OSDI devices, outside
the project.

The same testbench had no operating point. With CLK and RANGE at a rail and no nodeset, the
direct Newton solve from all zeros at full supply returned NaN from the OSDI devices, and
dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point
each started from that iterate and failed (tt, extracted core). Gmin stepping alone, without
the direct solve, converges in about a second, so both configurations set ``noopiter``, and
the datasheet recommends their options line as it stands. The transient benches keep their
nodesets and their settled start, which need no change.

``benches/userbench.sp`` runs the IP as an integrator would: a plain pulse CLK with 100 ns
edges starting in p2, 25 mV of ripple at 9.7 kHz on the supply, an ideal 10 uA reference
current, the charge amplifier model, the next sampler on the outputs, ngspice's default solver
and the configuration's options. The operating point leaves the outputs at a rail and CMC near
ground, so the record starts with eight zero cycles, then reads three levels at gain 8 and
three at gain 2, one a cycle, with RANGE changed in between. ``pga_measure.py userbench`` gives
the worst sample error against the latched gain after the first eight samples, and the project
row ``userbench`` holds it at 1.25 % of FS at every corner. A run that stops has no record and
fails the row.

Drawn core
----------

``layout/pga_core.py`` places the kit's PCells for ota_fc, cmfb_sc, every switch and cap_array,
and ``make layout`` writes ``build/gds/pga_core.gds``. The core is 213.6 x 368.8 um (78,776 um2)
and is mirrored about its vertical axis, P side on the left. ``layout/floorplan.py`` fixes the
boundary at y = 0 between the amplifier half above and the capacitor and switch half below, and
the x position, layer and width of every net that crosses it.

* The capacitor units sit on an 18 um pitch, placed from ``gen_cap_array.units()``. The array
  has five active rows inside its dummy ring, with four interior dummies and the two Cf32 units
  in the centre row. Each row of the table is its own mirror image with P and N swapped, so the
  wiring is drawn once and mirrored. Cin P and N share the array's centre, and so do the Cf8 +
  Cx groups of the two sides.
* The drawing takes the X channel buses, the centre-gap drops of the Cx top plates, the
  bottom-plate tracks and the corridors from the placement table in
  ``scripts/gen_cap_array.py``, so one table moves the netlist and the layout together. A table
  that the drawing cannot take (one that is not its own mirror image, an interior dummy cut off
  from the ring, a Cx plate away from the centre gap, more than four bottom nets in a column)
  stops ``make layout`` with the reason.
* The two X lines above the ring carry each side's own X on the upper line and the other X on
  the lower line, with a TopMetal1 VSS line between them. They change lines at the centre, each
  down a TopMetal2 riser from its crossing wire. VSS shields beside the crossings run on up to
  the input pair's top gate track.
* The bottom-plate corridors each lie between two Metal3 VSS lines under a Metal5 plane, and both
  nets of a pair run their tracks down to the pair's lower corridor. Cf8 and Cf32 have corridors
  of their own. The static range lines (rng, sel32 and their bars) lie next to the corridors and
  the p1e pair beyond them. A track that passes a Cf32 unit stays under its Metal5, so the X
  plate and its strap see no Y or F8 wire there.
* S2 is two half-size switches, one in each switch column, and the four switches of each
  feedback group sit at the foot of each column. Each column has its own substrate tie ring,
  closed in diffusion.
* The input pair is two rows of ten 10u/0.5u fingers, ``DABBABAABD`` over its P/N swap. XN gates
  meet below each row and XP gates above it, so each X has one outer and one middle track. The
  sources and both cascode rows are ABBA with end dummies, and the sinks form a 3 x 4 block in
  which the two vbn halves share a centroid, as do the two CMC halves. Every dummy has gate,
  source and drain on one net, so LVS drops it. The OTA's tie ring is closed in diffusion.

``signoff run signoff/pga_core.toml --only drc,lvs,pex`` passes: no DRC marker, LVS matches,
and Magic extracts 236 MOS (each gate stripe is its own device) and 60 cap_cmim.
``scripts/layout_rules.py`` finds the largest N+ distance to a substrate tie at 15.2 um (LU.b,
20 um) and no wide-metal space under its limit.

``make pn-table`` writes the balance of the extracted core to ``doc/pn_table.rst``
(``doc/pn_table_before.rst`` holds that of d4413e8). XN and XP now differ by 0.08 fF in total
and by less than 0.01 fF to every clock net. On the extracted core at tt without mismatch
(wave bench of 534ee2f, zero-input samples of cycles 16 to 19), the settled offset is -0.40 to
-0.48 uV at gain 8 and -0.39 to -0.41 uV at gain 2, against 22 and 37 uV on the first-cycle
dcgain read of d4413e8.

.. include:: pn_table.rst


Gain 32
-------

G32 high selects gain 32 whatever RANGE is. clkgen takes G32 with RANGE at the rising edge of p1
through a second master-slave latch of the same form, and decodes the two slaves into the core's
static lines: ``rng`` (RANGE and not G32) joins Cx, and ``sel32`` joins Cf32 and parks Cf8.

=====  ==========================  ====================
gain   feedback                    parked on vcm
=====  ==========================  ====================
8      Cf8 (250 fF)                Cx, Cf32
2      Cf8 + Cx (1 pF)             Cf32
32     Cf32 (62.5 fF)              Cf8, Cx
=====  ==========================  ====================

* Cf8 stays the 250 fF unit of Cin's size, so gains 8 and 2 keep one unit size throughout and
  the small unit's extraction excess (D2) does not reach them. Only Cf32 is a small unit.
* Cf8 and Cf32 are switched at their bottom plates, on the Y side, and Cx at its top plate as
  before. A parked bottom-plate group hangs on X as a capacitor to vcm. It carries no charge a
  cycle, since X returns to its auto-zero level in p2, and X gains no switch junction or leakage.
  The cost is beta: at gain 32 the parked Cf8 adds 250 fF on X, so beta is about 0.023 instead
  of 0.025, and at gain 8 the parked Cf32 takes beta from 0.091 to 0.089. The architecture
  placed the series switches on X. We moved them to the bottom plates for the clean X node and
  because the drawing then keeps every top plate of Cin, Cf8 and Cf32 on the X buses.
* The Cf8 switch (4u/8u, about 0.75 kOhm) is in series with S5 in p2. With 250 fF it is a
  0.2 ns pole, far above the p2 loop's crossover, and pm_autozero and pm_cmfb moved by less
  than 1.5 deg at gain 8 (loops, schematic, tt). The other switches are 1u/2u. All of them move
  only at a range change, inside p1.

Cf32 is sized on its extracted capacitance. The kit model gives 62.5 fF at 6.40 um, but the
extracted Cf32 group at gain 32 carries 0.76 fF more than its unit: X to its own F32 bottom-plate
net, X to its own Y and OUT, less X to the other side's Y (the two sides move in opposite
directions in p2). At gain 32 each fF of that excess costs about 1.6 % of gain, so Cf32 is drawn
at 6.38 x 6.375 um (``SMALL_UM`` in ``scripts/gen_cap_array.py``), one grid step apart, where one
step moves G32 by 0.077 %. ``make pn-table`` prints the gain of each range from the extracted
netlist with each cap_cmim at its kit-model value, the Cf32 group, and the same gains from the
model bench's charge balance of both sides (``extracted_gains`` in ``scripts/model_bench.py``),
which agree to the fourth decimal. These tables close ``doc/pn_table.rst`` above.

A coupling to the other side's net is subtracted, and at gain 2 the summing node is X with Z,
whose added feedback is Cx from Z to Y. Taking the plan's own-side coupling alone gives G32 =
31.699 on this core. The difference between the extracted and the schematic dcgain gain error
(tt, no mismatch, 6c43667) confirms the rule:

=====  ===================  ========================  ======================
range  dcgain, extracted     predicted, own less       predicted, own side
       minus schematic       other side                only
=====  ===================  ========================  ======================
G8     -0.108 %             -0.128 %                  -0.26 %
G2     -0.037 %             -0.040 %                  -0.11 %
G32    -0.715 %             -0.791 %                  -1.74 %
=====  ===================  ========================  ======================

On the same reading, G8 is 7.9898 and G2 1.9992, -0.085 % and -0.080 % against the core
before gain 32 (f0382a4). X couples about 0.2 fF more to its own Cf8 through the F8 net, and Z
about 0.6 fF more to its own Y, since the Cx drops now pass the Cf8 and Cf32 rows.

The mismatch rows of gain 32 run in CI at ff_hot alone. ``make sweep-modes`` ran them with 20
samples at every corner on a06eda8, the circuit and drawing of this revision
(``doc/sweep_modes.rst``): gain error -0.52 % at tt, -0.38 % at ss_cold, -0.40 % at ss_hot and
-0.70 % at ff_hot, offset -36.9, -30.2, -29.6 and -48.8 uV. ff_hot takes the largest share of
both limits because the nominal gain error is largest there: -0.354 % without mismatch, against
-0.174 % at tt and -0.028 and -0.049 % at the slow corners (``gain_nominal_g32``, ``.ci/run`` of
9f37895), and the mismatch spread, about 0.35 % at every corner, adds to it. The nominal error
follows the process corner more than the temperature (tt at 27 C lies between ss_hot and
ff_hot), and its cause has not been taken apart further.


Measurement instants
--------------------

The input is read 2 ns before p1e falls through 95 % of the supply, and the output 2 ns before
P2E does, so S3's kick on the pins and the next sampler's turn-off on the output stay out of the
figures. The value that the next sampler holds is printed beside them (``held_gain_err_pct``,
``held_err_pct_fs``). Figures that moved (dcgain, tt, schematic, no mismatch):

==========================  ===========  ==========
figure                      before       after
==========================  ===========  ==========
vos_uv, gain 8              20.8         1.19
vos_uv, gain 2              21.7         1.19
gain_err_pct, gain 8        +0.0045      -0.066
gain_err_pct, gain 2        +0.054       -0.015
==========================  ===========  ==========

dcgain now starts from its settled state and reads 0, +FS and -FS in its first three cycles
instead of after two settling cycles. Over the nominal run and four mismatch samples at ss_cold
(schematic, both gains) the three-cycle record gives the gain error within 0.002 % and the offset
within 1 uV of the five-cycle one.

Settled start
-------------

The charge on CMC sets the output CM. CMC is an island of Cc, the OTA's CMC gates and, in p2,
Cs. The OTA's CM gain holds CMC itself close to its balance point, so the output CM follows
whatever charge the island starts with. The transient decks used to hold CMC at vbcm + 9 mV
with the outputs at vcm. The output CM then started 25 to 38 mV from its settled value and
closed a third of the gap each cycle, and dcgain read its offset on the first cycle.

``BCMC`` in ``benches/source.sp`` now holds CMC at vbcm in the operating point, and through the
first microsecond of p1 it holds the Castello relation CMC - vbcm = output CM - vcm +
cmcshift. The OTA moves the output CM to where the settled CMFB keeps it, and then the source
carries no current. The relation is not held in the operating point itself, because Newton's
method then failed at ss_hot. cmcshift is the relation at the end of a settled p1 on the
extracted core. It comes from the switch charge and from the output CM moving between the
phases, so it follows the supply. The deck uses -13.7 mV - 12.0 mV/V x (vdd - 3.3 V), fitted
on the core before the balance work. ``make settled-check`` prints the relation from the wave
record, and on the balanced core it reads -9.9 to -10.4 mV at 3.0 V, -13.5 to -13.7 mV at
3.3 V and -16.9 to -17.3 mV at 3.6 V in both ranges, within 0.4 mV of the line.

The settled output CM was 7.5 to 10.2 mV above vcm (extracted, d4413e8, 20-cycle zero-input
runs of dcgain outside CI). On that core the extracted netlist turned output CM into about
1.8 uV of input-referred offset a mV, so most
of its settled offset of -22 uV at tt was CM. The vbcm diode of bias_casc is now 3 % narrower
(2.9u), which raises vbcm by about 9 mV and puts the settled output CM within 3.5 mV of vcm at
every corner.

dcgain prints ``cm_drift_mv``, the largest minus the smallest output CM over its samples, and
the project row ``dcgain_cm_drift`` holds it at 1.0 mV in both ranges at every corner. Under
mismatch the switch charge of the minimum CMFB switches varies, so the start is not exactly
settled there. In the ``.ci/run`` of d1503b3 the 160 mismatch samples of dcgain drift by up to
2.03 mV (ss_cold, gain 2, sample 10), and 28 of them by more than 1 mV. No row judges them.
By the conversion measured on the core before the balance work (about 1.8 uV a mV) that is at
most about 4 uV on one sample's offset, against 56.6 uV for the row. The start costs no iterations
(63,565 at 55c6606 against 64,294 at d4413e8 for the eight nominal dcgain runs, extracted).

``make settled-check`` compares dcgain's nominal offset with the mean of the wave record's
zero-input samples (cycles 16 to 19), which are read after 16 cycles of running. The records of
the ``.ci/run`` of d1503b3 (balanced core, extracted, no mismatch), read with
``python3 scripts/settled_check.py build/signoff/saicds_pga/spec --corners
tt,ss_cold,ss_hot,ff_hot`` in that clone, give:

=======  ====  =============  ===========  ==========  ============  ============
corner   gain  dcgain vos uV  wave vos uV  difference  dcgain CM mV  CMC shift mV
=======  ====  =============  ===========  ==========  ============  ============
tt       8     -0.96          -1.01        +0.04       -1.28         -13.66
tt       2     -1.27          -1.35        +0.08       -1.72         -13.53
ss_cold  8     -0.57          -0.58        +0.01       +0.61         -10.40
ss_cold  2     -0.79          -0.83        +0.04       -0.02         -10.36
ss_hot   8     -1.16          -1.19        +0.03       -3.03         -9.98
ss_hot   2     -1.58          -1.56        -0.01       -3.76         -9.91
ff_hot   8     -2.69          -2.69        -0.01       -3.35         -17.34
ff_hot   2     -2.88          -2.97        +0.09       -3.53         -16.93
=======  ====  =============  ===========  ==========  ============  ============

``make settled-check SETTLED_JOBS=8`` run on its own at dd6451f (the circuit and benches of
d1503b3, 7.3 minutes of wall time, 56 CPU-minutes) gives the same figures to the last digit.
dcgain agrees with the settled samples within 0.09 uV (3 uV asked), and the settled offset
without mismatch lies between -3.0 and -0.6 uV in both ranges at every corner (5 uV asked).
The worst ``cm_drift_mv`` of that run is 0.56 mV (ss_cold, gain 2).

The same script on the records of the ``.ci/run`` of 9f37895 (gain 32 in, the script reads
gains 8 and 2) gives differences of -0.14 to +0.14 uV (largest at ff_hot, gain 2) and dcgain
offsets of -2.50 to -0.53 uV. In that run ``dcgain_cm_drift`` is worst at 0.59 mV (ss_cold,
gain 32), and the mismatch samples drift by up to 2.54 mV (ss_cold, gain 2, sample 10).

Model
-----

``model/saicds_pga.sv`` gives one output sample a clock. The static output v solves
``v (1 + 1/(A(v) beta)) = G vin`` with the large-signal gain ``A(v) = v / e(v)``, where e(v) is
the integral of dv/A from 0 to v over the OTA's incremental gain. That is
``v + e(v)/beta = G vin``, whose left side rises with v, so the model finds the root by bisection
between 0 and G vin and its transfer is monotonic for any table. A is taken as log-linear
between the points of its table and constant beyond them. The sample is then
``vout = v (1 - exp(-t2/tau)) + G vos``, held between the clip levels. t2 is the model's own
p2 (falling to rising CLK) less a dead time, so a faster clock settles less.

The model bench (``scripts/model_bench.py``) makes the parameters at each corner:

* G and beta from the extracted core. For each side, a capacitance from X to its own A counts
  in Cin and one to the other A against it, and likewise for its own and the other output in
  Cf. When S2 joins the A nodes they share charge, so AP moves by vin C_AN / (C_AP + C_AN) and
  AN by vin C_AP / (C_AP + C_AN), and G weighs each side's Cin/Cf by the other side's share,
  with every extracted capacitance on A. A net that reaches no port, device or node of the
  network (a plate left floating) is folded into its neighbours as a series capacitance.
* A(vout) from a DC sweep of ``spice/ota_fc.sp`` with bias_casc (schematic), 0.1 V apart up to
  0.15 V below vdd, with ota_fc's transistors in the core's own ``pre_layout`` (0 on the drawn
  core, whose extraction holds their wiring). The same sweep gives the OTA's own feedback
  capacitance from each X to its output and the swing of each inner net that the extracted
  core couples to X, and such a capacitance counts in Cf by the share of the output that its
  net follows (design failures).
* vos, tau, the dead time and the clip from one 43-cycle record of the extracted core
  (``benches/model_step.sp``). Fourteen zeros let the output CM settle from the start, and the
  bench fails if it moves by more than 1 mV over the last four. vos is read on the last zero of
  each range. tau is fitted to the p2 of the first +FS sample, the dead time is the part of
  CLK's low phase before the output is read, and the clip is the output at 4 times full scale.
  Gain 32 has its own vos, tau, clip and A table (``vos32``, ``tau32``, ``clip_high32``,
  ``a32``): at beta 0.023 the p2 loop is four times slower than at gain 8 (tau 141 ns against
  34 ns at tt), and a cycle costs about 5 s, so its part of the record has one zero, the four
  in-range levels and only the outer over-range level.

The model then runs on the record's own sampled inputs, and the bench prints the largest
difference from the transistors over the in-range samples (0.5 and 1 times full scale) and the
over-range samples (1.5 and 2 times), both signs and all three ranges, in % of 2.0 Vppd. The rows
``model_inrange`` (0.05 %) and ``model_overrange`` (2 %) hold them at every corner. The model's
own gain (G, beta and A only) is the ``model_own`` bench, a few seconds a corner, which the gain
fault's model entry runs.

Results of the ``.ci/run`` of 9f37895 (model bench at every corner, model against the
extracted core with gain 32):

=========  ========  ==========  ==========  ==========  ===========  ========  =================
corner     in-range  over-range  gain g8     gain g32    THD          vos g8    clip
=========  ========  ==========  ==========  ==========  ===========  ========  =================
tt         0.0012 %  0.023 %     +0.0002 %   +0.0015 %   -111.2 dB    -0.9 uV   +3.153 / -3.150 V
ss_cold    0.0008 %  0.146 %     +0.0004 %   +0.0011 %   -109.4 dB    -0.5 uV   +2.888 / -2.894 V
ss_hot     0.0034 %  0.571 %     +0.0002 %   +0.0029 %   -105.0 dB    -1.1 uV   +2.853 / -2.857 V
ff_hot     0.0014 %  0.014 %     +0.0002 %   +0.0018 %   -111.3 dB    -2.4 uV   +3.344 / -3.341 V
=========  ========  ==========  ==========  ==========  ===========  ========  =================

The gain columns are model against transistors (at gain 2 within 0.0008 %). At tt, G is
7.9861, 1.9989 and 31.9446, beta 0.0938, 0.2878 and 0.0234, tau 34.2 ns (141.5 ns at gain 32)
and the dead time 24.2 ns. The largest in-range and over-range differences are at gain 32 at
every corner: over range at ss_hot, 0.571 % of FS at gain 32 against 0.183 % at gain 8 and
0.051 % at gain 2, within the 2 % limit.

The THD of the 1.04 kHz tone at 2.0 Vppd was -100.1 dB with the incremental A (d6f7a52). With one
Cin unit left off X (the gain fault, on a copy, model bench of 52bc0c2 at tt on the core before
the balance work), the charge balance gives G8 = 7.458 against 7.451 for the transistors (7.489
from the mean of the two sides), and ``model_own_gain_g8`` reads 7.455 to 7.457 at the four
corners.

The record stopped with "timestep too small" at IREF while the output slewed to a negative
gain-2 over-range level, once under KLU on the clean core at tt and once under Sparse 1.3 with
the gain fault, before the clkgen load caps (see the NaN stops with slow clock edges). The
bench keeps Sparse 1.3, and in the ``.ci/run`` of d1503b3 it ran through at every corner.

Simulation cost
---------------

The budget is 200 CPU-minutes of simulation for a whole ``.ci/run`` with gain 32 in. Every deck
ends with ngspice's ``rusage``, and ``scripts/sim_cost.py`` sums the elapsed time of each run
folder, bench by bench, with the model bench's own CPU time from its log, and the Newton
iterations of the ngspice runs, which do not depend on the host. ``make signoff`` prints that
table after the pending list, so every ``.ci/run`` log carries it. Each ngspice run is one
thread, so its elapsed time is its CPU time when the machine is not oversubscribed. The runs of
a whole CI on 8 cores share the machine, so their sum includes the slowdown of a loaded machine.

The ``.ci/run`` of 9f37895 on a clean clone (8 cores, empty HOME, 2,277 s of wall time, SIGNOFF
PASS on both configurations, no run stopped) spent **258.9 CPU-minutes**, over the budget of
200. Its run-count table, from ``python3 scripts/sim_cost.py build/signoff/saicds_pga
build/signoff/pga_core`` in that clone, beside the runs of d1503b3 (the two ranges alone, on an
earlier host):

==============================  =================================================  ====  =========  =======  ==========  ===========
bench                           what runs                                          runs  9f37895    s a run  iterations  d1503b3
                                                                                         min                             min (runs)
==============================  =================================================  ====  =========  =======  ==========  ===========
wave                            100 cycles, 4 corners, gains 8, 2 and 32           12    120.7      604      3,159,662   54.7 (8)
dcgain                          20 mismatch samples and nominal, 4 corners,        200   70.4       21.1     1,671,550   37.7 (176)
                                gains 8 and 2; gain 32 nominal at 4 corners and
                                20 samples at ff_hot; 100 ns edges, gains 8 and 2
model                           one record in three ranges, 4 corners              4     20.9       314      (own)       11.3 (4)
startup                         4 corners                                          4     13.6       204      292,761     9.0 (4)
userbench                       4 corners                                          4     7.6        115      199,632     5.6 (4)
settle                          4 corners, gains 8 and 32                          8     7.5        56       98,971      2.3 (4)
rangestep                       14 cycles, 4 corners                               4     5.9        89       155,731     3.4 (4)
clkgen                          4 corners                                          4     1.5        22       110,490     0.9 (4)
supply                          tt                                                 1     1.4        82       30,553      0.8 (1)
loops                           4 corners, three gains                             12    1.4        6.8      39,351      0.4 (8)
noise                           4 corners, gains 8 and 32                          8     1.0        7.8      15,902      0.3 (4)
model_own                       4 corners                                          4     0.6        8.8      (own)       0.3 (4)
ota                             4 corners, three output levels                     12    0.1        0.3      6,944       0.0 (12)
dcgain, three faults            4 corners each                                     12    4.4        22.0     98,193      1.4 (8)
model_own, gain fault           4 corners                                          4     0.7        9.8      (own)       0.2 (4)
dcgain, pga_core.toml           4 corners                                          4     1.2        18.7     32,871      0.8 (4)
total                                                                              301   258.9               5,912,611   129.0
==============================  =================================================  ====  =========  =======  ==========  ===========

The later whole runs of the same circuit with records and docs changed only did the same work
(5,912,611 Newton iterations each) and summed 252.0 minutes (9cf5c7d, 2,202 s of wall time)
and 229.9 minutes (762cfe6, 2,019 s: wave 110.4 in 12 runs, dcgain 58.4 in 200, the rest printed bench by
bench at the end of its log), both over the budget.

The circuit costs no more Newton iterations a cycle than before gain 32: a dcgain run takes
8,358 on average against 8,208 in the run of d1503b3 (1,444,608 over its 176 runs). What grew is
the number of runs (gain 32 adds 4 wave records, 24 dcgain runs, a part of the model record and
the settle, loops and noise runs) and the time of an iteration: 2.53 ms in a dcgain run of
9f37895 against 1.57 ms in that of d1503b3. The core gained a few switches, so most of that
factor of 1.6 is the host: the whole runs of one unchanged revision summed 124.8 to 176.6
minutes on different hosts (below). At 1.57 ms an iteration the run of 9f37895 would have
taken about 160 minutes. Of a run's analysis time, 84 % is the evaluation of the devices
(``Transient load time`` 15.3 of 17.8 s in dcgain at tt, 534 of 620 s in wave at tt), so the
cost of an iteration follows the number of MOS (the extracted core with 193, clkgen, bias_casc
and the bench's output samplers), and the cost of a cycle follows the time points that the
switching of clkgen and the core takes: about 530 accepted points and 2,600 iterations a cycle,
86 % of them within 10 ns before and 40 ns after a CLK edge (dcgain at tt, gain 8), and a
rejected point for every three accepted. The budget stays open in ``signoff/pending`` (``ci_cost``) with the three attempts
below, each measured in copies of the run folders of the ``.ci/run`` of 9f37895 unless another
run is named:

1. **A cheaper clkgen** (delay3 slow in its PMOS alone, the gap stages slow only as they fall):
   7,368 iterations against 8,213 in dcgain at tt, gain 8 (-10 %), figures unchanged within
   0.03 uV and 0.001 %. The model record at tt then stopped with "timestep too small" in the
   whole run of e533b0d (design failures), and clkgen went back to its stages of f447080.
2. **Looser truncation.** dcgain at tt, gain 8 took 7,553 iterations with trtol 10 (default
   7), 7,013 with trtol 14, 6,059 with trtol 28 and 6,912 with reltol 2e-4, its offset within
   0.25 uV and its gain within 0.0001 % of the CI figures. But the plain testbench stopped with
   "timestep too small" (the Newton divergence of the NaN stops below): trtol 14 at 3.04 us at
   tt and at 47.0 us at ss_cold, trtol 20 at 7.04 us at tt, reltol 2e-4 at 1.04 us at tt.
   trtol 10 ran through at tt and ff_hot and saved 5.4 % and 3.4 % of the userbench's
   iterations (46,770 against 49,440 and 48,182 against 49,874), too little to take that risk.
3. **Plain CLK edges.** The benches cut each CLK edge into ten breakpointed segments. A plain
   5 ns edge took 8,088 iterations against 8,213 (-1.5 %), so the breakpoints are not where the
   points go. maxord 3 and itl4 5 or 20 changed no point (8,213 iterations each): the rejected
   points fail the truncation test, not Newton.

The levers left are in the circuit: fewer devices a time point (clkgen's stages and their
load caps) and fewer points a cycle (the order in which clkgen's nodes switch), each of which
must also keep the plain testbench running through.

Earlier runs
~~~~~~~~~~~~

The budget was 150 CPU-minutes for the two ranges, and the ``.ci/run`` of d1503b3 met it with
129.0 minutes (table below).

The whole ``.ci/run`` of fe6b525 on a clean clone (8 cores, empty HOME, both configurations,
1,180 s of wall time, SIGNOFF PASS on both) and that of abcfdc3 (the same code with these notes,
1,131 s, SIGNOFF PASS on both) give, from ``python3 scripts/sim_cost.py build/signoff/saicds_pga
build/signoff/pga_core`` in each clone (extracted core, no run stopped), beside the same table
of the run of bdf3d5b, the revision before:

==============================  ====  ===========  =======  ===========  =======  ===========
bench                           runs  bdf3d5b min  s a run  fe6b525 min  s a run  abcfdc3 min
==============================  ====  ===========  =======  ===========  =======  ===========
wave                            8     133.4        1001     61.7         463      59.7
dcgain                          176   80.1         28.0     47.9         16.3     44.0
startup                         4     17.2         257      9.9          149      9.8
rangestep                       4     7.2          108      3.9          58       3.8
model                           4     5.1          77       3.3          49       2.9
model, gain fault               4     5.3          80       3.1          47       3.7
settle                          4     5.4          81       2.8          41       2.6
clkgen                          4     1.3          19.4     1.0          15.7     1.1
dcgain, gain fault              4     1.8          27.2     1.0          14.5     1.2
dcgain, offset fault            4     1.9          28.0     0.9          13.9     1.2
supply                          1     1.7          100      0.9          51       0.7
loops                           8     0.5          4.1      0.7          5.2      0.6
noise                           4     0.4          5.7      0.5          6.8      0.5
ota                             12    0.1          0.4      0.1          0.3      0.1
dcgain, pga_core.toml           4     2.4          36.0     1.3          19.7     0.9
total                           251   263.8                 138.9                 132.7
==============================  ====  ===========  =======  ===========  =======  ===========

The whole ``.ci/run`` of d1503b3 on a clean clone (8 cores, empty HOME, 1,058 s of wall time,
SIGNOFF PASS on both configurations, no run stopped) adds the settled start, the balanced core,
the model's transistor record, ``model_own``, ``userbench`` and the clkgen load caps. The same
command in that clone gives, beside fe6b525:

==============================  ====  ===========  =======  ===========  =======
bench                           runs  fe6b525 min  s a run  d1503b3 min  s a run
==============================  ====  ===========  =======  ===========  =======
wave                            8     61.7         463      54.7         410
dcgain                          176   47.9         16.3     37.7         12.8
model                           4     3.3          49       11.3         170
startup                         4     9.9          149      9.0          135
userbench                       4     (new)                 5.6          84
rangestep                       4     3.9          58       3.4          51
settle                          4     2.8          41       2.3          35
clkgen                          4     1.0          15.7     0.9          13.0
supply                          1     0.9          51       0.8          48
dcgain, offset fault            4     0.9          13.9     0.7          10.5
dcgain, gain fault              4     1.0          14.5     0.7          10.2
loops                           8     0.7          5.2      0.4          2.9
noise                           4     0.5          6.8      0.3          3.9
model_own                       4     (new)                 0.3          3.9
model_own, gain fault           4     3.1 (model)  47       0.2          3.5
ota                             12    0.1          0.3      0.0          0.2
dcgain, pga_core.toml           4     1.3          19.7     0.8          11.6
total                                 138.9                 129.0
==============================  ====  ===========  =======  ===========  =======

The later whole runs of the same circuit, with docs, comments and the pending list changed only,
did the same work (1,444,608 Newton iterations over the dcgain runs, and signoff's table
identical) and summed 124.8 minutes (ef145dc, 1,020 s of wall time), 176.6 minutes (b830de4,
1,457 s, on a host that ran about half as fast, dcgain's analysis time 67.0 minutes against
35.8) and 133.5 minutes (b830de4 again, 1,086 s, wave 57.7, dcgain 38.2, startup 11.0, model
9.8, userbench 5.7, the rest 10.3). The sum measures the host as much as the circuit.

The model bench's transistor record (34 cycles in both ranges) costs about 2 minutes a corner,
and the gain fault's model entry now runs the few-second ``model_own`` instead of the whole
bench. The first whole run of the same code before the last clkgen caps (07f2db6) took 123.7
minutes with two runs stopped early. Elapsed times depend on the load of the machine, so the
drop of dcgain and wave against fe6b525 is partly the machine, not the circuit (the NaN-stop
work measured the clkgen caps at +2 to +3 % of time points on dcgain).

bdf3d5b had 172 dcgain runs (the slow-edge row at gain 2 is new) and 104 cycles of wave. A
wave cycle now costs 4.6 s at that load, against 9.6 s. The changes, each measured on dcgain at
tt, gain 8, extracted core, no mismatch, in copies of the run folder of ``signoff sim
signoff/saicds_pga.toml dcgain --corner tt --samples 0`` with little else on the machine
(Newton iterations are exact; elapsed times on this machine vary by about 15 % from run to run):

* **No first run for CMC.** Each deck found CMC's start value from vbcm in a short first
  transient, then reset and parsed the circuit again: 4.2 s of fixed cost a run, 12 minutes over
  a whole CI. A source that holds CMC in the operating point and carries no current after the
  start (``BCMC`` in ``benches/source.sp``, now the settled start) leaves 1.3 s.
* **100 ns steps where the circuit is still.** Away from the clock edges a cycle was 190 steps
  at the 20 ns limit. The CLK edges are now ten breakpointed segments, which costs a few points
  at each edge, and the decks allow 100 ns steps; start-up keeps 20 ns while its supply ramps.
  With the first item, 13,183 iterations become 12,684.
* **chgtol 0.1 fC.** Most of a cycle's points sit in the 30 ns after each CLK edge, where
  clkgen's nodes of a few fF switch one after another, and their truncation test was held at
  the default charge floor of 0.01 fC. At 0.1 fC a run takes 7,655 iterations; at 1 fC the
  offset moved by 17 uV, so the floor stays at 0.1 fC.
* **pivrel 0.1** costs no points (7,685 iterations) and ends the NaN stops (design failures).
* **KLU** in place of Sparse 1.3 for the transients: 15.4 and 17.7 s in two runs against 20.7
  and 20.4 s, the same 7,670 to 7,685 iterations. The small-signal decks and the model bench's
  own records keep Sparse 1.3 (design failures).
* **wave over 100 cycles**, the number its row needs, not 104.

Figures before and after, worst over the corners, from the whole CI runs of bdf3d5b and
fe6b525. The transient rows are extracted (the core as Magic extracts it, bias_casc and clkgen
schematic), the model rows model against extracted, and the clkgen rows schematic:

=========================  ===================  ===================
row                        bdf3d5b              fe6b525
=========================  ===================  ===================
gain_error_g8              -0.36609 % ff_hot    -0.36601 % ff_hot
gain_error_g2              -0.27252 % ff_hot    -0.27240 % ff_hot
offset_g8                  91.797 uV ff_hot     91.382 uV ff_hot
settling_g8                0.0033 % tt          0.0058 % ss_cold
supply_current             0.15774 mA           0.15775 mA
model_gain_g8              +0.0018 % ss_cold    +0.0025 % ss_cold
model_gain_g2              -0.0027 % ff_hot     -0.0009 % ff_hot
thd_model                  -93.7 dB ss_hot      -93.67 dB ss_hot
function_tt                0.17554 % tt         0.17422 % tt
function                   0.19506 % ff_hot     0.19511 % ff_hot
startup                    22.999 us ss_hot     22.999 us ss_hot
rangestep                  0.08418 % ff_hot     0.08358 % ff_hot
offset_nominal_g8          33.739 uV ff_hot     33.745 uV ff_hot
gain_nominal_g8            -0.16322 % ff_hot    -0.16298 % ff_hot
slow_clk_gain_g8           -0.16331 % ff_hot    -0.16336 % ff_hot
slow_clk_offset_g8         33.720 uV ff_hot     33.788 uV ff_hot
first_sample_cm            22.598 mV ff_hot     22.622 mV ff_hot
clk_nonoverlap_min         7.754 ns ss_cold     7.736 ns ss_cold
clk_p1e_lead               5.926 ns ss_cold     5.890 ns ss_cold
=========================  ===================  ===================

The small-signal rows (phase margins, noise, OTA gain) run the same decks under the same
tolerances as before and print the same figures. The settling figure is the difference of two
records at the fifth significant digit, and it sits at the solver's resolution: the settle deck
at ss_cold gives 0.0008 % with the old settings, 0.0045 % when only pivrel 0.1 is added, 0.0010 %
with KLU at the old step and charge floor, and 0.0058 % with every new setting (copies of the CI
run folder). The row's limit is 0.05 %, nine times the largest of these.

Earlier attempts, recorded in the revision before (dcgain at tt, gain 8, iterations; stops in
whole runs), each of which stopped runs with NaN solutions before pivrel 0.1:

===============================================  ==========  ===========  ============  ==========
settings                                         iterations  gain_err %   vos_uv        stops
===============================================  ==========  ===========  ============  ==========
NAND clkgen, step limit 20 ns, reltol 1e-4       13,183      -0.1520      24.4          none
NOR clkgen with ramp delays, as above            8,961       -0.1521      29.5          1 of 8 wave
NOR clkgen, step limit 100 ns                    8,312       -0.1521      29.5          12 of 217
NOR clkgen, step limit 100 ns, reltol 3e-4       6,691       -0.1521      28.7          settle at tt
this revision (see above)                        7,685       -0.1519      22.2          none in CI
===============================================  ==========  ===========  ============  ==========

The NOR clkgen is not in this revision: the NAND design with chgtol 0.1 fC takes fewer points
than the NOR design did at the default floor. Before pivrel 0.1 was set, ``signoff sim
signoff/saicds_pga.toml dcgain`` at every corner with its samples stopped in 2 of 172 runs
(chgtol 0.1 fC, 20 ns steps). With pivrel 0.1, neither a whole ``signoff run --only spec`` of
the working tree nor the CI run of fe6b525 stopped anywhere.
