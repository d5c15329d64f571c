Design review
=============

This record covers the design reviews of the plan for the 4-bit binary-search sub-ADC
``bsadc`` (liftree architecture) against the locked specification (liftree sub-ADC
specification, SG13G2 at 1.2 V). The first review took in ordinary operation, limits, errors
and mode changes, and the budgets of the comparator tree, the reference ladder with its trim,
the layout generators and the CI load. Of the sub-ADC, the layout primitives, the comparator,
the trim tree, the slice and the ladder are built so far. The boost string, the logic and the
``bsadc`` layout are not, so many findings will be checked by benches and fault entries that
later steps of the plan, section Order of work, will build. Until its check exists, a finding
stands as a row of ``signoff/pending`` with a key that starts with ``liftree-own:``.

Findings of the first review
----------------------------

The table lists the nine findings of the first design review (Design review of the liftree
plan). The plan carried each fix that the table names until the fourth review replaced the
signal replica of finding 1 with sampled gates (finding 15 below). In the last column, "step"
refers to the plan, section Order of work.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 14 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the plan, or reason for none
     - Covered by
   * - 1
     - Reference kickback scales and shifts the thresholds
     - With the reference behind 100 kOhm and 25 fF and an ideal input, comparator 15
       (350 mV) decided at 194 mV on its first firing and at 375 mV to 400 mV when fired
       every 10 ns. Comparators 1 to 5 and 11 to 15 fell outside the trim range.
     - Breaks the specification, rows ``threshold_error``, ``trim_range`` and
       ``conversion_codes``.
     - The signal reaches each comparator through a replica of its reference path, so both
       pairs see the same kick at the threshold. With three transmission gates in each path,
       comparator 15 decided at 346.8 mV to 348.5 mV at tt, ss and ff (the plan, section
       Comparator).
     - The comparator threshold rows for first and repeated firing at REFP - REFN of 0,
       +150 and +350 mV (comparators 8, 11 and 15), built with the comparator (step 3); see
       Runs of the comparator step below. The consistency run of the tree against the slice
       bench within 1/32 LSB, which needs the calibration bench (step 4) and the full
       ``bsadc`` layout (step 5), is listed in ``signoff/pending`` until then.
   * - 2
     - Wake budget left out the load behind the trim switches
     - At ss_wcs the reference capacitors alone took comparator 15 to 1/8 LSB in 41 ns to
       49 ns, and with the trim-tree nodes in 135 ns to 147 ns, so READY came after 50 ns.
     - Breaks the specification, row ``wake_to_first_valid_code`` (50 ns).
     - A boost string of about R_T/10 is connected to the threshold taps through wide switches
       for about 20 ns after PD falls. The reference decoupling capacitors are dropped, and
       the full tap load of about 2.5 pF is budgeted. The estimate is 15 ns at ss, res_wcs
       (the plan, section Budgets).
     - The wake bench at 15 corners, built with the full layout (step 5). Listed in
       ``signoff/pending`` until then.
   * - 3
     - The trimmed-threshold figure could not fail
     - A 4-step bisection inside the 1/4 LSB bracket of the sweep reported at most 0.14 LSB
       whatever the comparator did, and +0.125 LSB with the references of comparator 11
       shorted.
     - The specification, rows ``threshold_error`` and ``threshold_error_mc``, cannot fail.
     - The bisection spans the ideal threshold +- 1/2 LSB in 6 steps after checking that its
       ends decide differently. A comparator without a straddle, or a sweep that ends without
       a flip, prints 1 LSB of error and 0 headroom.
     - A test of the bench figure on a deck with a stuck comparator, and the shorted-tap
       fault entry, both built with the calibration bench (step 4). Listed in
       ``signoff/pending`` until then.
   * - 4
     - The shorted-tap fault sat outside its bench or inside the trim range
     - The short was planned in the ``bsadc`` layout, which the slice-level calibration bench
       does not contain. Two adjacent taps differ by only 6.25 mV, which the trim removes.
     - The fault could not fail CI (the plan, section Deliberate faults).
     - The ladder is folded at its centre, and the fault shorts taps +3 and -3 inside the
       ladder cell, which both benches use. Comparator 11 then reaches only 114 mV at t = +8,
       0.7 LSB short.
     - The shorted-tap fault entry against ``threshold_error``, which needs the folded ladder
       and the calibration bench (step 4). Listed in ``signoff/pending`` until then.
   * - 5
     - Halving the tail cannot fail the delay row
     - With 4 um / 0.2 um pairs at ss the decision time rose from 219 ps to 261 ps. A chain
       simulation gave 1.57 ns from TRIG to READY, and 1.70 ns with the tail halved, against
       3 ns.
     - The halved-tail fault cannot fail the specification, row ``trigger_to_ready``.
     - None. Slowing the design only to make a fault visible is not wanted, and the limit is
       locked.
     - The halved-tail fault entry on the conversion bench (step 5). Once the bench exists,
       the fault stays a listed miss in ``signoff/pending`` with its measured figures.
   * - 6
     - A generator without the kit's tech file exited 0
     - With the magicrc missing, Magic loads the technology "minimum", prints a Tcl error and
       still exits 0, so make goes on with stale outputs.
     - Breaks the requirement that a generator fails without the kit (the plan, section
       Layout).
     - Each generator checks that the loaded technology is ihp-sg13g2. If it is not, the
       generator deletes its outputs, names the missing file on stderr and exits 1.
     - The generator tests in ``tests/test_generators.py``, which run every generator with
       ``PDK=nokit`` and with an empty ``PDK_ROOT``. Built now.
   * - 7
     - CI cannot end within 60 minutes
     - The first plan needed 1,329 conversions at about 20 s each, 55 minutes on 8 cores
       before builds, DRC, LVS, extraction and fault rebuilds. The current plan needs 1,201
       conversions at 25 s, about 63 minutes on 8 cores.
     - Breaks the CI limit of 60 minutes.
     - Fewer conversions, with 8 a corner in the conversion bench, the 16-code check at the
       typical corner only and a short wake bench. The standing lever is the transistor count
       of the selectors, predecoders and replicas (the plan, section Simulation cost).
     - The CI time recorded with each landing. Nothing beyond the primitives is simulated
       yet.
   * - 8
     - Half of the wake conversions tested nothing
     - Comparator 8 takes both references from one tap through identical trees, so its
       threshold stays at 0 during wake. With comparator 15 settling at 39 ns, t_wake read
       32 ns instead of 42 ns.
     - The specification, row ``wake_to_first_valid_code``, read up to 10 ns low.
     - Inputs alternate 1/4 LSB inside the thresholds of comparators 1 and 15, and t_wake is
       READY of the conversion after the last wrong one.
     - The wake bench, built with the full layout (step 5). Listed in ``signoff/pending``
       until then.
   * - 9
     - The pair-width fault was caught by 1 mV
     - With the reference pair 20 % wider, comparator 15 left 0.75 LSB of headroom at tt but
       1 LSB at ss, right at the limit, so the fault was not caught there. These runs still
       had the kick of finding 1.
     - Weakens the fault check against the specification, row ``trim_range``.
     - Recheck with the replica comparator. If the margin stays under 1/16 LSB, an entry
       against ``trim_range_mc`` is added.
     - Rechecked on the comparator with its replica (step 3); see Runs of the comparator
       step below. The fault entry itself needs the calibration bench (step 4) and is listed
       in ``signoff/pending`` until then.

A fault entry can be added as soon as the bench that must catch it exists. Step 7 adds the
faults that are still missing by then.

Cases of the second review
--------------------------

A second review of the plan adds two cases that concern the layer-1 clock logic, the READY
logic and the wake and conversion benches. Note that both cases were found by reading the plan
and have not been simulated. None of these parts is built yet.

.. list-table::
   :header-rows: 1
   :widths: 12 36 10 24 18

   * - Case
     - Failing case
     - Status
     - Rule for the part that will build it
     - How it will be checked
   * - Case A. Releasing PD with TRIG low starts a conversion and raises READY with a false code.
     - PD falls with TRIG low and the input at +25 mV (code 8). NOR(TRIG, PD) rises at once,
       so comparator 8 evaluates while the taps are still near 0 V and the trim path needs
       about 5 ns to settle. Only the signal pair decides, comparators 12, 14 and 15 read
       above, and READY rises with D = 15. The wake bench judges only the conversions it
       triggers from 10 ns on, so every row passes.
     - Not built yet.
     - A latch that PD sets, with PD dominant, and that TRIG high clears holds the layer-1
       clock low while it is set. A conversion then starts only on the falling edge of the
       first TRIG pulse after PD falls.
     - The wake bench fails on any READY edge before the first TRIG pulse.
   * - Case B. READY stays high while the code is erased and can outlast a legal TRIG pulse.
     - At ss, with code 15 held and READY high, TRIG rises for the permitted 0.5 ns. The
       layers reset one after another at about 150 ps a layer, plus 250 ps for the READY OR,
       so READY falls about 850 ps after TRIG rises and about 350 ps after TRIG falls.
       Meanwhile D passes through wrong codes such as 7 and 3 with READY high. The rows time
       only the rising edge of READY, and no bench sets the TRIG width.
     - Not built yet.
     - Every child clock and READY are ANDed with the layer-1 clock, so all layers reset
       together and READY falls before D changes. Each AND sits in the steering path, so its
       delay counts against the 150 ps a layer that the plan, section Budgets, allows for
       steering and wire.
     - The conversion bench drives 0.5 ns TRIG pulses and checks D throughout READY high.

