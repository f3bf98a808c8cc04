..
   ==========================================================================
   design_notes.rst : WISP-RAIL design notes and failures met
   ==========================================================================

=====================
WISP-RAIL design notes
=====================

1. Unit spread and ballast
==========================

The power array bench runs the array alone with VOUT held at 0.9 V through
0.2 Ohm. ``make spread`` runs it at ss_hot, ss_cold and ff_cold. The figures
below are from the schematic, run with ``signoff sim signoff/wisp_rail.toml
power_array --corner C`` on the first cut (switch w=30u l=0.13u ng=10, ballast
rppd w=2u l=5.4u).

.. list-table::
   :header-rows: 1

   * - Corner
     - VIN (V)
     - Unit, ballasted (uA)
     - Unit, bare (uA)
     - Array, all 32 on (mA)
     - Array in the tone trough (mA)
   * - ss_hot
     - 1.08
     - 197.1
     - 1545
     - 6.22
     - 5.48
   * - ss_cold
     - 1.08
     - 204.1
     - 1740
     - 6.44
     - 5.67
   * - ff_cold
     - 1.32
     - 596.1
     - 6882
     - 18.74
     - 17.79
   * - tt
     - 1.20
     - 374.7
     - 3473
     - 11.81
     - 10.96

The ballasted unit spreads by 3.03 from ss_hot to ff_cold. The bare switch of
the same size spreads by 4.45, and a bare unit sized down to 190 uA at ss_hot
would still give about 0.85 mA at ff_cold, above the 0.61 mA that the ripple
budget allows. The ballast is therefore kept. The rppd takes 89 to 94 % of the
headroom, so its corner sets the unit current. At ss_hot the array gives
5.48 mA in the trough of the supply tone (VIN 1.059 V), against the 5.40 mA
that 5.01 mA plus two units needs.
