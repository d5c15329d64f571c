Hand calculations
=================

Ladder segment resistance
-------------------------

The sign-off cell ``ladder_folded16`` is a folded string of 16 rppd units between T0 and T16,
each 2.11 um wide with a body 1.0 um long. Its resistance from T0 to T16 is 16 times the
resistance of one unit, because the Metal1 joints between units add about 0.03 Ohm each
(0.3 squares at 0.11 Ohm/sq), which is neglected.

The kit's ngspice model of rppd is the subcircuit ``rppd``, which calls the r3_cmc model card
``res_rppd``. At the typical resistor corner (section ``res_typ`` of the kit's resistor
corners, cornerRES) a unit of width w and body length l has

.. math::

   R_\mathrm{unit} = \frac{r_\mathrm{sh} \, l}{w + \Delta w + x_w} + \frac{2 \, r_\mathrm{z}}{w}

.. list-table::
   :header-rows: 1
   :widths: 14 16 40

   * - Parameter
     - Value
     - Where the kit sets it
   * - ``rsh_rppd``
     - 260 Ohm/sq
     - section ``res_typ`` of the resistor corners, passed to the card as ``rsh``
   * - Delta w
     - 6 nm
     - subcircuit ``rppd``, ``weff = w + 0.006e-6``, passed to the card as its width
   * - ``xw``
     - 0.006 um
     - model card ``res_rppd``, which r3_cmc adds to the width it is given
   * - ``rzspec``
     - 35e-6 Ohm m
     - subcircuit ``rppd``, ``rz = rzspec / w``, passed to the card as ``rc``, the
       resistance of one head with ``c1 = c2 = 1``

For w = 2.11 um and l = 1.0 um the body is 260 x 1.0 / 2.122 = 122.53 Ohm and the two heads
are 2 x 35 Ohm um / 2.11 um = 33.18 Ohm, so one unit is 155.70 Ohm and the 16 units are
2491.2 Ohm. The depletion and field terms of r3_cmc (``dfinf``, ``dp``, ``ecrit``) are
neglected, because a unit carries only 62.5 mV in the bench, and the bench runs at 27 C, the
model's reference temperature.

The extracted cell gives 2491.23 Ohm, which is 0.01 Ohm (under 0.001 %) above the hand value.
The extracted netlist holds the kit's rppd devices and the wiring capacitance, but no wiring
resistance, because signoff extracts wire resistance only where ``parasitics = "rc"``. The
agreement therefore confirms the number of units, their sizes and the order in which the
string joins them, and not the joints. The test of the bench fails when the figure is more
than 10 % from the hand value, which it computes again from the model files. A width off by a
factor of two or a string of half its units moves the figure by 50 % or more and fails that
test. A single unit lost or added moves it by only 6 %, and is left to both LVS checks.

.. list-table::
   :header-rows: 1
   :widths: 28 16 56

   * - Figure
     - Value
     - Run (both on commit 62c876a)
   * - Hand value, T0 to T16, res_typ
     - 2491.2 Ohm
     - ``$PYTHON_EXE benches/ladder_hand.py``
   * - Extracted cell, T0 to T16, res_typ
     - 2491.23 Ohm
     - ``make ladder-resistance``, which runs ``signoff extract signoff/liftree.toml
       ladder_folded16`` and then ``ngspice -b benches/ladder_resistance.spice`` (1 V on T0,
       T16 and B at 0 V, one thread)
   * - Difference
     - +0.01 Ohm
     -

Choice of the unit
~~~~~~~~~~~~~~~~~~

The plan's ladder is 30 kOhm in 192 units, about 156 Ohm a unit. The body length was set to
1.0 um, twice the kit's minimum of 0.5 um, so that the heads, which do not follow the sheet
resistance corners, stay near a fifth of the unit. The width then follows from the expression
above for 156 Ohm, rounded to 10 nm, which gives 2.11 um and 155.70 Ohm. Note that the plan
read 258 Ohm/sq from the kit, while the model gives 260 Ohm/sq at ``res_typ``, and the unit is
sized with 260 Ohm/sq. At 155.70 Ohm a unit, 192 units are 29.89 kOhm and draw 40.1 uA at
1.2 V, without the PD switch and the bottom device.

