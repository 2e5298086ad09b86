lumpless-balun-mixer datasheet
==============================

lbm_mixer is a double-balanced downconversion mixer for the 2.4 GHz receive chain of a WLAN radio, on SKY130 (sky130A, 1.8 V devices), delivered as transistor-level SPICE. It takes single-ended RF and LO inputs from 50 ohm and gives a differential 20 MHz IF into 0.5 pF and 5 kohm per side. It has no inductor and no matching network. Each port enters a paired balun, a common-gate nfet and a common-source nfet driven from one node, so the common-gate device sets the 50 ohm input and the pair splits the signal into two antiphase outputs. The RF balun drives a degenerated gm pair under a switching quad, the LO balun drives the quad, nfet source followers buffer the IF, and a mirror network makes every bias current from a 50 uA reference and turns them all off with pd.

Every figure in this datasheet is untrimmed. The design has no trim, and the mismatch figures are taken before any trim.

.. list-table::
   :header-rows: 1

   * - Figure
     - Typical (tt)
     - Over the corners
   * - Voltage conversion gain, 2.40 to 2.50 GHz
     - 13.86 dB
     - 10.51 to 14.94 dB
   * - Input 1 dB compression point
     - -12.35 dBm
     - -13.31 to -11.71 dBm (earlier benches)
   * - LO-to-IF isolation, worst of 30 mismatch samples
     - 67.5 dB
     -
   * - Supply current
     - 15.13 mA
     - 13.21 to 17.08 mA
   * - LO power at the pin
     - -5 dBm
     -

Block diagram
-------------

::

                 +------------------------------ lbm_core ----------------------------------+
   rf_in  -------| lbm_rf_balun --rf_p/rf_n--> lbm_gilbert (gm pair, quad) --ifx_p/ifx_n-----|--> lbm_if_buffer --> if_p, if_n
   lo_in  -------| lbm_lo_balun --lo_p/lo_n--> quad gates lo_gp/lo_gn                        |
                 +----------------------------------------^---------------------------------+
   iref, pd  --> lbm_bias --- ib_rf, ib_lo, ib_gm, ib_sw, ib_buf (100 uA each) -------------+

lbm_core, lbm_if_buffer and lbm_bias are drawn, and the mixer is simulated from their extracted layouts. The core's layout is 144.2 um by 323.5 um.

.. image:: lbm_core_layout.png

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - vdd
     - supply
     - 1.62 to 1.98 V
   * - vss
     - supply
     - ground
   * - rf_in
     - input
     - RF from a 50 ohm source, coupled by 6 pF of MIM inside, with no DC path
   * - lo_in
     - input
     - LO from a 50 ohm source, -5 dBm, into a resistive pad of 272 ohm to vss and 25 ohm in series
   * - if_p, if_n
     - output
     - differential IF, DC coupled, each to drive up to 0.5 pF and 5 kohm to vss
   * - iref
     - input
     - 50 uA into the pin from the user's reference, taken by an nfet diode to vss
   * - pd
     - input
     - power-down, active high at the vdd level, static

The subcircuit lbm_core also brings out inner nets (rf_gp, rf_gn, lo_gp, lo_gn, sw_p, sw_n and others) so that benches can probe them on the drawn core. At the lbm_mixer level they are internal, and a user has nothing to connect.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Min
     - Typical
     - Max
   * - Supply vdd
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 105 C
   * - RF frequency
     - 2.40 GHz
     - 2.45 GHz
     - 2.50 GHz
   * - LO frequency, 20 MHz below the RF
     - 2.38 GHz
     - 2.43 GHz
     - 2.48 GHz
   * - LO available power from 50 ohm
     -
     - -5 dBm
     -
   * - Reference current into iref
     -
     - 50 uA
     -
   * - Load on each IF output
     -
     - 0.5 pF and 5 kohm to vss
     -

The corners of every figure below are tt (1.80 V, 27 C, typical passives), ss_cold (1.62 V, -40 C, high passives), ss_hot (1.62 V, 105 C, low passives) and ff_hot (1.98 V, 105 C, low passives). Typical is tt.

Instantiating it
----------------

