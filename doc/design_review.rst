Design review
=============

Two reviews shaped the macro. The plan was reviewed by reading and hand
calculation before any circuit existed (cases R1 to R8, M1 to M7, and S1
from a second reading). Its revision after the first landing was reviewed in
the same way, and its gain trim in a second pass (cases V1 to V12). Each
case below is a way in which the plan breaks, with the fix that the design
carries and the test or run that covers it.

Unless a row says otherwise, a figure comes from one ``signoff run
signoff/quotl.toml`` on the circuits of this commit, whose rows cutoff,
imd_difference and imd_sum run on the extracted core and every other row on
the schematic of the whole macro with the extracted core inside
(``--samples 0`` except where seeds are named). Runs named outside CI were
made on the circuits of commit db5c459, whose figures at ``--samples 0`` are
those of this commit. tt is 1.8 V and 27 C, ss_cold
1.5 V and 0 C, ff_hot 1.98 V and 70 C. The README's results table holds the
same run.

Plan review
-----------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - Every node with a g-scaled current and a capacitance has a pole that
       moves with g. With the plan's first areas the mirrors and A nodes alone
       gave -28 to -37 dBc.
     - serious
     - k = 3 runs the core at 15 nA on w=4 l=2 units, and the expander sinks
       3·Ig_f at its E node. Where noise asked for larger devices, the IMD
       sensitivity table (50 fF node by node) chose the nodes that could
       take them.
     - imd_difference and imd_sum at the three corners (difference -42.58, -43.57, -40.98 dBc and sum -46.88, -46.81, -46.54 dBc at tt, ss_cold, ff_hot, extracted core),
       imd_compare, and the IMD sensitivity table of doc/budgets.md
   * - R2
     - The compressor's g_f passes a pfet mirror, the expander's does not,
       and IC passes the fold mirror, so the three copies of g differ in
       phase.
     - serious
     - The expander takes Ig_f straight from the generator. The compressor's
       Ig_f mirror has a lead capacitor (169 fF of area) on its cascode
       node. Only Ib − IC passes the fold (V5).
     - gpath bench at the three corners, outside CI (compressor g_f -0.39°, +0.07°, -0.99°, expander g_f across its follower -0.91°, -1.00°, -0.82°, IC -1.91°, -1.95°, -1.82° at tt, ss_cold, ff_hot, against 2°)
   * - R3
     - Device mismatch at the plan's areas gives a gain sigma near 4.6 %,
       and 29 of 30 then pass with 2 to 25 % probability.
     - serious
     - The small units that R1 needs match poorly (11.7 % estimated
       untrimmed), so the gain is trimmed at 27 C with the cutoff (V4, V9 to
       V11).
     - trim_yield with 30 seeds at ss_cold (30 of 30 at g = 1, 0 of 30 with g = 1/16 counted; trimmed gain at ss_cold -0.08 dB mean, σ 0.10 dB, against an untrimmed σ of 1.44 dB), the gain σ table of
       doc/budgets.md, and the project's row imd_mismatch (five seeds at
       ss_cold, -39.4 to -45.7 dBc)
   * - R4
     - The plan's noise count left out devices that the topology needs, and
       flicker is about a quarter of the power.
     - serious
     - k = 3, the compressor's and expander's bias pairs off the signal
       nodes (V2), and larger loop devices where the IMD sensitivity table
       allowed them. Still over at ss_cold; the attempts are in the design
       notes.
     - noise row (39.06, 40.66 and 38.00 pA rms at tt, ss_cold and ff_hot, pending) and the bench's contributor list
   * - R5
     - One floating source gives Ip - In = 2·Is, so .noise referred to Is
       reads half the specified figure.
     - serious
     - The bench doubles the source-referred rms and says so.
     - tests/test_noise.py, whose known case fails on a factor of 2
   * - R6
     - A reference without the compensation outputs also loses Io at the C
       nodes, so the filter stops instead of showing the uncompensated
       response.
     - serious
     - The reference core sends the generator's M3 to XS and adds a copy of
       the C_G sink on F, so the fold carries Ib alone and every C node
       keeps its Io. The core fault ties one fold copy to the Io line, in
       the schematic and in the drawing.
     - imd_compare (improvement 20.6, 22.6 and 18.3 dB at tt, ss_cold and ff_hot), the core fault, which fails
       imd_typical, and tests/test_reference.py
   * - R7
     - C_G drives more gates than the integrators' C nodes, so IC comes out
       10 % too large.
     - serious
     - Each integrator C node carries dummy gates up to the eleven Ig_f
       gates on CG, in the schematic and in the drawing.
     - the gate-load tables of doc/budgets.md, schematic and extracted
       (0.14 % of C at most at tt, extracted), and the quotl_core row
       c_load_spread (0.158 % at most, at ss_cold)
   * - R8
     - Integrator 1's input swings by 0.89 of its bias, so with mismatch its
       trough may cut off.
     - serious
     - k = 3, and the fold's share of each C-node sink is only Ib − IC.
     - the project's row imd_mismatch, imd on five seeded mismatch samples
       at ss_cold in CI (-39.4 to -45.7 dBc)
   * - M1
     - With a fold, a pfet source of Io leaves the common-gate device without
       current, and the C-node sinks vanish.
     - minor
     - The fold source carries Io + Ib, Ib = Io/3.
     - every bench's operating point prints V(C1P), and a missing sink shows
       there
   * - M2
     - g reaches the core through the generator's pole, 74 % and -42 degrees,
       so the uncompensated products are near -23 dBc.
     - minor
     - imd prints the g_f modulation depth, and the datasheet states the
       generator's pole from the model bench.
     - imd (gf_depth_pct 15.0 % at tt), model bench (generator pole 4.94 to
       6.34 kHz), datasheet (The g path)
   * - M3
     - The supply-drift line read "≥ 1 %".
     - minor
     - The plan now reads ≤ 1 %.
     - cutoff row at 1.5 and 1.98 V
   * - M4
     - A g step from 1/16 to 1 asks each C-node sink for -14·Io, which clips.
     - minor
     - The generator slews at ω0 and the fold limits IC to Ib = Io/3.
       Nothing latches, but integrator 1 is starved during the rise (S1).
     - gstep bench, ``make gstep`` outside CI (gstep at tt, ss_cold and ff_hot, --samples 0: A1P falls to 31, 25 and 40 mV on the rise, the output swing settles 1.08 to 1.15 dB above its level at g = 1/16, the static gain against g and the roll-off of the nodes whose pole follows g, and returns to that level within 0.01 dB after the fall; the run ends normally at every corner)
   * - M5
     - A failed operating point silently becomes a transient one.
     - minor
     - Every deck prints V(C1P) and I(VDD) from its .op and prints an ERROR
       line when V(C1P) is off its bias, which voids the run.
     - every bench
   * - M6
     - A 1 GΩ shunt on IG loses much of the current at small g.
     - minor
     - The benches use 10 GΩ.
     - every bench
   * - M7
     - An input below its bias pulls INP under VSS.
     - minor
     - The overload bench drives 20 nA peak on 10 nA of bias for 2 ms, and
       the datasheet states what it records.
     - overload bench, ``make overload`` outside CI (datasheet, Behaviour
       outside the linear range)
   * - S1
     - Users are told to supply 10 nA/g, but no bench uses that bias. With
       10 nA/g that follows g at once, integrator 1's trough falls from 1.6
       to 0.76 nA and the sum product rises from -45.7 to -37.2 dBc (imd
       bench with that bias, tt, one run outside CI, first cut). A fast rise
       of g would cut integrator 1 off.
     - serious
     - The input bias is specified as 10 nA/g_f, g_f being g through a
       first-order low-pass no faster than the generator's pole (5.65 kHz).
       The bench's 0.5 pF on INP still makes a pole that moves with the
       bias.
     - the project's row imd_following_bias on the imd_bias bench
       (-39.5, -40.5 and -37.8 dBc at tt, ss_cold and ff_hot). The gstep bench still starves integrator 1 on a step of
       g from 1/16 to 1 (A1P at 25 to 40 mV), so the case stays open on the
       pending list

