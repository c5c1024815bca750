Production trim
===============

Every QUOTL part carries two static codes. The cutoff code TRIM[4:0] (0 to
31) sets the integrators' tuning current Io, and fc is proportional to Io.
The gain code GTRIM[6:0] (0 to 127) scales the expander's Iref, and the
differential gain rises linearly with the code. You trim each part once, at
27 C and 1.8 V, and the part then runs with both codes held over its whole
supply and temperature range. The output offset is not trimmed. You measure
it and record it.

The trim takes three to five frequency sweeps per part, and one more for the
gain before trim. Two sweeps at fixed codes give a straight line for fc
against the cutoff code and another for the gain against the gain code. The
program predicts both codes from these lines, and a third sweep verifies
them. A code that misses is stepped by one and verified again. The gain code
does not move fc, and the cutoff code barely moves the gain at 1 kHz, so both
codes are found from the same sweeps.

The program is ``python3 -m quotl.trim``. It reads the sweep files that you
save, and the trim bench (``benches/trim_bench.py``) runs the same code
through ngspice.

Equipment
---------

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Item
     - Pins
     - Use
   * - Precision current source pair
     - INP, INN
     - 10 nA of bias into each pin, plus the differential drive of the
       sweep
   * - IREF source
     - IREF
     - 10 nA at 27 C, proportional to absolute temperature
   * - IG source
     - IG
     - a current equal to IREF, which sets g = 1
   * - Current meter or transimpedance amplifier, one per output
     - OUTP, OUTN
     - holds the pin at 0.6 V and reads the current that flows into it
   * - Network or lock-in analyser
     - INP, INN, OUTP, OUTN
     - drives the sweep and gives frequency and response
   * - Supply
     - VDD, VSS
     - 1.8 V
   * - Logic drive
     - TRIM[4:0], GTRIM[6:0]
     - 0 or VDD on each pin, through 1 kΩ
   * - Temperature-controlled handler
     - whole part
     - holds the part at 27 C

Set-up
------

These are the trim bench's sources, and your set-up must reproduce them.
Every current source needs an output resistance of 10 GΩ or more, as in the
bench, because a lower one takes part of the current at the pin.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Quantity
     - Setting
   * - Temperature
     - 27 C
   * - Supply
     - 1.8 V
   * - Input bias
     - 10 nA into INP and 10 nA into INN
   * - IREF
     - 10 nA (PTAT)
   * - IG
     - equal to IREF, so g = 1
   * - OUTP and OUTN
     - each held at 0.6 V, its current read
   * - Drive
     - differential, at most 5 nA peak per side (the level of the IMD
       bench)
   * - Sweep
     - 10 Hz to 100 kHz, 40 points per decade

The response is the differential output current over the differential input
current, (I(OUTP) − I(OUTN)) / (I(INP) − I(INN)), which is close to 1 (0 dB)
below the cutoff. Start the sweep well below the cutoff, because the program
takes the first point as the low-frequency level from which it finds the
3 dB point.

Save each sweep as a text file with one row per frequency and no blank
lines. A row holds the frequency in Hz and then either the real and the
imaginary part of the response or its magnitude, separated by spaces. The
frequency must rise from row to row, and 1 kHz must lie inside the sweep.
This is the layout of ngspice's ``wrdata``, so the bench's files can be read
in the same way.

Sweeps
------

Set both codes, wait for the part to settle, and sweep.

.. list-table::
   :header-rows: 1
   :widths: 12 18 18 52

   * - Sweep
     - TRIM[4:0]
     - GTRIM[6:0]
     - Purpose
   * - 1
     - 8
     - 24
     - first point of both lines
   * - 2
     - 24
     - 72
     - second point of both lines
   * - 3
     - predicted
     - predicted
     - verification
   * - 4 and 5
     - stepped
     - stepped
     - only after a miss, one sweep per step
   * - last
     - trimmed
     - 39
     - gain before trim, at the default gain code

The program predicts the cutoff code on the straight line through the two fc
readings, c = 8 + 16·(8 kHz − fc₈)/(fc₂₄ − fc₈), and rounds it to the
nearest code. It predicts the gain code on the straight line through the two
gains at 1 kHz taken as ratios, not in dB, because the DAC scales the gain
linearly: G = 24 + 48·(1 − a₂₄)/(a₇₂ − a₂₄) with a = 10^(gain/20), rounded
to the nearest code. A prediction beyond the range is set to the nearest end
(0 or 31, 0 or 127).

Verification
------------

One sweep at the predicted codes verifies both. A part is inside the trim
window when both of these hold:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - Window
   * - fc
     - 8 kHz ± 1.5 % (7.88 to 8.12 kHz)
   * - Gain at 1 kHz
     - 0 dB ± 0.1 dB

These windows are the constants of ``quotl/trim.py`` (TOLERANCE and
GAIN_TOLERANCE_DB), and the program applies them.

On a miss, each code whose figure is outside its window moves by one towards
its target: the cutoff code up when fc is low and down when it is high, and
the gain code up when the gain is low and down when it is high. A code whose
figure is inside stays. Both codes change in the same sweep, and the part is
verified again. At most two steps follow the prediction. A code at the end
of its range does not step further, and a step back to codes that were
already swept reuses that sweep.

