Crossings
=========

The sign-off corners pair slow silicon with cold or hot and a passive corner, and fast silicon with hot and high supply. The specification's ranges also allow slow silicon with typical passives, fast hot silicon at the low supply, and fast silicon with high passives at the high supply, cold or hot. We run each block's shortest bench and the whole mixer once at those crossings, outside CI. The corners are defined in ``benches/blocks/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Passives
   * - ss_cold_typ
     - ss
     - 1.62 V
     - -40 C
     - typical
   * - ss_hot_typ
     - ss
     - 1.62 V
     - 105 C
     - typical
   * - ff_hot_low
     - ff
     - 1.62 V
     - 105 C
     - low
   * - ff_cold_high
     - ff
     - 1.98 V
     - -40 C
     - high
   * - ff_hot_high
     - ff
     - 1.98 V
     - 105 C
     - high

The two fast corners with high passives were added after the first circuit had been reviewed. There the Gilbert loads drop more than at any sign-off corner, while the quad gate bias hung only 50 mV below vdd, and the quad's least Vds came to 0.08 V, under the project's 0.1 V row. The quad gate-bias resistor xrlob was raised from 500 ohm to 1.1 kohm, so the gates now sit 110 mV below vdd, and the tables below are from that circuit.

Blocks
------

Each row below is from ``signoff sim benches/blocks/BLOCK.toml BENCH --corner ss_cold_typ,ss_hot_typ,ff_hot_low,ff_cold_high,ff_hot_high`` on the schematic. Every block kept working at every crossing.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_cold_typ
     - ss_hot_typ
     - ff_hot_low
     - ff_cold_high
     - ff_hot_high
   * - rf_balun_ac
     - worst gain over the band
     - 14.05 dB
     - 13.35 dB
     - 12.13 dB
     - 17.49 dB
     - 14.75 dB
   * - rf_balun_ac
     - amplitude / phase imbalance
     - 0.19 dB / 0.20 deg
     - 0.27 dB / 0.01 deg
     - 0.13 dB / 0.04 deg
     - 0.78 dB / 0.86 deg
     - 0.37 dB / 0.29 deg
   * - rf_balun_ac
     - worst S11
     - -12.4 dB
     - -12.4 dB
     - -12.1 dB
     - -11.4 dB
     - -12.4 dB
   * - lo_balun_tran
     - amplitude / phase imbalance at -5 dBm
     - 0.02 dB / 0.38 deg
     - 0.13 dB / 0.22 deg
     - 0.40 dB / 0.50 deg
     - 0.63 dB / 1.82 deg
     - 0.72 dB / 1.37 deg
   * - lo_balun_tran
     - differential swing, peak
     - 0.77 V
     - 0.73 V
     - 0.70 V
     - 0.86 V
     - 0.83 V
   * - gilbert_lin
     - small-signal gain / drop at 0.19 V peak
     - 2.30 dB / 0.14 dB
     - 1.59 dB / 0.16 dB
     - 0.35 dB / 0.15 dB
     - 2.61 dB / 0.11 dB
     - 1.36 dB / 0.10 dB
   * - gilbert_lin
     - least tail / pair margin over Vdsat
     - 0.13 V / 0.08 V
     - 0.13 V / 0.03 V
     - 0.10 V / 0.19 V
     - 0.24 V / 0.39 V
     - 0.24 V / 0.31 V
   * - gilbert_lin
     - least quad Vds
     - 0.27 V
     - 0.22 V
     - 0.22 V
     - 0.17 V
     - 0.14 V
   * - if_buffer_gain
     - gain / output common mode (the sink's Vds)
     - -1.91 dB / 0.25 V
     - -2.02 dB / 0.32 V
     - -1.58 dB / 0.40 V
     - -0.99 dB / 0.66 V
     - -1.27 dB / 0.73 V
   * - bias_currents
     - output current / current in power-down
     - 92.4 uA / 1.4 pA
     - 95.7 uA / 9.0 pA
     - 96.0 uA / 9.0 pA
     - 98.0 uA / 2.1 pA
     - 99.9 uA / 10.7 pA

The IF buffer bench drives its inputs at vdd - 0.55 V, the level that the Gilbert loads give near the slow corners. The Gilbert cell's own gain is lowest at ff_hot_low, 0.35 dB, because its loads are low and its pair runs at a high Vdsat there. The lower quad gates cost the gm pair some drain voltage, and its least margin over Vdsat at the peak of a 0.19 V drive is 26 mV at ss_hot_typ. The pair still stays in saturation over the whole cycle, and the gain drops by only 0.16 dB there.

Whole mixer
-----------

The whole mixer ran at the same crossings with ``make crossings``, which runs ``signoff sim benches/blocks/mixer.toml conversion lo_balun --samples 0`` at these corners. That configuration takes the sign-off one, so lbm_core is the drawn core as extracted by signoff from ``build/layout/lbm_core.gds`` and lbm_if_buffer and lbm_bias are schematics.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_cold_typ
     - ss_hot_typ
     - ff_hot_low
     - ff_cold_high
     - ff_hot_high
   * - conversion
     - worst gain over the band
     - 13.65 dB
     - 12.29 dB
     - 10.22 dB
     - 18.68 dB
     - 14.50 dB
   * - conversion
     - supply current
     - 13.41 mA
     - 14.30 mA
     - 14.89 mA
     - 15.79 mA
     - 16.27 mA
   * - conversion
     - least quad Vds
     - 0.39 V
     - 0.34 V
     - 0.33 V
     - 0.19 V
     - 0.18 V
   * - conversion
     - largest voltage across a device / quad gate to vss
     - 1.33 V / 1.83 V
     - 1.28 V / 1.81 V
     - 1.30 V / 1.80 V
     - 1.52 V / 2.23 V
     - 1.49 V / 2.20 V
   * - lo_balun
     - amplitude / phase imbalance, worst of .ac and -5 dBm
     - 0.44 dB / 2.14 deg
     - 0.22 dB / 2.95 deg
     - 0.38 dB / 1.78 deg
     - 0.53 dB / 0.13 deg
     - 0.61 dB / 0.84 deg

Every row of the specification and every project row that these two benches print holds at all five crossings. The quad keeps 0.18 V of Vds at ff_hot_high, so the F5 case no longer needs a listed row. The LO phase imbalance at ss_hot_typ, 2.95 deg, is the largest of any corner or crossing and sits just inside the 3 deg stretch goal.