Each rule is written in this table and in the case's row of ``signoff/pending``, and the logic
that step 5 of the order of work builds must follow it. Each case stands as a row of
``signoff/pending`` until that logic is built and the case is simulated.

Findings of the third review
----------------------------

The fixes for cases A and B (findings 10 and 11 of Design review of the liftree plan, section
Second review) changed the architecture, so they were reviewed once more with short schematic
decks at 1.2 V and 27 C, with the review's own logic sizes and no extraction. The review
found two faults, and the plan, section Operation, carries the fix for each. As before, "step"
refers to the plan, section Order of work. Neither case has been simulated in this project,
because the logic and its benches are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 14 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 12
     - READY rises again with a stale code after a 0.5 ns TRIG pulse
     - With code 15 held, a second TRIG pulse of 0.5 ns at ss. The layer-1 clock rises again
       at 6.217 ns, but the OR of the leaves' ready outputs falls only at 6.365 ns, so READY
       peaks at 0.77 V between 6.467 ns and 6.532 ns while D reads 0000 (D3 rises again at
       6.726 ns). At tt the margin is 21 ps.
     - Code errors and a false ``trigger_to_ready`` at ss. Breaks the pin table, in which D
       is valid while READY is high.
     - READY is the OR of the eight leaves' ready outputs ANDed with the layer-1 clock and
       with the OR of the two layer-2 clocks, so it cannot rise before comparator 8 decides.
       In the review's recheck the runt was gone at ss and ff, and trigger-to-ready grew by
       27 ps.
     - The conversion bench with 0.5 ns TRIG pulses, which checks that READY rises exactly
       once after each pulse and stays under 0.12 V from the rising edge of TRIG until then,
       and that D holds the right code throughout every READY-high interval. Built with the
       logic (step 5) and listed in ``signoff/pending`` until then.
   * - 13
     - HOLD is undefined at power-up with PD low
     - At the operating point with PD and TRIG low, HOLD resolves low and comparator 8 sits
       balanced with both outputs at 1.16 V. In the transient it decides at 1.83 ns at ss
       without a TRIG edge.
     - A conversion without TRIG, the failure of case A again.
     - HOLD powers up set, because a capacitor skews its latch, and PD must be high while
       VDD ramps. Every bench starts from the PD-high operating point and releases PD.
     - The wake bench with one VDD ramp with PD low, after which any READY edge before the
       first TRIG pulse fails it. Built with the logic (step 5) and listed in
       ``signoff/pending`` until then.

The row of each finding in ``signoff/pending`` repeats its rule and its bench check.

Runs of the comparator step
---------------------------

The comparator, its benches and two schematic studies now cover findings 1 and 9 as far as
the comparator alone can. The sign-off benches run on the extracted cell at all 15 corners,
and ``--schematic`` runs them on the xschem netlist. The studies in
``benches/comparator_study.py`` run on the schematic device list with the reference paths of
the benches, at 1.2 V and 27 C. These runs are of the first comparator, with the signal
replica, which the fourth review replaced.

.. list-table::
   :header-rows: 1
   :widths: 8 34 58

   * - Finding
     - Run
     - Result
   * - 1
     - ``signoff sim signoff/liftree.toml comparator_threshold --schematic``, commit 6e584a6
     - The replica works on the schematic. At every corner the first-firing and repeated
       thresholds at 0, +150 and +350 mV lie within 1.46 mV of the reference, and first and
       repeated firing agree within 0.93 mV.
   * - 1
     - ``signoff run signoff/liftree.toml``, rows ``comparator_threshold_error_*`` and
       ``comparator_repeat_difference_*``, commit cebda1d
     - On the extracted comparator, first and repeated firing agree within 1.35 mV at every
       corner, and the threshold at 0 mV lies within 2.6 mV. At 150 mV the threshold is
       7.0 mV to 9.6 mV off and at 350 mV 12.5 mV to 16.7 mV, against 6.25 mV. These two rows
       stand in ``signoff/pending`` with their figures.
   * - 1
     - ``python3 benches/comparator_study.py kick``, commit c70b7f4
     - The threshold depends on how the signal gates are loaded against the reference gates.
       With 0.3 fF and 1 fF added to INPI and INNI, the error at 350 mV is -9.7 mV and
       -29.8 mV, at 150 mV -4.4 mV and -14.3 mV, and at 0 mV it stays at +0.02 mV.
   * - 9
     - ``python3 benches/comparator_study.py width``, commit c70b7f4
     - With the reference pair 20 % wider, the threshold at 350 mV is 341.3 mV at tt,
       337.2 mV at ss and 345.5 mV at ff, against 349.3, 349.1 and 349.5 mV with equal
       pairs.

Both results change what the later steps must do.

.. list-table::
   :header-rows: 1
   :widths: 6 30 34 30

   * - No.
     - Finding
     - Evidence
     - Consequence for the plan
   * - C1
     - The replica cancels the kick only when its wiring matches the reference path to about
       0.2 fF.
     - The kick study above: 1 fF moves the threshold at 350 mV by 30 mV, 0.6 LSB. On the
       extracted comparator the four gate lines are matched within 0.12 fF, but the replica's
       inner nodes carry less junction area than the bench's reference path, whose off
       branches are separate devices. In a study on the extracted netlist (Layout passes
       of the first comparator, below), 5 fF more on each inner node of the replica brought
       the errors at 150 mV and 350 mV from 8.4 mV and 14.9 mV to 0.84 mV and 1.81 mV at tt.
     - In the slice (step 4) the wiring of each trim tree's selected path, up to the
       comparator pins, and the replica's wiring must be drawn as copies of each other. The
       slice bench is the first place where both are extracted.
   * - C2
     - The pair-width fault is no longer caught by ``trim_range``, nor by ``trim_range_mc``.
     - The width study above: the 20 % wider reference pair also loads its gates more, and its
       larger share of the kick cancels most of the 20 % gain. The threshold of comparator 15
       moves by 4.5 mV to 12.8 mV, under 0.26 LSB, which one or two trim steps remove, so the
       headroom stays near 1.75 LSB.
     - The fault should be judged by the comparator's own threshold row at 350 mV, which the
       shift exceeds at tt and ss (limit 6.25 mV), once the extracted comparator meets that
       row. ``signoff/pending`` keeps the fault's row with this reason.
   * - C3
     - The offset sigma in the source network is larger than the plan's figure.
     - ``python3 benches/comparator_study.py offset``, commit c70b7f4, 30 samples at tt: 19.75 mV
       with mismatch on every device, 10.94 mV on the input devices alone, 6.21 mV on the latch,
       reset switches and tail, 6.26 mV on the replica and 6.91 mV on the reference paths. The
       bench on the schematic gave 17.0 mV over 40 samples and the sign-off row on the extracted
       cell 13.80 mV (commit cebda1d). The plan's 11 mV came from a probe with stiff inputs.
     - The transmission gates of the replica and the trim path add about as much offset as the
       input pair, because their on-resistance sets how far each gate recovers from the kick
       before the latch decides. The trim headroom rows (``trim_range``, ``trim_range_mc``) should be
       rechecked against this before the trim tree is sized.
   * - C4
     - The extracted comparator is about twice as slow and takes about 2.4 times the energy of
       its schematic.
     - On the extracted cell the decision at 25 mV takes 697 ps at tt and 1273 ps at ss,
       READY 1137 ps at tt, and a decision 282 fJ to 298 fJ, against 369 ps, 689 ps and
       119 fJ on the schematic (``signoff run signoff/liftree.toml`` on commit cebda1d, and
       ``signoff sim ... comparator_timing --schematic`` on commit 6e584a6). The wiring puts
       about 22 fF on each latch and integrating node. Less wiring on the gate nodes made the
       decision slower, because the same kick then moves them further.
     - With the budget's own sum, four layers at this speed exceed the 3 ns of
       ``trigger_to_ready`` at ss, and four comparators at 290 fJ with the ladder's 0.53 pJ
       exceed the 1.5 pJ of ``energy_per_conversion``. The comparator's latch needs a denser layout than the
       row generator draws, and the budget should be rechecked with extracted figures.

