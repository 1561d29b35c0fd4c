Review runs
===========

These are the design benches that the Design review names for findings 1, 2, 3, 4 and 7. Every figure
comes from the schematics with their estimated wire loads, not from a layout, and from one run of
``make review-benches``, which writes each run's figures to build/review/BENCH-CORNER.log. Corners are
typical (tt, 25 C), slow_hot (ss, 125 C), slow_cold (ss, -40 C) and fast_cold (ff, -40 C), each at its own
supply of 1.2, 1.08, 1.08 and 1.32 V unless a table gives another. At slow_cold ngspice found the operating
points of buffer_dc (1.08 and 1.32 V), gm_unit and replica_ramp only through its transient fallback. None
of these decks holds a latch or a frozen node that such an operating point would leave unsettled.

The bias cell's vcm sits at 0.68 V at typical, 0.64 V at slow_cold, 0.59 V at fast_cold and 0.82 V at
slow_hot. Most of the misses below come from that last value, which leaves about 0.26 V of the 1.08 V
supply to the PMOS sources.

Finding 1, buffer
-----------------

Bench buffer_dc: the buffer and its CMFB, inputs at vcm, loaded by the Cx array of biquad B at code 16 in the
20 MHz mode and one unit. R_o is one side's output resistance from an AC test current at 1 kHz, with
G = 153 µS. At 20 MHz R_o·G is within 1% of the 1 kHz value.

.. list-table::
   :header-rows: 1

   * - Corner
     - vdd (V)
     - Gain (dB)
     - Output CM - vcm (mV)
     - R_o·G
   * - typical
     - 1.08 / 1.2 / 1.32
     - 0.04 / -0.03 / -0.09
     - -55 / -16 / +16
     - 0.068 / 0.066 / 0.065
   * - slow_hot
     - 1.08 / 1.2 / 1.32
     - -2.34 / -0.35 / -0.28
     - -291 / -209 / -117
     - 0.059 / 0.067 / 0.066
   * - slow_cold
     - 1.08 / 1.2 / 1.32
     - 0.22 / 0.13 / 0.02
     - +4 / +42 / +92
     - 0.077 / 0.075 / 0.073
   * - fast_cold
     - 1.08 / 1.2 / 1.32
     - 0.10 / 0.03 / -0.05
     - +11 / +44 / +83
     - 0.063 / 0.061 / 0.060

Gain stays within 0.25 dB of unity and R_o·G between 0.060 and 0.077 at every corner but slow_hot. The
output common mode moves 0.3 to 0.4 V per volt of supply at those three corners. At slow_hot the buffer
holds neither vcm nor its gain, so the finding is not closed there.

Finding 2, switches at vcm
--------------------------

Bench switch_ron: each switch between vcm ± 0.5 mV. The coupling switch is the generated PMOS (gate at 0,
body at vdd). For a transmission gate, the 10 µm figure scales its resistance to 10 µm of NMOS and PMOS width
together. Each R·C is that group's largest switch in the Cx array of biquad B, with the corner's capacitance,
against 1/ω_edge of the mode where the group joins. Biquad A's array gives the same ratios within 0.01%.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - Coupling switch, 10 µm (Ω)
     - 931
     - 546
     - 3054
     - 1713
   * - Group A top fine switch, R·C·ω at 20 MHz (%)
     - 1.09
     - 0.70
     - 3.94
     - 1.81
   * - Group B fixed switch, R·C·ω at 10 MHz (%)
     - 1.08
     - 0.70
     - 3.91
     - 1.79
   * - Group D fixed switch, R·C·ω at 2.5 MHz (%)
     - 0.27
     - 0.17
     - 0.98
     - 0.45
   * - Replica input gate (Ω), 10 µm (Ω)
     - 2068, 1241
     - 1358, 815
     - 7625, 4575
     - 983, 590
   * - Replica reset gate (Ω), 10 µm (Ω)
     - 277, 1107
     - 182, 727
     - 1016, 4063
     - 158, 633
   * - Reset gate across half the code-31 array, R·C·ω at 2.5 MHz (%)
     - 2.3
     - 1.7
     - 9.5
     - 1.2

The coupling switches miss the 1% of the architecture's Filter section at slow_cold (3.9%) and at fast_cold
(1.8%), and sit at 1.1% at typical. After a full ramp the replica's reset gate brings the outputs within
0.1 µV in one clock period at every code (replica_ramp, typical, slow_cold and slow_hot), well under the
1 mV asked. It is read before the gate opens and with no mismatch drawn, so it leaves out charge injection.

Finding 3, replica headroom
---------------------------

