Comparator benches
==================

The comparator of the sub-ADC is measured by the benches of ``signoff/liftree.toml``, which
signoff runs on the extracted comparator: the timing and threshold benches at all 15 corners,
the settling bench at the five process corners, and the offset bench over 40 mismatch samples
at the typical corner. Each bench instantiates the cell ``comparator`` by name,
so signoff supplies the extracted netlist, or the schematic when you pass ``--schematic``.
Figures are printed in ps, fJ and mV, and their names end in the unit.

The bench circuit
-----------------

Every comparator in a bench is wrapped in the subcircuit ``comparator_case`` of
``benches/comparator_paths.inc``, which places it in the source network of the sub-ADC.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Pin
     - Driven by or loaded with
   * - INP, INN
     - an ideal source through 1 kOhm, the residue amplifier's output impedance that the plan
       assumes
   * - REFP, REFN
     - an ideal source through 5 kOhm and one ``trim_path``
   * - CLK
     - an ideal pulse with 20 ps edges, rising at 0.2 ns and every 10 ns after, in the block's
       timing (see Clock timing)
   * - OUTP, OUTN, READY
     - 5 fF each, for a gate input and its wire

``trim_path`` is one side's selected path of the trim selector, built from single devices. Stage
1 is one on transmission gate (NMOS 0.6/0.13 with its gate on VDD, PMOS 1.0/0.13 with its gate
on VSS) and three separate off gates of the same sizes on its output node. Stage 2 is the same,
and stage 3 is one on gate and one off gate. The far sides of the off gates go to the path
input, because the other taps of the selector are stiff nodes. The sources sit on a common mode
of ``{vdd}/2``, and 1 LSB is 50 mV.

Running the benches
-------------------

Until the layout of the comparator is merged, you run the benches on its schematic, which must
be at ``build/cells/comparator.spice``:

.. code-block:: sh

   signoff sim signoff/liftree.toml comparator_timing --schematic --corner tt_typ
   signoff sim signoff/liftree.toml comparator_settling --schematic --corner tt_typ
   signoff sim signoff/liftree.toml comparator_threshold --schematic --corner tt_typ
   signoff sim signoff/liftree.toml comparator_offset --schematic --samples 40

Leave out ``--corner`` to run all 15 corners, and add ``-j 2`` to keep to two cores. Each run
leaves its decks and ngspice logs under ``build/signoff``.

Decision time, READY delay and energy
-------------------------------------

The timing bench is the xschem testbench ``benches/comparator_timing.sch``. It places four
comparators (``comparator/comparator.sym``), each in the source network of the bench circuit
above and with its own supply and clock, so that their charges can be read apart. Two see
25 mV of overdrive and two see 1 mV, and in each pair one starts positive and one negative. The
references sit at mid-supply.

Every comparator fires in the block's timing. The clock rises at 0.2 ns with 20 ps edges,
stays high for 3.5 ns and repeats every 10 ns. The input changes sign when the clock falls at
3.7 ns, so the second firing at 10.2 ns follows a decision the other way. The run lasts 15 ns,
so that the second firing's READY arrives within it at ss.

.. list-table::
   :header-rows: 1
   :widths: 30 60

   * - Figure
     - Measured
   * - ``decision_25mv_ps``, ``decision_1mv_ps``
     - from CLK rising through VDD/2 to the rising output crossing VDD/2, the worst of the four
       firings at each overdrive. At 1 mV the comparator's own offset may turn the decision, so
       either output counts there.
   * - ``ready_25mv_ps``, ``ready_1mv_ps``
     - from CLK rising to READY rising, in the same way
   * - ``energy_25mv_fj``, ``energy_1mv_fj``
     - VDD times the charge of one firing and its reset, the worse of the two signs

