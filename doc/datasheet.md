# QUOTL datasheet

QUOTL is a hard macro for a hearing-aid chip on SKY130: a differential
second-order log-domain Butterworth low-pass at 8 kHz with syllabic
companding. The input current is compressed by the gain g = IG/IREF, filtered
by a translinear core in weak inversion and expanded by 1/g at the output, so
the filter works on a signal whose level follows g. A generator built like a
fifth half-integrator feeds each integrating capacitor the current
IC = C·n·UT·ġ/g that it needs while g moves, which keeps the intermodulation
between the signal and a moving g low. The macro draws under 1 µA and holds
its cutoff and gain with two static trim codes set once in production.

Every figure below names the run that made it. Unless a line says otherwise,
the runs are one `signoff run signoff/quotl.toml` on the circuits of this
release (commit 72af6ad), with the core simulated as its extracted layout and the other cells
as schematics, at gain code 39 and cutoff code 16. "Model" marks a figure of
the behavioural model (quotl/model.py), whose parameters come from block
runs at the same corner.

## Block diagram

```
 IG ──► generator half, C_G = 10 pF ──► Ig_f copies ─────────────────┬──────────────────────┐
          │ M3 current Io + IC                                       │                      │
          └► fold: Ib − IC into each C node, beside Io − Ib          │                      │
 INP,INN ─► compressor I* = 3·Iin·Ig_f/Iref ─► integrator 1 ─► loop mirror ─► integrator 2 ─► expander (2/3)·I2·x·Iref/Ig_f ─► OUTP,OUTN
                                                   ▲                                  │                  ▲
                                                   └────── copy of I2 sunk at A1 ─────┘                  │
 IREF ─► bias: Iref lines, cascode gates     TRIM[4:0] ─► DAC: Io to every half    GTRIM[6:0] ─► gain DAC: x = (65 + code)/112
```

## Pins

| Pin | Kind | Range | Note |
|---|---|---|---|
| VDD, VSS | supply | 1.5 to 1.98 V | |
| INP, INN | current into the pin | 10 nA/g_f bias plus signal per side | pin at 0.46 to 0.83 V over g and the corners (table below) |
| OUTP, OUTN | current into the pin, sunk by the macro | pin held at 0.55 to 0.6 V, where every figure below holds | the figures below hold it at 0.6 V, and the floor bench at 0.55 V; the gain rises with the pin voltage, since the expander's output device has no cascode, and with the pins at VDD it fails the ±0.7 dB gain row (about +1.3 dB at 1.8 V at tt by hand from the floor bench's slope; no bench runs the pins above 0.6 V) |
| IREF | current into the pin | 10 nA at 27 C, proportional to absolute temperature | |
| IG | current into the pin | g·IREF, g from 1/16 to 1 | |
| TRIM[4:0] | static logic, cutoff code | 0 or VDD | fc rises with the code |
| GTRIM[6:0] | static logic, gain code | 0 or VDD | code 39 reads -0.02 dB at tt |

Drive every current pin from a source of 10 GΩ or more and 0.5 pF or less.
Capacitance on INP and INN raises the intermodulation while the input bias
follows g_f, because it takes a current C·n·UT·d(ln Iin)/dt from the input
diode. A lower source
resistance takes part of the current at the pin, most at small g: IG sits
at 0.71 V at g = 1/16 at tt, so 10 GΩ takes 11.5 % of its current there.

The pin voltages at rest follow g, with 10 nA/g a side and the outputs at
0.6 V (scripts/budgets.py, .op of the whole macro, `make low-g`):

| Corner | g | INP, INN | IREF | IG |
|---|---|---|---|---|
| tt | 1 | 0.591 V | 0.431 V | 0.828 V |
| tt | 1/16 | 0.751 V | 0.431 V | 0.713 V |
| ss_cold | 1 | 0.683 V | 0.472 V | 0.925 V |
| ss_cold | 1/16 | 0.830 V | 0.472 V | 0.820 V |
| ff_hot | 1 | 0.458 V | 0.376 V | 0.697 V |
| ff_hot | 1/16 | 0.640 V | 0.376 V | 0.568 V |

The output pins hold their current down to 0.55 V. With both pins at
0.55 V through 1 kΩ, the 1 kHz gain moves by 0.055, 0.061 and 0.047 dB
against 0.6 V at tt, ss_cold and ff_hot, the worse of g = 1 and g = 1/16
(floor bench, own row output_floor, at most 0.1 dB).

