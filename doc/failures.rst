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

Maximum gain from a difference of large currents
   At maximum gain the load diode carried what was left of 37.9 uA from the PMOS source after 35.2 uA went to the pair, so a 1% mirror error moved the gain by about 0.6 dB and the stage's top gain ran from 24.9 dB at tt to 29.8 dB at slow_cold, where the bandwidth fell to 23 MHz. The PMOS sources now give 15/4 of a copy of ictla, 94% of the pair current, and a small PMOS trim supplies the rest. A loop compares copies of both diode currents with ictlb/2 plus a 3.75 uA floor and sets the trim, so the diode current no longer depends on the large mirrors. The top gain reads 24.2 to 26.1 dB and the bandwidth 37 to 45 MHz over the four corners (vga_stage runs at tt, slow_cold, slow_hot and fast_cold). The loop's phase margin, read by breaking it at the trim gates, is 63 to 98 degrees at both ends of x and all four corners.

Input pair and tail in triode at slow_hot
   With the load loop in place the pair showed 0.10 V across it against a saturation voltage of 0.15 V at slow_hot, and the tail 0.14 V against 0.17 V, which lowered the pair's gm and raised the noise. The tail and the cascode are now twice as wide and the cascode gate sits lower above vb. A higher cascode gate helps slow_hot but puts the cascode into triode at fast_cold, where the output level at maximum gain is only 0.50 V.

First stage noise at slow_hot
   The first stage reads 9.5 nV/rtHz at slow_hot against 8, and 8.0 at tt. At 105 C the pair's own thermal noise at 39 uA a side is about 5.4 nV/rtHz, and the PMOS sources, the trim and the coupling resistors add the rest. Longer PMOS sources gave 9.46, the wider stack 9.06 with a cascode gate that failed at fast_cold, and the final sizing 9.48. More pair current is the remaining lever, but both stages share this cell and the second stage's budget is 100 uA, so a first stage of its own would be needed.

Compression of a one at 50 mV
   Both stages' pairs work in weak inversion at every gain, so a one at 50 mV peak differential is compressed by the tanh law of each pair, while the zero at 12.5 mV is hardly touched. The bits testbench at slow_cold and 50 mV (commit 796bab8, schematic with the extracted peak detector and storage unit) reads a one-to-zero ratio of 9.55 dB. A copy of that run with the stage nodes saved shows that at 37 us the output stands only 0.6 dB above the setpoint, so the one is acquired and the CGA passes the one and the zero with the same gain to within 0.01 dB. Stage 1 takes the 48.4 mV one to 45.4 mV and the 12.1 mV zero to 13.3 mV, which is 1.40 dB of compression, and stage 2 adds 1.09 dB. The loss is therefore in the pairs and not in CGA clipping. The onezero testbench, which opens the loop and sets vst for 150 mV out, reads 10.79 dB at tt (stage 1 -0.73 dB, stage 2 -0.48 dB), 9.70 dB at slow_cold (-1.39 and -0.90 dB), 11.10 dB at slow_hot (-0.57 and -0.37 dB) and 10.26 dB at fast_cold (-1.03 and -0.69 dB) at commit e8b236f (tt and slow_cold through signoff sim, slow_hot and fast_cold hand-run from the same deck with the same corner sections). A gain plan that takes the first stage down first would only relieve stage 2, which at slow_cold would still leave about 10.6 dB, so the first stage itself must be linear at low gain. This is not fixed yet. Any repair must keep the gain law within about 2% of k in the used range, because the attack at slow_hot is 3.58 dB/us against at least 3.5 and the spread of k is 1.49 against at most 1.5.