Only the body follows the resistor corners, so the unit moves by less than the sheet
resistance does. These corner figures are hand values from
``$PYTHON_EXE benches/ladder_hand.py --corner bcs`` and ``--corner wcs`` on commit 62c876a.
They were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20 20

   * - Corner
     - ``rsh_rppd``
     - Unit
     - T0 to T16
     - Change
   * - res_bcs
     - 234 Ohm/sq
     - 143.45 Ohm
     - 2295.2 Ohm
     - -7.9 %
   * - res_typ
     - 260 Ohm/sq
     - 155.70 Ohm
     - 2491.2 Ohm
     -
   * - res_wcs
     - 286 Ohm/sq
     - 167.95 Ohm
     - 2687.3 Ohm
     - +7.9 %

Mismatch between units and temperature are not part of this calculation. The ladder's PD
switch and foot device are in section Ladder current.


Ladder current
--------------

The cell ``ladder`` is a string of 190 rppd units of the default size (the centre section of 72
and two end sections of 59) with the PD switch ``SW`` at its top and the foot device ``FT`` at its
bottom. With PD low both devices are on, and the ladder draws

.. math::

   I = \frac{V_\mathrm{DD}}{190 \, R_\mathrm{unit} + R_\mathrm{SW} + R_\mathrm{FT}}

A unit is 155.70 Ohm at ``res_typ`` (section Ladder segment resistance), so the string is
29583.2 Ohm. A switch carries only about 6 mV, so it acts as its on-resistance, which falls in
proportion to its width. ``benches/ladder_switches.py`` gives the on-resistance times the width
and the PMOS off leakage per width from an operating point of one 10 um device (L = 0.13 um,
\|VGS\| = 1.2 V, 10 mV across when on, 1.2 V across when off, 27 C) on the kit's MOS corners.

.. list-table::
   :header-rows: 1
   :widths: 16 24 24 24

   * - Corner
     - PMOS on, Ohm um
     - NMOS on, Ohm um
     - PMOS off, nA/um
   * - mos_tt
     - 1993
     - 655
     - 0.040
   * - mos_ss
     - 2323
     - 685
     - 0.0028
   * - mos_ff
     - 1593
     - 649
     - 0.362

The switch (12.8 um) is then 155.7 Ohm and the foot device (4.2 um) 156.0 Ohm at tt, and
I = 1.2 V / 29894.9 Ohm = 40.14 uA. At the other resistor corners only the unit bodies move.

.. list-table::
   :header-rows: 1
   :widths: 20 20 20 20

   * - Corner
     - Hand, uA
     - Sign-off, uA
     - Ratio
   * - tt_typ
     - 40.141
     - 40.130
     - 0.9997
   * - tt_bcs
     - 43.530
     - 43.518
     - 0.9997
   * - tt_wcs
     - 37.241
     - 37.232
     - 0.9998

The extracted netlist holds no wiring resistance (``parasitics = "c"``), so the agreement
confirms the number of units, their size and the switch sizes, and not the wiring. The hand
value neglects the voltage coefficient of the units and the drop across the switches, which
together account for the 0.03 % difference. ``benches/ladder_hand.py --ladder`` computes the hand
current from the sign-off schematic ``build/cells/ladder.spice`` and the kit's model files, and
compares it with a sign-off figure, given with ``--measured`` or read with ``--values`` from a
run's ``spec/values.csv`` (row ``ladder_current`` at tt and the same resistor corner). It accepts
0.97 to 1.03 times the hand value. A factor of 2, a lost end section (+44 %) or a current of the
wrong sign fails. A unit more or less moves the current by only 0.5 % and is left to both LVS
checks. ``tests/test_ladder.py`` compares the hand value of the schematic with the 40.13 uA of the
run below, and checks the on-resistances of ``benches/ladder_hand.py`` against a fresh run of
``benches/ladder_switches.py`` at tt within 0.5 %.

End sections
~~~~~~~~~~~~

The plan draws each end section, the equivalent of 60 units, as a few long segments of the
unit's width. Only the body of a segment follows the resistor corners, while its two heads
(2 rzspec / w, 33.18 Ohm at 2.11 um) do not. Heads are 21.3 % of a unit but only 1.4 % of a
segment 18.79 um long, four of which make an end section of 9341.7 Ohm at ``res_typ``, as 60
units do. The centre section's share of the supply then changes with the sheet resistance.

.. list-table::
   :header-rows: 1
   :widths: 16 18 18 24 24

   * - Corner
     - Unit
     - Segment
     - TP36 - TN36, four segments
     - TP36 - TN36, 59 units and a switch
   * - res_bcs
     - 143.45 Ohm
     - 2105.2 Ohm
     - 456.16 mV
     - 449.60 mV
   * - res_typ
     - 155.70 Ohm
     - 2335.4 Ohm
     - 450.01 mV
     - 450.00 mV
   * - res_wcs
     - 167.95 Ohm
     - 2565.7 Ohm
     - 444.88 mV
     - 450.34 mV

