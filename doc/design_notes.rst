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
- Fix: a separate stress bench runs eight samples of alternating full-scale input with a 20 ps step and maximum step, and the project rows on Vgs, Vgd, Vds and Vgb take the worst terminal voltages over the last four samples (200 ns to 400 ns). The SFDR bench no longer carries them.
- The bench first measured each terminal pair of each device in its own block, 152 blocks in all, so a node pair that several devices share was measured once for each of them, and a missed or mistyped pair was hard to see. Its control block now lists the four boosted switches and the devices of jh_bootcore, derives their gate-source, gate-drain, drain-source and gate-body pairs, and measures each of the 95 distinct pairs once. It prints no figure when a pair finds no peak in its window. At typ and fast_cold the four figures equal those of the hand-written deck to every printed digit (1.2513, 1.2536, 1.2953 and 1.2513 V at typ, 1.3561, 1.3772, 1.3431 and 1.3561 V at fast_cold, ``signoff sim signoff/jiahold.toml stress``, schematic). The enable inverters and their delay stage are left out, because none of their terminals sees a boosted node.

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

Common mode at the start of a record
------------------------------------

With 8 wake-up samples, the output common mode moved by 2.46 mV (slow_hot) and 2.66 mV (slow_cold) between the first and the last sample of the SFDR record, against 1 mV.

- Cause: the switched-capacitor CMFB starts about 0.15 V from its settled level at power-up, and its error falls by a fixed ratio each sample. The SFDR deck run for 96 samples, with the common mode printed at every held instant (slow_cold and slow_hot, schematic), gave an error of 10 mV after 5 samples, 1.1 mV after 9 and 0.09 mV after 13, which is 0.54 to 0.57 a sample. A record that starts after 8 samples still carries about 3 mV of the wake-up.
- What remains once the CMFB has converged is not drift. The common mode then moves with the signal, by 0.38 mV peak to peak at slow_cold and 0.66 mV at slow_hot, with a period of 32 samples. That is the second harmonic of the 31-cycle tone aliased to bin 2, an even-order response of the output common mode to the differential swing.
- Fix: the SFDR and feedthrough benches run 16 wake-up samples before their first recorded sample, which leaves less than 0.05 mV of the wake-up. The step bench, which also runs 30 times for the mismatch rows, runs 12, which leave about 0.2 mV. 16 samples there made the CI run 30 min 15 s, over its 30 min. Each bench prints ``cm_first_v``, the common mode at its first recorded sample, and ``cm_drift_mv``, the largest minus the smallest common mode over its held samples. The project row ``cm_drift`` holds the SFDR record's figure to 1 mV at every corner. The step bench's figure includes the response to its full-scale steps (0.87 mV at typ) and is printed without a row.
- The wake-up count goes into the datasheet: 16 samples (0.8 us at 20 MS/s) from power-up before the output common mode is within 0.05 mV.

Third harmonic at slow_hot
--------------------------

At slow_hot the largest spur of the SFDR record is the third harmonic (bin 29). With the first amplifier it stood 76.9 dB below the tone, nearly the same at 1.56 MHz and 7.81 MHz, and 75.2 dB at 0 dBFS against 91.2 dB at -6 dBFS, so it is static and odd, and grows fast with the swing.

- Run: ``make distortion`` runs benches/distortion.sp at typ and slow_hot on the schematic. It is the SFDR record (16 wake-up samples, -1 dBFS) with the amplifier input X, the first-stage outputs and, at every held instant, the saturation margin (vds - vdsat) and the intrinsic gain (gm/gds) of the amplifier devices on the positive side. The spectrum script then reads the output, X and first-stage records.
- What it shows, with the present amplifier: the output's third harmonic is 85.5 dB below the tone at slow_hot and 102.0 dB at typ. X carries a third harmonic 27.7 dB below its own tone at slow_hot (about 15 uV on 0.36 mV), and 40.4 dB at typ. Referred to the output by (Cs + Cx)/Cs, about 1.2, X's harmonic is about 18 uV of the output's 23 uV. The harmonic is therefore the amplifier's finite gain falling at the peaks of the swing, and neither S1 nor charge injection.
- Cause: at 1.08 V the output devices come close to the edge of saturation at both peaks of the swing (0.38 V to 0.82 V a side). Over the record the PMOS load keeps 0.059 V of margin at the top and the NMOS driver 0.042 V at the bottom, and their gm/gds falls from 41 to 16 and from 28 to 10.5. At typ the margins are 0.19 V and 0.10 V, and gm/gds falls only from 43 to 24 and from 31 to 16. The second stage's gain thus sags at both peaks, which gives an odd, static distortion that rises steeply with amplitude.
- The loop gain that suppresses this is lower at slow_hot too. The first stage's PMOS fold current sources sit 11 mV inside triode at every held instant (gm/gds 12), and its NMOS cascodes keep only 18 mV of margin, so the first stage gains 137 at slow_hot against 232 at typ (first-stage output over X). Its output sits at the driver's gate voltage, which leaves the folded stack little headroom at 1.08 V.
- Fix: the second stage was resized for noise at the same current density in wider devices (Noise above the row, attempts 3 to 5), which lowered the gds of the output devices at the peaks and raised the slow_hot figure from 76.9 dB to 85.5 dB. That meets the row (66 dB) and the 72 dB that we aim for on the schematic with more than 13 dB of room. The first stage's headroom at 1.08 V is left as it is, because every row is met at every corner. Its figures above are the starting point for any later change to the amplifier.

Bootstrap boost lost to the drawn wiring
----------------------------------------

The first extraction of the core gave an S1 on-resistance of 36.8 ohm at slow_hot, against 29.7 ohm on the schematic. At 0.35 V input the gate sat 0.85 V above the input instead of 0.92 V.

- Cause: the bootstrap capacitor shares its charge with all the capacitance on the gate and boot_top nets that does not move with the gate. The first layout put 53 fF of wiring on the gate. Its track ran high in the switch's track band, and Xcascode, far from the well, had the gate on its outer diffusions. Without the wiring capacitance the same netlist gave 30.9 ohm.
- Fix: the gate and boot_top tracks are the lowest ones, and Xcascode sits next to the boot_top well with the gate on its middle diffusion. The gate carries 38 fF, and the on-resistance is 35.1 ohm at slow_hot and 22.8 ohm at typ (core_ron bench of signoff/jiahold_core.toml, extracted core), within the 40 ohm of the core's row.

Shield coupling on X
--------------------

The first array put 73 fF of wiring on each of xp and xn, 55 fF of it to vss.

