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
  units, so every mirror ratio is a whole number of units.
* The Castello CMFB uses Cc = 200 fF and Cs = 100 fF. CMC settles about 9 mV above vbcm (a
  10-cycle transient of pga_core at tt outside CI).
* clkgen is a NAND non-overlap generator with long-L delay inverters, 104 devices. Its gap is
  7.8 to 11.4 ns and the early phases lead by 5.9 ns or more across the four corners (clkgen
  bench, CI).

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
  because it more than doubled the run time of the wave record. rshunt stays.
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

Drawn core
----------

``layout/pga_core.py`` places the kit's PCells for ota_fc, cmfb_sc, every switch and cap_array,
and ``make layout`` writes ``build/gds/pga_core.gds``. The core is 213.6 x 336.2 um (71,812 um2)
and is mirrored about its vertical axis, P side on the left. ``layout/floorplan.py`` fixes the
boundary at y = 0 between the amplifier half above and the capacitor and switch half below, and
the x position, layer and width of every net that crosses it.

* The capacitor units sit on an 18 um pitch, placed from ``gen_cap_array.units()``, the table that
  also writes ``spice/cap_array.sp``. X stays on TopMetal1 (three short TopMetal2 jumpers where the
  checkerboard cannot be wired in one layer), bottom plates go down to Metal4 and Metal3 buses,
  and X has a VSS Metal5 plane under it and TopMetal1 VSS shields beside it where it leaves the
  array.
* The input pair is two rows of ten 10u/0.5u fingers in pairs, ``DABBABAABD`` over its mirror, so
  it is a common centroid in both directions. The four dummies have gate, source and drain on the
  tail, so LVS drops them. Sinks, sources and cascodes are interdigitated pairs inside one tie ring.
* The switches stand in two mirrored columns beside the array, each with its own ties.

``signoff run signoff/pga_core.toml --only drc,lvs,pex`` passes: no DRC marker, LVS matches,
and Magic extracts 192 MOS (against 97 in the schematic core, because each gate stripe is its
own device) and 52 cap_cmim. Our own ``scripts/layout_rules.py`` finds the largest N+ distance to
a substrate tie at 15.2 um (LU.b, 20 um) and no wide-metal space under its limit.

Coupling onto X from ``signoff extract signoff/pga_core.toml``, in fF:

=====  =====  =====  =====  =====  =====  =====  =====  =====  ========  =====
net    YP     YN     ZP     ZN     OUTP   OUTN   AP     AN     other X   VSS
=====  =====  =====  =====  =====  =====  =====  =====  =====  ========  =====
XN     1.204  0.041  1.572  0.748  0.229  0      11.51  2.782  21.89     66.0
XP     0.133  1.256  1.563  1.556  0      0.233  3.054  11.55  21.89     72.2
=====  =====  =====  =====  =====  =====  =====  =====  =====  ========  =====

Magic gives a lone cmim unit 0.944 fF between its top plate and its own bottom-plate margin, so
each X to its own Y carries 0.944 fF of the Cf unit itself. The layout adds about 0.26 to 0.31 fF
from X to its own Y and 0.23 fF from X to its own output (mostly at S3's terminals), which at
0.4 % a fF is about -0.2 % of gain at gain 8. Same-side X to A adds about 0.5 fF a Cin unit. On
the extracted core at tt without mismatch, dcgain reads -0.152 % gain error and 24 uV offset at
gain 8, and -0.132 % and 39 uV at gain 2 (``signoff sim signoff/saicds_pga.toml dcgain --corner tt
--samples 0``), against -0.066 % and 1.2 uV on the schematic. The offset comes from the layout's
asymmetries (S2 stands in the left column only, and the two X nodes differ by about 3 fF on the
amplifier side).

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

Simulation cost
---------------

The budget is 150 CPU-minutes of simulation for a whole ``.ci/run``, and this revision does not
meet it. The table gives each bench's runs and the sum of their wall times in the whole
``.ci/run`` of commit 5047e56 on a clean clone (extracted core, 8 cores, nothing else running,
load average near 8, so wall time stands close to CPU time). Wall time from the run folders, not
ngspice's ``rusage``, is what was recorded. The whole run took 1,820 s of wall time.

==========  ====  ===============  ===========
bench       runs  wall-sum, min    a run, s
==========  ====  ===============  ===========
wave        8     115.0            863
dcgain      168   81.5             29
startup     4     15.8             237
rangestep   4     6.8              101
settle      4     5.9              88
supply      1     1.6              95
clkgen      4     1.3              20
loops       8     0.6              4
noise       4     0.4              6
ota         12    0.1              0.4
total       217   229
==========  ====  ===============  ===========

``signoff/pga_core.toml`` adds four dcgain runs and its DRC, LVS and PEX (about a minute), and
each fault four more dcgain runs. A wave record costs 8.3 s a cycle on the extracted core at tt.
dcgain now runs three cycles instead of five (see above), which took 40 % off its share. The
clock generator still sets most time steps (the core with ideal phases runs near 1 s a cycle
against 6.5 s for the whole schematic circuit at tt). A clkgen built from two NOR gates with
ramp delays in place of the long-L inverter chains cut a five-cycle dcgain record at tt from
about 4,800 to 3,600 time points, but it was not finished and is not in this revision.