The span follows from VDD x 72 R_unit / (72 R_unit + 2 R_end), with the switches left out of the
segment column and taken as 155.7 Ohm and 156.0 Ohm in the last. With long segments the span
moves by +6.2 mV and -5.1 mV, four times the 1.5625 mV of the row ``ladder_differential_error``,
and no trim of the segment lengths can help, because the error comes from the corners and not
from the sizes. A string of identical units follows the corners exactly, so each end section is
59 units, and its switch, sized to one unit at tt, stands in for the 60th. Only the two switches
(1 % of the string) then stay fixed, and the span moves by -0.40 mV and +0.34 mV.

The MOS corners move the switches instead. The PD switch is 181.5 Ohm at ss and 124.5 Ohm at ff,
and the foot device 163.1 Ohm and 154.4 Ohm, which moves the span by up to about 0.5 mV more. The
sign-off run's worst differential error is 1.11 mV, at ss_bcs, where both effects add. A switch
that stayed under 1 % of an end section (93 Ohm) at ss would need 25 um. Its off leakage sets the
power-down current, 5.53 nA for 12.8 um at ff in the sign-off run, so 25 um would draw about
10.8 nA, over the 0.01 uA of the row ``ladder_power_down_current``.

Runs
~~~~

The sign-off figures come from commit 7df1cc8, and the switch table and the hand values from
the same sources, run from the top of the repository:

.. code-block:: sh

   make cells
   signoff run signoff/liftree.toml -j 2
   /opt/eda/bin/python3 benches/ladder_switches.py
   /opt/eda/bin/python3 benches/ladder_hand.py --ladder --values build/signoff/liftree/spec/values.csv
   /opt/eda/bin/python3 benches/ladder_hand.py --ladder --corner bcs --values build/signoff/liftree/spec/values.csv
   /opt/eda/bin/python3 benches/ladder_hand.py --ladder --corner wcs --values build/signoff/liftree/spec/values.csv

The span table was computed by hand from the unit and segment resistances above. It was not
simulated.


MIM array capacitance
---------------------

The groups of ``cmim_binary`` (``cmim_array rows=4 columns=4 groups=1,2,4,8``) hold 1, 2, 4
and 8 units of 5 um by 5 um. Their capacitance is computed here from the kit's ngspice model
of ``cap_cmim`` and compared with the extracted netlist, both as device values and in an AC
bench.

Model
~~~~~

The kit's subcircuit ``cap_cmim`` has the top plate as its first pin (PLUS) and the bottom
plate as its second (MINUS). It holds a 55 mOhm series resistor and one capacitor of model
``cmim_core``, an ngspice C model with ``CJ = cap_carea`` and ``CJSW = 40e-18``. The
subcircuit divides w and l by ``sf = 1e-6`` before they reach ``cmim_core``, so CJ acts per
um\ :sup:`2` and CJSW per um. The typical corner (section ``cap_typ`` of the kit's capacitor
corner library) sets ``cap_carea = 1.5e-15``, and the best and worst corners scale it by 0.9
and 1.1.

.. math::

   C = \mathrm{cap\_carea} \cdot w \cdot l + \mathrm{CJSW} \cdot 2 (w + l)

One 5 um by 5 um unit gives 1.5 fF/um\ :sup:`2` x 25 um\ :sup:`2` + 0.04 fF/um x 20 um =
37.5 fF + 0.8 fF = 38.3 fF. A group of n units has n times that value. At 1 MHz the series
resistor has no effect on the figures below.

Results
~~~~~~~

.. list-table::
   :header-rows: 1

   * - Group
     - Units
     - Hand (fF)
     - Extracted devices (fF)
     - Bench, plates (fF)
     - Difference
     - Bench, top node (fF)
     - Difference
   * - 0
     - 1
     - 38.30
     - 38.30
     - 38.98
     - +1.8 %
     - 47.32
     - +23.5 %
   * - 1
     - 2
     - 76.60
     - 76.60
     - 77.91
     - +1.7 %
     - 93.72
     - +22.4 %
   * - 2
     - 4
     - 153.20
     - 153.20
     - 155.74
     - +1.7 %
     - 185.14
     - +20.8 %
   * - 3
     - 8
     - 306.40
     - 306.40
     - 311.47
     - +1.7 %
     - 341.39
     - +11.4 %

