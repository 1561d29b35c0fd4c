Design review
=============

The plan was reviewed before design work began, by reviewers who had only the specification and the plan.
They worked concrete cases by hand and with small models of the filter network, and reported only faults
they could show. The table keeps each finding, what was done about it, and the test or run that covers it,
with the figures of the design benches that the Review runs document gives in full.
A second reading of the plan later added five cases, listed after it. Figures here come from schematic runs
at the typical corner unless a row says otherwise; the design notes have the runs behind them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - PMOS diode loads in the buffer cannot hold vcm and a fixed gain; none conducts at slow_cold and 1.08 V.
     - serious
     - NMOS diode loads on a shared sink, PMOS sources under a CMFB, pair and diodes in weak inversion. The pair
       takes 18% more current than the diodes, so the DC gain is within 0.05 dB of unity at typical.
     - bench/buffer_dc.sp, typical at 1.08, 1.2 and 1.32 V: gain 0.04, -0.03, -0.09 dB, output CM -55, -16,
       +16 mV from vcm, R_o·G 0.068, 0.066, 0.065. At slow_hot the output CM falls 0.29 V (open). Rows
       ripple_20m, function, function_tt.
   * - 2
     - NMOS switches at vcm do not turn on at slow_cold.
     - serious
     - The coupling arrays use PMOS switches alone, since at vcm and 1.08 V an NMOS adds junction and no
       conductance. The replica's input and reset switches are transmission gates.
     - bench/switch_ron.sp: a 10 um coupling switch is 931 ohm at typical and 3054 ohm at slow_cold, so group
       A's largest switch takes 1.09% and 3.94% of 1/w at 20 MHz, over the 1% asked (open). The replica's
       reset gate leaves under 0.1 uV after one period. Calibrate in all four modes.
   * - 3
     - The replica's 0.2 V swing exceeds the headroom at slow_cold.
     - serious
     - Not closed. The unit's cascode keeps the falling side's input device saturated, but the cascode
       itself runs out of Vds near the end of the ramp, and the rising side's PMOS source has 0.2 V left at
       1.08 V. Listed as open.
     - bench/replica_ramp.sp at slow_cold: ramp over G·T·V/C is 0.837, 0.848, 0.851 at codes 0, 16, 31, and
       the rising side's PMOS keeps 205 to 307 mV at the decision. Rows edge_* at slow_cold.
   * - 4
     - Finite integrator gain and excess phase break the ripple row.
     - serious
     - Partly. A plain pair's G/gout is its input device's intrinsic gain at Vds = Vgs, about 20. An NMOS
       cascode on vcm gives 84 a unit; 300 needs cascoded PMOS sources, which do not fit at 1.08 V. A cap
       across the degeneration cancels the source-node pole, and biquad A is predistorted for its loss.
     - bench/gm_unit.sp at typical: G 156 uS, G/gout 82 at vcm and 31 at vcm + 0.2 V, excess phase 0.76 deg
       of lag at 20 MHz. At slow_hot G/gout is 3.3, because vcm sits at 0.82 V (open). Row ripple_20m.
   * - 5
     - Fixed and off-state capacitance is not trimmed in the 20 MHz mode.
     - serious
     - Fixed capacitance comes out of group A's fixed part, so the fine bank still scales the whole node, and
       every group is sized net of the off-state residue of the groups above it, its coupling array's
       included.
     - calibrate in all four modes at every corner.
   * - 6
     - The search truncates, so the step error is one-sided.
     - serious
     - The replica array is half a step smaller than a filter unit at the same code.
     - logic bench (ideal codes 15.2 and 15.8 give 15 and 16); calibrate at typical.
   * - 7
     - The replica's large-signal G differs from small signal.
     - serious
     - The shortfall is 12% at typical, far above the plan's 0.9%, and the replica array is sized for it
       (0.879 of a unit). Its spread over corners is not yet measured.
     - bench/replica_ramp.sp: G at 0.025, 0.127 and 0.254 V over small-signal G is 0.971, 0.946, 0.888 at
       typical and 0.975, 0.933, 0.848 at slow_cold, a 4.5% spread against 0.5% budgeted (open).
   * - 8
     - Calibration starts before the bias settles.
     - serious
     - 40 cycles of wait after bias_ok; done at 6.0 µs.
     - row startup: 2.03 us to 2%, 2.51 us to 0.5% at typical; row done.
   * - 9
     - No reset when en is high during the supply ramp.
     - serious
     - The logic leaves reset only when en and bias_ok are both high, through a two-flop synchroniser.
     - the Icarus bench's reset cases; row startup with en tied to the supply. The run that checks done
       and the code after a ramp with en high is not built yet.
   * - 10
     - The power budget does not close.
     - minor
     - Units at 40 µA. The buffer takes 380 µA to keep its peaking down, and the power row is measured in
       the tone bench.
     - row power.

Second reading
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 30 36

   * - #
     - Case
     - Status
     - What was done
   * - 1
     - Grouping the comparator pairs by signal and reference leaves both pairs fully steered.
     - fixed in part
     - The pairs are (outp, refp) and (outn, refn), each with its own tail, the second pair's drains crossed.
       The two pairs sit 0.4 V apart in common mode, so their tails are 7 and 8 units to match their gm. A
       20 mV common-mode error still moves the trip by -1.75 to +1.25 mV over the corners. Listed as open.
   * - 2
     - The replica integrates its own offset, which the budget omits.
     - still open, listed
     - Not built. A second search with the reference swapped would cancel it and the comparator's offset.
   * - 3
     - The replica's input device leaves saturation as its output falls.
     - fixed in part
     - The unit's cascode holds the input drains; the cascode now takes the squeeze instead, which is part of
       the 12% large-signal shortfall. Listed as open for the hot and fast corners.
   * - 4
     - The stability bench omits b2, whose loop is worse than b1's.
     - fixed
     - bench/stability.sp measures all five filter nodes in the 20 and 2.5 MHz modes, the buffer and the
       replica, and reports the least margin.
   * - 5
     - Drift after calibration is neither budgeted nor simulated.
     - still open, listed
     - No run calibrates at one temperature and measures at the other yet.
