# QUOTL

QUOTL is a hard macro for a hearing-aid chip: a differential second-order
log-domain Butterworth low-pass at 8 kHz on SKY130, with syllabic companding.
The input current is compressed by the gain g = IG/IREF, filtered by a
translinear core in weak inversion, and expanded by 1/g at the output. Because
every state current in the core carries g, each integrating capacitor needs an
extra current IC = C·n·UT·ġ/g while g moves. A generator built like a fifth
half-integrator produces IC and a fold mirror feeds it to the four integrating
capacitors, so the core solves the same linear equation at any g. This dynamic
translinear compensation is what keeps intermodulation low while the
compression gain moves inside the passband.

The macro is built from nfet_01v8, pfet_01v8 and cap_mim_m3_1 only. Every
translinear device has its source tied to its body.

```
 IG ──► generator half, C_G = 10 pF ──► nine Ig_f copies ───────────┬──────────────────────┐
          │ M3 current Io + IC                                       │                      │
          └► fold: 2·Io − (Io + IC) ──► Io − IC sink at each C node  │                      │
 INP,INN ─► compressor I* = 3·Iin·Ig_f/Iref ─► integrator 1 ─► loop mirror ─► integrator 2 ─► expander (2/3)·I2·Iref/Ig_f ─► OUTP,OUTN
                                                   ▲                                  │
                                                   └────── copy of I2 sunk at A1 ─────┘
 IREF ─► bias: Iref lines, cascode gates PCAS, VCN     TRIM[4:0] ─► DAC: Io to every half, XS rail
```

## Getting started

```
make sim      # the imd bench at tt, prints its figures
make check    # the unit tests, then signoff run on every configuration in signoff/
```

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending |
| ngspice 45 | every bench |
| sky130A under `$PDK_ROOT` | device models (libs.tech/combined) |
| Python 3.11 with numpy, scipy, pytest, matplotlib | measurement code, tests, tables and plots |

`.ci/run` installs the Python packages and runs `make check`, then prints
signoff/pending. Other targets are `make tables` (the gm/ID tables, a minute
of ngspice), `make reference` (the uncompensated bench netlist), `make plots`
(the two curves below) and `make gstep` (a step of g from 1/16 to 1 and back
at the three corners, recorded outside CI).

## Pins

| Pin | Kind | Range | Bench drive |
|---|---|---|---|
| VDD, VSS | supply | 1.5 to 1.98 V | |
| INP, INN | current into the pin | 10 nA/g_f bias plus signal per side, pin near 0.4 V | current source with 10 GΩ and 0.5 pF |
| OUTP, OUTN | current into the pin, sunk by the macro | pin at 0.3 V to VDD | held at 0.6 V through 100 kΩ and 1 pF |
| IREF | current into the pin | 10 nA at 27 C, proportional to absolute temperature | current source with 10 GΩ and 0.5 pF |
| IG | current into the pin | g·IREF, g from 1/16 to 1 | as IREF |
| TRIM[4:0] | static logic | 0 or VDD | 1 kΩ |

The input bias must follow g no faster than the generator does: set it to
10 nA/g_f, where g_f is g through a first-order low-pass at 5.65 kHz. A bias
that jumps with g leaves integrator 1 without current after a fast rise of g.
The imd bench itself holds the bias at 10 nA, as the specification's bench
does, and the imd_bias bench runs with the 10 nA/g_f bias. After a step of g
from 1/16 to 1 the generator's g_f rises at ω0 at most, and a bias that
follows that law still leaves integrator 1 without current for about 40 µs
(gstep bench); the output recovers within 1.5 ms and nothing latches.

The output current depends on the OUTP and OUTN pin voltage through the
output devices' VA of about 5 V (nfet at l=2, tables/gmid_nfet_01v8.csv, tt).
Every figure below holds the pins at 0.6 V.

## Results

Every figure is from the schematic in transistors with estimated wire loads;
nothing is drawn or extracted yet. The corner figures come from one
`signoff run signoff/quotl.toml` on this commit's circuits (tt is 1.8 V and
27 C, ss_cold 1.5 V and 0 C with high capacitance, ff_hot 1.98 V and 70 C
with low capacitance).

| Row | Limit | tt | ss_cold | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|
| Cutoff, code trimmed at 27 C, 1.8 V and held over 0 and 70 C, 1.5 and 1.98 V | 7.6 to 8.4 kHz | 7.96 to 8.20 | 7.79 to 8.10 | 7.86 to 8.14 | trim | met |
| Gain at 1 kHz | ±0.7 dB | -0.02 | -0.44 | +0.41 | ac | met |
| Difference product, g moving | ≤ -36 dBc | -44.3 | -45.3 | -43.2 | imd | met |
| Sum product, g moving | ≤ -36 dBc | -45.7 | -45.9 | -45.4 | imd | met |
| Worse product, whole macro at typical | ≤ -36 dBc | -44.3 | | | imd | met |
| Trim yield, 30 mismatch samples | ≥ 29 of 30 | | 18 of 30 | | trim | pending |
| Input-referred noise on Ip − In, 10 Hz to 8 kHz | ≤ 40 pA rms | 55.1 | 57.0 | 53.8 | noise | pending |
| Supply current, g = 1 | ≤ 1000 nA | 721 | | | idd | met |
| Model against transistors on IMD | ≤ 3 dB | | | | model | not built |
| Dynamic range, g from 1/16 to 1 (stretch) | ≥ 60 dB | | | | model | not built |
| IMD improvement over the uncompensated netlist (stretch) | ≥ 15 dB | 21.9 | 23.9 | 20.0 | imd_compare | met |
| Worse product with the 10 nA/g_f input bias (own row) | ≤ -36 dBc | -37.4 | -37.8 | -36.7 | imd_bias | met |
| Worse product on five seeded mismatch samples (own row) | ≤ -36 dBc | | -43.5 to -46.4 | | imd | met |