Doublet input with current splitting by min and max
   A multi-tanh doublet (two pairs of 4:1 widths on their own tails, flat to third order, with 0.64 of a matched pair's transconductance for the same current) was added beside M1 and M2 on the cascode sources. The law current was split by two current nodes into max(0, 8 ictla - 4 ictlb) for the matched pair and min(8 ictla, 4 ictlb) for the doublet, whose tails carried 1/0.64 of its share, so the doublet takes the low gains and the matched pair the top. The onezero testbench read 11.98 dB at tt and 11.81 dB at slow_cold with under 0.1 dB of compression in either stage, and the bits testbench at slow_cold and 50 mV read 11.71 dB with the word decoded. The mirrors that formed the doublet's share ran 18% (slow_cold) to 45% (slow_hot) above M9 at the few tens of nA there, because their drain voltages differ from M9's, so the gain law rose by up to 7 dB at its bottom. The limgm testbench at slow_hot read k = 244 dB/V, a spread of 1.91 and 3.13 dB/us of attack, and the vga_stage testbench at slow_hot read 29.7 MHz of bandwidth at maximum gain (37.0 now), most likely from the doublet's input capacitance, since its share is still 0.6 uA at x = 0.97. The same testbench read 32.5 MHz and 6.30 nV/rtHz at slow_cold, and a compression at minimum gain of 0.14 dB at slow_cold and 0.005 dB at slow_hot against 1.66 and 0.70 dB now. The vga testbench at slow_cold read a range of 60.4 dB (63.8 now). These were netlist edits run in copies of the signoff run folders and were not kept.

Doublet with a steering pair on the tail
   To make the split exact, M9 fed a steering pair whose one side fed the matched pair and whose other side fed a 25/16 PMOS mirror into the doublet's tails, so the two shares always sum to M9's current. With the steering gates on stacked diodes carrying copies of ictla and ictlb, the onezero testbench read 11.56 dB at slow_cold. The steering pair held M9's drain at 0.12 to 0.23 V, so M9 ran 15 to 18% below its current in the present cell at slow_hot, and the limgm testbench at slow_hot read k = 267 dB/V and 3.42 dB/us of attack. With the doublet's steering gate at vb, which keeps M9's drain where it is now, and the matched pair's gate on a current comparator of ictla against ictlb, both steering devices were off at the handover and the gain dropped by 18 dB at one point of the sweep. Two comparators at ictla/ictlb of 1 and 2, so that the devices overlap, made the law monotonic, but it stepped by 3.5 dB at the handover and stood 1 to 3 dB low below it (spread 2.42 at slow_hot). Doublet devices twice as wide with the handover at 2 and 4 gave a spread of 2.25 and 3.17 dB/us. Moving the handover to 0.5 and 1 and supplying the doublet's extra current with PMOS sources on the outputs gave 11.89 dB at tt and 11.60 dB at slow_cold on the onezero testbench, but a spread of 2.40 and 3.44 dB/us of attack at slow_hot, and at tt 8.04 nV/rtHz and 29.3 MHz at maximum gain against 7.99 and 40.1 now. At slow_hot it read 27.6 MHz and 9.62 nV/rtHz (37.0 and 9.48 now), at slow_cold 30.1 MHz and 6.28 nV/rtHz, and the vga range at slow_cold was 64.0 dB. The bandwidth was most likely lost to the PMOS drains on the output nodes. Below the handover the doublet's tail mirrors ran 9% low, with 0.24 V across them against a saturation voltage of 0.18 V, and the doublet gave 0.61 rather than 0.64 of the matched pair's transconductance per current. Wider tails and doublet devices raised the bottom of the law by 2 to 3 dB instead (spread 3.43). None of these was kept. A doublet whose tails are replicas of M9 at M9's own drain level, kept in weak inversion, with its handover above the used gains and nothing added on the output nodes, is the next step.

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

Current-mode rectifier too slow for the peaks
   The first rebuild drove the rectifier diode node (about 40 fF) from 17 to 33 uS of stage-1 transconductance, which cannot move it within a 5 ns carrier peak, so vpk read 24 to 32% low. The detector now has voltage gain ahead of a bounded current switch.

Degenerated pairs at 150 mV
   A degenerated pair that stays linear to 150 mV has its transconductance stuck near I / 0.3 V. The input pairs are now offset-centred, three devices in series against three in parallel, so each balances near 0.09 to 0.14 V, with about three times the transconductance per uA.

Common mode creeping through NMOS stages
   Resistor-loaded NMOS stages in cascade raised the common mode at each stage, which left no room for a second stage at 105 C. Followers and a PMOS gain stage whose loads sit on a diode replace them.

Gain loads from rhigh
   rhigh's corner spread of 25% and its -0.23%/K made the detector soft at hot and bcs (+9%). The loads are rppd segments, and the stage currents are PTAT referred to the same segment, so the gains are resistor ratios.

Slow mirror node
   With 1 um mirror devices the detector loop's margin fell to 42 degrees. 2/0.5 um devices give 61.8 degrees at worst.

Sinks at different drain voltages
   Sinks at 0.2 V and 0.8 V shifted their ratio by 30%, so the charge-to-bleed ratio ran from 5.3 to 6.3. The sinks are cascoded and built from 10 um units.

Droop resistor in the reference gates
   A droop resistor in series with the reference gates made a pole with their capacitance and cut the margin to 25 to 42 degrees. The bleed replica is now a current into the stage-1 load.

Net name collision
   The timer's net collided with a stage-1 net of the same name, which gave -7 to -11% of error. The net is renamed.

Loop break with an inductor
   A 1 GH inductor loop break gave meaningless loop gain above 5 MHz in the detector's stability run. A 1 Gohm and 1 F low-pass with a unity buffer replaces it. The CGA part of the stability testbench still uses the inductor.

Ringing from the carrier's first zero crossing
   A carrier that starts at a zero crossing charges the 3 pF couplings, and the first peaks come out 2 to 3% larger, which read as ringing. The testbench carrier now starts at a crest.

Power-up timer outlasting the bias
   The 0.3 pF timer released vpk 4 to 5.5 us after the supply ramp, while the bias and LimGm's control generator have settled by 3 us at every corner, so up to 2.5 us of the preamble went unused. The timer capacitor is now 0.15 pF, which ends the hold about 2 us after ib starts to flow.

Hot crossings
   At fast_hot_low_wcs and slow_hot_high_bcs the peak error reads +4.7% and +3.5%, because at 105 C the rectifier turns on over a wider input range and the stage gain is about 25% lower, so partial conduction before the peak charges vpk above it. Constant bias gave +9.1 and +9.9%, the PTAT bias of the committed version gives +4.7 and +3.5%, and six charge units instead of seven brought both within 2.3% but pushed slow_cold to -2.6%, so it was not kept.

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

Release from one narrow device
   I_rel came from one 0.15 um PMOS mirroring about 1/333 of the PTAT current. The kit's narrow-width threshold term moves between ss and ff, so the release ran from 0.018 dB/us at the slow corners to 0.116 dB/us at fast_cold. Every limit is now a whole count of one unit at least 1 um wide: u0 is a quarter of iptat, I_att is 3 u0 and I_rel is u0/35 through dividers of five and seven, so N is 105. The control pair works in weak inversion like the PTAT core, so nU_T cancels in k I. The limgm testbench reads 3.54 to 5.63 dB/us of attack, 0.034 to 0.056 dB/us of release and a spread of k of 1.39 to 1.47 over the gain positions at the four corners.

vref follower of 34 kohm
   A single-stage follower drove the storage unit with more resistance than Rz, which lengthened t_k and moved the loop zero, and vref drifted by 21 mV while LimGm's current flowed. vref now reads 0.24 to 0.88 kohm at 140 kHz.

Input device out of saturation at vcm + 300 mV
   With vpk at 0.95 V the input device's drain, which does not follow vcm, left it 45 mV into triode at slow_cold. The error pair is now folded onto PMOS sources. Its margin is 107 mV at slow_cold and 21 mV at slow_hot, where the row does not apply but the margin is thin.

Unit copies at another drain voltage
   Even at L = 4 um, channel-length modulation made a plain unit copy at 0.65 V carry 28% more than its diode. Every copy now has a cascode biased from a replica (a unit diode and a cascode diode), so it sees the diode's drain voltage.

Dividers in weak inversion
   Self-cascode dividers left 28 mV against the 40 mV their devices need, which put 20% of error into I_rel, and a single 7 um cascode against 1 um units moved the divide-by-seven ratio by 34% at slow_cold through the narrow-width term. The dividers are now stacked-diode cascode mirrors of seven repeated 1 um devices.

PTAT core following its supply
   Without cascodes the core's delta VGS followed the drain voltages, moving 8% over the supply range. The core is now cascoded from ibias, which leaves 1.3%.

Sink leakage at 105 C
   An idle 1/2 um sink at a VGS of 13 mV leaked 1.5 nA at slow_hot, about 20% of I_rel. The sinks are now narrow and stand on a source raised to 40 mV.

Fold losing gm at 105 C
   A low-resistance fold mirror and fold sources near triode lost 30 to 45% of the pair's gm, which put vlin at 117 mV. A stacked-diode fold mirror and rectifier diode, and a replica that leaves the fold sources 0.2 V, bring it to 52 to 91 mV.

Gain law spread
   A control generator whose outputs summed to a constant gave a spread of k of 1.8 over the gain positions. Current floors now clip x at both ends, and the control pair runs at the PTAT core's current density, which gives 1.19 to 1.47.

PTAT core starting from leakage
   In simulation the core escaped its zero state from leakage alone, so a missing start-up device went unseen. MN7 holds the core's gate node low while the kick is high, so that at 27 C on the 1 us ramp the core needs MN6 to start. On the 1 ms ramp, and at 105 C on either ramp, the core still starts without MN6, so only the fast-ramp figure catches an open start-up device.

Cascode bias with a zero-current state
   The cascode gate vcn took its current from a mirror of pf, and pf's current passed through a cascode biased by vcn, so the pair had a stable state with no current. At slow_cold after a 1 us supply ramp vtop stayed at 0.11 V and the receiver never left the top clamp, which the block testbench did not show because it starts from its operating point. vcn now gets its current from two uncascoded u0 units and a diode of its own (MCS0, MCS1, MCSD), and vtop settles 2 us after the ramp at every corner.

Top clamp past the knee of the gain law
   With the top clamp five segments above vmid, the last 50 to 90 mV of vst below the clamp moved the gain by only 4 to 10 dB, because the VGA approaches its maximum gain softly. The 50 mV acquisition spent 5 to 7 us of the preamble there. The clamp now sits three segments above vmid, which costs 0.8 to 3.4 dB of maximum gain and leaves at least 4.7 dB above what 0.5 mV needs.

Rate spread over the corners
   The release runs from 0.0356 to 0.0571 dB/us over the four corners, a spread of 1.60 against 1.5. The rppd and MIM corners move together (both high at wcs), so 1/(R C) alone spans 1.49 and any residual tracking error takes it past 1.5. Cascoding the PTAT core, running the control pair at the core's density with cascoded unit mirrors, and removing the sink leakage were tried in turn. Both rate windows are still met at every corner.

Fold mirror cascode at the release current
   At the loop's equilibrium the rectifier carries only I_rel, 4 to 7 nA, so its two stacked diodes (MNRC and MNR) put c at 0.23 V at slow_hot, 46 mV above nm. The fold mirror's cascode MNMC then left saturation, and its output conductance (about 370 nS) took most of the pair's current away from the rectifier (about 70 nS at 7 nA). The knee between release and attack widened to about 5 mV, and the equilibrium, only I_rel / Gm = 0.7 mV above the knee's start, sat inside it. LimGm alone read 2.3 uS at its crossing at slow_hot, 6.6 uS at tt and 7.0 uS at slow_cold, against 9.7 to 13.3 uS 10 to 20 mV above it, and the crossing itself moved 1.6 mV between the corners. Raising c by a longer MNRC or a higher sn lost up to 40% of I_att at slow_hot, because the stack must also reach I_att below the fold cascode's limit near 0.85 V, and removing the cascode left 0.9 uS.

   MNMC is now a regulated cascode. A booster (MNBS, loaded by MPBS at u0) holds nm 6 to 13 mV under na, so the mirror's output conductance stays near 15 nS with only 2 UT across MNMC, and MND and MNM are twice as wide, which lowers na by 35 mV. A DC sweep of LimGm alone now reads 8.4, 9.8, 9.1 and 9.3 uS at the crossing at slow_hot, tt, slow_cold and fast_cold, and the crossing moves 0.6 mV between the corners. During a release the booster runs its output to vdd, and with the first 16/1 um MNMC it took 1.3 us to come back once vpk rose 10 mV above vset. MNMC is now 8/0.5 um, which brings that back to 0.46 us at slow_hot and slow_cold for vpk 10 mV above vset, and to 0.8 us at tt and fast_cold for 5 mV above it, against 0.3 to 0.55 us without the booster.

No release with fast transistors at 105 C
   At ff, 105 C LimGm took current from vst where it should give I_rel: -3.37 nA at 1.08 V and -0.72 nA at 1.32 V, against +6.21 nA at tt (operating point of LimGm's schematic alone as in the limgm testbench, vst at 0.45 V, vpk 100 mV under vset, trim code 100, commit 28fbe32; every operating-point figure below is read the same way). From the operating point the receiver then stayed near its minimum gain, 47 dB under the setpoint at 0.5 mV (``signoff sim`` of the regulation testbench at fast_cold's sections, 105 C and 1.08 V, LimGm from its schematic, the peak detector and storage unit extracted). The top-region sink's switch MHS stood on topq, which its pull-up (MHUA, MHUB, 66 nA there) was to lift, but at 105 C the idle sinks on topo leaked more than that: the six MHO units, their gate 5 mV above vss, 52 nA, and the three MDS units of the acquisition window 24 nA. topq then sat at 42 mV, and MHS, with its gate at vss, leaked 9.1 nA from vst. The locked corners have no hot corner with fast transistors, and the crossings were last run before the sink was added, so no testbench saw it. The rows limgm_release_hot and regulation_hot now run at ff, 105 C, 1.08 and 1.32 V.

   MHV, the device between topo and topq, now takes its gate from the clip flag instead of vdd, and the pull-up moved from topo to topq. Outside the clip the pull-up has to beat only MHV's leakage (33 nA at ff, 105 C, 1.08 V), topq stands at 1.04 V, and MHS's gate stands at least vst below both its terminals, so it leaks 0.1 pA. The net release current at ff, 105 C, 1.08 V became +5.70 nA, and the limgm testbench read 6.11 nA and 0.0319 dB/us, still under the 0.032 dB/us window, because the attack sink's output MNO, its gate at the raised source, leaked 5.6 nA of the 11.4 nA that MRL gives.

   Three ways of stopping MNO's leakage were simulated, each in LimGm's schematic at the operating point above and the limgm testbench where named. (1) RSN three times longer, which raises sn from 40 to 120 mV: 10.5 nA of release, but the attack clip at slow_hot fell from 708 to 502 nA and att_top_ratio from 5.08 to 1.03 (limgm testbench; c must then stand 80 mV higher for the same current, and why the clip fell was not probed). Not kept. (2) A 1/8 um sink from nt on cr pulled cr to 16 mV and gave 8.2 nA, but it sinks a u0 copy whenever cr is up, so at the loop's equilibrium, where the rectifier carries only I_rel, c would have to give that current as well at every corner (reasoned, not run in the loop). Not kept. (3) An off device on cr, gate and source on vss, whose own leakage pulls cr below sn only where leakage matters: 0.5/2, 2/2, 4/2 and 8/2 um gave 6.4, 7.2, 7.9 and 8.4 nA at ff, 105 C, 1.08 V, and 1/1 and 2/1 um 6.8 and 7.4 nA. With such a device the rise undershoot from 0.5 mV at fast_cold reads 0.909 dB (4/2 um) and 0.908 dB (2/1 um), against 0.900 dB in a copy of the 4/2 um run's folder without it and at commit 28fbe32 (``signoff sim`` runs); why it moves by 0.008 dB at -40 C, where it passes 0.015 nA, was not probed. The 2/1 um device was kept (MNJ): at tt it passes 0.14 nA, and at ff, 105 C, 1.08 V MNO still leaks 3.9 nA at -13 mV VGS.

   The limgm testbench now reads a release of 7.58 nA and 0.0396 dB/us at ff, 105 C, 1.08 V and 8.56 nA and 0.0452 dB/us at 1.32 V, and every limgm row at the four corners still holds: the release rose by 1.5% at slow_hot (0.0349 to 0.0354 dB/us) and 0.2% at tt, the clamp leakage, a share of I_rel, fell by up to 4%, and att_top_ratio at slow_hot fell by 0.4%; nothing else moved by 0.1%. At ff, 105 C and 1.08 V the regulation testbench's 26 us run at 0.5 mV and 20 us run at 50 mV ended with the level still falling by 0.0067 and 0.0064 dB/us, more than the 0.005 dB/us it accepts, as the output crept down toward about 0.3 dB above the setpoint, so regulation_hot runs for 40 us. There it reads 0.32 and 0.26 dB at 0.5 and 50 mV (1.08 V) and 0.23 and 0.19 dB (1.32 V), with the level still moving by about 0.004 dB/us at 1.08 V. The rise undershoot from 0.5 mV at fast_cold reads 0.908 dB. All of these are ``signoff sim`` runs with LimGm from its schematic and the peak detector and storage unit extracted. In the clean-clone ``.ci/run`` of commit 7410e09 limgm_release_hot reads 0.0396 and 0.0452 dB/us and regulation_hot 0.19 to 0.32 dB, and every row that held at the four corners still holds (rise undershoot 0.909 dB at fast_cold, release 0.0344 to 0.0600 dB/us).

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

Switch gate level following vdd
   The first cut's switch gates came down from vdd through a resistor, so at slow_hot an input device sat in triode and detector_law read -47.5%. The switches' on level is now I R taken up from vss, so the folded node sits at that level plus one VSG whatever the supply, and the replica degeneration is exactly four copies of R1.

Step source ran on
   An ngspice B source keeps extrapolating ``pwl()`` past its last point, so the testbench's step kept growing after 20 us, drove the inputs from rail to rail and moved vcm_step. The step now ends on a flat point.

Ripple through the Miller capacitor
   The output stage's Miller capacitor fed 39 mV peak to peak of 20 MHz ripple forward to vfout. A zero resistor near 1/gm of the output device and C2 at vfout bring it to 0.5 to 1 mV.

Switches half on with no carrier
   At rest the switch gates sat mid-swing, which lifted the folded node by 0.15 V, pushed the fold PMOS out of saturation and gave -4.9 mV of offset. The on level is now 0.16 V and the swing 0.28 V.

Mirror error from drain level
   An L = 2 um lv NMOS mirror gains 18% between 0.3 and 0.7 V of drain voltage, which put gain error and offset into the 1:4 mirrors. Gm3-4 now has its own quarter-scale fold, and the output cascodes are gated by vcm, which brought the offset from about 1.2 mV to 0.12 mV.

Zero read low
   With a limiter gain of only 8 the switches were partly steered near each zero crossing, so a zero read -6.4% against -1.9% for a one. A second limiter stage raises the gain to about 60.

Input capacitance
   About 35 fF of detector input against the 3 pF coupling capacitor cost about 1.2% of law. The input units are now 2/0.25 um.

Comparator hysteresis and centre
   Body effect raised the hysteresis to n Rd Ih (18.8 mV at first), and the output mirror's channel-length modulation put the threshold 8 to 11 mV off centre. Rd is shorter, and a second stage matched to the NMOS diode keeps the threshold centred.

Comparator input pair at slow_hot
   With 4/1 um PMOS diode loads the input pair ran 95 mV into triode at slow_hot. The diodes are now wide.

Bias
----

Outputs at 6.2 uA instead of 5 uA
   The 1 Mohm across ibias adds about 0.9 uA, and short mirrors were sensitive to drain voltage. The mirrors are now L = 4 um with a one-in-five NMOS ratio, which gives 4.97 uA.

Receiver
--------

Acquisition at 50 mV outlasting the preamble
   At slow_cold and slow_hot the output still stands 5 to 9 dB above the setpoint at the end of the 20 us preamble at 50 mV, because vst must travel 150 to 240 mV at 7 to 13 mV/us, and the gain law's slope falls from about 400 dB/V in its middle to under 100 dB/V near the top, so the average attack over the whole shed is 2.5 to 3 dB/us against the 3.6 to 4.6 dB/us that LimGm gives at the loop's working positions. Three changes were made in turn: the cascode bias of LimGm's control generator no longer has a zero-current state (which had held slow_cold at the top clamp), the top clamp moved down to the knee of the law, and the power-up timer ends about 2 us after the bias starts. The bits still come out right at every corner, since the first zero comes 4 us after the preamble, but the preamble_level row is not met at the slow corners. A faster attack while the output is far above the setpoint was needed (see Acquisition window).

Leading zeros read as ones after power-up
   A word that begins with its four zeros (0x0A6B) lost them at slow_cold and slow_hot at 50 mV. The preamble ended 9.5 and 7.6 dB above the setpoint, so a zero at A/4 came out near 150 mV, LimGm attacked it as the signal and the detector sliced it as a one. The bits testbench sent only 0xB0B9, whose first zero comes 4 us after the preamble, when the attack has finished. At 0.5 and 50 mV it now sends 0x0A6B instead. Three causes were read from that word's run with the loop's nodes saved (a copy of the bits testbench through ``signoff sim`` at slow_cold and slow_hot, LimGm from its schematic, the peak detector and the storage unit extracted). The gain law flattens above vmid, so its last 3 to 7 dB took 4 to 7 us of the preamble at I_att. The peak detector's bias node ns, which gates about thirty 1/10 um units, was charged by one unit current and came up only 3 to 4 us after the ramp at slow_cold, and the power-up timer starts only then, so the hold ended at 5.1 us. The attack through the used range and the linear approach take the rest.

   Two changes were simulated in turn. LimGm got a top-region sink: a weak-inversion pair compares vst with the clamp string one segment under vmid, so its share follows the gain law over temperature, half its tail is taken off as a dead zone, and six copies of the rest (up to 8 I_att) sink from vst while LimGm is at its attack clip. With the timer capacitor cut from 0.15 to 0.1 pF as well, the hold ended at 3.7 us (slow_hot) and 4.6 us (slow_cold), and the preamble ended 2.0 and 5.7 dB high, with 0 and 4 errors. The ns diode and its source are now four units each, which keeps every mirror ratio and brings ns up within the ramp. The hold now ends at 2.5 us (slow_hot) and 2.7 us (slow_cold), and 0x0A6B comes out whole at both corners. The preamble_level row is still not met there, because the last 3 dB follow the loop's linear time constant of 2 to 2.5 us.

   The first version of the sink passed its current while the supply ramped, because e lags the supply, so LimGm's clip flag was high while vst overshot past the segment. The receiver then woke 2.4 dB (fast_cold) and 1.0 dB (tt) under the clamp (startup testbench). Its off switch also leaked about 2 nA from vst at slow_hot, which cut the release current from 6.9 to 4.9 nA (limgm testbench), and a 1/4 um switch still leaked 0.9 nA. Gating the switch with vpk, which the power-up hold keeps at vss, and a pull-up under it outside the clip cured both, but the switch then closed at every clip of the used range, and the rise undershoot from 0.5 mV at fast_cold went from 0.79 to 1.05 dB (copies of that run with and without the switch, 0.88 dB with the switch but without the vpk gate). The flag is now held low by a sense of vpk (MHN, MHFV) while the hold lasts, and it rises only once the top pair gives current beyond its dead zone (MHX, MHW, MHW2), so the switch stays open through the clips of the used range. The undershoot there reads 0.86 dB, the idle gap 0.02 to 0.58 dB over the four corners, and the preamble from power-up ends 1.6 dB (slow_cold) and 1.8 dB (slow_hot) above the setpoint. Outside the clip a u0/5 pull-up (MHUA, MHUB) lifts the node under the switch, so the switch sees a negative gate-source voltage and the release reads 6.91 nA at slow_hot again.

   With 0x0A6B as the only word at 0.5 and 50 mV, the zero drift is read across its leading zeros. At 50 mV they drift 1.73 dB at slow_cold and 1.32 dB at slow_hot, against 1 dB, where the zeros of 0xB0B9, 16 us after the preamble, drifted 0.56 dB at slow_cold (clean-clone run of commit b550c48, and a hand run of the earlier two-word testbench of commit 50e31eb, both with the peak detector and storage unit extracted and LimGm from its schematic). The preamble ends 1.57 and 1.79 dB above the setpoint at these corners, so the loop is still settling when the zeros start. Read period by period in that hand run at slow_cold, the zeros come out at -7.55 dB against 150 mV, rise to -6.40 dB within their first microsecond, far faster than the release rate, and then climb at the release rate to -5.81 dB. Most of the drift is therefore the end of the acquisition, not the release (the loop nodes were not saved in that run).

Acquisition window
   A copy of that word's run with the loop's nodes saved, stopped at 40 us, showed where the preamble went at slow_cold. The hold ended at 3.3 us, the top-region sink worked from 3.5 to 6 us, and from 6 to 19.5 us vst fell 100 mV at I_att (7.4 mV/us) through about 50 dB of gain, while the CGA clipped the output at +11 dB until 16 us. The linear approach started only at 20 us. A second attack stage is therefore needed where the output is far above the setpoint, and it must not act in the rise testbench, whose undershoot at fast_cold (0.86 dB) is close to its 1 dB limit. The versions below were simulated as copies of ``signoff sim`` run folders of commit c1431bf (the bits run, stopped at 40 us, and the rise run from 0.5 mV at fast_cold), with the peak detector and storage unit extracted and the stage added to LimGm's schematic; the DC sweeps ran LimGm's schematic alone.

   #. A pair of 1 : 16 units compared vpk with vset, and its share above 4 u0 went into the top-region sink's dead-zone node. There it added to the top pair's share, its uncascoded tail gave 1.21 times its five units, and it sank 12 u0 from 75 mV above vset (DC sweep at slow_cold). The rise from 0.5 mV at slow_cold undershot 13.6 dB, and at fast_cold the regulation from +9 dB never settled. Giving the stage a dead zone and a diode of its own still left an undershoot of 13.2 dB.
   #. A pair referenced to vdd, where the peak detector clips vpk (about 40 mV under the supply), with sixteen 4/1 um units on vpk, acquired at slow_cold and slow_hot by 14 us (preamble 0.61 and 0.50 dB, drift 0.57 and 0.54 dB), but the rise undershoot at fast_cold read 1.23 dB. It read the same with half the extra current, and 1.24 dB with the stage switched off. The 16 um2 of gate on vpk slows the held peak's fall, and with a 1 um2 device the undershoot read 0.886 dB.
   #. The stage is now enabled only in a window after power-up, while a 1 pF capacitor charges from u0/5, so every testbench that starts from its operating point finds it off, and its vpk device is one 2/1 um unit against sixteen 4/1 um units on vset. With a 1 : 32 ratio the share starts 110 to 150 mV above vset (DC sweeps at the four corners), where the output stands 5 to 6 dB high. Adding twice I_att, the fast_cold output dipped to -7.1 dB at 6.4 us, then climbed at about the release rate, and the preamble ended at -0.18 dB.
   #. Adding one more I_att, the preamble from power-up ends 0.61 dB (slow_cold), 0.58 dB (slow_hot), 0.47 dB (tt) and 0.32 dB (fast_cold) above the setpoint, the leading zeros of 0x0A6B drift 0.58, 0.60, 0.68 and 0.80 dB, and the rise undershoot at fast_cold reads 0.90 dB. At fast_cold the output still dips to -3.2 dB at 7.9 us, but it stands above the setpoint again 0.6 us later, far faster than the release, which we read as the step that the stage's current leaves across Rz (vst was not saved in that run). This version was kept.

   In the clean-clone ``.ci/run`` of commit f5118e0 the preamble from power-up ends 0.32 to 0.76 dB above the setpoint and the zero drift reads 0.35 to 0.80 dB over the four corners at 0.5 and 50 mV, with no bit errors, and the rise undershoot reads 0.90 dB at fast_cold from 0.5 mV.

   The window capacitor charges at 25 mV/us at slow_cold and 42 mV/us at fast_cold (copies of ``signoff sim`` startup run folders of the kept version, peak detector and storage unit extracted, run to 40 us), so the switch turns off 20 to 30 us after power-up, when the word has begun. During the word the stage stays idle, because a one at the regulated level leaves vpk far under its threshold. With the window closed the stage still adds about 50 nA, 1.5%, to the top-region attack at slow_hot (limgm testbench, att_top_ratio 5.10 against 5.03), which we take for leakage of its switch at 105 C (not probed), and its tail adds 4 u0 to the supply current.

Rising step while the window is open
   The window ended on its timer only, 20 to 30 us after power-up, so a 20 dB rising step that came once the receiver was regulated but before then put vpk over the window's threshold, and the attack was twice I_att. At fast_cold, where the undershoot with I_att alone is already 0.91 dB, vpk could not fall as fast as the output, the window kept adding current, and vst ran past its final level: 4.98 and 3.36 dB under the setpoint from 0.5 and 5 mV with the step 9 us after the supply ramp (rise_wake), 4.83 and 3.22 dB from the operating point with the window capacitor emptied (a rise_window testbench, since folded into rise), against 1 dB (``signoff sim`` at commit 39b24c5, LimGm from its schematic, the peak detector and storage unit extracted). The rise testbench started from its operating point, where the window is closed, and the bits and startup testbenches, which start from the supply ramp, have no step.

   The window now also ends once the acquisition has: a close sense in LimGm, a 1 : 1 pair on vpk and vset with a u0 tail, sends its vpk-side share, less a copy of the window's own share, into the window capacitor at twice the share. While the window adds current nothing flows; once the output has come under the window's threshold with vpk still near or above vset, up to 2 u0 fills the capacitor, ten times its timer current, and the window switch turns off about 2.5 us later (fast_cold, 0.5 mV, from the supply ramp, the window's nodes saved in a copy of the rise_wake run folder of the first version below). With no signal vpk stands near vcm and the pair gives little: the window capacitor charges at 26.8 mV/us at slow_cold, 54 mV/us at tt and 45.9 mV/us at fast_cold over 10 to 20 us (copies of the startup run folders of the clean-clone ``.ci/run`` of commit f54b5da, run to 40 us), against 25 and 42 mV/us read at slow_cold and fast_cold before the sense was added, so the window ends up to 9% sooner. The sense only adds current to the capacitor, so a testbench that starts from its operating point still finds the window closed.

   The first version had a 1/1 um device on vpk, and the rise undershoot from the operating point at fast_cold grew from 0.909 to 0.946 dB, because vpk's fall slows with each um2 on it. With 0.5/0.5 um it reads 0.919 dB. Then (``signoff sim``, LimGm from its schematic) rise_wake reads 0.980 and 0.098 dB at fast_cold, rise_window at most 0.921 dB over the four corners with settle times of 3.1 to 9.1 us, the same figures as rise to 0.001 dB and 0.1 us, and at fast_cold and 0.5 mV a step 40 us after the supply ramp (a copy of the rise_wake run) 0.918 dB. A first version whose sense sank current from the capacitor while the window acted was not simulated: with vpk above the threshold it would have two operating points, one with the window open. The step 9 us after the ramp dips 0.06 dB deeper than the step from the operating point or at 40 us, with the window closed in all three; why was not probed.

   In the clean-clone ``.ci/run`` of commit f54b5da rise_wake reads 0.978 and 0.097 dB at fast_cold, rise_window and rise at most 0.921 dB, the same runs apart from the window capacitor at the start, so the rise testbench now empties the capacitor itself and rise_window was dropped. In the clean-clone ``.ci/run`` of commit fe10c2a, with that rise testbench, rise reads 0.914 dB and rise_wake 0.981 and 0.094 dB at fast_cold, and the bits testbench gives no errors at any corner, with the preamble from power-up 0.32 to 0.76 dB above the setpoint and the zero drift 0.35 to 0.79 dB, as before. The same decks on the same circuit read 0.003 to 0.007 dB apart in the two runs (rise_window 0.921 against rise 0.914 dB, rise_wake 0.978 against 0.981 dB); why was not probed.

Rising step while the window is closing
   With the close sense alone the window still stood open for 1 to 2 us after the output had first come within 2 dB of the setpoint. From power-up at fast_cold and 0.5 mV, vpk came under the window's threshold at 4.1 us, but the sense then filled the window capacitor from 0.29 V at about 0.35 V/us, and the window switch turns off only as tmr nears 1 V, so at 5.5 us tmr stood at 0.71 V and a 20 dB step put the window back on: the output dipped 2.86 dB under the setpoint (the rise_early case, a step 4.5 us after the supply ramp, ``signoff sim`` of rise_wake at step_us 5.5 at commit 76f95d8, LimGm from its schematic, the peak detector and storage unit extracted; the same run with LimGm's nodes saved). rise_wake puts its step 9 us after the ramp and rise 10 us after its acquisition, both after the window had closed. A larger close current alone would also fill the capacitor while vpk rises through vset after the power-up hold: in those runs that rise alone added 0.17 V (slow_cold) to 0.37 V (slow_hot) to tmr.

   Five changes were made, each simulated as a copy of a ``signoff sim`` run folder with LimGm's schematic swapped in. (1) A snap: an inverter on tmr (MLI, MLJ) and a pull-up MLU, so once tmr passes the trip the window switch turns off within a few tenths of a microsecond instead of along a 0.3 to 1 V ramp, and the timer halved to u0/10 (MDK2 in series with MDK). The first netlist of this change named the node between MDK and MDK2 tk, a net LimGm already had (its input pair's tail), so the timer fed that tail, and rise at fast_cold read 0.837 dB against 0.914 dB with MDK alone; runs with each new part left out in turn found it, the node is now tmk, and no figure from those runs is kept. (2) An armed fast close: MLV copies the window's share into a 0.1 pF capacitor CAC, which, once the window has acted, lets MLF (eight times MLP) fill CDK through MLG, so tmr reaches the trip a few tenths of a microsecond after the window's share falls under the sense's. With (1) and (2) (trip 0.41 to 0.48 V) the window closed at 4.7 us and the case dipped 1.008 dB, with the window closed 0.8 us before the step; the dip with I_att alone moved between 0.92 and 1.01 dB with the step's time, 1.009 dB at 6.0 us and 0.926 dB at 8.0 us. (3) The window pair's vpk device, 2/1 um, slowed vpk's fall after every step. It is now 0.5/0.5 um, with its 32 vset-side units of the same size, so the threshold falls by 5 to 10 mV (DC sweeps of the pair alone); with 0.5/0.5 um against eight 4/1 um units it rose by 28 to 55 mV, from the narrow device's higher threshold voltage. The case then read 0.969 dB and rise 0.882 dB. (4) In the bits testbench at slow_hot and 50 mV the preamble then ended 0.84 dB above the setpoint, against at most 0.62 dB at 50 mV in the clean-clone ``.ci/run`` of commit fe10c2a: the output stays clipped at +14.6 dB until 8 us there, the sense had left tmr at 0.31 V after vpk rose through vset, and the timer reached the 0.41 V trip at 8 us while the window still acted in full (the run stopped at 24 us with the window's nodes saved; with the close sense alone the window acted until about 12 us). The sense's own output MLM was halved to u0 and the trip raised to 0.47 to 0.60 V (MLI 0.5/3 um, MLJ 0.5/1 um); the window there now acts until 11.5 us and the preamble reads 0.62 dB. (5) In the clean-clone ``.ci/run`` of commit b62b77a every row that held before still held, and rise_early read 0.964 dB, but the startup row failed at slow_hot, 11.18 us against 5 us: with no signal the window there ends at 12.2 us, inside the 16 us over which the testbench reads the supply current, and MLU, 0.5/0.5 um (48 uA into CDK at 0.5 V in a DC run at ff, -40 C), charged CDK fast enough to move the supply current by 2.02%. MLU is now 0.5/8 um (3.3 uA there), and the inverter 0.5/6 and 0.5/2 um, the same trip with half the crossing current; the startup testbench at slow_hot then reads 3.81 us, with the supply current within 0.64% of its final value from 5 us on.

   With all five, from 0.5 mV at fast_cold tmr passes the trip at 4.7 us and the window switch is off (tmr above 1 V) by about 4.85 us, as the output first comes within 2 dB of the setpoint (2.14 dB at 4.8 us, 1.76 dB at 4.9 us), with the window's share already down since 4.4 us; rise_early reads 0.968 dB, rise_wake 0.923 dB and rise 0.881 dB (``signoff sim``). The other figures of this paragraph were read before change (5): with (1) to (4) rise_early read 0.969 dB with the step at 5.5 and 6.0 us. At tt, slow_cold and slow_hot the window closes at about 4.5, 7.3 and 4.5 us, while the output stands about 5, 3 and 6.5 dB above the setpoint, and the output comes within 2 dB at 7.0, 8.6 and 10.1 us; the levels at 9 and 13.9 us are within 0.04 dB of those with the close sense alone, so the window's last, weak microseconds added little to the acquisition. With no signal the window ends 21 us (tt), 26 us (fast_cold), 38 us (slow_cold) and 12 us (slow_hot) after power-up; at slow_hot vpk stands only 100 mV under vset and the close sense's share at 105 C fills CDK at about 50 mV/us. All of these are copies of ``signoff sim`` run folders, LimGm from its schematic, the peak detector and storage unit extracted. The rise testbench now empties the arm capacitor as well as the window capacitor at its start, since from the operating point CAC stands charged and the window would close at once.

   In the clean-clone ``.ci/run`` of commit ecdf76c, at fast_cold from 0.5 mV, rise_early reads 0.968 dB and 4.7 us, rise_wake 0.923 dB and rise 0.882 dB; the startup row reads at most 4.29 us (slow_cold, as before) and the bits testbench gives no errors at the four corners, with the preamble 0.32 to 0.76 dB above the setpoint and the zero drift 0.35 to 0.79 dB. Every row that held in the run of commit fe10c2a still holds.

