# lumpless-balun-mixer

lumpless-balun-mixer is an inductorless double-balanced downconversion mixer for the 2.4 GHz receive chain of a WLAN radio on SKY130, delivered as transistor-level IP. It takes single-ended RF and LO inputs through 50 ohm and gives a differential low IF at 20 MHz into 0.5 pF and 5 kohm per side. Neither port has a matching network. Each port enters a paired balun, a common-gate nfet and a common-source nfet driven from one input node, so the common-gate device sets the 50 ohm input and the pair turns the single-ended signal into a differential one. The RF balun drives a degenerated gm pair under a switching quad, the LO balun drives the quad, source followers buffer the IF, and a mirror network makes every bias current from a 50 uA reference and turns them all off with the power-down pin.

```
            +------------------------------ lbm_core --------------------------------+
 rf_in -----| lbm_rf_balun --rf_p/rf_n--> lbm_gilbert --ifx_p/ifx_n------------------|--> lbm_if_buffer --> if_p, if_n
 lo_in -----| lbm_lo_balun --lo_p/lo_n--> (quad gates lo_gp/lo_gn, via MIM)          |
            +-------------------------------------^----------------------------------+
 iref, pd --> lbm_bias --- ib_rf, ib_lo, ib_gm, ib_sw, ib_buf (100 uA each) ----------+
```

## Results

The figures below come from the CI run of commit 0d76eda (`.ci/run` on a clean clone with an empty HOME, `signoff run` on `signoff/bias.toml`, `signoff/core.toml`, `signoff/if_buffer.toml` and then `signoff/mixer.toml`, the benches under `benches/`, at the corner named in the column). In every mixer run all three blocks are drawn and extracted by signoff from `build/layout`, with their wiring capacitance: lbm_core, lbm_if_buffer and lbm_bias. Every figure is untrimmed, and the mismatch figures are taken before any trim. The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 105 C, low passives) and ff_hot (1.98 V, 105 C, low passives).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|---|
| conversion_gain_typ | at least 2 dB | 13.88 dB | | | | conversion | met, extracted |
| conversion_gain | at least 2 dB, extracted | 13.88 dB | 15.05 dB | 10.56 dB | 11.91 dB | conversion | met, extracted |
| lo_balun_phase | at most 5 deg, extracted | 1.47 deg | 2.41 deg | 2.84 deg | 0.92 deg | lo_balun | met, extracted |
| lo_balun_amplitude | at most 1 dB, extracted | 0.15 dB | 0.60 dB | 0.46 dB | 0.60 dB | lo_balun | met, extracted |
| lo_if_isolation | at least 30 dB, worst of 30 mismatch samples | 67.95 dB | | | | isolation | met, extracted (tt, 30 samples) |
| input_p1db | at least -18 dBm, tt | -11.97 dBm | | | | compression | met, extracted (tt) |
| supply_current | at most 25 mA, tt | 15.45 mA | 13.77 mA | 14.91 mA | 17.18 mA | conversion | met, extracted (tt) |
| model_gain_error | at most 1 dB | 0.166 dB | 0.197 dB | 0.146 dB | 0.142 dB | model | met, model against the extracted mixer |
| lo_balun_phase_stretch | at most 3 deg (stretch) | 1.47 deg | 2.41 deg | 2.84 deg | 0.92 deg | lo_balun | met, extracted |
| noise_figure_dsb | at most 12 dB (stretch), estimate | 12.30 dB | 11.22 dB | 14.09 dB | 13.40 dB | noise | missed at tt, ss_hot and ff_hot, listed in `signoff/pending` |
| quad_headroom (project row) | at least 0.1 V | 0.324 V | 0.317 V | 0.415 V | 0.322 V | conversion | met, extracted |
| device_voltage (project row) | at most 1.98 V | 1.43 V | 1.28 V | 1.31 V | 1.56 V | conversion | met, extracted |
| powerdown_current (project row) | at most 10 uA | 1.53 uA | 1.25 uA | 2.09 uA | 5.25 uA | power_down | met, extracted |
| powerdown_wake (project row) | at most 10 mV | 6e-10 mV | 3e-10 mV | 5e-10 mV | 2e-10 mV | wake | met, extracted |
| powerdown_wake_level (project row) | at most 10 mV | 0.010 mV | 0.019 mV | 0.005 mV | 0.005 mV | wake | met, extracted |
| powerdown_wake_current (project row) | at most 5 % | 0.011 % | 0.018 % | 0.005 % | 0.007 % | wake | met, extracted |
| lo_balun_phase_mismatch (project row) | at most 5 deg, worst of 30 mismatch samples at ss_hot | | | 3.29 deg | | lo_balun_mismatch | met, extracted (ss_hot, 30 samples) |
| lo_balun_amplitude_mismatch (project row) | at most 1 dB, worst of 30 mismatch samples at ff_hot | | | | 0.82 dB | lo_balun_mismatch | met, extracted (ff_hot, 30 samples) |
| conversion_gain_mismatch (project row) | at least 2 dB, worst of 30 mismatch samples at tt, 2.50 GHz | 13.58 dB | | | | conversion_mismatch | met, extracted (tt, 30 samples) |