![Differential response at g = 1 and code 16](doc/ac_response.png)

![Output spectrum with g moving](doc/imd_spectrum.png)

Both pictures are drawn by `scripts/plots.py` from the ac and imd benches at
tt (`make plots`).

## Budgets

The budgets of the plan are kept device by device in doc/budgets.md, which
`python3 scripts/budgets.py` writes from operating points of the whole macro
(tt at 1.8 V and 27 C, and ss at 1.5 V and 0 C, g = 1, code 16). The tables
below sum them up; each names the run that made it.

Supply current by block (scripts/budgets.py, .op at tt):

| Block | Current (nA) |
|---|---|
| bias | 61.7 |
| DAC, with the Io sources and the 223 nA XS rail source | 366.1 |
| compressor | 151.4 |
| loop mirror | 60.4 |
| expander | 81.1 |
| all branches, equal to I(VDD) of the same .op | 720.6 |

The largest noise contributors on Ip − In (noise bench at tt, 55.1 pA in
all), each of them twice, once per side:

| Device | Share of the noise power |
|---|---|
| compressor Ig_f mirror copy, xcomp.xpg_p and _n | 3.9 % each |
| expander stacked diode M2 (Iref), xexp.xm2_p and _n | 3.6 % each |
| expander diode M1, xexp.xm1_p and _n | 3.0 % each |
| compressor M3 (Iref), xcomp.xm3_p and _n | 3.0 % each |
| core copy of I2 to the expander, xcore.xm5_2p and _n | 3.0 % each |
| compressor stacked diode M2 (Ig_f), xcomp.xm2_p and _n | 3.0 % each |

No device dominates: some thirty devices each add about one input device of
noise, and flicker noise is 52 % of the power, which is why the row misses.

Other budgets:

| Budget | Plan | First cut | Run |
|---|---|---|---|
| g-path phase at 5.12 kHz against V(C_G), compressor g_f | ≤ 2° | -1.0° | gpath at tt |
| the same, expander g_f | ≤ 2° | -0.2° | gpath at tt |
| the same, IC against its 90° lead | ≤ 2° | -3.9° | gpath at tt |
| gate load on each C node against CG | ≤ 1 % of C | 0.61 % (C1P, C1N) | scripts/budgets.py, .op at tt |
| sum of moving-pole products (plan's rule) | ≤ -46 dBc | -46.0 dBc, of which -46.5 from the fold node NF | scripts/budgets.py, .op at tt |
| least headroom, VDS above 0.12 V | 80 mV | 64 mV (compressor output mirror) | scripts/budgets.py, .op at ss, 1.5 V, 0 C |
| gain sigma from mismatch, differential | ≤ 2.5 % | 15.3 % estimated, 1.23 dB (15 %) simulated | scripts/budgets.py at ss; trim bench with 30 samples at tt |

The fold node NF carries Io − IC rather than a g-scaled current, so its line
is really the IC phase error above. The moving-pole rule puts every
g-scaled node under -64 dBc, far below the -44 dBc that the imd bench
measures, so most of the remaining products come from elsewhere. One imd run
outside CI, at an earlier sizing with the expander's three-unit diode,
normalised each stage's output by V(C_G) and found about -48 dBc after the
compressor, -50 dBc after the core and -42.5 dBc at the output.

The g_f modulation depth at the core is 14.6 % (imd bench, tt), and g reaches
the core through the generator's pole at about 5.65 kHz.

## Open items

signoff/pending lists what is not met or not built, each with its reason.
The noise is 38 % over its limit, because every compressor and expander
device adds about one input device of shot noise. The gain spread from
mismatch (1.23 dB sigma in the trim bench at tt) fails the yield row, because
the small units that the IMD rows need match poorly. The Python model, the
drawn core, their two faults and the datasheet are not built yet, and neither
are the make targets for the g step, the input overload and imd on five
ss_cold mismatch seeds.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a cell, with the reasons for the sizes beside the devices |
| benches/ | ngspice decks, the trim command bench and the uncompensated reference |
| quotl/ | measurement code: IMD from a transient, gain and cutoff from .ac, noise on Ip − In, the trim search |
| scripts/ | the gm/ID sweep and lookup, the budget tables, the plots |
| tables/ | gm/ID and mismatch tables, generated by scripts/gmid_sweep.py |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| tests/ | pytest tests, their own inputs in tests/cases/ and the planted fault in tests/faults/ |
| doc/ | plan review, design notes, budget tables and plots |

The plan review with the test that covers each case is in
doc/design_review.rst, and each failure met on the way, with its cause and
fix, is in doc/design_notes.rst.