Approach near the setpoint
   After the attack the output approaches its final level with the loop's linear time constant, (C1 + C2) / (Gm vpk k / 8.686), about 2 us at tt and 2.5 us at slow_cold. At slow_hot a slower part was left, and the 20 mV and 50 mV runs still moved -0.0056 and -0.0087 dB/us at 36 us, so the regulation testbench refused them. A 60 us run at slow_hot and 50 mV with the loop's nodes saved and an ammeter in series with the storage unit showed vref, vcm, vset, the coupling bias levels, iptat, LimGm's clamp string, the CGA's loop and the peak detector's timer all steady by 28 us. Only vst, vpk and LimGm's rectifier node c kept moving. The current into the storage unit fell from -6.2 nA at 30 us to -0.16 nA at 50 us with a time constant that grew from 3.6 us to 6.5 us, as the output's did, and the ratio of its change to the change of vpk fell from 5.0 uS to 2.5 uS, against 9.7 uS in LimGm's linear range. The loop had become four times slower near its equilibrium, because LimGm's transconductance there had fallen (see LimGm, Fold mirror cascode at the release current). The same receiver run with an ideal current copy in place of MNM and MNMC settled to -0.0029 dB/us at 36 us.

   With the regulated cascode in LimGm the regulation testbench reads as follows (schematic LimGm, extracted peak detector and storage unit).

   .. list-table::
      :header-rows: 1

      * - run
        - before
        - after
      * - slow_hot, 50 mV
        - still moving, -0.0087 dB/us
        - 0.57 dB, -0.0029 dB/us
      * - slow_hot, 20 mV
        - still moving, -0.0056 dB/us
        - 0.62 dB, -0.0009 dB/us
      * - tt, 5 mV
        - 0.68 dB, 0.0000 dB/us
        - 0.66 dB, 0.0000 dB/us

   At slow_hot and 50 mV the level ends 0.05 dB above the 0.52 dB that the 60 us run was heading for, because LimGm's crossing there moved from 1.5 mV to 0.8 mV under vset.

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

