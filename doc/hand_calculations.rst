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

Mismatch between units, temperature and the ladder's own PD switch and bottom device are not
part of this calculation.
