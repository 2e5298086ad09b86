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

Every figure below is from the schematic, from `signoff run signoff/mixer.toml` (the benches under `benches/`, at the corner named in the column) unless the cell says otherwise. The core carries no wire loads until it is extracted, and the IF buffer keeps its estimated ones. Every figure is untrimmed, and the mismatch figures are taken before any trim. The core is not drawn yet, so no figure is from an extracted layout, although several rows of the specification ask for one. The corners are tt (1.80 V, 27 C), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 105 C, low passives) and ff_hot (1.98 V, 105 C, low passives).

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench | Status |
|---|---|---|---|---|---|---|---|
| conversion_gain_typ | at least 2 dB | 14.99 dB | | | | conversion | met (schematic) |
| conversion_gain | at least 2 dB, extracted | 14.99 dB | 16.18 dB | 11.81 dB | 13.12 dB | conversion | met on the schematic; extraction pending |
| lo_balun_phase | at most 5 deg, extracted | 1.71 deg | 2.56 deg | 2.27 deg | 0.88 deg | lo_balun | met on the schematic; extraction pending |
| lo_balun_amplitude | at most 1 dB, extracted | 0.15 dB | 0.49 dB | 0.29 dB | 0.59 dB | lo_balun | met on the schematic; extraction pending |
| lo_if_isolation | at least 30 dB, worst of 30 mismatch samples | 66.7 dB | 94.3 dB (nominal) | 99.6 dB (nominal) | 90.8 dB (nominal) | isolation | met (tt, 30 samples); other corners nominal, from `make corners` |
| input_p1db | at least -18 dBm, tt | -12.82 dBm | -13.76 dBm | -12.18 dBm | -11.98 dBm | compression | met (tt); other corners from `make corners` |
| supply_current | at most 25 mA, tt | 15.00 mA | 13.31 mA | 14.67 mA | 16.71 mA | conversion | met (tt) |
| model_gain_error | at most 1 dB | | | | | model | pending: the model is not built |
| lo_balun_phase_stretch | at most 3 deg (stretch) | 1.71 deg | 2.56 deg | 2.27 deg | 0.88 deg | lo_balun | met on the schematic |
| noise_figure_dsb | at most 12 dB (stretch), estimate | 11.88 dB | 10.77 dB | 13.49 dB | 12.97 dB | noise | missed at ss_hot and ff_hot, listed in `signoff/pending` |
| quad_headroom (project row) | at least 0.1 V | 0.172 V | 0.151 V | 0.279 V | 0.193 V | conversion | met |
| device_voltage (project row) | at most 1.98 V | 1.44 V | 1.29 V | 1.32 V | 1.58 V | conversion | met |
| powerdown_current (project row) | at most 10 uA | 0.88 uA | 0.77 uA | 1.20 uA | 4.29 uA | power_down | met |
| powerdown_wake (project row) | at most 10 mV | 3e-9 mV | 8e-9 mV | 1e-9 mV | 2e-9 mV | power_down | met |
| lo_balun_phase_mismatch (project row) | at most 5 deg, worst of 30 mismatch samples at tt | 2.29 deg | | | | lo_balun | met (tt, 30 samples) |
| lo_balun_amplitude_mismatch (project row) | at most 1 dB, worst of 30 mismatch samples at tt | 0.26 dB | | | | lo_balun | met (tt, 30 samples) |
| conversion_gain_mismatch (project row) | at least 2 dB, worst of 30 mismatch samples at tt | 14.76 dB | | | | conversion | met (tt, 30 samples) |

Over the 30 mismatch samples at tt the LO balun's phase imbalance spans 1.05 to 2.29 deg (sigma 0.29 deg), its amplitude imbalance 0.06 to 0.26 dB (sigma 0.05 dB), and the conversion gain 14.76 to 15.36 dB (sigma 0.14 dB).

The conversion bench also prints these levels at each corner (same run):

| Level | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| IF output common mode | 0.63 V | 0.38 V | 0.50 V | 0.89 V |
| RF balun CG gate headroom to vdd | 0.56 V | 0.34 V | 0.41 V | 0.80 V |
| LO balun CG gate headroom to vdd | 0.60 V | 0.37 V | 0.45 V | 0.84 V |

and the largest voltages across the devices of the core over the 2.45 GHz window. The last line is not a voltage across a device and has no row (see the design review, F7).

| Largest voltage | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| gate-source | 1.04 V (quad) | 1.08 V (quad) | 1.03 V (quad) | 0.98 V (quad) |
| gate-drain | 0.83 V (quad) | 0.90 V (quad) | 0.71 V (quad) | 0.80 V (RF balun CS) |
| drain-source | 1.44 V (RF balun CS) | 1.29 V (RF balun CS) | 1.32 V (RF balun CS) | 1.58 V (RF balun CS) |
| quad gate to vss | 2.15 V | 2.00 V | 1.92 V | 2.31 V |

The lo_balun bench prints the LO at the quad gates at -5 dBm (same run, least swing and largest common mode of 2.40, 2.45 and 2.50 GHz):

| LO at the quad gates | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| differential swing, peak | 0.81 V | 0.86 V | 0.68 V | 0.75 V |
| common mode at the LO frequency, peak | 6.9 mV | 10.4 mV | 6.5 mV | 13.2 mV |