The plan itself is unchanged by this step. A change that answers C1 to C4 changes the
architecture and needs its own design review.

Layout passes of the first comparator
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The figures below come from the layout passes of the first comparator, the one with the signal
replica, up to the sign-off run on commit cebda1d. The extracted wiring capacitance of each net,
summed over every capacitor on it, comes from ``make cells`` and
``signoff extract signoff/liftree.toml comparator`` on commit aef7ff4. The N side of the replica
carries the same figures as the P side.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Net
     - C, fF
     - Net
     - C, fF
   * - INPI
     - 11.05
     - INNI
     - 10.97
   * - REFP
     - 10.98
     - REFN
     - 10.93
   * - XP
     - 22.31
     - XN
     - 22.32
   * - QP
     - 22.91
     - QN
     - 22.19
   * - OUTP
     - 14.80
     - OUTN
     - 16.34
   * - TAIL
     - 19.56
     - R1P, R2P
     - 4.80, 6.94

No net among CLK, READY, OUTP, OUTN, QP, QN, NR and NS couples more than 0.02 fF into any of the
four gate nets, and TAIL couples 0.35 fF into each of them. XP and XN couple to the gates of
their own side through the pair cells: XP to INPI 0.39 fF and to REFN 0.33 fF, XN to REFP
0.39 fF and to INNI 0.35 fF. The cross terms are 0.03 fF to 0.07 fF. Most of the replica's own
wiring sits between neighbouring columns. R1P couples 2.82 fF and R2P 2.11 fF into INP, R1P and
R2P 0.82 fF into each other, and R2P 1.76 fF into R2N, whose column runs beside it through the
PMOS rows. R2P couples 0.80 fF into INPI, mostly across the stage 3 switch's own columns, and
R1P 0.03 fF.

The sign-off run on commit cebda1d (``signoff run signoff/liftree.toml``, rows
``comparator_threshold_error_*`` and ``comparator_repeat_difference_*``) gives these threshold
errors at three of its corners.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 18 30

   * - Corner
     - REFP - REFN = 0, mV
     - 150 mV, mV
     - 350 mV, mV
     - Repeated firings differ by, mV
   * - tt_typ
     - 1.57
     - 8.42
     - 14.94
     - 0.10 to 0.31
   * - ss_typ
     - 2.59
     - 9.65
     - 13.89
     - 0.31 to 1.35
   * - ff_typ
     - 1.37
     - 7.82
     - 16.11
     - 0.10

The thresholds lie above the reference at every step. In a study on commit aef7ff4,
``python3 benches/comparator_search.py threshold`` was run at tt on copies of the netlist that
the bench simulated, with capacitors to VSS added. With 3 fF more on each of R1P, R2P, R1N and
R2N the errors at 0, 150 and 350 mV came to 1.57, 3.36 and 6.28 mV, and with 5 fF more to 1.46,
0.84 and 1.81 mV. Taking all of the replica's own wiring off instead, with its couplings into
INPI and INNI kept as capacitance to VSS, gave 1.76, 11.23 and 17.29 mV. The reference path of
the bench holds five separate devices with their full junctions on each internal node, where
the replica shares diffusions and has 35 % less junction area on R1 and 18 % less on R2.

The timing bench (``signoff sim signoff/liftree.toml comparator_timing --corner tt_typ``) on
commit aef7ff4 gives a decision with 25 mV overdrive in 0.68 ns to 0.70 ns, against 0.60 ns to
0.62 ns on commit 2facd80. The gate nets carry 8.4 fF less wiring than before, so the kick moves
them further. Run in ngspice on a copy of the bench's deck, the same netlist with 8 fF more on
each gate net decides in 0.60 ns to 0.62 ns again. The threshold bench on that netlist gives
1.18, 6.67 and 10.64 mV, and with 5 fF more on each replica node as well 1.18, 2.78 and
3.55 mV. CLK couples 2.6 fF into QN and 2.2 fF into QP.

Review of the trim tree and slice step
--------------------------------------

