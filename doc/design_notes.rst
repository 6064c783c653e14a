Design notes
============

Each entry is a failure met while the first cut was built, with its cause and the fix. Figures come from the schematic at the typical corner unless a corner is named.

First-stage gain below target
-----------------------------

The folded-cascode first stage gave 42 dB instead of the 50 dB or more that we planned for, and the amplifier reached 62.6 dB in the hold loop.

- Cause: the NMOS fold sink sat 25 mV above its saturation voltage and the 0.25 um cascode had an intrinsic gain near 15, so the bottom side limited the output resistance to about 70 kohm.
- Fix: the cascode bias was set to 0.70 V, which leaves 0.30 V across the sink. The cascodes went to 0.5 um (NMOS) and 0.4 um (PMOS), and the output drivers to 0.5 um, which raises the first-stage level to 0.56 V and gives the cascode room. The loop gain is now 65 dB in the loop bench. Longer cascodes gained little, because the PSP cascode stays near an intrinsic gain of 18 at these currents.

Output common mode 100 mV high
------------------------------

The held output common mode settled at 0.70 V instead of 0.60 V, and the amplifier input common mode followed it up by the same amount.

- Cause: a bootstrapped switch charges its bottom plate and isolated p-well from its input terminal at every turn-on and dumps that charge to ground at turn-off. On the CMFB share switch whose input is the control node, this removes about 17 fF times 0.66 V from a node that holds only 250 fF of sense capacitance, every cycle. The CMFB settles where its refresh charge cancels that loss.
- Fix: the switch cell was split into jh_bootcore, whose bottom-plate followers take their charge from two separate pins, and the jh_bootsw wrapper, which ties them to its own terminals. The two CMFB switches onto the control node feed their followers from vbl, a driven node at the same level. The output common mode at typ moved from 0.706 V to 0.613 V in the step bench. The remaining 13 mV comes from the channel charge of the same switches and is left for now.

Whole-circuit operating point
-----------------------------

The operating point of the whole SHA converges only by source stepping, and ngspice falls back to a transient operating point in the benches.

- Cause: X, the CMFB control node and the bootstrapped gates touch only capacitors and gates, and the clock generator holds a sense loop.
- Fix: every transient bench starts from the zero state (``uic``), and records after the wake-up cycles. The start-up bench shows that the bias leaves the zero state on its own. The loop and noise benches pin the floating nodes through inductors for their own operating point (DR2), and the loop bench switches ngspice to KLU for that operating point, which otherwise fails at slow_cold and fast_cold.

Timestep too small in the isolbox diodes
----------------------------------------

Some runs stopped with 'Timestep too small' in the p-well diodes of the kit's isolbox under a bootstrapped switch. With ``trtol=20`` in the first whole run, one SFDR run (slow_hot, 2.4 us in) and one feedthrough run (typ, 1.7 us in) stopped mid-record, and 3 of the 30 mismatch samples stopped at the first turn-on, 6.2 ns in. With the supplies stepped at time zero, the loop bench stopped the same way at 7 ns at fast_cold.

- Cause: not traced to the device. The isolbox diode models put 500 kohm in series with a junction that has no capacitance of its own, and the zero state leaves the bootstrap capacitors uncharged at the first edge.
- Fix: ``trtol`` is back at its default, which ran the failing mismatch sample past its first edge, and the supplies rise in 4 ns from zero, before the first clock edge at 5 ns, which ran the loop bench at fast_cold.

Timestep too small at the fast_cold clock edge
----------------------------------------------

After the amplifier was resized for noise, the fast_cold SFDR run stopped with 'Timestep too small' at 1.555 us, at a rising clock edge. ngspice named the isolbox diode under the positive S1, whose nodes were quiet at that instant with S1 still open.

- Cause: not traced inside the model. The kit's isolbox diodes have series resistance and no capacitance of their own, so each has an internal node that touches no capacitor, and the failure comes at a breakpoint, where ngspice cuts the step. That node is the likely reason.
- Fix: ``cshunt=1e-18`` in the configuration's options puts 1 aF from every node to ground, far below any real node capacitance here. The same fast_cold run then finished, with 105.0 dB (106.1 dB with 10 aF).

Simulation time
---------------

A transient of the whole SHA took 160 s of CPU time for each microsecond at ``reltol=1e-4`` with a 0.1 ns maximum step, so the SFDR record would have taken 9 minutes.

