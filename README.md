# QUOTL

QUOTL is a hard macro for a hearing-aid chip: a differential second-order
log-domain Butterworth low-pass at 8 kHz on SKY130, with syllabic companding.
The input current is compressed by the gain g = IG/IREF, filtered by a
translinear core in weak inversion, and expanded by 1/g at the output. Because
every state current in the core carries g, each integrating capacitor needs an
extra current IC = C·n·UT·ġ/g while g moves. A generator built like a fifth
half-integrator produces IC, and a fold mirror feeds it to the four
integrating capacitors, so the core solves the same linear equation at any g.
This dynamic translinear compensation is what keeps intermodulation low while
the compression gain moves inside the passband.

The macro is built from nfet_01v8, pfet_01v8 and cap_mim_m3_1 only. Every
translinear device has its source tied to its body. The core is drawn
(layout/quotl_core.py) and simulated as extracted; the other cells are
schematics.

```
 IG ──► generator half, C_G = 10 pF ──► eleven Ig_f copies ──────────┬──────────────────────┐
          │ M3 current Io + IC                                       │                      │
          └► fold: (Io + Ib) − (Io + IC) = Ib − IC into each C node, │                      │
             beside a copy of Io − Ib from the DAC's Io line         │                      │
 INP,INN ─► compressor I* = 3·Iin·Ig_f/Iref ─► integrator 1 ─► loop mirror ─► integrator 2 ─► expander (2/3)·I2·x·Iref/Ig_f ─► OUTP,OUTN
                                                   ▲                                  │                  ▲
                                                   └────── copy of I2 sunk at A1 ─────┘                  │
 IREF ─► bias: Iref lines, cascode gates PCAS, VCN     TRIM[4:0] ─► DAC: Io to every half    GTRIM[6:0] ─► gain DAC: x = (65 + code)/112
```

## Getting started

```
make sim      # the imd bench at tt on the extracted core, prints its figures
make check    # the unit tests, the core's GDS, then signoff run on every configuration in signoff/
```

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending |
| ngspice 45 | every bench |
| sky130A under `$PDK_ROOT` | device models (libs.tech/combined) and the rule decks that `signoff` runs |
| Python 3.11 with numpy, scipy, pytest, matplotlib, gdstk | measurement code, tests, tables, plots and the core's layout script |

`.ci/run` installs the Python packages and runs `make check`, then prints
signoff/pending. The other targets record what CI does not run:

| Target | Does |
|---|---|
| `make layout` | writes build/gds/quotl_core.gds from layout/quotl_core.py (never committed) |
| `make layout-png` | draws doc/layout.png from that GDS |
| `make core-load` | extracts the core and writes its C-node load table, tables/core_load.md |
| `make sensitivity` | the imd bench at tt once per internal node with 50 fF added, tables/imd_sensitivity.csv (over an hour) |
| `make crossings` | ac, noise and imd at ss_cold and ff_hot with 1.5 and 1.98 V and 0 and 70 C, then imd at gain codes 0 and 127 |
| `make gstep` | a step of g from 1/16 to 1 and back at the three corners |
| `make overload` | a 1 kHz input four times the usual level, above its bias, for 2 ms at the three corners |
| `make datasheet-plots` | the datasheet's curves in doc/, from the ac, imd, noise and model benches at tt (`make plots` is the same) |
| `make tables` | the gm/ID tables |
| `make reference` | the uncompensated bench netlist for imd_compare |

`python3 scripts/budgets.py` writes doc/budgets.md from operating points of
the whole macro.

## Pins

| Pin | Kind | Range | Bench drive |
|---|---|---|---|
| VDD, VSS | supply | 1.5 to 1.98 V | |
| INP, INN | current into the pin | 10 nA/g_f bias plus signal per side, pin near 0.68 V at ss, 0 C (.op, design notes) | current source with 10 GΩ and 0.5 pF |
| OUTP, OUTN | current into the pin, sunk by the macro | pin at 0.35 V to VDD (see below) | held at 0.6 V through 100 kΩ and 1 pF |
| IREF | current into the pin | 10 nA at 27 C, proportional to absolute temperature | current source with 10 GΩ and 0.5 pF |
| IG | current into the pin | g·IREF, g from 1/16 to 1 | as IREF |
| TRIM[4:0] | static logic, cutoff code | 0 or VDD; code 16 is 8.00 kHz at tt (plots run, ac bench) | 1 kΩ |
| GTRIM[6:0] | static logic, gain code | 0 or VDD; code 39 is +0.01 dB at tt (signoff run, ac bench) | 1 kΩ |

