Design notes
============

Each entry is a failure met while building the first cut, with its cause and the fix that went in.
Figures come from schematic runs at the typical corner (tt, 1.2 V, 25 C) unless an entry says otherwise.

Transconductor
--------------

**G/gout of 18 with long PMOS sources.** A plain degenerated pair reached a DC gain of only 25 dB a
unit, whatever the PMOS length. Degeneration divides G and the input device's output conductance by
the same factor, so G/gout can never beat the input device's intrinsic gain, and with the output
common mode equal to the input common mode that device always runs at Vds = Vgs, near 0.3 V, where
its gm/gds is about 20. The fix is an NMOS cascode whose gate sits on vcm. It needs no bias line of
its own and lifts the input drains to about 0.15 V above the sources. The unit now reaches 38 dB
(G/gout 84), limited by the PMOS sources. The plan's 300 needs cascoded PMOS sources too, which do not
fit at 1.08 V with the replica's 0.2 V swing.

**Output common mode 40 to 60 mV below vcm.** The feedback pair's output-side drains went to vdd while
the vcm-side drains sat on the diode, and DIBL at L = 1 um turned that 0.6 V difference into an input
offset. A second diode (dump) now loads the output-side drains.

**Common-mode feedback out of range.** The fixed PMOS sources take their bias from a 10 uA NMOS copy
whose drain sits at vbp, while the sinks sit at 0.24 V, so the two currents differ by about 8%. The
trimmed part of each unit's source carries 5 uA to absorb that, and the buffer's fixed sources
were cut from 32 to 30 fingers after its output settled 43 mV above vcm.

**Two degrees of excess phase at 20 MHz.** The source nodes and the degeneration resistor form a pole
near 500 MHz. A 48 fF cap_cmim across the resistor puts a zero on it, which brings a unit to within a
few tenths of a degree of 90 at 20 MHz.

**Arrays 17% too small.** G was first taken from an integrator on a 1 pF load, which left out the
unit's own 0.16 pF of output capacitance and read 130 uS. Measured with the outputs held, G is 153 uS,
and the array units were scaled to 1.217 pF a side at 20 MHz.

Capacitor arrays
----------------

**Wide single-finger PMOS barely conducts.** A 151 um PMOS drawn as one finger gave 26 kohm where
16 fingers gave 62 ohm. Every generated switch is now split into fingers of at most 5 um.

**Coupling arrays leave 16% of their off groups on node 2.** The transmission gates of the Cx arrays
had 106 um per pF of NMOS and PMOS, and their junctions in series with an off group leave 0.157 of it
on node 2 in the 20 MHz mode. At vcm and 1.08 V the NMOS adds no conductance, so the switches are now
PMOS only, sized for 2% of 1/w at slow_cold (1% at typical), and the residue fell to 0.038. The node-2
arrays take it out of group A through their residue parameter r.

**Fixed capacitance tuned in place.** The fixed node capacitance estimated from unit benches left the
sections 1 to 7% off. The values in filter.spice come from fitting each section's complex response
in the 20 MHz mode at code 16 and correcting cfix until the fit matched. Biquad A's coefficients are
predistorted 2.9% for its loss, and biquad B keeps the ideal ones, because the buffer's peaking and
the loss of its five-unit node cancel.

Buffer
------

**0.78 dB of peaking from the buffer.** The buffer's output resistance drives the Cx array of biquad B,
and at R_o G = 0.15 its output rose 0.8 dB at the edge. Its current was doubled (R_o G about 0.08),
and the pair now takes 18% more current than the diodes, which brought its DC loss from 0.45 to
0.04 dB. The ripple in the 20 MHz mode fell from 1.36 to 0.24 dB at code 16.

**THD of -44 dBc from the buffer.** The tone runs at typical missed the THD row (-44.7 dBc, and -43.6 dBc once the run started from rest). The buffer
alone, on the same 50 mV differential tone, gives -42.3 dBc, and -63.8 dBc when its pair and diodes carry
equal currents. In weak inversion the pair's tanh and the diodes' inverse cancel only at equal currents,
so the 18% that makes up the buffer's DC loss costs its linearity. The loss comes from the pair's
output conductance at L = 0.3 um. A longer pair would cure it, but its larger gate adds about 0.15 pF to
node 2 of biquad A, which that node's group A cannot give up. Not mended yet.

Calibration
-----------

**Replica 12% short of the ideal ramp.** Integrating 0.2546 V for 100 ns gave 0.351 V at code 16
where 0.40 V was expected. At 0.025 V the shortfall is 3.5%, so most of it is the compression of
the degenerated pair and the squeeze of the falling side's cascode near the end of the ramp. The
replica array is 0.879 of a filter unit, which puts the decision between codes 15 and 16 at typical.
The correction is a typical-corner figure, and its spread over corners is not yet measured.

**Comparator latched on kickback.** With the tails clocked by strobe, the pair sources swung at every
strobe edge and kicked the held replica outputs about 9 mV against the stiff reference side, which
decided wrongly. The tails are now current sources that stay on whenever pd is low, and only the
precharge devices are clocked.

**Equal tails gave the two pairs a 1.2 gm ratio.** The high-side pair's tail sits 0.35 V higher, and the
tail devices' drain conductance gave it that much more current, so a replica common-mode error did not
cancel. The high-side tail has 7 units against 8. A 20 mV common-mode error still moves the trip by
-1.75 to +1.25 mV across the corners, because the pairs' headroom differs with temperature.

**vcm 70 mV low.** The bias's vcm generator copied a weak-inversion input device. With the unit's
8/1 um input device in moderate inversion, the copy is now 2/1 um at 10 uA on 12 resistor units,
which gives 0.681 V at typical against 0.68 V in the filter's tuning runs. The resistor's drop grows
with the reference current and the rppd corner, so vcm reaches 0.816 V at slow_hot, where the
comparator's high-side pair runs out of headroom (open).

**Everything stops at slow_hot.** The design benches at ss, 1.08 V and 125 C show vcm at 0.82 V, because
the reference current rises to 11.7 uA and both the copy's Vgs and its resistor drop climb with it. The
PMOS sources then have 0.26 V against 0.32 V of saturation voltage, so a unit's G/gout falls to 3.3, the
buffer's output sits 0.29 V below vcm and the replica's ramp reaches 0.61 of ideal. A lower,
temperature-flat vcm or PMOS sources with far more W/L is needed. Not mended yet.

Bias
----

**Reference current moved 13% over supply.** Halo devices in weak inversion gain about 6% a 100 mV of
drain voltage, and the K pair's drain followed vdd. Cascodes with their gates on vcm took it to 3%.

**Cascoded core stuck at zero current when cold.** The start-up sensed ngate, which charges high while
vcm, and so the cascodes, are still off. The kick now senses vcm and pulls pgate to vss.

**bias_ok rose at 1 to 3% of the final current.** The detector compared against a PMOS copy that the
kick overdrives. It now compares two currents that depend only on vbn.

**140% current overshoot at start-up.** A weaker kick device (0.5/2 um) removed it.

Simulation
----------

**Operating points that fall back to transient.** With the bias cell in place, the stability deck's
operating point failed gmin and source stepping and fell back to a transient operating point, even
with a nodeset on vbn and vcm. The sign-off notes such runs. Not mended yet.

**Timestep too small at clock edges.** Two of four mismatch samples of the calibration run stopped
with a timestep too small, one on the replica's source node when it powered up and one on clk. The
replica's outputs now go to vss in power-down, so nothing floats before power-up. trtol=1 against the
default 7 let the clk case through, at about 40% more CPU time. It is kept in the tone run, and
dropped from the calibrate runs to keep a whole sign-off inside CI's time. Without it, 4 of the 16
calibrate runs stop at a pin edge (clk, en or mode1), which voids them. Smoother pin drive is the next
thing to try.

**Operating points at the cold corners.** With everything powered down at t = 0, the operating point
before the calibration transient failed at fast_cold and ran into the time-out at slow_cold, in a
transient operating point that had not finished after 40 minutes. The calibrate and tone runs now start
from rest (uic), since the logic is reset by en low anyway. The operating point of the AC sweeps after
the calibration can still fail (typical, mismatch sample 2), which voids that run.

**done read before enable.** Started from rest, the logic's outputs pass through the logic threshold in
the first nanoseconds, and at slow_cold the measure took that edge for done (-0.2 us). The measure now
starts after the enable edge.