Review of the revision
----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - V1
     - Of the XS rail source's 223 nA only the shunt's 84 nA is freed by a
       holder; scaling the compressor's and expander's branches fourfold
       would reach the 1000 nA row.
     - serious
     - An nfet follower xh holds XS and passes only the M3 currents. The
       compressor's M2 runs at 4·Iref and its M3 at 2·Ig_f, the expander's
       M3 at 2·x·Iref, each costed in the design notes before it was taken.
       C and Io are unchanged.
     - supply_current (821.6 nA at tt), and the supply table of doc/budgets.md
       (821.8 nA at tt, .op)
   * - V2
     - A branch that holds a bias pair on a signal node adds the pair's shot
       noise when it is scaled.
     - serious
     - The compressor and expander are alternating loops whose bias
       currents return at their X and E nodes, so no pair sits on INP, INN,
       AEP or AEN.
     - the noise row (39.06, 40.66 and 38.00 pA rms at tt, ss_cold and ff_hot, pending) and its contributor list (ss_cold:
       core 37.8 %, expander 30.2 %, compressor 23.9 %, DAC
       4.7 %, loop mirror 2.2 %, gain DAC 1.1 %)
   * - V3
     - An up-down compressor loop with M1 at VSS leaves its follower's sink
       no VDS at ss, 1.5 V, 0 C.
     - serious
     - The sources and p-wells of M1 and M4 sit on a shared level (VLC,
       VLE), a w=800 l=1 diode with its p-well on its gate, about 0.25 V at
       ss, 0 C, which cancels around the loop; INP sits near 0.68 V there.
     - the headroom table at ss_cold of doc/budgets.md, and
       imd_following_bias at every corner (-39.5, -40.5 and -37.8 dBc at tt, ss_cold and ff_hot)
   * - V4
     - No sizing meets the yield untrimmed: the untrimmed gain σ was 1.34 dB
       at ss_cold, and area that halves a block's share costs 12 to 16 dB
       of IMD.
     - serious
     - The gain trim quotl_gain_dac on the expander's Iref, set from the
       same production sweeps as the cutoff code.
     - trim_yield with 30 seeds at ss_cold (30 of 30 at g = 1, 0 of 30 with g = 1/16 counted; trimmed gain at ss_cold -0.08 dB mean, σ 0.10 dB, against an untrimmed σ of 1.44 dB), the trim bench's
       untrimmed gain beside the trimmed one, and the gain σ table of
       doc/budgets.md (11.7 % estimated untrimmed at ss)
   * - V5
     - The fold node cannot hold both IC's phase and the gain, since its
       devices move all four C-node sinks together.
     - serious
     - Each C-node sink is split: a copy on the DAC's Io line takes Io − Ib
       and only Ib − IC passes the fold, Ib = Io/3, with a fold source of
       Io + Ib. The σ table counts the fold's devices at sensitivity 1.
     - gpath (IC -1.91°, -1.95° and -1.82° against V(C_G)'s 90° lead at tt, ss_cold and ff_hot, gpath outside CI), the gain σ table, trim_yield
   * - V6
     - A follower holding XS needs its gate near 1.40 V at ss, 1.5 V, 0 C,
       which leaves 0.10 V for its bias.
     - minor
     - The follower's gate comes from a replica stack fed by the DAC; the
       headroom and XS tables show what it leaves.
     - the XS table of doc/budgets.md: each core M3 within 1 mV of its M2 at
       ss, 1.5 V, 0 C and within 6 mV at tt
   * - V7
     - A dummy gate reads 38 fF against 30 fF for a conducting copy, so more
       Ig_f copies on C_G can drift from their dummies.
     - minor
     - Every C node carries the same devices as CG, drawn alike.
     - the extracted gate-load table of doc/budgets.md (``make core-load``:
       C nodes within 0.14 % of C of CG at tt, wiring included) and the
       quotl_core row c_load_spread (0.06 to 0.16 % over the three corners,
       ``signoff run signoff/quotl_core.toml``)
   * - V8
     - Twenty picofarads a half would need 40 capacitor units, 0.09 mm² with
       the dummy ring.
     - minor
     - C stays at 10 pF.
     - the quotl_core row core_area (95239 µm² against 100000)
   * - V9
     - Five linear bits cannot give the range, the step and a 0 dB middle
       code.
     - serious
     - Seven bits, x = (65 + code)/112 from 0.580 to 1.714, steps of 0.04 to
       0.13 dB, bits from unit copies and l=4 switches on the small bits,
       default code 39 at 0 dB at tt.
     - gain_1k at the default code at every corner (-0.02, -0.14 and +0.06 dB at tt, ss_cold and ff_hot), trim_yield
   * - V10
     - A trim at 27 C cannot see the error at 0 C, and the drift from 27 C
       adds to it.
     - serious
     - Every loop device has a cascode, and each translinear pair runs at one
       current density, so the drift is small; it is its own line of the
       gain budget.
     - trim_yield, whose bench prints the untrimmed gain at 27 C beside the
       corner's (over the 30 seeds at ss_cold the untrimmed gain moves by -0.12 dB mean, σ 0.09 dB, from 27 C and 1.8 V to the corner; without mismatch the gain at the trimmed codes moves by -0.13 dB from 27 C and 1.8 V to ss, 0 C, 1.5 V and by +0.09 dB to ff, 70 C, 1.98 V (trim bench at ss_cold and ff_hot), against -0.26 and +0.26 dB at the first landing)
   * - V11
     - A gain code predicted from one point rests on the DAC's nominal law.
     - serious
     - The two fc sweeps run at gain codes 24 and 72, the gain code is
       predicted on the line through both readings, both codes are measured
       in one sweep at 27 C and 1.8 V, and a code that misses steps by one,
       at most twice.
     - tests/test_trim.py: the gain code's known answer, both orders, the
       clamp, garbled and missing inputs, and the stepping rules
   * - V12
     - Scaling only one side of the expander's Iref pair moves M1's current
       at the lowest code.
     - serious
     - The gain DAC feeds each side's source from one pfet diode and its
       copies, and the expander's E node returns that current through its
       own sink MF (W7), so both sides pass the same current at every
       code.
     - imd at gain codes 0 and 127 at tt, recorded with the crossings
       (-42.4 dBc at code 0 and -42.8 dBc at code 127, worse product)

Review of the revision after the third landing
----------------------------------------------

The third review asked that the macro solve the same equation over the
whole range of g, 1/16 to 1, with the pin table's bias of 10 nA/g a side.
Its cases W1 to W12 are below. This revision mends the structure over g
(W2, W3, W7, W8, W9, W12 and the expander's side of W5 and W6), and the
sizing of the response at g = 1/16, the compressor and the model over g
come next (W1, W4, W10, W11). A case that is not closed stands in
signoff/pending under the key named in its row.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - W1
     - The response moves with g: at g = 1/16 with 160 nA a side the
       landed macro gave fc 7.33 kHz at tt against 8.00 kHz at g = 1, and a
       1 kHz gain of -1.21 to -1.39 dB over the corners.
     - serious
     - The rows gain_1k_low_g and cutoff_low_g hold the response at
       g = 1/16, and the trim bench counts g = 1/16 in its pass. The
       remainders of W2 and W3 are gone, which brings the gain within its
       row. The cutoff still falls with g, since the nodes whose pole
       follows Ig_f lag at g = 1/16, and the response is budgeted block by
       block before it is sized (next revision).
     - gain_1k_low_g (-0.56, -0.62 and -0.52 dB at tt, ss_cold and
       ff_hot, met), cutoff_low_g (6.99 to 7.35 kHz at the held points,
       pending), trim_yield counting g = 1/16 (0 of 30, pending)
   * - W2
     - The expander's E-node follower carried 3·Ig_f plus the gain DAC's
       sink less its source, a remainder of σ 0.47 nA against 1.7 nA at
       g = 1/16.
     - serious
     - The follower M2 takes 3·Ig_f from a pfet mirror of its own, the E
       node is held by its own sink MF whose gate follows M2's drain, and
       the gain DAC has no sinks, so M2 carries the mirrored copies alone.
     - a seeded deck run of the operating points (design notes, E node
       held by its own sink: σ 0.81 % of change in M2's current against
       the core's copies from g = 1 to 1/16 over 30 seeds at ss_cold,
       under 1.5 %), trim_yield (23 of 30 seeds within ±0.7 dB at
       g = 1/16)
   * - W3
     - The generator's M1 carried IG plus its D source less its A sink,
       σ 0.34 nA against IG = 0.57 nA at g = 1/16.
     - serious
     - M1's drain is the IG pin, a follower holds its gate node AG, and the
       A sink takes its current from AG, so M1 carries the pin's current
       alone. A cascode on DG holds M1's drain near the diode's VDS.
     - the trim bench's g_f at g = 1/16 over 30 seeds at ss_cold (3.6 %
       above g at the pins on average, σ 7.1 %, against 59 % before; the
       ratio to g_f at g = 1 has σ 0.30 %, design notes, Generator input
       without a remainder)
   * - W4
     - The compressor's X-node follower carries 4·Iref plus the core's
       Ig_f copies less the GMC copies, σ 1.47 nA against 36.4 nA.
     - serious
     - Open (compressor_remainder). A flipped follower that carries its own
       feed alone was built and measured, and it failed model_agreement at
       ff_hot and moved the gain at g = 1/16 by a further 1.2 to 1.9 dB, so
       the former compressor stays (design notes, Compressor with its
       follower on a flipped follower).
     - trim_yield, once the compressor is rebuilt
   * - W5
     - A fixed cascode gate cannot hold a 16:1 current range: at ss_cold and
       g = 1/16 the compressor's M1 and M2 and the expander's M3 keep 77 to
       94 mV of VDS.
     - serious
     - The expander's M1 and M3 are plain diodes and its VCN cascodes are
       gone. The compressor's side and the weak inversion of the compressor's
       M1 and the expander's M4 are open (compressor_remainder,
       expander_output_inversion).
     - the headroom table of doc/budgets.md at ss_cold and ff_hot, g = 1 and
       1/16, at rest and at the peak (`make low-g`), whose short devices
       are listed under headroom_over_g
   * - W6
     - The VCN cascodes leave saturation at ff_hot: xexp.xc3 kept 54 mV and
       xcomp.xc1 63 mV.
     - serious
     - The expander's VCN cascodes are gone with W5. The compressor's stay
       (compressor_remainder).
     - the headroom table at ff_hot
   * - W7
     - The gain DAC's sink at the E node has no voltage window: it left
       saturation at a 9.45 nA peak at g = 1 at ff_hot.
     - serious
     - The gain DAC lost its sinks. The E node's own sink MF returns what
       reaches E at any E voltage, and it is no part of the translinear
       loop.
     - gain_1k_low_g at every corner, and the headroom table (MF in triode
       at the trough at ff_hot, g = 1, which moves only its gate)
   * - W8
     - The output pins lose gain above their stated floor: at a 0.35 V pin
       the gain fell 0.43 dB at g = 1 and 0.87 dB at g = 1/16 at ss_cold.
     - serious
     - The floor that a bench shows is stated: 0.55 V. The cascode on M4
       that would reach 0.35 V does not fit under the pin while VLE holds
       the E node's sink (output_floor_cascode).
     - the own row output_floor (0.055, 0.061 and 0.047 dB at tt, ss_cold
       and ff_hot, the worse of g = 1 and 1/16, against 0.1 dB)
   * - W9
     - The cutoff DAC's major carry: the step from code 15 to 16 was 4.72 %
       at tt and 6.23 % at ss_cold.
     - serious
     - Every device of the DAC's current is one unit, w=2 l=8: 42 in the
       base and 1 to 16 in the bits, so the largest step is 1/42. The yield
       seeds' codes still reach 31 (cutoff_code_range).
     - the code sweep of `make code-sweep` on the circuits of db5c459
       (largest step 2.46 % at tt and 2.42 % at ss_cold, code 0 to 1,
       every step rising), the trim bench
   * - W10
     - The dynamic range rests on the model's distortion: the transistors
       give 1.48 to 1.74 % THD where the model gives 1 %.
     - serious
     - Open (model_thd_dr_point), for the next revision.
     - none yet
   * - W11
     - A step of the input never excites the g path.
     - minor
     - Open (step_bench). Steps of IG and of the input at g = 1 and 1/16
       were run as decks outside CI for each changed cell (design notes),
       and the step bench comes with the next revision.
     - none in CI yet
   * - W12
     - INP sits at 0.83 V at ss at g = 1/16 with 160 nA, where the pin
       table said 0.3 to 0.5 V.
     - minor
     - The README's pin table gives the pin voltages over g and the
       corners.
     - scripts/budgets.py, whose pin table in doc/budgets.md is made at
       g = 1 and 1/16 at tt, ss_cold and ff_hot
   * - W13
     - Documents gave outputs 0.55 V to VDD, overload recovery 500 µs
       long, and no input capacitance limit.
     - minor
     - Range 0.55 to 0.6 V; deck counts from 3.91667 ms; sources 0.5 pF or
       less.
     - floor and overload benches; capacitance by none
