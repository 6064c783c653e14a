Design review
=============

The plan was reviewed against the requirements before any circuit was drawn. Each finding below was worked through by hand arithmetic and the kit's model files, and the fix went into the plan. A second reading added the cases R1 to R3, which were checked against the built circuit where it exists. The review of the first built circuit added L1 and L2, and the review of the revised noise budget added B5.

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
     - Not built yet. The undrawn core stands on the pending list until ``signoff run signoff/jiahold_core.toml`` shows drc, lvs and pex items.
   * - DR2
     - In hold, X and the CMFB node touch only capacitors and gates, so a plain operating point puts them where leakage balances and the loop and noise rows measure another circuit.
     - serious
     - The loop and noise benches run the switched circuit to steady state first, then hold X, the CMFB node and the bootstrapped gates at the transient's values through inductors (noiseless DC paths) for the operating point.
     - loop bench, which prints the held operating point beside the transient's values, with the project row ``loop_operating_point`` at 10 mV. The noise bench prints ``op_error_mv`` and ``hold_current_ua`` and gives no noise figure beyond 10 mV or 2 uA.
   * - DR3
     - With no differential feedback during track, the first stage rails on its own offset and the recovery costs about 10 ns of the hold phase at slow_hot.
     - serious
     - S5 shorts the first-stage outputs during track and opens with S4.
     - Project row ``settling_mismatch``, the settling figure of the offset runs over 30 mismatch samples at typ. The recorded worst-seed run at slow_hot is not made yet.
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
     - The refresh capacitor equals the sense capacitor, so an error halves every cycle, and transient benches record after 8 to 12 wake-up cycles.
     - Each transient bench prints ``cm_drift_mv``, the output common mode at its first recorded sample against its last one.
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
   * - B5
     - The noise bench referred the charge at X to the output with a fixed factor, which reads low once the input pair grows.
     - moderate
     - The factor is measured in the track operating point from an idle copy of jh_core and a differential current into X.
     - noise bench, which prints ``cs_pf``, ``cx_pf`` and ``sampled_factor``.