**Run times over plan.** One calibrate run at typical takes about 22 minutes of CPU (7.5 us of
transient at 1 ns and four AC sweeps, with trtol=1), against 5 minutes in the plan, and one tone run
(11.5 us) takes 23 minutes. The 121 standard cells of the logic alone take about 6 minutes of the
calibration transient, because their clock edges set the time step. With the rows' 16 calibrate runs a
whole sign-off needs about an hour on 8 cores. Nothing was cut yet: the 40-cycle wait, the clock and the
1 ns step are all what the rows need.

**ngspice control language.** In a control block '>' redirects output, so comparisons are written
with gt. A vector of one plot is gone after the next analysis, so values that later analyses need
are kept with set. `wrdata name$mode.txt` reads a variable called mode.txt.

Revised core
------------

These entries come from the revision of the bias, the unit, the CMFB and the buffer for the headroom
window. Figures come from schematic runs of bench/gm_unit.sp, bench/buffer_dc.sp, bench/bias_dc.sp and
bench/startup.sp at the corner named.

**Wide PMOS fingers.** A 96 um PMOS carried 16 uA as four fingers and 70 uA as sixteen at the same bias,
and its current collapses above about 16 um a finger. NMOS current also moved about 10% with the finger
width. The first mirrors were off by up to four times. PMOS fingers are now at most 10.5 um, and every
mirror keeps one finger width.

**vbn diode under a cascode.** With the shorter 0.5 um sinks, vbn (0.24 V) sits below the sinks' drain
level (0.29 V), so a cascoded vbn diode put its input copy 50 mV into triode and the sinks ran 15%
high. That branch has no cascode now and a wider 27 um diode. The trimmed share rests only on
cascoded copies.

**CMFB common-mode offset.** With a plain vbp diode the trimmed source needed up to 66% more than
nominal, and the low-gain diode CMFB left the outputs 35 to 72 mV below vcm. vbp now comes from a
quarter unit half whose trimmed copy sits on a copy of the CMFB's balanced gate, and the outputs sit
0.5 to 14 mV above vcm over the six conditions.

**Window centring.** A tap at the divider's middle put vcm 35 mV high at the hot conditions. A tap 5/12
from the NMOS edge, a 48 um NMOS-edge sink copy and a 7 um triode device hold the sources 3 to 27 mV
above their saturation edge. The margins are 143/146 mV (N/P) at typical, 35/17 mV at slow_hot and
26/31 mV at ff 1.08 V 125 C.

**Buffer cascodes on vcm.** They held the pair's drains at vcm less the cascode's Vgs, 60 mV below
saturation, and the gain fell to -7 dB. The cascodes were dropped and the pair and diodes went to
L = 1 um instead, which left node a2 with 1.18 pF of device capacitance a side, more than its group A
can give up (open).

**Buffer gain and common mode.** Gain follows the ratio of pair to diode current, about 3% a millivolt
of output common-mode error, and the buffer's CMFB offset reached 40 mV. A CMFB with a mirror load
whose diode matches the trimmed density, and a pair 7% wider than its diodes for the two devices'
gds, keep its THD alone at -68 to -74 dBc over the four corners.

**Slow start on a live supply.** The kick released on vbn too early and the 30 pF of unit gates on
vpc and vbp slewed from vdd at 5 to 10 uA, so settling took 5.4 us at typical. A 6/0.5 um release
device and kick pull-downs on vpc and vbp bring it to 1.5 us.

**bias_ok.** Moved to the sinks' geometry, the detector rose at 5% of the current while vcm was still
low. A weak leak on its sense node makes it assert at 80%.

Revised calibration
-------------------

Figures come from schematic runs of bench/replica_ramp.sp (40% duty) and bench/comparator_offset.sp
(60% duty, two mismatch samples).

**Replica cascode line.** At 80 mV above vcm the rising input device, which loses about 125 mV of Vds
over the ramp, sat 72 mV in triode at typical, and 41 mV at 140 mV above vcm at slow_cold. The line
now sits 0.16 to 0.27 V above vcm. The cascodes may then enter triode, which costs nothing in a Miller
integrator, because the OTA holds the unit's outputs still.

**OTA output device.** At 60/0.5 um and 80 uA the second stage's PMOS kept 0.3 mV of margin at the
decision at typical. At 240/0.5 um it keeps 40 to 117 mV over the four corners.

**OTA output common mode (open).** It sits 2.4 to 4.4 mV from the centre tap at typical, slow_hot and
fast_cold, against 2 mV. The CMFB diode and the first stage's loads sit at different Vds, and their
ratio error becomes an offset of the CMFB pair.

**Replica against filter G (open).** The ramp over G·T·V/C runs from 0.964 at slow_cold to 1.035 at
slow_hot. The replica's unit has 4.5% more small-signal G than a filter unit, whose input device sits
near its triode edge with its cascode on vcm, and the large-signal loss is 2.5 to 3.2%, three times
the 0.9% estimated in the review. Both move with the corner.

**Comparator bench.** The reversed stimulus first cancelled itself and the swap-high threshold read
-11.75 mV, and a fixed 1 mV overdrive failed once a sample's offset exceeded it. The resolve time is
now taken two steps past each sample's own threshold. The two routings' thresholds change sign
(+0.25 and -0.75 mV, +2.75 and -2.75 mV at typical) and cancel in their mean.

**Logic kept small.** The standard cells dominate the CPU time of the whole-IP transient. The search
needs no bit pointer (the trial bit is the lowest set bit of the search register), the register that
later holds the first code counts the settle wait, and rep_rst and rep_int are themselves the phase
flops. The netlist has 21 flops and 176 cells against the first cut's 28 and 121.

**Logic bench.** A scrambled flop whose reset is already low never sees a reset edge in RTL, so the
bench scrambles a released synchroniser and then drops en or bias_ok. An assertion on the parameter
became a $check cell with no SPICE model, so it is an elaboration-time error instead.

Runs at the corners
-------------------

These entries come from the work that made the whole-IP runs complete at every corner. Unless an entry
says otherwise, its figures come from `signoff sim` runs of the first cut's schematics at slow_cold
(ss, 1.08 V, -40 C) with the mismatch samples that the calibrate rows draw.

