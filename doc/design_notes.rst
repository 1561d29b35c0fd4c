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
through alterparam and reset (scripts/logic_state.py), did not change that. The operating point of the
powered IP with the clock idle failed the same way in the noise deck at slow_cold, so the logic is not
the only cause. A 100 Mohm shunt from every node to ground (rshunt) let the transient fallback finish
in about four minutes there, and the calibrate deck now carries it. The shunt is under 1% of a unit's
output conductance. The nodesets stay, because they select the logic's real state.

**Revised IP stops inside the settle wait (open).** With the revised core, replica and logic, all four
typical mismatch samples of the calibrate bench stop with a timestep too small at 3.62, 2.04, 2.82
and 1.74 us, 20 to 42 ns after a rising clock edge, where no logic switches and the clock's breakpoints
do not reach. The replica is powered through the whole wait, and none of its loops has a stability run
yet, so it is the first place to look. The same runs take about 30 minutes of CPU for 3.6 us with
eight in parallel.

**Decks that stop on a failed analysis.** A transient that stops early or an AC sweep that finds no
operating point now ends the deck with an error line, so no figure is written from an older plot.

Logic
-----

**Netlist writing.** Icarus 13 gives 1 for $isunknown of any concatenation, so the bench tests for X
with a reduction XOR. Yosys's check -assert calls every output undriven unless the Liberty is read
with read_liberty -lib first. Outputs tied straight to other ports get a buffer from insbuf, since a
SPICE subcircuit can't join two of its ports.