The charge of a firing is all that the comparator's VDD pin draws from 0.2 ns to 10.2 ns, plus
the charge that the clock source pushes into CLK from its rising edge to its falling edge
(0.2 ns to 3.7 ns), which a CMOS clock driver would draw from VDD. The clock inverters and the
switch drive are inside the cell, so both terms include them. The charge of the input and
reference sources is not counted. The largest time step is 20 ps, and a test holds the first
firing at 25 mV within 5 % of a run at a 2 ps step.

The testbench is netlisted by ``make cells`` (or ``make testbenches``) into
``build/benches/comparator_timing.spice``, the deck that ``[[bench]] comparator_timing`` names,
so ``make signoff`` and ``.ci/run`` always run the current schematic. You can netlist it by hand:

.. code-block:: sh

   benches/netlist benches/comparator_timing.sch build/benches/comparator_timing.spice

``benches/netlist`` runs xschem in batch with ``cells/xschemrc``, a home folder of its own under
``build/xschem/`` and its undo buffer in memory, so that make can start several at once. It exits
1 and leaves no deck when xschem exits with an error or prints a warning, when a symbol is
missing, when a device pin sits on a net without a label (xschem names a pin that lost its wire
``net1`` without a warning), and when the netlist places no cell or lacks its ``.control``
block or its ``.end``. xschem descends into the comparator's own schematic, and the netlister
drops that subcircuit, because signoff supplies the cell. It puts a title line first and makes
every include path relative to the deck's folder, so the deck runs from any working folder.

The trim paths are placed with ``benches/trim_path.sym``, a primitive symbol for the subcircuit
``trim_path`` of ``benches/comparator_paths.inc``, which the deck includes. Both testbenches are
written by ``benches/draw_testbenches.py``, which is not part of the build. When you change a
testbench, change the writer and run it again (``python3 benches/draw_testbenches.py``), because
a test fails when a committed schematic differs from what the writer produces. To look at a
testbench in the editor, give xschem the project's start-up file:

.. code-block:: sh

   xschem --rcfile cells/xschemrc benches/comparator_timing.sch

On commit be34841 with the second design's schematic,
``signoff sim signoff/liftree.toml comparator_timing --schematic --corner tt_typ`` took 9 s and
gives these figures.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20

   * - Figure
     - 25 mV
     - 1 mV
   * - decision, ps
     - 277.59
     - 334.03
   * - READY, ps
     - 383.09
     - 502.75
   * - energy, fJ
     - 131.75
     - 139.82

CACE datasheet
~~~~~~~~~~~~~~

The CACE datasheet ``cace/comparator.yaml`` runs the same deck over supply and temperature at
tt. Its template ``cace/templates/comparator_timing.sch`` holds one code block, which sets the
kit's model sections, the temperature and the supply, includes the comparator netlist that CACE
writes from ``cells/comparator/comparator.sch`` and the built deck, and writes four figures to
CACE's data file. The datasheet is not part of CI. Run it from ``cace/`` after ``make cells``:

.. code-block:: sh

   cd cace
   PDK=ihp-sg13g2 PDK_ROOT=/opt/pdk cace comparator.yaml -j 2 -s schematic

CACE writes its netlists and runs under ``build/cace/``. On commit be34841 it took 33 s with two
jobs, and at 1.2 V and 27 C it gives the figures of the table above.

.. list-table::
   :header-rows: 1
   :widths: 20 16 16 16 16 16

   * - VDD, V
     - Temperature, C
     - Decision at 25 mV, ps
     - Decision at 1 mV, ps
     - READY at 25 mV, ps
     - Energy at 25 mV, fJ
   * - 1.08
     - -40
     - 431.3
     - 635.3
     - 567.2
     - 101.6
   * - 1.08
     - 27
     - 375.8
     - 490.2
     - 509.5
     - 104.4
   * - 1.08
     - 85
     - 351.0
     - 414.2
     - 484.0
     - 108.0
   * - 1.2
     - -40
     - 295.5
     - 386.6
     - 399.2
     - 128.3
   * - 1.2
     - 85
     - 271.4
     - 304.9
     - 379.2
     - 135.8
   * - 1.32
     - -40
     - 223.6
     - 270.0
     - 307.5
     - 158.2
   * - 1.32
     - 27
     - 219.5
     - 250.3
     - 306.9
     - 162.4
   * - 1.32
     - 85
     - 221.1
     - 239.9
     - 311.6
     - 167.5