**NaN inside clock edges.** With a pulse clock the whole-IP transient stopped with a timestep too small
inside a clock edge. The step control let one step cover most of a 1 ns edge, every flop switched
inside it, and Newton walked undamped (the kit's compact models limit no junction or gate voltage)
until the solution vector held NaN, from which no smaller step recovered. The clock and enable are now
PWL sources with a point every 0.25 ns along each edge (bench/pins.inc), so each edge carries
breakpoints. With it the calibration transient of the first cut reached its end in all four slow_cold
samples (done 6.0 us, codes 6, 3, 4 and 3), where two of four had stopped before.

**reltol 1e-3 tried for speed and dropped.** At reltol 1e-3 two of the same four slow_cold samples
stopped with a timestep too small, at 0.418 us (where bias_ok releases the logic) and at 5.559 us
(8 ns after a falling clock edge, where the comparator decides). These internal edges carry no
breakpoint, so the larger steps that reltol 1e-3 allows cross them in one go. Sample 2 also ended at
code 1 against 3. The benches keep the sign-off's reltol of 1e-4 and cap the step at 5 ns.

**AC operating points after the calibration.** With the gmin methods skipped, source stepping failed at
slow_cold in all four samples, and the transient fallback had not finished when the 30-minute limit
stopped the runs. Nodesets on every flop's storage nodes, filled from the transient's last point
through alterparam and reset (a generator since removed), did not change that. The operating point of the
powered IP with the clock idle failed the same way in the noise deck at slow_cold, so the logic is not
the only cause. A 100 Mohm shunt from every node to ground (rshunt) let the transient fallback finish
in about four minutes there, and the calibrate deck now carries it. The shunt is under 1% of a unit's
output conductance. The nodesets stay, because they select the logic's real state.

**Revised IP stops inside the settle wait: bias_ok chattered.** All four typical mismatch samples of
the revised IP's calibrate bench stopped with a timestep too small inside the settle wait (3.62, 2.04,
2.82 and 1.74 us). Runs of the same decks that saved every node showed why. vcm settles slowly (0.66 V
at 1 us, 0.75 V at 2 us, behind the divider's resistance and the cascode gates of every unit), and the
bias_ok detector's sense node sat within a few hundred millivolts of its inverter's threshold, so
bias_ok toggled every 100 to 300 ns from 0.7 us on. Each rising edge released the logic, which powered
the replica, whose local bias lines took their charge from vbn (18 mV dip) and pulled sense down again,
so the replica powered up and down every 0.3 us. The run died in the undamped Newton walk at one of
these internal edges (sample 1 at its thirteenth). A second copy of the detector's PMOS mirror, switched
in while bias_ok is high, now doubles the pull-up on sense, so bias_ok rises once (0.82 us in sample 2)
and stays high. Sample 2 then ran past its failure point to 4.5 us with a single bias_ok edge.

**Replica stuck at the low rail after power-up.** With bias_ok steady, the replica powered up and stayed
there, its outputs at 28 mV. In power-down its outputs were parked low, and in reset the OTA is a unity
follower of itself. Released, its input pair was off, the first stage's loads were off because the
output common mode was low, and nothing pulled the first stage's outputs down, so the second stage never
turned on. The .op-started replica_ramp bench never saw this. A PMOS clamp from each first-stage output
to ground, gated by its input, freed it at four of five conditions, but once the OTA's common-mode loop
was compensated it left slow_cold stuck at 0.17 V, since at 1.08 V and -40 C two thresholds do not fit
between the clamped node and the supply. The replica and its OTA are now parked high instead: the unit
outputs and the OTA outputs to vdd, the first stage's outputs to ground, which draws no current. From
there the pair conducts and the common-mode loop pulls the outputs down to the centre tap. A power-up
deck of bias and replica in reset settles at vcm + 1 to 4 mV at typical, the three sign-off corners and
ff 1.08 V 125 C.

**reltol 1e-3 tried again.** With both fixes, the calibrate deck at reltol 1e-3 ran 1.7 times faster
than at 1e-4, but typical sample 2 stopped with a timestep too small at 7.36 us inside the searches.
The benches keep reltol 1e-4.

**done after the end of the record.** With bias_ok steady, typical sample 2 finished its calibration
(done 9.00 us after en, code 19 on the previous arrays), but sample 1 did not within the deck's fixed
9.68 us. Its bias_ok rose only at 1.64 us against 0.82 us in sample 2, so its searches ended after the
record, and the deck then ran its AC sweeps at whatever code the lines held. The calibrate deck now
pauses when done rises (ngspice's stop when) and ends in the clock's low phase 180 ns later, with 12 us
as the limit, and it ends with an error if done never rose. Started from rest, done passes through the
logic threshold in the first nanoseconds, and a bare `stop when v(done) > 0.6` paused the run at its
fiftieth step, so the stop condition also waits for 210 ns, after the enable edge. The tone deck starts its tone 300 ns after
done in the same way, and tone.py finds the tone's start on the input record, so neither bench
depends on when the calibration ends.

**Decks that stop on a failed analysis.** A transient that stops early or an AC sweep that finds no
operating point now ends the deck with an error line, so no figure is written from an older plot.

Arrays, buffer, replica loops and the drawn b1
----------------------------------------------

Unless an entry says otherwise, figures come from `signoff sim` runs of the schematics at the corner
named. Entries on b1 come from its extracted layout (capacitance only).

**Node a2 over its room.** The buffer's 86/1 um pair put 1.18 pF a side on node a2 against 0.85 pF of
room in its group A. Pair and diodes now run at L = 0.5 um with the same W/L, so a2 holds 815 fF
(nodes, typical) with 49 fF of fixed MIM to spare.

**Array residue and wiring measured, not assumed.** With r = 0.005 and 20 fF of wiring assumed, the
nodes came out 5.6 to 7.1% heavy at code 13 in the 20 MHz mode (nodes, typical). The nodes bench now
measures each array alone in both modes, and scripts/node_values.py turns that into every array's cu,
cfix and r in spice/nodes.spice. After one pass every schematic node lies within 0.03% of its target.

**Coupling residue moved across Cx.** Once the PMOS wells sat on the input side, the off groups' drain
junctions coupled the input instead of loading ground, and netting them out of node 2 as before left
Cx 13.4% short in the 20 MHz mode (nodes, typical). Each coupling array now nets its own residue out of
its group A. The worst R_on C is 0.29 to 0.87% of 1/w over the four corners (switch_ron).

**Biquad B's Q high on transistors.** With ideal capacitor ratios, the filter core alone peaked 0.7 dB
near 18 MHz (a probe deck of the core at code 13, typical). Biquad A now carries no predistortion, and
biquad B's C1 grows by 1/0.92 while its C2 and Cx shrink by 0.92, which gave 0.20 to 0.33 dB of ripple
at the four corners in that probe. The cause is not traced.

**Narrow integrator switches in groups C and D.** At 3 and 1.5 um/pF they met 1% of 1/w, but their
series resistance raised the 2.5 MHz mode's ripple from 0.20 to 0.34 dB (probe, typical). They stay at
6 um/pF, and only the coupling arrays' C and D switches were narrowed.

**A nested include can find a stale file.** Run by hand, ngspice resolved filter.spice's include of
nodes.spice to a leftover copy in the run folder, and the ripple read 1.43 dB instead of 0.20 dB. signoff
flattens includes itself, so its benches are safe, but a hand-run deck must not leave a nodes.spice in
its folder.

**Buffer gain set by two CMFB offsets.** In the first whole-IP runs that reached their AC sweeps
(typical samples 1 and 2), the filter's DC gain was +4.6 and +2.8 dB. A probe of the core with mismatch
put the excess in the buffer (+1.05 dB against +0.34 dB without mismatch). Pair and diodes shared one
sink, so their current split, and with it the gain, followed the difference between node a2's common
mode and the buffer's output common mode, about 3% a millivolt, and each is held by its own CMFB with
its own offset. Pair and diodes now have sinks of their own, so the split is a mirror ratio. The same
probe gives -0.60 dB with mismatch against -0.73 dB without. Equal sinks keep the tanh and inverse
cancellation, with THD alone of -59.8 to -69.9 dBc over the four corners (buffer_dc). A tail 3.4% above
the diode sink brought the gain to -0.23 to -0.64 dB but THD to -52 dBc at slow_cold, so the sinks stay
equal and the gain loss to the outputs' conductance is open. A closed-loop kick of the buffer's CMFB
on its real loads settled within 20 ns both before and after the change.

**Replica OTA's common-mode loop.** It had 16 to 27 deg of phase margin (stability bench, replica lanes:
16.5 deg at fast_cold, 22.1 deg at typical) and rang at about 15 MHz after a common-mode kick. The pole
at lg, where the diode xm13 drives 1.5 pF of 2 um gates, sat near 12 MHz, just under the crossover that
xm10 sets against the Miller capacitors. The loads and both CM-amplifier diodes are now 1 um long at the
same W/L and the Miller capacitors are doubled, which gives 67.5 to 73.9 deg for that loop and 85 to
88 deg for the differential loop at the four corners. The OTA's output common mode moved 0.2 to 0.7 mV
further from the centre tap.

**Stability deck read a wrapped phase.** It used ph(), which wraps at 180 deg, so a loop past -180 deg
before crossover would have printed a large margin. It now uses cph() and stops if a loop starts with
positive feedback. The filter's common-mode loops cannot share one AC sweep, because every injection
moves vcm and the bias lines, so they stay one a sweep, and the bench does not finish in 10 minutes.

**bias_ok leak.** A single 0.5/60 um leak on the detector's sense node was in strong inversion and drew
2 uA at fast_cold, 40% of the level current, so bias_ok never rose there (bias_dc, fast_cold and
slow_cold after enable; startup, fast_cold after the ramp). Four such devices in series draw 0.64 uA,
and bias_ok now rises at 62 to 88% of the final current over the four corners with no DC line moved.

**Start-up with a dead reference.** With the startup_kick fault in place the enable run crawled to the
bench's time-out, so the fault was caught only by the time-out. The deck now stops with an error when
bias_ok is still low at the end of the supply ramp. In the next CI run that error left the row with no
value, which is no catch, so the fault still failed. A dead reference's nodes sit still at a wrong value,
and a settling measure on them alone reads them as settled at once. The deck now writes its record when
bias_ok is low at the end of the ramp and ends there, and the post gives a window at whose end bias_ok
is low its whole length. In the next CI run bias_ok had risen for a while during the ramp at three
corners with the fault, and the post, which then looked for any rise, took those windows for started,
so the window is now judged by bias_ok at its end, as the deck does. With the fault every corner gives
6.70 us against 3 (startup, CI's records read again by the post); without it 1.80 to 2.38 us. The
slow_cold run took 9 minutes in that CI run against 4.5 in a lighter load, close to its 10-minute cap,
which is now 20.

**b1's output wiring.** The first drawing of integrator_b1 ran each output's TopMetal1 bus along six
rows with p and n plates side by side. Extracted wiring came to 389 and 385 fF an output, 72 fF of it
between the outputs, and the b1_node bench read 1906 fF a side against 1455 fF (typical, 20 MHz mode,
code 13, extracted). Each bit's p capacitor now sits above its n capacitor, the array packs into three
rows with buses as long as each row, and the outputs take the channel's outer tracks. Wiring fell to
246 and 270 fF with 5 fF between the outputs.

**b1 heavy with its fixed MIM at the floor.** The drawn node's non-MIM part is 1127 fF a side,
and group A's fixed MIM can give up at most 987 fF before it falls below the bank's least bit. cfix_b1
sits at that floor and the node stays 140 fF a side heavy (b1_node, typical, extracted: 1595 against
1455 fF, +9.6%). About 95 fF of it is wiring inside the cascode devices. Closing the gap needs cu_b1 of at
least 1.66 pF (+14%), which means a larger scale for b1, or less capacitance on the node. b1 has since been
resized (Ripple in the 20 MHz mode).

**Drawing fixes.** A TopMetal1 strap that only touched a MIM plate's metal left 19 of 24 top plates open
in Magic, and some PCell sizes keep TopMetal1 0.54 um inside the MIM, so Magic measured the plate short.
Every plate now gets a full TopMetal1 cover and a strap that runs 1 um into it. Via centres and tracks
are snapped to the 5 nm grid, so a resize cannot put them off it.

**A 100 Mohm shunt moved vcm.** The calibrate deck gave every node 100 Mohm to ground so that its AC
operating points converge. The whole-IP runs at typical then read edges 8.6 to 11.9% low in every mode,
where a probe of the filter alone at the same code read about 0. Printing the bias in the deck's own
operating point showed vcm at 0.698 V against 0.750 V, with the divider's steps on either side of vcm
unequal: 0.7 uA left vcm. The shunt lands on every MOS model's internal gate node too, so each of the
hundred gates on vcm drew 7 nA through its gate resistance. Without a shunt the operating point fell back
to a transient one. At 1 Tohm it converges directly, vcm reads 0.757 V in sample 1, and the same code
gives -3.3% at 20 MHz and -1.1% at 2.5 MHz. The calibration transients ran with the old shunt too, so
their codes were found with vcm low, and they have not run again.

**Startup bench past its cap in CI.** In a clean-clone CI run the startup bench stopped at its 10-minute
cap at typical and fast_cold, and the startup_kick fault could not be judged. Its second transient began
with an operating point of the powered IP with enable low, which ngspice found only through its
transient fallback. The bench now runs both cases in one transient: the supply ramp with enable high,
then enable low from 8 to 12 us and high again. It takes under 3 minutes at typical with three other
runs beside it, and gives 1.79 / 2.04 us (2% / 0.5%) at typical, 2.12 / 2.98 at slow_hot, 2.38 / 2.69
at slow_cold and 1.81 / 2.03 at fast_cold (startup, schematic bias with the extracted b1 in the
filter). Enable now rises after 4 us of power-down rather than from the powered-down operating point,
which adds about 0.2 us at typical.

**Crossings.** `make crossings` ran each block's shortest bench at ff 1.08 V 125 C and ss 1.32 V -40 C
(schematic, except the integrator bench on the extracted b1). The bias settles to 2% in 3.35 us at ff
1.08 V 125 C, against the startup row's 3 us, with vcm last, since its divider charges the cascode gates
of every unit, and a hot, low supply leaves the least current for that. It stands open in
signoff/pending. The replica's ramp over G T V/C reads 1.042 and 0.989 there, wider than at the four
corners, and the OTA's output common mode sits 4.6 mV from the centre tap at ff 1.08 V 125 C. The unit,
buffer, switches and comparator keep their figures (README, Results). Calibrate at the crossings has not
run.

Stability bench, the buffer's loop and whole-IP runs at the corners
-------------------------------------------------------------------

Unless an entry says otherwise, figures come from `signoff sim` runs, or from ngspice runs of the decks
that `signoff sim` wrote, with every block as schematic and b1 extracted.

**Stability bench past its cap.** The bench ran 18 AC sweeps on one circuit of ten node copies, the
buffer and ten replica lanes on one bias cell, and each sweep recomputed its operating point through
dynamic gmin stepping: about 2 minutes each at typical, so every corner stopped at the 10-minute cap.
The lanes alone took 16 s to an operating point and the nodes alone 23 s with their sweep, so the size
of the one circuit, not a single part, made it slow. A first attempt gave every loop a bias cell of its
own and drove all loops in one sweep (7 minutes), but the 20 MHz nodes then read 73 to 88 deg where one
shared cell gave 59 to 65 (b1_20m: 88.0 alone, 59.2 with the other nodes), since a node's
common-mode injection reaches the others through the bias lines and comes back at its crossover. The
bench now has four cells: the 20 MHz nodes with the buffer, as in the filter, the 2.5 MHz nodes, and
the replica's reset and ramp lanes. Each of seven sweeps drives at most one loop per cell, and the OTA's
differential and common-mode runs share their lanes (six lanes, not ten). It takes about 10 minutes at
typical, slow_hot and fast_cold with seven other runs on the machine, and gives a least margin of 60.4,
64.1 and 57.1 deg there (b2_20m each time). At slow_cold the first sweep's operating point fails every
stepping method and falls back to a transient one of about 7 minutes, and the next took about 5 more,
so that corner stops at the bench's 20-minute cap.

**Stability operating point at slow_cold, attempts.** The bench's operating point at slow_cold fails
gmin and source stepping and falls back to a transient operating point, which is not a DC solution
here: the 1 TH loop breaks and 1 TF injection capacitors hold each CMFB's sense gates near 0 V over
that short transient, so the outputs sit at a rail (xb2_20m's sense node at 0.12 mV, its outputs at
1.028 V, against about 0.77 V converged). The bias cell alone sends Newton to NaN from zero and stalls
source stepping near 80 mV of supply, and vcm, fed by its high-impedance divider, reaches its value
only below a gmin of about 1e-8 S, where gmin stepping stalls. The bench's nodeset on vbn (0.23 V, the
typical value) lies below the start-up kick's release at slow_cold (0.28 to 0.30 V against a settled
0.311 V), so it holds every cell in start-up. Each of the bench's bias domains alone converges at
slow_cold in 13 to 18 s, but with all four in one matrix every step must converge in all of them at
once. Tried without a cure: gminsteps=0 (source stepping stalls at 0.12% of supply), slow_cold values
on the four main nodes of each cell (dynamic gmin still fails), nodesets on every bias-cell node (direct
Newton still reaches NaN), nodedamping with itl1=500 (the bias cell alone converges, the deck does
not), and a nodeset of all 3448 nodes from a converged slow_cold run (dynamic gmin completes in 154 s
a sweep, about 18 minutes for seven, past the cap). The row stays open at slow_cold. Splitting the
bias domains into separate operating points is the next step.