The top level is the subcircuit lbm_mixer in ``circuits/lbm_mixer.sp``, which includes its five blocks. Load the kit's models first, for example with ``.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt``, then::

    .include circuits/lbm_mixer.sp

    * reference, 50 uA into iref
    iref 0 iref 50u
    xmixer vdd 0 rf_in lo_in if_p if_n iref pd lbm_mixer

Tie pd to vss for normal operation. ``benches/mixer_fixture.sp`` is a complete example with 50 ohm RF and LO sources, the IF loads, the reference current and a pd drive through 500 ohm.

The netlists in ``circuits/`` are the schematics, without wiring. Every block is drawn, so for the drawn mixer take the extracted lbm_core, lbm_if_buffer and lbm_bias that signoff writes from the GDS files in ``build/layout`` (``make layout``, then ``signoff run signoff/mixer.toml``), which have the same ports.

Electrical characteristics
--------------------------

Each row of the specification and each project row, with its least, typical and greatest value over the four corners. Unless the row says otherwise, the RF is at -30 dBm and the LO at -5 dBm, 20 MHz below, both from 50 ohm, with the IF loads attached. The source of every mixer row is the mixer with all three blocks drawn and extracted, and the run is ``signoff run signoff/mixer.toml`` in the CI run of commit 0d76eda (``signoff run`` on ``signoff/core.toml``, ``signoff/if_buffer.toml`` or ``signoff/bias.toml`` for the rows on one block), except where the Run column names another. The bench is the deck under ``benches/`` of that name. Rows stated at tt alone were last run at every corner with ``make corners`` on an older drawing of the core, in which the IF buffer and the bias network were schematics (ebbec73, with the benches of that commit), and the Min and Max columns give those where marked.

.. list-table::
   :header-rows: 1

   * - Row
     - Min
     - Typ
     - Max
     - Limit
     - Source
     - Bench
     - Run
   * - conversion_gain (and conversion_gain_typ), 2.40 to 2.50 GHz
     - 10.56 dB (ss_hot)
     - 13.88 dB
     - 15.05 dB (ss_cold)
     - at least 2 dB
     - extracted mixer
     - conversion
     - CI
   * - lo_balun_phase, at the quad gates, 2.40 to 2.50 GHz
     - 0.92 deg (ff_hot)
     - 1.47 deg
     - 2.84 deg (ss_hot)
     - at most 5 deg, stretch 3 deg
     - extracted mixer
     - lo_balun
     - CI
   * - lo_balun_amplitude
     - 0.15 dB (tt)
     - 0.15 dB
     - 0.60 dB (ff_hot, ss_cold)
     - at most 1 dB
     - extracted mixer
     - lo_balun
     - CI
   * - lo_if_isolation, worst of 30 mismatch samples
     - 
     - 67.95 dB
     - 
     - at least 30 dB
     - extracted mixer
     - isolation
     - CI (tt, 30 samples)
   * - lo_if_isolation, nominal
     - 74.2 dB (ff_hot)
     - 75.6 dB
     - 77.2 dB (ss_cold)
     - (row is on the mismatch run)
     - extracted core, older drawing
     - isolation
     - make corners, ebbec73
   * - input_p1db, available power
     - -13.31 dBm (ss_cold, ebbec73)
     - -11.97 dBm
     - -11.71 dBm (ff_hot, ebbec73)
     - at least -18 dBm at tt
     - extracted mixer
     - compression
     - CI (tt), make corners (ebbec73)
   * - supply_current, with LO and RF applied
     - 13.77 mA (ss_cold)
     - 15.45 mA
     - 17.18 mA (ff_hot)
     - at most 25 mA at tt
     - extracted mixer
     - conversion
     - CI
   * - model_gain_error, model against transistors at held-out conditions
     - 0.142 dB (ff_hot)
     - 0.166 dB
     - 0.197 dB (ss_cold)
     - at most 1 dB
     - model against the extracted mixer
     - model
     - CI
   * - noise_figure_dsb, estimate
     - 11.22 dB (ss_cold)
     - 12.30 dB
     - 14.09 dB (ss_hot)
     - at most 12 dB (stretch)
     - extracted mixer, estimate
     - noise
     - CI
   * - quad_headroom, least quad Vds
     - 0.317 V (ss_cold)
     - 0.324 V
     - 0.415 V (ss_hot)
     - at least 0.1 V
     - extracted mixer
     - conversion
     - CI
   * - device_voltage, largest across the quad, the gm pair and the balun CG and CS devices
     - 1.28 V (ss_cold)
     - 1.43 V
     - 1.56 V (ff_hot)
     - at most 1.98 V
     - extracted mixer
     - conversion
     - CI
   * - powerdown_current, pd high, LO applied
     - 1.25 uA (ss_cold)
     - 1.53 uA
     - 5.25 uA (ff_hot)
     - at most 10 uA
     - extracted mixer
     - power_down
     - CI
   * - powerdown_wake, IF common mode 1 us after pd falls, against its final value
     - below 1e-8 mV
     - below 1e-8 mV
     - below 1e-8 mV
     - at most 10 mV
     - extracted mixer
     - wake
     - CI
   * - powerdown_wake_level, IF common mode 0.9 to 1.5 us after pd falls, against the same sample awake
     - 0.005 mV (ff_hot)
     - 0.010 mV
     - 0.019 mV (ss_cold)
     - at most 10 mV
     - extracted mixer
     - wake
     - CI
   * - powerdown_wake_current, supply current 0.9 to 1.5 us after pd falls, against the same sample awake
     - 0.005 % (ss_hot)
     - 0.011 %
     - 0.018 % (ss_cold)
     - at most 5 %
     - extracted mixer
     - wake
     - CI
   * - core_lo_balun_phase, core alone
     - 0.91 deg (ff_hot)
     - 1.48 deg
     - 2.83 deg (ss_hot)
     - at most 5 deg
     - extracted core
     - core_lo_balun
     - CI
   * - if_buffer_gain, IF buffer alone, 20 MHz
     - -1.73 dB (ss_hot)
     - -1.47 dB
     - -1.40 dB (ff_hot)
     - at least -2.5 dB
     - extracted IF buffer
     - if_buffer
     - CI
   * - bias_current_band, bias network alone, largest distance from 100 uA
     - 0.40 % (tt)
     - 0.40 %
     - 3.29 % (ss_cold)
     - at most 7 %
     - extracted bias network
     - bias
     - CI