The power_down bench raises pd through 500 ohm with 1 ns edges while the LO keeps running at -5 dBm, holds it high for 1.5 us and then releases it. The current is the mean drawn from vdd over the last 100 ns (243 LO periods) that end 10 ns before pd falls, with the IF loads and iref attached. The wake-up figure compares the IF output common mode, in 100 ns windows from 0.9 us after pd falls, with its mean from 1.9 to 2.0 us after, and the first window ends exactly 1 us after the fall. By then the common mode (0.38 to 0.89 V over the corners) is within a few picovolts of its final value, so the row has a wide margin. It is there to catch a bias that wakes up slowly or not at all.

The noise figure is an estimate. ngspice has no periodic noise analysis, so the noise bench holds the quad at each LO extreme with sources on its gates, runs `.noise` over the band with the output at the quad drains, and scales the held noise factor by pi^2/8 for the switching gain of 2/pi in each sideband. It leaves out the quad's own noise while it switches and noise folded from the LO harmonics. The holds hang on the quad gate nets by name, so the deck also writes the gate levels and the hold currents of each held state, and the post fails unless every gate sits within 5 mV of its hold level with current flowing into its gate feed.

Open items, rows missed and parts not yet built are listed in `signoff/pending`, which CI prints.

## Blocks

One subcircuit a file under `circuits/`, hand-written SPICE on sky130_fd_pr__nfet_01v8, pfet_01v8, res_high_po and cap_mim_m3_1, with the reason for each size beside the device.

| Cell | Ports | What it is |
|---|---|---|
| lbm_rf_balun | vdd vss in out_p out_n ib pd | 6 pF input MIM to rf_x, CG (54 um, 2 mA, 20 mS) on rf_x, CS (63 um) gate coupled from rf_x by its own MIM, 165 ohm loads, CG gate and CS bias pulled to vss by pd |
| lbm_lo_balun | vdd vss in out_p out_n ib pd | the same pair behind a 272 ohm shunt and 25 ohm series attenuator, so both branches limit alike at -5 dBm, 257 ohm loads, the same pd clamps |
| lbm_gilbert | vdd vss rf_p rf_n lo_p lo_n if_p if_n ib_gm ib_sw | MIM-coupled gm pair with 150 ohm split degeneration on a 1.6 mA tail, quad of four 32 um nfets, 700 ohm loads with 250 uA pfet bleeders, 0.55 pF IF capacitor |
| lbm_if_buffer | vdd vss in_p in_n out_p out_n ib pd | nfet followers on 0.4 mA sinks, with a pfet opened by pd in series with their drains |
| lbm_bias | vdd vss iref pd ib_rf ib_lo ib_gm ib_sw ib_buf | 50 uA reference diode, pfet mirror of five 100 uA outputs, all off when pd is high |
| lbm_core | vdd vss rf_in lo_in ifx_p ifx_n ib_rf ib_lo ib_gm ib_sw pd | both baluns and the Gilbert cell, the part to be drawn |
| lbm_mixer | vdd vss rf_in lo_in if_p if_n iref pd | the top level |

iref takes 50 uA from the user's source, which is not counted in the supply current. pd is active high at the vdd level.

## Running it

```
make            # the whole mixer at tt, every bench once, figures printed
make test       # pytest on the measurement code, then signoff run on each configuration in signoff/
make corners    # the rows that the specification states at tt alone, run at every corner
make blocks     # every block bench at the four corners and at the crossings of benches/blocks/crossings.toml
make crossings  # the whole mixer's conversion and lo_balun benches at those crossings
```

One run of a bench at one corner takes about 10 s (noise), 30 s (lo_balun), 40 s (conversion) and 80 s (power_down) on one core. The 30-sample rows at tt make most of `signoff run`: lo_balun's samples take about 14 CPU-minutes and conversion's about 21. The whole run, with the planted fault, took 55 CPU-minutes, or 19 minutes on three cores.

Both `make` and `make test` install their Python packages (numpy, pytest, from PyPI) on a fresh machine. The project needs these tools, which come with the chip machine and are not installed by it:

- `signoff`, the sign-off command. Its last line is the verdict, and only SIGNOFF PASS is signed off. While rows stand in `signoff/pending` it ends SIGNOFF OPEN.
- ngspice 45 and the SKY130 kit (sky130A) under `$PDK_ROOT`.

## Layout of the repository

| Folder | What it holds |
|---|---|
| circuits | the subcircuits |
| benches | the mixer benches (plain ngspice decks) and their shared fixture |
| benches/blocks | block benches and their configurations, used while designing |
| lbm_measure | Python measurement code: coherent DFT, gain, imbalance, compression point, worst case, and the benches' post scripts |
| tests | pytest tests of the measurement code, with their inputs in tests/cases |
| signoff | the sign-off configuration, the copy of the locked limits and the pending list |
| doc | the design review table, the design failures met on the way, and the runs at the crossings |

## References

The paired balun comes from Lee, Roh and Seo, "Design of Double Band Down Converting Mixer Using Embedded Balun Type" (2008, in Korean), section 2.2.1, whose equations (1) to (3) give the transmission phase of each branch and their difference.