Mismatch setpoint read above the top clamp
   The mismatch testbench held vst at 0.66 V, above vtop at slow_cold (0.56 V, and 0.54 V once the top clamp moved down), so the clamp pair sank current into the reading and moved the zero crossing that defines the setpoint. vst is now held halfway between vbot and vtop of the LimGm under test. The setpoint measurement itself is unchanged, and its amplitude ramp now spans -1.5 to +2.0 dB at the same slope, so a sample that misses by up to 1.5 dB still prints its error.

One failed figure hiding the others
   The rise and stability post scripts stopped at the first figure that could not be measured, so a run that never settled printed neither its undershoot nor its attack rate. Each figure is now measured on its own, a failed one is left unprinted (its row reads as not measured), and the script fails only when nothing was measured.

CGA loop margin measured twice
   The CGA block testbench broke the replica loop for its own margin as well as the stability testbench. At slow_hot its failed crossover measure voided the whole run, including the gain. The block testbench now keeps the loop closed, and the margin comes from the stability testbench alone. Its start-up measure still fails at slow_hot, where the loop does not settle, so the gain there is still not read.

Idle gain probe near the setpoint
   A 0.1 mV probe gave about 90 mV at the output at maximum gain, close enough to the setpoint for the peak detector's small-signal offset to start the attack. The probe is now 0.02 mV. The idle gain read the same (58.9 dB at tt), so the 3 dB shortfall against the maximum-gain clamp has another cause, not found yet.