The extraction gives every unit as ``cap_cmim`` with w = 5 um and l = 5 um, with the top
plate first: 8 units between T3 and B3, 4 between T2 and B2, 2 between T1 and B1 and 1 between
T0 and B0. The 21 dummy units have both plates on VSS. The device values therefore equal the
hand values exactly, and any difference comes from the wiring.

The bench (``benches/cmim_binary_ac.spice``) runs an AC analysis at 1 MHz on the extracted
netlist at the typical corner. Every port is held at 0 V, and the top plate of one group at a
time is driven with 1 V AC. The current in the group's bottom plate gives the capacitance
between its two plates, wiring included (plates column). The current in the driven top plate
gives all that the top node drives (top node column).

The plate difference of group 3 is 5.07 fF, which is exactly the wiring capacitance between
T3 and B3 in the extracted netlist. The top node of group 3 carries 34.99 fF of wiring: 14.26 fF
to T2, 7.94 fF to VSS, 5.71 fF to the substrate, 5.07 fF to B3 and 2.02 fF to the other nets.
Note that a circuit that uses a group as a capacitor to ground sees this top-plate parasitic
as well. It is 11.4 % of group 3 and 23.5 % of group 0, because the tracks and spines of a
group do not shrink with its unit count.

Most of the coupling between groups lies between neighbouring Metal4 tracks in the routing
channels. The top tracks are placed at twice the minimum space and the bottom tracks at the
minimum, and the dummy net's bottom track runs between the two sets in every channel. The
table gives the sum of the capacitors between each pair of nets in the extracted netlist.

.. list-table::
   :header-rows: 1

   * - Nets
     - Coupling (fF)
   * - T2 and T3
     - 14.26
   * - T1 and T2
     - 7.56
   * - T0 and T1
     - 4.17
   * - other pairs of top plates
     - 1.48
   * - top plate of one group and bottom plate of another, all pairs
     - 2.93
   * - B2 and B3
     - 24.03
   * - other pairs of bottom plates
     - 20.89
   * - B3 and VSS
     - 36.83

A factor of 2 in the area coefficient or in the unit count would move the plate figures by
50 % or more. The test ``test_extracted_groups_match_the_hand_value`` in
``tests/test_cmim_array.py`` reruns the extraction and the bench, computes the hand values
from the model files, and requires every group's plate capacitance within 10 % of them.

Runs
~~~~

The figures come from commit 4bf2502, run from the top of the repository:

.. code-block:: sh

   make build/cells/cmim_binary.gds
   signoff extract signoff/liftree.toml cmim_binary
   /opt/eda/bin/python3 benches/mim_capacitance.py