- Cause: the TopMetal1 shields between the columns ran 1.84 um from the full-width top-plate contacts. Without the shields, xp and xn coupled by 4 fF.
- Fix: the top-plate contacts of each unit cover half its width, and the top-plate bar runs down the column centre, 4 um from the shields. xp and xn now carry 55 fF each, with no coupling between them, and ap and an 128 fF each (Magic's extraction).

LVS of the isolated p-well
--------------------------

signoff 1.6c stops the lvs item of jh_core before extracting ('Xwell uses isolbox, which is neither a defined subcircuit nor a device of the kit'), and Magic extracts no isolbox diode.

- Cause: a gap in the tools, not in the design. netgen also cannot evaluate the schematic's size expressions.
- Fix: the lvs item stays in ``signoff/pending`` with a reason that starts with 'tool:'. ``make layout-check`` stands in: it flattens the schematic with its sizes worked out and matches Magic's extraction with netgen, leaving out only the isolbox class and the shorted dummy capacitors. The netlist that the benches simulate carries one isolbox for each switch at its drawn nBuLay size (21.86 um by 9.79 um).

Small devices in a guard ring
-----------------------------

The kit's Magic generator drew Xdelay_n (0.3 um) and Xdelay_p (0.5 um) with M1.b, M2.b and V1.b violations once source, drain and gate vias were asked for.

- Cause: at these widths the source and drain via pads sit 0.08 um from the gate bar's Metal2.
- Fix: both are drawn with no guard ring and no source or drain vias. Their pads leave sideways on Metal1 to via stacks outside the device, and their body ties come from the neighbouring guard rings, with the PMOS well merged into theirs.

Crossed corners
---------------

We ran the start-up, loop, step and feedthrough benches once at six crossings that the locked corners leave out, with ``make crossed JOBS=3``. It adds the corners of benches/crossed.toml to the locked configuration and runs outside CI. The ss crossing at -40 C and 1.08 V with wcs passives is the locked slow_cold. The core was the drawn one (its extraction), and every other block its schematic. Every row held at every crossing, and the held operating point of the loop bench lay within 0.003 mV of the transient.

=============  ========================  ==========  ==========  ==============  =========  ========  =============
Crossing       Devices and conditions    Settling    Gain error  Phase margin    Loop gain  Start-up  Feedthrough
                                         error (mV)  (%)         DM / CM (deg)   (dB)       (us)      (dBc)
=============  ========================  ==========  ==========  ==============  =========  ========  =============
slow_cold      ss, 1.08 V, -40 C, wcs    0.031       0.038       74.6 / 103.8    65.5       0.89      -66.7
fast_hot_1v08  ff, 1.08 V, 125 C, bcs    0.010       0.460       69.9 / 106.2    48.1       0.82      -66.2
typ_wcs        tt, 1.2 V, 27 C, wcs      0.016       0.039       73.9 / 105.4    65.4       0.85      -67.8
typ_bcs        tt, 1.2 V, 27 C, bcs      0.010       0.047       71.0 / 100.0    63.6       0.85      -68.4
slow_hot_bcs   ss, 1.08 V, 125 C, bcs    0.001       0.222       70.3 / 106.8    54.1       0.85      -65.0
fast_cold_wcs  ff, 1.32 V, -40 C, wcs    0.004       0.020       73.7 / 102.9    67.9       0.84      -70.1
=============  ========================  ==========  ==========  ==============  =========  ========  =============

- The gain error rises to 0.46 % with ff devices at 125 C and 1.08 V, and to 0.22 % with ss devices and bcs passives at the same supply and temperature, within the 1 % row. The loop gain falls to 48 dB and 54 dB there. With ff devices the NMOS cascode bias from the weak diode in jh_bias rises to 0.78 V at 26 uA, which lifts the fold node to 0.42 V, so the first-stage NMOS cascodes run in triode (Vds 0.13 V against Vdsat 0.21 V). With ss devices the first-stage output sits at 0.66 V, which leaves 0.42 V for the PMOS source and cascode, and they need 0.46 V. This is the same lack of first-stage headroom at 1.08 V as in Third harmonic at slow_hot. Because every row holds, the amplifier is left as it is.
- The SFDR bench at fast_hot_1v08 (schematic core) gave 75.3 dB, above the 66 dB row and below the 72 dB that we aim for at the locked corners. Its largest spur is the third harmonic again.
- Feedthrough is -65.0 to -70.1 dBc with the drawn core, against -77.8 to -80 dBc with the schematic core and its 3 fF estimate of the S1 coupling. The drawn core couples inp to ap by 11.9 fF of wiring, which is the main path from the input to a held test level. The row (-60 dBc) holds with 5 dB to spare at slow_hot_bcs.
- In a first run on the schematic core, the feedthrough transient at fast_cold_wcs stopped with 'Timestep too small' 0.06 ns after the rising clock edge at 1.505 us, in the isolbox diode under the positive S1, which test mode holds open. A run of the same deck with ``reltol=5e-4`` finished at -81.2 dBc, and ``cshunt=1e-17`` changed nothing. With the drawn core the run finished at the default tolerances. As in the earlier isolbox entries, the failure follows small changes of the circuit and the solver, and a run that stops prints no figure.
- The table was made by the second full run of ``make crossed JOBS=3`` (26 min), after the benches and the core had reached their present form, except that the core's extraction was rewritten during it with its capacitor lines in another order.

Mismatch at slow_hot
--------------------

The 30 fixed-seed mismatch samples of the offset bench at slow_hot (``make mismatch-slow-hot JOBS=3``, 32 min, run on the schematic core before it was drawn) gave a worst settling error of 0.085 mV (sample 10) and a worst offset of 3.56 mV (sample 11, one sigma 0.83 mV), against 0.5 mV and 6 mV. The first-stage reset switch (S5) therefore keeps every sample's hold phase free of recovery at the slowest corner too. In one sample the step bench's own common-mode spread reached 3.6 mV, because a mismatched pair turns part of the full-scale differential step into a common-mode step. No row is set on that figure.

Extraction order and the isolbox timestep failure
-------------------------------------------------

A CI run stopped the SFDR transient at fast_cold with 'Timestep too small' at 2.655 us, 0.06 ns after a rising clock edge, in the isolbox diode under the negative S1. The run before it, with the same decks and the same layout, had given 105.9 dB at that corner.

- Cause: Magic writes the coupling capacitors of the extraction in a different order, with different numbers, on every run. ngspice's pivot order follows the netlist, so the Newton iterations at a sharp clock edge take another path, and at fast_cold one path fails. The diode is named because its junction limiting flags the wild iterates, as in the earlier isolbox entries (Timestep too small in the isolbox diodes, Crossed corners).
- Fix: scripts/core_extract.tcl writes the capacitors sorted by their nets and renumbered, so every run simulates the same netlist. Two builds of the layout now give identical files. This makes the result repeatable. It does not remove the solver's sensitivity at the clock edges at fast_cold, which a small change of the circuit can bring back.

Sequencer request held through reset
------------------------------------

The sequencer's self-checking bench (benches/sequencer/jh_sequencer_tb.sv) failed in its reset case: with TEST_EN held high through RST_N, a new test sequence started two clocks after RST_N was released, although TEST_EN never rose again.

- Cause: the reset cleared the three synchroniser flip-flops to 0, so the high request looked like a new rising edge once the reset was released.
- Fix: the synchroniser flip-flops reset to 1, so a request is only seen after TEST_EN has been sampled low. A rise of TEST_EN while RST_N is low is no longer a request either. The bench then printed 0 failures, and the planted fault sequencer_skip_neg gives 301.

Model fit levels read as one expression
---------------------------------------

The first model bench fitted a gain of 2.87 and a third-order term of -72 V^-2 at typ, from held levels that were right.

- Cause: the level list of the fit deck was written as ``compose levels values -0.50 -0.10 ...``. ngspice's control language reads a minus sign between two numbers as a subtraction, so the 21 levels became 12 sums.
- Fix: the deck computes each level in its loop, from the same formula as the input source.

Slew rate taken from the hold-start kick
----------------------------------------

The settling fit first took the slew rate as the steepest slope of the hold phase, and gave 0.71 V/ns at typ, against about 0.105 V/ns along the slewing part of the waveform.

- Cause: when S3 closes and S4 opens, the output jumps by about 20 mV within 0.1 ns, before the amplifier slews.
- Fix: the slew rate is the mean slope between 20% and 60% of the final level, and the time constant comes from the 90% and 99% crossings (scripts/model_fit.tcl). With a full-scale step at typ these give 0.105 V/ns and 0.74 ns.

Bench cells in the model's decks
--------------------------------

The model bench's fit deck of the whole SHA stopped with 'unknown subckt: xtlo tlo vddd 0 sg13g2_tielo'.

- Cause: ``$SIGNOFF_NETLIST`` holds the listed blocks and the kit cells that they use, and a plain deck gets the rest from signoff. A command bench composes its own decks, so the tie cell of the bench was missing.
- Fix: scripts/model_bench.tcl copies the definition of every kit cell that a composed deck names and the netlist lacks from the kit's standard-cell netlist.

Tolerances of the model bench's transistor record
-------------------------------------------------

The SFDR record of the whole SHA at typ and fast_cold lies above 95 dB, where the tolerances move it by several dB (Simulation time). The model bench runs its own copy of the record, so we ran the SFDR deck with four settings at both corners (``signoff sim`` on scratch copies of the deck, extracted core, one run each):

==============================  ==========  ==========
Setting                         typ (dB)    fast_cold
==============================  ==========  ==========
reltol 1e-3 (sfdr bench, CI)    96.0        108.3
reltol 1e-3, 0.2 ns max step    93.6        --
reltol 1e-3, sample breakpoints 95.5        108.0
reltol 3e-4                     100.4       105.9
reltol 1e-4                     100.2       106.8
==============================  ==========  ==========

- The third harmonic (bin 29) was the largest spur in every run. From 3e-4 to 1e-4 the figure moved by 0.2 dB at typ and 0.8 dB at fast_cold, so the model bench's record and its fit decks use ``reltol=3e-4``. The record then takes about 1.7 times the sfdr bench's time, and 1e-4 took 2.8 times.
- A breakpoint at every sampling instant (so that the held value is a solved time point, not an interpolation) changed the figure by less than 1 dB, so the spread is not an interpolation error.

Model against the transistors
-----------------------------

With the first model bench the model's SFDR agreed with the transistors at typ (100.1 dB against 100.4 dB, both at the bench's tolerances) and missed by 5.9 dB at slow_hot, where the model read 91.3 dB and the transistor record 85.4 dB, both with the third harmonic as the largest spur. The model's hold path is a fifth-order polynomial fitted to 21 held DC levels, and its sampling switch a tracking time constant that varies with the input.