Rejection
---------

.. list-table::
   :header-rows: 1
   :widths: 45 30 25

   * - Case
     - Program output
     - Action
   * - Still outside the window after the two steps
     - ``pass = 0``
     - reject the part
   * - Target beyond the code range, so the end code misses and cannot step
     - ``pass = 0``
     - reject the part
   * - fc or gain does not rise from the first sweep to the second
     - ``trim: error: ... does not rise ...``
     - reject the part
   * - A sweep file that cannot be used (the error names the file and, where
       it can, the line)
     - ``trim: error: FILE...``
     - check the set-up, sweep again and rerun

Record
------

Record these figures for every part, the rejected ones included.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Figure
     - Source
   * - code
     - the program's ``code``, the cutoff code to hold
   * - gain_code
     - the program's ``gain_code``, the gain code to hold
   * - fc_khz
     - the program's ``fc_khz``, from the last verification sweep
   * - gain_1k_db
     - the program's ``gain_1k_db``, the gain at 1 kHz after trim
   * - untrimmed_gain_1k_db
     - ``gain_1k_db`` of ``python3 -m quotl.acsweep FILE`` on the last sweep,
       at the trimmed cutoff code and gain code 39
   * - offset_na
     - I(OUTP) − I(OUTN) in nA with both codes held, 10 nA of bias on each
       input and no drive
   * - pass
     - the program's ``pass``, 1 for a part inside the window

Running the program
-------------------

Give the program a pattern for the file names, with the fields ``{code}``
and ``{gain_code}`` in Python's format syntax. Quote it for the shell:

.. code-block:: console

   $ python3 -m quotl.trim 'sweeps/part17/code{code:02d}_gain{gain_code:03d}.txt'

The program reads the files in the order of the search and prints each
reading. When the next sweep is not there yet, it stops with an error that
names the file, and exits with status 1. Set the codes in that name, save the
sweep under it, and run the same command again. The program rereads the
earlier files and goes on. When it has what it needs, it prints the codes,
the verified figures and ``pass``, and exits with status 0, whether the part
passed or not. A pattern without ``{gain_code}`` trims the cutoff code alone.

The example below ran on the sweeps that the trim bench wrote for one
ss_cold mismatch sample (``signoff sim signoff/quotl.toml trim --corner
ss_cold --samples 3``, sample 3), copied under the pattern's names. The first
run stops for the verification sweep.

.. code-block:: console

   $ python3 -m quotl.trim 'sweeps/part17/code{code:02d}_gain{gain_code:03d}.txt'
   trim: reading sweeps/part17/code08_gain024.txt
   trim: code 8, gain code 24: fc 6.6324 kHz, gain -0.131 dB
   trim: reading sweeps/part17/code24_gain072.txt
   trim: code 24, gain code 72: fc 8.5443 kHz, gain +3.448 dB
   trim: reading sweeps/part17/code19_gain025.txt
   trim: error: sweeps/part17/code19_gain025.txt: no such file

   $ python3 -m quotl.trim 'sweeps/part17/code{code:02d}_gain{gain_code:03d}.txt'
   trim: reading sweeps/part17/code08_gain024.txt
   trim: code 8, gain code 24: fc 6.6324 kHz, gain -0.131 dB
   trim: reading sweeps/part17/code24_gain072.txt
   trim: code 24, gain code 72: fc 8.5443 kHz, gain +3.448 dB
   trim: reading sweeps/part17/code19_gain025.txt
   trim: code 19, gain code 25: fc 7.9352 kHz, gain +0.027 dB
   code = 19
   gain_code = 25
   fc_khz = 7.93523
   gain_1k_db = 0.0272173
   pass = 1

The sweep for the gain before trim, at code 19 and gain code 39, is read
with ``quotl.acsweep``:

.. code-block:: console

   $ python3 -m quotl.acsweep sweeps/part17/code19_gain039.txt
   acsweep: reading sweeps/part17/code19_gain039.txt
   gain_1k_db = 1.21242
   dc_gain_db = 1.20499
   fc_khz = 7.93548
   peaking_db = 0.0151658

The trim bench names its sweeps ``trim_code{code:02d}_gain{gain_code:03d}.txt``
in each run's folder, so you can run the program on a simulated part in the
same way.

Simulated spread
----------------

The trim bench trims every mismatch sample as above, at 27 C and 1.8 V, and
then holds both codes at the corner's supply and temperature, where it reads
the gain at 1 kHz (trimmed, and at gain code 39) and the output offset, the
same I(OUTP) − I(OUTN) as in the record. ``scripts/trim_summary.py`` reads a
sign-off run's spec folder (``build/signoff/quotl/spec`` by default) and
prints, over the trim_yield samples, the number that met the cutoff and gain
rows, the number inside the trim window at 27 C, the mean, σ (over N − 1),
least and greatest of the trimmed gain, the untrimmed gain and the offset,
and the ranges of both codes. It stops with an error that names the file
when a file or a figure is missing.

.. code-block:: console

   $ python3 scripts/trim_summary.py build/signoff/quotl/spec