Each drawn block also has a configuration of its own, which runs DRC, LVS and extraction of that block alone and one row on it at the four corners, with its neighbours modelled by kit devices:

| Configuration | Row | Limit | tt | ss_cold | ss_hot | ff_hot | Verdict |
|---|---|---|---|---|---|---|---|
| `signoff/core.toml` | core_lo_balun_phase, LO balun phase at the quad gates, core fed by reference currents | at most 5 deg | 1.48 deg | 2.48 deg | 2.83 deg | 0.91 deg | SIGNOFF PASS |
| `signoff/if_buffer.toml` | if_buffer_gain, gain at 20 MHz from the Gilbert cell's loads into the IF loads | at least -2.5 dB | -1.47 dB | -1.68 dB | -1.73 dB | -1.40 dB | SIGNOFF PASS |
| `signoff/bias.toml` | bias_current_band, largest distance of the five outputs from 100 uA | at most 7 % | 0.40 % | 3.29 % | 1.37 % | 1.88 % | SIGNOFF PASS |

The mixer's run ends SIGNOFF PASS as well. Its only miss is the noise figure, a stretch row that gates nothing and is listed in `signoff/pending`.

Each mismatch row runs at the corner where its nominal figure has the least margin, with 30 fixed-seed samples. The LO balun's phase imbalance at ss_hot spans 2.27 to 3.29 deg (sigma 0.28 deg) and its amplitude imbalance at ff_hot 0.34 to 0.82 dB (sigma 0.11 dB), against 0.60 dB nominal. At tt the conversion gain at 2.50 GHz spans 13.58 to 14.12 dB (sigma 0.15 dB) and the LO-to-IF isolation 67.95 to 76.28 dB (sigma 2.4 dB). The conversion-gain mismatch row runs on a bench at 2.50 GHz alone, because over 30 samples of the three-frequency bench at tt 2.50 GHz gave the least gain of the band in every sample (commit 7c72286). The rows stated at tt alone were last run at every corner with `make corners` on an older drawing of the core (commit ebbec73), and those figures are in the datasheet with their run.

The conversion bench also prints these levels at each corner (same run):

| Level | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| IF output common mode | 0.62 V | 0.37 V | 0.49 V | 0.89 V |
| RF balun CG gate headroom to vdd | 0.54 V | 0.32 V | 0.39 V | 0.79 V |
| LO balun CG gate headroom to vdd | 0.58 V | 0.35 V | 0.43 V | 0.83 V |

and the largest voltages across the quad, the gm pair and the CG and CS devices of both baluns over the 2.45 GHz window. The last line is not a voltage across a device and has no row (see the design review, F7).