- The fitted polynomial leaves 1.4 uV rms on the DC levels, so the static transfer is well measured. Its third harmonic is 12 uV at the tone's amplitude, and the transistor record's is 24 uV.
- First attempt, the switch: the tracking error of the whole SHA's input network (S1, Cs, S2, S3 and the test taps on A, in a long track phase) against the tone gives a second-order term of 1.05 ps/V^2, which makes a third harmonic near -110 dBc. The input network does not carry the missing part. The fit deck went back to the core alone, which runs in well under a minute against about ten for the whole SHA.
- Diagnosis: a record whose input holds each sample of the tone as a DC level through its track phase (the same 64 samples, no slope while tracking) gave 88.2 dB at slow_hot. So about half of the missing harmonic comes from the order of the samples, and half from the input's slope at the sampling edge. The end of each track phase still carries about 1.3% of the previous held value, because S4 does not fully reset the outputs at slow_hot, and a large step leaves a slow tail of 30 to 140 uV between 20 ns and 24 ns into hold, which grows with the step much faster than linearly.
- Second attempt, the sample order: the DC levels were taken from 24 samples of the tone itself, so each level followed one of nearly the opposite sign. The fit then left 5.9 to 6.3 uV rms at every corner, because the held value depends on the previous sample as well as on its own, and the model missed by 5.2 dB at slow_hot and by 3 to 14 dB at slow_cold from one run to the next. The random order was restored.
- The same run also tried a 0.25 ns maximum step in the fit deck, to save time. With it in place of 0.1 ns the static fit lost its precision at the corners above 95 dB (typ read 90.9 dB against 100.4 dB), and with 0.1 ns and the same order typ read 103.8 dB, so the fit deck keeps the 0.1 ns step.

In the CI run of commit 8aba081 (random order, 0.1 ns, the core alone in the switch fit) the model read 100.09, 91.28, 102.89 and 101.40 dB at typ, slow_hot, slow_cold and fast_cold, against 100.42, 85.42, 85.03 and 105.94 dB on the transistors, so the row is met at typ only (0.33 dB) and missed by 5.86, 17.87 and 4.54 dB. At slow_cold the fitted static transfer gives only 3.2 uV of third harmonic at the tone's amplitude, against 25 uV in the transistor record, so the memory and slope terms set the transistors' third harmonic almost alone.

What the model lacked was a hold phase that starts from the previous sample's residue with a settling tail that grows with the step, and a sampling error that follows the input slope.