Gain law read with an ideal PTAT current
   The vga testbench fed LimGm's control generator an ideal 1 uA for iptat, while the bias cell gives 0.55 to 0.95 uA, so the clamp span was up to 18% wider than in the receiver. At slow_cold one sweep point landed at vst 0.339 V between neighbours at 0.471 and 0.571 V, and the measurement refused the run. The testbench now takes every bias from the bias cell as the receiver does, and the range reads 59.8 to 64.5 dB over the four corners with a monotonic law.

Operating point at a ramped supply
   The startup testbench's gain at the clamp came out near zero, because ngspice takes a PWL source's time-zero value for a standalone operating point and so found the receiver at vdd = 0. The supply source now has a DC value for the operating point, and its transient still starts from the ramp. A one-interval ``ac lin 2`` also wrote a single row, so the sweep has three points.

Whole run past CI's time limit
   With the second bits word at 0.5 and 50 mV, the whole `.ci/run` did not finish within CI's 7200 s. On this host a regulation run at tt and 5 mV took 627 s before LimGm's top-region sink and 670 s with it, two runs at a time (`signoff sim` at commits 0bd8dfd and 92b4360, peak detector and storage unit extracted, LimGm schematic), against about 435 s in the CPU table of commit ad48c94, so most of the rise came from the host and the eight longer bits runs. Two changes cut every receiver run by about half (see doc/cpu_time.rst): the peak detector is simulated from Magic's extraction with its parallel fingers and units merged (216 MOS instances to 71, the same 2143.5 fF of wiring), and the truncation test's charge floor is 1e-17 C (chgtol 1e-13) instead of 1e-18 C. The first merged netlist left out the 1e15 ohm resistors that signoff gives the 26 nets which only capacitors touch, so the operating point met a singular matrix, and 15 of the first 25 regulation runs of a whole run stopped there; the merged netlist now has them. With them, one operating point of the vst preset's bisection (regulation at slow_cold and 50 mV, vst near 0.42 V) still failed, with ibias diverging, while the same deck with rshunt 1e12 (1 pA/V from every node to ground) converged; the receiver's testbenches now run with it. The clean-clone run of commit 767af08 then reached the end of the receiver's configuration after 98 minutes, but the bias testbench's fast ramp at slow_cold stopped with a time step too small at 0.954 us, where the PTAT core starts, a regenerative event of a few ns: it ran with chgtol 1e-13 or rshunt 1e12 alone and stopped with both (also with rshunt 1e14, not with 1e11 or 1e13), a fragile step rather than a fault of the circuit. That testbench keeps chgtol 1e-14 in its own deck and reads 0.554 to 0.950 uA at the four corners. With `signoff/core.toml` after it the whole run would take about 112 minutes on this host, so `make test` runs the two configurations side by side.

   Commit 50e31eb, which ran them side by side, again ran past CI's 7200 s. CI's log ended in the receiver configuration's planted faults, after every testbench row had been judged, where this host had reached the end of that configuration after 98 minutes for commit 767af08, so CI's host ran about 1.2 to 1.3 times slower. The bits testbench then sent one word per amplitude, 0x0A6B at 0.5 and 50 mV and 0xB0B9 at 5 mV, instead of both words at the range ends, which took two of five 86 us transients off every corner, and the mismatch runs took a 2 ns largest step instead of 1 ns. The clean-clone run of commit 265746d took 88 minutes. Regulation runs from 1 mV up then stopped at 20 us, rise runs at 28 us, and mismatch runs once their crossing had passed, each checked against that run's waveforms, and the clean-clone run of commit b550c48 took 76 minutes (4542 s). A larger largest step in the receiver runs was tried and not kept, because the figures moved with it (see doc/cpu_time.rst).