The model row is the larger gain difference of the model bench's two held-out comparisons, which are described with the model below.

Levels at the corners
~~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Level (conversion and lo_balun benches, CI)
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - IF output common mode
     - 0.62 V
     - 0.37 V
     - 0.49 V
     - 0.89 V
   * - LO differential swing at the quad gates, peak
     - 0.63 V
     - 0.65 V
     - 0.53 V
     - 0.59 V
   * - LO common mode at the quad gates, peak
     - 4.2 mV
     - 7.8 mV
     - 6.8 mV
     - 10.4 mV

Mismatch
--------

The mismatch rows take 30 fixed-seed samples of the kit's device mismatch on the extracted mixer, before any trim, each at the corner where its nominal figure has the least margin (CI run of 0d76eda). The LO balun rows run on the .ac over the band and one -5 dBm transient at 2.50 GHz, the worst frequency at both of their corners, and the conversion gain row at 2.50 GHz, where the gain was the least of the band in each of 30 samples of the three-frequency bench at tt (commit 7c72286).

.. list-table::
   :header-rows: 1

   * - Figure (30 samples)
     - Corner
     - Least
     - Greatest
     - Sigma
     - Limit on the worst
   * - LO balun phase imbalance
     - ss_hot
     - 2.27 deg
     - 3.29 deg
     - 0.28 deg
     - at most 5 deg
   * - LO balun amplitude imbalance
     - ff_hot
     - 0.34 dB
     - 0.82 dB
     - 0.11 dB
     - at most 1 dB
   * - Conversion gain at 2.50 GHz
     - tt
     - 13.58 dB
     - 14.12 dB
     - 0.15 dB
     - at least 2 dB
   * - LO-to-IF isolation
     - tt
     - 67.95 dB
     - 76.28 dB
     - 2.4 dB
     - at least 30 dB

The LO balun's amplitude imbalance at ff_hot is 0.60 dB without mismatch, and the worst of the 30 samples stays 0.18 dB under the limit. Before the core was redrawn with both-end gate contacts and a re-centred CS/CG ratio, the nominal figure there was 0.82 dB and 3 of 30 samples exceeded 1 dB (CI run of 7c72286).