The coupling table sums the capacitor lines of ``build/extracted/cmim_binary.spice`` from
the same run by pair of nets. Only the typical corner was run. The best and worst corners, temperature and the mismatch
model of ``cap_cmim`` were not simulated. The extraction holds coupling capacitances only,
without wire resistance (the sign-off's default ``parasitics = "c"``).

Comparator offset sigma
-----------------------

The comparator balances when INP - INN equals REFP - REFN, and its four input devices sit in
parallel on the two integrating nodes. A threshold shift of one input device moves the balance
point by the same amount, whichever pair the device belongs to, so the input-referred offset
of the input stage is the root sum of the four threshold sigmas. The kit's mismatch model
(``sg13g2_moslv_mismatch.lib``, parameter ``sg13g2_lv_nmos_delvto_mm``) gives each device a
threshold sigma of 3.9 mV um over the square root of its gate area. Each input device of the
comparator is 5 um by 0.3 um, so

.. math::

   \sigma_\mathrm{offset} = \sqrt{4} \, \frac{3.9\ \mathrm{mV\,um}}{\sqrt{5 \times 0.3\ \mathrm{um^2}}}
   = 6.37\ \mathrm{mV}

The current-factor term (``factuo``, 0.5 % um) adds about 0.3 mV at the input stage's overdrive
of about 0.1 V and is left out. So is the latch, whose share depends on the gain of the
integration phase and cannot be had by hand.

The four gates are sampled onto equal hold capacitors, so they are stiff while the comparator
decides and the kick no longer adds to the input stage's offset. A Monte Carlo run in which only
the four input devices carry mismatch, with the signal and the references driven through the
bench's paths as in the offset bench, gave 5.34 mV over 30 samples, 0.84 times the hand value.
With 30 samples the sigma itself scatters by about 13 %. A factor of 2 in the area, in the
coefficient or in the number of devices would put the ratio near 0.6 or 1.7, and a sample count
of 2 would scatter it by half its value. ``benches/offset_hand.py`` accepts a ratio from 0.75 to
1.6 and fails outside it.

The same study splits the full offset by device group. Each group alone carries mismatch, and
the rest is ideal.

.. list-table::
   :header-rows: 1
   :widths: 40 20

   * - Mismatch on
     - Sigma over 30 samples
   * - every device
     - 9.61 mV
   * - the four input devices
     - 5.34 mV
   * - the latch, reset switches and tail
     - 7.47 mV
   * - the sampling switches
     - 0.26 mV
   * - the clock inverters and switch drive
     - 0.00 mV
   * - the reference paths of the bench
     - 0.05 mV

On the extracted comparator the sign-off row ``comparator_offset_sigma`` gave 8.10 mV over 40
samples (commit 194de07), 1.27 times the hand value. The input devices and the latch add in
quadrature on the schematic (9.18 mV against 9.61 mV). The latch is the
larger share: its NMOS devices are 1.4 um by 0.13 um, chosen for speed. Latch devices of 2 um by
0.2 um (NMOS) and 1 um by 0.2 um (PMOS) lowered the full sigma from 8.9 mV to 8.3 mV over 40
samples in a scratch deck, and cost 21 ps of decision time at ss and 12 fJ at ff on the
schematic, so they were not taken. The sampling switches, the clock devices and the source
network no longer matter, because the switches are open while the comparator decides.

Runs
~~~~

The figures come from the schematic device list of commit 2b10796, run from the top of the
repository:

.. code-block:: sh

   python3 benches/comparator_study.py offset --jobs 3 --samples 30
   /opt/eda/bin/python3 benches/offset_hand.py --netlist build/cells/comparator.spice --measured 5.34

Comparator energy per firing
----------------------------

Every net of the comparator that swings from rail to rail in a firing draws C x VDD from the
supply once a firing, when it is charged again, and VDD x C x VDD is its energy. ``benches/
energy_hand.py`` adds that up from the extracted netlist. A net's capacitance is its wiring (every
extracted capacitor on it), the gates on it (W x L x Cox plus two overlaps of W x Lov x Cox) and
the drain and source junctions on it (area x Cj, perimeter x Cjsw and gate edge x Cjg at zero
bias). The constants come from the kit's PSP model cards (``sg13g2_moslv_parm.lib``): an oxide of
2.24 nm (NMOS) and 1.97 nm (PMOS), so Cox is 15.4 fF/um2 and 17.5 fF/um2, an overlap of 20.4 nm
and 16.4 nm on an extracted device, and junctions of 0.98 fF/um2 and 0.86 fF/um2 with 0.025 fF/um
and 0.032 fF/um of perimeter.

The nets that swing once a firing are CLK (its charge is counted at the pin), CLKB, TCLK, SN, SW,
SWB and the NOR's stack node, XP and XN (both fall to 0 V while the tail stays on), NR and
READY. One of QP and QN falls and one of OUTP and OUTN rises, so each of those pairs counts once
at the mean of its two nets. The ready NOR's stack node discharges after one decision of two, and
the common source TAIL swings by about 0.2 V. The bench's 5 fF loads on OUTP, OUTN and READY count
with their nets. The held gates are charged from the input and reference sources, which the bench
does not count.

On the extracted comparator of commit 194de07 the sum gives 313.0 fJ: 176 fJ for the wiring, 122
fJ for the gates and junctions and 14 fJ for the bench's loads. TCLK alone takes 47 fJ, READY
34 fJ and CLK 26 fJ.

The timing bench gave 303.5 fJ at tt on the same commit (``signoff run signoff/liftree.toml``),
0.97 times the hand value. The junctions are taken at zero bias and every gate at its full
channel, which both overstate a little. A factor of 2 in the whole sum, such as half of C x VDD x VDD
taken for the charge drawn or a firing counted twice, would put the ratio at 1.94 or 0.48, and
twice the wiring at 0.62. Half the wiring (1.35) or a missed net such as TCLK (1.14) stays inside
the range. ``benches/energy_hand.py`` accepts a ratio from 0.67 to 1.5 and fails outside it.

.. code-block:: sh

   signoff extract signoff/liftree.toml comparator
   /opt/eda/bin/python3 benches/energy_hand.py --netlist build/extracted/comparator.spice --measured 303.5