Core layout
-----------

Resistors that were no devices
   Magic writes an rppd's body as PolyRes alone, without the EXTBlock layer that the kit needs to read it back as a resistor, so LVS found only the two contact heads. layout/marks.py now adds EXTBlock, and nSD on an rhigh, over the whole poly of every resistor cell once Magic has written the GDS.

MIM units over the area limit
   The kit's deck allows at most 5625 um^2 for one MIM, and the storage unit's 81.6 um squares are 6659 um^2. C1 is now two units of 57.7 um and C2 eight, with the same total area. The sidewall term adds about 0.03% to each capacitor.

Implant rules with one gate contact
   Devices drawn with their gate contacts at the top only left the guard ring so close to the gate's lower end that pSD missed its 0.3 um enclosure of every PFET gate and its 0.3 um space to every NFET gate. The devices now keep both gate contacts, and a Metal2 bar beyond each row of contacts joins the fingers.

Metal2 under its minimum area
   The generator's drain and source strips on 0.5 um wide devices, the bottom contact pads of the 0.25 um long PMOS and the resistors' end pads are under 0.144 um^2. The end strips are widened outwards, the pads are joined by the gate bars, and the resistor ends get a 0.4 um pad.

Peak error of -25% from the wiring
   The first wiring brought every net to a spine in one field to the right of the rows, so each net of the peak detector carried 110 to 200 fF of track and spine, and the extracted detector read -24.9% at tt against +0.84% for the schematic. The spines now run over the rows at the middle of their own terminals, and the rows are packed closer, which brought the rectifier's internal nets to 10 to 55 fF and the error to -3.8%.