Bench replica_ramp: the replica with its CMFB, its 2.5 MHz array, the comparator as load and the real bias,
reference 0.4 V through 100 Ω a side. The ramp is read 2 ns after a 100 ns integration, against G·T·V/C
with G from a filter unit in the same deck and C the node's capacitance measured with AC at that code. At
typical that C matches the array's formula plus the node's own capacitance within 0.1%. It is 9.5% above
the formula at the slow corners, where cap_wcs makes the array larger, so the formula would hide the G error
there. Measured without the array, the node's own capacitance is 0.37 pF at typical and 0.36 pF at slow_cold
against the array's cfix of 0.34 pF, and 0.91 pF at slow_hot. Vsd of the rising side's PMOS source and Vds
of the falling side's cascode are read at the decision, 50 ns later.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Ramp (mV)
     - G·T·V/C (mV)
     - Ratio
     - PMOS Vsd (mV)
     - Cascode Vds (mV)
   * - typical
     - 0 / 16 / 31
     - 564 / 407 / 320
     - 658 / 459 / 357
     - 0.858 / 0.888 / 0.895
     - 259 / 327 / 368
     - 24 / 72 / 112
   * - slow_cold
     - 0 / 16 / 31
     - 467 / 329 / 257
     - 557 / 388 / 302
     - 0.837 / 0.848 / 0.851
     - 205 / 271 / 307
     - 125 / 190 / 223
   * - slow_hot
     - 0 / 16 / 31
     - 266 / 209 / 174
     - 478 / 342 / 270
     - 0.556 / 0.612 / 0.644
     - 511 / 523 / 534
     - 5 / 5 / 6

The ramp falls further short as the swing grows, at every corner. At typical the falling side's cascode has
least room (24 mV at code 0), and at slow_cold the rising side's source keeps only 205 to 307 mV. At slow_hot
the replica's outputs sit far below vcm (Vsd above 0.5 V at the decision) and the ramp is 0.61 of G·T·V/C,
so the replica does not work there. The finding is not closed.

Finding 7, large-signal G
-------------------------

Same runs at code 16, with the divider driven so that the taps see 0.025 V, 0.127 V and 0.254 V. Large-signal
G is ramp·C/(T·V), against the unit's small-signal G. Droop is the ramp lost from the end of integration to
the decision, and the sink drop is the low side's sink Vds while integrating against its level at balance.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_cold
     - slow_hot
   * - Small-signal G of a unit (µS)
     - 156.3
     - 144.7
     - 136.1
   * - G at 0.025 V (µS, ratio)
     - 151.8, 0.971
     - 141.0, 0.975
     - 85.6, 0.629
   * - G at 0.127 V (µS, ratio)
     - 147.9, 0.946
     - 135.0, 0.933
     - 85.3, 0.626
   * - G at 0.254 V (µS, ratio)
     - 138.8, 0.888
     - 122.7, 0.848
     - 83.3, 0.612
   * - Droop to the decision (%)
     - 1.36
     - 0.88
     - 20.4
   * - Low sink Vds, drop (mV)
     - 171, 61
     - 108, 59
     - 224, 62

The shortfall at 0.254 V is 11.2% at typical and 15.2% at slow_cold, so its spread between those two corners
is 4.5%, against the 0.5% that the architecture's Budgets table allows. At 0.025 V, 2.5 to 2.9% is still
missing, so that part does not depend on the drive level. The sink drops about 60 mV at every corner,
within its 80 mV margin. The replica array's 0.879 of a unit matches the typical figure only.

Finding 4, unit transconductor
------------------------------

Bench gm_unit: one unit and its CMFB. G comes from AC with the outputs held at vcm. G/gout is given with both
outputs at vcm, and for the side at vcm+0.2 V and the side at vcm-0.2 V while the other sits at the opposite
level, with the feedback gate held at its DC level. The excess phase is that of the unit on 1.217 pF a side at
20 MHz, less -90 degrees and less the phase advance of the unit's own loss, so a negative figure is a lag.

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow_hot
     - slow_cold
     - fast_cold
   * - G (µS)
     - 156.3
     - 136.1
     - 144.7
     - 177.8
   * - G/gout, outputs at vcm
     - 82
     - 3.3
     - 94
     - 125
   * - G/gout, side at vcm+0.2 V
     - 31
     - 0.6
     - 32
     - 124
   * - G/gout, side at vcm-0.2 V
     - 84
     - 31
     - 138
     - 119
   * - Excess phase at 20 MHz (degrees)
     - -0.76
     - +2.3
     - -0.56
     - -0.85

G/gout misses the 300 asked at slow_hot and 1.08 V by two orders, because vcm leaves the PMOS sources only
0.26 V and they run in triode. At the other corners it stays between 82 and 125 at vcm. On the high side of the swing it falls
to about 31 at typical and slow_cold. The excess phase misses 0.3 degrees at every corner. The slow_hot
phase is not a useful figure, since a unit with G/gout of 3.3 is no longer an integrator.
