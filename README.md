# saicds_pga

saicds_pga is an auto-zeroed, fully differential switched-capacitor programmable-gain amplifier
for the readout path of a MEMS accelerometer, on IHP SG13G2 with sg13_hv MOS only. It uses
correlated double sampling: in p1 the OTA sits in unity feedback and its offset is stored on
the input capacitors, which sample the input on their bottom plates, and in p2 that charge
moves onto the feedback capacitors. It runs from 3.0 to 3.6 V over -40 to 85 C at 250 kS/s,
with gain 8 (RANGE low), gain 2 (RANGE high) or gain 32 (G32 high) and a 2.0 Vppd full-scale
output. Its main
figure is a residual input offset of at most 300 uV (|mean|+3 sigma) with no trim.

```
 CLK, RANGE, G32 ──► clkgen ──► p1 p1e p2 (and bars), rng, sel32 ──────────┐      P2E ◄── p2e
 IREF ────────► bias_casc ──► vbp vbpc vbnc vbn vbcm, vcm = VDD/2 ──────────┤
                ┌──────────────────────── pga_core ─────────────────────────┴────────────┐
 INP ── S1 ─ AP ─┤Cin 2p├─ XN ─┬─ ota_fc ─┬──────────────────────────────────── OUTP ──► 1 pF
         S2 (AP to AN)         ├┤Cf8 0.25p├─ F8P ── sel32b ─┐                         │
                               ├┤Cf32 62.5f├─ F32P ─ sel32 ─┴─ YP ── S5 to OUTP, S4 to vcm
 INN ── S1 ─ AN ─┤Cin 2p├─ XP ─┼─ rng ─┤Cx 0.75p├─ YP         cmfb_sc ─────── OUTN ──► 1 pF
         S3 (p1e) joins XN to OUTP and XP to OUTN; a group out of use is parked on vcm
                └─────────────────────────────────────────────────────────────────────────┘
```
## Results

The core (OTA, CMFB, switches and capacitor array) is drawn by `layout/pga_core.py` and is DRC
and LVS clean (`signoff run signoff/pga_core.toml`, SIGNOFF PASS). Every transient bench of
`signoff/saicds_pga.toml` (dcgain, settle, supply, startup, wave, rangestep, userbench, model)
simulates the core extracted by Magic with its capacitance, beside bias_casc and clkgen as
schematics, so those rows are tagged extracted. The small-signal benches (ota, loops, noise)
build their networks from the sub-blocks' own files, so their figures are schematic. Figures
are the worst over the four corners (tt 3.3 V 27 C, ss_cold 3.0 V -40 C, ss_hot 3.0 V 85 C,
ff_hot 3.6 V 85 C) of the `.ci/run` of commit 9f37895 on a clean clone (2,277 s of wall time on
8 cores, SIGNOFF PASS on both configurations, 258.9 CPU-minutes of simulation, over the budget
of 200: see below). signoff's own table prints "met on the schematic" for every row, because
bias_casc and clkgen have no layout. The datasheet (`doc/datasheet.rst`) lists every row.

| row | worst figure | at | limit | tag |
|---|---|---|---|---|
| gain_error_g8 | -0.354 % | ff_hot, 20 mismatch samples | within 1.0 % | extracted |
| gain_error_g2 | -0.148 % | ff_hot, 20 mismatch samples | within 1.0 % | extracted |
| offset_g8 | -49.3 uV | ff_hot, 20 mismatch samples | 300 uV | extracted |
| settling_g8 | 0.0062 % | ff_hot, gain 8 | 0.05 % | extracted |
| pm_autozero | 73.3 deg | ss_cold, gain 8 | 60 deg | schematic |
| pm_cmfb | 85.5 deg | ss_cold, gain 2 | 55 deg | schematic |
| noise_g8 | 136 uV rms | ff_hot | 180 uV | schematic, estimate from .noise plus 2kT/C |
| supply_current | 0.158 mA | tt | 0.3 mA | extracted |
| model_gain_g8 | +0.0004 % | ss_cold | within 0.2 % | model against extracted |
| model_gain_g2 | -0.0007 % | ss_hot | within 0.2 % | model against extracted |
| thd_model (stretch) | -105.0 dB | ss_hot | -72 dB | model |
| function_tt | 0.175 % | tt, gain 8 | 1.25 % of FS | extracted |
| function | 0.191 % | ff_hot, gain 8 | 1.25 % of FS | extracted |
| startup | 19.0 us | ss_hot, 10 us ramp | 80 us | extracted |
| offset_nominal_g8 | -2.4 uV | ff_hot, no mismatch | 300 uV | extracted |
| dcgain_cm_drift | 0.59 mV | ss_cold, gain 32 | 1.0 mV | extracted |
| model_inrange | 0.0034 % of FS | ss_hot, gain 32 | 0.05 % of FS | model against extracted |
| model_overrange | 0.571 % of FS | ss_hot, gain 32 | 2 % of FS | model against extracted |
| userbench | 0.191 % of FS | ss_cold | 1.25 % of FS | extracted |
| rangestep | 0.288 % of FS | ff_hot | 1.25 % of FS | extracted |
| core_area | 78,776 um2 | | reported | extracted (bounding box) |

By range, from the same run (worst corner beside each figure; a dash where no row runs that
range):

