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
settled. Every figure comes from the whole ``.ci/run`` of d1503b3 on a clean clone, at the
corners above.

=========================== ========================== ========== ==================== =======================
row                         limit                      worst      where                tag
=========================== ========================== ========== ==================== =======================
gain_error_g8               within 1.0 %               -0.303 %   ff_hot, 20 samples   extracted
gain_error_g2               within 1.0 %               +0.152 %   ff_hot, 20 samples   extracted
offset_g8                   within 300 uV              56.6 uV    ff_hot, 20 samples   extracted
offset_g8_stretch (stretch) within 100 uV              56.6 uV    ff_hot, 20 samples   extracted
settling_g8                 at most 0.05 %             0.0076 %   ff_hot               extracted
pm_autozero                 at least 60 deg            71.1 deg   ss_cold, gain 8      schematic
pm_cmfb                     at least 55 deg            85.1 deg   ss_cold, gain 2      schematic
noise_g8                    at most 180 uV rms         133 uV rms ff_hot               schematic, estimate
supply_current              at most 0.3 mA             0.158 mA   tt                   extracted
model_gain_g8               within 0.2 %               +0.017 %   ff_hot               model against extracted
model_gain_g2               within 0.2 %               +0.0035 %  ss_hot               model against extracted
thd_model (stretch)         at most -72 dB             -104.9 dB  ss_hot               model
function_tt                 at most 1.25 % of FS       0.089 %    tt, gain 8           extracted
function                    at most 1.25 % of FS       0.096 %    ff_hot, gain 8       extracted
startup                     at most 80 us              19.0 us    ss_hot, gain 8       extracted
userbench                   at most 1.25 % of FS       0.128 %    ss_cold              extracted
rangestep                   at most 1.25 % of FS       0.039 %    ff_hot               extracted
model_own_gain_g8           7.92 to 8.08               7.994      ff_hot               model
model_own_gain_g2           1.98 to 2.02               2.001      ff_hot               model
model_inrange               at most 0.05 % of FS       0.0087 %   ff_hot               model against extracted
model_overrange             at most 2 % of FS          0.181 %    ss_hot               model against extracted
offset_nominal_g8           within 300 uV              -2.7 uV    ff_hot               extracted
gain_nominal_g8             within 1.0 %               -0.094 %   ff_hot               extracted
core_gain_error_g8          within 1.0 %               -0.094 %   ff_hot               extracted
slow_clk_gain_g8            within 1.0 %               -0.094 %   ff_hot, 100 ns edges extracted
slow_clk_gain_g2            within 1.0 %               +0.033 %   ff_hot, 100 ns edges extracted
slow_clk_offset_g8          within 300 uV              -2.6 uV    ff_hot, 100 ns edges extracted
first_sample_cm             at most 50 mV              3.9 mV     ss_hot, gain 2       extracted
dcgain_first_sample_cm      at most 50 mV              4.0 mV     ss_hot, gain 2       extracted
dcgain_cm_drift             at most 1.0 mV             0.56 mV    ss_cold, gain 2      extracted
loops_op_cm                 at most 30 mV              13.9 mV    ff_hot, gain 8       schematic
noise_op_cm                 at most 30 mV              14.9 mV    ff_hot               schematic
ota_gain                    at least 80 dB             87.5 dB    ss_hot               schematic
ota_gain_fs                 at least 74 dB             86.4 dB    ss_hot               schematic
clk_nonoverlap_min          at least 5 ns              8.52 ns    ss_cold              schematic
clk_nonoverlap_max          at most 40 ns              12.5 ns    ss_hot               schematic
clk_p1e_lead                at least 3 ns              7.09 ns    ss_cold              schematic
clk_p2e_lead                at least 3 ns              7.13 ns    ss_cold              schematic
clk_current                 at most 10 uA              3.86 uA    ff_hot               schematic
clk_range_latch             rng moves only as p1 rises holds      every corner         schematic
core_area                   reported                   72,709 um2 bounding box         extracted
=========================== ========================== ========== ==================== =======================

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