The trim tree and slice step (``cells/trim_tree``, ``generators/strip.tcl``, ``cells/slice``)
departs from the plan in four ways. Tap 16 reaches the output through three gates, the slice is
1402 um2 against 800 um2, both selectors share strips and select lines, and the inner nodes of
the selected paths carry Metal4 link lines. These were reviewed on commit 12819a0 after
``make cells -j2``, with ``signoff extract signoff/liftree.toml`` on ``trim_tree``, ``slice`` and
``comparator`` into a scratch folder, and with
``signoff sim signoff/liftree.toml comparator_threshold --corner tt_typ`` as the reference (1.57,
8.42 and 14.94 mV at 0, 150 and 350 mV). The thresholds come from short ngspice decks, not kept
in the project, that drive the extracted slice with one ideal source a tap through 5 kOhm, the
inputs through 1 kOhm and 5 fF on each output, as ``benches/comparator_paths.inc`` does, and
bisect the first-firing threshold to 0.21 mV with the search of ``benches/comparator_search.py``
(reltol 1e-5, one thread). With the bench's reference path in place of the tree, the same deck
gives 14.94 mV at 350 mV, the sign-off figure. Comparator k uses tap voltages VDD/2 +- ((k - 8)
x 25 mV + (code - 8) x 6.25 mV). Comparator 15 was swept over codes 0 to 16 and 31 at tt and
over codes 0, 3, 4, 7, 8, 11, 12, 15 and 16 at ss and ff, and comparators 1 and 8 over codes 0,
8, 15 and 16 at tt. Further decks measured the tap-side capacitance of the slice (AC at 1 MHz,
clock low), the settling of REFP - REFN after a 1 ns ramp of every tap from 0 V, the supply
current of the trim tree at ff with every tap at 0 V, and the run time of one 10 ns cycle of 15
extracted slices. Not checked: mismatch (no Monte Carlo ran on the slice), repeated firing on
the slice, the sf and fs corners, comparators other than 1, 8 and 15, the ladder and its tap
wires (not built), and the sign-off's DRC and LVS (no sign-off run). ``make test`` passed 513
cases and failed one, ``test_defaults_write_every_view[strip]``, because the test takes every
Tcl file in ``generators/`` for a generator and ``strip.tcl`` is a helper.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 14 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix, or proposal for the plan
     - Covered by
   * - S1
     - Every path of the trim tree carries more capacitance than the replica, so the slice's
       threshold error is more than twice that of the comparator on its bench.
     - Node by node (table below), Q carries 12.79 fF against 6.95 fF on R2P, R0 to R3 carry
       5.21 fF to 8.07 fF against 4.80 fF on R1P, and REFP in the slice 13.54 fF against
       11.05 fF on INPI. Comparator 15 at code 8 decides 35.4 mV above its reference at tt,
       33.8 mV at ss and 36.3 mV at ff, against 14.9, 13.9 and 16.1 mV on the comparator
       bench. Over codes 0 to 15 the error is +31.0 mV to +37.3 mV, and comparator 1 at
       code 8 is at -34.2 mV. In a study, capacitors to VSS of 2.3 fF on R1P and R1N, 5.3 fF on
       R2P and R2N and 2.0 fF on INPI and INNI brought comparator 15 to -3.5 mV at code 8 and
       -4.5 mV at code 15.
     - Uses 0.7 LSB of the 2 LSB trim range in the direction that comparators 1 and 15 trim.
       At tt comparator 15 keeps code 5 (1.25 LSB left to code 0). An offset of +22 mV
       (1.6 sigma of the extracted comparator's 13.80 mV) leaves 0.75 LSB, so
       ``trim_range_mc`` is expected to fail. This is a hand estimate, no Monte Carlo ran.
     - Finding C1 with figures: the replica's R1, R2 and INPI nodes must carry the wiring of
       the tree's R(g), Q and REF nodes. Either the replica is drawn from the same strips as
       a held-on copy of one selected path with its link lines, or the tree's Q (whose link
       crosses four strips) and REF lines come down to the replica's figures.
     - Not covered yet. The calibration bench (``trim_range``, ``trim_range_mc``) will see
       it, and the comparator's own threshold rows cannot, because they hold the bench path.
   * - S2
     - Tap 16's path is three gates long but carries much less load than the other paths, so
       the trim step from code 15 to 16 is out of line.
     - Y carries 1.43 fF and 0.23 / 0.38 um2 of NMOS / PMOS diffusion, against 5.21 fF to
       8.07 fF and 0.66 / 1.10 um2 on R(g). X carries 9.58 fF, 4.38 fF of it to XN. From code
       15 to 16 the threshold of comparator 15 falls by 7.3 mV at tt (474.82 mV to
       467.52 mV), 6.8 mV at ss and 8.0 mV at ff. Comparator 8 rises by 6.4 mV, and
       comparator 1 by 28.4 mV (tt), against 12.5 mV. At code 16, comparator 15 is 17.5 mV
       high where codes 0 to 15 give 31.0 mV to 37.3 mV. In a study, 6.5 fF on Y and 3.8 fF
       on X (to VSS, both sides) made the step +8.9 mV.
     - For comparators above 8 the trim is not monotonic at code 16, and a sweep that needs
       t = +8 ends without a flip. For comparators below 8, keeping code 16 allows an error
       after trim up to 28.4 - 6.25 = 22.2 mV (0.44 LSB), against 0.25 LSB of
       ``threshold_error``. The stated basis (23.9 mV with a one-gate bench path against
       14.9 mV with three) compares two bench paths. What sets the threshold is the load on
       each inner node, not the number of gates.
     - Tap 16's path is drawn as a copy of a group path, with Y loaded like R(g) and X like
       Q, for example tap 16 as a fifth branch into Q through a node loaded like R(g). For
       the plan: every tap's path, tap 16 included, matches the replica node by node, and the
       calibration bench measures headroom from the thresholds at the end codes rather than
       counting codes.
     - Not covered yet. No planned row prints the trim step per code. The calibration bench
       sees it only where a comparator keeps code 15 or 16. The recheck on commit 334be3b
       (next section) finds S2 partly fixed.
   * - S3
     - The slice breaks the area row on its own.
     - The slice is 1402 um2 (user guide, slice section, commit 736d55c). The current build gives 13.44 um x
       104.62 um in Magic and 1410 um2 as the GDS bounding box. 15 slices take 21,030 um2 of
       the 20,000 um2 of ``area``. With the plan's 3,500 um2 for the ladder, 1,000 um2 for the
       boost string and 1,000 um2 for the logic, the block comes to about 26,500 um2, 33 %
       over. The row of slices is 202 um long, where the ladder budget assumes a 160 um tap
       bus. Gate tracks fill most of the tree's height: strips A, C and D carry six tracks on
       each row and strips E and F five, beside 1.6 um of device rows in a strip 8.9 um to
       10.5 um tall.
     - Breaks ``area`` (binding) and ``slice_area``.
     - With the other budgets kept and no margin, a slice must come to 967 um2, 435 um2 less.
       The levers listed in ``signoff/pending`` (about 130 um2 and a narrower ring) do not
       reach that. For the plan: the Layout section's budget is re-cut with the measured
       comparator (520 um2) and tree (686 um2), and the selector layout shares select tracks
       across groups and sides instead of giving every strip six. Note that longer R and Q
       wiring then worsens S1.
     - ``slice_area`` (own row, in ``signoff/pending``), and ``area`` once the ``bsadc``
       layout exists.
   * - S4
     - A conversion of the extracted slices costs more than the plan's CI table assumes, at
       the tolerance that threshold searches need.
     - One 10 ns cycle of 15 extracted slices (3,780 devices, 16,950 capacitors, 4 clocked)
       took 17.9 s of transient time at the default reltol, 31.6 s at 1e-4 and 57.4 s at
       1e-5, plus about 20 s of netlist expansion and operating point a run. One slice alone
       took 1.1 s and 3.0 s. The plan counts 25 s a conversion for the whole block. The
       comparator search found that the default tolerance moves thresholds by up to 6 mV and
       1e-4 by 0.4 mV, while the calibration bench resolves 1/64 LSB (0.78 mV). At 1e-4 to
       1e-5 its 560 conversions take 295 to 536 core minutes instead of 233, and the CI
       total comes to 568 to 809 core minutes (71 to 101 minutes on 8 cores) before the
       ladder, logic, builds and extraction. Tap 16's extra gates add 8 devices a tree (120
       a block).
     - Breaks the CI limit of 60 minutes (finding 7), by more than the plan estimates.
     - Each landing records the measured seconds a conversion at the tolerance that each
       bench uses, as finding 7 asks, and the calibration bench's tolerance is chosen by a
       threshold-against-reltol check on the slice. For the plan: the Simulation cost table
       uses the measured figures.
     - The CI time recorded with each landing (finding 7). Not recorded for this step.
   * - S5
     - The tap load and the trim path's settling use the plan's wake budget up, though the
       wake row still holds.
     - The tap-side capacitance of one slice at 1 MHz with the clock low is 144.9 fF (tt,
       code 8), 146.1 fF (ss, codes 8 and 0) and 153.1 fF (ss, code 16). That is 2.2 pF to
       2.3 pF for 15 slices, about 145 fF a threshold tap, against the 2.5 pF that must also
       hold the tap wires and the 130 fF a tap that the boost is sized for. After a 1 ns ramp
       of every tap through 5 kOhm, REFP - REFN of comparator 15 is within 6.25 mV of its
       final value after 5.6 ns at ss (code 8), 6.7 ns (code 0) and 4.5 ns (code 16), and
       within 1 mV after 7.3, 9.0 and 5.8 ns. The plan counts 5 ns.
     - The plan's figures for tap load and trim path are exceeded. With up to 4 ns more at ss,
       the 50 ns of ``wake_to_first_valid_code`` keeps its margin (estimate 15 ns).
     - The boost string and its switches are sized for the measured tap load plus the tap
       wires once these are drawn. For the plan: the ladder table takes the measured load
       and settling time.
     - The wake bench, not built yet (its row stands in ``signoff/pending``).

The extracted wiring capacitance of each inner node, summed over every capacitor on the net,
and the source and drain diffusion on it come from the ``slice`` extraction on commit 12819a0.
Inside the trim tree the figures agree with the ``trim_tree`` extraction within 0.01 fF. The REF lines
carry 2.55 fF (REFP) and 2.72 fF (REFN) in the tree, and 13.54 fF and 13.65 fF with the
comparator's lines in the slice. Codes 0 to 3 pass through R0, codes 4 to 7 through R1, codes 8
to 11 through R2 and codes 12 to 15 through R3, then Q. Code 16 passes through Y and X. Every
path then reaches the output, which matches the replica's R1, R2 and INPI in order.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 28 28

   * - Node
     - P side, fF
     - N side, fF
     - NMOS / PMOS diffusion, um2
     - Largest couplings, fF
   * - R0, R1
     - 5.21, 5.25
     - 5.25, 5.28
     - 0.66 / 1.10
     - Q 0.84, partner side 0.76, each tap 0.74
   * - R2, R3
     - 7.06, 7.64
     - 7.21, 8.07
     - 0.66 / 1.10
     - Q 2.32 to 2.43
   * - Q
     - 12.79
     - 12.69
     - 0.66 / 1.10
     - X 2.97, R3 2.38, R2 2.32
   * - X
     - 9.58
     - 9.54
     - 0.41 / 0.68
     - partner side 4.38, Q 2.97
   * - Y
     - 1.43
     - 1.43
     - 0.23 / 0.38
     - X 0.64, tap 16 0.64
   * - REFP, REFN (slice)
     - 13.54
     - 13.65
     - 0.23 / 0.38
     - partner side 1.78, Q 0.79, X 0.72
   * - Replica R1P, R1N
     - 4.80
     - 4.81
     - 0.66 / 1.10
     - INP 2.82, R2P 0.82
   * - Replica R2P, R2N
     - 6.95
     - 6.96
     - 0.84 / 1.40
     - INP 2.11, partner side 1.76
   * - INPI, INNI
     - 11.05
     - 10.98
     - 0.41 / 0.68
     - partner side 1.94, INP 1.48

The following cases held:

- The mirrored halves match. The two sides differ by at most 0.43 fF (R3), and comparator 8 at
  code 8 decides at +1.23 mV, against +1.57 mV for the comparator on its bench.
- The longer wiring of groups 2 and 3 shifts the step only slightly. At tt the steps of
  comparator 15 at the group boundaries (codes 3 to 4, 7 to 8 and 11 to 12) are 12.73, 11.80
  and 10.86 mV, and the other steps of codes 0 to 15 are 12.85 mV to 13.67 mV. Every step is
  within 1/8 LSB of 12.5 mV, so with codes 0 to 15 the error after trim stays under 7.4 mV
  (0.15 LSB). The kick raises the mean step over codes 0 to 15 to 12.92 mV at comparator 15,
  13.17 mV at comparator 1 and 14.16 mV at comparator 8.
- Logic built from 0.6 um / 0.13 um NMOS and 1.0 um / 0.13 um PMOS devices leaks little. One
  trim tree at ff with every tap at 0 V draws 7.8 nA to 8.8 nA over codes 0 to 31, 0.13 uA for
  15 trees, which leaves ``power_down_leakage`` (0.5 uA) margin beside the plan's 0.2 uA for
  the rest of the block.
- The trees and replicas hold 2,670 devices for 15 slices (154 a tree, 24 a replica), about the
  2,700 that the plan's Simulation cost section counts.

