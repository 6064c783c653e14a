Design review
=============

The plan was reviewed against the requirements before any circuit was drawn. Each finding below was worked through by hand arithmetic and the kit's model files, and the fix went into the plan. A second reading added the cases R1 to R3, which were checked against the built circuit where it exists. The review of the first built circuit added L1 to L6, and the review of the revised noise budget added B1 to B6. The cases M1 to M4 come from the model, the sequencer and the top in test mode, as they were built. The review of the whole built circuit after that added P1 to P13, each with a run on a scratch copy at one corner. P8 to P11 concern the test mode and its bench. The review of the repaired SHA and of its sign-off cost added Q1 to Q7, of which only Q6, on the sfdr bench, is built so far.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - The configuration of kind models runs no DRC, LVS or extraction, so a drawn core with a miswired unit capacitor would pass.
     - serious
     - The drawn core gets its own configuration of kind analog, and its layout and parasitics keys in the main one.
     - ``signoff run signoff/jiahold_core.toml``: drc and pex of the drawn core, and its lvs item, which stays pending because signoff cannot read the isolbox (tool: reason in signoff/pending). ``make layout-check`` matches Magic's extraction with netgen, leaving out only the isolbox class, and the planted fault ``core_cap_unrouted`` (one unit left off its plate route) must fail it.
   * - DR2
     - In hold, X and the CMFB node touch only capacitors and gates, so a plain operating point puts them where leakage balances and the loop and noise rows measure another circuit.
     - serious
     - The loop and noise benches run the switched circuit to steady state first, then hold X, the CMFB node and the bootstrapped gates at the transient's values through inductors (noiseless DC paths) for the operating point.
     - loop bench, which prints the held operating point beside the transient's values, with the project row ``loop_operating_point`` at 10 mV. The noise bench pins the amplifier's outputs, the top plates, VCMI and vbl as well, prints ``hold_current_ua``, the largest current that any holder must supply, and gives no noise figure beyond 2 uA (design notes, Noise deck at -40 C).
   * - DR3
     - With no differential feedback during track, the first stage rails on its own offset and the recovery costs about 10 ns of the hold phase at slow_hot.
     - serious
     - S5 shorts the first-stage outputs during track and opens with S4.
     - Project row ``settling_mismatch``, the settling figure of the offset runs over 30 mismatch samples at typ. ``make mismatch-slow-hot`` (outside CI) runs the same 30 samples at slow_hot, and gave 0.085 mV at worst (design notes, Mismatch at slow_hot).
   * - DR4
     - A model with switch nonlinearity as its only distortion reads about 100 dB SFDR, against the transistors' figure set by the amplifier.
     - serious
     - The model takes gain error, settling, slew rate, offset, the switch nonlinearity and an odd static nonlinearity fitted from a slow ramp, and compares SFDR with its noise off.
     - Not built yet. The model rows stand on the pending list.
   * - DR5
     - Feedthrough measured only in SHORT misses the POS and NEG states, where the coupled current also crosses the divider.
     - serious
     - The feedthrough bench runs SHORT, POS and NEG and prints the worst. Divider segments are 500 ohm.
     - feedthrough bench at every corner, printing each state.
   * - DR6
     - Divider end switches set the test levels at slow_cold and move fivefold over the corners.
     - moderate
     - No end switches. The divider is always connected.
     - jh_testin has none. The testmode bench (not built yet) and the power bench.
   * - DR7
     - A bootstrapped gate reaches about 2.1 V at fast_cold, over the kit's 1.6 V gate-bulk limit with the body at ground.
     - moderate
     - Every bootstrapped switch sits in an isolated p-well with its body tied to the input side while on.
     - Project rows ``boot_vgs``, ``boot_vgd``, ``boot_vds`` and ``boot_vgb`` from the stress bench at every corner, which steps the input by full scale every sample with a 20 ps time step. The SFDR record at a 1 ns step could not resolve the edge peaks.
   * - DR8
     - The switched-capacitor CMFB converges slowly after power-up, so a short run records during convergence.
     - moderate
     - The refresh capacitor equals the sense capacitor, so an error falls by about half every cycle (0.54 to 0.57 measured), and the transient benches record after 16 wake-up samples, 12 in the step bench (L4, B6).
     - Each transient bench prints ``cm_first_v`` at its first recorded sample and ``cm_drift_mv``, the spread of the common mode over its record. Project row ``cm_drift`` on the SFDR record.
   * - DR9
     - Small mV figures are refused by signoff as unit slips.
     - moderate
     - settling_error_mv and offset_mv are listed in ``as_printed`` (level_error_mv with the testmode bench).
     - step and offset benches at every corner.
   * - DR10
     - 2kT/Cs understates the sampled noise, which is 2kT/(beta Cs) at the output.
     - minor
     - The budget uses 2kT/(beta Cs).
     - noise bench, which prints ``sampled_uv_rms`` and ``hold_uv_rms`` beside the total.
   * - R1
     - S4 resets the output, so a step can act only through charge left on Cs by the previous sample. A settling figure taken against a stretched hold of the same sample cannot see it.
     - serious
     - The reference is a stretched hold of the fifth sample of the new input, and the figure is the first sample after the step, at 22 ns, against it.
     - step bench (settling_error_mv).
   * - R2
     - A 1 us supply ramp couples enough current through gate capacitance to start a bias whose start-up circuit does not work. On a slow board ramp such a bias stays at zero current.
     - serious
     - The start-up device pulls the PMOS gate line down whenever the NMOS gate line is at zero, independent of the ramp rate.
     - startup bench, which also runs a copy at the final supply from the zero-current state and reports the worse time.
   * - R3
     - The result of TEST_EN falling before the sequence ends was undefined, so a tester that pulses TEST_EN can hang or read wrong data.
     - moderate
     - The request is latched, the sequence always finishes, and TEST_DONE stays high until the next request or reset.
     - Not built yet. The sequencer stands on the pending list with this rule in its description.
   * - L1
     - The noise budget counted the first stage only. The noise bench gave 248.6 uV at typ and 264.8 uV at fast_cold at 125 C, with the second-stage loads, drivers and nulling resistors near 58% of the hold-phase noise power.
     - serious
     - Cc of 4 pF with the first stage doubled, the second stage at 1.5 mA a side with 2.7 pF at each output, and CMFB capacitors of 375 fF to keep its convergence.
     - noise bench at every process corner at 125 C. The attempts are in the design notes.
   * - L2
     - The noise bench printed no figure. ``noise`` had no AC value on its input source, ngspice reported a stale convergence message instead, and a plain operating point leaves the mode latches metastable at slow_hot, so a figure could come from another circuit without an error.
     - serious
     - The input source has an AC value. The clock phases, the mode latches, the bootstrap bottom plates and the nodes that float in each phase are held at the transient's levels, and the holders of driven gates are released. The loop bench pins the same phases, latches and bottom plates.
     - noise bench at every process corner at 125 C, which prints no noise figure when a free node lies more than 10 mV from the transient or a pinned holder carries more than 2 uA.
   * - L3
     - SFDR at slow_hot is set by a static third harmonic of the hold path (76.9 dB with the first amplifier, against 100.8 dB at typ), which grows fast with the swing and hardly changes with frequency.
     - moderate
     - The mechanism is the second stage's gain sagging at both peaks of the swing, where the output devices near the edge of saturation at 1.08 V, with less first-stage gain at slow_hot to suppress it. The second stage at 1.5 mA a side in wider devices raised the figure to 85.5 dB.
     - ``make distortion`` (outside CI), which prints the saturation margins and gm/gds of the amplifier devices at the held instants and the third harmonic at X and at the first-stage output. The SFDR row at every corner.
   * - L4
     - The output common mode still moved by 3.2 mV (slow_hot) and 3.3 mV (slow_cold) across the SFDR record, because the records started while the CMFB was converging.
     - moderate
     - 16 wake-up samples before the first recorded one (12 in the step bench, within 0.2 mV), after the convergence of 0.54 to 0.57 a sample was measured (design notes, Common mode at the start of a record).
     - Project row ``cm_drift`` on the SFDR record at every corner. The step and feedthrough benches print their own ``cm_drift_mv``.
   * - L5
     - The loop bench copies the wiring of jh_sha by hand, so a change to jh_sha that is not copied leaves the phase-margin rows measuring an older circuit.
     - moderate
     - The loop bench names its five breaks in a comment block, and ``tests/test_loop_copy.tcl`` compares every instance of jh_sha with the copy (cell, parameters, nets) and allows only those breaks. The bench cannot instantiate jh_sha, because its breaks split nets inside it. Since P5 the bench also carries a copy of jh_ota with three breaks, which the test compares with cells/jh_ota.spice in the same way.
     - ``make unit``, with its own failing cases in tests/cases/loop_copy (a net changed, an instance missing, a parameter changed, a break not made, garbled and missing files, and for the amplifier copy a size changed, a device missing, a break not made, the ports reordered and the copy not declared or absent).
   * - L6
     - The stress bench was 152 hand-written measure blocks, in which a node pair shared by several devices was measured once for each.
     - minor
     - A control loop over the boosted switches and the devices of jh_bootcore, measuring each distinct node pair once (95 pairs for S1 and S3, 537 for every bootstrapped switch since P4).
     - stress bench at every corner. At typ and fast_cold its first figures equal those of the hand-written deck to every printed digit.
   * - B1
     - Cc of 2 pF with gm1 near 2 mS could not bring the first stage's noise within its share of the budget.
     - serious
     - Cc of 4 pF with the input pair doubled (gm1 near 3.3 mS, tail 540 uA).
     - noise bench at every process corner at 125 C, and the loop bench for the phase margin.
   * - B2
     - The second stage has a noise floor above the loop's crossover that only more output capacitance and a lower excess-noise factor can lower.
     - serious
     - 2.7 pF at each output, the second stage at 1.5 mA a side with loads of the same current density, and Rz near 1/gm2.
     - noise bench at every process corner at 125 C.
   * - B3
     - Lowering the gm of the second-stage loads by making them longer trades noise for SFDR at slow_hot, where the load is left 0.26 V at the top of the swing.
     - serious
     - The loads were widened with their current (315 um by 0.2 um at 1.5 mA), so their gm/Id and saturation voltage stayed as they were.
     - SFDR at slow_hot, with the saturation margins of the output devices at the held instants in the design notes (Third harmonic at slow_hot).
   * - B4
     - A typical noise target of 185 uV leaves nothing for the capacitor corner, the fast corner and the extracted core.
     - serious
     - The amplifier was sized for at most 175 uV at typ, and the noise and loop benches run with the extracted core.
     - noise bench at every process corner at 125 C, with jh_core extracted.
   * - B5
     - The noise bench referred the charge at X to the output with a fixed factor, which reads low once the input pair grows.
     - moderate
     - The factor is measured in the track operating point from an idle copy of jh_core and a differential current into X.
     - noise bench, which prints ``cs_pf``, ``cx_pf`` and ``sampled_factor``.
   * - B6
     - The common-mode drift is set by the number of wake-up samples, not by the CMFB capacitor ratio.
     - moderate
     - 16 wake-up samples, chosen from the measured convergence, and the drift taken as the spread of the common mode over the record.
     - Project row ``cm_drift``, the same case as L4.
   * - M1
     - The model's hold path, fitted to held DC levels, gives 91.3 dB SFDR at slow_hot where the transistors give 85.4 dB, because the hold phase remembers the previous sample and the sampling error follows the input's slope.
     - serious
     - None yet. Two attempts (the whole input network in the switch fit, the DC levels in the tone's order) are recorded in the design notes (Model against the transistors).
     - model bench at every corner, row model_sfdr, pending.
   * - M2
     - A TEST_EN held high through RST_N started a test sequence after the reset, with no new request.
     - moderate
     - The synchroniser resets to the high level.
     - sequencer bench (reset case) and its reset test.
   * - M3
     - The tester's gain read against the nominal 500 mV span carries the drop of the references' source impedance, 1% with 10 ohm, and hides the SHA's own gain error of 0.04%.
     - moderate
     - The testmode bench and the datasheet take the span measured at the VREFP and VREFN pins. The level error row keeps the nominal levels, so the drop still counts against it.
     - testmode bench (``reference_span_mv``, ``tester_gain_error_pct``).
   * - M4
     - Two selections change at the same falling clock edge with no break before make from the sequencer (SEL_POS fell 70 ps before SEL_NEG rose at typ).
     - minor
     - None needed: jh_clkgen passes a selection to its tap switch only while the clock is high, through latches that are transparent while it is low, so both tap switches are open while the selection changes.
     - testmode bench, which checks that each read sample saw its own selection alone.
   * - P1
     - S5 at 2 um left 11.6 mV of a 0.5 V held sample at the end of track at slow_cold (7.2 mV at slow_hot), so the next hold did not start from zero.
     - serious
     - S5 is 8 um. The residue is 0.06 mV at worst (slow_hot).
     - memory bench at every corner, project rows ``track_residue`` (0.1 mV) and ``memory`` (20 uV). The memory that remains comes from the bootstrapped S2 (design notes, Memory through the bootstrapped S2).
   * - P2
     - S2 had 0.151 V of overdrive at slow_cold, because VCMI sits at 0.387 V, and its resistance followed the current Cs times the input slope. Samples at +-S and +-S/2 gave a cubic error of 34.5 uV at S.
     - serious
     - S2 is bootstrapped (P13).
     - slope bench at every corner, project row ``slope_cubic`` (10 uV). The cubic part is now 1.2 uV at worst.
   * - P3
     - The output common mode sat at VCM + cmc - vbl, 25 mV low at slow_cold, because the vbl diode ran at another current density and Vsd than the loads. The NMOS driver kept 10.5 mV of margin at full scale at slow_hot.
     - serious
     - A copy of one output branch at 2/15 of its current, held at VCM by a servo, gives vbl. The drivers are 75 um, and the NMOS cascode bias is lower to give the first stage's cascodes room.
     - loop bench, project rows ``output_common_mode`` (10 mV) and ``reference_servo_margin``. ``make distortion`` prints the margins, 49 mV for the driver at full scale at slow_hot (design notes, Driver and cascode headroom at slow_hot).
   * - P4
     - The stress rows covered S1 and S3 only. S4 and S5 reached 1.435 V of Vgs and Vgb at fast_cold.
     - moderate
     - The stress bench covers every bootstrapped switch (S1, S2, S3, S4, S5, the CMFB switches and the six test taps), with a few samples of each test selection after the normal ones.
     - stress bench at every corner, rows ``boot_vgs``, ``boot_vgd``, ``boot_vds`` and ``boot_vgb``.
   * - P5
     - The first stage's own common-mode loop had no bench, and the differential margin was taken at zero output only.
     - serious
     - The loop bench breaks the first-stage common-mode loop and the reference servo as well, and takes the differential margin at zero and at +-0.5 V held output.
     - loop bench, the locked row ``phase_margin`` on the worst of the three points, and project rows ``first_stage_cm_margin`` and ``reference_servo_margin`` (45 degrees).
   * - P6
     - The model's noise was typed in from the noise bench's fast_cold figure, so the stretch SNDR read the same at every corner.
     - serious
     - The model bench runs its own .noise of the SHA at its corner.
     - model bench at every corner.
   * - P7
     - The model's static fit used DC levels in one order and its switch fit the comparison tone, so it could see neither the memory nor the slope at the sampling edge.
     - serious
     - The model is fitted on a whole-SHA deck of pseudo-random levels and slopes, on level, previous samples, step and slope together.
     - model bench, row ``model_sfdr``, and the fit tests in ``tests/test_model_fit.tcl``.
   * - P8
     - The testmode bench cannot see a top that stays in test mode, and never shows the return to normal operation.
     - serious
     - The bench times all nine edges of the sequence (TM, SEL_SHORT, SEL_POS and SEL_NEG on and off, TEST_DONE), each within half a period of the clock fall that makes it, and an edge that is not found fails. The clock runs four samples past TEST_DONE, and each of those held samples must follow the input at its own sampling instant within 20 mV before a level figure is printed.
     - testmode bench at every corner (``edges_on_time``, ``follow_error_mv``), row ``test_sequence``.
   * - P9
     - The datasheet divides the tester's gain by the nominal 500 mV, which reads about -1% at typ, while the bench divides by the span at the pins.
     - serious
     - The datasheet's procedure takes the span at the VREFP and VREFN pins and the mean of the last four samples of each step, and the bench computes the tester's offset and gain with exactly those samples and that span.
     - testmode bench (``tester_offset_mv``, ``tester_gain_error_pct``), set beside the step bench at each corner in the README.
   * - P10
     - A rise of TEST_EN in the first clock after RST_N is released starts no sequence, while the datasheet promises a start after any rise.
     - moderate
     - The policy stays: a request is a rise of TEST_EN after a rising clock edge has sampled it low since the release. The datasheet's procedure and the plan state that rule.
     - sequencer bench, case (f) (a rise at the release starts nothing) and case (g) (a rise one clock after the release starts a sequence two falls later).
   * - P11
     - The reset test counts an unknown request as none, so a synchroniser without reset passes it.
     - moderate
     - The reset test drives TEST_EN to known levels from the release on, runs on the routed netlist with the kit's Verilog cells as well as on the RTL, and has a run whose clock stays high through the reset and starts with a falling edge. The RTL still takes an unknown request as none, and the gate-level run sees it.
     - sequencer bench (``unknown_outputs``, the sum of both runs), and the planted fault ``sequencer_reset_unset_last`` (415 unknown outputs on the routed netlist).
   * - P12
     - The model waits HOLD_DELAY - SAMPLE_DELAY, which turns negative when the fitted HOLD_DELAY is below 0.2 ns.
     - minor
     - The fit refuses a HOLD_DELAY below SAMPLE_DELAY.
     - fit test in ``tests/test_model_fit.tcl``.
   * - P13
     - The third harmonic at slow_cold (84.0 dB SFDR) came from S2's on-resistance carrying the input slope as it opens, not from the hold phase's tail, the memory, the source, the well or the layout.
     - serious
     - S2p, S2n and the equalising switch are bootstrapped, with their wells charged from VCMI, because a follower on the floating X leaks in hold.
     - sfdr row at every corner, the slope bench, and the runs in the design notes (Third harmonic at the slow corners).
   * - Q6
     - Once the model runs in the sfdr bench, a fit refusal, a failed operating point of its noise deck or an Icarus error would void the sfdr and cm_drift rows with the model's.
     - serious
     - scripts/sfdr_bench.tcl prints the record's figures first and fails only when the record fails. A model-side failure leaves out only the model's figures, with its reason on stderr.
     - ``tests/test_model_fit.tcl`` (a stand-in ngspice with six failures, three of each kind), and a scratch ``signoff sim`` of the sfdr bench at typ with the noise deck's figure removed: sfdr 105.19 dB and cm_drift 0.556 mV judged, both model rows not measured, with the reason (design notes, One SFDR record for the transistors and the model).