- Third attempt, the circuit and the fit together. The circuit repairs above removed most of what a static model cannot carry: the residue (S5), the slope-dependent drop across S2 and the first stage's headroom. The model is now fitted at each corner from benches/model/held_fit.sp, the whole SHA with the extracted core driven by 52 samples of pseudo-random level (within +-0.5 V) and slope (0, +-S/2 or +-S over the last 10 ns of track), with a fixed seed and nothing at 9.6875 MHz. Its input is written at run time by benches/model/held_input.tcl, and the bench checks every sampled level against it. The held value at 22 ns is fitted by an SVD least squares (tcllib's ``determineSVD``, each column scaled to unit length) on a fifth-order polynomial in the level, the two previous levels, the cube of the step, the slope alone, times the level squared and cubed, and the slope times the track-start level and its step from the previous sample. The fit fails when a singular value lies below 1e-3 of the largest or when the residue exceeds 10 uV rms. The model carries the same terms.
- On the old circuit at slow_cold this fit left 5.4 uV rms and read 4.1 dB from the transistors (against 17.9 dB before). The term in the slope times the track-start level and step brought the residue from 7 to 4 uV there. On the repaired circuit the scratch runs read 1.26 dB at typ, 2.78 dB at slow_hot and 0.48 dB at slow_cold, with residues of 3.0 to 4.6 uV (single runs of the model bench, ``signoff sim``).
- The model's noise now comes from the model bench's own run of benches/noise.sp at its corner and temperature (147 uV at typ and 27 C), in place of the noise bench's 187 uV typed in.
- At fast_cold the same bench read 105.79 dB on the transistors and 108.96 dB on the model, 3.17 dB apart, with the third harmonic the largest spur in both. That harmonic is 2.3 uV, below the 3.1 uV rms that the fit leaves on its held samples, and the fit deck's 0.25 ns step alone adds about 3 uV rms against 0.1 ns. A 0.1 ns step would make the fit deck about 2.5 times longer than the record, which sets the bench's time. This is the third recorded attempt, and the model_sfdr row stays in signoff/pending with these figures. At slow_hot, 2.78 dB, the model's third harmonic is 12.7 uV against the transistors' 9.2 uV.
- In the CI run of commit b378776, after jh_ota was split into four cells, the bench read 1.26 dB at typ, 2.78 dB at slow_hot, 2.55 dB at slow_cold and 3.68 dB at fast_cold. The transistor records at typ and slow_hot are the same within 0.01 dB as in the single runs above, while those at slow_cold and fast_cold moved from 98.57 to 96.49 dB and from 105.79 to 105.28 dB. The circuit is electrically the same, and we have not traced why only the two cold corners moved. The model_sfdr row stays in signoff/pending with the CI figure.
- Fourth attempt, at fast_cold, once every part of the specification was built. We asked whether the 3.1 uV rms that the fit leaves is numerical noise at the sampling edge, and reran the fit deck of that CI run with a breakpoint every 10 ps from 30.15 ns to 30.55 ns of each period, as in the slope deck, then refitted against the same transistor record. With the 0.25 ns maximum step the residue stayed at 3.05 uV and the bench read 4.08 dB. With the grid and no maximum step the residue was 3.10 uV and the bench read 0.36 dB, but the settling fit moved (time constant 0.448 against 0.477 ns, hold tail 1.78 against 0.20 uV), so that figure comes from a different fit, not a better one. The residue is not edge noise, and a third harmonic of 2.4 uV (105.28 dB) stays below what the fit resolves. model_sfdr stays pending at fast_cold with its CI figure of 3.68 dB. Scratch runs of the fit deck (ngspice, one thread, 20.5 and 17.9 min) and of the bench's own fitting and model steps on their outputs.

CI time with the model and the top
----------------------------------

With the model bench and the testmode bench added, `.ci/run` took 54 min 12 s on 8 cores (commit 8aba081), against 27 min 48 s before, and the spec check 47 min 55 s.

- Cause: the two benches add about 150 minutes of run time to the 220 of the others. The model bench's transistor record runs at ``reltol=3e-4`` (about 1.7 times the sfdr bench's time, Tolerances of the model bench's transistor record) with its fit decks beside it, 20 min a corner. The testmode bench simulates the whole top with the sequencer's 65 cells for 52 clock periods, 17 to 19 min a corner. signoff starts runs in the order of the locked rows, so both start after the 30 offset samples.
- Not repaired: the 30 min aim is missed. By our estimate, not run, trimming the benches that already pass (the wake-up of the step deck, the records of the feedthrough deck, the samples of the stress deck) would save about half an hour of run time, four minutes on 8 cores, and the model record cannot go back to the configuration's tolerances without losing its figure above 95 dB.

CI time after the repairs
-------------------------

The CI run of commit dee77db took 99 min 42 s on 8 cores, with 565 CPU-minutes, and the spec check alone 88 min. Against commit 52c13f9 (50 min 21 s, 341 CPU-minutes), the memory, slope and wake-up benches, the two more held levels and the two inner loops of the loop bench, the stress bench's 23 switches and the model bench's fit deck and own noise run added run time, and the testmode bench and the feedthrough records lost some.

- The 30 minutes that the specification aims at need less than about 200 CPU-minutes on 8 cores. The model bench alone takes about 160 (a transistor record and a fit deck at ``reltol=3e-4``, each about 20 minutes on one core, and its noise run, at four corners), and the 30 mismatch samples of the step deck about 100. Neither can shrink without losing its figure: the record's SFDR moves by 4 to 8 dB at the configuration's tolerance, the fit deck's 52 samples already carry the 13 terms of the held value, and the step deck's wake-up cannot be cut (Shorter wake-up in the benches).
- What we cut: the testmode bench runs 32 samples in place of 52 (Test sequence of eight samples a step), and the feedthrough bench 44 in place of 68 (Shorter wake-up in the benches).
- signoff starts the runs in the order of the locked rows, so the model bench, whose row comes late, starts after about 35 minutes and sets the end of the spec check. Its 60 minutes are its own setting, and a loaded machine needs them.
- With the repairs of the noise deck and the start-up bench, the CI run of commit b378776 took 79 min 20 s, with 541 CPU-minutes, the spec check 68 min 38 s and the faults 7 min 51 s. The CI time stays over the aim, and the README gives each bench's run time from that run.

Memory of the previous sample
-----------------------------

The track phase must return the amplifier to zero differential before the next hold, so that each held value depends on its own sample only. With S5 at 2 um the end of track still carried 11.6 mV of a 0.5 V held sample at slow_cold and 7.2 mV at slow_hot (memory bench, before the repair).

- Cause: S5 at 2 um could not bring the first-stage outputs together within the track phase at the slow corners, so the outputs kept part of the held sample.
- Fix: S5 is 8 um. The memory bench then reads 0.012 mV of residue at slow_cold (``signoff sim signoff/jiahold.toml memory --corner slow_cold``, extracted core), and S4 at 12 um in place of 4 um changed the memory figure by less than 1 uV, so S4 stays at 4 um.
- The memory bench holds +0.5, +0.5, -0.5, -0.5, +0.5 and +0.5 V and compares two samples of the same input that differ only in the sign of the sample before. With the old circuit it read 3.9, 5.5, 11.8 and 5.7 uV at typ, slow_hot, slow_cold and fast_cold. At reltol 1e-3 the same pair scattered by about 5 uV between runs, so the deck runs at 1e-4, which stays within 1.5 uV of 3e-5.

