saicds_pga datasheet
====================

saicds_pga is an auto-zeroed, fully differential switched-capacitor programmable-gain amplifier
for the readout path of a MEMS accelerometer, on IHP SG13G2 with sg13_hv MOS only. It samples
the input on the bottom plates of 2 pF input capacitors while the OTA sits in unity feedback, so
the OTA offset is stored and cancelled (correlated double sampling), and transfers the charge
onto the feedback capacitors in the second phase. Pin RANGE selects gain 8 or gain 2, and pin G32
selects gain 32 whatever RANGE is. It runs at 250 kS/s with a 2.0 Vppd full-scale output and needs
no trim.

Pins
----

=========== ========= ================================================================================
pin         direction function
=========== ========= ================================================================================
VDD, VSS    supply    3.0 to 3.6 V
INP, INN    input     differential input, sampled in p1
OUTP, OUTN  output    differential output, valid at the end of p2, 1 pF a side
CLK         input     250 kHz, high selects p1
RANGE       input     low selects gain 8, high gain 2, taken at the rising edge of p1
G32         input     high selects gain 32 whatever RANGE is, taken with RANGE at the rising edge of p1
IREF        input     10 uA reference current into the IP
P2E         output    early p2 for the next sampler, at most 200 fF
=========== ========= ================================================================================

Ranges
------

===== ===== ===== ================== ========================================
gain  RANGE G32   full-scale input   feedback (other groups parked on vcm)
===== ===== ===== ================== ========================================
8     low   low   250 mVppd          Cf8, 250 fF
2     high  low   1.0 Vppd           Cf8 and Cx, 1 pF
32    any   high  62.5 mVppd         Cf32, 62.5 fF
===== ===== ===== ================== ========================================

clkgen latches RANGE and G32 at the rising edge of CLK (the start of p1). A change takes effect
from the sample that begins at the next rising edge, and the sample in progress keeps its range,
whenever in the cycle the pin moves. Every sample after a change is within 0.29 % of full scale
of its latched gain (``rangestep``, a change once a cycle at five points of the cycle, worst at
ff_hot; extracted, ``.ci/run`` of 9f37895). An integrator who uses gains 8 and 2 alone ties G32 low.

Operating conditions
--------------------

