Design review
=============

This record covers the design review of the plan for the 4-bit binary-search sub-ADC
``bsadc`` (liftree architecture) against the locked specification (liftree sub-ADC
specification, SG13G2 at 1.2 V). The review took in ordinary operation, limits, errors and
mode changes, and the budgets of the comparator tree, the reference ladder with its trim, the
layout generators and the CI load. Of the sub-ADC, only the layout primitives are built so far.
Most findings will therefore be checked by benches and fault entries that later steps of the
plan, section Order of work, will build. Until its check exists, a finding stands as a row of
``signoff/pending`` with a key that starts with ``liftree-own:``.

Findings of the first review
----------------------------

The table lists the nine findings of the first design review (Design review of the liftree
plan). The plan carries each fix that the table names. In the last column, "step" refers to
the plan, section Order of work.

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
the benches, at 1.2 V and 27 C.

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
     - Consequence for the plan, for the lead to decide
   * - C1
     - The replica cancels the kick only when its wiring matches the reference path to about
       0.2 fF.
     - The kick study above: 1 fF moves the threshold at 350 mV by 30 mV, 0.6 LSB. On the
       extracted comparator the four gate lines are matched within 0.12 fF, but the replica's
       inner nodes carry less junction area than the bench's reference path, whose off
       branches are separate devices. In a study on the extracted netlist (the comparator
       layout section of the user guide), 5 fF more on each inner node of the replica brought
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
