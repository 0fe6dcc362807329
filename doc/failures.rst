Design failures
===============

Each note gives what failed, its cause and the fix. Figures come from schematic runs at tt unless a corner is named.

VGA stage
---------

Gain capped near 21 dB
   The 0.13 um input devices have an Early voltage of about 0.5 V, so their output conductance swamped the load at high gain. The input pair is now cascoded, which also removes its Miller load on the previous stage.

Input noise of 9.8 nV/rtHz
   The input pair's transconductance was too low. The tail is now 8 times ictla with W = 34 um.

Bandwidth set by the next stage
   The next stage's input capacitance limited the bandwidth at maximum gain. The pair is 34 um and the cascode 10 um wide.

Gain collapse at slow_hot
   At x of 0.9 and above the gain fell to 1 dB, which would latch the gain loop. The narrow PMOS sources needed about 1 V of source-gate voltage, so their reference fell to 0.1 V and starved the load diodes. The sources are now twice as wide.

CGA
---

Loop amplifier could not pull low enough
   Its NMOS pairs sit at a 0.95 V input level, so the output could not fall below about 0.6 V. An NMOS control device and a PMOS second stage fixed it.

High-current latch
   With the replica collapsed, the main pair starved and the loop ran to its maximum current. A current cap (M25) now limits the control device to 8 uA.

Off state at power-up
   With its inputs at vdd the main pair starved and the loop stayed off. A 3 uA trickle current (M28) starts it.

Reference current mismatch of 47%
   The replica step and the gain reference came from mirrors at different drain voltages. One resistor string now carries both, so the gain target depends on a resistor ratio alone.

Systematic offset of 11% in the loop amplifier
   M26 ran at a different current density from M21. Matching them removed the offset.

Replica loop at its current cap at slow_hot
   The cap was 8 + 3 uA while the replica needs 9.8 uA at tt and 11.0 uA at slow_hot, so the loop amplifier railed and the loop had no gain at DC. The cap is now 14 + 3 uA from the bias mirror, 1.5 times the worst need.

Replica loop latched high once the cap was raised
   With the larger cap the loop ran to its maximum current at slow_hot. The loop amplifier compares an 80 mV replica step with an 80 mV reference step on two undegenerated pairs, so each pair is far from balance and their different body bias gave a systematic offset of more than 5 mV, more than the replica can give beyond its target. Each pair now has split tails and a 100 um rhigh between its sources, which keeps the comparison linear.

Reference pair in triode at slow_cold
   A 65 mV rhigh level shift held the reference string 65 mV above the replica gates, so the reference pair's gates sat near 1 V and its drains at 0.6 V at 1.08 V, and the degenerated loop settled 6 mV (0.8 dB) short. The level shift is gone and the reference string now starts at the replica gate. The replica matches its reference within 0.1 mV at all four corners (cga testbench).

Slow replica loop after the degeneration
   The degenerated loop amplifier has about a third of the transconductance, so the loop came down from its current cap at power-up with a time constant near 2 us and the receiver's supply current took 5.3 us to settle at tt (startup testbench). The Miller capacitor is now a third of its size, which brings the start-up back to 1.6 us, and the replica loop's margin stays at 88 to 99 degrees over the corners.

Peak detector
-------------

Offset of 40 to 60 mV with no signal
   The two sides of each rectifier half sit at different drain voltages, so mirror and input currents differ by a few percent, which the detector's 18 uS transconductance turns into tens of millivolts. NMOS cascodes pushed the reference device into triode and latched vpk at vdd, so they were removed, and the reference-pair degeneration was trimmed to 31 kohm to centre the 150 mV reading at tt. The offset itself is still there and stays below vset, so LimGm still releases with no signal.

Rectifier conducting between peaks
   The catch device first let the rectifier diode conduct about 80 nA, more than the 65 nA bleed. Its replica diode is now 20 times wider.

Storage unit
------------

Floating resistor body
   Rz's body terminal became a local net inside the cell and the operating point failed. It is tied to vref, the cell's lower plate.

LimGm
-----

Soft release region
   The release current faded over about 80 mV instead of clipping just below vset. The z diode and its output mirror are now W/L = 1/8, which makes the clip sharp.

Maximum-gain clamp stealing release current
   The clamp leaked 24% of I_rel at 10 dB below maximum gain. Its output mirror is now 1/40 of the sensing device, which gives 4.9%.

Linear range of 194 mV
   Source degeneration barely widened the error pair, because its tails equalled I_att and the weak-inversion 2/gm term dominated, so the attack-side range measured with the carrier was 194 mV against 40 to 110 mV. The loop was slow near the setpoint, the rise testbench read 0.87 to 0.93 dB/us of attack (limit 1 dB/us), and regulation at 0.5 and 1 mV had not settled after 20 us. The pair now runs on 1 uA tails with 86 kohm of degeneration, and a separate current-mode clip limits the attack current. The limgm testbench reads 71 mV, and rise reads 2.8 to 3.7 dB/us.

