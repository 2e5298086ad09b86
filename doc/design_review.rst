Design review
=============

The plan was reviewed before any circuit was designed, by reading it against the specification and working cases by hand. A second reading of the plan added one more case (Q1). Each finding below has its failing case, its severity, the fix that the schematic now carries, and the run that covers it or the open item that will.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the CS gate tied to rf_x, the CG gate would need 1.55 to 1.72 V at ss_cold, above what a pfet-fed replica reaches, and the CS branch would starve.
     - serious
     - In both baluns the CS gate is coupled from the input node through its own MIM and biased from a CS replica through res_high_po. The input node sits near 0.3 V and the CG gate near 1.2 V.
     - conversion and lo_balun at ss_cold; conversion prints ``rf_cg_headroom_v`` and ``lo_cg_headroom_v`` at every corner
   * - R2
     - At -5 dBm the matched LO pin carries 0.178 V peak, which cuts the CG off for a third of each cycle, while an ``.ac`` sweep still reads balanced.
     - serious
     - A resistive attenuator (272 ohm shunt, 25 ohm series) holds the CG source near 0.1 V peak, so the CG never cuts off and both branches compress alike.
     - lo_balun prints each figure for the ``.ac`` sweep and for a -5 dBm transient at 2.40, 2.45 and 2.50 GHz; the row takes the worst
   * - R3
     - Equal CS and CG devices on equal loads differ by the body effect, 1.5 to 2.3 dB by the plan's estimate.
     - serious
     - The CS is scaled in width and current with equal loads. The kit gives gmb/gm of only 0.09 to 0.14 here, so the ratio was set by simulation (14/12 in the RF balun, 1.36 in the LO balun, which also covers the CS coupling loss).
     - lo_balun at every corner; ``rf_balun_ac`` block bench
   * - R4
     - The phase budget assumed 40 fF of Cgs, where a 20 mS device has 60 to 100 fF.
     - serious
     - Equal load resistance and equal drain capacitance on each balun, and a 7 fF trim on the RF balun's CG drain, which leads by 0.9 degrees without it.
     - lo_balun at every corner; ``rf_balun_ac`` block bench
   * - R5
     - Model parameters taken from schematic blocks would be compared with an extracted whole, an error near 1.5 dB against the 1 dB row.
     - serious
     - Every model parameter comes from the model bench's own .ac and transient runs on the netlist that signoff supplies at the corner, probing the extracted core's labelled nets (rf_gp, rf_gn, lo_gp, lo_gn, ifx_p, ifx_n). G_sw is taken with the LO balun's own waveform, and the LO balun's imbalance enters only the LO feedthrough.
     - model bench at every corner on the extracted core, against pin-to-load transients at conditions that no parameter run uses (RF at 2.40 GHz with the LO at -8 dBm, and RF at -9 dBm and 2.50 GHz): gain error 0.197, 0.270, 0.170 and 0.160 dB at tt, ss_cold, ss_hot and ff_hot (``signoff sim signoff/mixer.toml model``, commit 18ee61d)
   * - R6
     - In power-down the IF followers would feed their loads from vdd, 26 to 55 times the 10 uA power-down target.
     - serious
     - A pfet opened by pd sits in series with the follower drains, so the outputs fall to vss through the loads. Both baluns also pull their CG gate and CS bias to vss while pd is high, because their CS devices otherwise drew tens of uA for microseconds (see Design failures, Power-down).
     - power_down at every corner, with the LO applied: the project rows ``powerdown_current`` (1.20 to 5.09 uA on the extracted core, worst at ff_hot) and ``powerdown_wake``; the planted fault ``follower_switch_on_vss`` fails ``powerdown_current`` at every corner (290 to 548 uA)
   * - R7
     - The drawn core's configuration, of kind analog, could not include the locked limits of kind models.
     - serious
     - A separate locked limits file of kind analog for the core, locked before the core was drawn. ``signoff/core.toml`` includes it and holds the core alone to its LO balun row.
     - ``signoff run signoff/core.toml``: DRC, LVS, extraction and ``core_lo_balun_phase`` at every corner
   * - R8
     - The IF follower's gain and output level left out body effect.
     - moderate
     - The budget carries -2 dB for the buffer, and the sink is sized for 0.25 V of Vds at ss_cold.
     - conversion prints ``if_cm_v`` at every corner
   * - R9
     - LO common mode at the quad gates lifts the quad sources and leaves the stack no margin at ss_cold.
     - moderate
     - The LO balun's balanced limiting keeps the LO-frequency common mode at the quad gates between 6 and 14 mV over the four corners (lo_balun bench, extracted core), and pfet bleeders take 250 uA a side out of the Gilbert loads.
     - lo_balun prints ``lo_cm_peak_v``; the project row ``quad_headroom`` on conversion at every corner
   * - Q1
     - At ss_cold the quad sources sit near 0.62 V and the quad needs about 1.53 V of gate with 0.1 V of overdrive, more than a replica plus its pfet source can give, so the quad and pair rows of the headroom table cannot both hold.
     - serious
     - The quad gate bias is taken from a res_high_po hung from vdd, through which an nfet mirror of ib_sw pulls 100 uA, so the quad gates sit a fixed drop below vdd and the quad sources follow vdd. The drop was 50 mV and is 110 mV since F5.
     - the project row ``quad_headroom`` on conversion at every corner; ``gilbert_op`` and ``gilbert_lin`` block benches