These figures are of single firings. Tracking a full-scale input step between firings fails below
1.2 V or 27 C at ss and at 1.08 V and -40 C at tt (Design review record, section Supply and
temperature of the comparator).

The settling bench is not in the datasheet, because its figures come from a script that reads
the waveforms after the run. Sweep it with signoff instead, for example
``signoff sim signoff/liftree.toml comparator_settling --schematic --corner ss_typ --at vdd=1.08,1.32``.

Settling and disturbance
------------------------

The settling bench is the xschem testbench ``benches/comparator_settling.sch``. It places 15
comparators on one input network, as the block does: INP and INN each reach all 15 through one
1 kOhm resistor. Each comparator has its own 5 kOhm resistor and ``trim_path`` on each reference,
fed from one pair of reference sources, and 5 fF on each output. The comparator ``xdut`` is
probed and fired, and the other 14 (``xother[14:1]``) stay in reset with CLK at 0 V.

The deck runs three transients, each from its own operating point. ``alterparam`` and ``reset``
change the stimulus between them.

.. list-table::
   :header-rows: 1
   :widths: 14 40 40

   * - Run
     - Stimulus
     - Figure
   * - reference
     - every reference source steps from 0 V to VDD/2 + 175 mV (REFP) and VDD/2 - 175 mV (REFN)
       at 0.2 ns, the input sits at full scale, every clock is low, 30 ns
     - ``reference_settling_ns``, the time from the step until HREFP and HREFN of ``xdut`` are
       and stay within 3 mV of their final value, the later of the two
   * - input
     - INP steps from VDD/2 - 0.2 V to VDD/2 + 0.2 V and INN the other way at 0.2 ns, the
       references sit at their values, every clock is low, 10 ns
     - ``input_settling_ns``, the same for HINP and HINN
   * - firing
     - ``xdut`` fires once in the block's timing at 0.2 ns, every source holds its value, 10 ns
     - ``inp_disturbance_mv``, the largest move of INP or INN from its value at the clock edge
       over the firing and its reset, and ``ladder_disturbance_mv``, the same for the node
       between 5 kOhm and the trim path on either reference of ``xdut``

The final value of a held gate is its source's value at the end of the run, which the gate
reaches exactly, because no current flows through the closed switch once the gate is charged. A gate that is still more
than 3 mV away at the end of its run ends the bench with an error, so a short run cannot hide a
slow gate. The deck writes the waveforms with ``wrdata`` (``reference_settling.txt``,
``input_settling.txt`` and ``firing.txt``), and ``benches/comparator_settling.py``, the bench's
post script, prints the four figures. It fails on a missing, garbled or truncated file and on a
source that never steps. You can run it on any run folder:

.. code-block:: sh

   python3 benches/comparator_settling.py build/signoff/liftree.sim.comparator_settling/spec/comparator_settling/tt_typ

The largest time step is 200 ps in the reference run and 50 ps in the other two. Against 20 ps
and 5 ps, on the schematic at tt on commit be34841, the reference settling moved by 19 ps, the
input settling by 1 ps and the disturbances by 1.4 % (INP) and 1.1 % (ladder), and the run took
five times as long.

The rows ``comparator_input_settling`` (5 ns) and ``comparator_reference_settling`` (15 ns) run
at the five process corners with the typical resistor section, because neither the comparator
nor the bench holds a kit resistor, so the other resistor sections repeat these figures. The
disturbance figures have no row. On commit be34841,
``signoff sim signoff/liftree.toml comparator_settling --schematic -j 2`` gives these figures
with the second design's schematic.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - input settling, ns
     - 4.001
     - 4.562
     - 3.693
     - 4.058
     - 4.123
   * - reference settling, ns
     - 7.509
     - 10.68
     - 5.678
     - 6.871
     - 8.208
   * - INP disturbance, mV
     - 2.262
     - 2.156
     - 2.423
     - 2.221
     - 2.360
   * - ladder disturbance, mV
     - 6.493
     - 5.096
     - 7.783
     - 7.113
     - 5.762