The input bias must follow g no faster than the generator does: set it to
10 nA/g_f, where g_f is g through a first-order low-pass at 5.65 kHz. A bias
that jumps with g leaves integrator 1 without current after a fast rise of g.
The imd bench itself holds the bias at 10 nA, as the specification's bench
does, and the imd_bias bench runs with the 10 nA/g_f bias. After a step of g
from 1/16 to 1 even a bias that follows that law leaves integrator 1 short of
current for tens of microseconds (gstep bench, signoff/pending).

The output device M4 of the expander drives the pin directly, with its
source on the level VLE, about 0.25 V at ss, 0 C (.op), so the pin needs
about 0.1 V above that; this range comes from the operating point, and no
bench sweeps the pin voltage. The output current also depends on the pin
voltage through M4's VA of about 5 V (nfet, tables/gmid_nfet_01v8.csv, tt).
Every figure below holds the pins at 0.6 V.

## Trim

Each part is trimmed once at 27 C and 1.8 V, and both codes are then held.
The trim bench (benches/trim_bench.py, with the search in quotl/trim.py)
runs two sweeps, one at cutoff code 8 and gain code 24 and one at codes 24
and 72, predicts the cutoff code from the two fc readings and the gain code
on the line through the two gains at 1 kHz, measures both codes in one
sweep, and steps each code that misses by one, at most twice. It then
holds both codes at the corner's supply and temperature and prints the
untrimmed gain at 27 C beside the corner's, and the output offset. The same
code reads sweep files in production (`python3 -m quotl.trim`), and
doc/trim_procedure.rst is the written procedure.

## Results

Every figure below comes from one `signoff run signoff/quotl.toml` on the
circuits of this commit, which ended SIGNOFF OPEN: 11 of 12 spec items met,
the noise open in signoff/pending, and both planted faults caught. The core is the
extracted netlist of the drawn cell in every bench; the rows marked
"extracted core" are those whose configuration names the core as the cell
that they judge, and the others run the same macro, with the bias, the DACs,
the compressor, the loop mirror and the expander as schematics. tt is 1.8 V
and 27 C, ss_cold 1.5 V and 0 C with high wire capacitance, ff_hot 1.98 V and
70 C with low; gain code 39 and cutoff code 16 except in the trim bench.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Cutoff, codes trimmed at 27 C, 1.8 V and held at 0 and 70 C, 1.5 and 1.98 V | 7.6 to 8.4 kHz | 8.01 to 8.18 | 7.85 to 8.09 | 7.84 to 8.04 | trim | extracted core | met |
| Gain at 1 kHz, default codes | ±0.7 dB | +0.01 | -0.05 | -0.06 | ac | schematic, extracted core inside | met |
| Difference product, g moving | ≤ -36 dBc | -42.0 | -43.0 | -40.5 | imd | extracted core | met |
| Sum product, g moving | ≤ -36 dBc | -49.7 | -50.3 | -47.5 | imd | extracted core | met |
| Worse product, whole macro at typical | ≤ -36 dBc | -42.0 | | | imd | schematic, extracted core inside | met |
| Trim yield, 30 mismatch samples | ≥ 29 of 30 | | 30 of 30 | | trim | schematic, extracted core inside | met |
| Input-referred noise on Ip − In, 10 Hz to 8 kHz | ≤ 40 pA rms | 39.4 | 41.0 | 38.5 | noise | schematic, extracted core inside | pending |
| Supply current, g = 1 | ≤ 1000 nA | 772.8 | | | idd | schematic, extracted core inside | met |
| Model against transistors on IMD | ≤ 3 dB | 1.80 | 1.65 | 2.09 | model | model and extracted core | met |
| Dynamic range, g from 1/16 to 1 (stretch) | ≥ 60 dB | 74.7 | 74.3 | 74.8 | model | model | met |
| IMD improvement over the uncompensated netlist (stretch) | ≥ 15 dB | 19.7 | 21.7 | 17.7 | imd_compare | schematic, extracted core inside | met |
| Worse product with the 10 nA/g_f input bias (own row) | ≤ -36 dBc | -38.4 | -39.2 | -37.1 | imd_bias | schematic, extracted core inside | met |
| Worse product on five seeded mismatch samples (own row) | ≤ -36 dBc | | -39.1 to -43.5 | | imd | schematic, extracted core inside | met |
| Worse product of the behavioural model (own row) | ≤ -36 dBc | -40.2 | -41.4 | -38.4 | model | model | met |

The trim bench at ss_cold chose cutoff codes 15 to 31 and gain codes 6 to 66
over the 30 seeds. Their trimmed gain at 1 kHz at the corner is -0.02 dB on
average with σ 0.06 dB (-0.15 to +0.07 dB), against an untrimmed spread of
-1.99 to +3.07 dB (σ 1.25 dB); the untrimmed gain moves by -0.06 dB on
average from 27 C and 1.8 V to the corner. The output offset, untrimmed, is
+0.28 nA on average with σ 1.82 nA (-3.09 to +3.13 nA). The planted core
fault, which ties one fold copy to the Io line, fails imd_typical at
-29.0 dBc in the same run, and the model fault, two of C_G's four units tied
to VSS, fails imd_model at -26.6 to -24.8 dBc, as planned.