Review of the first circuit
---------------------------

The first circuit was reviewed again once it ran at the four corners, from its netlists, benches and measurement code. Findings F1 to F7 came out of that reading, and each is now covered by a run on the extracted core or by the layout notes (``doc/layout.rst``).

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The benches probed nets inside the blocks (``xdut.xcore.xgil.lo_gp`` and the like), which do not exist on a flat extracted core or under a layout fault, and the noise bench hangs its hold sources on the quad gates by name, where a missing name gives a new node that holds nothing and still prints a figure.
     - serious
     - Every net that a bench touches (rf_x, rf_cg, rf_cs, rf_p, rf_n, lo_x, lo_cg, lo_cs, lo_p, lo_n, rf_gp, rf_gn, lo_gp, lo_gn, sw_p, sw_n, src_p, src_n) is a port of its block and a net of ``lbm_core``, labelled with that name on metal in the drawn top cell, and the benches probe ``xdut.xcore.NET``. After each held ``.noise`` run the noise deck solves the operating point and writes the quad gate levels and the hold currents, and the post fails unless each gate is within 5 mV of its hold level, each hold carries at least 1 uA and the two held states differ.
     - every mixer bench on the extracted core; the layout fault fails ``core_lo_balun_phase`` on a value; noise at every corner and the tests of the noise post on holds that miss the gates
   * - F2
     - With 230 to 257 ohm balun loads, about 0.15 deg of phase moves per fF of difference between lo_p and lo_n, so unequal routing of the LO pairs could use up the phase row.
     - moderate
     - ``lo_cap_budget`` added 10, 20 and 40 fF to each LO net in turn at ss_cold and ff_hot, which gave a budget for each pair (``doc/lo_budget.rst``). The LO pairs are drawn mirror-symmetric. The extracted wiring of lo_gp and lo_gn is 50.1 and 50.5 fF. lo_n carries 78.3 fF against 70.1 fF on lo_p, mostly because the CS device has more drain fingers than the CG, and the 9.5 fF MIM trim on the LO balun's out_p, a schematic device, balances it to within 1.3 fF.
     - ``core_lo_balun_phase`` and ``lo_balun`` on the extracted core at every corner; the extracted pair capacitances in ``doc/lo_budget.rst``
   * - F3
     - The quad's headroom is the difference of the load drop and the gate-bias drop from vdd, and shared straps carrying the balun currents would shift it by tens of mV, which a capacitance-only extraction never shows.
     - moderate
     - The quad gate-bias resistor, the Gilbert loads and the bleeders hang from one met4 branch that meets the vdd strap through a single via4 on the axis, and each balun takes vdd on its own strap. The drops are worked out by hand from the drawn geometry: the loads' vdd ends sit about 1.2 mV below that of the bias resistor at tt.
     - the layout notes (``doc/layout.rst``, Supplies of each block) and ``quad_headroom`` on the extracted core
   * - F4
     - The balun ratios rest on small replicas whose placement decides their matching, and no row held the spread that mismatch gives.
     - moderate
     - Project rows hold the LO balun's phase and amplitude imbalance and the conversion gain over 30 fixed-seed mismatch samples at tt, to the corner rows' limits. The layout places each replica beside its own main device.
     - ``lo_balun_phase_mismatch`` (worst 2.38 deg at tt, 3.48 deg at ss_hot since G5), ``lo_balun_amplitude_mismatch`` (0.66 dB at tt, 1.16 dB at ff_hot since G5, listed as missed) and ``conversion_gain_mismatch`` (13.43 dB, 13.44 dB at 2.50 GHz since G9), on the extracted core, where each replica sits beside its own main device
   * - F5
     - The crossings left out fast silicon with high passives. At ff, -40 C, 1.98 V with high resistors and capacitors the quad's least Vds came to 0.08 V with the LO at -5 dBm, under the project's 0.1 V row.
     - moderate
     - The quad gate-bias resistor xrlob went from 500 ohm to 1.1 kohm, so the quad gates sit 110 mV below vdd in place of 50 mV. ff_cold_high and ff_hot_high joined the crossings, where each block's shortest bench and the whole mixer's conversion and lo_balun benches were run once.
     - ``make crossings`` on the extracted core (least quad Vds 0.19 V at ff_cold_high and 0.18 V at ff_hot_high) and the block benches at the crossings, both in ``doc/crossings.rst``; ``quad_headroom`` at every sign-off corner
   * - F6
     - The schematic had res_high_po widths and MIM sizes that the kit does not draw, so LVS and the simulated values could not agree.
     - moderate
     - Every resistor of the core is at a kit width (0.35, 0.69, 1.41, 2.85 or 5.73 um), with its length set for the same resistance at tt, and every MIM larger than 30 um a side is a parallel set of units (the 6 pF RF input as four 1.5 pF units). The 25 ohm LO series resistor is six 150 ohm units in parallel. The estimated wire loads left the core, whose extraction now supplies them.
     - LVS of the core in ``signoff/core.toml`` and every row on the extracted core
   * - F7
     - The quad gates sit 50 mV below vdd and swing about 0.4 V a side, so they reach 2.1 V at tt and more at ff_hot, and no check looked at the voltage across any device.
     - moderate
     - The conversion bench writes the core nets at the terminals of the quad, the gm pair and the CG and CS devices of both baluns. The post prints the largest gate-source, gate-drain and drain-source magnitude over the 2.45 GHz window, and the project row ``device_voltage`` holds the largest of them to 1.98 V.
     - ``device_voltage`` on conversion at every corner on the extracted core: 1.30 to 1.57 V, worst the RF balun CS's drain-source at ff_hot