Third harmonic at the slow corners
----------------------------------

With the extracted core, the SFDR at slow_cold was 84.0 dB, set by the third harmonic, which grew steeply with the input frequency (97.8 dB at 1.5625 MHz, 88.7 dB at 7.8125 MHz). A static fit of the hold path carried only 3.2 uV of its 25 uV.

- Runs that ruled out other causes, with S5 at 8 um and then one change at a time at slow_cold: the held value read at 24 ns in place of 22 ns (85.7 dB), a 1 ohm source in place of 50 ohm a side (85.9 dB), the core's isolbox shrunk to nothing (84.7 dB), the schematic core (84.4 dB), an ideal 20 ps edge on S2's gates (84.0 dB) and S2 at 16 um (85.8 dB, with a spur at bin 25 and the SNDR down from 84.4 to 78.0 dB). S1's on-resistance rises linearly from 30.4 to 32.1 ohm over the swing, which cancels between the sides.
- The slope bench shows the mechanism directly. It samples zero input at slopes of +S, -S, +S/2 and -S/2 (S = 27.1 V/us, the tone's largest), and reads the held error and X against VCMI just before p1e falls. With the plain NMOS S2 at slow_cold the held error had a cubic part of 34.5 uV at S, and X itself carried a cubic part of 31.7 uV of the opposite sign. So 80 to 90% of the harmonic is already in the drop across S2 before it opens. S2 carries Cs times the input slope (10 uA in xs2p and 20 uA in xs2x at S) through about 490 ohm, because VCMI sits at 0.387 V at slow_cold and leaves S2 0.151 V of overdrive, so its resistance depends on its own current. At typ, slow_hot and fast_cold the cubic part was 3.3, 4.9 and 1.6 uV.
- Fix: S2 is bootstrapped (jh_bootcore for S2p, S2n and the equalising switch, 10 um each), so its gate sits a supply above VCMI at every corner. The slope bench at slow_cold then reads a cubic part of 0.08 uV in the held error and in X (``signoff sim`` with the extracted core).
- The SFDR at slow_cold rose from 84.0 to 94.6 dB and at slow_hot from 86.2 to 90.6 dB (sfdr bench, extracted core, before the driver and cascode changes of the next entries). The largest spur is still the third harmonic at slow_hot and slow_cold.

Leakage from X through the S2 followers
---------------------------------------

The first bootstrapped S2 used jh_bootsw for S2p and S2n, so that one bottom-plate follower of each switch sat on X. The noise row then read 302 uV at fast_cold and 125 C, against 187 uV before.

- Cause: in hold the well of S2 is pulled to ground and its gate is low, so the follower on X sits at zero gate-source voltage with X about 0.57 V above its other terminal. At ff and 125 C its subthreshold current flows out of X, which floats in hold. The .noise estimate integrates the shot and flicker noise of that current on Cs from 1 kHz up: each of the two followers gave 170 uV, 70% of the hold-phase noise power.
- Fix: S2p and S2n are jh_bootcore instances with both followers on VCMI, like the equalising switch. No device then joins X to the grounded well, and the gate of the main switch sits 0.57 V below both of its terminals in hold. The noise row reads 170.7, 160.5 and 185.7 uV at typ, slow_hot and fast_cold (``signoff sim ... noise --at temp=125``, extracted core).
- The continuous-time estimate integrates this current from 1 kHz, while a real hold lasts 25 ns. We keep the estimate as it is, and no device may leak out of X.

Memory through the bootstrapped S2
----------------------------------

With S2 bootstrapped and S5 at 8 um, the memory bench still reads 15.7 uV at slow_cold (reltol 1e-4), against 2.6 uV with the plain S2 and the same S5.

- The equalising switch alone plain gave 24 uV, S4 at 12 um 15.4 uV, and twice the VCMI capacitance 16.5 uV, so neither the residue nor VCMI carries it.
- At the end of each track the gates of S2p and S2n differ by 0.48 mV, with the sign of the sample before. The gate of a bootstrapped switch floats while it is on, and when S1 closes, A steps from the previous held output to the new input, which moves each X by tens of mV through Cs. We take the floating gates' response to that step as the likely path, but did not trace it further.
- Not repaired. The effect is a fiftieth of the 10-bit LSB, and the project row ``memory`` holds it to 20 uV at every corner. The model carries a term in the previous sample.

Output common mode and the CMFB reference
-----------------------------------------

The switched-capacitor CMFB settles the outputs at VCM + cmc - vbl, so vbl must equal the gate voltage that the loads need at the drivers' current with their drains at VCM. The old reference, a diode-connected load of 4.8 um fed by one bias unit, put the output common mode at 0.597, 0.587, 0.575 and 0.609 V at typ, slow_hot, slow_cold and fast_cold (loop bench, held operating point).

- Cause: an operating point of each corner showed the drivers' current, which the first-stage common-mode loop sets, at 68.6, 73.1, 86.7 and 62.6 times the reference's, against the 65.6 of the sizes. The sense devices of that loop are 1.2 um wide against 5 um driver fingers, and run at another drain voltage. The diode also sat at its own Vsd, 0.59 V at slow_cold against the loads' 0.51 V.
- Fix: jh_ota copies one output branch at 2/15 of its current, with two driver fingers on o1p and o1n and four load fingers on vbl, and a servo amplifier (a long NMOS pair from a quarter bias unit, 2 pF at vbl) holds the copy's drain at VCM. The loop bench's steady state then puts the output common mode within 1.5 mV of VCM at every corner. The servo's phase margin is 63.8 degrees at fast_cold, its worst corner (loop bench).

Driver and cascode headroom at slow_hot
---------------------------------------

With the output common mode at VCM, the third harmonic at slow_hot is the amplifier's own, as in Third harmonic at slow_hot. ``make distortion`` on the schematic gave these margins (vds - vdsat) at the held instants of the -1 dBFS record at slow_hot:

=================================  =========  =========  ==========  ===========  =========
Variant                            Driver     Load       NMOS        PMOS fold    SFDR
                                   (mV)       (mV)       cascode     source (mV)  (dB)
=================================  =========  =========  ==========  ===========  =========
Drivers 60 um (before)             42         59         18          -11          85.5
Drivers 75 um                      81         45         -18         -10          89.3
Drivers 100 um                     110        45         -60         -9           87.5
Drivers 75 um, vbnc 73 mV lower    78         43         48          -10          93.3
=================================  =========  =========  ==========  ===========  =========

- Wider drivers lower their saturation voltage, but they also lower the first-stage output level, which sits at the driver's gate voltage, and push the NMOS cascodes of the folded stage into triode. At 100 um that cost more than the driver gained.
- Fix: the drivers are 75 um (15 fingers), with the sense devices of the first-stage common-mode loop at 1.5 um to keep their 1/50 ratio, and the diode that sets the NMOS cascode bias is 1.6 um in place of 1.2 um, which lowers vbnc from 0.70 to 0.64 V at typ and from 0.75 to 0.67 V at slow_hot. The fold sinks keep 49 mV. The PMOS fold sources stay 10 mV inside triode at slow_hot, as before.
- At full scale (``make distortion``, slow_hot with ``peak=0.25``, schematic) the driver keeps 49 mV, above the 40 mV that we aim for, and the load 16 mV.

Numerical spurs in the SFDR record at reltol 1e-3
-------------------------------------------------

With the bootstrapped S2, the sfdr bench at typ read 90.7 dB with its largest spur at bin 3 and an SNDR of 81.6 dB, where the run with S2 as jh_bootsw had read 107.0 dB. The residue of a sine fit showed 2 to 3 isolated samples of about 100 uV on a floor of a few uV.

- Cause: the transient tolerance. The same deck at reltol 3e-4 read 105.2 dB with an SNDR of 102.8 dB and no isolated samples (2.3 uV rms residue).
- Not changed: the sfdr bench keeps the configuration's reltol of 1e-3, which is 1.7 times faster. Its figure at typ is therefore 14.5 dB pessimistic, and its figures lie far above the 66 dB row. The model bench's own record runs at 3e-4.

Inner loops of the amplifier
----------------------------

The loop bench now shows every feedback loop of the hold configuration. It breaks the differential loop at the amplifier outputs as before, the first stage's own common-mode loop between the detector's output and the fold sinks' gates, and the reference servo between its output and the replica load's gate. One transient holds zero, +0.5 V and -0.5 V in turn, and each level gets its own held operating point and differential margin.

- The differential margin changed by at most 0.5 degrees between zero and +-0.5 V held output at every corner, so the drivers' loss of gm at the swing peaks does not reach the loop's crossover.
- The first stage's common-mode loop has the least margin, 54.8 degrees at fast_cold against 61.5 degrees at slow_hot (``signoff sim signoff/jiahold.toml loop``, extracted core). The project row asks 45 degrees.

The planted Miller fault passed the loop bench
----------------------------------------------

The first CI run with the inner loops failed its fault check: with the Miller capacitors at a quarter of their size, no corner of the phase_margin row failed.

- Cause: to open the inner loops, the loop bench held a device-by-device copy of jh_ota, which ``tests/test_loop_copy.tcl`` compared with the cell. The fault's patch changes the cell, so the bench went on simulating the unchanged copy. The bench could not see any change of the amplifier at all.
- Fix: jh_ota became a level of four leaf blocks, the amplifier (jh_ota_amp), the first-stage common-mode detector (jh_ota_cmdet), and the replica (jh_ota_replica) and servo (jh_ota_servo) of the CMFB reference. Both inner loops close between these blocks, so the loop bench copies only the four instance lines of jh_ota and opens the loops there, and every device comes from the cells. With the fault the bench now reads 35.2 degrees of differential margin and 25.5 degrees on the first-stage common-mode loop at typ, against 75.0 and 58.5 degrees without it (``signoff sim signoff/jiahold.toml loop --corner typ`` on a patched copy, extracted core).

Every bootstrapped switch in the stress bench
---------------------------------------------

The stress bench covered S1 and S3 only. With S4, S5, S2, the CMFB switches and the six test taps added (23 switches, 537 distinct node pairs), and a few samples of each test selection after the normal ones so that the taps see their boosted gates, the worst gate-source and gate-bulk voltage is 1.447 V at fast_cold, against 1.376 V for S1 and S3 alone.

- The worst is set in S4, by xpass_on at the start of track, where the bottom plate dips about 0.13 V below ground while p1 is high. The CMFB switches reach 1.432 V and the taps 1.426 V.
- The bench takes about twice as long as before, because the test-mode samples extend its 20 ps step. A maximum step applies to the whole run in ngspice, so the edges cannot be refined alone.
- Long word lists in the control language fail with 'set: too many args' beyond about 1000 words, so the bench measures each pair as it finds it. Comparisons inside ``let`` use ``lt`` and ``gt``, because ``<`` and ``>`` are taken as redirection there.

Noise deck at -40 C
-------------------

The model bench runs benches/noise.sp at the corner's own temperature for the model's noise. At slow_cold and fast_cold, both at -40 C, every operating point of the deck failed gmin and source stepping under the Sparse solver and fell back to a transient operating point, on the old circuit and the new one alike, so no noise figure was printed. The noise bench itself runs at 125 C only and never met this.

- Cause: pivoting. The same deck converged at every operating point with ``pivrel=0.9``, so the Sparse solver's pivots, not the circuit, set the failure. ``rshunt=1e12``, ``gmin=1e-10``, ``pivtol=1e-18`` and more gmin and source steps did not help, and ``pivrel=0.1`` converged only in the track phase. KLU converges, but the noise analysis refuses it.
- Fix: the model bench adds ``pivrel=0.9`` to its copy of the noise deck. At -40 C the deck then gives 121.7 uV at slow_cold and 140.5 uV at fast_cold, with its held operating points within 0.12 mV of the transient and at most 1.71 uA in a holder, under the deck's 2 uA bound (scratch runs of the deck with the corner's header).
- The fix did not last. After jh_ota was split into four cells, which changes the order of the matrix, the CI run of commit dee77db failed the same operating points at fast_cold with ``pivrel=0.9``, and the model bench ran out of its 60 minutes there. ``pivrel=0.5`` and ``0.99`` failed as well.
- Cause, as far as we can tell: the deck pinned X and left the outputs of both amplifier stages free, so at DC the amplifier is open loop and the free nodes sit a gain of a thousand away from the pins. The solver's pivoting only decided whether Newton found that point.
- Fix: the outputs of both stages, the top plates, VCMI and vbl are pinned as well, through the same inductor holders, which are open at every frequency of the noise analysis. The figures are printed when no holder carries more than 2 uA, which now also says that the free circuit would sit where the transient is. The fast_cold copy of the model bench's deck then converged by gmin stepping in 2.8 minutes, with 0.013 uA in the worst holder and 140.3 uV of noise (140.5 uV before the split), and the noise bench at typ and 125 C gave 170.710 uV, the CI run's 170.710 uV (scratch runs of the new deck with each run's own header).

Test sequence of eight samples a step
-------------------------------------

The sequencer held each test level for 16 samples, of which the tester averages the last four, so the testmode bench of the whole top ran 52 samples and took 17 to 19 minutes a corner in CI, and a tester spent 2.4 us on the sequence.

- The first two samples of each step, averaged as a pair so that the tone's leakage cancels, already lie within 0.01 mV of the mean of the last four at typ (testmode bench with eight samples a step, extracted core). The selection is set up a whole period before its first track phase, and the level's settling needs no more.
- Fix: STEP_CYCLES is 8, which leaves four samples for the level to settle after each change and four for the tester's mean, and halves the test time to 1.2 us. The bench prints ``early_error_mv``, the pair of first samples against the mean of the last four, at every corner, so a change that slows the settling shows there.

Checks that the testmode bench could not fail
----------------------------------------------

An edge of the sequence that never came kept a default time after the end of the run, which passed the checks that ask only for an edge after the last NEG sample, and the clock stopped with the last NEG sample, so a top that stayed in test mode passed.

- Fix: the bench times all nine edges (TM, SEL_SHORT, SEL_POS and SEL_NEG on and off, and TEST_DONE), each must lie within half a period of the clock fall that makes it, and an edge that is not found keeps -1 and fails. The clock runs four more samples after TEST_DONE, and each of them must follow the input tone at its own sampling instant within 20 mV before any level figure is printed. The first version of the new edge list compared the edge direction with ``eq``, which the control language does not take for words, so it timed every edge as a fall, and the next one expected ten edges where the sequence has nine. Both runs printed no level figure, as they should.

Reset test on the routed netlist
--------------------------------

The reset test counted unknown outputs of the RTL only, where ``if (request)`` takes an unknown request as none, so a synchroniser stage without reset passed it.

- Fix: the test also runs on the routed netlist of the flow with the kit's Verilog cells, it drives TEST_EN to a known level from the release on, and one run keeps CLK high through the reset and starts it with a falling edge, so that the falling-edge steps read the synchroniser before any rising edge has clocked it. With the last stage's reset removed (the planted fault ``sequencer_reset_unset_last``), the routed netlist shows 415 unknown outputs and the RTL none.
- The kit's flip-flop model makes a flip-flop whose D differs from its reset value unknown when its reset is released with CLK at X, so every run has a known clock level at its release. A real clock pin is at one level or the other.

Shorter wake-up in the benches
------------------------------

Every transient bench spends 12 to 16 samples after power-up while the CMFB settles, and we tried to start the benches nearer their settled state.

- A bench-side switch that held the CMFB control node at vbl for the first 105 ns made the start worse at slow_hot: the output common mode was 378 mV off at the second sample against 23 mV from the natural start. vbl itself was still 0.51 V of its settled 0.544 V at that time, and the servo needs three to four samples to settle after power-up (scratch decks at slow_hot with zero input, extracted core). An initial condition on the CMFB capacitors needs that settled vbl, which differs by 0.1 V between corners, so it would have to come from a run of the bench at its own corner, and such a run costs about as many samples as it saves.
- The step deck with 6 wake-up samples in place of 12 moved the offset of mismatch sample 2 at typ from 3.2344 to 3.2403 mV and its settling error from 0.0116 to 0.0128 mV, more than the last digits that we print (``signoff sim signoff/jiahold.toml offset --samples 2`` on both decks). The step deck keeps its 12 samples, and the SFDR record its 16, because its common-mode drift row would see the shorter wake-up.
- The feedthrough fit needed fewer samples rather than a shorter wake-up: its records went from 16 to 8 samples a selection, which moved the figure by at most 0.02 dB at every corner when the records of the CI run of commit cffae07 were cut to their first 8 samples, and by 0.007 dB at slow_hot in a run of the new deck.
- A faster CMFB was tried as well. The output common mode at fast_cold, printed at every held instant of the wake-up bench, falls by 0.59 a sample from the third sample on, and vbl carries the same ratio, because the refresh capacitors draw their charge from it. Refresh capacitors three times the sense capacitors (1.125 pF) brought the ratio to 0.34 and the wake-up from 17 to 10 samples. With the output load capacitors cut by 0.75 pF to keep the load in hold, the noise at fast_cold and 125 C rose from 185.7 to 190.9 uV, the settling error at slow_cold from 0.0065 to 0.123 mV, and the first-stage common-mode margin at fast_cold fell from 54.8 to 51.2 degrees. With the load capacitors kept, that margin was 51.6 degrees and the CMFB's own 87.9 against 95.8 degrees. A 1 pF vbl capacitor in place of 2 pF also lowered the start error (8 samples of wake-up with the larger refresh capacitors) but left the servo 50.1 degrees at fast_cold against 64.0. Scratch ``signoff sim`` runs of the wakeup, loop, step and noise benches, extracted core.
- We kept the CMFB as it is. The faster wake-up would save 4 to 6 samples in the step, feedthrough, memory and slope decks, about 15 CPU-minutes of a CI run, against thinner margins on noise, settling and the first-stage common-mode loop.

Offset deck
-----------

The offset bench ran the step deck 30 times, although its two rows need only the held zero sample and one full-scale step.

- benches/offset.sp keeps the step deck's start (the same supplies, 12 wake-up samples and the zero sample 12), holds -0.5 V for sample 13 and +0.5 V for sample 14, and then stops the clock so that sample 14 is held for 150 ns. The run has 3,081 time points against 4,233 for the step deck.
- The settling error is read against the same sample 150 ns into its hold. The step deck reads it against sample 20, the fifth of the same input, so its figure also carries the change that the previous sample makes to a held value, which the memory row holds to 20 uV.
- Mismatch samples 1 and 2 at typ gave the same offsets on both decks (0.85709 and 3.2344 mV) and settling errors of 0.0036 and 0.0014 mV against 0.0108 and 0.0116 mV (``signoff sim signoff/jiahold.toml offset --samples 2``, extracted core). The step bench keeps its deck for the settling and gain rows.

Stress peaks at a 20 ps step
----------------------------

To shorten the stress bench we kept the natural step and forced fine steps only in windows around the clk edges, through breakpoint grids of extra PULSE sources on nodes of their own (ngspice cuts the step to a tenth at every breakpoint). With steps of at most 20 ps in the windows, the fast_cold figures moved by -23 to +30 mV against the 20 ps run of the CI, and by up to 13 mV more at 10 ps. The 20 ps bench itself is not converged.

- Cause: the peaks ride on edges of 17 to 30 ps. p1e rises from 0 to 1.2 V in about 25 ps at fast_cold and kicks the enable inverters of S2 above VDD, and the gate-to-cascode voltage of a switch that turns off jumps by 0.6 V in about 17 ps. A step of 10 or 20 ps, uniform or in windows, leaves such a peak tens of mV off in either direction.
- Breakpoint grids with largest steps of 2.4 and 1.2 ps, in 3 ns windows at typ, agreed within 1.0 mV on every figure, and steps of 5 and 2.5 ps at fast_cold within 1.6 mV, at reltol 1e-3 and 1e-4 alike.
- A deck with steps of at most 4.8 ps from 0.2 ns before each clk edge to 5.04 ns after a rise and 4.5 ns after a fall, at most 19.8 ps over the input step, and the natural step between them, read between 10 mV below and 61 mV above the CI figures of commit b378776 (cmfb_ds_v at typ, 1.3932 against 1.3323 V). It found no peak outside its windows at any corner. Its worst figures are 1.453 V for Vgs and Vgb, 1.431 V for Vgd and 1.435 V for Vds, all at fast_cold, so every stress row is still met. A uniform 5 ps step at fast_cold agreed with it within 5 mV, except on the overshoot of S2's enable, which it read 19 mV lower. Scratch ``signoff sim signoff/jiahold.toml stress`` runs at the four corners, extracted core.
- Not repaired in this revision. The deck has about 50,500 time points against 34,500 and takes about 1.4 times the CPU time (16 to 19 minutes a corner on a shared machine), and it came after the CI run of this revision. The stress rows in the README keep the 20 ps figures of that run, which lie up to 61 mV below the converged peaks.

CI time floor
-------------

The CI run of commit 3e4c05b passed in 81 min 10 s with 486 CPU-minutes of user time, and that of commit b378776 in 79 min 20 s with 541. CI is bound by CPU time: 486 CPU-minutes on 8 cores take at least 61 minutes in any order of the runs.

- The model bench is about 150 CPU-minutes. Its transistor record alone took 17.7 minutes at fast_cold on an idle core (``ngspice -b`` on the record deck of the CI run, one thread), against 31 minutes inside the CI run, where each model bench runs three ngspice processes in one of signoff's slots and the machine carries 10 to 16 processes on 8 cores. The fit deck takes about as long, and both run at ``reltol=3e-4``, because at 1e-3 the record reads 1 to 15 dB away (the sfdr bench against the model bench in the same run: 90.7 against 105.2 dB at typ).
- The 30 mismatch runs of the offset deck take about 60 CPU-minutes and the testmode bench about 45.
- The 30 minutes that the specification aims at allow about 200 CPU-minutes on 8 cores, and the model bench alone takes three quarters of that. By this analysis the aim is out of reach with the present benches. The offset deck saved about 20 CPU-minutes (Offset deck), and the levers that remain are small against the gap: the wake-up of the step, feedthrough, memory and slope decks would give about 15 more (Shorter wake-up in the benches), and the accurate stress deck costs about 20 (Stress peaks at a 20 ps step).

- Later runs on this machine (README, Checks): 189.0 CPU-minutes for commit af3a911, 195.7 for commit ec1efb3 and 216.2 for commit bb4c96f, with the same simulations and the same table of rows. Each ngspice process was timed under ``/usr/bin/time`` in the last two, and the same process took 2 % less to 34 % more CPU time in the later one, 14 % more on average. Cause: the CPU time of one run on this shared machine scatters by about a tenth, and the design's benches sit at the budget, so one run of three was over it. Not repaired: the lever that is large enough is fewer transistors in every bench (design review, Q5), which changes the bootstrap cells and the drawn core.
- The CI runs of commits 86fbc84 and 9ade869, with the same simulations and figures, took 433.2 and 435.1 CPU-minutes on an Intel Xeon at 2.0 GHz with 8 virtual CPUs under KVM; each bench took about twice its CPU time in the run of commit bb4c96f (1.6 to 2.4 times and 1.5 to 2.3 times). Cause: the machine, not the benches. Not repaired, for the reason above.

One SFDR record for the transistors and the model
-------------------------------------------------

The limits read the model rows from the sfdr bench, and the SFDR record was simulated twice at every corner: once at reltol 1e-3 for the sfdr and cm_drift rows, and once at 3e-4 beside the fit deck in the model bench.

- Change: the sfdr bench is now the command bench that the model bench was (scripts/sfdr_bench.tcl). Its record, benches/sfdr.sp at reltol 3e-4, sets the sfdr and cm_drift rows, and the model is compared on that record. The 1e-3 record is gone.
- Figures that moved (CI run of commit 3e4c05b against that of commit e2a5275, extracted core): SFDR 90.7, 94.6, 92.1 and 108.9 dB at typ, slow_hot, slow_cold and fast_cold became 105.2, 93.7, 96.5 and 105.3 dB, so the worst corner moved from typ to slow_hot. The common-mode spread over the record went from 0.55, 0.39, 0.28 and 0.78 mV to 0.56, 0.37, 0.27 and 0.76 mV. The model's figures are the same to the printed digit, since its record and fit did not change.
- A model-side failure no longer voids the transistor rows. The bench prints the record's figures first and fails only when the record fails. A failed fit deck, noise run, fit or model run leaves out only the model's figures, with the reason on stderr. A scratch ``signoff sim signoff/jiahold.toml sfdr --corner typ`` on a copy whose noise deck prints no noise_uv_rms judged sfdr (105.19 dB) and cm_drift (0.556 mV), and reported model_sfdr and model_sndr as not measured, with the reason. ``tests/test_model_fit.tcl`` covers three failures of each kind with a stand-in ngspice. That test also found that a failed spectrum or fit reached stderr over two lines, with Tcl's 'child process exited abnormally' after the script's own message, because the bench merges the script's stderr into its output. The bench now drops that line, so each failure is one line.
- Run time: by the earlier runs' arithmetic (the 1e-3 record at about 1/1.7 of the 3e-4 record's 17.7 CPU-minutes a corner), the change saves about 40 CPU-minutes. This was not measured: the CI run of commit af3a911 took 189.0 CPU-minutes in all, but no earlier commit was run on the same machine.

Out-of-reach entries read as paths
----------------------------------

The model_sfdr row of signoff/jiahold.limits.toml names its four attempt records, signoff/out_of_reach/model_sfdr_attempt_1.txt to model_sfdr_attempt_4.txt, in its out_of_reach, and signoff 1.6c reads each entry as the path of a record file, which must exist and not be empty.

Configuration reader and arrays across lines
--------------------------------------------

scripts/config_tables.tcl, the reader of ``make crossed``, read an include given as an array across lines without following it, and reported a whole-line comment between array elements as an unclosed array. No configuration of the project has either, and the tables that it reads from them did not change.

- Cause: a value across lines was finished in a branch of its own, which set table entries but never reached the include handling, and a line inside an array was not checked for being a comment.
- Fix: a value across lines goes through the same handling as a value on one line, and only an array that runs out of text waits for the next line. tests/test_config_tables.tcl covers both, and seven inputs that must be refused.
