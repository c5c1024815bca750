Plan review
===========

The plan of the macro was reviewed by reading and hand calculation before any
circuit existed. Each finding below is a case that breaks the plan, with the
fix that the first cut carries and the run that covers it. S1 comes from a
second reading of the plan. The figures in the last column are from the runs
named there, at tt on the schematic unless stated.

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
     - k = 3 runs the core at 15 nA. Units shrank to w=4 l=2 (translinear)
       and w=4 l=1 (pfet mirrors) after the sweep in the design notes, and
       the expander sinks 3·Ig_f at its E node.
     - imd rows at tt, ss_cold and ff_hot (-44.3 dBc at tt), imd_compare,
       and the moving-pole table of doc/budgets.md
   * - R2
     - The compressor's g_f passes a pfet mirror, the expander's does not,
       and IC passes the fold mirror, so the three copies of g differ in
       phase.
     - serious
     - The expander takes Ig_f straight from the generator, the compressor's
       Ig_f mirror is a w=4 l=1 cascoded pfet. IC still lags 4 degrees, over
       the 2 degrees planned.
     - gpath bench (compressor -1.1, expander -0.2, IC -4.0 degrees at the
       first cut) and imd
   * - R3
     - Device mismatch at the plan's areas gives a gain sigma near 4.6 %,
       and 29 of 30 then pass with 2 to 25 % probability.
     - serious
     - Not yet fixed. The units chosen for R1 are smaller than planned, so
       the spread is larger still. The C-node sinks take their DC from the
       DAC's unit array through the fold, and the D source and A sink of a
       half sit side by side.
     - trim_yield (18 of 30 at ss_cold), the sigma table of doc/budgets.md,
       and the project's row imd_mismatch (five seeds at ss_cold, -43.5 to
       -46.4 dBc)
   * - R4
     - The plan's noise count left out devices that the topology needs, and
       flicker is about a quarter of the power.
     - serious
     - k = 3 and one bias pair per compressor input. Not enough: every
       compressor and expander device adds about one input device of shot
       noise.
     - noise row (54 to 57 pA against 40, pending) and the bench's list of
       its largest contributors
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
     - The reference core moves the four C-node sinks from the fold onto
       the DAC's Io line. The core fault does the same to one sink.
     - imd_compare (fundamentals 0.6 dB apart, improvement 20 to 24 dB),
       the core fault, which fails imd_typical, and tests/test_reference.py
   * - R7
     - C_G drives more gates than the integrators' C nodes, so IC comes out
       10 % too large.
     - serious
     - Each integrator C node carries dummy gates up to the nine gates on
       CG.
     - imd and the gate-load table of doc/budgets.md
   * - R8
     - Integrator 1's input swings by 0.89 of its bias, so with mismatch its
       trough may cut off.
     - serious
     - k = 3. The trough is 1.6 nA in the imd bench at tt.
     - the project's row imd_mismatch, imd on five seeded mismatch samples
       at ss_cold in CI (-43.5 to -46.4 dBc)
   * - M1
     - With a fold, a pfet source of Io leaves the common-gate device without
       current, and the C-node sinks vanish.
     - minor
     - The fold source is two Io units.
     - every bench's operating point prints V(C1P), and a sink of Io - IC
       shows as 14 nA in the first .op
   * - M2
     - g reaches the core through the generator's pole, 74 % and -42 degrees,
       so the uncompensated products are near -23 dBc.
     - minor
     - imd prints the g_f modulation depth.
     - imd (gf_depth_pct 14.6 at tt), datasheet later
   * - M3
     - The supply-drift line read "≥ 1 %".
     - minor
     - The plan now reads ≤ 1 %.
     - cutoff row at 1.5 and 1.98 V
   * - M4
     - A g step from 1/16 to 1 asks each C-node sink for -14·Io, which clips.
     - minor
     - The generator slews at ω0 and the fold limits IC to Io. Nothing
       latches, but integrator 1 is starved during the rise (see S1).
     - gstep bench, ``make gstep`` outside CI: the output settles within
       1.5 ms to 0.4 to 0.7 dB of its level at g = 1/16 at the three
       corners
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
     - Not built yet.
     - later an overload make target
   * - S1
     - Users are told to supply 10 nA/g, but no bench uses that bias. With
       10 nA/g that follows g at once, integrator 1's trough falls from 1.6
       to 0.76 nA and the sum product rises from -45.7 to -37.2 dBc (imd
       bench with that bias, tt, one run outside CI). A fast rise of g
       would cut integrator 1 off.
     - serious
     - The input bias is specified as 10 nA/g_f, g_f being g through a
       first-order low-pass no faster than the generator's pole (5.65 kHz).
       With that bias the trough is 1.8 nA, but the sum product is -37.4
       dBc, because the bench's 0.5 pF on INP makes a pole that moves with
       the bias.
     - the project's row imd_following_bias on the imd_bias bench (-37.4,
       -37.7, -36.7 dBc at tt, ss_cold, ff_hot). The gstep bench, with the
       bias following the generator's own slew-limited law, still pulls
       integrator 1's A node to 21 to 30 mV for about 40 µs on a step of g
       from 1/16 to 1, so the case stays open on the pending list