The five corners took 107 s on two cores, about 33 s of core time a corner for the
three operating points and 50 ns of transient of 15 comparators with their trim paths.

Clock timing
------------

The threshold, offset and slice benches fire a comparator as the tree of the sub-ADC does. Its
clock is high for 3.5 ns and low for 6.5 ns of every 10 ns period, and its input moves to the
next value when the clock falls, so the comparator tracks the new input in reset for the whole
low phase before it fires again. A 50 % clock gives the comparator more time to recover than
the tree does and hides the history error that the tree would show (Design review of the
liftree plan, finding 14).

.. list-table::
   :header-rows: 1
   :widths: 40 40

   * - Event
     - Time
   * - clock rising edge starts
     - 0.2 ns, then every 10 ns
   * - clock edges
     - 20 ps
   * - clock high, at half of VDD
     - 3.5 ns (pulse width 3.48 ns)
   * - decision read
     - 3.2 ns after the rising edge starts
   * - input set, in a repeated run
     - at the end of the falling edge, 3.72 ns after the rising edge starts

``benches/block_timing.py`` holds these times and writes the clock source of every search deck.
The decision is read while the clock is still high, so a comparator that has not decided 3.2 ns
after the edge counts as undecided at that trial.

``check_clock`` in the same module reads every ``pulse(...)`` source of a deck, with times in
seconds or with the suffixes f, p, n, u and m. It refuses a clock whose high time (the width
plus half of each edge) is not 3.5 ns within 50 ps, a period other than 10 ns, a 50 % clock, a
garbled pulse and a deck without one. ``tests/test_block_timing.py`` runs it on the decks that
both search scripts write and on the timing deck (``benches/comparator_timing.sp``, or the
netlisted ``build/benches/comparator_timing.spice``), so a bench that fires with a 50 % clock
fails ``make test``.

Thresholds
----------

``benches/comparator_search.py threshold`` runs ngspice in pipe mode, one session for each
reference (REFP - REFN of 0, +150 and +350 mV), and moves the differential input INP - INN with
``alter`` between runs.

The first-firing threshold is found from the operating point with the clock low, one firing a
run, and each run ends with the falling edge. The interval starts at the reference plus and
minus 1/2 LSB and is halved until it is no wider than 0.21 mV. Each end of the interval is then
fired at unless a trial already decided there, so a threshold is printed only when its lower
end decided below and its upper end above. A trial that leaves the latch undecided at the read
time lies on the threshold, closer than the latch resolves in 3.2 ns, so the interval closes to
0.21 mV around that trial and both of its ends must then decide. Without the straddle, or when
an end of the interval has not decided, the error is printed as 50 mV and no threshold is
printed. A comparator that never decides therefore fails at the first end it fires.

The repeated-firing thresholds come from one long run that fires every 10 ns. The run pauses at
the end of each falling edge, where ``alter`` sets the next input, so the input moves when the
clock falls, as in the tree. The script reads back the time of every pause and stops with an
error when it is not within 50 ps after the edge. The decision of each firing picks
the search that the next firing serves, so each firing is a trial of the threshold after an
above decision or after a below decision. When one of the two searches is finished, a firing at
the first-firing threshold plus or minus 1/4 LSB forces the decision that the other one needs,
and that search fails when the forced firing decides the wrong way. Both searches start on the
first-firing interval widened by 1/32 LSB on each side, because a threshold outside it misses
its row anyway. A search without a straddle there is repeated over the reference plus and minus
1/2 LSB, so that a large difference is still measured.