The conversion bench also prints the highest quad gate voltage to vss, ``quad_gate_max_v``. On the extracted core, with the gates 110 mV below vdd since F5, it is 2.01 V at tt, 1.84 V at ss_cold, 1.79 V at ss_hot and 2.18 V at ff_hot, so at tt and ff_hot it is above 1.98 V. It has no row. A quad device is switched on whenever its gate is that high, with its sources 0.8 to 1.25 V above vss on average, so its oxide sees the gate-source and gate-drain voltages, which stay under 1.1 V.

Review of the drawn core, the model and the datasheet
-----------------------------------------------------

Once both configurations ended SIGNOFF PASS on the extracted core, the result was read again for checks that could not have failed, for margins that the capacitance-only extraction hides, and for a newcomer's first steps. Findings G1 to G9 came out of that reading. G5 to G7 concern the core's layout, and the core was redrawn for them after the other findings were closed.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 30 27

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - The model was compared with a transient at LO -5 dBm and 2.45 GHz, the very point through which its switching law was fitted, so G_sw cancelled and no fault in the quad or the gm pair could move ``model_gain_error``. FT_GAIN and the Rapp curve likewise agreed by construction.
     - serious
     - The parameter runs moved to 2.44 GHz, and the model is compared in two pin-to-load transients at conditions that no parameter run uses (RF -30 dBm at 2.40 GHz with the LO at -8 dBm, and RF -9 dBm at 2.50 GHz). V_lo at -8 dBm is a fit between the -5 and -11 dBm runs. The bench refuses a comparison that repeats a fitting condition. FT_GAIN and the Rapp curve are called fits, and the feedthrough is printed beside the transistors' at -8 dBm. The model's defaults are the tt parameters of a named run, written by ``lbm_measure.model_defaults``.
     - ``model_gain_error`` at every corner on the extracted core, CI run of 7c72286: 0.190, 0.261, 0.164 and 0.154 dB at tt, ss_cold, ss_hot and ff_hot, each set by the -9 dBm comparison at 2.50 GHz; ``check_runs`` and its tests in ``tests/test_model_bench.py``
   * - G2
     - ``powerdown_wake`` compared the IF common mode after pd fell with its own final value, so a mixer that never woke read 0 mV and passed.
     - serious
     - The wake bench runs the same sample awake first, then wakes it from power-down. ``powerdown_wake_level`` holds the woken IF common mode to 10 mV and ``powerdown_wake_current`` the woken supply current to 5 percent of the awake values, in every 100 ns window from 0.9 to 1.5 us after pd falls.
     - wake at every corner on the extracted core, CI run of 7c72286: the woken IF common mode within 0.020 mV and the current within 0.023 percent of the awake values; the records ``wake_dead`` and ``wake_half_current`` in ``tests/cases`` fail both new rows
   * - G3
     - The worst-case picks of the LO balun and conversion posts were tested only where the .ac was worse, so dropping the transients from the pick passed every test, although the transient sets ``lo_balun_amplitude`` at tt and ff_hot.
     - moderate
     - Test cases with distinct values at each frequency, the transient worst in one quantity and the .ac in the other, with the worst first and last, and the same for the three conversion gains.
     - ``tests/test_measure.py``: dropping either list from the pick fails five tests
   * - G4
     - The compression post accepted a sweep with steps missing (the run at tt of this change gives -13.39 dBm without the -14 and -12 dBm steps, against -12.35 dBm whole).
     - moderate
     - The post requires exactly the deck's steps, ``COMPRESSION_DBM``, which the datasheet curve shares.
     - ``tests/test_measure.py`` removes steps at each end and in the middle, and adds one
   * - G5
     - The LO amplitude imbalance at ff_hot is 0.81 dB nominal against 1 dB, and the mismatch rows ran only at tt, where the margin is widest. Gate resistance, which the extraction leaves out, takes the nominal figure higher still.
     - serious
     - The amplitude mismatch row moved to ff_hot and the phase mismatch row to ss_hot, the corners of least nominal margin, each with 30 samples. The CG and CS gates of both baluns are contacted at both ends. The LO balun's CS fingers were narrowed to 2.89 um against a 3 um replica and its trim grew to 2.4 um, which centres the amplitude balance between ss_cold (.ac, p above n) and ff_hot (-5 dBm, p below n). ``make rc-record`` extracts the core with resistance outside CI. The quad and the gm pair keep their alternating contacts: with both-end contacts the quad's wider columns brought the via3 arrays of two column lines under the 0.2 um via3 spacing (via3.2), and the change was set aside, since the capacitance-only sign-off does not see their gate resistance.
     - CI run of 0d76eda on the extracted mixer: ``lo_balun_amplitude`` at ff_hot 0.60 dB (0.82 dB before the redraw) and ``lo_balun_amplitude_mismatch`` at ff_hot 0.34 to 0.82 dB over 30 samples (met, off the open list), ``lo_balun_phase_mismatch`` at ss_hot 2.27 to 3.29 deg. The balance with wire and gate resistance at ss_hot and ff_hot is in ``doc/rc_record.rst`` (``make rc-record`` on commit 0d76eda, RC against capacitance only: 3.34 against 2.84 deg of phase at ss_hot and 0.95 against 0.60 dB of amplitude at ff_hot, both met, against 5.18 deg and 1.02 dB, both missed, on the drawing before the redraw; conversion gain 9.01 and 10.20 dB at ss_hot and ff_hot, against 7.68 and 8.80 dB before). With resistance the amplitude at ff_hot keeps only 0.05 dB of room, which the capacitance-only mismatch row does not see
   * - G6
     - The LO balun's largest branch currents sit at the via limit of their lines.
     - moderate
     - Every branch of the core above 1 mA runs on 1.3 um lines with three by two via arrays, two or three lines to a branch in the baluns, and the vdd taps of the baluns and the Gilbert cell take two or three via4 cuts.
     - The current a cut of each such branch at ff_hot, against the kit's LEF limits taken down for 105 C, in ``doc/layout.rst`` (Core, Current density): at most 0.27 mA a via2 or via3 cut against 0.31 mA, and 0.93 mA a via4 cut against 1.6 mA
   * - G7
     - The core's supply spines drop 50 to 90 mV, which the capacitance-only extraction makes one node.
     - serious
     - 10 um met5 spines with a pin at each end, and the block straps widened to 4.8 um (10.8 um for the LO balun's vdd) over their whole length.
     - The spine and strap drops worked out from the drawn geometry in ``doc/layout.rst`` (Core, Supply drops): at most 8.4 mV of vdd plus vss at tt, at the LO balun. The drops on the RC extraction are in ``doc/rc_record.rst`` (``make rc-record`` on commit 0d76eda: 30.1 mV at ss_hot and 34.0 mV at ff_hot from one supply pin to the worst device terminal, at the LO balun's n load and CS replica, against 100 and 121 mV before the redraw). The RC figure includes the lines inside the blocks and takes its drop against one pin, with the other end of each spine left open, so it is not the hand figure's quantity. The two are not reconciled yet, and the drop is listed in ``signoff/pending``
   * - G8
     - ``make`` on a fresh clone simulated the mixer without building the core's GDS, so every row read "not measured".
     - moderate
     - ``make``, ``make corners``, ``make records``, ``make crossings`` and ``make datasheet`` build the layout first.
     - ``make`` in a fresh clone with an empty HOME (commit e573d21): exit 0 after 8 min 17 s on 8 cores, layout and every bench at tt. The try before it stopped at the model bench, which is mended (Design failures, Model bench in a run of several benches)
   * - G9
     - CI took about 13,400 s of single-core simulation, so a 2-core machine would need close to the two hours that a CI run may take.
     - serious
     - Shorter settling and windows where a run at tt shows the figures hold, one-frequency mismatch benches, no model reference run, the power-down bench split, and six simulations at once, each given below.
     - ``.ci/run`` prints the sum of its run logs (``.ci/run_seconds.py``), now over every configuration in ``signoff/``. Clean-clone run of 7c72286: 10,951 s. Clean-clone run of 0d76eda, with all three blocks extracted and four simulations at once: 13,434 s and 63 minutes. Both are over the 7,000 s budget, which stays in ``signoff/pending``

The CI time was cut without weakening a row. Every transient now settles only as long as a run at tt shows the figures need, and measures over the shortest window that holds whole periods of its tones, on a 12.5 ps grid or a 33rd of the LO period (the step had been 10 ps). The conversion-gain mismatch row runs on a one-frequency bench at 2.50 GHz, the LO balun mismatch rows on the .ac and one -5 dBm transient at 2.50 GHz, the model's reference run is gone (G1), and power-down is split so that the planted fault reruns only the 1.14 us current run. The table gives each change's effect on the bench's figures at tt on the extracted core, against the benches of the commit before this change.

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - Bench
     - Change
     - Figure at tt, before and after
   * - conversion
     - 20 ns settling (was 60), one 50 ns IF period (was 100 ns), 12.5 ps grid
     - gain at 2.40, 2.45 and 2.50 GHz 13.910, 13.879 and 13.847 dB, then 13.923, 13.892 and 13.861 dB
   * - conversion_mismatch
     - new, 2.50 GHz alone, 10 ns settling
     - 13.861 dB at 2.50 GHz, as in conversion. Over 30 samples of the three-frequency bench at tt the 2.50 GHz gain was the least of the three in every sample, and the band's shape (2.45 less 2.50 GHz: 0.031 to 0.033 dB) moved by under 0.005 dB, so the one frequency gives the same worst sample (13.443 dB, sample 25)
   * - lo_balun, core_lo_balun
     - 20 ns settling (was 60), an 8 ns window (was 20), a 33rd of the LO period
     - transient amplitude imbalance 0.340 to 0.344 dB, then 0.352 to 0.357 dB; transient phase imbalance 1.31 to 1.39 deg, then 1.26 to 1.34 deg; the .ac is unchanged
   * - lo_balun_mismatch
     - new, the .ac and one transient at 2.50 GHz, the worst frequency at ss_hot and ff_hot
     - 0.357 dB and 1.487 deg
   * - isolation
     - 12 ns settling and an 8 ns window (was 60 and 100 ns), a 33rd of the LO period
     - 75.562 dB, then 75.526 dB
   * - compression
     - 10 ns settling, one IF period, 12.5 ps grid
     - -12.40 dBm, then -12.35 dBm
   * - noise
     - swing transient of 30 ns (was 200 ns)
     - 12.24 dB, then 12.24 dB
   * - power_down, wake
     - split, see G2; the fault reruns only power_down
     - 1.37 uA, then 1.37 uA
   * - model
     - see G1; 12.5 ps grid
     - not comparable, the comparison moved

The clean-clone CI run of 7c72286 took 2,168 s on 8 cores and 10,951 s of single-core simulation, summed from its run logs. Power-down takes the largest share, 3,842 s for power_down, its planted fault and wake, because the LO must be followed at 40 ps for about 1.1 us with pd high and 1.5 us after it falls. The two mismatch benches take 3,082 s for their 90 runs, the model 1,368 s and the isolation row's 30 samples 509 s. The budget is therefore not met, and ``ci_time`` stays in ``signoff/pending`` with these figures. A time step of the whole mixer costs about 5 ms with three runs at once and up to 11 ms with six, because the extraction gives each drawn finger its own MOSFET (418 in the core). The redraw of the core did not bring the device count down. The both-end contacts keep one MOSFET a finger, and drawing the IF buffer and the bias network added 72 extracted MOSFETs against their schematics. The CI run of 0d76eda, the first with every block extracted, took 3,803 s on 8 cores with four simulations at once, and its run logs sum to 13,434 s: power_down, its fault and wake 4,881 s, the two mismatch benches 3,324 s, the model 1,753 s, conversion 755 s and compression 742 s. Two simulations of ``make rc-record`` ran beside it for most of the run, so these are somewhat high. An isolation run at tt took 16 to 22 s alone, 16 to 27 s with four at once and 33 to 40 s with six on the same machine, which is why ``make test`` now runs four at once. Drawing the RF balun's pfet mirror with 15 um fingers (89 MOSFETs to 33) was tried and set aside, because its three rows grew 30 um taller and its feed lines no longer met their bars.
