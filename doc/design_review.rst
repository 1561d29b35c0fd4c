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

Second review, after the first cut
----------------------------------

The first cut worked at the typical corner only. Its netlists, benches and runs were read again, single
units were probed at the corners and at the crossings (ff 1.08 V 125 C and ss 1.32 V -40 C), and the plan
was revised twice more. Each revision was read by reviewers who had only the specification, the plan and
the findings before theirs. The cases below are what they showed, with the fix that the design now
carries. The Results section of the README and signoff/pending say which of the covering runs meet their
rows.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 11
     - No headroom window at slow_hot: the constant-gm current rises 25% and the old vcm generator climbs to
       0.82 V, 33 mV above what the PMOS sources leave (51 mV at ff 1.08 V 125 C).
     - serious
     - Wider sinks and sources, vcm at the midpoint of replicas of both window edges, margins of 30 mV (10 mV
       at the two hot 1.08 V conditions).
     - bench/gm_unit.sp at the four corners and both crossings (V_N, V_P, vcm, margins). calibrate at every
       corner.
   * - 12
     - The CMFB's trimmed share (12%) cannot absorb the 11% corner shift of the fixed sources.
     - serious
     - A quarter of each source under CMFB, through the same cascode, with vbp from a source copy whose drain
       is held at vcm.
     - bench/gm_unit.sp, trimmed current at six conditions.
   * - 13
     - The buffer's pair ran 18% above its diodes for gain, which broke the tanh and inverse cancellation
       (-42.3 dBc alone).
     - serious
     - Equal currents, and NMOS cascodes on vcm on the pair's drains for the gain.
     - bench/buffer_dc.sp THD at every corner. tone at every corner.
   * - 14
     - A flat reference current makes 2/gm grow 71% over temperature, about 9% of drift after calibration.
     - serious
     - The constant-gm reference stays, so G follows 1/R, and the wider devices carry its 25% rise at hot.
     - The drift run (make drift).
   * - 15
     - The replica's own +-0.2 V swing leaves about 75 mV a device at 1.08 V and 125 C, so the ramp fell to
       0.61 and 0.43 of ideal.
     - serious
     - A Miller integrator: the unit drives the virtual ground of a two-stage OTA with the replica array in
       feedback, so only the OTA's output swings.
     - bench/replica_ramp.sp at six conditions (ramp over G·T·V/C, spread within +-1%).
   * - 16
     - The replica's offset, about 3 mV at 1 sigma, is +-5% of edge at 3 sigma.
     - serious
     - Two searches. The second reverses the taps, swaps the comparator's reference routing and inverts the
       decision, and the mean of the two codes cancels both offsets.
     - The logic bench with a behavioural offset. calibrate with its mismatch samples.
   * - 17
     - Averaging two rounded 5-bit codes leaves up to a whole step.
     - serious
     - Two more bits of 1/2 and 1/4 step in the replica array, two 7-bit searches and one truncation, 0.63 of
       a step at most. Trim range 0.76 to 1.32.
     - The logic bench at ideal codes on quarter steps. calibrate.
   * - 18
     - Untrimmed device capacitance was 27 to 59% of the 20 MHz nodes and does not follow the MIM corner.
     - serious
     - Superseded by finding 22.
     - As finding 22.
   * - 19
     - At 60% duty the comparator has 40 ns, not 50, to decide.
     - minor
     - 1 mV resolved within 35 ns at every corner.
     - bench/comparator_offset.sp at every corner.
   * - 20
     - A failed AC operating point left the previous mode's data, which was written under the new name.
     - serious for verification
     - Every deck checks that each analysis made a new plot, or that a transient reached its end, and stops
       with an error otherwise. Since ngspice still sweeps on a failed operating point, each AC sweep must
       also show a passband. The whole-IP benches simulate the logic as digital primitives, so the AC
       operating points hold no flop state and converge by dynamic gmin stepping at every corner.
     - bench/calibrate.sp (16 runs in CI) and bench/tone.sp.
   * - 21
     - With the reference merely swapped, one pair decides each search at 1.08 V, so no pair's offset changes
       sign.
     - serious
     - In the second search the high pair takes (refp, outn) and the low pair (refn, outp). The pairs' gm stay
       within 2x, and the OTA's output common mode within 2 mV of the reference's.
     - bench/comparator_offset.sp, both routings at every corner.
   * - 22
     - Device capacitance moves a few percent over the corners while cap_cmim moves 10%, so a node with device
       fraction p errs by (p - p_rep)(d - m).
     - serious
     - Each node's fixed MIM is reduced by its device part, every node's fraction is equalised in the 20 MHz
       mode with dummy copies of a unit's output devices, and the replica carries its own share.
     - The node bench (fractions). calibrate in the 20 and 2.5 MHz modes at slow_hot and fast_cold, and at
       ff 1.08 V 125 C.
   * - 23
     - The replica's rising input device loses 127 mV of Vds under a cascode on vcm.
     - serious
     - First the replica's cascode gates sat on a raised line of their own. That left the replica 4.4 to 7.0%
       above a filter unit's G (finding 34), so the replica is now four filter units on the filter's own
       cascode line, each at a quarter of the swing.
     - bench/replica_ramp.sp, input devices' Vds margin and ramp over G·T·V/C.
   * - 24
     - The NMOS window edge left out the gate swing, so sinks went 6 to 10 mV into triode at mid-window.
     - serious
     - V_N includes 45 mV of gate swing. Input common mode is vcm +-20 mV.
     - bench/gm_unit.sp with the gates at vcm +-50 mV.
   * - 25
     - The clock duty was attributed backwards.
     - minor
     - The comparator is checked at 60% duty and the replica's settling at 40%.
     - bench/comparator_offset.sp and bench/replica_ramp.sp.
   * - 26
     - Rounding the mean of the two codes again turns an ideal 0 into 1.
     - minor
     - The mean is truncated.
     - The logic bench at ideal codes k and k +- 1/8.
   * - 27
     - Plain PMOS sources reach G/gout of only 9 to 47 at 1.08 V and 125 C.
     - serious
     - Cascoded PMOS sources, moderate-inversion sources under a weak-inversion cascode on its own line.
     - bench/gm_unit.sp loss and lag at 20 MHz. ripple_20m at every corner.
   * - 28
     - Sink, input device, two PMOS devices and both swings use about 1.0 V of 1.08 V at 125 C.
     - serious
     - Margins of 10 mV at the two hot 1.08 V conditions, bought with devices off the output node. A row that
       still misses there after three recorded attempts stands out of reach with its best figure.
     - bench/gm_unit.sp. calibrate and tone at slow_hot and at the crossing.
   * - 29
     - A +-0.15 deg window on loss less lag still lets the ripple row fail, since loss also lowers the gain.
     - serious
     - Each condition's loss and lag must give at most 0.25 dB of ripple through the filter's small-signal
       model, about +-0.07 deg.
     - bench/gm_unit.sp at six conditions. ripple_20m at every corner.
   * - 30
     - Nodes with different device fractions move apart at a corner, which shifts biquad B's Q.
     - serious
     - Every node's fraction is equalised in the 20 MHz mode.
     - The node bench. calibrate at slow_hot, fast_cold and ff 1.08 V 125 C.
   * - 31
     - The probed unit keeps only +8 and +4 mV of margin, and wider cascodes add output capacitance and lag.
     - serious
     - Only devices off the output node (sources and sinks) are widened. The CMFB loop is checked again.
     - bench/gm_unit.sp at six conditions. stability at every corner.
   * - 32
     - Cascoded units are 14 to 22% noisier than the first cut's unit.
     - minor
     - Budget of 540 uVrms. If the row fails, the pair and sinks are made quieter at the same G.
     - noise_20m at typical.