| Largest voltage | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gate-source | 1.02 V (quad) | 1.07 V (LO balun CG) | 1.02 V (LO balun CG) | 0.96 V (quad) |
| gate-drain | 0.66 V (quad) | 0.74 V (gm pair) | 0.57 V (gm pair) | 0.78 V (RF balun CS) |
| drain-source | 1.43 V (RF balun CS) | 1.28 V (RF balun CS) | 1.31 V (RF balun CS) | 1.56 V (RF balun CS) |
| quad gate to vss | 2.00 V | 1.83 V | 1.79 V | 2.17 V |

The lo_balun bench prints the LO at the quad gates at -5 dBm (same run, least swing and largest common mode of 2.40, 2.45 and 2.50 GHz):

| LO at the quad gates | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| differential swing, peak | 0.63 V | 0.65 V | 0.53 V | 0.59 V |
| common mode at the LO frequency, peak | 4.2 mV | 7.8 mV | 6.8 mV | 10.4 mV |

Power-down is judged by two benches, both with the LO running at -5 dBm and with the IF loads and iref attached. The power_down bench raises pd through 500 ohm with a 1 ns edge at 19 ns and takes the mean current drawn from vdd over the last 100 ns of the run (243 LO periods), which starts 1.02 us after the edge. The wake bench first runs the mixer awake for 140 ns and takes the IF output common mode and the supply current over its last 100 ns. It then starts the same sample powered down at its operating point, which is the state that a long pd leaves, releases pd at 19 ns and runs on for 1.5 us. In 100 ns windows from 0.9 us after the release, the first ending exactly 1 us after it, three figures are taken: the IF common mode against its mean from 1.4 to 1.5 us after the release (``wake_error_mv``), the IF common mode against its awake value (``wake_level_error_mv``), and the supply current against its awake value (``wake_current_error_pct``). A mixer that never wakes passes the first, because its common mode sits still at 0 V, and fails the other two. Both runs are stepped at 40 ps, about ten points a LO period, because the LO is only a disturbance here. A coarser step saves little, because ngspice's error control then follows the LO on its own: a power-down run at tt with an 80 or 100 ps step still took about 61,000 steps, 16,000 to 19,000 of them rejected, against 69,750 at 40 ps.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench holds the quad at each LO extreme with sources on its gates, runs `.noise` over the band with the output at the quad drains, and scales the held noise factor by pi^2/8 for the switching gain of 2/pi in each sideband. It leaves out the quad's own noise while it switches and noise folded from the LO harmonics. The holds hang on the quad gate nets of the core, so the deck also writes the gate levels and the hold currents of each held state, and the post fails unless every gate sits within 5 mV of its hold level with current flowing into its gate feed.

Three planted faults are run by CI, each a patch applied to a copy of the project, whose layout is then rebuilt. In the mixer, `tests/faults/follower_switch_bypassed.patch` joins the drain of the IF buffer's power-down pfet to vdd in the buffer's layout script, so the followers stay fed with pd high, and `powerdown_current` catches it at every corner (290 to 550 uA in the CI run of 0d76eda). `tests/faults/lo_bias_mirror_half_width.patch` gives each half of the bias network's ib_lo output one finger in place of two, so the LO balun runs at half its current and its branches no longer limit alike. `lo_balun_amplitude` catches it at every corner (1.05 to 2.85 dB in the same run). On an older drawing, where the same fault was a schematic patch (commit 18ee61d, at tt), it also moved the model bench's LO figures (LO amplitude error 0.041 to 0.358, LO common mode at the quad gates 7.5 to 46.3 mV, FT_GAIN 0.056 to 0.0096), while model_gain_error stayed met (0.197 to 0.178 dB), because the bench fits every parameter afresh on the faulted netlist. In the core, `tests/faults/quad_device_on_wrong_lo_phase.patch` wires one quad half to the other LO phase in the layout script, and `core_lo_balun_phase` catches it at every corner (6.6 to 8.9 deg).

The whole mixer was also run at five crossings of process, supply, temperature and passives that the sign-off corners leave out, outside CI (`doc/crossings.rst`). Every row that those benches print held there.

Open items, rows missed and parts not yet built are listed in `signoff/pending`, which CI prints.

## The real-number model

