Design review
=============

The plan was reviewed before design by reading and hand calculation. Each finding below was worked through a concrete case; the fix is in the circuit and the last column names the bench figure or test that shows it. Two further cases came from a second reading of the plan (S1, S2), and T1 to T5 from a second review after the first circuit. U1 to U8 came from a third review, of the signed-off circuit, and W1 from a fourth, of the drawn macro at a fast, cold corner that the first four corners left out.

.. list-table::
   :header-rows: 1
   :widths: 6 30 9 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Upper clamp gate tied to VX: at 1.33 A the upper device works as a source follower and sees 3.7 to 4.2 V
     - serious
     - GHI has its own upper-domain driver (ontime XP3), resting at VX and pulled to VDDIO during the on-time
     - hbm2k.max_stress_v (row hbm_2kv_stress), kick.max_stress_v (row kick_stress)
   * - R2
     - Upper clamp device in the substrate leaks hundreds of times less than the lower one, so VMID sags on a steady 3.6 V rail
     - serious
     - Upper device body at VMID (isolated p-well); a 300 kOhm keeper from VX only trims mismatch
     - steady.max_stress_v (rows steady_stress, steady_stress_mismatch), static.idd_ua
   * - R3
     - VX decoupling of five times one gate lets VX droop to 0.38 of the rail in a zap
     - serious
     - About 100 pF a side of equal accumulation-mode pfet capacitors
     - hbm2k.vx_ratio_min and vx_ratio_max (0.48 to 0.51 over corners above a 2.5 V rail, down to 0.474 in the zap's tail at four corners and 0.459 at ff_cold, on the pending list as vx_zap_budget)
   * - R4
     - Turn-on budget of 4 ns from the 2 V crossing allows a 6 V rail
     - serious
     - DET enters the first gate directly, so the turn-on skips C2; low-threshold devices in the chains; in a zap node Z lags VX, so the lower chain fires early
     - hbm2k.peak_rail_v (row hbm_2kv_peak_rail), hbm2k.turn_on_ns printed
   * - R5
     - C2 from TSET to VSS starts the timer in its fired state, and a 1 us hot plug conducts about 1 A
     - serious
     - R2 and C2 both hang from VDDIO, so TSET rests at the rail and starts there
     - hotplug.peak_clamp_ma (rows hot_plug, hot_plug_mismatch), startup.late_clamp_ma
   * - R6
     - A clamp that turns off in under 2 ns rings the bench supply by 1.4 V and fires again
     - serious
     - Both gates release through resistors of their own (about 110 and 135 kOhm of res_high_po into each gate's capacitance), so they fall over 115 to 220 ns at every corner; the rest holds take over only once the gates are down (replaced the weak pull-downs of the first circuit, see W1)
     - ramp100.retriggers (row fast_ramp_retriggers), ramp100.late_clamp_ma (row fast_ramp_release), kick.retriggers (row kick_retriggers), kick.glow_fall_ns and ghi_fall_ns
   * - R7
     - A cross-coupled up-shifter with VCCD off can power up in the kick state and hold the clamp on
     - serious
     - Single-ended up-shifter whose rest state is set from VX and needs no core supply
     - hotplug and ramp100 and startup with VCCD at 0; hotplug.core_sequence_clamp_ma (row core_sequence)
   * - R8
     - A model fitted from the powered edge and one current misses the peak rail by tens of percent
     - moderate
     - Replaced by the fix of T5: the two-point clamp comes from clamp_stack with driven gates and the turn-on delay from a fast unpowered edge on the trigger core, not from the HBM run
     - model.peak_rail_error_pct (row model_agreement), 1.0 to 6.2% extracted
   * - R9
     - The kit's nfet models carry no gate leakage, so static current cannot show MOS-capacitor leakage
     - moderate
     - The datasheet gives a hand estimate and says so: about 24,000 um2 of gate oxide at 1.65 V, 2 to 24 nA
     - doc/datasheet.md, section Estimated, not simulated (no simulation covers it)
   * - S1
     - TEST_KICK stuck high (a flop that powers up at 1 with no clock) holds DET at VX and the clamp on at over 1 A
     - serious
     - One-shot in the test port ends the injection after about 70 ns however long TEST_KICK stays high, and the logic's kick flop resets asynchronously, so rst_n alone holds the kick off with no clock
     - kick.held_late_clamp_ma (row kick_held_release), 0.028 mA at tt and at most 0.062 mA over corners (extracted); selftest_reset.unknown_outputs (row logic_reset) with reset taken while the clock is stopped
   * - S2
     - Self-tests repeated every 5 us at ss_cold and 3.6 V pump VX, because each firing leaves charge on VX that the weak cold ladder returns slowly
     - serious
     - The kick interval is 300 us, which the self-test logic enforces with a hold-off of 15,000 cycles; each kick leaves VX about 50 mV low, and ten kicks at that interval settle 60 mV low at ss_cold
     - repeat_kick.max_stress_v (row repeat_kick_stress, 1.95 to 1.98 V extracted) and repeat_kick.vx_drift_v printed; the hold-off case of selftest_bench (row logic_bench)
   * - T1
     - Gate skew budgeted as a delay: 2 ns at turn-on put 2.8 V on the lower device, and a 0.15 us release skew put 2.74 V on the upper one in a powered kick
     - serious
     - Both gate drivers switch from one edge: ZC drives the GLOW driver and kicks the GHI driver's input through a 2 pF capacitor, and the GHI pull-up is 15% stronger to make up for C3's division and for VMID pulling the upper gate back; a 20 pF capacitor from VMID to VX and a VMID-gated pull-down on GHI take up what is left. Since the rest holds, a 3 pF capacitor from GHI to GLOW carries each edge across as well, and once GHI is up a strong hold gated by GHI and ON keeps PG at VX, so that XP3's drive falls with XPL3's as the rail dips at turn-on. The budget of 0.1 V on \|VMID - VX\| is not met (0.115 to 0.161 V, extracted) after three recorded attempts. A 100 mV rail step during a firing moves VMID - VX by at most 3.7 mV, with no ringing
     - kick.max_stress_v (rows kick_stress, 1.62 to 1.97 V, and kick_stress_mismatch, 1.82 V, extracted), repeat_kick.max_stress_v (row repeat_kick_stress), kick.vmid_offset_v printed (gate_tracking_budget on the pending list), vmid_step figures printed
   * - T2
     - A 3.6 V kick droops the rail by about 0.33 V, so VX cannot stay within 0.1 V of its steady value
     - serious
     - VX is judged against VDDIO/2 during the firing; the timer's release edge is snapped so that the gates after it do not shoot current into VX
     - kick.vx_split_v printed (0.06 to 0.09 V, extracted); kick.vx_return_v printed, the shift a firing leaves on VX once the rail has settled (up to 47 mV at ss_cold, against the budget's 20 mV)
   * - T3
     - The core's schematic held an ideal 5 fF wire estimate, which fails LVS, and the whole-clamp benches might simulate another netlist than the one LVS matched
     - serious
     - No ideal element in the core's schematic; the whole-clamp configuration lists the core with its layout, so kind models extracts it as the core's own configuration does (shown on the ontime bench at tt, where the on-time moved from 1.46 to 1.68 us with the extracted core)
     - lvs and pex of signoff/trigger_core.toml; every whole-clamp row, run on the extracted core
   * - T4
     - A VX tap in the substrate or an other-potential n-well touching the deep n-well shorts nets in extraction, and Magic extracts no p-well to deep n-well junction
     - serious
     - Every substrate tap and ring on VSS; VX-bodied nfets in one isolated p-well with their VX taps inside; other n-wells kept apart from the deep n-well; the isolated well's two junctions added as kit diodes in the level above
     - lvs of signoff/trigger_core.toml and its planted fault (a short deep n-well, caught by lvs); rows static_current and steady_stress on the extracted core
   * - T5
     - Self-test compared with the wrong on-time, no guard band, and a model fitted from the run that judges it
     - serious
     - The model bench fits V0 and R from clamp_stack with driven gates at 0.6 and 1.2 A, the turn-on delay from a 5 ns unpowered edge on the trigger core, the on-time from the ontime bench, the kick's delay and width from the kick bench and the leakage from the static bench, and compares the count times 20 ns with ontime.on_time_us at the same corner. The window is 55 to 148 counts: 1 to 3 us through the kick offsets of -13 to +74 ns, with one count of guard
     - model.count_error_pct (row selftest_count), model.peak_rail_error_pct (row model_agreement), and selftest_bench.failures (row logic_bench) with parts that count exactly 54, 55, 148 and 149
   * - U1
     - A PG restore that waits for GHI to fall never starts after a firing that began during a ramp: C3 holds about 1.1 V instead of 1.8 V, ZC lifts PG only part way, XP3 out-pulls XN3 and GHI stays near the rail
     - serious
     - PG is restored by two low-threshold pfets in series, gated by ON, which is off from the start of a firing, and by U, ZB shifted up to the upper domain, which stays off until ZB has fallen at the release. Neither waits for GHI. They are 16/0.35 um, enough to follow a 100 ns power-up through C3. While the clamp fires PG is held at VX by a weak ON-gated nfet instead of by the charge on C3
     - ramp100.max_stress_v (row fast_ramp_stress); ramp100.release_ghi_offset_v and release_vx_split_v printed, GHI - VX and VX - VDDIO/2 1 us after the release; the planted fault that gates the restore by ONB (caught by hotplug_stress)
   * - U2
     - The gate coupling capacitor injects 5 to 7 uA into GLOW while the rail ramps, and a resistor hold strong enough to sink it drains VX for the whole on-time
     - serious
     - The holds are the gate drivers' own pull-downs, XN3 gated by PG and XNL3 gated by ZC, made low-threshold so that they conduct from about a 1 V rail. Both are off while the clamp fires, so nothing holds a gate against VX during a firing. The 3 pF MIM capacitor from GHI to GLOW sits in the clamp stack
     - hotplug.peak_clamp_ma (row hot_plug), hotplug.max_stress_v (rows hotplug_stress and hotplug_stress_mismatch), hotplug.rest_glow_v printed, kick.vx_split_v printed
   * - U3
     - A rest window of 0.3 V on VMID and GHI still allows 2.0 to 2.18 V across a clamp device at 3.6 V
     - serious
     - The window at a 3.6 V rail is 0.1 V on \|VMID - VX\| and GHI no lower than VX - 0.1 V. The hot-plug, start-up and slow-ramp benches print the largest excursions over the whole ramp (rest_vmid_v, rest_ghi_v, rest_glow_v); below about a 1.3 V rail they exceed 0.1 V at the hot corners, which the stress rows show to be harmless
     - hotplug.max_stress_v, startup.max_stress_v and slowramp.max_stress_v (rows hotplug_stress, startup_stress and slow_ramp_stress) at 3.6 V
   * - U4
     - A diode pair inside 200 fF cannot meet the pad budgets: the kit's diode cards carry almost no series resistance, so the spreading resistance sets the one-diode drop, and sizing from a failure current alone gives 9 to 24 Ohm
     - serious
     - The pair is sized on paper from the drop at 1.33 A (`make pad-sizing`): 400 um of up-diode and 1,160 um of down-diode edge at the 0.27 um tap gap, 0.91 and 1.02 Ohm of estimated spreading resistance, which spice/pad.spice adds in the pad benches as labelled estimates. The locked 500 fF holds with 367 to 433 fF extracted, and the 250 fF design target is missed, since the junctions alone are 180 to 246 fF
     - pad_hbm.ps_peak_v, ns_peak_v, pd_peak_v and nd_peak_v (rows pad_ps_peak, pad_ns_peak, pad_pd_peak and pad_nd_peak, every corner) and pad_cap.pad_ff (row pad_capacitance of signoff/pad_diodes.toml, extracted)
   * - U5
     - The drawn clamp array, about 1,380 MOS against 161, in every whole-clamp bench would take CI past 30 minutes
     - serious
     - The whole-clamp configuration takes the array through signoff's `extracted` key as Magic's netlist with each device's parallel fingers merged into the schematic's instance (`make extracted`, bolsterclamp/merge.py, which lists what it merged). On hbm2k at tt the merged netlist gives 3.26637 V and 2.10301 V against 3.26639 V and 2.10299 V finger by finger, in 24 s instead of 169 s. The array's own configuration and the macro's row simulate Magic's netlist as it is
     - CI's wall time, given with each closing note; the clamp_on row of signoff/clamp_stack.toml and the macro's row on the unmerged netlists
   * - U6
     - The isolated wells' junctions have no home in the drawn leaves and the macro, since Magic does not extract them
     - moderate
     - No drawn block's schematic holds a junction. For the whole-clamp configuration spice/bolsterclamp.spice, the level above, adds all eight (core, test port, clamp stack) with the drawn wells' areas, the test port's QK well by the hierarchical name XPORT.QK. The macro's flat extraction names its nets after the schematic, so the macro's own bench adds them by name on the flattened nets (xdut.vx, xdut.vmid, xdut.xport_qk). The pad pair has no isolated well, and its n-well to substrate junction is left out of both its netlists, as the core's n-wells are
     - lvs of every drawn block and of the macro; static_current and steady_stress on the extracted blocks; macro_hbm_2kv_peak_rail with the junctions in its bench
   * - U7
     - The test port's locked 200 ns is looser than the self-test window, since a 200 ns injection adds about 110 ns of kick offset
     - moderate
     - The drawn port ends the injection after 98.8 to 99.6 ns (port_kick), and the whole sign-off run's kick offsets are +9 to +21 ns. The window of 55 to 148 counts was set for -13 to +74 ns and still fails every part outside 1 to 3 us, so rtl/selftest.sv is unchanged (design description, Self-test logic)
     - port_kick.inject_ns (row kick_injection_width of signoff/test_port.toml); model.count_error_pct (row selftest_count)
   * - U8
     - The CDM stimulus was undefined, and rise and width alone leave the peak current anywhere from 1.7 to 50 A at 500 V
     - moderate
     - The CDM benches state their source: 4 pF of package to the field plate, 150 Ohm and 50 nH to the pogo pin, derived from the rise (250 to 400 ps) and width (1 ns) of the plug-and-play thesis, table 4.1, since neither reference gives R, L or C. It gives 1.05 A at 250 V and 2.10 A at 500 V into a short (299 ps rise, 1.00 ns wide). The die carries only its own 17 to 23 pF between VDDIO and VSS
     - `make cdm` and doc/cdm.md, outside sign-off (no row of the specification covers CDM); the source's rise, width and peak are printed by its cdm_source bench
   * - W1
     - At ff, 3.6 V and -40 C the low-threshold pull-downs that were both the rest holds and the release dropped both gates in about 13 ns. The supply's 2 nH rang the rail from 3.13 to 3.89 V and the upper device saw 2.08 V in a kick, ten kicks and a 100 ns power-up, with VMID left 0.12 V below VX for about 6 us
     - serious
     - A fifth sign-off corner, ff_cold, in every configuration. The release is a path of its own (a resistor and a switch on each gate), the rest holds are enabled by two small latches that the firing decision sets and that reset once each gate is down, and an equalizer from VMID to VX, gated by the upper latch, is on at rest and off from GHI's rise until GHI is down. Described in the design description's on-time stage and rest state, with what failed on the way in the design notes
     - kick.glow_fall_ns, ghi_fall_ns, release_overshoot_v and release_vmid_v (rows kick_release_glow_fall, kick_release_ghi_fall, kick_release_overshoot, kick_release_mid_node); the stress rows at five corners; clamp_trigger_stress_v (rows kick_margin, kick_margin_mismatch, repeat_kick_margin, fast_ramp_margin); the planted fault circuit_equalizer_opposite_phase
   * - W2
     - VDDIO falling to 0 V with VCCD on: GLOW floats below VSS and the sense inverter sees 2.23 V (ff_cold)
     - serious
     - A rail-down hold from VCCD ties GLOW to VSS once VX falls below about 0.6 V
     - powerdown.max_stress_v (row powerdown_stress)
