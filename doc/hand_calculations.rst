Hand calculations
=================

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
     - 38.79
     - +1.3 %
     - 49.79
     - +30.0 %
   * - 1
     - 2
     - 76.60
     - 76.60
     - 77.58
     - +1.3 %
     - 97.01
     - +26.6 %
   * - 2
     - 4
     - 153.20
     - 153.20
     - 155.21
     - +1.3 %
     - 191.03
     - +24.7 %
   * - 3
     - 8
     - 306.40
     - 306.40
     - 310.68
     - +1.4 %
     - 353.44
     - +15.4 %

The extraction gives every unit as ``cap_cmim`` with w = 5 um and l = 5 um, with the top
plate first: 8 units between T3 and B3, 4 between T2 and B2, 2 between T1 and B1 and 1 between
T0 and B0. The 21 dummy units have both plates on VSS. The device values therefore equal the
hand values exactly, and any difference comes from the wiring.

The bench (``benches/cmim_binary_ac.spice``) runs an AC analysis at 1 MHz on the extracted
netlist at the typical corner. Every port is held at 0 V, and the top plate of one group at a
time is driven with 1 V AC. The current in the group's bottom plate gives the capacitance
between its two plates, wiring included (plates column). The current in the driven top plate
gives all that the top node drives (top node column).

The plate difference of group 3 is 4.28 fF, which is exactly the wiring capacitance between
T3 and B3 in the extracted netlist. The top node of group 3 carries 47.04 fF of wiring: 22.36 fF
to the substrate, 14.78 fF to T2, 4.28 fF to B3, 3.27 fF to VSS and 2.35 fF to the other
nets. Note that a circuit that uses a group as a capacitor to ground sees this top-plate
parasitic as well. It is 15 % of group 3 and 30 % of group 0, because the spines and tracks
of a group do not shrink with its unit count.

A factor of 2 in the area coefficient or in the unit count would move the plate figures by
50 % or more. The test ``test_extracted_groups_match_the_hand_value`` in
``tests/test_cmim_array.py`` reruns the extraction and the bench, computes the hand values
from the model files, and requires every group's plate capacitance within 10 % of them.

Runs
~~~~

The figures come from commit e9773f2, run from the top of the repository:

.. code-block:: sh

   make build/cells/cmim_binary.gds
   signoff extract signoff/liftree.toml cmim_binary
   /opt/eda/bin/python3 benches/mim_capacitance.py

Only the typical corner was run. The best and worst corners, temperature and the mismatch
model of ``cap_cmim`` were not simulated. The extraction holds coupling capacitances only,
without wire resistance (the sign-off's default ``parasitics = "c"``).