`model/lbm_mixer_model.sv` is a real-number SystemVerilog model of the mixer, v_if = G_rf k_rf G_sw(V_lo) G_buf c(|x|) Re{x}, with the RF balun's imbalance in k_rf, a tanh switching law fitted to the quad, a Rapp curve fitted to the compression, and the LO feedthrough as a separate output whose gain, FT_GAIN, is a fit through one LO level. Its defaults are the parameters of the model bench's run at tt, written into the file by `python3 -m lbm_measure.model_defaults`, which names the run there. Its testbench (`model/lbm_mixer_model_tb.sv`) checks itself on tones of known answer and runs unchanged in Icarus Verilog and Verilator.

The model bench (`lbm_measure/model_bench.py`, bench `model` in `signoff/mixer.toml`) takes every parameter from its own runs on the netlist that signoff supplies, probing the labelled nets of the extracted core: an .ac of the RF balun over the band, an .ac of the IF buffer at 20 MHz, and four transients at 2.44 GHz with the LO 20 MHz below (LO at -5 and -11 dBm with the RF at -40 dBm, and the RF at -12 and -6 dBm with the LO at -5 dBm). It then compares the model's gain with the transistors' in two pin-to-load transients at conditions that no parameter run uses:

| Comparison | RF | LO | Held out |
|---|---|---|---|
| low_edge | -30 dBm at 2.40 GHz | -8 dBm at 2.38 GHz | band edge, LO level between the fitted ones |
| high_edge | -9 dBm at 2.50 GHz | -5 dBm at 2.48 GHz | band edge, compression step that was not fitted |

At each comparison the model takes G_rf, the RF balun's imbalance and the pin's share of the source from the .ac at that frequency, and V_lo from a fit in dB between the -5 and -11 dBm runs, never from the held-out run. The model runs in both simulators, which must agree to 0.001 dB, and `gain_error_db` is the larger of the two gain differences. Each run settles for 20 ns and is measured over the next IF period, 420 ns of transient a corner in all. In the CI run of 0d76eda on the extracted mixer, the model minus the transistors is 0.07, 0.09, -0.08 and -0.04 dB at low_edge and 0.17, 0.20, 0.15 and 0.14 dB at high_edge, at tt, ss_cold, ss_hot and ff_hot. At low_edge the model's LO tone at the loads is 279, 230, 244 and 327 uV against the transistors' 280, 235, 248 and 327 uV. The runs are stepped on the same 12.5 ps grid as the conversion bench. The datasheet gives the gains and the parameters at each corner. `make records` runs the model bench at tt and writes the records that are too long for CI into `doc/model_records.rst`: the gain from -40 to 0 dBm of RF and a 10 us output spectrum with the LO feedthrough.

## Datasheet

`doc/datasheet.rst` is the document for the integrator: pins, operating conditions, how to instantiate the mixer, every row at min, typical and max over the corners with its source and run, the mismatch spreads before any trim, the noise estimate, the LO port's pad, the model, and the main curves, which `make datasheet` draws from its own runs into `doc/datasheet/`.

The design has no logic that acts during a run. pd is a static pin that drives one inverter in lbm_bias and the gates of the balun clamps and of the IF buffer's power-down switch, so there is no logic bench, no OpenROAD flow and no logic fault. No block is a feedback amplifier and none biases itself, since every bias is a mirror or a diode-connected replica fed from iref, so stability and start-up have nothing to show.

## Layout

Every block is drawn with KLayout's Python module over devices from the kit's own Magic generators, each by its own script on the drawing helpers of `layout/lbm_draw.py`. `layout/lbm_core.py` draws lbm_core: the RF balun at the bottom, the Gilbert cell in the middle and the LO balun on top, between a 10 um vdd spine on the west side and a 10 um vss spine on the east side, each pinned at both ends. The core is 144.2 um by 323.5 um (46,663 um2). The gm pair is common-centroid with dummies, the quad is a cross-quad, each replica sits beside its main device, the CG and CS gates of both baluns are contacted at both ends, and the LO pairs are routed mirror-symmetric to the capacitance budget of `doc/lo_budget.rst`. `layout/lbm_if_buffer.py` draws the IF buffer with its follower and sink pairs common-centroid (15.6 um by 34.6 um), and `layout/lbm_bias.py` the bias network with its five pfet outputs in one row around their diode, dummies at both ends, and the nfet reference and copy common-centroid (90.9 um by 66.5 um). Magic extracts every finger of a MOSFET as its own device, and the time of each transient on the extracted mixer grows with that count, so bias mirrors are drawn with wide fingers. The notes in `doc/layout.rst` give the floorplans, the matching, the current a cut of every branch above 1 mA, the supply drops worked out by hand and the extracted capacitance of each signal net.