Noise
-----

The noise figure is an estimate, and it is the one row that is not met: 12.30 dB at tt and 14.09 dB at ss_hot against a 12 dB stretch goal (CI run of 0d76eda). ngspice has no periodic noise analysis and its devices are silent in a transient. The noise bench therefore holds the quad at each LO extreme with sources on its gates, runs ``.noise`` over the band with the output at the quad drains, and scales the held noise factor by pi^2/8 for the switching gain of 2/pi in each sideband. The estimate leaves out the quad's own noise while it switches and the noise folded from the LO harmonics. The circuit has not been designed for noise.

Noise contributors
~~~~~~~~~~~~~~~~~~

The datasheet bench ``noise_breakdown`` runs the noise bench's two held states with ngspice's noise summary, which gives the output noise of every noise generator. ``lbm_measure.noise_breakdown`` groups the generators by schematic device: each extracted finger and resistor is matched to the schematic device with the same gate, drain-source pair, bulk and kind. Devices that share every net, such as the two halves of one resistor load, form one group. Shorted dummies form a group of their own. A generator that matches no device fails the run, as does a sum of the groups more than 1 % off ngspice's total. The shares below are of the output noise power at 2.45 GHz. The mean weights each state by its noise referred to the source, as the noise figure does.

The run is ``make noise-breakdown``, at commit 7496199, with the core, the IF buffer and the bias network all extracted. At ss_hot the groups sum to the total within 1e-8 %, and the same run gives a noise figure of 14.13 dB (13.22 dB held in either state). At tt it gives 12.28 dB, as does the noise bench itself (``signoff sim signoff/mixer.toml noise --corner tt`` on the same layout).

.. list-table::
   :header-rows: 1

   * - Device (ss_hot)
     - Role
     - State a
     - State b
     - Mean
     - Mean at tt
   * - xcore.xrf.xmcs
     - RF balun, CS device
     - 13.24 %
     - 13.46 %
     - 13.35 %
     - 13.90 %
   * - xcore.xrf.xmsink
     - RF balun, rf_x sink
     - 12.44 %
     - 12.43 %
     - 12.43 %
     - 17.39 %
   * - xcore.xgil.xgm_p
     - gm pair
     - 7.66 %
     - 7.50 %
     - 7.58 %
     - 4.86 %
   * - xcore.xgil.xgm_n
     - gm pair
     - 7.45 %
     - 7.60 %
     - 7.52 %
     - 4.79 %
   * - xcore.xgil.xbleed_p
     - bleeder
     - 6.22 %
     - 6.22 %
     - 6.22 %
     - 6.09 %
   * - xcore.xgil.xrdeg_n
     - degeneration resistor
     - 5.90 %
     - 5.99 %
     - 5.94 %
     - 5.51 %
   * - xcore.xgil.xrdeg_p
     - degeneration resistor
     - 5.99 %
     - 5.89 %
     - 5.94 %
     - 5.50 %
   * - xcore.xgil.xbleed_n
     - bleeder
     - 5.84 %
     - 5.83 %
     - 5.83 %
     - 5.70 %
   * - xcore.xgil.xrl_p
     - Gilbert load
     - 4.77 %
     - 4.78 %
     - 4.77 %
     - 3.51 %
   * - xcore.xgil.xrl_n
     - Gilbert load
     - 4.48 %
     - 4.47 %
     - 4.48 %
     - 3.29 %
   * - rrf
     - 50 ohm source
     - 6.15 %
     - 6.14 %
     - 6.15 %
     - 7.54 %

These ten make 74.1 % of the output noise at ss_hot. Next come the rf_x sink's reference diode xcore.xrf.xmsinkdiode (3.88 %), the RF balun's loads (3.59 % and 3.01 %), the sink's pfet feed xcore.xrf.xpsink (1.76 %), the CG device (1.52 %) and each quad device at 2.6 to 2.8 % in the state in which it conducts. The LO balun, the IF buffer and the bias network together stay below 0.4 %.

The next design step should aim at the RF balun, whose devices hold 39.7 % of the output noise at ss_hot, six times the source's share. Within it, the rf_x sink with its reference diode and pfet feed is the largest group at both corners (18.1 % at ss_hot, 28.6 % at tt), ahead of the CS device (13.3 %) and of the whole gm pair (15.1 %). Reaching 12 dB at ss_hot needs 38 % of the output noise removed, about the RF balun's whole share, while removing the sink's part alone would leave the estimate near 13.2 dB.

