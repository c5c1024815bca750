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
| `make low-g` | the ac bench, imd_bias with the mean of g at 1/16 and 1/4, and the headroom and pin tables of doc/budgets.md, at the three corners |
| `make code-sweep` | the ac bench at all 32 cutoff codes at tt and ss_cold, and the step between adjacent codes |
| `make datasheet-plots` | the datasheet's curves in doc/, from the ac, imd, noise and model benches at tt (`make plots` is the same) |
| `make tables` | the gm/ID tables |
| `make reference` | the uncompensated bench netlist for imd_compare |

`python3 scripts/budgets.py` writes doc/budgets.md from operating points of
the whole macro.

## Pins

| Pin | Kind | Range | Bench drive |
|---|---|---|---|
| VDD, VSS | supply | 1.5 to 1.98 V | |
| INP, INN | current into the pin | 10 nA/g_f bias plus signal per side, from a source of 10 GΩ or more and 0.5 pF or less (more capacitance raises the intermodulation while the bias follows g_f); the pin voltage follows g (table below) | current source with 10 GΩ and 0.5 pF |
| OUTP, OUTN | current into the pin, sunk by the macro | pin held at 0.55 to 0.6 V, where every figure below holds; the gain rises with the pin voltage through M4, which has no cascode, and with the pins at VDD it fails the ±0.7 dB gain row (about +1.3 dB at 1.8 V at tt by hand from the floor bench's slope; no bench runs the pins above 0.6 V) | held at 0.6 V through 100 kΩ and 1 pF; at 0.55 V through 1 kΩ in the floor bench |
| IREF | current into the pin | 10 nA at 27 C, proportional to absolute temperature | current source with 10 GΩ and 0.5 pF |
| IG | current into the pin | g·IREF, g from 1/16 to 1 | as IREF |
| TRIM[4:0] | static logic, cutoff code | 0 or VDD; code 16 is 8.01 kHz at tt (signoff run, ac bench) | 1 kΩ |
| GTRIM[6:0] | static logic, gain code | 0 or VDD; code 39 is -0.02 dB at tt (signoff run, ac bench) | 1 kΩ |

The input, IREF and IG pins sit at the VGS of their diodes, so the input
pins rise with the bias at small g and IG falls with its current. Pin
voltages at rest with 10 nA/g a side, outputs at 0.6 V (scripts/budgets.py,
.op of the whole macro, `make low-g` on the circuits of db5c459, see The low end of g):

| Corner | g | Bias per side | INP, INN | IREF | IG |
|---|---|---|---|---|---|
| tt | 1 | 10 nA | 0.591 V | 0.431 V | 0.828 V |
| tt | 1/16 | 160 nA | 0.751 V | 0.431 V | 0.713 V |
| ss_cold | 1 | 10 nA | 0.683 V | 0.472 V | 0.925 V |
| ss_cold | 1/16 | 160 nA | 0.830 V | 0.472 V | 0.820 V |
| ff_hot | 1 | 10 nA | 0.458 V | 0.376 V | 0.697 V |
| ff_hot | 1/16 | 160 nA | 0.640 V | 0.376 V | 0.568 V |

IG sits a follower VGS and a cascode above the generator's input device, so
a source of 10 GΩ takes 11.5 % of the IG current at g = 1/16 at tt (design
notes, Generator input without a remainder). Drive IG from a source of
higher resistance where g matters at the low end.

The input bias must follow g no faster than the generator does: set it to
10 nA/g_f, where g_f is g through a first-order low-pass at 5.65 kHz. A bias
that jumps with g leaves integrator 1 without current after a fast rise of g.
The imd bench itself holds the bias at 10 nA, as the specification's bench
does, and the imd_bias bench runs with the 10 nA/g_f bias. After a step of g
from 1/16 to 1 even a bias that follows that law leaves integrator 1 short of
current during the rise, its A node at 25 to 40 mV (gstep bench,
signoff/pending).

The output device M4 of the expander drives the pin directly, with its
source on the level VLE. The floor bench (benches/floor.sp, own row
output_floor) holds both pins at 0.55 V through 1 kΩ, and the 1 kHz gain
there stays within 0.061 dB of that at 0.6 V at every corner, at g = 1 and
at g = 1/16 with 160 nA a side. At 0.5 V the same deck gave 0.099 to 0.129
dB (design notes, Output floor), through M4's VA of about 6.6 V. Every other
figure below holds the pins at 0.6 V.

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
circuits of this commit (72af6ad), which ended SIGNOFF OPEN: 12 of 15 spec items met,
the noise, cutoff_low_g and trim_yield open in signoff/pending, and both
planted faults caught. The core is the extracted netlist of the drawn cell
in every bench. The rows marked "extracted core" are those whose
configuration names the core as the cell that they judge, and the others
run the same macro, with the bias, the DACs, the compressor, the loop mirror
and the expander as schematics. tt is 1.8 V and 27 C, ss_cold 1.5 V and 0 C
with high wire capacitance, ff_hot 1.98 V and 70 C with low. Gain code 39
and cutoff code 16 hold except in the trim bench.

| Row | Limit | tt | ss_cold | ff_hot | Bench | Netlist | Status |
|---|---|---|---|---|---|---|---|
| Cutoff, codes trimmed at 27 C, 1.8 V and held at 0 and 70 C, 1.5 and 1.98 V | 7.6 to 8.4 kHz | 7.92 to 8.09 | 7.94 to 8.12 | 7.99 to 8.15 | trim | extracted core | met |
| The same at g = 1/16, 160 nA a side (cutoff_low_g) | 7.6 to 8.4 kHz | 7.07 to 7.26 | 6.99 to 7.22 | 7.18 to 7.35 | trim | extracted core | pending |
| Gain at 1 kHz, default codes | ±0.7 dB | -0.02 | -0.14 | +0.06 | ac | schematic, extracted core inside | met |
| The same at g = 1/16, 160 nA a side (gain_1k_low_g) | ±0.7 dB | -0.56 | -0.62 | -0.52 | ac | schematic, extracted core inside | met |
| Difference product, g moving | ≤ -36 dBc | -42.6 | -43.6 | -41.0 | imd | extracted core | met |
| Sum product, g moving | ≤ -36 dBc | -46.9 | -46.8 | -46.5 | imd | extracted core | met |
| Worse product, whole macro at typical | ≤ -36 dBc | -42.6 | | | imd | schematic, extracted core inside | met |
| Trim yield, 30 mismatch samples, g = 1 and 1/16 counted | ≥ 29 of 30 | | 0 of 30 | | trim | schematic, extracted core inside | pending |
| Input-referred noise on Ip − In, 10 Hz to 8 kHz | ≤ 40 pA rms | 39.06 | 40.66 | 38.00 | noise | schematic, extracted core inside | pending |
| Supply current, g = 1 | ≤ 1000 nA | 821.6 | | | idd | schematic, extracted core inside | met |
| Model against transistors on IMD | ≤ 3 dB | 1.65 | 1.39 | 1.64 | model | model and extracted core | met |
| Dynamic range, g from 1/16 to 1 (stretch) | ≥ 60 dB | 74.6 | 74.2 | 74.8 | model | model | met |
| IMD improvement over the uncompensated netlist (stretch) | ≥ 15 dB | 20.6 | 22.6 | 18.3 | imd_compare | schematic, extracted core inside | met |
| Worse product with the 10 nA/g_f input bias (own row) | ≤ -36 dBc | -39.5 | -40.5 | -37.8 | imd_bias | schematic, extracted core inside | met |
| Gain change with the pins at 0.55 V, worse of g = 1 and 1/16 (own row) | ≤ 0.1 dB | 0.055 | 0.061 | 0.047 | floor | schematic, extracted core inside | met |
| Worse product on five seeded mismatch samples (own row) | ≤ -36 dBc | | -39.4 to -45.7 | | imd | schematic, extracted core inside | met |
| Worse product of the behavioural model (own row) | ≤ -36 dBc | -40.9 | -42.2 | -39.3 | model | model | met |

The trim bench at ss_cold chose cutoff codes 14 to 31 and gain codes 8 to 90
over the 30 seeds, and every seed met the cutoff and gain rows at g = 1,
inside the production window of ±1.5 % on fc at 27 C. Their trimmed gain at
1 kHz at the corner is -0.08 dB on average with σ 0.10 dB (-0.31 to
+0.13 dB), against an untrimmed spread of -3.67 to +2.95 dB (σ 1.44 dB). At
g = 1/16, with both codes held, 23 of the 30 keep the gain within ±0.7 dB
(-0.24 to -0.91 dB, mean -0.56 dB) and none reaches 7.6 kHz (6.59 to
7.24 kHz), so trim_yield, which counts both values of g, reads 0 of 30.
g_f at g = 1/16 lies 3.6 % above g at the pins on average with σ 7.1 %
(-10.8 to +20.7 %). The output offset, untrimmed, is -0.14 nA on average
with σ 1.77 nA (-3.22 to +3.65 nA). The planted core fault, which ties one
fold copy to the Io line, fails imd_typical at -28.9 dBc in the same run,
and the model fault, two of C_G's four units tied to VSS, fails imd_model
at -26.1 to -24.6 dBc, as planned.

The model bench (benches/model_bench.py) measures the model's parameters in
block runs at each corner, runs the model and the transistor imd bench, and
compares them. The model's difference product lies 1.39 to 1.65 dB above
the transistors' at the three corners, and its sum product 3.4 to 4.9 dB
below, so the worse product, the difference, agrees within the row.
doc/datasheet.md gives every figure with its run, and
doc/trim_procedure.rst is the production trim procedure.

`signoff run signoff/quotl_core.toml` ends SIGNOFF PASS: DRC with no
violation, LVS with 113 devices and 26 ports matched, extraction with 2353
fF of wiring, the area row at 95239 µm² against 100000, the C-node load row
at 0.158 % of C at most (ss_cold) against 1 %, and the planted layout fault,
one C1P unit capacitor on the C1N plate, caught by LVS.

![Differential response at g = 1, codes 16 and 39](doc/ac_response.png)

![Output spectrum with g moving](doc/imd_spectrum.png)

Both pictures are drawn by `scripts/plots.py` from the ac and imd benches at
tt on the extracted core (`make datasheet-plots`, signoff sim, this commit's
circuits), with the datasheet's other curves.

## The low end of g

The runs outside CI below (low-g, code sweep, crossings, gpath, gstep,
overload) ran on the circuits of commit db5c459. This commit differs only
in the gain DAC's reference diodes, now separate unit instances, which
moves the mismatch samples and nothing at --samples 0: the sign-off runs
of both commits give the same figures at every corner to the digits shown
here, and so does scripts/budgets.py.

`make low-g` on the circuits of db5c459 (signoff sim, --samples 0,
extracted core, gain code 39, cutoff code 16) ends with an error, because
imd_bias misses -36 dBc with the mean of g at 1/16. The ac bench sweeps g
with the bias at 10 nA/g a side:

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gain at 1 kHz, g = 1 | -0.02 dB | -0.14 dB | +0.06 dB |
| g = 0.8 | -0.10 dB | -0.22 dB | -0.02 dB |
| g = 1/2 | -0.26 dB | -0.36 dB | -0.17 dB |
| g = 1/4 | -0.46 dB | -0.55 dB | -0.38 dB |
| g = 1/8 | -0.63 dB | -0.71 dB, missed | -0.58 dB |
| g = 1/16 | -0.56 dB | -0.62 dB | -0.52 dB |
| cutoff, g = 1 | 8.01 kHz | 7.09 kHz | 9.08 kHz |
| cutoff, g = 1/16 | 7.19 kHz | 6.38 kHz | 8.03 kHz |
| worse product, imd_bias, mean of g 1/4 | -40.9 dBc | -42.9 dBc | -39.2 dBc |
| the same, mean of g 1/16 | -33.5 dBc, missed | -33.9 dBc, missed | -32.8 dBc, missed |

The cutoff at g = 1/16 follows from the nodes whose pole follows Ig_f, and
the gain at g = 1/8 misses by 12 mdB at ss_cold. Both, and the products at a
mean of 1/16, stand in signoff/pending for the next revision, which sizes
the response over g. The headroom tables of doc/budgets.md, made by the same
target at ss_cold and ff_hot at g = 1 and 1/16, name every device that keeps
less than 0.12 V plus 80 mV.

The code sweep (the ac bench of `make code-sweep` at all 32 cutoff codes,
run with -j 5 on the circuits of db5c459) gives a largest step of 2.46 % at
tt and 2.42 % at ss_cold, both from code 0 to 1, with every step rising,
and code 16 at 8.01 and 7.09 kHz. fc runs from 5.81 to 10.06 kHz at tt and
from 5.14 to 8.90 kHz at ss_cold. The same runs give the gain at g = 1/16 at
-0.706 dB at code 0 at ss_cold, 6 mdB outside its row, so the target ends
with an error.

## Crossings

`make crossings` on the circuits of db5c459 (signoff sim, --samples 0,
extracted core, the ss process with high and the ff process with low wire
capacitance, gain code 39 and cutoff code 16) gave the figures below. The
noise misses its 40 pA at ss with 0 C, at either supply, so the target ends
with an error, as it should while a row misses. The gain at g = 1/16, which
the same ac runs give, stays within ±0.7 dB at every crossing (-0.44 to
-0.69 dB), and the gain at g = 1/8 misses at ss with 1.5 V and 0 C
(-0.71 dB) and at ff with 1.5 V and 0 C (-0.75 dB).

| Process | Supply | Temperature | Gain at 1 kHz (dB) | Gain at g = 1/16 (dB) | Difference product (dBc) | Sum product (dBc) | Noise (pA rms) |
|---|---|---|---|---|---|---|---|
| ss | 1.50 V | 0 C | -0.14 | -0.62 | -43.6 | -46.8 | 40.66, missed |
| ss | 1.98 V | 0 C | -0.01 | -0.56 | -43.6 | -46.9 | 40.55, missed |
| ss | 1.50 V | 70 C | +0.00 | -0.47 | -42.0 | -46.3 | 39.45 |
| ss | 1.98 V | 70 C | +0.11 | -0.44 | -42.0 | -46.4 | 39.37 |
| ff | 1.50 V | 0 C | -0.16 | -0.69 | -42.5 | -47.3 | 39.05 |
| ff | 1.98 V | 0 C | -0.04 | -0.63 | -42.5 | -47.3 | 38.97 |
| ff | 1.50 V | 70 C | -0.04 | -0.55 | -41.0 | -46.5 | 38.06 |
| ff | 1.98 V | 70 C | +0.06 | -0.52 | -41.0 | -46.5 | 38.00 |

The imd bench at the ends of the gain code (tt, same target) gave
-42.4 and -47.1 dBc for the difference and sum products at code 0 and
-42.8 and -46.6 dBc at code 127, against -36 dBc.

## Budgets

doc/budgets.md keeps the budgets device by device, written by
`python3 scripts/budgets.py` from operating points of the whole macro (tt at
1.8 V and 27 C for the supply, and ss_cold and ff_hot at g = 1 and 1/16 for
the headroom, codes 16 and 39), with the extracted gate-load table from
`make core-load` and the IMD sensitivity table from `make sensitivity`. The
lines below sum them up, and each names its run.

Supply current by block (scripts/budgets.py, .op at tt, `make low-g` on this
commit's circuits; the idd bench's transient gives 821.6 nA against 1000):

| Block | Current (nA) |
|---|---|
| bias | 61.6 |
| DAC, with the Io sources | 127.2 |
| compressor | 174.1 |
| core, the XS holder xh passing the M3 currents | 141.9 |
| loop mirror | 62.2 |
| expander, with its own Ig_f mirror into the follower | 179.3 |
| gain DAC | 75.5 |
| all branches, against I(VDD) of the same .op (821.8) | 821.7 |

The largest noise contributors on Ip − In at ss_cold (noise bench of the
signoff run, 40.66 pA in all), each of them twice, once per side:

| Device | Share of the noise power |
|---|---|
| expander output device M4, xexp.xm4_p and _n | 4.4 % each |
| compressor input diode M1, xcomp.xm1_p and _n | 3.4 % each |
| expander input diode M1, xexp.xm1_p and _n | 3.2 % each |
| core devices, the largest six | 1.8 to 2.0 % each |

By block the core gives 37.8 % of the power, the expander 30.2 %, the
compressor 23.9 %, the DAC 4.7 %, the loop mirror 2.2 % and the gain DAC
1.1 %. The extracted netlist numbers the core's devices, so they are not
named here.

Other budgets:

| Budget | Plan | Now | Run |
|---|---|---|---|
| g-path phase at 5.12 kHz against V(C_G), compressor g_f | ≤ 2° | -0.39°, +0.07°, -0.99° | gpath at tt, ss_cold, ff_hot, outside CI, circuits of db5c459 |
| the same, expander g_f, taken across its follower M2 from AEP to EP | ≤ 2° | -0.91°, -1.00°, -0.82° | the same |
| the same, IC against its 90° lead | ≤ 2° | -1.91°, -1.95°, -1.82° | the same |
| gate load on each C node against CG, extracted core with its wiring | ≤ 1 % of C | 0.14 % at tt, 0.158 % at ss_cold | `make core-load`; the quotl_core row c_load_spread |
| headroom, VDS above 0.12 V plus 80 mV, ss_cold and ff_hot, g = 1 and 1/16, at rest and at the peak | every device | 23, 32, 21 and 35 devices short, down to 0 V (compressor cascode xcomp.xc1_n at ff_hot) | scripts/budgets.py, `make low-g` |
| inversion coefficient at 320 nA, compressor M1 and expander M4 | ≤ 0.1 | 0.234 at ss_cold, 0.177 at ff_hot | the same |
| trimmed gain at ss_cold, mean and σ | ±0.3 dB, ≤ 0.2 dB | -0.08 dB, 0.10 dB | trim bench, 30 seeds at ss_cold, signoff run |

The IMD sensitivity table (`make sensitivity`, imd bench at tt on the
schematic, circuits of commit 3bcedd6, 50 fF added at one node at a time,
baseline -42.70 dBc) ranks the nodes. It was not rerun on this commit's
circuits. The compressor's Ig_f mirror node GMC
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
in deep n-well. The cell measures 307.3 by 309.9 µm, 95239 µm² against
the 0.10 mm² of the architecture's revision, and `signoff run
signoff/quotl_core.toml` passes its DRC, LVS and extraction (Results). The
picture is drawn from the GDS by scripts/layout_png.py (`make layout-png`).

## Open items

signoff/pending lists what is not met or not built, each with its reason
and best figure. At this commit they are:

- the noise row, 40.66 pA at ss_cold against 40 (39.06 at tt, 38.00 at
  ff_hot). The core, expander and compressor give 38, 30 and 24 % of the
  power and no device more than 4.4 %. Nineteen attempts are in the design
  notes, and those that went further cost more IMD than imd_following_bias
  has left.
- cutoff_low_g, 6.99 to 7.35 kHz at g = 1/16 against 7.6 kHz, and with it
  trim_yield, which counts g = 1/16 and reads 0 of 30. At g = 1 every seed
  passes.
- the gain at g = 1/8 (-0.71 dB at ss_cold) and the products with the mean
  of g at 1/16 (-32.8 to -33.9 dBc), both from `make low-g`.
- the compressor of design review W4 to W6. Its X-node follower still
  carries a difference of bias currents, its input diode is short of weak
  inversion, and its VCN cascodes are fixed. A flipped-follower compressor
  that mends all three was built and not kept, because it failed
  model_agreement at ff_hot (3.27 dB) and moved the gain at g = 1/16 by a
  further 1.2 to 1.9 dB (design notes).
- the expander's output device, short of weak inversion at 320 nA, and the
  output floor at 0.55 V instead of the 0.35 V aimed at, since M4 has no
  cascode.
- the devices of the headroom tables short of 0.12 V plus 80 mV, and the
  cutoff codes of two yield seeds above 29.
- the step of g from 1/16 to 1, which still starves integrator 1's A node
  (gstep bench, outside CI), the model's THD at the dynamic-range point
  (W10) and a step bench for every local loop (W11).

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