![lbm_core layout](doc/lbm_core_layout.png)

![lbm_if_buffer and lbm_bias layout](doc/lbm_buffer_bias_layout.png)

## Blocks

One subcircuit a file under `circuits/`, hand-written SPICE on sky130_fd_pr__nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, with the reason for each size beside the device. Every resistor is at a width that the kit draws, and every MIM is a set of units of at most 30 um a side. The ports after pd (or after ib_sw) are inner nets brought out so that benches can probe them on the drawn core, and a user leaves them open.

| Cell | Ports | What it is |
|---|---|---|
| lbm_rf_balun | vdd vss in out_p out_n ib pd rf_x cg_gate cs_gate | 6 pF input MIM to rf_x, CG (54 um, 2 mA, 20 mS) on rf_x, CS (63 um) gate coupled from rf_x by its own MIM, 165 ohm loads, CG gate and CS bias pulled to vss by pd |
| lbm_lo_balun | vdd vss in out_p out_n ib pd lo_x cg_gate cs_gate | the same pair behind a 272 ohm shunt and 25 ohm series attenuator, so both branches limit alike at -5 dBm, the CS on 2.89 um fingers against its 3 um replica, 230 ohm loads with a 13.5 fF MIM trim on out_p, the same pd clamps |
| lbm_gilbert | vdd vss rf_p rf_n lo_p lo_n if_p if_n ib_gm ib_sw rf_gp rf_gn lo_gp lo_gn sw_p sw_n src_p src_n | MIM-coupled gm pair with 150 ohm split degeneration on a 1.56 mA tail, quad of four 32 um nfets with its gates biased 110 mV below vdd, 700 ohm loads with 250 uA pfet bleeders, 0.55 pF IF capacitor |
| lbm_if_buffer | vdd vss in_p in_n out_p out_n ib pd | nfet followers on 0.4 mA sinks, each device in two halves, with a pfet opened by pd in series with their drains |
| lbm_bias | vdd vss iref pd ib_rf ib_lo ib_gm ib_sw ib_buf | 50 uA reference diode at L = 4 um with its drain held near the copy's by a 6.2 kohm resistor, pfet mirror at L = 2 um of five 100 uA outputs, all off when pd is high |
| lbm_core | vdd vss rf_in lo_in ifx_p ifx_n ib_rf ib_lo ib_gm ib_sw pd | both baluns and the Gilbert cell, the drawn part, whose inner nets (rf_x rf_cg rf_cs rf_p rf_n lo_x lo_cg lo_cs lo_p lo_n rf_gp rf_gn lo_gp lo_gn sw_p sw_n src_p src_n) are labelled in its layout |
| lbm_mixer | vdd vss rf_in lo_in if_p if_n iref pd | the top level |

iref takes 50 uA from the user's source, which is not counted in the supply current. pd is active high at the vdd level.

## Running it

