Crossings
=========

The sign-off corners pair slow silicon with cold or hot and a passive corner, and fast silicon with hot and high supply. The specification's ranges also allow slow silicon with typical passives and fast hot silicon at the low supply, so we ran each block's shortest bench once at those crossings, outside CI. The corners are defined in ``benches/blocks/crossings.toml``:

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

Each row below is from ``signoff sim benches/blocks/BLOCK.toml BENCH --corner ss_cold_typ,ss_hot_typ,ff_hot_low`` on the schematic. Every block kept working at every crossing, and no figure left its block target.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_cold_typ
     - ss_hot_typ
     - ff_hot_low
   * - rf_balun_ac
     - worst gain over the band
     - 13.93 dB
     - 13.21 dB
     - 12.02 dB
   * - rf_balun_ac
     - amplitude / phase imbalance
     - 0.24 dB / 0.07 deg
     - 0.32 dB / 0.30 deg
     - 0.17 dB / 0.24 deg
   * - rf_balun_ac
     - worst S11
     - -11.8 dB
     - -11.8 dB
     - -11.5 dB
   * - lo_balun_tran
     - amplitude / phase imbalance at -5 dBm
     - 0.22 dB / 0.74 deg
     - 0.09 dB / 1.58 deg
     - 0.16 dB / 0.29 deg
   * - lo_balun_tran
     - differential swing, peak
     - 0.78 V
     - 0.74 V
     - 0.72 V
   * - gilbert_lin
     - small-signal gain / drop at 0.19 V peak
     - 2.18 dB / 0.13 dB
     - 1.46 dB / 0.14 dB
     - 0.16 dB / 0.15 dB
   * - gilbert_lin
     - least tail / pair margin over Vdsat
     - 0.13 V / 0.13 V
     - 0.13 V / 0.08 V
     - 0.10 V / 0.23 V
   * - gilbert_lin
     - least quad Vds
     - 0.22 V
     - 0.17 V
     - 0.17 V
   * - if_buffer_gain
     - gain / output common mode / sink Vds
     - -1.91 dB / 0.25 V / 0.25 V
     - -2.02 dB / 0.32 V / 0.32 V
     - -1.58 dB / 0.40 V / 0.40 V
   * - bias_currents
     - output current / current in power-down
     - 92.4 uA / 1.4 pA
     - 95.7 uA / 9.0 pA
     - 96.0 uA / 9.0 pA

The IF buffer bench drives its inputs at vdd - 0.55 V, the level that the Gilbert loads give near the slow corners. The Gilbert cell's own gain is lowest at ff_hot_low, 0.16 dB, because its loads are low and its pair runs at a high Vdsat there.

The whole mixer was run at the same crossings with ``signoff sim benches/blocks/mixer.toml conversion lo_balun --corner ss_cold_typ,ss_hot_typ,ff_hot_low`` (``make crossings``), which takes the sign-off configuration and adds these corners:

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - ss_cold_typ
     - ss_hot_typ
     - ff_hot_low
   * - conversion
     - worst gain over the band
     - 14.46 dB
     - 13.21 dB
     - 11.01 dB
   * - conversion
     - supply current
     - 13.56 mA
     - 14.40 mA
     - 14.57 mA
   * - conversion
     - least quad Vds
     - 0.26 V
     - 0.21 V
     - 0.24 V
   * - lo_balun
     - amplitude / phase imbalance, worst of .ac and -5 dBm
     - 0.49 dB / 1.72 deg
     - 0.28 dB / 2.37 deg
     - 0.21 dB / 1.26 deg