Peak error at the edge and an asymmetric ripple
   With side A below the PMOS row and side N above it, the two halves of the full-wave rectifier had different wiring, the crests of one polarity stood lower, and the testbench's hold time measure found no falling crossing after the last crest, so the run gave no figure. Both halves now share every row, A on the left and N on the right in the same order, and each resistor has its signal end towards the devices it drives. The extracted detector reads -2.45% at tt.

N-well spacing between neighbouring PMOS devices
   PMOS devices of different nets placed side by side in LimGm broke the kit's n-well spacing rule. The gap between two devices is now set by the larger of their two needs, 1.8 um where their n-wells belong to different nets.

Peak error of -5.6% at slow_cold from the extracted layout
   The rectifier's internal nodes sit behind 40 to 80 kohm loads, and the wiring adds 10 to 55 fF to them (about 54 fF on xa and xn). The extracted detector reads -2.45% at tt and -5.43% at slow_cold (-5.63% after the power-up timer and the merged netlist), against +0.6% and -1.25% on the schematic, and its loop margin at fast_cold falls from 59.7 to 40.4 deg. Four layouts were tried (spines at each net's own terminals, closer rows, resistors turned signal end up, both rectifier halves in every row), which brought tt from -25% to -2.45%. A detector that tolerates about 50 fF on those nodes is needed.

Three circuit changes for the extracted detector's peak error
   Added capacitance on the schematic at slow_cold shows where the loss comes from: 50 fF on each of xa, xab, xn and xnb moves the error from -1.25% to -3.09% and 100 fF to -6.02%, so it grows with the square of the load time constant, while 20 fF on the gain-stage outputs gives -2.25%, 20 fF on the followers -1.50% and 60 fF on the pairs' sources nothing. Three changes were simulated on the schematic, in copies of the peak detector testbench's run folders of commit b206730 with the netlist edited, at the four corners (the smaller hold capacitor at slow_cold and slow_hot only). Twice the current in both stages with half the load segments, on the same devices, cut the loss from the extracted-like capacitance from 3.1% to 0.9%, but the pairs moved into moderate inversion, the first stage's gain fell, and the bleed replica's lift referred to the input grew, to +3.0% at tt and +6.1% at slow_hot. Twice the first-stage devices as well kept the gain, but the reference stacks' gates on vpk made the hold time constant 1.07 us at slow_cold and 1.30 us at slow_hot, a smaller hold capacitor (0.22 pF) still left 1.15 us, and doubling the bleed and its replica with it moved the error to +5 to +10%. None was kept. The detector's accuracy rests on the lift matching the droop through a first stage whose gain must not move, so a lower load impedance needs a new first stage, not a scaled one.

Coupling of the load nets to the gain stage
   In the extracted detector xa carried 6.5 fF to ya, which the gain stage drives in antiphase about three times larger, so it weighed like 26 fF. The load, follower and gain-stage nets now keep a free track and a free spine column on either side. xa fell from 54 to 39 fF and the peak error at slow_cold from -5.63% to -5.08% (`signoff run signoff/core.toml` of commit ee06625, extracted), and the detector's loop margin at fast_cold rose from 40.4 to 41.3 deg (`signoff sim` of the stability testbench with the same layout, extracted). About 23 fF of xa is to ground, spread over its tracks across the input quad.

A cascoded first stage and a negative capacitance on the load nets
   Where the extracted loss sits was read by deleting the extracted wiring capacitance of one group of nets at a time, in copies of the run folder of `signoff sim signoff/core.toml peakdet --corner slow_cold` (commit 3ddd4be, -5.08%): without it on the four load nets the detector reads -2.95%, on the gain-stage outputs -3.69%, on the followers -4.91%, and on the pairs' sources, the rectifier's tails and the mirror node together -4.19%. So even a load net with no wiring at all leaves about 1.7% to find elsewhere. Two changes were then simulated on that extracted netlist, edited, with ideal bias sources, at the corners named. A 4/0.5 um cascode on each load net, its gate at vcm + 0.25 V, takes the quad's drains and half of the load nets' wiring off them: -2.29% at slow_cold, but +2.32% at tt, +11.3% at slow_hot and +1.00% at fast_cold. The pairs' drains then sit only about 0.1 V above their sources, and the error depends steeply on that margin (at slow_cold +5.06%, -2.29% and -3.13% for vcm + 0.20, 0.25 and 0.35 V; at slow_hot +31.9%, +11.3% and +2.65% for 0.20, 0.25 and 0.30 V), and the hold time constant grew to 1.00 us at slow_cold and 1.11 to 1.26 us at slow_hot, against at most 1 us. A cross-coupled pair with a capacitor between its sources (1 uA tails, 2/0.5 um devices) on each pair of load nets, meant as a negative capacitance of half the capacitor, overshot instead: with 60 fF the error went from -5.08% to +8.0% at slow_cold and from -2.39% to +3.8% at slow_hot, and 120 fF gave +23.4%, +10.5% and +12.0% at tt. The load nets swing far beyond the pair's linear range between the crests, so the pair regenerates rather than cancels capacitance. Neither was kept. Every change that raised vpk toward the crest also lengthened the hold time constant, which is already 0.94 us at slow_hot on the extracted layout, so a repair of the peak error must shorten the hold as well.