Setpoint offset from a sink at another drain voltage
   A fixed tail-copy sink on node z sat at 0.1 to 0.25 V while the tails sat higher, which gave 6 to 12% current error and 10 to 30 mV of setpoint offset. The pair's two sides are now subtracted directly, with no fixed sink.

Setpoint moving 32 mV at slow_cold
   A PMOS copy of the NMOS tail changed its ratio by about 20% across corners. MEB's own current now feeds the subtraction through a PMOS mirror, so only like devices are matched. The DC crossing is 0.6999 V at tt and 0.6967 V at slow_cold.

ASK detector and comparator
---------------------------

Detector offset of 41 mV
   Because I0 flows through the rectifier, each 1% of mirror error shows up as about 4 mV at vfout. Matching the drain levels, L = 2 um and cascodes (MN18 to MN20) brought it to 4.2 mV.

Detector output 20 to 24% under the 2/pi law
   About a fifth of the rectified current was lost at each carrier zero crossing, because the loser node of the winner-take-all rectifier had to swing about 0.3 V on about 25 fF. The rectifier is now four steering switches on the input pair's drains, driven by a three-stage limiter, so nothing swings at the zero crossing. The law error is +2.1% at tt. At slow_cold it is -34.5%, because the switch gate level comes from a resistor drop from vdd and the input pair's drains sit close to their sources there.

Limiter stage in triode
   The first limiter stage's outputs sat near vdd, leaving 0.03 V across the second stage. Each stage now has a shared level-shift resistor to vdd.

Dump switches tied to vdd
   The short-channel dump switches took about 65% of I0 at rest, which gave -83 mV of offset. The dump current now goes into MP8, a copy of the output diode.

Replica transconductance 13% high
   The output filter's replica pair read 28.4 uS against a quarter of the input pair's 25.2 uS with exactly four times R1. R2 to R5 are 10.3 um long, a trim at tt that may not hold across process.

Comparator hysteresis of 3.1 mV
   The cross-coupled pair was sized from a weak-inversion estimate, but the loads sit in moderate inversion. A cross-pair to diode ratio of 1.5 gives 14.7 mV.

Bias
----

Outputs at 6.2 uA instead of 5 uA
   The 1 Mohm across ibias adds about 0.9 uA, and short mirrors were sensitive to drain voltage. The mirrors are now L = 4 um with a one-in-five NMOS ratio, which gives 4.97 uA.

Testbenches
-----------

Whole receiver dead at the operating point
   The fixture ramped ibias from zero with a PWL source, so a testbench with a constant supply found its operating point with no bias and started from a dead receiver. ibias, the trim level and the load supply now follow the supply through behavioural sources.

Preset points shifted by one segment
   The first vst preset table paired each segment with the next segment's slope, which put vst 8 dB too low. The preset then started the loop below the setpoint, where it could only release, and the regulation measurement refused the moving level. The table is now consistent, and the refusal is how it was caught.

Parameters inside control blocks
   ngspice does not substitute ``{vdd}`` or deck parameters inside ``.control``. Power is computed by the post script from the supply current and ``SIGNOFF_VDD``, and the stability testbench writes its slew current as a number.

Mismatch ramp too narrow
   The first mismatch testbench ramped the amplitude from 130 to 175 mV, so at tt 3 of 30 samples crossed the setpoint outside the ramp and gave no figure. The ramp now runs from 105 to 210 mV over 40 us, at about the same slope, so a sample that misses by up to 2.9 dB still prints its error.

One failed figure hiding the others
   The rise and stability post scripts stopped at the first figure that could not be measured, so a run that never settled printed neither its undershoot nor its attack rate. Each figure is now measured on its own, a failed one is left unprinted (its row reads as not measured), and the script fails only when nothing was measured.

CGA loop margin measured twice
   The CGA block testbench broke the replica loop for its own margin as well as the stability testbench. At slow_hot its failed crossover measure voided the whole run, including the gain. The block testbench now keeps the loop closed, and the margin comes from the stability testbench alone. Its start-up measure still fails at slow_hot, where the loop does not settle, so the gain there is still not read.

Idle gain probe near the setpoint
   A 0.1 mV probe gave about 90 mV at the output at maximum gain, close enough to the setpoint for the peak detector's small-signal offset to start the attack. The probe is now 0.02 mV. The idle gain read the same (58.9 dB at tt), so the 3 dB shortfall against the maximum-gain clamp has another cause, not found yet.