For each reference the bench prints the three thresholds, the worst error from the reference,
and the worst difference of a repeated threshold from the first one.

Offset
------

``benches/comparator_search.py offset`` finds the first-firing threshold at reference 0 over
plus and minus 1 LSB, to cover five times the 11 mV limit of the sigma. Each firing runs from
the operating point and is read 3.2 ns after the rising edge, as in the threshold bench. It
then fires again at both ends of the final interval and fails when either decides the other
way. A failed search
prints 1000 mV, which lifts the sigma of 40 samples past its limit on its own.

Signoff runs each sample with the kit's mismatch sections and its own seed. The kit draws the
mismatch of each device when ngspice reads the netlist, so it stays fixed for every run of a
session. Two full searches in one session gave the same interval in samples 1, 2 and 5, and
each matched the figure of its signoff run.

Accuracy of the simulation
--------------------------

The thresholds need a reltol of 1e-5. With the default 1e-3 a repeated threshold moved by 6 mV,
and with 1e-4 the thresholds still moved by up to 0.4 mV when the same search ran with
another step sequence. At 1e-5 every threshold of the sf corner was the same as with 3e-6 and as
with a largest step of 0.1 ns in place of 0.5 ns. The offset bench keeps 1e-4, because 0.4 mV is
lost in a sigma of some 10 mV.

A run that stops with too small a time step is run again with the gear method. In the 40
samples this happened once.

Rows
----

.. list-table::
   :header-rows: 1
   :widths: 34 40 12

   * - Row
     - Figure
     - Limit
   * - comparator_decision_25mv
     - ``comparator_timing.decision_25mv_ps``
     - 450 ps
   * - comparator_decision_1mv
     - ``comparator_timing.decision_1mv_ps``
     - 700 ps
   * - comparator_energy
     - ``comparator_timing.energy_25mv_fj``
     - 120 fJ
   * - comparator_energy_1mv (stretch)
     - ``comparator_timing.energy_1mv_fj``
     - 120 fJ
   * - comparator_decision_budget
     - ``comparator_timing.decision_25mv_ps``
     - 330 ps
   * - comparator_energy_budget
     - ``comparator_timing.energy_25mv_fj``
     - 125 fJ
   * - comparator_input_settling, five process corners
     - ``comparator_settling.input_settling_ns``
     - 5 ns
   * - comparator_reference_settling, five process corners
     - ``comparator_settling.reference_settling_ns``
     - 15 ns
   * - comparator_threshold_error_0, _150, _350
     - ``comparator_threshold.error_ref0_mv`` and so on
     - 6.25 mV
   * - comparator_repeat_difference_0, _150, _350
     - ``comparator_threshold.repeat_difference_ref0_mv`` and so on
     - 1.5625 mV
   * - comparator_offset_sigma, 40 samples
     - sigma of ``comparator_offset.threshold_mv``
     - 11 mV

Results on the extracted cell
-----------------------------

These figures come from ``signoff run signoff/liftree.toml -j 7`` on commit 194de07, on the
extracted comparator. The resistor corners gave the same figures as ``typ`` at every process
corner, since neither the comparator nor the bench holds a kit resistor, so only the process
corners are shown.

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Figure
     - tt
     - ss
     - ff
     - sf
     - fs
   * - decision at 25 mV, ps
     - 633.1
     - 902.1
     - 470.6
     - 680.5
     - 601.0
   * - decision at 1 mV, ps
     - 759.5
     - 1234.7
     - 521.9
     - 807.6
     - 733.3
   * - energy at 25 mV, fJ
     - 303.5
     - 297.3
     - 312.2
     - 301.4
     - 305.3
   * - threshold error at 0 mV, mV
     - 1.37
     - 1.03
     - 2.55
     - 0.79
     - 1.96
   * - threshold error at 150 mV, mV
     - 0.59
     - 2.55
     - 1.59
     - 1.27
     - 0.81
   * - threshold error at 350 mV, mV
     - 1.84
     - 2.05
     - 3.77
     - 1.25
     - 2.41
   * - repeat difference at 350 mV, mV
     - 1.35
     - 1.56
     - 0.93
     - 1.35
     - 1.14
   * - input settling, ns
     - 4.85
     - 5.51
     - 4.47
     - 4.92
     - 4.93
   * - reference settling, ns
     - 8.29
     - 11.84
     - 6.24
     - 7.58
     - 9.07
   * - INP disturbance, mV
     - 1.19
     - 1.20
     - 1.29
     - 1.28
     - 1.26
   * - ladder disturbance, mV
     - 4.00
     - 3.34
     - 4.39
     - 3.85
     - 4.40