- Cause: most of the time goes into the PSP model loads of about 560 devices, and the default maximum step followed the 0.1 ns print step.
- Fix: the benches print at 1 ns and the configuration uses ``reltol=1e-3``. At typ and ``reltol=1e-3`` the SFDR moved from 96.4 dB to 100.6 dB and the SNDR from 95.2 dB to 89.2 dB against ``reltol=1e-4``, both far above the 66 dB row, and the settling and gain figures moved by less than 2 uV and 0.001 %. The SFDR run then takes 4 min 12 s on an idle machine, over the 3 min aim. ``trtol=20`` brought it to about 3 min with SFDR 100.4 dB and SNDR 90.5 dB, but it brought on the isolbox failures above, so it was dropped. ``method=trap`` was faster still (2 min 34 s) but left a numerical floor near -80 dBc. Three further settings were tried on the same deck. KLU took 4 min 26 s at typ while other runs shared the machine, no faster than Sparse. ``chgtol=1e-13`` cut the Newton iterations of the first 600 ns by a third (8470 against 12810) and gave 103.7 dB at typ in 3 min 23 s on a loaded machine, but the slow_hot run stopped with 'Timestep too small' in the isolbox diode of the positive S1 at 1.381 us, 0.9 ns after the falling clock edge, and again with ``itl4=50``, ``rshunt=1e12`` or ``gmin=1e-11`` added. A 5 ns maximum step, ``itl4=30``, ``vntol=1e-5`` and ``rshunt=1e12`` alone saved at most 5% of the iterations. ``itl4=30`` left the 727 rejected time points (23%) unchanged, so they are rejected for truncation error rather than for Newton failures. The SFDR run therefore stays over the 3 min aim, at the default tolerances.

Bootstrapped device stress at a coarse time step
------------------------------------------------

The worst terminal voltages of the S1 and S3 devices, first taken from the SFDR record, read between 1.25 V and 1.48 V at typ depending on the transient tolerances, against the 1.5 V limit. A cell-level run of jh_bootsw with a 5 ps step gave 1.40 V.

- Cause: the peaks last about 100 ps at the edges of the bootstrap drivers, and a 1 ns print step with ``reltol=1e-3`` either misses them or overshoots them.
- Fix: a separate stress bench runs ten samples of alternating full-scale input with a 10 ps maximum step, and the project rows on Vgs, Vgd, Vds and Vgb take their figures from it. The SFDR bench no longer carries them.

Noise analysis does not start
-----------------------------

The noise bench reached the held operating points within 0.25 mV of the transient, but ngspice's ``noise`` then stopped with 'Too many iterations without convergence', and the row had no figure.

- Cause: ``noise`` refuses an input source with no AC value, and the warning just above the error says so ('Noise input source vin has no AC value'). ngspice 45 keeps the message of a first Newton pass of the earlier ``op``, which converged only after stepping, and prints it for this unrelated error.
- Fix: the common-mode input source has ``ac 1``. The noise runs then give 248.6 uV at typ, 235.6 uV at slow_hot and 264.8 uV at fast_cold, all at 125 C (``signoff sim signoff/jiahold.toml noise --corner CORNER --at temp=125``, schematic). The row is now measured, and missed. The sampled part is 89 to 94 uV, and the hold-phase part, 218 to 247 uV, is far above the 147 uV of the budget, whose first version left out the second stage. The amplifier was then resized for noise (Noise above the row).
- Integration limit: the bench integrates from 1 kHz to 100 GHz at every corner. At typ and 125 C the output spectral density is still falling at 100 GHz (0.08 nV/rtHz against 0.24 to 0.34 nV/rtHz at 10 GHz), and the band above 10 GHz raises the sampled part from about 82 to 91 uV and the hold-phase part from about 227 to 231 uV. The limit stays fixed, and it is not a design lever.

Held operating point of the noise bench
---------------------------------------

Once ``noise`` ran, its operating points needed the same care as the loop bench's.

- With the clock phases and the mode latches left free at slow_hot, the hold-phase operating point lay 111 mV from the transient at a free node, and one holder carried 486 uA. The bench printed no noise figure, as it must. The mode latches (sg13g2_dlhq, opaque while the clock is high) sit at their metastable point in a plain operating point. Fix: the four latch storage nodes and the seven clock phases are pinned in both phases.
- With every holder pinned in both phases, the hold-phase operating point at typ and 125 C put the bottom plate of S4's bootstrap capacitor at -0.85 V and both outputs 216 mV low, with 87 uA in the holder of S4's gate. S4 is off in hold and its gate is driven low, so a holder there only gives the solver another way to reach a wrong state. Fix: each holder has a noiseless series resistor, and each phase releases the holders of the nodes that it drives (1e15 ohm). Only the nodes that float in that phase, the clock phases and the latches stay pinned.
- After the amplifier was resized (next entry), the track-phase operating point at fast_cold and 125 C put the same bottom plate of S4, now on, at -0.84 V with both outputs 440 mV low, and the hold-phase point at slow_hot did it again with S4 off (outputs 15 mV off). The isolbox edge diode under that plate reported -2.2e4 A, so this is a spurious root of the kit's diode model and not a circuit state. Fix: the bottom plates of the fourteen switches of the signal path and the CMFB are pinned in both phases, at the transient's levels, where they are either driven or follow a terminal.
- The loop bench holds its operating point the same way. With ``cshunt`` added to the options (Timestep too small at the fast_cold clock edge), its fast_cold operating point lay 119 mV from the transient although the operating point has no capacitors in it, so the spurious roots are reached by small changes of the solver's path. The loop bench now pins the same bottom plates, clock phases and mode latches, and every corner lies within 0.003 mV.
- The bench compares eight free nodes (the outputs, the first-stage outputs, A, VCMI and vbl) with the transient, and prints the noise figures only when all lie within 10 mV and no pinned holder carries more than 2 uA. In the CI run behind the README the worst was 0.020 mV and 0.036 uA at typ, 0.073 mV and 0.005 uA at slow_hot, and 0.016 mV and 0.10 uA at fast_cold, all at 125 C.