The model bench (benches/model_bench.py) measures the model's parameters in
block runs at each corner, runs the model and the transistor imd bench, and
compares them: the model's difference product lies 1.65 to 2.09 dB above the
transistors' at the three corners. doc/datasheet.md gives every figure with
its run, and doc/trim_procedure.rst is the production trim procedure.

`signoff run signoff/quotl_core.toml` ends SIGNOFF PASS: DRC with no
violation, LVS with 110 devices and 26 ports matched, extraction with 2177
fF of wiring, the area row at 91657 µm² against 100000, the C-node load row
at 0.18 % of C at most (ss_cold) against 1 %, and the planted layout fault,
one C1P unit capacitor on the C1N plate, caught by LVS.

![Differential response at g = 1, codes 16 and 39](doc/ac_response.png)

![Output spectrum with g moving](doc/imd_spectrum.png)

Both pictures are drawn by `scripts/plots.py` from the ac and imd benches at
tt on the extracted core (`make datasheet-plots`, signoff sim, this commit's
circuits), with the datasheet's other curves.

## Crossings

`make crossings` on the circuits of this commit (signoff sim, --samples 0,
extracted core, the ss process with high and the ff process with low wire
capacitance, gain code 39 and cutoff code 16) gave the figures below. The
noise misses its 40 pA at ss with 0 C, at either supply; every other figure
is met, so the target ends with an error, as it should while a row misses.

| Process | Supply | Temperature | Gain at 1 kHz (dB) | Difference product (dBc) | Sum product (dBc) | Noise (pA rms) |
|---|---|---|---|---|---|---|
| ss | 1.50 V | 0 C | -0.05 | -43.0 | -50.3 | 41.0, missed |
| ss | 1.98 V | 0 C | +0.10 | -43.0 | -50.3 | 40.9, missed |
| ss | 1.50 V | 70 C | -0.09 | -41.7 | -48.6 | 39.9 |
| ss | 1.98 V | 70 C | +0.03 | -41.7 | -48.6 | 39.8 |
| ff | 1.50 V | 0 C | -0.09 | -41.7 | -49.7 | 39.3 |
| ff | 1.98 V | 0 C | +0.04 | -41.7 | -49.8 | 39.3 |
| ff | 1.50 V | 70 C | -0.17 | -40.6 | -47.5 | 38.5 |
| ff | 1.98 V | 70 C | -0.06 | -40.5 | -47.5 | 38.5 |

The imd bench at the ends of the gain code (tt, same target) gave
-41.5 and -50.2 dBc for the difference and sum products at code 0 and
-43.2 and -48.3 dBc at code 127, against -36 dBc.

## Budgets

doc/budgets.md keeps the budgets device by device, written by
`python3 scripts/budgets.py` from operating points of the whole macro (tt at
1.8 V and 27 C, and ss at 1.5 V and 0 C, g = 1, codes 16 and 39), with the
extracted gate-load table from `make core-load` and the IMD sensitivity
table from `make sensitivity`. The lines below sum them up; each names its
run.

Supply current by block (scripts/budgets.py, .op at tt; the idd bench's
transient gives 772.8 nA against 1000):

| Block | Current (nA) |
|---|---|
| bias | 61.7 |
| DAC, with the Io sources | 127.3 |
| compressor | 173.1 |
| core, the XS holder xh passing the M3 currents | 193.0 |
| loop mirror | 61.9 |
| expander | 61.5 |
| gain DAC | 94.4 |
| all branches, equal to I(VDD) of the same .op | 772.8 |

The largest noise contributors on Ip − In at ss_cold (noise bench of the
signoff run, 41.0 pA in all), each of them twice, once per side:

| Device | Share of the noise power |
|---|---|
| expander output device M4, xexp.xm4_p and _n | 4.3 % each |
| compressor input diode M1, xcomp.xm1_p and _n | 3.3 % each |
| expander input diode M1, xexp.xm1_p and _n | 3.1 % each |
| core M3 and M2 of integrator 2 | 1.9 % each |
| core M4 of integrator 1 | 1.8 % each |

By block the core gives 37.5 % of the power, the expander 26.7 %, the
compressor 23.6 %, the gain DAC 5.4 %, the DAC 4.7 % and the loop mirror
2.2 %, and about 57 % of the devices' power is flicker noise. The core's
devices are named here from the same bench run on the schematic core
(signoff sim --schematic, ss_cold, 40.8 pA), since the extracted netlist
numbers them.

Other budgets:

| Budget | Plan | Now | Run |
|---|---|---|---|
| g-path phase at 5.12 kHz against V(C_G), compressor g_f | ≤ 2° | -1.22°, -0.81°, -1.80° | gpath at tt, ss_cold, ff_hot, outside CI |
| the same, expander g_f | ≤ 2° | -0.74°, -0.69°, -1.00° | the same |
| the same, IC against its 90° lead | ≤ 2° | -1.72°, -1.77°, -1.63° | the same |
| gate load on each C node against CG, schematic | ≤ 1 % of C | 0.04 % | scripts/budgets.py, .op at tt |
| the same, extracted core with its wiring | ≤ 1 % of C | 0.14 % at tt, 0.18 % at ss_cold | `make core-load`; the quotl_core row c_load_spread |
| least headroom, VDS above 0.12 V | 80 mV | 8 mV (core cascodes xk_2p, xk_2n) | scripts/budgets.py, .op at ss, 1.5 V, 0 C |
| untrimmed gain σ from mismatch, differential | ≤ 2.5 % before the trim | 11.3 % estimated; 1.25 dB simulated | scripts/budgets.py at ss; trim bench, 30 seeds at ss_cold |
| trimmed gain at ss_cold, mean and σ | ±0.3 dB, ≤ 0.2 dB | -0.02 dB, 0.06 dB | trim bench, 30 seeds at ss_cold |

The IMD sensitivity table (`make sensitivity`, imd bench at tt on the
schematic, circuits of commit 3bcedd6, 50 fF added at one node at a time,
baseline -42.70 dBc) ranks the nodes. The compressor's Ig_f mirror node GMC
(+1.13 dB), the generator's cascode node KG (+0.91 dB) and the compressor's
diode nodes DC (+0.53 dB) are the most sensitive, the core's D nodes follow
(+0.29 to +0.35 dB), and capacitance on the compressor's mirror cascode SG
(-0.99 dB), on CG and on the fold nodes F and NF (-0.28 to -0.40 dB) lowers
the products. INP, INN, VLC and VLE take load at no cost.

## Layout

![Drawn core](doc/layout.png)

layout/quotl_core.py draws the core with gdstk: the four halves and the
generator half with their dummies, the compensation fold, the XS holder,
and the 20 unit capacitors of 10 pF a node in a common-centroid array with a
ring of dummy units. Every source-tied nfet off VSS sits in its own p-well
in deep n-well. The cell measures 297 by 308 µm, 91657 µm² against
the 0.10 mm² of the architecture's revision, and `signoff run
signoff/quotl_core.toml` passes its DRC, LVS and extraction (Results). The
picture is drawn from the GDS by scripts/layout_png.py (`make layout-png`).

## Open items

signoff/pending lists what is not met or not built, each with its reason
and best figure. At this commit they are:

- the noise row, 41.0 pA at ss_cold against 40 (39.4 at tt, 38.5 at ff_hot).
  The core, expander and compressor give 37, 27 and 24 % of the power and
  no device more than 4.3 %; nineteen attempts are in the design notes, and
  those that went further cost more IMD than imd_following_bias has left.
- the step of g from 1/16 to 1, which still starves integrator 1's A node
  (25 to 40 mV), and after which the output settles 1.7 to 1.8 dB above its
  level at g = 1/16. About 1.2 dB of that is the static gain against g and
  0.4 dB the roll-off of nodes whose pole follows g (design notes, Gain
  against g; gstep bench, outside CI).

Also seen and not changed: the headroom table at ss, 1.5 V, 0 C leaves the
core's integrator 2 cascodes xk_2p and xk_2n only 8 mV above the 0.12 V
floor (VDS 0.128 V, still saturated), and several DAC and expander
cascodes 3 to 60 mV short of the 80 mV of spare that the plan asks.

## Layout of the repository

| Folder | Holds |
|---|---|
| circuits/ | one SPICE subcircuit a cell, with the reasons for the sizes beside the devices |
| benches/ | ngspice decks, the trim, model and core-load command benches and the uncompensated reference |
| layout/ | the gdstk script of the drawn core |
| quotl/ | measurement code (IMD from a transient, gain and cutoff from .ac, noise on Ip − In), the trim search and the behavioural model |
| scripts/ | the gm/ID sweep and lookup, the budget tables, the IMD sensitivity run, the plots and the layout picture |
| tables/ | gm/ID and mismatch tables, the extracted C-node loads and the IMD sensitivity table, each generated by the script that it names |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| tests/ | pytest tests, their own inputs in tests/cases/ and the planted faults in tests/faults/ |
| doc/ | design review, design notes, budget tables, plots and the layout picture |

The design review, with the test that covers each case, is in
doc/design_review.rst, and each failure met on the way, with its cause and
fix, is in doc/design_notes.rst.
