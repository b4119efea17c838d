Crossings
=========

The sign-off corners pair slow transistors with low supply and fast ones with high supply, and
the passives follow the transistors. The crossings take the combinations that those four corners
leave out, and run each block's shortest bench once at them. They are not part of CI.

How they are run
----------------

``make crossings`` draws the core, writes ``build/crossings.toml`` with
``scripts/crossings_config.py`` and runs ``signoff run build/crossings.toml --only spec -j 3``.
The configuration takes kind, kit, cells, the drawn core, the solver options, four benches and
their rows from ``signoff/saicds_pga.toml`` and the locked limits file. It replaces the lock's
corners with those below and drops the mismatch samples, so every figure is one run with the
nominal devices. Each row is limited to the corners that its bench runs at. The limits are the
specification's and the project's, unchanged. The file lives in ``build/`` because CI runs every
configuration under ``signoff/``.

==================  =======  =====  ======  ========  ==========================
corner              MOS      VDD    temp    passives  benches
==================  =======  =====  ======  ========  ==========================
ss_cold_lowv        ss       3.0 V  -40 C   wcs       ota, loops, clkgen, dcgain
ss_cold_highv       ss       3.6 V  -40 C   wcs       ota, loops, clkgen, dcgain
ff_hot_lowv         ff       3.0 V  85 C    bcs       ota, loops, clkgen, dcgain
ff_cold_highv       ff       3.6 V  -40 C   bcs       ota, loops, clkgen, dcgain
sf_cold_highv       sf       3.6 V  -40 C   typical   clkgen, dcgain
sf_hot_lowv         sf       3.0 V  85 C    typical   clkgen, dcgain
fs_cold_highv       fs       3.6 V  -40 C   typical   clkgen, dcgain
fs_hot_lowv         fs       3.0 V  85 C    typical   clkgen, dcgain
ss_bcs_cold_lowv    ss       3.0 V  -40 C   bcs       loops, dcgain
ff_wcs_hot_highv    ff       3.6 V  85 C    wcs       loops, dcgain
==================  =======  =====  ======  ========  ==========================

The benches are:

* ``ota``: open-loop gain of ota_fc with bias_casc, outputs at vcm and 0.5 V either side (schematic).
* ``loops``: phase margins of the auto-zero loop and the CMFB loop at both gains (schematic).
* ``clkgen``: non-overlap gaps, early-phase leads, supply current and the RANGE latch (schematic).
* ``dcgain``: gain error and offset of the whole circuit at both gains, no mismatch. The core
  (OTA, CMFB, switches and capacitor array) is the Magic extraction of ``build/gds/pga_core.gds``
  (C only), while bias_casc and clkgen stay schematic. signoff's own table marks these figures
  "schematic" because two of the cells in the bench have no layout, but the netlist that it
  simulates holds the extracted core.

The run below is ``make crossings`` on commit fe6b525 (the working tree differed from it only
in ``doc/`` and ``signoff/pending``), with signoff 1.6c. It took about 5 min 20 s of wall time
and 13.7 minutes of simulation (``python3 scripts/sim_cost.py build/signoff/crossings``: dcgain
10.6, clkgen 1.9, loops 1.0, ota 0.1), 3 ngspice runs at a time, one thread each, on an 8-core
machine with nothing else running. It holds the solver settings and the bench changes of that
commit (design notes, simulation cost), and dcgain now also runs with 100 ns CLK edges at both
gains.

Results
-------

Every row held at every crossing. The verdict was ``SIGNOFF PARTIAL`` because ``--only spec``
leaves the other checks out, with spec reporting every item passed. No simulation stopped.

ota (schematic)
~~~~~~~~~~~~~~~

The outputs sit 0.5 V either side of vcm at vodiff of -1 V and +1 V.

=============  ==============  ==================  ==================  ======
corner         A0 at vcm (dB)  A0 vodiff -1 (dB)   A0 vodiff +1 (dB)   status
=============  ==============  ==================  ==================  ======
limit          at least 80     at least 74         at least 74
ss_cold_lowv   89.2            88.4                88.4                pass
ss_cold_highv  89.8            89.0                89.0                pass
ff_hot_lowv    87.7            86.8                86.8                pass
ff_cold_highv  90.0            89.1                89.1                pass
=============  ==============  ==================  ==================  ======

loops (schematic)
~~~~~~~~~~~~~~~~~

Phase margins are in degrees. The last two columns are the operating-point output CM from vcm.

================  ===========  ===========  ===========  ===========  =============  =============  ======
corner            PM az g8     PM az g2     PM CMFB g8   PM CMFB g2   op CM g8 (mV)  op CM g2 (mV)  status
================  ===========  ===========  ===========  ===========  =============  =============  ======
limit             at least 60  at least 60  at least 55  at least 55  at most 30     at most 30
ss_cold_lowv      71.0         92.5         87.3         85.1         8.5            8.5            pass
ss_cold_highv     79.1         94.1         87.0         85.1         8.5            8.5            pass
ff_hot_lowv       80.0         91.9         88.0         86.1         2.9            2.9            pass
ff_cold_highv     75.8         89.0         86.9         85.5         6.8            6.8            pass
ss_bcs_cold_lowv  67.3         88.0         87.4         85.6         8.5            8.5            pass
ff_wcs_hot_highv  88.3         95.8         87.5         85.6         4.9            4.9            pass
================  ===========  ===========  ===========  ===========  =============  =============  ======