## Operating conditions

| Quantity | Range |
|---|---|
| Supply | 1.5 to 1.98 V |
| Temperature | 0 to 70 C |
| IREF | 10 nA at 27 C, PTAT |
| g | 1/16 to 1 |
| Input bias per side | 10 nA/g_f (see below) |
| Signal per side | up to the bias; at most 5 nA peak on 10 nA for the IMD figures |

### Input bias

Set each input's bias to 10 nA/g_f, where g_f is g through a first-order
low-pass at 5.65 kHz, the generator's own pole. The core then keeps its
class-A bias at every g. A bias that jumps with g leaves integrator 1 without
current after a fast rise of g. The imd bench holds the bias at 10 nA while g
moves, as the specification's bench does, and the imd_bias bench runs the same
stimulus with the 10 nA/g_f bias.

## Performance

tt is 1.8 V and 27 C, ss_cold 1.5 V and 0 C, ff_hot 1.98 V and 70 C, with the
kit's matching resistor and capacitor corners. Min and max are taken over the
three corners and, where a line says so, over mismatch samples.

| Figure | Limit | Min | Typ (tt) | Max | Conditions | Run | Netlist |
|---|---|---|---|---|---|---|---|
| Cutoff | 7.6 to 8.4 kHz | 7.92 | 7.92 to 8.09 | 8.15 kHz | codes trimmed at 27 C, 1.8 V, then held at 0 and 70 C, 1.5 and 1.98 V | trim bench | extracted core |
| Cutoff at g = 1/16 | 7.6 to 8.4 kHz | 6.99 | 7.07 to 7.26 | 7.35 kHz | as above, 160 nA a side | trim bench | extracted core |
| Gain at 1 kHz | ±0.7 dB | −0.14 | −0.02 | +0.06 dB | g = 1, default codes | ac bench | schematic, extracted core inside |
| Gain at 1 kHz at g = 1/16 | ±0.7 dB | −0.62 | −0.56 | −0.52 dB | 160 nA a side, default codes | ac bench | schematic, extracted core inside |
| Difference product (480 Hz) | ≤ −36 dBc | −43.6 | −42.6 | −41.0 dBc | 5.6 kHz tone at 5 nA on 10 nA, g = 0.8 (1 + 0.2 sin) at 5.12 kHz | imd bench | extracted core |
| Sum product (10.72 kHz) | ≤ −36 dBc | −46.9 | −46.9 | −46.5 dBc | as above | imd bench | extracted core |
| Worse product, 10 nA/g_f bias | ≤ −36 dBc | −40.5 | −39.5 | −37.8 dBc | as above, bias following g_f | imd_bias bench | schematic, extracted core inside |
| Worse product, mismatch | ≤ −36 dBc | −45.7 | | −39.4 dBc | five seeded samples at ss_cold | imd bench | schematic, extracted core inside |
| IMD improvement over no compensation (stretch) | ≥ 15 dB | 18.3 | 20.6 | 22.6 dB | against a netlist without IC | imd_compare bench | schematic, extracted core inside |
| Input-referred noise on Ip − In | ≤ 40 pA rms | 38.00 | 39.06 | 40.66 pA | 10 Hz to 8 kHz, g = 1 | noise bench | schematic, extracted core inside |
| Supply current | ≤ 1000 nA | | 821.6 nA | | g = 1 | idd bench | schematic, extracted core inside |
| Trim yield | ≥ 29 of 30 | | | 0 of 30 | 30 seeded samples at ss_cold, g = 1 and 1/16 counted | trim bench | schematic, extracted core inside |
| Model against transistors on IMD | ≤ 3 dB | 1.39 | 1.65 | 1.65 dB | worse product, same stimulus | model bench | model and extracted core |
| Worse product, model | ≤ −36 dBc | −42.2 | −40.9 | −39.3 dBc | as the imd bench | model bench | model |
| Dynamic range (stretch) | ≥ 60 dB | 74.2 | 74.6 | 74.8 dB | largest input at g = 1/16 with THD ≤ 1 % over the noise at g = 1 | model bench | model |
| Output floor | ≤ 0.1 dB | 0.047 | 0.055 | 0.061 dB | pins at 0.55 V through 1 kΩ against 0.6 V, worse of g = 1 and 1/16 | floor bench | schematic, extracted core inside |