| figure | gain 8 | gain 2 | gain 32 | limit | tag |
|---|---|---|---|---|---|
| gain error, 20 mismatch samples | -0.354 % ff_hot | -0.148 % ff_hot | -0.700 % ff_hot | within 1.0 % | extracted |
| offset, 20 mismatch samples | -49.3 uV ff_hot | - | -48.8 uV ff_hot | 300 uV | extracted |
| gain error, no mismatch | -0.189 % ff_hot | - | -0.354 % ff_hot | within 1.0 % | extracted |
| offset, no mismatch | -2.4 uV ff_hot | - | -2.4 uV ff_hot | 300 uV | extracted |
| settling | 0.0062 % ff_hot | - | 0.025 % ff_hot | 0.05 % | extracted |
| pm_autozero | 73.3 deg ss_cold | 91.8 deg ff_hot | 74.8 deg ss_cold | 60 deg | schematic |
| pm_cmfb | 87.4 deg ss_cold | 85.5 deg ss_cold | 86.9 deg ss_cold | 55 deg | schematic |
| noise | 136 uV ff_hot | - | 134 uV ff_hot | 180 uV | schematic, estimate |
| function, 100 cycles | 0.191 % ff_hot | 0.059 % ff_hot | 0.361 % ff_hot | 1.25 % of FS | extracted |
| model gain against the transistors | +0.0004 % ss_cold | -0.0007 % ss_hot | +0.0029 % ss_hot | within 0.2 % | model against extracted |
| model's own gain | 7.985 ff_hot | 1.999 ff_hot | 31.887 ff_hot | within 1 % | model |

The gain-32 mismatch rows run in CI at ff_hot, the corner where `make sweep-modes` found them
worst (`doc/sweep_modes.rst`, commit a06eda8, extracted, whose circuit and drawing this revision keeps:
-0.38 to -0.70 % and -29.6 to -48.8 uV over the four corners). rangestep changes RANGE or G32
once a cycle, into and out of gain 32.

Gain error and offset are |mean| + 3 sigma over 20 fixed-seed mismatch samples, read with the
output CM settled (extracted, within 0.59 mV over dcgain's samples without mismatch, within 2.54
mV under mismatch, which no row judges). The stretch offset goal of 100 uV is met (49.3 uV).
Without mismatch the extracted settled offset lies between -2.5 and -0.5 uV in all three ranges
at every corner (dcgain in the same run), and at gains 8 and 2 dcgain agrees with the settled
zero samples of the wave record within 0.14 uV (`scripts/settled_check.py`, the script of `make
settled-check`, on the records of the same run; it does not read gain 32). The extracted P and N sides of the core are listed in `doc/pn_table.rst`, made
by `make pn-table`. The noise figure is an estimate, since ngspice has no periodic noise
analysis, and `doc/design_notes.rst` says how it is formed. The userbench row runs the IP as an
integrator would, with a plain pulse CLK of 100 ns edges, supply ripple and the recommended
options, and the datasheet says how to simulate the IP. Every row is met. `signoff/pending`
holds the chopper mode, which the specification announces and which is not built yet, and the
simulation budget: on this host the whole run took 258.9 CPU-minutes against 200, with as many
Newton iterations a dcgain run as before gain 32, and three attempts at the cost are recorded in
the design notes with their figures. `make signoff` prints the cost of each bench at its end.

![The drawn core](doc/pga_core_layout.png)

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V |
| INP, INN | input | differential input, sampled in p1 |
| OUTP, OUTN | output | differential output, valid at the end of p2 |
| CLK | input | 250 kHz, high selects p1 |
| RANGE | input | low selects gain 8, high gain 2; taken at the rising edge of p1 |
| G32 | input | high selects gain 32 whatever RANGE is; taken with RANGE at the rising edge of p1 |
| IREF | input | 10 uA reference current into the IP |
| P2E | output | early p2, falls at least 3 ns before the PGA switches move; at most 200 fF |

## Layout of the repository

| folder | contents |
|---|---|
| `spice/` | one hand-written subcircuit a block; `cap_array.sp` is generated by `scripts/gen_cap_array.py` |
| `layout/` | the drawing script of the core and its two halves, and the floorplan they share |
| `benches/` | ngspice decks, one a bench, and the shared stimulus `source.sp` |
| `scripts/` | the measurement scripts that the benches call, our own layout rules, the crossing configuration and the plots |
| `signoff/` | the configuration, the locked limits (a copy) and the pending list |
| `tests/` | tests of the measurement scripts and of the benches; `tests/cases/` holds their inputs |
| `model/` | the real-number SystemVerilog model, its runner, its spectrum package and its testbench |
| `doc/` | the datasheet, design notes, the design review and the crossings |

## Use

The project needs ngspice, Icarus Verilog, KLayout's Python module, the IHP SG13G2 kit under
`PDK_ROOT`, Python 3 with pytest and NumPy, and the sign-off tool `signoff`. `signoff` judges every row at every corner and ends
with its verdict. Only SIGNOFF PASS is signed off; SIGNOFF OPEN means every failure stands in
`signoff/pending`.

```
make sim        # draws the core, runs the wave bench at tt in the three ranges, plots gains 8 and 2 into doc/wave_tt.png
make datasheet  # runs wave, settle, loops and model at tt, writes doc/datasheet_*.png
make test       # the project's tests, the model's testbench, our layout rules on the core, then signoff run on both configurations and the cost of each bench
make pn-table   # the extracted P/N balance of the core into doc/pn_table.rst
make settled-check  # dcgain's offset against the wave record's settled zero samples, every corner, outside CI
make sweep-modes    # the mismatch rows of gain 32 at every corner into doc/sweep_modes.rst, outside CI
```

`make sim` and `make datasheet` install matplotlib if it is missing and `make layout` installs
the klayout module if it is missing. `make datasheet DATASHEET_MODEL=no` leaves out the model
bench and keeps the spectrum plot as it was. `make crossings` runs each block's shortest bench at
the crossings of the ranges, outside CI.