============================= ====================================================
supply                        3.0 to 3.6 V
temperature                   -40 to 85 C
sample rate                   250 kS/s, CLK edges of 5 ns (100 ns checked at both gains, and as a plain pulse)
source                        2 kOhm a side from a charge amplifier with a 1 MHz pole
load                          1 pF a side (the next sampler's TGs)
full scale                    2.0 Vppd differential output
corners                       tt 3.3 V 27 C, ss 3.0 V -40 C, ss 3.0 V 85 C, ff 3.6 V 85 C
============================= ====================================================

Figures
-------

Every row of both sign-off configurations (``core_gain_error_g8`` is the core's own, in
``signoff/pga_core.toml``) with its limit and its worst figure over the corners.
The tag says where the figure comes from: the transistors with the core extracted by Magic
(extracted), the transistors with every block as its schematic (schematic), or the real-number
model (model). bias_casc and clkgen stay schematics in every run. Gain error and offset are
the absolute mean plus 3 sigma over 20 fixed-seed mismatch samples, read with the output CM
settled. Every figure comes from the whole ``.ci/run`` of 9f37895 on a clean clone, at the
corners above. The mismatch rows of gain 32 run at ff_hot, where the sweep of every corner
(``doc/sweep_modes.rst``, a06eda8, the same circuit, extracted) is worst: gain error -0.38 to -0.70 % and
offset -29.6 to -48.8 uV over the four corners.

=========================== ============================ ========== ========================== =======================
row                         limit                        worst      where                      tag
=========================== ============================ ========== ========================== =======================
gain_error_g8               within 1.0 %                 -0.354 %   ff_hot, 20 samples         extracted
gain_error_g2               within 1.0 %                 -0.148 %   ff_hot, 20 samples         extracted
gain_error_g32              within 1.0 %                 -0.700 %   ff_hot, 20 samples         extracted
offset_g8                   within 300 uV                -49.3 uV   ff_hot, 20 samples         extracted
offset_g8_stretch (stretch) within 100 uV                -49.3 uV   ff_hot, 20 samples         extracted
offset_g32                  within 300 uV                -48.8 uV   ff_hot, 20 samples         extracted
settling_g8                 at most 0.05 %               0.0062 %   ff_hot                     extracted
settling_g32                at most 0.05 %               0.025 %    ff_hot                     extracted
pm_autozero                 at least 60 deg              73.3 deg   ss_cold, gain 8            schematic
pm_autozero_g32             at least 60 deg              74.8 deg   ss_cold                    schematic
pm_cmfb                     at least 55 deg              85.5 deg   ss_cold, gain 2            schematic
pm_cmfb_g32                 at least 55 deg              86.9 deg   ss_cold                    schematic
noise_g8                    at most 180 uV rms           136 uV rms ff_hot                     schematic, estimate
noise_g32                   at most 180 uV rms           134 uV rms ff_hot                     schematic, estimate
supply_current              at most 0.3 mA               0.158 mA   tt                         extracted
model_gain_g8               within 0.2 %                 +0.0004 %  ss_cold                    model against extracted
model_gain_g2               within 0.2 %                 -0.0007 %  ss_hot                     model against extracted
model_gain_g32              within 0.2 %                 +0.0029 %  ss_hot                     model against extracted
thd_model (stretch)         at most -72 dB               -105.0 dB  ss_hot                     model
function_tt                 at most 1.25 % of FS         0.175 %    tt, gain 8                 extracted
function                    at most 1.25 % of FS         0.191 %    ff_hot, gain 8             extracted
function_g32                at most 1.25 % of FS         0.361 %    ff_hot                     extracted
startup                     at most 80 us                19.0 us    ss_hot, gain 8, 10 us ramp extracted
userbench                   at most 1.25 % of FS         0.191 %    ss_cold                    extracted
rangestep                   at most 1.25 % of FS         0.288 %    ff_hot                     extracted
model_own_gain_g8           7.92 to 8.08                 7.985      ff_hot                     model
model_own_gain_g2           1.98 to 2.02                 1.999      ff_hot                     model
model_own_gain_g32          31.68 to 32.32               31.887     ff_hot                     model
model_inrange               at most 0.05 % of FS         0.0034 %   ss_hot, gain 32            model against extracted
model_overrange             at most 2 % of FS            0.571 %    ss_hot, gain 32            model against extracted
offset_nominal_g8           within 300 uV                -2.4 uV    ff_hot                     extracted
offset_nominal_g32          within 300 uV                -2.4 uV    ff_hot                     extracted
gain_nominal_g8             within 1.0 %                 -0.189 %   ff_hot                     extracted
gain_nominal_g32            within 1.0 %                 -0.354 %   ff_hot                     extracted
core_gain_error_g8          within 1.0 %                 -0.189 %   ff_hot                     extracted
slow_clk_gain_g8            within 1.0 %                 -0.189 %   ff_hot, 100 ns edges       extracted
slow_clk_gain_g2            within 1.0 %                 -0.058 %   ff_hot, 100 ns edges       extracted
slow_clk_offset_g8          within 300 uV                -2.4 uV    ff_hot, 100 ns edges       extracted
first_sample_cm             at most 50 mV                3.8 mV     ss_hot, gain 2             extracted
dcgain_first_sample_cm      at most 50 mV                3.8 mV     ss_hot, gain 2             extracted
dcgain_cm_drift             at most 1.0 mV               0.59 mV    ss_cold, gain 32           extracted
loops_op_cm                 at most 30 mV                13.9 mV    ff_hot, gain 8             schematic
noise_op_cm                 at most 30 mV                14.9 mV    ff_hot                     schematic
ota_gain                    at least 80 dB               87.5 dB    ss_hot                     schematic
ota_gain_fs                 at least 74 dB               86.4 dB    ss_hot                     schematic
clk_nonoverlap_min          at least 5 ns                8.52 ns    ss_cold                    schematic
clk_nonoverlap_max          at most 40 ns                12.5 ns    ss_hot                     schematic
clk_p1e_lead                at least 3 ns                7.10 ns    ss_cold                    schematic
clk_p2e_lead                at least 3 ns                7.14 ns    ss_cold                    schematic
clk_current                 at most 10 uA                4.02 uA    ff_hot                     schematic
clk_range_latch             rng moves only as p1 rises   holds      every corner               schematic
clk_g32_latch               sel32 moves only as p1 rises holds      every corner               schematic
core_area                   reported                     78,776 um2 bounding box               extracted
=========================== ============================ ========== ========================== =======================

Start-up is timed from 90 % of a 10 us supply ramp until every later sample is within 0.1 % of
full scale of its settled value and the output CM within 50 mV of its own. Faster and slower
ramps take longer.

Noise is an estimate: ngspice has no periodic noise analysis, so the figure sums the .noise of
the two phase configurations and 2kT/C of the sampled charge (design notes).

Simulating the IP
-----------------

The IP simulates in ngspice with the kit's OSDI models (``.spiceinit`` of the kit) and this
options line, the one that every bench of ``signoff/saicds_pga.toml`` uses:

::

   .option method=gear reltol=1e-4 abstol=1e-11 rshunt=1e12 chgtol=1e-13 pivrel=0.1 noopiter

* ``noopiter`` is needed in a testbench without nodesets. The direct Newton solve of the
  operating point from all zeros returns NaN in the kit's MOS models, and the later methods start
  from that NaN. Gmin stepping alone finds the operating point in about a second.
* Gear integration and reltol 1e-4 keep the SC nodes accurate to well under 1 uV of offset.
  chgtol 0.1 fC saves about 40 % of the Newton iterations at no cost in accuracy.
* ngspice's default Sparse solver works. KLU is about a fifth faster on long transients, but it
  has no noise analysis, and with ``noopiter`` its operating point fails, so a testbench that
  uses it must give nodesets.

A plain pulse on CLK with edges up to 100 ns, supply ripple and an ideal 10 uA reference are
fine (``benches/userbench.sp``, project row ``userbench``). The operating point leaves the
outputs at a rail, so the first eight samples after time zero are not valid. The kit's MOS
models have no Newton limiting, and ngspice retries a failed time step from its last iterate,
so a Newton step that diverges to NaN stops the run with "timestep too small". clkgen loads the
fast inverters that follow its slow stages (the clock input, the delay line and the gap ramps),
so that ngspice takes short steps where they trip. A testbench that still stops should cut its
CLK edges into a few breakpointed segments, as the benches here do.

Plots
-----

The plots are made by ``scripts/plot_datasheet.py`` from the run folders of a ``signoff run`` or
of ``make datasheet`` at tt, and each caption names its run and its tag.

.. image:: datasheet_transfer.png

.. image:: datasheet_settling.png

.. image:: datasheet_loops.png

.. image:: datasheet_spectrum.png

.. image:: pga_core_layout.png

The spectrum is the model's, because a 4096-sample record on transistors would take longer than
CI allows. It comes from the model bench at tt with the parameters that bench measured.