LO port
-------

The LO balun sits behind a resistive pad, 272 ohm to vss at the pin and 25 ohm in series, which holds the common-gate source near 0.1 V peak so that the two branches limit alike at -5 dBm. The pad completes the 50 ohm match and costs LO power. At -5 dBm available, the block bench ``lo_pad`` (``benches/blocks/lo_pad.sp``, on the schematic, commit 5caabb6) finds these powers, each the mean over 49 LO periods after 60 ns:

.. list-table::
   :header-rows: 1

   * - LO power
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - into the pin
     - -5.16 dBm
     - -5.15 dBm
     - -5.18 dBm
     - -5.17 dBm
   * - burnt in the pad
     - -7.77 dBm
     - -7.59 dBm
     - -7.93 dBm
     - -7.93 dBm
   * - on into the balun
     - -8.62 dBm
     - -8.82 dBm
     - -8.46 dBm
     - -8.45 dBm
   * - pad loss
     - 3.46 dB
     - 3.67 dB
     - 3.28 dB
     - 3.28 dB

So about half the LO power is spent in the pad, and an LO source must supply about 3.5 dB more than an unpadded balun would need for the same drive.

The real-number model
---------------------

``model/lbm_mixer_model.sv`` is a real-number SystemVerilog model of the mixer for system simulation. It runs in Icarus Verilog 13 and Verilator 5. The RF input is the complex envelope x about the LO at the RF pin, and the differential IF at the loads is

    v_if = G_rf k_rf G_sw(V_lo) G_buf c(abs(x)) Re{x}

with k_rf = abs(1 + (1 + a) e^(j phi)) / 2 for the RF balun's amplitude error a and phase error phi, the switching law G_sw(V_lo) = G_SW_MAX tanh(V_lo / LO_SAT_V), a fit through two LO levels, and the Rapp curve c(A) = (1 + (A / RAPP_SAT_V)^(2p))^(-1/(2p)), a fit through two compression steps. The LO balun's imbalance does not scale the gain of the hard-switched quad. It sets the LO common mode at the quad gates, and FT_GAIN times that common mode is the LO feedthrough, a separate output at the LO frequency. FT_GAIN is a fit, made afresh at each corner through the transistors' LO tone at the loads at -5 dBm of LO, so the model's feedthrough matches that run by construction. On the extracted core without mismatch most of the feedthrough comes from the differential LO through the small asymmetries of the drawn quad, so the model's feedthrough holds near the LO balance of that run, and does not predict how it moves when that balance moves (see the design failures). The module's defaults are the tt column of the table below, written into the file by ``python3 -m lbm_measure.model_defaults``, which names the run there.

The model bench (``python3 -m lbm_measure.model_bench``, bench ``model`` in ``signoff/mixer.toml``) takes every parameter from its own runs on the extracted core at the corner. G_rf, a, phi and the pin's share of the source come from an .ac of rf_in to rf_gp and rf_gn every 20 MHz over the band, and G_buf from an .ac at 20 MHz with a test current into the quad drains. Four transients with the RF at 2.44 GHz and the LO at 2.42 GHz give the rest: G_sw and the LO balun's imbalance with the LO at -5 and -11 dBm and the RF at -40 dBm, and the Rapp fit with the RF at -12 and -6 dBm and the LO at -5 dBm. The fits run at 2.44 GHz rather than 2.45 GHz because one 50 ns IF period holds whole periods of 2.44 and 2.42 GHz on the 12.5 ps grid, where 2.45 and 2.43 GHz need 100 ns. The parameters at each corner, with G_rf, a, phi and the pin's share at 2.44 GHz (bench ``model`` in the CI run of commit 0d76eda, extracted mixer):