Noise above the row
-------------------

With the first amplifier the noise row was missed at every process corner, with 248.6 uV at typ and 264.8 uV at fast_cold (125 C). The .noise spectra of each device at typ put 36% of the hold-phase noise power in the second-stage PMOS loads, 16% in the input pair, 12% in the fold current sources, 11% in the nulling resistors, 11% in the output drivers and 9% in the fold sinks. The drivers ran at a gm/Id near 5, so the loads' gm was twice theirs. The sampled part was 91 uV, of which the equalising S2 gave 37% and the 50 ohm source resistors 21%.

- Cause: the first noise budget counted the first stage only. The second stage's noise lies above the loop's crossover, so it falls only with more capacitance at the outputs, and the first stage's falls with Cc and gm1 raised together.
- Attempt 1: Cc raised from 2 to 4 pF with the first stage doubled (tail 540 uA, pair 160 um, fold sources 270 uA, sinks 80 um by 1 um), the second stage at about 1 mA a side (drivers 40 um, loads 210 um), 1.35 pF at each output and a 200 ohm nulling resistor. Noise 186.3 uV at typ, 177.4 uV at slow_hot and 200.04 uV at fast_cold, which misses the row. Phase margin 75.2 deg at fast_cold, SFDR 86.2 dB and settling error 0.032 mV at slow_hot, power 4.80 mW.
- Attempt 2: attempt 1 with Cc returned through the NMOS cascodes and no nulling resistor. The phase margin rose to 80.9 deg at fast_cold, but the hold-phase part rose to 378 uV at typ (388.1 uV in all). Dropped.
- Attempt 3: attempt 1 with the second stage at 1.5 mA a side (drivers 60 um, loads 315 um), 2.7 pF at each output and Rz near 1/gm2 (135 ohm). Noise 175.5, 159.8 and 187.5 uV, but the 4 um diode of the first-stage common-mode loop needed 1.05 V at the larger replica current, the replicas fell into triode and the drivers ran at 3.2 mA. Power rose to 7.76 mW, and slow_hot lost its swing (SFDR 53.0 dB, settling error 7.5 mV, gain error 6.6%).
- Attempt 4: attempt 3 with 1/50 replicas and an 8 um diode, so the loop carries 60 uA. Noise 172.8 uV at typ and 185.9 uV at fast_cold, power 5.75 mW, phase margin 72.3 deg at fast_cold. The output common mode now drifted by 16.7 mV over the slow_hot SFDR record, because the wider loads put more gate-drain capacitance beside the 125 fF sense capacitors, and the slow_hot noise run printed no figure (previous entry).
- Attempt 5: attempt 4 with the four CMFB capacitors at 375 fF. The drift over the slow_hot SFDR record fell to 2.5 mV. Noise 170.2 uV at typ, 161.5 uV at slow_hot and 183.2 uV at fast_cold, all met. The sampled part is 85 to 91 uV and the hold-phase part 137 to 159 uV.
- The bench first referred the charge at X to the output with a fixed factor of 1.175, which assumed 0.35 pF of amplifier input. Attempt 1 doubled the input pair, so the factor is now measured in the track operating point: an idle copy of jh_core gives Cs, and a differential current into X gives Cs + Cx. At typ and 125 C this reads Cs = 2.003 pF and Cx = 0.414 pF, a factor of 1.207, and the sampled part rises from 87.9 to 91.7 uV (172.2 uV in all). In the CI run behind the README the factor is 1.180 to 1.242 over the corners, and the row reads 172.2 uV at typ, 161.8 uV at slow_hot and 187.3 uV at fast_cold.

Offset over the mismatch samples
--------------------------------

The first whole run gave an offset of 7.5 mV on one of the 30 mismatch samples at typ, against the 6 mV row, with a spread of about 2.2 mV (one sigma) across the samples.

- Cause: the NMOS fold sinks (20 um by 0.5 um) carry the tail current plus the cascode current, so their gm is larger than that of the input pair, and their threshold mismatch of about 1.2 mV each reaches the input almost unscaled.
- Fix: the sinks went to 40 um by 1 um (and their diode in the first-stage common-mode loop to 6 um by 1 um), which keeps their current density and halves their mismatch. The 30 samples then read at most 4.56 mV, with a spread of 1.48 mV, and the phase margin at fast_cold went from 63.8 to 65.3 degrees.