The repeat difference at 0 and 150 mV lies between 0.10 mV and 0.93 mV over the 15 corners. The
offset sigma over 40 samples is 8.10 mV. The decision times, the energies and the input
settling at ss miss their rows, which ``signoff/pending`` lists with these figures.

Run time
--------

On the extracted comparator of commit 51ef24e with its two bench reference paths (78 and 40
transistors), at tt,
one thread, a reltol of 1e-5 and a largest step of 0.5 ns, an operating point and 1.5 ns of
transient take 0.56 s of analysis, and an operating point and one 10 ns firing 0.90 s (about 2 s
with ngspice's start and the netlist loading). The threshold bench spends 0.44 s to 0.57 s on a
first firing and 0.52 s to 0.84 s on each 10 ns cycle of a repeated run, outputs read included.
The whole sign-off took 14 min 21 s with ``-j 7`` on commit 194de07, while other simulations ran
beside it.

Tests
-----

``tests/test_comparator_bench.py`` runs the search on stand-in comparators in Python and the
script on the behavioural comparator of ``tests/cases/comparator_stub.spice``
with resistors for the trim-path devices. It covers thresholds found within the resolution and
two thresholds just over the resolution apart, errors and repeat differences just past and just
inside their limits, the worst of unequal values in both orders, comparators stuck above, stuck
below or never deciding, a chain that cannot be forced below, and missing, garbled, truncated or
wrongly connected netlists, which must end the script with a non-zero exit. In the block's
timing it fires the behavioural comparator in one repeated run and reads its input on both
sides of every falling edge, refuses a pause 51 ps late, 2 ps early or without a time, and
shows that a decision slower than the read time counts as no decision.
``tests/test_block_timing.py`` tests the clock checker with the block's clock, a 50 % clock,
high times just past 50 ps on both sides, wrong periods, garbled and missing pulses, and then
runs it on the decks (see Clock timing).

``tests/test_comparator_testbenches.py`` netlists both testbenches and checks each deck: the
title line, the comparators and their source network against ``comparator_case``, the measures
and figures of the timing deck, the columns that the settling script reads, and every clock in
the block's timing. A 50 % clock, other high times and periods, and a garbled or missing pulse
are refused. A truncated, garbled or empty schematic, a missing trim path or comparator symbol
and a lost wire must end the netlister with a non-zero exit and leave no deck. The tests run the
timing deck on the behavioural comparator with either output the slower one, just inside and
just past the decision and energy budgets, and without decisions, and they compare its first
firing at 25 mV with a run at a 2 ps step on the comparator's reference device list, within 5 %.
They also check that the committed schematics are what the writer produces.

``tests/test_comparator_settling.py`` runs the settling script on made-up waveforms: settling
times just inside and just past both limits, the later side and the larger disturbance in both
orders, a wave that leaves the band again, a gate that has not settled at the end of its run,
and missing, empty, garbled, truncated or unordered files, which must end the script with a
non-zero exit. It runs the deck on the sampled-gate comparator of
``tests/cases/sampled_stub.spice``. Its input settling must match one pole of 15 hold capacitors
behind 1 kOhm, its reference settling one pole behind 5 kOhm and the trim path, and its clock
kick must reach INP divided by the hold capacitors in reset. ``tests/test_cace.py`` reads the
CACE datasheet and checks that it names the comparator, its pins, the timing deck and the budget
limits.

Slice thresholds
----------------

``benches/slice_search.py`` measures the thresholds of the comparator slice, which holds the
comparator, its REFP and REFN trim selectors and the predecoders, on the extracted reference
ladder. Signoff runs it with the cell ``slice``, so ``$SIGNOFF_NETLIST`` holds the extracted
slice alone. The script extracts the ladder itself into the run folder:

.. code-block:: sh

   signoff extract signoff/liftree.toml ladder -j 1 \
       --out $SIGNOFF_DIR/ladder_extract --to $SIGNOFF_DIR/ladder_extract

When you run this extraction by hand, always give ``--out``, because its default folder is the
report folder of a running sign-off, and the extraction empties it first. A failed extraction,
or one that leaves no ``ladder.spice`` holding the subcircuit ``ladder``, ends the script with a
non-zero exit, as does any ngspice error.

One ngspice session holds the ladder with PD low and slices 1, 8 and 15 side by side, each with
its own input and trim sources, all on one clock in the block's timing, so the searches of the
three slices fire together.

.. list-table::
   :header-rows: 1
   :widths: 20 60

   * - Slice pin
     - Driven by or loaded with
   * - INP, INN
     - VDD/2 plus and minus half the differential input, from ideal sources through 1 kOhm each
   * - P0 to P16
     - Pi on ladder tap j = 4(k - 8) + (i - 8)
   * - N0 to N16
     - Ni on ladder tap j = -4(k - 8) - (i - 8)
   * - TRIM0 to TRIM4
     - DC sources at 0 or VDD, changed with ``alter`` before a search starts
   * - CLK
     - the clock of the comparator benches, in the block's timing
   * - OUTP, OUTN, READY
     - 5 fF each

Tap j is TPj for j above 0, TN|j| below 0 and VCM at 0. Slice k at trim code c then has the
threshold (k - 8) x 50 mV + (min(c, 16) - 8) x 12.5 mV.

The searches are those of the comparator threshold bench, with the same read time and the same
pause at each falling edge, over the ideal threshold plus and minus 1 LSB and down to 0.21 mV,
so that an error of up to 1 LSB is measured rather than left as a failed search. The session
adds the option ``klu`` to the comparator bench's ``reltol`` of 1e-5. The extracted ladder's
coupling capacitors make ngspice's default sparse solver spend most of a firing factoring the
matrix, and KLU took a third of the time over the same time points (one 10 ns cycle of the three
slices and the ladder at tt: 34.7 s by default, 11.3 s with KLU, on the slice and ladder of
commit 8136819). The bench first finds the first-firing thresholds at code 8, then runs the
repeated firings every 10 ns at codes 8, 0 and 16, each code in a run of its own from the
operating point. The firings that force a decision go 1/4 LSB to either side of the code-8
first-firing threshold moved by (c - 8) x 12.5 mV.

.. list-table::
   :header-rows: 1
   :widths: 34 50

   * - Figure
     - Meaning
   * - ``threshold_k15_code8_first_mv`` and so on
     - every threshold found, by slice, code and firing (``first``, ``above``, ``below``)
   * - ``error_code8_first_mv``
     - worst \|threshold - (k - 8) x 50 mV\| of the three slices at code 8, first firing
   * - ``error_code8_repeated_mv``
     - the same for the repeated firings after an above and after a below decision
   * - ``trim_step_error_mv``
     - worst \|step - 100 mV\| over the slices, both repeated firings, and the steps from code
       0 to 8 and from 8 to 16, each step taken between thresholds of the same firing

A search whose final interval does not straddle the threshold, or a firing that decides
nothing, gives no threshold. The figures that need it are then printed as 50 mV, and a line
names the failed search.

``benches/slice_search.py ideal`` checks the trim step against ideal taps. It places slices 8
and 15 twice in one session, once on the extracted ladder and once on sources at VDD/2 +
j x 6.25 mV, and finds the first-firing thresholds at codes 8, 0 and 16. ``trim_step_ratio`` is
the ladder's step over the ideal-tap step, the one of the four that lies farthest from 1. A
ladder unit that is twice too large or taps that are mirrored about VCM move the ratio or leave
a search without a straddle. Either fails the row, because a failed search prints a ratio of
1000.

The script prints the seconds of each kind of firing, the seconds per firing and the time of the
whole bench with the extraction as progress lines, not as figures. You can run either bench on
its own, once the slice and the ladder are built:

.. code-block:: sh

   signoff sim signoff/liftree.toml slice_threshold --corner tt_typ
   signoff sim signoff/liftree.toml slice_trim_ideal --corner tt_typ

.. list-table::
   :header-rows: 1
   :widths: 30 40 12 18

   * - Row
     - Figure
     - Limit
     - Corners
   * - slice_threshold_error_first
     - ``slice_threshold.error_code8_first_mv``
     - 6.25 mV
     - tt_typ, ss_wcs, ff_bcs
   * - slice_threshold_error_repeated
     - ``slice_threshold.error_code8_repeated_mv``
     - 6.25 mV
     - tt_typ, ss_wcs, ff_bcs
   * - slice_trim_step_error
     - ``slice_threshold.trim_step_error_mv``
     - 6.25 mV
     - tt_typ, ss_wcs, ff_bcs
   * - slice_trim_step_ratio
     - ``slice_trim_ideal.trim_step_ratio``
     - 0.9 to 1.1
     - tt_typ

The calibration bench covers all 15 corners, so these rows run at three corners and the ratio
at the typical corner only.

These figures come from ``signoff run signoff/liftree.toml -j 7`` on commit 194de07, with the
sampled comparator in the slice. Slices 8 and 15 hold their thresholds within 4.4 mV at code 8,
while slice 1 decides 10 mV to 11 mV inside its -350 mV, which ``signoff/pending`` lists. The
comparator bench covers +350 mV only.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, mV
     - tt_typ
     - ss_wcs
     - ff_bcs
   * - Slice 1, code 8, first firing
     - -339.16
     - -339.16
     - -339.94
   * - Slice 8, code 8, first firing
     - 1.27
     - 0.10
     - 2.44
   * - Slice 15, code 8, first firing
     - 351.07
     - 347.75
     - 354.39
   * - Slice 8, code 0, repeated (after above)
     - -96.78
     - -96.29
     - -96.39
   * - Slice 8, code 16, repeated (after below)
     - 100.29
     - 98.54
     - 102.25
   * - worst trim step error
     - 4.10
     - 2.64
     - 2.54

The ideal-tap bench at tt (``slice_trim_ideal``, same run) gives a trim step ratio of 1.002. One
slice_threshold bench at one corner took about 10 minutes with the extraction (9 first firings
at 5.0 s to 5.9 s and 67 to 71 repeated firings at 7.6 s to 8.0 s, the three corners side by
side beside other simulations).

``tests/test_slice_bench.py`` runs the searches on stand-in slices in Python, and the script on
the behavioural comparator wrapped in the stand-in slice of ``tests/cases/slice_stub.spice``
(an ideal selector) with the resistor ladder of ``tests/cases/ladder_stub.spice``. A small
stand-in of ``signoff extract`` copies that ladder into the run folder. The tests check every
threshold at codes 0, 8 and 16 against (k - 8) x 50 mV + (c - 8) x 12.5 mV, errors and steps
just past and just inside their limits, the worst of unequal values in both orders, slices stuck
above, stuck below or never deciding, a decision slower than the read time, swapped REFP and
REFN, a reversed trim code, a mirrored ladder, a ladder with a wrong unit, and missing, failed,
garbled and truncated extractions and netlists, which must end the script with a non-zero exit.