The design, the limits and ``signoff/pending`` were unchanged by this review. S1 to S5 were
entered in ``signoff/pending`` afterwards, each as a row of its own.

Recheck of S2 on commit 334be3b
-------------------------------

Commit 334be3b moves Y and X into a seventh strip (G) above strip D and loads them like a group
path. Y carries the series gate from tap 16, three gates from tap 16 that are off at every code
from 16 up, and the gate to X. X carries the gate from Y, one gate with both ends on X and its
stage-3 gate. The recheck ran ``make cells -j2`` and
``signoff extract signoff/liftree.toml slice --out DIR --to DIR`` into a scratch folder on that
commit, and the decks of the review above on the extracted slice (ideal taps through 5 kOhm,
inputs through 1 kOhm, 5 fF loads, first-firing bisection to 0.21 mV, reltol 1e-5, one thread)
with ``option klu`` added. On the netlist of commit 12819a0 the same deck with KLU gives
474.82 mV and 467.52 mV for comparator 15 at codes 15 and 16, as in the review. The thresholds
are in mV of INP - INN, and the nominal step is 12.5 mV.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 14 16 18

   * - Comparator, corner
     - Code 8
     - Code 15
     - Code 16
     - Step 15 to 16
     - Step 15 to 16 on 12819a0
     - Mean step, codes 8 to 15
   * - 15, tt
     - 391.78
     - 481.86
     - 484.04
     - +2.19
     - -7.30
     - 12.87
   * - 15, ss
     - 390.02
     - 479.40
     - 482.40
     - +3.01
     - -6.84
     - 12.77
   * - 15, ff
     - 392.60
     - 483.73
     - 484.98
     - +1.25
     - -8.01
     - 13.02
   * - 8, tt
     - 1.23
     - 101.97
     - 111.54
     - +9.57
     - +6.41
     - 14.39
   * - 1, tt
     - -390.49
     - -296.43
     - -275.37
     - +21.06
     - +28.44
     - 13.44

Comparator 15 at tt gives 468.89 mV at code 14, so the step from code 14 to 15 is 12.97 mV, and
483.93 mV at code 31. The mean steps over codes 8 to 15 differ from the review's by 0.3 mV at
most.

In the extraction of commit 334be3b, Y carries 5.11 fF (P side) and 5.04 fF (N side) with
0.66 / 1.10 um2 of NMOS / PMOS diffusion. That matches R0 and R1 (5.21 fF to 5.27 fF) and is
below R2 (6.49 / 6.65 fF) and R3 (7.62 / 8.05 fF). Of Y's load, 2.95 fF is its coupling to tap
16, much as each R(g) couples 0.74 fF to each of its four taps. X carries 5.03 / 4.99 fF against
10.40 / 10.33 fF on Q, and its largest couplings are the partner side (1.77 fF), Y (0.90 fF) and
REFP (0.86 fF). Q fell from 12.79 / 12.69 fF, mostly because it lost its coupling to X (2.97
fF), and R2 fell from 7.06 / 7.21 fF. The REF lines in the slice carry 14.11 / 14.21 fF
(13.54 / 13.65 fF on 12819a0), and the tap 16 pins 4.40 fF (1.41 fF).

The extracted diffusion of X is not what the strip draws. For the gates with both ends on X,
Magic writes ``as=1.188p ps=11.52u`` on the NMOS, where the island draws 0.204 um2 (P side) or
0.114 um2 (N side), and ``as=0`` on the PMOS, where 0.34 um2 or 0.19 um2 is drawn. Magic's
per-terminal areas are known to fail when source and drain are tied (RTimothyEdwards/magic issue
237). The netlist therefore gives X 1.62 / 1.71 um2 of NMOS and 0.72 / 0.87 um2 of PMOS
diffusion, where the drawn 0.64 / 1.06 um2 match Q's 0.66 / 1.10 um2. With the drawn areas
written into a copy of the netlist, the step from code 15 to 16 at tt is -1.80 mV for comparator
15 (481.62 mV to 479.82 mV) and +24.45 mV for comparator 1 (-296.19 mV to -271.74 mV).

S2 is only partly fixed. The step from code 15 to 16 no longer falls at comparator 15 on the
extracted netlist, but it is +2.2 mV against 12.5 mV (+3.0 mV at ss, +1.3 mV at ff), and it falls
again by 1.8 mV with the drawn diffusion. At comparator 1 it is +21.1 mV, so by the review's
reckoning an error after trim of up to 21.1 - 6.25 = 14.8 mV (0.30 LSB) remains possible
against 0.25 LSB of ``threshold_error``. The spread of the step between comparators 1 and 15
fell from 35.7 mV to 18.9 mV. Y now matches R0 and R1, but X carries half of Q's wiring, so the
P side of the code 16 path carries 10.1 fF on Y and X against 18.0 fF on R3 and Q for code 15.

The error at code 8 rose with this change. Comparator 15 decides at +41.8 mV at tt (+35.4 mV on
12819a0), +40.0 mV at ss and +42.6 mV at ff, and comparator 1 at -40.5 mV (-34.2 mV), so S1 is
6.3 mV worse. The lighter Q does not explain it, because 2.39 fF to VSS added on QP and 2.36 fF
on QN raise comparator 15 by a further 4.7 mV at code 8 and 4.9 mV at code 15. The larger REF
lines and the coupling of the floating X to REFP were not tried on their own.

Not checked: comparators 1 and 8 at ss and ff, the sf and fs corners, codes other than 8, 14,
15, 16 and 31, comparators other than 1, 8 and 15, mismatch, repeated firing, the ``trim_tree``
extraction on its own, ``make test`` and every sign-off check (no ``signoff run``). The design,
the limits and ``signoff/pending`` are unchanged by this recheck.

Changes after the recheck
-------------------------

Because of the extraction fault above, commit e08958c drops the gate with both ends on X. Y now
carries two loading gates on HB from T16 and X two more, so Y and X are held at T16 below code
16 instead of X floating. Two variants were measured at tt with the recheck's first-firing
decks on the extracted slice (one thread, ``option klu``), comparators 15 and 1 at codes 8, 15
and 16. Neither brings the step from code 15 to 16 to 12.5 mV at both comparators.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Variant
     - Comparator 15 at code 8
     - Step 15 to 16, comparator 15
     - Step 15 to 16, comparator 1
   * - X's link line run on below strip D until as long as Q's (not kept)
     - +47.1 mV
     - +3.1 mV
     - +20.4 mV
   * - Commit e08958c, X's link line from strip D to strip G only
     - +43.3 mV
     - -0.3 mV
     - +23.2 mV

Every path's threshold still lies some 12 % of the reference differential away from the
reference, and the paths of codes 0 to 15 and of code 16 differ by a few percent of it, so the
step error at code 16 follows the reference pair's kick (finding S1). The loads of Y and X
should be matched again once the replica matches the selected paths. The slice_threshold and
slice_trim_step rows of the sign-off carry the figures at three corners.

Findings of the fourth review
-----------------------------

The comparator step and the trim tree and slice step measured the plan's comparator for the
first time (sections Runs of the comparator step and Review of the trim tree and slice step
above). Extracted, it decided in 697 ps at tt and 1273 ps at ss against the budget's 258 ps,
and it took 290 fJ against the budget's 60 fJ. In the slice its threshold lay about
12 % of the reference differential away from the reference, because the trim paths carry more
wiring than the replica. Three schematic studies then looked for the cause and a fix, with the
project's comparator device list and bench paths, ideal sources and nominal models at tt and ss,
1.2 V and 27 C. They gave findings 14 to 16 (Design review of the liftree plan, section Fourth
review).

The fixes for findings 14 to 16 changed the architecture, so the revised plan was reviewed once
more, independently of the work on the fixes. That review had the requirements, the plan and the
three studies, and it worked by reading and with short schematic decks at 1.2 V and 27 C with
ideal sources and capacitors. It showed five faults, findings 17 to 21. The plan carries the fix
of every finding in the table. As before, "step" refers to the plan, section Order of work.