Third review, after the corner work
-----------------------------------

The corner work was probed with a code sweep of the whole IP at six conditions, a traced calibration at
slow_cold and replica_ramp copies. The rows below are the findings that the rebuilt replica answers. The
others stay open in the project's list of open items.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 33
     - The replica's single unit takes the whole 0.2546 V, so its G compresses to 0.930 to 0.989 of small
       signal, following the constant-gm current.
     - serious
     - Four filter units in parallel behind a 1/4 rppd attenuator, the middle section of the reference
       divider split 3:2:3. Large over small signal is now 0.986 to 0.995.
     - bench/replica_ramp.sp at five corners. calibrate at six corners.
   * - 34
     - The filter's input pairs sit in triode under cascodes on vcm, the replica's did not, so the replica
       had 4.4 to 7.0% more G.
     - serious
     - The replica's units sit on the filter's cascode line and see a filter unit's swing, so their G is a
       filter unit's in whatever region the pair is. The ramp over G·T·V/C is 0.967 to 0.978.
     - bench/replica_ramp.sp. calibrate at fast_hot and fast_hot_low.
   * - 35, 45
     - The 20 and 2.5 MHz modes split by 4 to 6% at the outer corners, from device capacitance that does
       not follow cap_cmim, and dummies to a supply do nothing in a Miller replica.
     - serious
     - A floating device share across the replica's feedback, NMOS overlap with the gate on the virtual
       ground, 30% of the array, splits the error between the modes. The split itself is not reduced.
     - bench/codes.sp (ideal codes of both modes). calibrate in every mode at six corners.

Findings after the fast 125 C work
----------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 47
     - The powered-down replica drew 199 uA at typical through its OTA's common-mode pair.
     - minor
     - That pair's tail is parked at vdd with the rest of the OTA: 0.61 uA.
     - replica_off row at typical.
   * - 48
     - The README gave no conditions of use: en against the supply, the reference centred on vcm, the
       0.2 pF loads, the clock and the mode codes. Fast 125 C tone figures hold only early.
     - minor
     - A port table with each condition, and the tone figures' caveat.
     - Documents only.
   * - 49
     - At the calibrated code the noise to the -3 dB edge was 604.9 uVrms at typical, against 600.
     - minor
     - Unit current cut by a quarter, G kept by a shorter degeneration, CMFB diodes resized.
     - noise_20m_edge row at typical.
   * - 50
     - The bias cell's vbp and CMFB-gate copies set every node's common mode, hence G, unseen by the
       replica: 1.2% (sigma) of edge at typical.
     - minor
     - None yet: six copies cut it to 0.74% but delayed the bias at enable (design notes).
     - edge_20m_mismatch row.