The noise at ss_cold misses its limit by 0.66 pA, and the cutoff at
g = 1/16 its lower limit by up to 0.61 kHz; see Open items. The
crossings of process with supply and temperature (`make crossings`, ss and
ff at 1.5 and 1.98 V, 0 and 70 C, on the circuits of db5c459) give a gain
at 1 kHz of −0.16 to +0.11 dB at g = 1 and −0.69 to −0.44 dB at g = 1/16,
a difference product of −41.0 to −43.6 dBc, a sum product of −46.3 to
−47.3 dBc and 38.0 to 40.7 pA of noise, the noise missing only at ss with
0 C.

The dynamic range divides the largest differential input, 209.6 nA rms at tt
(208.4 nA at ss_cold and ff_hot), by the noise at g = 1. The largest input is
where the model's THD reaches 1 % for a 1 kHz tone on 160 nA of bias per
side. That is 148 nA peak per side, just under the bias, where the trough of
the input current nears zero. The transistors' THD at that point has not yet
been compared with the model's (Open items).

## Gain and trim

The cutoff and the gain are trimmed once per part at 27 C and 1.8 V, and
both codes are held from then on. doc/trim_procedure.rst is the production
procedure. Over the 30 seeded samples at ss_cold of the trim bench
(`scripts/trim_summary.py` on the sign-off run):

| Figure | Mean | σ | Min | Max |
|---|---|---|---|---|
| Gain at 1 kHz after trim, at the corner | −0.08 dB | 0.10 dB | −0.31 dB | +0.13 dB |
| Gain at 1 kHz before trim (gain code 39), at the corner | +0.00 dB | 1.44 dB | −3.67 dB | +2.95 dB |
| Gain at 1 kHz at g = 1/16, codes held, at the corner | −0.56 dB | 0.17 dB | −0.91 dB | −0.24 dB |
| Cutoff at g = 1/16, codes held, at the corner | | | 6.59 kHz | 7.24 kHz |
| g_f against g at the pins, g = 1/16, 0 C | +3.6 % | 7.1 % | −10.8 % | +20.7 % |
| Output offset I(OUTP) − I(OUTN), untrimmed | −0.14 nA | 1.77 nA | −3.22 nA | +3.65 nA |

The trim chose cutoff codes 14 to 31 and gain codes 8 to 90. Every sample
ended inside the production trim window of ±1.5 % on fc at 27 C and met the
cutoff and gain rows at g = 1. At g = 1/16, 23 of the 30 keep the gain
within ±0.7 dB and none reaches 7.6 kHz, so the yield that counts both
values of g is 0 of 30. The output offset is not trimmed.

![Response over the cutoff code](ac_trim.png)

### Gain against g

The gain at 1 kHz depends on g by up to 0.6 dB over the whole range. With
the input bias following 10 nA/g (ac bench, `make low-g`):

| g | tt | ss_cold | ff_hot |
|---|---|---|---|
| 1/16 | −0.56 dB | −0.62 dB | −0.52 dB |
| 1/8 | −0.63 dB | −0.71 dB | −0.58 dB |
| 1/4 | −0.46 dB | −0.55 dB | −0.38 dB |
| 1/2 | −0.26 dB | −0.36 dB | −0.17 dB |
| 0.8 | −0.10 dB | −0.22 dB | −0.02 dB |
| 1 | −0.02 dB | −0.14 dB | +0.06 dB |

The gain at g = 1/8 misses the ±0.7 dB of the gain row by 12 mdB at ss_cold
(Open items). The expander's own gain falls by about 1.7 dB from g = 1 to
1/16, because its output device leaves weak inversion at 160 nA, and the
compressor's rises by about 1.5 dB over the same range (design notes, Gain
against g, and E node held by its own sink). The two errors offset each
other only in part.

![Gain against g](gain_g.png)

## The g path

The compressor and the expander take g_f, g through the generator's pole, and
the compensation is exact for that g_f. The model bench measures the pole at
5.58 kHz at tt, 4.94 kHz at ss_cold and 6.34 kHz at ff_hot, with 2.5 to
2.6 µs of delay at the IG pin, so that at 5.12 kHz g_f passes 74 %, 69 % and
78 % of g with 47.3, 50.8 and 43.6 degrees of lag. On the imd bench at tt,
g_f carries 15.0 % of modulation against the 20 % of g. Each g path
against V(C_G) at 5.12 kHz, from the gpath bench at tt on the circuits of
db5c459 (outside CI): the compressor's g_f −0.39 degrees, the expander's
−0.91 degrees and IC −1.91 degrees.