clkgen (schematic)
~~~~~~~~~~~~~~~~~~

=============  ============  ============  =============  =============  ============  ===========  ======
corner         gap min (ns)  gap max (ns)  p1e lead (ns)  P2E lead (ns)  current (uA)  RANGE latch  status
=============  ============  ============  =============  =============  ============  ===========  ======
limit          at least 5    at most 40    at least 3     at least 3     at most 10    1
ss_cold_lowv   7.74          7.79          5.89           5.93           2.12          1            pass
ss_cold_highv  6.55          6.59          4.82           4.86           2.76          1            pass
ff_hot_lowv    9.69          9.75          7.74           7.77           2.52          1            pass
ff_cold_highv  5.40          5.42          4.51           4.54           3.12          1            pass
sf_cold_highv  5.97          6.00          4.64           4.68           2.93          1            pass
sf_hot_lowv    10.59         10.63         7.94           7.99           2.36          1            pass
fs_cold_highv  5.87          5.93          4.65           4.68           2.92          1            pass
fs_hot_lowv    10.40         10.44         8.04           8.08           2.36          1            pass
=============  ============  ============  =============  =============  ============  ===========  ======

dcgain (extracted core, schematic bias_casc and clkgen)
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Offset is judged at gain 8 only, and the gain 2 offset is printed for reference. The last two
columns are the output CM of the first sample from vcm.

================  ===============  ===============  ==============  ==============  ================  ================  ======
corner            gain err g8 (%)  gain err g2 (%)  offset g8 (uV)  offset g2 (uV)  first CM g8 (mV)  first CM g2 (mV)  status
================  ===============  ===============  ==============  ==============  ================  ================  ======
limit             within 1.0       within 1.0       within 300      no limit        at most 50        at most 50
ss_cold_lowv      -0.142           -0.122           17.6            29.0            11.7              14.3              pass
ss_cold_highv     -0.136           -0.118           19.0            30.4            12.9              15.9              pass
ff_hot_lowv       -0.172           -0.148           32.1            46.8            19.9              20.2              pass
ff_cold_highv     -0.159           -0.144           32.9            49.4            20.8              21.7              pass
sf_cold_highv     -0.144           -0.128           27.7            42.4            15.8              17.8              pass
sf_hot_lowv       -0.157           -0.134           28.6            40.7            15.9              16.9              pass
fs_cold_highv     -0.148           -0.130           22.5            34.9            17.6              19.7              pass
fs_hot_lowv       -0.159           -0.134           23.6            34.8            17.5              18.5              pass
ss_bcs_cold_lowv  -0.164           -0.146           23.9            41.3            16.2              17.0              pass
ff_wcs_hot_highv  -0.139           -0.121           24.6            36.0            17.5              19.6              pass
================  ===============  ===============  ==============  ==============  ================  ================  ======

The stretch offset row (100 uV at gain 8) was also met at every crossing, at 32.9 uV worst
(ff_cold_highv). These are nominal figures, and the mismatch part of the offset is not in them.

The same dcgain deck with 100 ns CLK edges (rows ``slow_clk_gain_g8``, ``slow_clk_gain_g2`` and
``slow_clk_offset_g8``):

================  ===============  ===============  ==============  ======
corner            gain err g8 (%)  gain err g2 (%)  offset g8 (uV)  status
================  ===============  ===============  ==============  ======
limit             within 1.0       within 1.0       within 300
ss_cold_lowv      -0.140           -0.123           17.9            pass
ss_cold_highv     -0.136           -0.119           20.1            pass
ff_hot_lowv       -0.172           -0.148           32.6            pass
ff_cold_highv     -0.156           -0.142           31.7            pass
sf_cold_highv     -0.143           -0.128           27.1            pass
sf_hot_lowv       -0.157           -0.134           29.1            pass
fs_cold_highv     -0.147           -0.129           23.5            pass
fs_hot_lowv       -0.159           -0.135           23.2            pass
ss_bcs_cold_lowv  -0.166           -0.145           23.8            pass
ff_wcs_hot_highv  -0.139           -0.118           24.3            pass
================  ===============  ===============  ==============  ======

Failures and small margins
--------------------------

No row failed and no simulation stopped. The smallest margins are:

* The clkgen gap is 5.40 ns at ff_cold_highv against 5 ns. Fast transistors at high supply and
  cold are the quickest case for the delay inverters, and the cold 3.6 V corners with a fast
  device type (ff, sf and fs) all sit below 6 ns.
* The auto-zero phase margin at gain 8 is 67.3 deg at ss_bcs_cold_lowv against 60 deg. It is
  the lowest of the crossings, and 3.7 deg below ss_cold_lowv, which differs from it only in
  its wcs passives.
* The early-phase leads are 4.51 ns (p1e) and 4.54 ns (P2E) at ff_cold_highv against 3 ns.

Not run
-------

* No mismatch samples. In sign-off the binding gain and offset rows are ``|mean|+3 sigma`` over
  20 samples, and these nominal figures do not replace them.
* ota and loops at the sf and fs corners, and ota and clkgen at the two passive crossings.
* The settle, noise, supply, startup, wave and rangestep benches.
* The typical corner and the four sign-off corners, which CI runs.
