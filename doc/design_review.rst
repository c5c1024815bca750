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
(``--samples 0`` except where seeds are named). tt is 1.8 V and 27 C, ss_cold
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
     - imd_difference and imd_sum at the three corners (difference -41.95, -43.03, -40.54 dBc and sum -49.65, -50.28, -47.49 dBc at tt, ss_cold, ff_hot, extracted core),
       imd_compare, and the IMD sensitivity table of doc/budgets.md
   * - R2
     - The compressor's g_f passes a pfet mirror, the expander's does not,
       and IC passes the fold mirror, so the three copies of g differ in
       phase.
     - serious
     - The expander takes Ig_f straight from the generator. The compressor's
       Ig_f mirror has a lead capacitor (169 fF of area) on its cascode
       node. Only Ib − IC passes the fold (V5).
     - gpath bench at the three corners, outside CI (compressor g_f -1.22°, -0.81°, -1.80°, expander g_f -0.74°, -0.69°, -1.00°, IC -1.72°, -1.77°, -1.63° at tt, ss_cold, ff_hot, against 2°)
   * - R3
     - Device mismatch at the plan's areas gives a gain sigma near 4.6 %,
       and 29 of 30 then pass with 2 to 25 % probability.
     - serious
     - The small units that R1 needs match poorly (11.3 % estimated
       untrimmed), so the gain is trimmed at 27 C with the cutoff (V4, V9 to
       V11).
     - trim_yield with 30 seeds at ss_cold (30 of 30; trimmed gain at ss_cold -0.02 dB mean, σ 0.06 dB, against an untrimmed σ of 1.25 dB), the gain σ table of
       doc/budgets.md, and the project's row imd_mismatch (five seeds at
       ss_cold, -39.1 to -43.5 dBc)
   * - R4
     - The plan's noise count left out devices that the topology needs, and
       flicker is about a quarter of the power.
     - serious
     - k = 3, the compressor's and expander's bias pairs off the signal
       nodes (V2), and larger loop devices where the IMD sensitivity table
       allowed them. Still over at ss_cold; the attempts are in the design
       notes.
     - noise row (39.4, 41.0 and 38.5 pA rms at tt, ss_cold and ff_hot, pending) and the bench's contributor list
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
     - imd_compare (improvement 19.7, 21.7 and 17.7 dB at tt, ss_cold and ff_hot), the core fault, which fails
       imd_typical, and tests/test_reference.py
   * - R7
     - C_G drives more gates than the integrators' C nodes, so IC comes out
       10 % too large.
     - serious
     - Each integrator C node carries dummy gates up to the eleven Ig_f
       gates on CG, in the schematic and in the drawing.
     - the gate-load tables of doc/budgets.md, schematic and extracted
       (0.14 % of C at most at tt, extracted), and the quotl_core row
       c_load_spread (0.18 % at most, at ss_cold)
   * - R8
     - Integrator 1's input swings by 0.89 of its bias, so with mismatch its
       trough may cut off.
     - serious
     - k = 3, and the fold's share of each C-node sink is only Ib − IC.
     - the project's row imd_mismatch, imd on five seeded mismatch samples
       at ss_cold in CI (-39.1 to -43.5 dBc)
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
     - imd (gf_depth_pct 14.6 % at tt), model bench (generator pole 4.89 to
       6.30 kHz), datasheet (The g path)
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
     - gstep bench, ``make gstep`` outside CI (gstep at tt, ss_cold and ff_hot, --samples 0: A1P falls to 30, 25 and 40 mV on the rise, the output swing settles 1.7 to 1.8 dB above its level at g = 1/16, about 1.2 dB of it the static gain against g (design notes, Gain against g), and returns to that level within 0.01 dB after the fall; the run ends normally at every corner)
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
       (-38.4, -39.2 and -37.1 dBc at tt, ss_cold and ff_hot). The gstep bench still starves integrator 1 for tens of
       µs on a step of g from 1/16 to 1, so the case stays open on the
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
     - supply_current (772.8 nA at tt), and the supply table of doc/budgets.md
       (772.8 nA at tt, .op)
   * - V2
     - A branch that holds a bias pair on a signal node adds the pair's shot
       noise when it is scaled.
     - serious
     - The compressor and expander are alternating loops whose bias
       currents return at their X and E nodes, so no pair sits on INP, INN,
       AEP or AEN.
     - the noise row (39.4, 41.0 and 38.5 pA rms at tt, ss_cold and ff_hot, pending) and its contributor list (ss_cold:
       core 37.5 %, expander 26.7 %, compressor 23.6 %, gain
       DAC 5.4 %, DAC 4.7 %, loop mirror 2.2 %)
   * - V3
     - An up-down compressor loop with M1 at VSS leaves its follower's sink
       no VDS at ss, 1.5 V, 0 C.
     - serious
     - The sources and p-wells of M1 and M4 sit on a shared level (VLC,
       VLE), a w=800 l=1 diode with its p-well on its gate, about 0.25 V at
       ss, 0 C, which cancels around the loop; INP sits near 0.68 V there.
     - the headroom table at ss_cold of doc/budgets.md, and
       imd_following_bias at every corner (-38.4, -39.2 and -37.1 dBc at tt, ss_cold and ff_hot)
   * - V4
     - No sizing meets the yield untrimmed: the untrimmed gain σ was 1.34 dB
       at ss_cold, and area that halves a block's share costs 12 to 16 dB
       of IMD.
     - serious
     - The gain trim quotl_gain_dac on the expander's Iref, set from the
       same production sweeps as the cutoff code.
     - trim_yield with 30 seeds at ss_cold (30 of 30; trimmed gain at ss_cold -0.02 dB mean, σ 0.06 dB, against an untrimmed σ of 1.25 dB), the trim bench's
       untrimmed gain beside the trimmed one, and the gain σ table of
       doc/budgets.md (11.3 % estimated untrimmed at ss)
   * - V5
     - The fold node cannot hold both IC's phase and the gain, since its
       devices move all four C-node sinks together.
     - serious
     - Each C-node sink is split: a copy on the DAC's Io line takes Io − Ib
       and only Ib − IC passes the fold, Ib = Io/3, with a fold source of
       Io + Ib. The σ table counts the fold's devices at sensitivity 1.
     - gpath (IC -1.72°, -1.77° and -1.63° against V(C_G)'s 90° lead at tt, ss_cold and ff_hot, gpath outside CI), the gain σ table, trim_yield
   * - V6
     - A follower holding XS needs its gate near 1.40 V at ss, 1.5 V, 0 C,
       which leaves 0.10 V for its bias.
     - minor
     - The follower's gate comes from a replica stack fed by the DAC; the
       headroom and XS tables show what it leaves.
     - the XS table of doc/budgets.md: each core M3 within 7 mV of its M2 at
       ss, 1.5 V, 0 C and within 15 mV at tt
   * - V7
     - A dummy gate reads 38 fF against 30 fF for a conducting copy, so more
       Ig_f copies on C_G can drift from their dummies.
     - minor
     - Every C node carries the same devices as CG, drawn alike.
     - the extracted gate-load table of doc/budgets.md (``make core-load``:
       C nodes within 0.14 % of C of CG at tt, wiring included) and the
       quotl_core row c_load_spread (0.05 to 0.18 % over the three corners,
       ``signoff run signoff/quotl_core.toml``)
   * - V8
     - Twenty picofarads a half would need 40 capacitor units, 0.09 mm² with
       the dummy ring.
     - minor
     - C stays at 10 pF.
     - the quotl_core row core_area (91657 µm² against 100000)
   * - V9
     - Five linear bits cannot give the range, the step and a 0 dB middle
       code.
     - serious
     - Seven bits, x = (65 + code)/112 from 0.580 to 1.714, steps of 0.04 to
       0.13 dB, bits from unit copies and l=4 switches on the small bits,
       default code 39 at 0 dB at tt.
     - gain_1k at the default code at every corner (+0.01, -0.05 and -0.06 dB at tt, ss_cold and ff_hot), trim_yield
   * - V10
     - A trim at 27 C cannot see the error at 0 C, and the drift from 27 C
       adds to it.
     - serious
     - Every loop device has a cascode, and each translinear pair runs at one
       current density, so the drift is small; it is its own line of the
       gain budget.
     - trim_yield, whose bench prints the untrimmed gain at 27 C beside the
       corner's (over the 30 seeds at ss_cold the untrimmed gain moves by -0.06 dB mean, σ 0.05 dB, from 27 C and 1.8 V to the corner; without mismatch the gain at the default code moves by -0.08 dB from 27 C and 1.8 V to ss, 0 C, 1.5 V and by -0.04 dB to ff, 70 C, 1.98 V (trim bench at ss_cold and ff_hot), against -0.26 and +0.26 dB at the first landing)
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
     - The gain DAC feeds each source and its sink from one pfet diode and
       its copies, so both pass the same current at every code.
     - imd at gain codes 0 and 127 at tt, recorded with the crossings
       (-41.5 dBc at code 0 and -43.2 dBc at code 127, worse product)