.. list-table::
   :header-rows: 1

   * - Parameter
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - G_RF
     - 4.492
     - 5.024
     - 3.605
     - 3.915
   * - RF_AMP_ERROR
     - -0.0076
     - -0.0453
     - -0.0469
     - 0.0362
   * - RF_PHASE_ERROR_DEG
     - -0.72
     - -0.66
     - -1.14
     - -0.30
   * - G_SW_MAX, tanh fit
     - 1.355
     - 1.432
     - 1.249
     - 1.241
   * - LO_SAT_V, tanh fit
     - 0.267 V
     - 0.240 V
     - 0.290 V
     - 0.324 V
   * - G_BUF
     - 0.844
     - 0.824
     - 0.819
     - 0.852
   * - RAPP_SAT_V, Rapp fit
     - 0.117 V
     - 0.101 V
     - 0.140 V
     - 0.132 V
   * - RAPP_P, Rapp fit
     - 1.39
     - 1.48
     - 1.26
     - 1.31
   * - LO_AMP_ERROR
     - 0.014
     - -0.031
     - -0.021
     - 0.070
   * - LO_PHASE_ERROR_DEG
     - -1.23
     - -2.08
     - -2.62
     - -0.78
   * - FT_GAIN, fit
     - 0.0976
     - 0.0414
     - 0.0513
     - 0.0453
   * - V_lo at the quad gates at -5 dBm
     - 0.630 V
     - 0.660 V
     - 0.531 V
     - 0.590 V
   * - V_lo at the quad gates at -11 dBm
     - 0.314 V
     - 0.328 V
     - 0.267 V
     - 0.295 V

The model's gain is then compared with the transistors' at two conditions that no parameter run uses, each in a pin-to-load transient of its own. At low_edge the RF is at -30 dBm and 2.40 GHz and the LO at -8 dBm and 2.38 GHz, a LO level between the fitted ones. At high_edge the RF is at -9 dBm and 2.50 GHz, a compression step that was not fitted, and the LO at -5 dBm and 2.48 GHz. The model takes G_rf, a, phi and the pin's share from the .ac at the comparison's frequency, and V_lo at -8 dBm from a fit in dB between the -5 and -11 dBm runs, never from the held-out run. The bench refuses a table of runs in which a comparison sits at the RF frequency of a parameter run, uses only the parameter runs' levels, or has its LO outside the fitted levels. Every run settles for 20 ns and is measured over the next 50 ns, one IF period, which holds whole periods of its RF and LO on the 12.5 ps grid (at tt the step from 10 to 12.5 ps moved gain_error_db from 0.197 to 0.190 dB). On a copy of commit 18ee61d, with the 10 ps grid, every run 170 ns long and measured over its last IF period (``signoff sim`` at tt), gain_error_db moved by 0.001 dB, each high_edge gain by 0.018 dB and LO_PHASE_ERROR_DEG by 0.02 deg. At low_edge the bench also prints the LO tone at the loads beside the model's feedthrough, and no row reads them. It leaves them out at high_edge, where the LO level was fitted and the LO tone at the loads under -9 dBm of RF was still drifting after 150 ns in that run (403, 315 and 276 uV in three successive IF periods at tt). The figures of the same runs:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - low_edge, model gain
     - 13.562 dB
     - 14.907 dB
     - 9.833 dB
     - 11.163 dB
   * - low_edge, transistors' gain
     - 13.496 dB
     - 14.815 dB
     - 9.916 dB
     - 11.204 dB
   * - low_edge, model minus transistors
     - 0.066 dB
     - 0.092 dB
     - -0.083 dB
     - -0.041 dB
   * - high_edge, model gain
     - 11.913 dB
     - 12.581 dB
     - 8.871 dB
     - 10.226 dB
   * - high_edge, transistors' gain
     - 11.747 dB
     - 12.384 dB
     - 8.725 dB
     - 10.085 dB
   * - high_edge, model minus transistors
     - 0.166 dB
     - 0.197 dB
     - 0.146 dB
     - 0.142 dB
   * - V_lo at -8 dBm, fit
     - 0.445 V
     - 0.465 V
     - 0.376 V
     - 0.417 V
   * - V_lo at -8 dBm, transistors
     - 0.448 V
     - 0.469 V
     - 0.379 V
     - 0.419 V
   * - LO at the loads at low_edge, model
     - 278.6 uV
     - 229.9 uV
     - 244.1 uV
     - 327.4 uV
   * - LO at the loads at low_edge, transistors
     - 280.3 uV
     - 234.7 uV
     - 248.0 uV
     - 327.1 uV

