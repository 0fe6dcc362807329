Design review of the receiver plan
==================================

The plan was reviewed before circuit work by reviewers who had not written it, working concrete cases through it. A second reading of the plan added cases 10 to 13, the review of the first cut added cases 14 to 39, a later receiver run case 40, and runs at ff, 105 C case 41. Each row gives the failing case, its severity, the fix now in the design, and the bench or run that covers it. Rows marked *corners* are covered only once the slow and fast corners close. Rows marked *model* wait for the receiver model, which is not built yet and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With a 4 us hold time constant vpk falls at 2.2 dB/us while the gain falls at 4 dB/us, so after a 20 dB rising step the output lands about 5 dB low and climbs back at the release rate.
     - blocks rise and bits
     - Hold time constant of 1 us or less, so vpk falls at least 1.5 times faster than the fastest attack. Droop between peaks is counted in the detector error.
     - ``rise`` (undershoot_db, settle_us at both from_mv), ``bits`` at 50 mV, ``peakdet`` (hold_tau_us); *corners* for fast_cold
   * - 2
     - Slew rates sized on C1 alone give half the attack and 0.0225 dB/us of release, and the Rz step adds t_k to every run of zeros.
     - blocks release, fall settling, zero drift
     - Rates written on C1 + C2, release centred at 0.043 dB/us, t_k of 1 us or less. The release slope is taken after the Rz step.
     - ``release`` (rate_db_per_us), ``bits`` (drift_db); fall figures *model*
   * - 3
     - A LimGm linear range of 5 to 10 mV puts the crossover at 1 to 2 MHz, where the detector lag leaves -12 to 41 degrees of margin.
     - blocks loop stability
     - LimGm is linear over 40 to 110 mV on the attack side and clips at I_rel just below vset, for a crossover of 100 to 300 kHz.
     - ``limgm`` (vlin_mv within 40 to 110 mV, gm_na_per_db, att_na, rel_na), ``rise`` (undershoot_db, attack_db_per_us); agc_pm_deg *model*
   * - 4
     - vst winds up past the end of the gain range, so 48.5 dB must be shed at 50 mV and acquisition takes 18 to 27 us.
     - risks bits at 50 mV
     - vst is clamped where x reaches x_max, the storage unit is referred to the maximum-gain clamp, and attack is at least 3.5 dB/us at the slow corners.
     - ``startup`` (idle_gain_db, 58.9 dB in the tt schematic run against about 62 dB at the clamp in the noise testbench, still open), ``bits`` at 50 mV; slow corners *corners*, where bits at 50 mV still misses one bit
   * - 5
     - x_max set for 50 dB leaves the loop 3 to 53 dB, 3.5 dB short at the 0.5 mV end for corner losses.
     - risks regulation at 0.5 mV
     - x_max set for the whole 60 dB of the gain plan. The vga bench sweeps vst through the control generator between its clamps.
     - ``vga`` (range_db), ``regulation`` at 0.5 mV; slow_hot *corners*
   * - 6
     - A .ac at the DC point sees a nearly open detector loop, so a detector that rings on every peak can pass.
     - risks detector stability
     - The stability bench holds the rectifier at its conduction current and at its slew current and takes the worse margin. A 10 MHz transient shows vpk on each peak.
     - ``stability`` (peakdet_pm_deg), ``peakdet`` (ring_pct)
   * - 7
     - A weak-inversion gain law has k proportional to 1/nU_T, a factor of 1.62 over temperature, which with the MIM spread exceeds the release window.
     - blocks release over temperature
     - I_att and I_rel are PTAT currents (delta VGS over R) from the bias cell, so nU_T cancels in k I_rel.
     - ``bias`` (iptat_fast_ua), ``release`` at slow_cold, slow_hot and fast_cold *corners*; k I_rel per corner *model*
   * - 8
     - Input noise of 50 to 60 uV rms pulls the regulated level 1.2 to 2.5 dB low at 0.5 mV.
     - risks yield and agreement
     - Input coupling of 3 pF with its corner at 0.27 MHz, and the chain's noise bandwidth is printed. The noise shift falls as 1/A and belongs in the model.
     - ``noise`` (input_nv_rthz, nbw_mhz); shift and yield *model*
   * - 9
     - All benches from power-up need about 140 CPU minutes before fits, mismatch and faults.
     - risks the CI time
     - Only bits and startup start from power-up. Regulation, rise and release start from a vst preset that the run finds on its own gain law, at least 9 dB above the setpoint. CPU time per bench is kept in the CPU table.
     - ``doc/cpu_time.rst``
   * - 10
     - A noise shift of 1 to 2 dB at 0.5 mV keeps a fall from 5 to 0.5 mV out of the +/-1 dB band, while a noiseless fall figure passes.
     - risks fall settling
     - The fall figures must include the noise shift and the chain's noise bandwidth must be narrowed if the budget of shift plus static error exceeds 1 dB. Not built yet.
     - *model*, listed in ``signoff/pending``
   * - 11
     - A regulation run preset at the expected gain can only release upward by about 0.6 dB in 15 us, so a loop that truly settles 2.5 dB high passes.
     - risks regulation and agreement
     - Each run starts at least 9 dB above the setpoint, so the attack sets the final level. The measurement refuses a run whose level never stood 3 dB above its final value, or which still moves by more than 0.005 dB/us over its last 6 us.
     - ``regulation`` (error_db, its settling check and their tests)
   * - 12
     - A plain vst clamp that carries I_rel at the maximum-gain end still carries most of it 10 dB lower, slowing a fall from 5 to 0.5 mV past 600 us.
     - risks fall settling
     - The clamp leakage 10 dB from the maximum-gain end must stay under 5% of I_rel.
     - ``limgm`` (clamp_leak_pct)
   * - 13
     - A delta VGS over R generator that never starts passes the supply-current start-up figure, and a slow supply ramp may leave it dead.
     - risks every strong-signal case
     - The bias bench ramps the supply in 1 us and in 1 ms and prints the PTAT current after each.
     - ``bias`` (iptat_fast_ua, iptat_slow_ua)
   * - 14
     - I_rel came from one 0.15 um PMOS, whose narrow-width threshold term moved the release from 0.018 dB/us at the slow corners to 0.116 dB/us at fast_cold.
     - blocks release, zero_drift, fall figures
     - I_att and I_rel are whole counts of one unit device at least 1 um wide, taken from the PTAT source.
     - ``limgm`` (att_db_per_us, rel_db_per_us at every corner), ``release`` at every corner
   * - 15
     - At slow_cold the attack of 2.1 dB/us left the output clipped until 22 us, so the first zero of the word read as a one.
     - blocks bits, function
     - Attack at least 3.5 dB/us at the slowest corner and at most the hold-limited rate at the fastest. The cascode bias of LimGm's control generator lost its zero-current state, which had held slow_cold at the top clamp, the top clamp sits at the knee of the gain law, and the power-up timer is shorter. The bits are now right at every corner (whole run of commit b206730), but the 50 mV output still stands 8.4 dB (slow_cold) and 5.8 dB (slow_hot) high at the end of the preamble.
     - ``bits`` and ``function`` at 50 mV at every corner, ``attack``, ``preamble_level`` (bits.preamble_db), open in ``signoff/pending``
   * - 16
     - The first VGA stage compresses a one at 50 mV, so ones and zeros sit 7.8 to 9.4 dB apart instead of 12 dB.
     - risks bits at fast and slow corners
     - Not fixed yet. A bits run at slow_cold and 50 mV with the stage nodes saved shows the one acquired (0.6 dB above the setpoint) and compressed by 1.40 dB in the first stage and 1.09 dB in the second, whose pairs work in weak inversion at every gain, while the CGA adds 0.01 dB. The onezero testbench reads the same per stage with the loop open. Two doublet input stages raised the ratio to 11.6 to 12.0 dB but moved the gain law or the stage's bandwidth, and were not kept (doc/failures.rst). The ratio is printed and has its own row.
     - ``one_zero_ratio`` (bits.one_zero_db); open in ``signoff/pending``
   * - 17
     - vcm of 0.55 V left the peak detector's tail and LimGm's input device short of saturation at slow_cold.
     - risks peak_error, mismatch
     - vcm is 0.65 V, vset 0.80 V and vth 0.71 V, and every comparing pair keeps 50 mV of saturation margin at slow_cold.
     - ``limgm`` (sat_margin_mv), ``peakdet`` at slow_cold, ``mismatch``, the crossings
   * - 18
     - The peak detector's reference degeneration was trimmed at tt to hide an offset, and its catch level came from a separate stack.
     - blocks regulation, peak_error
     - The detector is rebuilt without a trimmed ratio. Its input pairs are offset-centred (three devices in series against three in parallel), the reference pairs are exact replicas, the stage gains are ratios of one resistor segment with a PTAT bias referred to it, and the droop is covered by five bleed units on the reference side.
     - ``peakdet`` (peak_error_pct, offset_mv) and ``regulation`` at every corner
   * - 19
     - The ASK detector's input drains followed vdd through the on-switch, so detector_law read -47.5% at slow_hot.
     - blocks detector_law, bits
     - Gm1 linearised with gm R1 of at least 5, headroom that does not follow vdd, and a replica of exactly four R1 units.
     - ``askdet`` (law_error_pct, offset_mv) at every corner, ``bits``
   * - 20
     - The CGA's replica current cap (8 + 3 uA) was below the 11 uA that the replica needs at slow_hot, so its loop railed.
     - blocks cga_stability, cga_gain
     - The cap is a copy of the bias current with 1.5 times the worst need (14 + 3 uA), and the loop amplifier's pairs are degenerated.
     - ``cga`` (gain_db_10mhz) and ``stability`` (cga_pm_deg) at every corner
   * - 21
     - The CGA's common-mode ramp at power-up reached the detector, so LimGm attacked and the receiver woke 3 dB under the maximum-gain clamp.
     - risks bits at 0.5 mV
     - A timer in the peak detector holds vpk low and its charge mirror off until its bias has run about 1 us, and the startup testbench judges the idle gain against the gain at the clamp.
     - ``idle_gain`` (startup.idle_gap_db, the gain at the clamp from the operating point against the gain read after the ramp) at every corner
   * - 22
     - The vref follower had 34 kohm of output resistance, more than Rz.
     - risks t_k, zero_drift, loop zero
     - vref below Rz / 10 (2.8 kohm).
     - ``limgm`` (vref_ohm), ``bits`` (drift_db)
   * - 23
     - The VGA's maximum gain rested on 2.7 uA left from 37.9 uA less 35.2 uA, so it ran from 48.1 to 58.7 dB over the corners.
     - risks regulation at 0.5 mV, vga_bandwidth
     - A loop sets each stage's load diode current from copies of the diode currents against ictlb/2 plus a fixed floor, and the large PMOS sources give only 94% of the pair current.
     - ``vga_stage`` (gain_db_x0.97, bw_mhz_xmax) at every corner, ``vga_range``, ``regulation`` at 0.5 mV
   * - 24
     - At tt and 0.5 mV the output crept from 168.7 to 159 mV between 20 and 84 us.
     - risks regulation, agreement
     - A regulation run with vref saved showed vref moving from 0.802 to 0.823 V while LimGm's current flowed through the 34 kohm follower, which is finding 22. vref is now stiff. The regulation runs of commit b206730 show what is left: an approach with a time constant of 2 to 2.5 us, the loop's linear bandwidth near the top of the gain law where k is lowest, and at slow_hot a slower part of a few hundredths of a dB. A 60 us run at slow_hot and 50 mV with the loop's nodes saved traced that part to LimGm: at I_rel its fold mirror's cascode left saturation and took most of the rectified signal, so the loop ran about four times slower near the setpoint (doc/failures.rst, Approach near the setpoint). With a regulated cascode the slow_hot runs at 20 and 50 mV settle (0.621 and 0.571 dB, signoff sim of commit 769c2eb). The runs are 36 us long so that both end before the stillness check.
     - ``limgm`` (vref_ohm), ``regulation`` and its stillness check
   * - 25
     - MRS, MBL and MRI were longer than 10 um, and four load devices were single fingers wider than 10 um.
     - risks every figure of those cells
     - Every MOS device of every leaf netlist has L of 10 um or less and fingers of 10 um or less.
     - a scan of the leaf netlists for L and finger width
   * - 26
     - The regulation preset came from tt, and at slow_hot the level never stood above its final value, so the figure was the preset's.
     - blocks honest regulation figures
     - No preset table. Each run bisects vst on the receiver's small-signal gain at its own corner for a one 9 dB above the setpoint, holds vst there until 0.1 us, is refused unless the level first stood 3 dB above its final value, and must move less than 0.005 dB/us over its last 6 us. Where no vst gives 9 dB the run starts from the maximum-gain clamp.
     - ``regulation`` and its tests (a slow creep from below, a level that never stood above, a short record)
   * - 27
     - The PTAT generator started with its start-up device disabled, and the startup figure read a stuck CGA loop as settled.
     - risks every strong-signal case
     - The bias testbench starts from the zero-current state with a slow ramp. The startup figure waits for the CGA replica to reach its reference within 1 mV, and a replica that never does fails the run.
     - ``bias`` with the planted fault ``ptat_startup_open``, ``startup`` and its tests
   * - 28
     - vga_range was max minus min over the sweep, so a chain that cut off at one end read 137 dB.
     - risks the gain-law model
     - The range is read between the clamps, and a point steeper than twice the mean law plus 1 dB refuses the run.
     - ``vga_range`` and its tests
   * - 29
     - zero_drift started 1 us into the zeros and averaged for 1 us, so 0.82 dB read 0.64 dB.
     - under-reports drift
     - The early and late levels come from the first and last three whole carrier periods of the run of zeros.
     - ``zero_drift`` and its tests
   * - 30
     - The peak detector's ringing figure was clipped at zero.
     - can pass a detector still rising
     - The figure is printed raw, so a vpk still rising at the end reads negative.
     - ``peak_ringing``
   * - 31
     - The latency test passed with the latency ignored, two posts had no tests, and a short record was judged as complete.
     - risks every post-processed figure
     - A 2.5 us latency case, tests for the startup and stability posts, and a check that every record reaches its deck's stop time.
     - ``tests/test_measure.py``, ``tests/test_post.py``
   * - 32
     - The review table said that reviewers worked by hand, and README figures named no run.
     - honest figures
     - The table is corrected, and each README figure names the run that made it.
     - this table and the README
   * - 33
     - numpy had no version floor, ibias's 1 Mohm went to ground in one testbench and to vdd in another, and the references stood at full value with vdd at 0.
     - risks bias and power figures
     - numpy 2.0 or later, ibias's 1 Mohm to ground everywhere, and references that ramp with the supply.
     - ``benches/fixture.spice``, ``benches/bias.sp``, ``.ci/setup``
   * - 34
     - With every corner running to the end, the CI time grows past 30 minutes.
     - risks the 30 minute aim
     - CPU seconds per testbench and corner are kept, and the runs are cut to what their figures need.
     - ``doc/cpu_time.rst``
   * - 35
     - One unit for both limits ties the attack window to the release window, so a spread of 2.1 would push the release out of its window.
     - blocks release, zero_drift or bits at a slow corner
     - N near 105, and the spread of k I_unit / (C1 + C2) over the corners and the gain positions at most 1.5, with the PTAT delta VGS at the control generator's inversion level.
     - ``limgm`` (att_db_per_us, rel_db_per_us, s_gain) at every corner
   * - 36
     - A shorter hold or slower charging turns the peak into an average.
     - blocks peak_error, risks mismatch
     - The rectifier steers seven current units, about six times the bleed, into a mirror on vpk, and five bleed units on the reference side cover the mean droop.
     - ``peak_error`` at every corner, ``mismatch``
   * - 37
     - The vcm rule checked the detector's tail but not LimGm's input device at vpk = vcm + 300 mV.
     - risks attack and bits at 50 mV at slow_cold
     - LimGm's input devices and tail are included in the 50 mV saturation margin at vpk of vcm, vset and vcm + 300 mV.
     - ``limgm`` (sat_margin_mv) at slow_cold, ``bits`` at 50 mV, the crossings
   * - 38
     - A hold-off tied to bias start-up ended before the detector settled, leaving the gain 2.3 dB under the clamp.
     - risks the idle-gain row, bits at 0.5 mV
     - The peak detector's timer (0.1 pF) starts once its bias node ns is up, which four diode units bring within the supply ramp, and ends 1.5 to 1.7 us after the ramp at the slow corners. The idle gain is judged against the clamp at every corner.
     - ``idle_gain`` at every corner, ``bits`` at 0.5 mV
   * - 39
     - Four corners of the first cut's testbenches with the agreement runs reach most of the CPU that 30 minutes on 8 cores give.
     - risks landing on a smaller machine
     - A budget of 10,000 CPU seconds for the whole ``.ci/run``, runs cut to what their figures need, and simulator options changed only where release and zero_drift move less than 2%.
     - ``doc/cpu_time.rst`` and the CI time; the run's CPU time is open in ``signoff/pending``
   * - 40
     - From power-up a 50 mV preamble ended 7.6 to 9.5 dB high at the slow corners, so leading zeros were lost.
     - blocks bits
     - Top-region sink in LimGm, peak detector bias up within the ramp, and an acquisition window after power-up in which an output 5 to 6 dB high adds one more I_att.
     - ``bits`` with 0x0A6B (``preamble_level``, ``zero_drift``), ``limgm_top_attack``
   * - 41
     - At ff, 105 C leakage on topo and from MNO exceeded I_rel, so LimGm had no release.
     - blocks regulation
     - MHV gated by the clip flag, pull-up on topq, and an off device pulling cr below sn.
     - ``limgm_release_hot``, ``regulation_hot``
   * - 42
     - The acquisition window ended only on its timer, so a rising step before then met twice I_att at fast_cold.
     - blocks rise_undershoot
     - A close sense on vpk and vset fills the window capacitor after acquisition.
     - ``rise_wake``, ``rise``
   * - 43
     - The window closed up to 2 us after the output came within 2 dB, so a step then met twice I_att.
     - blocks rise_undershoot
     - An armed fast close, a snap on the window capacitor, a smaller vpk device.
     - ``rise_early``, ``rise_wake``, ``rise``
   * - 44
     - LimGm's layout gave vpk 46 fF of wiring, so the drawn core's rising step dipped 1.37 to 1.39 dB at fast_cold.
     - blocks rise_undershoot
     - Every gate on vpk drawn in the input pair's row: 15 fF.
     - ``rise_wake`` (drawn core)
   * - 45
     - Wiring on the window sense's mirror nodes charged the window while the supply ramped, closing it early.
     - blocks zero_drift
     - The window's devices drawn in three rows of their own beside the input pair.
     - ``bits`` (drawn core)
