Design review of the receiver plan
==================================

The plan was reviewed before circuit work by reviewers who had not written it, working concrete cases through it. A second reading of the plan added cases 10 to 13, and the review of the first cut added cases 14 to 39. Each row gives the failing case, its severity, the fix now in the design, and the bench or run that covers it. Rows marked *corners* are covered only once the slow and fast corners close. Rows marked *model* wait for the receiver model, which is not built yet and stands in ``signoff/pending``.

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
     - Only bits and startup start from power-up. Regulation, rise and release start from the maximum-gain clamp that the operating point leaves, with no preset. CPU time per bench is kept in the CPU table.
     - ``doc/cpu_time.rst``
   * - 10
     - A noise shift of 1 to 2 dB at 0.5 mV keeps a fall from 5 to 0.5 mV out of the +/-1 dB band, while a noiseless fall figure passes.
     - risks fall settling
     - The fall figures must include the noise shift and the chain's noise bandwidth must be narrowed if the budget of shift plus static error exceeds 1 dB. Not built yet.
     - *model*, listed in ``signoff/pending``
   * - 11
     - A regulation run preset at the expected gain can only release upward by about 0.6 dB in 15 us, so a loop that truly settles 2.5 dB high passes.
     - risks regulation and agreement
     - Each run starts from the maximum-gain clamp, so the attack sets the final level. The measurement refuses a run whose level never stood 3 dB above its final value, or which still moves by more than 0.005 dB/us over its last 6 us.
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