The model reads high at high_edge at every corner, by 0.14 to 0.20 dB, and model_gain_error is that difference. At the held-out LO level the model's feedthrough is within 2.1 percent of the transistors'.

``doc/model_records.rst`` holds the records too long for CI, made from the model with the tt parameters: the gain against RF input power from -40 to 0 dBm and a 10 us output spectrum with the LO feedthrough. The model's 1 dB point there (-12.24 dBm) lies close to the fitted -12 dBm step, so its agreement with the transistors' -12.35 dBm (compression bench at 2.45 GHz, CI run of 7c72286) is largely built in. The same holds for the spectrum's LO-to-IF isolation (75.53 dB against the transistors' nominal 75.6 dB at tt), because FT_GAIN is fitted at -5 dBm of LO.

Main curves
-----------

The curves come from ``make datasheet`` (decks under ``benches/datasheet/``, commit 8b52ade, whose layout is that of 0d76eda), with every block extracted, with the RF at -30 dBm and the LO at -5 dBm unless the curve sweeps them. Each picture names its run in its footer.

The conversion gain falls by about 0.2 dB from 2.30 to 2.60 GHz at every corner. Its least value in the band is 13.87 dB at tt, 15.03 dB at ss_cold, 10.54 dB at ss_hot and 11.90 dB at ff_hot, and over the whole sweep 13.80, 14.95, 10.47 and 11.84 dB.

.. image:: datasheet/conversion_gain_band.png

The gain falls slowly as the LO power drops, because the LO balun limits. From -10 to 0 dBm of LO it goes from 12.87 to 14.05 dB at tt (14.06 dB at -2 dBm) and from 8.93 to 10.93 dB at ss_hot, so -5 dBm is within 0.2 dB (tt) and 0.4 dB (ss_hot) of the top of the curve.

.. image:: datasheet/conversion_gain_lo_power.png

The IF output against RF input power at tt comes from the compression bench (-30 to -6 dBm in 2 dB steps). The small-signal gain is 13.91 dB and the input 1 dB point -11.97 dBm, where the IF output is -21.76 dBm into the 10 kohm differential load. The point sits 0.87 dB under the slope-1 line of available power rather than 1 dB, because the gain is taken over the voltage at the pin, which rises by about 0.13 dB against the available power at that level.

.. image:: datasheet/compression.png

The LO balun's imbalance at the quad gates is shown both from the .ac at the bias point over the band and from the transient at -5 dBm at 2.40, 2.45 and 2.50 GHz. The rows take the worse of the two. The phase is set by the .ac at every corner (at most 2.84 deg at ss_hot), and the amplitude by the transient at ff_hot (0.60 dB) and by the .ac at tt, ss_cold and ss_hot (0.15, 0.60 and 0.46 dB).

.. image:: datasheet/lo_balun_imbalance.png

The input return loss is from a small-signal .ac at the bias point with the LO off, from a 50 ohm source. In the band it is at least 10.31 dB at the RF port and 13.45 dB at the LO port over the corners, and over 2.0 to 3.0 GHz at least 9.91 and 13.26 dB. The LO port's match under its -5 dBm drive was not simulated, but the lo_pad bench above finds -5.15 to -5.18 dBm of the -5 dBm available going into the pin.

.. image:: datasheet/return_loss.png

The model's gain against RF input power from -40 to 0 dBm and its output spectrum are in ``doc/model_records.rst``.

.. image:: model_gain_curve.png

Not built or not met
--------------------

``signoff/pending`` lists what is open, and CI prints it. At this revision it holds three rows: the double-sideband noise figure, a stretch goal, missed at tt, ss_hot and ff_hot as given above, the CI time over its budget, and the core's supply drop on the RC extraction, which is not yet reconciled with the figure worked out by hand (``doc/rc_record.rst``).

The design has no logic that acts during a run. pd is a static pin that drives one inverter in lbm_bias, and the gates of the balun clamps and of the IF buffer's power-down switch directly, so there is no logic bench, no OpenROAD flow and no logic fault. No block is a feedback amplifier and none biases itself. Every bias is a mirror or a diode-connected replica fed from iref through lbm_bias, and the only loops are diode connections (two of them, the RF balun's CS replica and the bias network's reference, through a level-shift resistor), so stability and start-up have nothing to show.