A larger hold capacitor for the detector's loop margin
   The detector's loop crosses unity near 15 MHz at fast_cold on the extracted layout, with -122 deg at 10 MHz and -152 deg at 20 MHz (stability testbench, `signoff sim` at fast_cold, commit 3ddd4be), so a lower crossover would buy margin. In copies of that run folder and of the peak detector's, the hold capacitor was made two and three times larger, with one more bleed unit so that the hold time constant stays near 1 us: the margin at fast_cold rose from 41.3 to 61.9 deg (2x) and 70.0 deg (3x), but the peak error fell to -13.8% at slow_cold, -10.1% at tt and -8.2% at fast_cold. The hold capacitor is only about half of vpk's capacitance (the reference stacks' gates and LimGm's input are the rest), so twice its area with twice the bleed shortened the hold time constant to 0.62 us at slow_cold, and three times its area brought it back to 0.83 us with the same -13.9%. The error follows the charge the rectifier must deliver at each crest, not the droop, and a second bleed unit doubles it. Not kept.

Loop margin at fast_cold on the extracted layout
   The detector's loop margin at fast_cold was 41.3 deg against 45 with the extracted layout. Two changes brought it to 45 deg or more. The layout script put a two-finger device's drain on both outer strips, which carry twice the junction area and perimeter of the shared inner one, so the load nets, the pairs' drains and the gain-stage outputs carried the larger share. Drains now take the inner strips of every device with an even finger count, and the gain-stage PMOS devices have two fingers so that their output is one shared strip: the margin rose to 44.1 deg and the peak error at slow_cold from -5.08% to -4.48% (`signoff run signoff/core.toml` of the working tree with these two changes only, before commit 0c0c702 and not committed on its own; DRC and LVS clean). The rest came from the charge mirror's node d, whose diode MDA carries only the one keep-alive unit while the rectifier is held near its conduction current, so its pole sits close to the loop's crossover. Two keep-alive units, with two replica units taking them back out of vpk, gave 45.3 deg (three units 46.5 deg) in edited copies of that tree's extracted stability and peak detector run folders, where the replica, which does not cancel the mirrored units exactly (MOA works at a lower VDS than MDA), moved the peak error at slow_cold from -4.48% to -4.74% (-5.09% with three units). Two units are kept and drawn: the stability testbench reads 47.4 to 69.7 deg over the four corners, and the peak detector -4.38% at slow_cold, -1.51% at tt, -1.67% at slow_hot and -0.16% at fast_cold, with hold time constants of 0.71 to 0.93 us (`signoff sim` runs of both testbenches at commit 0c0c702, extracted). In the 30-sample mismatch run at slow_cold (`signoff sim`, same layout) the spread widened while the mean fell: 0.15 to 1.55 dB, 10 outside, against 0.51 to 1.61 dB, 14 outside, with the earlier layout and one unit.

LimGm from its extracted layout
-------------------------------

Saturation margins read from renumbered devices
   The limgm testbench read vds and vdss from the cell's own MEA, MEB, MT0 and MTC, which the extracted netlist renumbers, so limgm could only be simulated from its schematic. The testbench now holds four kit devices of the same sizes whose terminals copy the cell's nodes (vpk, vset, iptat, fa, fb, tl, tk and vcn) through unity-gain sources, so they draw nothing from the cell. On the schematic they read what the old probes read (127.8 mV at tt and 97.8 mV at slow_cold). On the extracted layout at slow_cold, with vpk forced to 1.2 V the input device reads -83 mV, and with vpk and vset both at 0.45 V the tail cascode reads -127 mV.

Attack clip read before it had settled
   The carrier testbench took the attack clip from 0.38 to 0.58 us after the step to 300 mV. On the extracted layout at slow_cold node e, the clip's return diode with 62 fF of wiring on it, was still slewing down then, so the testbench read 502 nA against the static clip of 415 nA. Node c switched as late, so the coarse step at 180 mV still read as releasing, the fine steps began one coarse step higher and took the slope 20 to 30 mV above the crossing, and vlin read 81.6 mV against 57.3 mV on the schematic. Every amplitude step now lasts 0.6 us, the fine steps start from the last releasing level, the clip counts only when two windows 0.2 us apart agree within 2%, and neither fine window used for the slope may move by more than 1% of the clip. The layout and the schematic now agree within 2.1 mV at every corner.

Tail cascode margin lower on the layout
   At slow_cold the extracted tail cascode keeps 83 mV against 98 mV on the schematic, because tl sits 15 mV lower. The layout draws MEA and MEB as two 4 um fingers each, where the schematic has one 8 um finger, and at the same current a 4 um finger needs 15.2 mV more gate voltage at slow_cold (14.5 mV at tt). The row asks for 50 mV, so it is still met. At slow_hot, where the input device sets the margin, the layout keeps 35 mV against 22 mV on the schematic.

A rising step's dip from the wiring on vpk
   With the whole drawn core in the receiver (``signoff/core.toml``, LimGm as Magic extracts it), a 20 dB rising step from 0.5 mV at fast_cold dipped 1.370 dB when it came 4.5 us after the supply ramp and 1.394 dB 9 us after it (``signoff sim`` of the rise_wake testbench, layout of commit 5f922fe), against 0.97 and 0.92 dB with LimGm's schematic. vpk carried 46 fF of wiring (14 fF to ground, 10 fF to vset, 9 fF to vcn, 6 fF to pcn): the layout script's automatic NMOS rows had put the window pair's MDA, the top sink's MHN and the close sense's MLA 17 to 47 um above the input pair, so vpk ran on a long spine beside other nets' spines. A first layout put the window's devices in three rows of their own just above the input pair, with MDA among its 32 vset units: vpk fell to 33 fF and the dips to 1.148 and 1.125 dB. In a copy of that 4.5 us run folder, deleting the 33 fF of vpk's extracted capacitance gave 0.703 dB, deleting every capacitor of LimGm 0.947 dB, deleting vset's 0.995 dB, and the same run with the receiver configuration's rshunt option 1.143 dB, so vpk's wiring was the cause. MDA, MLA and MHN now sit in the input pair's row, so every gate on vpk shares one short track: 14.8 fF (10.3 fF to ground, 2.8 fF to vset), and the dips read 0.941 and 0.935 dB (``signoff sim``, same testbench, commit 60e8e74's layout). In a copy of that 4.5 us run with LimGm's nodes saved, the window capacitor stands at 0.24 V at 4.5 us, 0.55 V at 5.0 us and 1.25 V at 5.4 us, so the window is shut before the step, and vpk settles to 0.803 V after it.

The window closed early from its mirror nodes' wiring
   With the drawn core in the receiver, 0x0A6B from power-up at slow_hot and 50 mV drifted 1.567 dB across its four zeros and the preamble ended 2.00 dB above the setpoint (``signoff sim`` of the bits testbench with ``signoff/core.toml``, layout of commit 5f922fe), against 0.61 and 0.62 dB with LimGm's schematic. The window sense's mirror nodes ran between the automatic NMOS rows and the PMOS rows near the top of the cell, and carried 62 fF (wq, 18 fF to ground and 17 fF to vst), 78 fF (wd) and 101 fF (dz). The current that charges them while the supply ramps comes through the diodes MLQ and MLP, so MLV copies it into the arm capacitor and MLM into the window capacitor, and the fast close then ended the window while the output was still high. In a copy of that run to 24 us with LimGm's nodes saved, the arm capacitor stood at 0.35 V at 1.5 us and 0.41 V at 2 us and the window capacitor at 0.11 V, the window capacitor passed 0.5 V near 4 us and stood at the supply by 5 us, and the output stayed 14.6 to 14.9 dB high until 12 us. With the window's devices in three rows of their own beside the input pair (the vset units with the tails, the mirror NMOS, the mirror PMOS), wq carries 19.4 fF, wd 34.3 fF and dz 42.8 fF, and the same case reads 0.641 dB of drift and a 0.628 dB preamble (commit 60e8e74's layout). The same copy of its run reads 0.17 V on the arm capacitor and 0.05 V on the window capacitor at 2 us, 0.30 V on the window capacitor at 4 us and 0.45 V at 11 us; it reaches the supply between 12 and 14 us, while the output falls from 6.1 to 2.7 dB above the setpoint. With the drawn core 0x0A6B is recovered whole at 0.5 and 50 mV at all four corners, with 0.35 to 0.80 dB of drift and a 0.32 to 0.76 dB preamble (``signoff sim`` of the bits testbench with ``signoff/core.toml``, same layout).