.. list-table::
   :header-rows: 1
   :widths: 4 14 26 14 24 18

   * - No.
     - Finding
     - Failing case
     - Severity
     - Fix in the plan
     - Covered by
   * - 14
     - A reset that lasts only as long as the TRIG pulse leaves every gate short of recovery
     - The comparator with its replica and the bench paths was clocked as the tree clocks it,
       low for 0.5 ns and high for 9.5 ns. At 350 mV the repeated threshold moved by +78 mV
       at tt and +62 mV at ss. At 0 mV the thresholds after an "above" and after a "below"
       decision differed by 6.8 mV at tt and 59.8 mV at ss. With the 50 % clock of the
       project's benches, or with 7 ns of reset, the same comparator held within 0.6 mV.
     - Breaks ``threshold_error`` and ``conversion_codes`` in the block, while every
       comparator and slice bench passes.
     - The tree resets itself once the code is captured (DONE latch, capture flip-flops,
       READY from DONE), so every comparator sits in reset for at least 6.5 ns before it
       fires. Benches fire comparators and slices in the block's timing: clock high for
       3.5 ns and low for 6.5 ns in every 10 ns, with the input moving when the clock falls.
     - The comparator threshold rows at 0, 150 and 350 mV
       (``comparator_threshold_error_*`` and ``comparator_repeat_difference_*``, bench
       ``comparator_threshold``) and the slice rows (bench ``slice_threshold``), both fired
       in the block's timing (step 3). The self-reset logic and ``conversion_codes`` come
       with the logic and the full block (step 5), and the consistency run of the tree
       against the slice bench with steps 4 and 5.
   * - 15
     - The replica equalises the kicks only while it matches the trim path to about 0.2 fF,
       and it slows the decision
     - With 1 fF more on the replica's output, the threshold at 350 mV moved by 30 mV. The
       slice's trim paths carry 2 fF to 6 fF more than the replica, and in the slice the
       threshold at code 8 lay 40 mV to 45 mV off at comparators 1 and 15. The replica's
       high impedance lets the kick pull the gates down, so the schematic decided in 689 ps
       at ss. Without the replica, with the signal gate behind 1 kOhm and the reference
       behind the trim path, the threshold at 350 mV was 83 % to 92 % off. Hold capacitors
       on the reference gates alone left 10 % to 71 %, and with 150 fF on them the reference
       took 31 ns to settle.
     - Breaks ``threshold_error``, ``trim_range`` and ``trigger_to_ready``.
     - Every gate is sampled. Each of the four gates has an identical isolation switch (a
       transmission gate) and an equal MIM hold capacitor C_H of about 40 fF. The switches
       are open from the rising clock edge until 250 ps after the tail turns off. The replica
       is removed, and the trim paths need no load matching.
     - The sampled comparator of the comparator step (step 3) with its threshold rows at 0,
       150 and 350 mV, the slice rows, and the calibration bench (step 4).
   * - 16
     - Check of the sampled gates of finding 15
     - Sampled gates with switches of 1.0 um / 2.0 um, the reference through the bench's trim
       path and 5 kOhm, the signal through 1 kOhm, 3 ns of evaluation and 7 ns of reset. At 0,
       150 and 350 mV, at tt and ss and for C_H of 25, 50 and 100 fF, the thresholds lay within
       1.75 mV of the reference, and repeated firing within 1.7 mV of the first. The decision at
       25 mV took 203 / 335 ps at tt / ss with 25 fF and 169 / 250 ps with 50 fF. A firing took
       126 fJ to 140 fJ, of which 42 fJ is the drive of the ideal clock. A C_H 1 % larger on one
       gate moved the threshold at 350 mV by 0.9 mV to 1.5 mV. With 15 comparators on a 1 kOhm
       input, the input settled to 3 mV in 3.0 ns (25 fF) and 5.5 ns (50 fF) at ss, and a
       reference gate from 0 V in 9.3 ns and 14.6 ns. With the tree's 0.5 ns reset the same
       comparator failed by 80 mV and more.
     - None on its own. The fix of finding 15 holds only together with the self-reset of
       finding 14.
     - C_H of about 40 fF, and the switches and the tail sized down to cut the 42 fJ of clock
       drive. The comparator step fixes both from the extracted cell.
     - The comparator rows on the extracted cell in the comparator step (step 3): decision,
       energy, thresholds and offset, with C_H chosen from the extracted cell. The new bench
       ``comparator_settling`` adds the rows ``comparator_input_settling`` (the input to
       within 3 mV at ss, with the gate loads of 15 comparators on 1 kOhm, at most 5 ns) and
       ``comparator_reference_settling`` (a reference gate from 0 V through the trim path, at
       most 15 ns).
   * - 17
     - DONE has no defined state after a VDD ramp with PD low
     - PD and TRIG were held low through a 1 us VDD ramp, so both the set and the reset input
       of DONE's NOR latch were low. With 1 fF more on its complement, DONE came up set at
       tt, ss and ff. READY rose with VDD near 0.6 V (at 500 ns at tt and ff, 511 ns at ss)
       and followed it to 1.2 V, without a TRIG pulse and with an arbitrary D.
     - Breaks the READY pin and the wake bench's rule that no READY edge comes before the
       first TRIG pulse.
     - A set HOLD also clears DONE. HOLD powers up set, so DONE powers up clear.
     - The VDD ramp with PD low on the wake bench, built with the logic (step 5). Listed in
       ``signoff/pending`` until then.
   * - 18
     - The energy budget allowed 100 fJ a comparator, and the schematic of the revised
       comparator already needs more
     - With C_H of 40 fF and the study's clock drive, one firing took 131 fJ to 139 fJ at tt
       and 138 fJ to 146 fJ at ff. The ladder's 0.523 pJ at ff, res_bcs, 4 x 146 fJ, 0.17 pJ
       for the layer-1 clock and 0.15 pJ of logic add up to 1.43 pJ, 5 % under the row before
       any layout capacitance.
     - ``energy_per_conversion`` is at risk.
     - A budget of 125 fJ a comparator, which needs a smaller tail and smaller switches (44 fJ
       of the 146 fJ is clock and switch drive) and a compact layout. If the extracted
       comparator exceeds 125 fJ, the block's ladder is drawn at 45 kOhm (about 0.17 pJ less)
       as a cell of its own.
     - The new row ``comparator_energy_budget`` (at most 125 fJ, bench
       ``comparator_timing``) beside the existing ``comparator_energy`` (120 fJ), in the
       comparator step (step 3). ``energy_per_conversion`` with the full block (step 5). The
       decision on the 45 kOhm ladder in the slice and calibration step (step 4).
   * - 19
     - The acceptance run cannot predict every code exactly when inputs fall near a
       threshold
     - In 40 samples with an offset sigma of 13.8 mV, trimmed by the plan's rule, with 64
       staircase inputs, about 48 codes mismatched per mV of difference between the tree's
       and the slices' thresholds, 75 at the consistency tolerance of 1/32 LSB. A staircase
       off the grid gave 2.3 mismatches a run even with identical thresholds.
     - The acceptance requirement cannot pass as planned.
     - The inputs of each sample are placed at least 1/16 LSB from every threshold of that
       sample, and the report states the guard.
     - The acceptance run with its 1/16 LSB guard (step 6).
   * - 20
     - The simulation cost was three to four times too low
     - On the schematic comparator with its trim paths, an operating point and 1.5 ns of
       transient cost 0.33 (reltol 1e-4) to 0.46 (1e-5) of a 10 ns firing, not the plan's
       0.12. On the extracted slice with the ladder a decision costs 1.1 s to 1.6 s, the
       calibration bench 185 to 257 core minutes, and CI 58 to 67 minutes on 8 cores before
       the builds.
     - Breaks the CI limit of 60 minutes.
     - The calibration bench takes each code's reference voltages from one operating point of
       the extracted ladder and slices, and judges each decision on the extracted comparator
       alone. Two rows check these short cuts against the whole slice at three corners. The
       seconds a decision are measured when the bench is built.
     - The calibration bench's short cut and its two check rows (step 4), and the CI time
       recorded at each landing.
   * - 21
     - The wake bench probed only inside the outer thresholds, which settle early
     - At ss, res_wcs with C_H of 40 fF and every comparator at code 8, comparators 5, 6, 10
       and 11 came within 1/8 LSB only at 23.5 ns to 24.2 ns, and comparators 1 and 15 at
       17.2 ns. After the boost released (NMOS 4 um, PMOS 8 um, 50 ps edge), the reference
       common mode of comparator 15 stayed 8.0 mV high at 22 ns and 2.6 mV high at 41 ns (ff,
       res_bcs). That moves its threshold outward by about 15 mV, so comparator 15 was within
       1/8 LSB only from 36.4 ns at ff. An input inside the threshold never sees this.
     - The wake figure reads 10 ns to 20 ns low. The row still held at 40 ns in these decks.
     - Probes 1/4 LSB inside and outside the thresholds of comparators 1, 5, 6, 10, 11 and 15,
       all of which must also read right after 200 ns. The boost switches are balanced and
       released with an edge of about 2 ns, and the wake budget is 40 ns.
     - The wake bench's probes and the balanced boost release, with the boost string (step 4)
       and the wake bench (step 5).

The following cases held in the review of the revised plan:

- Power-down leakage is at most 0.23 uA at ff for 500 um of off width.
- The ladder draws 43.6 uA at ff, res_bcs and 37.2 uA at ss, res_wcs.
- With C_H of 40 fF a decision takes 268 ps at ss.
- The trigger-to-ready sum comes to 2.71 ns.
- A period at 100 MS/s leaves at least 7 ns of reset.
- The boost's release kicks the reference differential by at most 4.5 mV, and the kick is gone
  within 5 ns.
- The calibration rule keeps its bound of 1/8 LSB plus the step non-uniformity.

Not checked: the logic at transistor level, metastable decisions, a TRIG that aborts a
conversion, the disturbance that a parent's switches put on its children's inputs, kickback,
Monte Carlo, extraction, temperature and area.

Review of the second comparator step
------------------------------------

The second comparator step built the sampled-gate comparator of the plan (liftree architecture,
sections Operation, Comparator and Layout), with one departure from it. The switches close once
READY has fallen, not at a fixed delay after the tail turns off. The schematic, the clock
sequence, the first layout and the new rows were examined on commit f335d91 by reading and with
short schematic decks, which are not kept in the project. The decks drive the device list of
``tests/fixtures/comparator_reference.spice`` through the source network of
``benches/comparator_paths.inc`` in the block's timing (clock high 3.5 ns, low 6.5 ns), with the
kit's models at tt, ss and ff, 1.2 V, 27 C, one thread and reltol 1e-5 (1e-4 in the settling
decks, as in the bench). First-firing thresholds
were bisected to 0.04 mV. The repeated thresholds come from
``signoff sim signoff/liftree.toml comparator_threshold --schematic`` at tt_typ and ss_typ, and
from the same search (``benches/comparator_search.py threshold``) run by hand on variants of the
device list. Some variants replace the switch drive with behavioural sources. They are study
decks only and say which edge order fixes a fault, not how to draw it. Settling was measured on
the 15-comparator network of ``benches/comparator_settling.sch``, with the probed comparator
fired once and the input stepped at the clock's falling edge. Figures of the extracted cell are
those of the first layout, as the step reported them, because no extraction ran here.

.. list-table::
   :header-rows: 1
   :widths: 4 16 34 18 28

   * - No.
     - Finding
     - Failing case
     - Severity
     - Suggested fix
   * - D1
     - The NMOS and PMOS halves of the switches open about 60 to 80 ps apart, so the switch
       charge splits by source impedance and the threshold falls short of the reference
     - SW falls 42 ps after CLK at tt and 51 ps at ss, while SWB crosses mid-supply only at
       104 ps and 127 ps. The sign-off bench on the schematic gives threshold errors at
       350 mV of 6.45 mV (tt) and 7.45 mV (ss), 6.54 mV at 150 mV (ss), and a repeat
       difference of 2.54 mV at 150 mV (ss). A first-firing deck gives -5.49 mV at 350 mV at
       ff. With ideal sources on all four pins the error at ss is +0.02 mV, and with the
       1.0 / 2.0 um switches of finding 16 it grows to -15.84 mV. With both halves switched
       together by a behavioural drive, and the close still gated by READY, the same search gives
       errors of at most 1.03 mV and repeat differences of at most 0.93 mV at tt and ss.
     - Breaks ``comparator_threshold_error_350`` at tt and ss, and
       ``comparator_threshold_error_150`` and ``comparator_repeat_difference_150`` at ss, on
       the schematic.
     - Drive SW and SWB from one node through paths of matched delay (an inverter in one path
       and an always-on transmission gate in the other, sized so that both cross mid-supply
       together). Keep the READY-gated close.
   * - D2
     - The tail turns on together with the NMOS halves and before the PMOS halves, not one
       inverter after the switches open
     - TCLK reaches 10 % of VDD 44 ps after CLK at tt and 55 ps at ss, within 4 ps of the
       fall of SW and 60 ps to 72 ps before SWB crosses mid-supply. At 350 mV, 0.42 fC to
       0.61 fC passes each switch after that point, and the four charges differ by up to
       0.18 fC. Four more inverters before the tail moved the first-firing threshold at ss
       only from -7.05 mV to -7.32 mV, so this order does not cause D1.
     - Departs from the plan, section Comparator. No row is broken by it in these decks.
     - With the fix of D1, let TCLK follow both switch drives by one stage, so that the tail
       kick never reaches a conducting switch.
   * - D3
     - A comparator that is still undecided when its clock falls closes its switches as its
       tail turns off, before the integrating nodes are precharged
     - With the clock high for only 150 ps, READY stays low and SW crosses mid-supply 71 ps
       (tt) and 83 ps (ss) after CLK falls, within 3 ps of TCLK, where a decided comparator
       closes 0.44 ns to 0.54 ns later. With the behavioural drive of D1, closing at the
       clock's fall instead of on READY moved the repeat difference at 350 mV at ss from
       0.31 mV to 1.76 mV, while at 150 mV it fell from 0.93 mV to 0.52 mV. A metastable
       firing was not followed by a threshold search, so this is the effect of an early
       close on the next firing.
     - Only after an undecided comparator, which in the block means a conversion aborted by
       TRIG. ``comparator_repeat_difference_350`` would be missed on the next firing.
     - Delay the falling edge of the NOR's clock input by about 250 ps (a skewed inverter
       pair), so that an undecided comparator closes its switches as the plan asks and a
       decided one still waits for READY.
   * - D4
     - The wiring of each held gate adds about 25 fF to its hold capacitance, which the input
       and the reference cannot charge in the reset
     - The schematic presents 40.7 fF at INP in reset (AC at tt), close to the plan's C_H of
       about 40 fF, and the first layout adds 25.4 fF to 26.4 fF a held gate. With that
       wiring added to the schematic, the input gate settles to 3 mV in 7.48 ns at ss
       (7.9 ns extracted), and at the next firing, 6.5 ns after a full-scale step, each gate
       is still 6.3 mV short, 12.6 mV (1/4 LSB) differentially. The extracted reference
       settles in 16.4 ns.
     - Breaks ``comparator_input_settling`` and ``comparator_reference_settling``. In the
       block a decision at 100 MS/s depends on the previous input by up to 1/4 LSB, and the
       wake budget of 40 ns assumed 40 fF.
     - Budget C_H as MIM plus wiring plus gate. Take the held gate lines from under the VSS
       sheet (17.8 fF to 19.3 fF of the wiring is to VSS) or use one MIM unit a gate, so
       that each gate carries about 40 fF. Fix D1 first, because less capacitance raises
       its error (at tt, 25 fF more on each gate took it from -6.31 mV to -3.69 mV).
   * - D5
     - The comparator takes 2.7 times its area budget, and the slice and the block exceed
       theirs
     - The comparator is 13.04 um x 50.86 um (663 um2) against about 250 um2. The hold
       array alone is 623 um2, of which 80 um2 is active MIM, and its width sets the cell's.
       The device rows under it fill the same height (poly from 1.33 um to 48.41 um), so
       the array alone does not set the cell's size. The slice is 13.44 um x 113.83 um
       (1530 um2, ``make build/cells/slice.gds`` on this commit) against 800 um2. 15 slices
       take 22,950 um2, and with the ladder, boost string and logic the block comes to about
       28,450 um2.
     - Breaks the specification, row ``area`` (20,000 um2), by 42 %. A slice must stay under
       about 967 um2 (finding S3), which leaves the comparator about 100 um2 beside the
       current trim tree.
     - Drop the hold array's dummy ring. Unequal wiring hardly moves the threshold here
       (see below), so the ring buys little matching. Pack the device rows more tightly, and
       shrink the trim tree as the slice area row already asks.
   * - D6
     - Energy per firing misses both rows already on the schematic
     - At 25 mV a firing and its reset take 124.6 fJ (ss), 130.6 fJ (tt) and 137.6 fJ (ff),
       clock drive included. The extracted first layout took 439 fJ at ss. With the plan's
       energy budget, 4 x 137.6 fJ gives 1.39 pJ a conversion at ff on the schematic (7 %
       margin), and the extracted 439 fJ gives about 2.6 pJ.
     - Breaks ``comparator_energy`` at tt, ss and ff and ``comparator_energy_budget`` at tt
       and ff on the schematic, and ``energy_per_conversion`` with the extracted cell.
     - Cut the wiring on the switching nets first (TCLK, QP, QN, SW and the outputs carry
       22 fF to 30 fF each). The 45 kOhm ladder saves about 42 fJ a comparator, which
       covers the schematic's excess but not the layout's.
   * - D7
     - The decision at ss misses the 330 ps budget on the schematic
     - At 25 mV the decision takes 380 ps at ss (280 ps at tt, 216 ps at ff). With 380 ps
       the plan's trigger-to-ready sum comes to 2.91 ns, and with the extracted 1328 ps to
       about 6.7 ns.
     - Breaks ``comparator_decision_budget`` at ss on the schematic and
       ``trigger_to_ready`` with the extracted cell.
     - The layout's wiring is the main cause. The schematic's remaining 50 ps at ss needs a
       stronger latch or a smaller load on QP and QN, to be weighed against D6.