**Stability after b1's resize.** In the clean-clone CI run of f3a1d10 every sweep's operating point,
slow_cold's too, converged by dynamic gmin stepping with no transient fallback, and the bench finished
at every corner. What changed slow_cold's convergence is not traced; the circuit change since the
failing runs is b1's resize and node 2 of biquad B scaled to it. The least margin is b2_20m's at every
corner, 57.3, 60.9, 62.1 and 54.1 deg at typical, slow_hot, slow_cold and fast_cold, about 3 deg below
its figures before, because node 2's capacitance shrank by 1/1.175 and its common-mode loop crosses
higher. fast_cold's 54.1 deg is above the row's 45 but below the plan's 60.

**Buffer common-mode loop read through the wrong break.** The bench opened the buffer's loop with an
inductor between its CMFB output and the trimmed gates. That took the gates' picofarad off the CMFB
output and read -18 deg. With a series probe and a current probe (Tian's method, as for the OTA) the
loop reads 58.6 deg on a bias cell of its own and 22.7 deg with the 20 MHz nodes on the same cell,
crossing at 42 MHz (typical). Giving the buffer its own vbn raised it to 43 deg, its own vbp to 34, its
own vcm to 32, its own vpc not at all, and 50 pF on every line at the cell gave 19 deg: the nodes' gates
hold the lines still, and the lone buffer's margin came from lines that moved with it. A capacitor from
the CMFB output to vdd (4 pF: 43 deg), a quarter of the CMFB's tail current (49 deg) and an RC lead
(2 pF, 5 kohm: 59 deg) fell short. A 0.5 pF MIM from the CMFB output to each output splits the poles:
89 deg at 43 MHz. In the whole bench the buffer's loop reads 89.3, 95.5 and 81.7 deg at typical,
slow_hot and fast_cold. The outputs see the capacitors as 0.5 pF to AC ground, and buffer_dc keeps its
figures (gain -0.59 to -0.91 dB, THD -59.0 to -69.7 dBc over the four corners); noise at typical stays
at 670 uVrms.

**Whole IP at the four corners.** The calibrate decks that `signoff sim` wrote for mismatch sample 1 ran
to their ends outside CI (1 Tohm shunt, before the buffer's Miller capacitors), with eight runs on the
machine. Each calibration transient finished, so the settle-wait cure holds at every corner. The codes
sit at the bottom of the bank at the slow corners (1 and 0) and near its top at fast_cold (28), and
slow_cold's code 0 means its edge may lie outside the bank's reach. The 20 MHz ripple reads 1.02 to 1.17
dB against 0.5 at typical as well as at the corners, so it is not a corner effect; its cause is not
traced yet (b1 sits 9.6% heavy as drawn, which moves biquad B's first node). The AC operating points after the calibration
failed in one mode at every corner, a different mode at each: source stepping failed and the transient
fallback ended in NaN.

==============  =======  ====  ==========================  =========  ===========
corner          done us  code  edge 20/10/5/2.5 MHz (%)    ripple dB  CPU minutes
==============  =======  ====  ==========================  =========  ===========
typical         8.60     13    -4.9 / -3.8 / no op / --     1.08       46
slow_hot        9.30     1     -3.1 / no op / -- / --       1.02       44
slow_cold       8.90     0     no op / -- / -- / --         --         44
fast_cold       8.50     28    -6.9 / -4.0 / -2.4 / no op   1.17       48
==============  =======  ====  ==========================  =========  ===========

'no op' is the mode whose operating point failed, which ended the deck. The tone deck at typical ran to
its end in the same batch: done 8.60 us, gain -0.89 dB, THD -58.8 dBc, power 1.91 mW, 36 minutes of
CPU. With the buffer's Miller capacitors it gives -0.89 dB, -58.7 dBc and 1.91 mW (32 minutes of CPU
with fewer runs beside it). At slow_hot and slow_cold the tone transient stopped with a timestep too
small, at 7.66 us (12 ns after a falling clock edge, during the searches) and at 0.82 us (where bias_ok
releases the logic). That is the undamped Newton walk at internal edges that carry no breakpoint, which
the calibrate runs of sample 1 escaped at the same corners. At fast_cold the tone run gives -0.73 dB and
-56.2 dBc (done 8.50 us).

**Run time, three attempts.** A profile of the calibrate deck's first 2 us at typical (sample 1) gave
3407 timepoints and 685 rejected steps, 12669 iterations and 363 s, 82% of it loading the devices, of
which the logic's standard cells are 1514 of 2410 MOS. 55% of the timepoints sit inside the 1 ns clock
ramps (42 on a rising edge, 33 on a falling one), where the flops switch. Breakpoints every 0.5 ns
instead of 0.25 ns cut the timepoints by 9%, and a 10 ns step cap by 2% more. reltol 1e-3 cut them to
1817 (1.8 times faster), but it is the setting that stopped two runs at internal edges with a timestep
too small. None reaches the 6 minutes a run is aimed at, and the whole calibrate runs took 44 to 48
minutes of CPU with eight runs on the machine against 29 to 30 with fewer. The benches keep the
0.25 ns clock points, the 5 ns cap and reltol 1e-4.

Ripple in the 20 MHz mode
-------------------------

Figures come from an AC probe deck of the filter with its bias and buffer, b1 extracted, every other block
as schematic, no mismatch, and the 23 array lines held by DC sources at the code named. Ripple and edge are
read with the calibrate bench's own measurements.

**b1's excess capacitance made the ripple.** The probe gave 0.95 dB at typical (code 13), close to the
whole-IP runs' 1.08 dB. Fitting each section's response from its node voltages showed biquad B at
w0 0.931 and Q 3.29 against the predistorted 0.972 and 3.55, while biquad A and the first-order section
sat within 1.3% of their targets. Taking the 140 fF that b1 carries over its target off its outputs
(an ideal negative capacitor) brought the ripple to 0.25 dB and B to w0 0.975 and Q 3.44. With the same
b1, an ideal buffer gave 0.45 dB and biquad B at its prototype gave 0.83 dB. The buffer's own response
rises 0.9 dB from 1 to 18 MHz, because its output resistance drives Cx, whose current near w0 is
nearly in antiphase. That is the Q error that biquad B's 8% predistortion takes out, and it is why
B's C1 grows by 1/0.92. With an ideal buffer and B at its prototype the ripple is 0.21 dB, which is
what the units' loss and lag leave.

**b1 resized, node 2 of biquad B scaled to it.** b1's C1 only sets G_a G_f / C1, so a larger C1 can be
balanced by G_f or, at node 2, by C2, Cx and G_d. b1's array is now 17.5% above its prototype value
(cu 1.7186 pF), which lets group A give up the drawn node's 1152 fF of non-MIM part, and b1_node reads
1708.6 against 1709.7 fF (-0.07%, typical, extracted). C2 and Cx shrink by 1/1.175, which keeps w0 and the
zero, and the damping unit xub7 gets a 35.8 um degeneration, which gives it 0.851 of a unit's G
(0.864 at slow_hot, 0.842 at fast_cold) and keeps Q. Every other unit keeps 26 um. A fix that left b1
heavy and scaled only node 2 by b1's 9.6% read 0.17 dB in the 20 MHz mode, but b1's excess is a fixed
capacitance, which is 8 times smaller in the 2.5 MHz mode, so that fix raised that mode's ripple from
0.18 to 1.00 dB. The resized b1 keeps its ratio in every mode.

===============  ====  ====================  ====================
corner           code  ripple dB, before     ripple dB, after
===============  ====  ====================  ====================
typical          13    0.95 (edge -2.7%)     0.12 (edge +0.2%)
slow_hot         1     0.95 (edge -1.4%)     0.43 (edge +2.1%)
fast_cold        28    0.99 (edge -4.1%)     0.38 (edge -1.7%)
===============  ====  ====================  ====================

At typical, codes 12 and 14 give 0.12 and 0.13 dB. In the other modes at typical (code 13) the ripple reads
0.40 dB at 10 MHz (0.34 before) and 0.37 dB at 2.5 MHz (0.18 before), and the edges move from -1.5 to
-0.3% and from -0.4 to -0.4%. The rise at 2.5 MHz is not traced. The corners keep most of the ripple
they had, because B's w0 moves +2.8% at slow_hot and -2.6% at fast_cold against typical, where the
nodes' unequal device fractions and the damping unit's G spread act together (open, as device_fraction).
The noise bench reads 659 uVrms at typical after the change (code 16, b1 extracted), against 669
before. The power does not change, since no unit's current moved.

Logic as digital primitives in the whole-IP transients
-----------------------------------------------------

Figures come from ngspice runs of decks that `signoff sim` wrote for the calibrate and tone benches,
mismatch sample 1 unless an entry says otherwise, every block as schematic and b1 extracted.

**Standard cells set the run time.** Of the whole-IP calibrate run's 2410 MOS, 1514 are the logic's
standard cells, and more than half of the time steps fell inside the clock edges where the flops switch.
The calibrate and tone benches now simulate the same synthesised netlist with one ngspice digital
primitive a cell (scripts/logic_digital.py): a lookup table from the cell's Liberty function, or a
flop with an active-low clear, with the cell's zero-load delay. Inputs switch at half the supply and
carry the Liberty capacitance of the pins that they drive. Each output is a source at the supply behind
the driving cell's resistance, taken from the slope of its Liberty delay table. The digital logic draws
no supply current. The transistor cells alone draw 4.7 uW at typical with the clock running, 0.25% of
the power row. The noise bench keeps the transistor cells, and the gate-level Icarus bench checks the
netlist's function.

**XSPICE lowers trtol.** With any XSPICE device in the circuit, ngspice sets trtol to 1 for the whole
run. The decks set `xtrtol` to keep the default of 7, which is also what the tone bench needs.

=====================================  ==========  ========  ===========  =========
first 2 us of calibrate, typical       timepoints  rejected  iterations   CPU s
=====================================  ==========  ========  ===========  =========
transistor cells, reltol 1e-4          3407        685       12669        363
digital cells, trtol 1                 2823        457       8761         103
digital cells, trtol 7                 1938        276       6127         71
digital cells, trtol 7, reltol 1e-3    1530        78        4233         48
=====================================  ==========  ========  ===========  =========

A whole calibrate run at typical (transient and four AC sweeps) took 12.6 minutes of CPU with trtol 1,
7.5 with trtol 7 and 5.1 with reltol 1e-3 as well, against 29 to 30 for the transistor cells with few
other runs on the machine. Code (13) and done (8.60 us) are those of the transistor cells in every case,
and reltol 1e-3 moved done by 10 ps and no edge by more than 1e-4 %. The calibrate bench takes reltol
1e-3. The tone bench keeps 1e-4, since its THD sits at -59 dBc. At typical it gives -0.890 dB,
-58.78 dBc and 1.903 mW, against -0.89 dB, -58.7 dBc and 1.91 mW with the transistor cells, in about
8 minutes of CPU.

**AC operating points converge.** With the transistor cells both gmin methods always failed, so the
bench went straight to source stepping, which failed in one mode at every corner and in every mode at
slow_cold, where the transient fallback took over or ended in NaN. With the digital cells dynamic gmin
stepping completes. At slow_hot sample 2, where source stepping and the transient fallback both failed,
it took 9 s. The bench uses the default stepping again. It also failed to stop on those operating
points, because ngspice still runs the sweep on a zero solution after one fails, and makes a new plot.
Each sweep now ends the deck unless its lowest frequency shows a passband gain over 0.5.

**Whole IP at the four corners.** `signoff sim` of the calibrate bench, four mismatch samples at each
corner, eight runs at a time on the machine, about 6 minutes of wall time each. Every transient reached
done and every AC operating point converged by dynamic gmin stepping. The tone bench ran once at each
corner (nominal process).

==============  ==========  =========  ======================  ==============  ============
corner          done us     codes      edge 20 MHz (%)         edge 2.5 MHz    ripple dB
==============  ==========  =========  ======================  ==============  ============
typical         8.60        13 to 16   -2.2 to -3.7            -2.7 to -4.2    0.18 to 0.36
slow_hot        9.20, 9.30  1 to 3     +0.2 to -1.9            -4.3 to -6.1    0.36 to 0.70
slow_cold       8.70, 8.90  0 to 3     +6.4 to +9.1            +1.0 to +2.9    0.26 to 0.71
fast_cold       8.50        29 to 31   -3.7 to -6.8            -0.7 to -3.9    0.18 to 0.56
==============  ==========  =========  ======================  ==============  ============

Attenuation at four times the edge is 62.2 to 64.5 dB in every mode. The edge error follows the
process corner: ss reads high and ff low, and the 20 MHz mode most. The replica's ramp over G T V/C
is 0.964 at slow_cold (replica_ramp), so the search takes the filter for slow and leaves too little
capacitance, and in the 20 MHz mode the nodes' device capacitance, which the replica array does not
carry, adds to it. The codes sit at the ends of the bank at the outer corners (0 at slow_cold, 31 at
fast_cold), so the bank has no room left there. Neither is traced to a device yet.

The tone runs give -0.89 / -1.20 / -0.79 / -0.73 dB at 1 MHz and -58.8 / -61.1 / -52.7 / -56.3 dBc
at typical, slow_hot, slow_cold and fast_cold. The slow_hot gain misses the function row's -1 dB: the
buffer alone loses 0.91 dB there (buffer_dc). The supply power reads 1.90 mW at typical, 1.79 at
slow_hot, 0.96 at slow_cold and 2.29 at fast_cold. The reference holds gm, not current, so the current
follows 1/(mu R^2), and mobility at -40 C is roughly twice its value at 125 C (T^-1.5), which puts
slow_cold near half of slow_hot. fast_cold's lower rppd (bcs) and its 1.32 V supply explain about 1.5 of
its 2.4 times slow_cold's figure; the rest is not traced.

**Drift.** `make drift` calibrates at one extreme of supply and temperature, holds the code and sweeps
the four modes at the other (nominal process, bench/drift.sp).

==========================================  ====  ==============================
calibrated at, swept at                     code  edge 2.5 / 5 / 10 / 20 MHz (%)
==========================================  ====  ==============================
ss 1.08 V -40 C, 1.32 V 125 C               0     +5.6 / +6.1 / +7.3 / +11.2
ss 1.32 V 125 C, 1.08 V -40 C               5     -6.1 / -5.5 / -4.2 / -0.8
ff 1.08 V -40 C, 1.32 V 125 C               25    +0.2 / -2.5 / -3.9 / -5.4
ff 1.32 V 125 C, 1.08 V -40 C               31    -7.3 / -7.7 / -8.5 / -10.0
==========================================  ====  ==============================

Two of the four exceed the plan's 8% drift budget. Both start from a code at an end of the bank, where
the calibration already misses, so the drift stacks on that error.

**Calibrate at the crossings.** `make crossings` (calibrate targets, four mismatch samples each). At ff
1.08 V 125 C the codes are 26 to 28, done 8.60 to 10.30 us (three samples over the done row's 10 us),
edge error -13.1 to -14.3% at 20 MHz and -7.4 to -8.7% at 2.5 MHz, ripple 0.70 to 0.86 dB. At ss
1.32 V -40 C the codes are 3 to 6, done 8.50 us, edge error +4.1 to +6.3% at 20 MHz and -0.7 to +0.8% at
2.5 MHz, ripple 0.41 to 0.97 dB. The ff hot case misses most, which points at the replica's ramp there
(1.042, replica_ramp) and the nodes' device capacitance. `make mismatch` (30 samples at typical) was
started but had not finished when this was written, so it gives no figure yet.

Calibration with fast transistors at 125 C
------------------------------------------

The project's configuration holds two corners of its own, fast_hot (ff, 1.32 V, 125 C) and fast_hot_low
(ff, 1.08 V, 125 C), both with bcs passives, and calibrate rows there for the edge in every mode, done and
the 20 MHz ripple, four mismatch samples each. Figures come from `signoff sim` runs of the calibrate bench
(b1 extracted, every other block as schematic), with four mismatch samples unless a line says "nominal".

**The search ended at the top of the bank.** Before the change both corners missed in every mode.

==============  ========  ==========  ==============================================  ============
corner          codes     done us     edge 20 / 10 / 5 / 2.5 MHz (%)                  ripple dB
==============  ========  ==========  ==============================================  ============
fast_hot        30, 31    8.6 to 9.1  -12.0..-13.4 / -10.7..-12.2 / -9.4..-10.9 /     0.74 to 0.94
                                      -6.6..-8.2
fast_hot_low    26 to 28  8.6 to 10.3 -13.1..-14.3 / -11.6..-12.9 / -10.1..-11.6 /    0.70 to 0.86
                                      -7.4..-8.7
==============  ========  ==========  ==============================================  ============

The codes bench (forced codes, nominal) puts the 2.5 MHz mode's ideal code at 25.2 at fast_hot and 21.8
at fast_hot_low, and the 20 MHz mode's at 21.3 and 17.6, so the replica asked for five to six codes more
than the mode it is scaled to. Two devices caused it. The filter's input pairs sit 5 to 12 mV in triode
under their cascodes on vcm, deepest at 125 C, while the replica's single unit had its cascodes on a
raised line and its pair saturated, so it had 4.4 to 7.0% more small-signal G than a filter unit. The
same unit took the whole 0.2546 V tap voltage, which steers 37 to 82% of its sink current, so its
compression followed the constant-gm current from 0.930 to 0.989 of small signal. Both errors are
largest at fast transistors and 125 C. The 20 MHz mode then lost 5.5 to 6.8% more, because its nodes'
device capacitance stays put while cap_cmim falls to 0.9 of nominal at bcs.

**Attempt 1: the replica's transconductor made of filter units (nominal).** Four units exactly like the
filter's, on the filter's bias lines and its cascode gates on vcm, sit in parallel behind a 1/4 rppd
attenuator. The attenuator is the middle section of the reference divider, split 3:2:3 between the 2/pi
taps, so its ratio is exact and the tap switches carry no current. Each unit sees 64 mV, close to a
filter unit's in-band swing, and its input pair sits 34 to 39 mV in triode during the ramp, as the
filter's does at that swing. replica_ramp gives a ramp over G T V/C of 0.967 to 0.978 at five corners
(0.964 to 1.042 before) and large over small signal of 0.986 to 0.995. The codes came out at 13, 1, 2,
30, 28 and 24 at typical, slow_hot, slow_cold, fast_cold, fast_hot and fast_hot_low. Every 2.5 MHz edge
then sat within -3.8 to +0.2%, but the 20 MHz mode read -9.2% at both fast 125 C corners and +6.2% at
slow_cold, which is the device capacitance's mode split.

**Attempt 2: a device share in the replica array (nominal).** Capacitance across the feedback that
behaves like the nodes' device capacitance splits that error between the modes (device dummies to a
supply do nothing in a Miller integrator). The share is NMOS gate-to-drain and gate-to-source overlap,
with the gate on the virtual ground and drain and source on the OTA output, 30% of the array at the
nominal code (3.5 mm of width a side). Over the six corners its capacitance moves 0.95 to 1.05 of
typical while cap_cmim moves 0.90 to 1.10. It moved both 125 C fast corners by about +2.5% and the slow
corners by about -4.5%, giving 20 MHz edges of -6.7% (fast_hot) and -7.8% (fast_hot_low) and a 2.5 MHz
edge of -6.9% at slow_hot. A 20 or 40% share fitted worse over the six corners in a calculation from
replica_ramp's charge and the codes bench.

**Attempt 3: the array sized to centre the corners (mismatch).** With the array 1.5% larger than the mean
shortfall asks, the four samples read 2 to 3% lower than the nominal runs at every corner: 20 MHz
-6.8 to -8.1% at fast_hot_low and 2.5 MHz -6.5 to -8.2% at slow_hot, each missing in one sample, with
-1.2 to -2.7% at typical. The array was made another 2.8% larger, which centres every mode over the six
corners with mismatch (4.3% above the mean shortfall in all).

**Attempt 4: the array centred over the six corners (mismatch).** Every mode now holds +-8% at every
corner, with 5.5% as the largest error.

==============  ========  ==========  ==============================================  ============
corner          codes     done us     edge 20 / 10 / 5 / 2.5 MHz (%)                  ripple dB
==============  ========  ==========  ==============================================  ============
typical         11 to 13  8.6, 8.7    +0.6..+2.2 / +0.1..+1.8 / +0.1..+1.9 /          0.13 to 0.37
                                      +0.1..+1.9
slow_hot        1, 2      9.5 to 9.7  -0.5..+0.5 / -2.6..-3.6 / -3.5..-4.5 /          0.36 to 0.68
                                      -3.7..-4.8
slow_cold       2 to 4    9.1 to 9.4  +3.0..+4.1 / -0.6..+0.5 / -0.6..-2.0 /          0.25 to 0.70
                                      -1.2..-2.7
fast_cold       24 to 27  8.5         +0.9..+1.5 / +2.8..+3.4 / +3.9..+4.5 /          0.14 to 0.64
                                      +4.4..+5.0
fast_hot        23 to 25  8.6 to 9.3  -4.1..-4.7 / -2.6..-3.2 / -1.1..-1.9 /          0.71 to 0.88
                                      +1.0..+1.7
fast_hot_low    20, 21    8.6 to 10.4 -4.0..-5.5 / -2.3..-3.8 / -0.7..-2.3 /          0.66 to 0.79
                                      +0.6..+2.2
==============  ========  ==========  ==============================================  ============

The 20 MHz ripple at both fast 125 C corners is about what it was before the change (0.70 to 0.94 dB at
codes 26 to 31), so the calibration does not set it. These runs did not trace it to a device (open).

The mode split itself (20 against 2.5 MHz at one code, 4 to 6%) remains, and the overlap share tracks
the nodes' device capacitance only to about 1.5%, because overlap falls 5% at slow transistors and 125 C
where the nodes' junctions do not.

**done and start-up moved with vcm's load.** The four units' cascode gates now sit on vcm, about 6 pF
more on a line that the bias's divider charges slowly, so bias_ok rises later and done comes 0.1 to
0.5 us later (9.5 to 9.7 us at slow_hot, against 9.2 to 9.3 before). The startup bench now carries the
powered-down replica as a load: 2.74 us at slow_cold and 2.38 us at slow_hot against 2.38 and 2.12 before,
under the row's 3 us. At fast_hot_low done reaches 10.4 us in one sample of four, as it did before the
change (10.3 us), because the logic still waits 40 cycles after bias_ok (design review, finding 46).

**Startup stopped at an enable edge.** With the replica added as a load, the startup bench at fast_cold
stopped with a timestep too small at the enable edge at 12 us (clean-clone CI run of the change). Its
enable edges were plain 1 ns ramps. They now carry a point every 0.25 ns, as the whole-IP benches' pins
do, and the bench gives 2.01 us there. At fast_hot_low vcm settles last (3.52 us to 2%, where vbn takes
2.68, vbp 2.83 and vpc 2.98 us), behind the divider that charges the cascode gates of 17 units.

**replica_ramp's operating point at typical.** With four units a lane, one run of the bench at typical
(the array of the third attempt) found its operating point only through the transient fallback, and an
earlier one ran into the 15-minute cap with eight runs on the machine. The cap is now 30 minutes. The run
on the final array converged without the fallback (ramp over G T V/C 0.975), as did the five other
corners. Why the one run fell back is not traced.

**Stability at slow_cold with the rebuilt replica.** In the same CI run the stability bench's operating
point at slow_cold failed dynamic gmin, true gmin and source stepping in every sweep, and each transient
fallback took 4 to 5 minutes, so the bench ran into its cap. Each replica lane now holds four units, an
88-segment divider and the overlap share. Three attempts on the generated deck did not converge: a 1 Tohm
shunt on every node, the four bias nodesets removed, and both. The other five corners converge by
dynamic gmin and give 54.1 to 60.9 deg (open).

Power-down and noise
--------------------

**The parked replica drew 0.2 mA.** In power-down the OTA's outputs are parked at vdd, and its
common-mode sense node follows them through the sense resistors. The common-mode pair's tail was held at
vss, so the sense-side device (xm10) conducted from lg, which its 1 um park device could not hold. lg
settled at 0.72 V, the diode load conducted as well, and the replica drew 199.0 uA at typical (bench
replica_off, `signoff sim`, schematic). The whole IP drew the same with en low, since the logic holds
rep_pd high in reset. The tail is now parked at vdd like every other node of the OTA, so neither pair
device has a forward gate, and the parked replica draws 0.70 uA. The calibrate bench at typical finds
the same codes as before (11, 13, 11, 13 over four samples, done at 8.6 to 8.7 us), and the tone bench
at typical gives 1.67 mW after calibration, against 1.90 mW before, with gain and THD unchanged
(-0.89 dB, -59.0 dBc).

**Noise at the calibrated edge.** The noise_edge bench calibrates at typical, applies the code found in the
20 MHz mode and integrates the input-referred density from 10 kHz to the -3 dB edge at that code, at 200
points a decade. On the unit as it was it gave 604.9 uVrms at code 12, whose edge is 20.40 MHz, against
600. The rebuilt replica had moved the typical code from 14 to 12 and the edge up by 3.6%, where the
density rises, but the row had no margin at the target edge either. 87% of the noise is the units'
current devices (design review, finding 37). Their noise power goes with their current at a given G, so
the fix cuts the unit's current and keeps G with a shorter degeneration.

**Attempt 1: sinks, fixed and trimmed sources at three quarters (signoff run of the whole IP).** Each keeps
its finger width and loses a quarter of its fingers (72, 126 and 21 um). A first cut at 0.8 of the widths
on narrower fingers gave 0.72 of the sink current, because the kit's current density moves with finger
width. The degeneration went from 26 to 21.5 um (damping unit 35.8 to 30.25 um, 0.851 of a unit's G as
before), which holds G at 158.7 uS. The smaller gm R left the phase-lead capacitor short of the source-node
pole, and the lag at 20 MHz rose from 0.37 to 0.96 deg, so that capacitor grew to 7.79 um square, which puts
loss less lag back at -0.07 deg. noise_edge gave 536.5 uVrms (code 12, edge 20.62 MHz) and the noise
bench 572.1. But the tone gain at typical fell to -1.008 dB, failing function_tt, and at slow_hot, fast_hot
and fast_hot_low to -1.34, -1.41 and -1.52 dB. The cause is the output common mode. The cascodes and the
bias cell's copies kept their widths, so at the lower current the CMFB balanced 2 to 8 mV below vcm
instead of 1 to 16 mV above. A unit's G falls as its input's common mode rises, because its pair sits
near its triode edge under the cascode on vcm, so each section's feedback units now had more G than its
input unit. A probe at code 12 and typical gave the filter's gain at 10 kHz against node a2's common
mode: -0.97 dB at -2.3 mV, -0.44 dB at +18.6 mV, and -0.87 dB with the old unit at +3.5 mV. One calibrate
run at fast_cold also stopped with a timestep too small at a falling clock edge. Left out.

**Attempt 2: only the fixed sources and sinks cut (gm_unit).** With the trimmed sources and the CMFB as
before and fixed sources of 115.5 um, the outputs balanced where they did (+5.6 mV at typical, +7.2 at
slow_hot), but the PMOS cascode, at less current, sat lower, and window margin P at slow_hot fell from 17.3
to 8.1 mV, under the plan's 10 mV. Left out without a whole-IP run.

**Attempt 3: attempt 1 with the CMFB's diodes at 13 um.** The diode, 7% under its copy in the bias
cell, brings the outputs back above vcm (gm_unit, six conditions, against the unit before):

.. list-table::
   :header-rows: 1

   * - condition
     - out CM (mV)
     - margin N/P (mV)
     - input edge (mV)
     - G (uS)
     - G/gout
     - loss less lag (deg)
     - noise at 10 MHz (nV/rtHz)
   * - typical
     - +4.2 (+5.0)
     - 164/140 (143/146)
     - -6.8 (-6.9)
     - 158.7 (158.8)
     - 198 (182)
     - -0.069 (-0.055)
     - 36.2 (41.4)
   * - slow_hot
     - +2.6 (+6.9)
     - 63/13 (35/17)
     - -11.2 (-10.8)
     - 133.3 (134.9)
     - 122 (113)
     - -0.193 (-0.213)
     - 46.1 (51.8)
   * - slow_cold
     - +1.4 (+0.5)
     - 182/68 (167/74)
     - -6.5 (-6.6)
     - 138.6 (139.1)
     - 275 (242)
     - -0.123 (-0.037)
     - 32.2 (36.7)
   * - fast_cold
     - +5.0 (+4.3)
     - 268/229 (251/235)
     - -4.9 (-5.3)
     - 186.8 (184.9)
     - 255 (231)
     - -0.047 (-0.007)
     - 30.1 (34.9)
   * - fast_hot
     - +10.2 (+15.8)
     - 134/136 (99/139)
     - -9.7 (-9.4)
     - 179.4 (179.7)
     - 114 (108)
     - -0.063 (-0.097)
     - 43.7 (49.8)
   * - fast_hot_low
     - +7.8 (+13.6)
     - 57/28 (26/31)
     - -11.2 (-10.8)
     - 169.7 (171.1)
     - 108 (102)
     - -0.294 (-0.272)
     - 43.1 (48.6)

Margin P at slow_hot is lower than before (13 against 17 mV), because the PMOS cascode's source sits
lower at less current, and still above the plan's 10 mV.

The whole sign-off run of this design, with four mismatch samples for calibrate, gave 532.5 uVrms on
noise_edge (code 12, edge 20.49 MHz) and 575.7 uVrms on the noise bench. The tone gain at 1 MHz is
-0.89 dB at typical, as before, and -1.22, -1.26 and -1.38 dB at slow_hot, fast_hot and fast_hot_low,
0.03 to 0.07 dB lower than before. THD is -51.7 dBc at slow_cold and -57.7 dBc at typical, 1.0 and 1.3 dB
worse, with the shorter degeneration. Every edge row holds at all six corners (worst +6.0% in the
2.5 MHz mode at fast_cold, +5.8% in the 20 MHz mode at slow_cold), and the worst 20 MHz ripple fell by 0.05
to 0.1 dB at each corner. Power after calibration at typical is 1.40 mW. done comes 0.2 to 0.3 us later
at slow_hot (9.8 to 9.9 us), where the bias also settles later (startup, 2.49 against 2.38 us), and
reaches 10.7 us in one mismatch sample at fast_hot_low (10.4 before), although the bias there settles in
3.40 us instead of 3.52. Why that sample's bias_ok comes late is not traced. The least CMFB phase margin
at the five corners that finish is 59.9 deg.

Edge spread with mismatch at typical
------------------------------------

**The fault.** The edge_20m_mismatch row runs the calibrate bench at typical on 16 mismatch samples
(`signoff sim`, b1 extracted). The 20 MHz edge after calibration reads +1.71 to
+5.26% (mean +3.17%, sigma 1.24%) over 15 samples, and sample 11 stops with a timestep too small at
627 ns, where bias_ok rises. A case outside these samples, whose search ended two codes below the nominal
code, read +8.3%. The other three modes sit 0.7 to 0.9% lower.

**The cause.** Scratch decks switched the kit's mismatch off device by device (mm_ok) and ran 16 seeds
at typical: the filter's 20 MHz edge at code 12 held through the override, and the replica's ramp at code
64, chopped over both tap orders. Mismatch in the bias cell alone moved the edge by 1.8% (sigma) and the
ramp by 1.7%, but not together: their difference, which no search can remove, was 1.1%. The CMFB-gate
copy (xtrsink, xtrcas, xtrdiode) and the vbp copy alone moved the edge by 1.07% and the ramp by 0.12%.
The core moved both alike and left 0.5% between them. The two copies set how much current the units'
fixed sources give against their sinks, and each node's CMFB takes up the difference with its trimmed
quarter at modest gain, so every node's common mode moved by -11 to +21 mV. A unit's input pair sits
at its triode edge under its cascode on vcm and goes deeper as its input's common mode rises, so G falls
by about 0.1% a millivolt (160.0, 158.7 and 156.8 uS at -10, 0 and +10 mV, typical). The replica's
units take their input at the reference's centre, so the search does not see the shift. The largest
single device was the vbp copy's sink, 24 um at a third of a unit's current. The quantisation step is
not the cause: the replica array is half a step small, so the search rounds.

**Attempt 1: each copy three times (scratch decks).** Each device of both copies is repeated, since the
kit draws each instance's mismatch, its length error included, once. A unit with its CMFB on its own
bias cell (96 samples) gave a common-mode spread of 8.1 mV (sigma) against 12.1, and the filter's edge
from these copies spread by 0.86% against 1.07. Left out: too little gained.

**Attempt 2: each copy six times (signoff sim, calibrate, typical, 16 samples).** The common-mode
spread fell to 4.5 mV and the 20 MHz edge read +1.71 to +4.55% (sigma 0.70%). But done came at 9.1 to
9.2 us against 8.7 to 8.8, with bias_ok 0.34 us later (0.978 against 0.636 us, nominal). At enable vcm is
still low, so the copies' input devices, gated by vcm, starve their sinks, and six copies pull vbp at once
to the sources' edge. The units' sources then let the nodes droop, and the nodes drag vcm down through
the cascodes' gate capacitance. done at slow_hot already sits at 9.9 us against its 10 us row. A kick
device six times wider on vbp made bias_ok later still (1.10 us). Left out.

**Attempt 3: six copies behind a 10 kohm line resistor (clean-clone CI run of 39d0631, stopped after the
calibrate, tone, noise and part of the startup runs).** The copies drive the vbp line through an rppd of
38 um, about 0.4 us with the units' source gates, so that the line rises as from a single copy. At
typical it held: bias_ok at 0.627 us (nominal), and over 16 samples the 20 MHz edge read +2.32 to
+5.02% (sigma 0.74% against 1.24%, signoff sim), with sample 8 stopped at the bias_ok edge. startup at
fast_hot_low gave 3.04 us against 3.40. But the line's own settling made the bias slower elsewhere:
startup read 2.54 us at typical and 2.84 us at fast_cold, against 1.88. At slow_cold calibrate finished
at 11.6 and 10.1 us in two samples, with one search at code 1 and a 20 MHz edge of +8.41%, and at
slow_hot two samples reached done at 10.0 us, against the 10 us row. Left out.

The design stays with single copies, and the row stays unmet. The cure left is at the sensitivity or at
the common mode's gain: a cascode line above vcm would take the pairs out of triode, but moves every
unit's G, loss and window margin, to which the arrays and the replica array are fitted, and a CMFB of
more gain moves its loop's margin, which is 59.9 deg at its least.

Logic
-----

**Netlist writing.** Icarus 13 gives 1 for $isunknown of any concatenation, so the bench tests for X
with a reduction XOR. Yosys's check -assert calls every output undriven unless the Liberty is read
with read_liberty -lib first. Outputs tied straight to other ports get a buffer from insbuf, since a
SPICE subcircuit can't join two of its ports.