On a rise of g, IC can reach only the fold's Ib = Io/3, so the compensation
is exact while ln g_f rises no faster than ω0/3, about 12 krad/s at tt. A
faster rise, such as a step, makes it slew at that rate.

## Behaviour outside the linear range

**Step of g.** A step of g from 1/16 to 1 and back (`make gstep`, gstep bench
at tt, ss_cold and ff_hot, outside CI, on the circuits of db5c459) latches
nothing.
During the rise, integrator 1's input node A1P falls to 31, 25 and 40 mV,
so integrator 1 is starved while the compensation slews. The output swing
then settles 1.08 to 1.15 dB above its level at g = 1/16, which is the gain
against g above plus the roll-off at 5.6 kHz of nodes whose pole follows g,
and it returns to its level within 0.01 dB after the step down. This
behaviour stands in the pending list.

**Input overload.** A 1 kHz input of 20 nA peak on 10 nA of bias, for 2 ms at
g = 1 (`make overload`, overload bench at the three corners, --samples 0,
outside CI, on the circuits of db5c459):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| INP at its lowest, 5 nA drive before the overload | 0.563 V | 0.658 V | 0.427 V |
| INP at its lowest, during the overload | −0.25 V | −0.28 V | −0.20 V |
| INP back above 0.2 V, after the input current turns positive | 76 µs | 80 µs | 70 µs |
| Output swing during the overload, against four times the swing before | −2.6 dB | −2.7 dB | −2.7 dB |
| Output swing in the first ms after the overload, against before | +1.8 dB | +1.9 dB | +1.5 dB |
| Output swing 2 to 3 ms after the overload, against before | 0.00 dB | 0.00 dB | 0.00 dB |

While the input current is negative the input diode is off and the pin falls
below VSS. Once the current turns positive, the pin is back above 0.2 V
within 70 to 80 µs, so at 1 kHz it leaves its working range for about the
third of each overload cycle in which the current is negative, and the
output is clipped. Nothing latches,
and the output is back at its level within 2 ms of the end of the overload.

## Curves

![Output spectrum with g moving](imd_spectrum.png)

![Input-referred noise](noise_spectrum.png)

![Model IMD against the modulation](imd_model_modulation.png)

![Model IMD against the mean of g](imd_model_g.png)

The first two come from the imd and noise benches at tt, the last two from
the model with its parameters from the model bench at tt. The model's curves
keep the g paths measured at g = 0.8 and 5.12 kHz, so away from that point
they extrapolate, and the model errs by 1.4 to 1.7 dB on the pessimistic side
at the point itself.

## Layout

![Drawn core](layout.png)

The drawn core measures 307.3 by 309.9 µm, 95239 µm² (`signoff run
signoff/quotl_core.toml`: DRC clean, LVS matched with 113 devices, extraction
with 2353 fF of wiring). The other cells are schematics and carry no layout yet.

## Open items

| Item | Best figure | Reason |
|---|---|---|
| Noise | 40.66 pA at ss_cold against 40 (39.06 at tt, 38.00 at ff_hot) | nineteen sizing and topology attempts are recorded in the design notes; those that lowered it further cost more IMD than imd_following_bias has left |
| Cutoff at g = 1/16, and the yield that counts it | 6.99 to 7.35 kHz against 7.6; 0 of 30 | the nodes whose pole follows Ig_f lag at g = 1/16, and the response there is sized next |
| Gain at g = 1/8 | −0.71 dB at ss_cold against ±0.7 | the expander's and the compressor's errors over g offset each other only in part |
| Products with the mean of g at 1/16 | −32.8 to −33.9 dBc (imd_bias bench, `make low-g`) | the expander's E node is slower at small g |
| Output floor | 0.55 V, against the 0.35 V aimed at | the output device has no cascode |
| Model THD at the dynamic-range point | not compared with the transistors | the dynamic range rests on the model alone |
| Step of g | A1P at 25 to 40 mV during a step from 1/16 to 1 | integrator 1 is starved while the compensation slews |