The following cases held:

- A child that is never clocked keeps CLK and READY low, so its switches stay closed and its
  gates track their sources throughout.
- With PD high the tree is held in reset, so every switch is closed and the gates follow the
  taps to 0 V. The first firing after PD falls starts from tracking gates, as the settling
  bench's reference run assumes.
- The READY-gated close comes 437 ps (tt), 536 ps (ss) and 351 ps (ff) after TCLK falls, and
  0.41 ns to 0.72 ns after the clock falls. It costs almost nothing in input settling: at ss
  the fired gate settles 4.568 ns after a step at the clock's fall against 4.562 ns for a
  gate that tracked throughout, and 7.479 ns against 7.478 ns with the wiring of D4. The
  reference does not step between firings, so its settling is not affected.
- An aborted conversion within the datasheet leaves at least 6.5 ns of reset, because the TRIG
  period is at least 10 ns. Only a TRIG period under 10 ns can end a reset before the
  switches close, and the fired comparators then decide on their previous sample.
- Unequal wiring on the held gates moves the threshold little. 1 fF more on HREFN moved it at
  350 mV by +0.04 mV (+0.08 mV with the drive of D1), and the extracted pattern of 25.38,
  25.80, 25.39 and 26.40 fF gave the same threshold as 25.4 fF on all four.
- At 0 mV the thresholds lie within 0.21 mV of the reference and repeat within 0.31 mV at tt
  and ss.

Not checked: the extracted cell and the second layout pass, the sf and fs corners, the
resistor corners, supply and temperature, Monte Carlo and the offset of 8.9 mV, a metastable
firing simulated as such, the logic and the tree (not built), the wake bench, the disturbance
that a parent's switches put on its children's inputs, and DRC and LVS. The repeated
thresholds at ff were not run. Figures of the extracted cell are those of the step.

Runs of the second comparator step
----------------------------------

The second comparator was sized on its schematic device list with short ngspice decks of the
step (one thread, block timing, REFP = REFN = VDD/2, 25 mV overdrive, the bench's source network
of ``benches/comparator_paths.inc``), then drawn in four layout passes, each extracted and run
with ``signoff sim signoff/liftree.toml comparator_timing``. The decks are not kept in the
project; the figures below are theirs.

Sizing on the schematic
~~~~~~~~~~~~~~~~~~~~~~~

The table starts from input pairs of 4 um by 0.3 um, a 4 um tail, latch devices of 2 um and
1 um, reset switches of 0.5 um, clock inverters of 0.3/0.6 and 0.6/1.2 um, switches of 0.3/0.6 um
and hold capacitors of about 40 fF, with the switches closing once READY has fallen. Each line
changes what it names from that start.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15

   * - Variant
     - Decision at ss
     - Energy at ff
   * - start
     - 400 ps
     - 131 fJ
   * - reset switches 0.3 um
     - 391 ps
     -
   * - latch 1.4 um and 0.6 um, reset switches 0.3 um
     - 375 ps
     - 124 fJ
   * - the same with clock inverters 0.45/0.9 um and 0.8/1.6 um
     - 361 ps
     - 129 fJ
   * - the same with clock inverters 0.6/1.2 um and 1.0/2.0 um
     - 351 ps
     - 134 fJ
   * - hold capacitors of about 50 fF
     - 389 ps
     - 120 fJ (ss)
   * - tail 6 um
     - 395 ps
     - 124 fJ (ss)

The decision at ss stays above the 330 ps budget in every variant, and the energy at ff stays
above 120 fJ wherever the decision comes near it. The sizes taken give 378 ps at ss, 277 ps at
tt and 214 ps at ff, and 126 fJ to 139 fJ. Two constraints set them beyond speed. The input
pairs are 5 um by 0.3 um, because the offset was 10.6 mV (24 samples) and 10.3 mV (40 samples, larger latch)
with 4 um pairs and 8.9 mV over 40 samples with 5 um pairs (hand calculations, section Comparator offset sigma). The
switches are 0.6 um and 1.2 um, because with hold capacitors of about 31 fF, 0.3 um and 0.6 um switches
left the input 5.7 ns to settle to 3 mV at ss, res_wcs with 15 comparators on 1 kOhm, and
0.6/1.2 um switches 4.4 ns.

Layout passes
~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 30 12 12 12 12 12

   * - Pass, commit
     - QP, QN fF
     - XP, XN fF
     - Decision at ss
     - Decision at tt
     - Energy at ss
   * - 1, c670e20: first drawing, hold units 2 x 5 um
     - 28.1, 27.9
     - 22.1, 21.8
     - 1328 ps
     - not run
     - 439 fJ
   * - 2, 71e6c30: drive strip under the tail, lines spread
     - 23.9, 24.5
     - 21.1, 20.7
     - 1120 ps
     - 799 ps
     - 382 fJ
   * - 3, 1af1136: tracks trimmed to their vias, 0.62 um track step in the pairs
     - 15.9, 17.0
     - 14.6, 14.4
     - 881 ps
     - 639 ps
     - 312 fJ
   * - 4, ca4d37e: switch drive with the pass gate, hold units 2 x 2 um
     - 16.0, 17.1
     - 14.3, 14.2
     - 954 ps
     - 660 ps
     - 304 fJ
   * - 5, d59b322: input pairs in the pair generator's compact form
     - 16.0, 17.1
     - 11.1, 11.1
     - 902 ps
     - 633 ps
     - 297 fJ

Pass 4 is slower than pass 3 because its hold capacitors are smaller (12.6 fF of MIM a gate
against 31 fF), so the kick pulls the held gates further down. It was taken for the input
settling (finding D4 below).

A study on the schematic of commit 2b10796, with the wiring of each net of pass 2 added as a
capacitor to VSS, gave 1206 ps and 387 fJ at ss, against 1120 ps and 382 fJ extracted, so lumped
wiring reproduces the extracted cell. Taking the wiring off one group at a time showed what each
group costs at ss: QP and QN 408 ps, XP and XN 240 ps, the clock nets (TCLK, SW, SWB, CLK, CLKB)
115 ps, the outputs and READY 66 ps, TAIL 14 ps. With every net at about 4 fF the schematic
decides in 536 ps at ss, 389 ps at tt and 297 ps at ff (184 fJ to 199 fJ), and with about 8 fF
in 699 ps, 503 ps and 381 ps. Upsizing the latch (NMOS 2.8 um or 4 um), the reset switches, the
output inverters or the tail (8 um) on the wired schematic moved the decision at ss by 7 % at
most. The 450 ps row at ss is therefore out of reach for this circuit even with wiring of a few
fF, and the tt and ff corners need the latch and integrating nodes near 4 fF, which the pair and
row generators do not reach: the pair generator alone puts about 9 fF to 13 fF on each drain and
source of a 4 um pair (``signoff extract signoff/liftree.toml pair_input``), and with both input
pairs in its compact form each integrating node still carries about 11 fF.

Answers to the findings of the review
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1
   :widths: 6 60

   * - No.
     - Answer
   * - D1
     - Fixed. SW is now SN through an always-on transmission gate (0.3/0.3 um at 0.13 um), whose
       delay matches the SWB inverter, so both halves of each switch open together. On the
       schematic the threshold error at 350 mV fell to 1.55 mV (tt), 2.06 mV (ss) and 1.2 mV
       (ff). A gate length of 0.5 um in the pass gate gave 0.07 mV, 0.63 mV and 0.3 mV, but the
       drive strip draws one gate length, so 0.13 um was taken.
   * - D2
     - Kept. TCLK rises in the same stage as SWB and SW. The review's deck moved the threshold
       by 0.27 mV when the tail followed four inverters later.
   * - D3
     - Not fixed. The case follows only an aborted conversion, and ``signoff/pending`` lists it
       until the tree core bench measures the conversion after an abort.
   * - D4
     - The hold capacitors are now two 2 x 2 um units a gate (12.6 fF), so that with the held
       line's own 24 fF to 26 fF a gate carries about 37 fF to 38 fF. Input settling at ss then
       takes 5.58 ns (row 5 ns, listed) and reference settling 12.0 ns (met).
   * - D5
     - Listed as rows ``slice_area`` and the review finding S3 of ``signoff/pending``.
   * - D6, D7
     - Listed with their figures; the sizing table and the layout passes above are the attempts
       that show the budgets out of reach in this circuit.

Supply and temperature of the comparator
----------------------------------------

- A tracking case on extracted slice 8 (+400 mV, then 1/4 LSB below threshold) fails its second
  decision at ss below 1.2 V or 27 C and at tt, 1.08 V, -40 C; the project's benches have not
  run it.