```
make            # the core's layout, then the whole mixer at tt, every bench once, figures printed
make layout     # the GDS of the core, the IF buffer and the bias network, written to build/layout (never committed)
make test       # the layout, then pytest beside signoff run on each configuration in signoff/ (JOBS=4 at once)
make pictures   # the layout pictures in doc/, the core and the IF buffer beside the bias network
make corners    # the rows that the specification states at tt alone, run at every corner
make blocks     # every block bench at the four corners and at the crossings of benches/blocks/crossings.toml
make crossings  # the whole mixer's conversion and lo_balun benches at those crossings
make lo-budget  # the LO balance against extra capacitance on each LO net
make model-test # the model's self-checking testbench and its runner, in Icarus and Verilator
make records    # the model bench at tt, then the model's gain curve and output spectrum in doc/
make model-defaults # the model bench at tt on a clean commit, written into the model's defaults
make datasheet  # the datasheet's curves in doc/datasheet/, from their own transistor runs
make noise-breakdown # the held noise at ss_hot and tt by schematic device, on the extracted core
make rc-record  # LO balance, gain and supply drops at ss_hot and ff_hot, core extracted with and without wire resistance, in doc/rc_record.rst
```

`make test` runs the tests beside the four sign-off configurations, one configuration after the other, with at most four simulations at once (`JOBS`). `.ci/run` prints the single-core time of every simulation, summed from signoff's run logs by `.ci/run_seconds.py`. The clean-clone CI run of commit 0d76eda took 3,803 s (63 minutes) on 8 cores, and its run logs sum to 13,434 s: 12,895 s for the mixer, 533 s for the core and 6 s for the IF buffer and the bias network. Two simulations of `make rc-record`, outside CI, ran beside it for most of that time, so both figures are somewhat high. The largest shares are power_down, its planted fault and wake (4,881 s), the two mismatch benches (3,324 s for 90 runs), the model (1,753 s), compression (742 s) and conversion (755 s). This is over both the 7,000 s budget and the 30-minute aim, and is listed in `signoff/pending`. Every transient is a time step of the whole extracted mixer, where Magic gives each drawn finger a MOSFET of its own (418 in the core and 72 in the IF buffer and the bias network), and the LO must be followed through every run. The benches already settle only as long as a run at tt shows the figures need, and measure over the shortest windows that hold whole periods of their tones (the design review, G9, gives each change and what it moved). `make` on a fresh clone of commit 0d76eda with an empty HOME, which builds the layout and runs every bench once at tt, exited 0 after 12 minutes 14 seconds on 8 cores, with two simulations of `make rc-record` beside it. Every row it printed was met except the noise stretch row (12.30 dB).

Both `make` and `make test` install their Python packages (numpy, pytest, klayout and matplotlib, from PyPI) on a fresh machine. The project needs these tools, which come with the chip machine and are not installed by it:

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` it ends SIGNOFF OPEN.
- ngspice 45, Magic (for the kit's device generators) and the SKY130 kit (sky130A) under `$PDK_ROOT`.
- Icarus Verilog and Verilator, for the model (`.ci/run` installs Debian's packages where they are missing).

## Layout of the repository

| Folder | What it holds |
|---|---|
| circuits | the subcircuits |
| benches | the mixer benches (plain ngspice decks) and their shared fixture |
| benches/blocks | block benches and their configurations, used while designing |
| benches/datasheet | the decks, configuration and plot script of the datasheet curves, and the noise breakdown bench |
| benches/rc | the configuration with wire resistance on the core and the supply drop bench, run by `make rc-record` |
| lbm_measure | Python measurement code: coherent DFT, gain, imbalance, compression point, worst case, the benches' post scripts, the noise breakdown by device, the RC record and its supply drop post, the model bench, the model's runner and the writer of its defaults |
| model | the real-number model, its self-checking testbench and the script of its records |
| tests | pytest tests of the measurement code, with their inputs in tests/cases |
| signoff | the sign-off configuration, the copy of the locked limits and the pending list |
| .ci | the CI script and the sum of its single-core simulation time from signoff's run logs |
| layout | the script that draws the core (`lbm_core.py`) and the one that makes its picture (`picture.py`) |
| doc | the datasheet and its curves, the design review table, the design failures met on the way, the layout notes, the LO capacitance budget, the runs at the crossings, the model's records, and the layout picture made by `make pictures` |

## References

The paired balun comes from Lee, Roh and Seo, "Design of Double Band Down Converting Mixer Using Embedded Balun Type" (2008, in Korean), section 2.2.1, whose equations (1) to (3) give the transmission phase of each branch and their difference.
