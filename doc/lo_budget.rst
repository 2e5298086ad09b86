LO capacitance budget
=====================

The LO balun's balance at the quad gates depends on the capacitance of four nets: the balun outputs lo_p and lo_n, and the quad gates lo_gp and lo_gn behind their coupling capacitors. Routing adds capacitance to each of them, and only the difference within a pair moves the balance to first order. We measured how much each net can take before the layout is drawn, so the LO pairs can be routed to a budget and the extracted values compared with it.

The bench ``benches/blocks/lo_cap_budget.sp`` adds a capacitor of 10, 20 and 40 fF to one net at a time and measures the balance at the quad gates as the ``lo_balun`` bench does: an ``.ac`` sweep of 11 points over 2.40 to 2.50 GHz and a -5 dBm transient at 2.40, 2.45 and 2.50 GHz. Here the errors keep their sign. Phase is the angle of lo_gp over -lo_gn, so a positive value means lo_gp leads, and amplitude is 20 log10 of lo_gp over lo_gn. It was run on the schematic (kit sizes, no wire loads) with ``signoff sim benches/blocks/lo_budget.toml lo_cap_budget --corner ss_cold,ff_hot --schematic`` (``make lo-budget``).

Measured balance
----------------

Each cell gives the largest phase error over the band (``.ac``), then the largest amplitude error from either analysis, with its sign.

.. list-table::
   :header-rows: 1

   * - Extra capacitance
     - ss_cold phase
     - ss_cold amplitude
     - ff_hot phase
     - ff_hot amplitude
   * - none
     - +2.56 deg
     - +0.49 dB
     - +0.87 deg
     - -0.59 dB
   * - 10 / 20 / 40 fF on lo_p
     - +0.92 / -0.70 / -3.85 deg
     - +0.42 / +0.35 / +0.18 dB
     - -0.62 / -2.10 / -4.99 deg
     - -0.64 / -0.71 / -0.85 dB
   * - 10 / 20 / 40 fF on lo_n
     - +4.08 / +5.57 / +8.47 deg
     - +0.57 / +0.65 / +0.83 dB
     - +2.21 / +3.53 / +6.14 deg
     - -0.54 / -0.49 / -0.39 dB
   * - 10 / 20 / 40 fF on lo_gp
     - +1.21 / -0.11 / -2.51 deg
     - +0.30 / -0.19 / -0.58 dB
     - -0.33 / -1.43 / -3.51 deg
     - -0.80 / -1.01 / -1.43 dB
   * - 10 / 20 / 40 fF on lo_gn
     - +3.81 / +5.00 / +7.22 deg
     - +0.69 / +0.89 / +1.28 dB
     - +1.94 / +2.95 / +4.85 deg
     - -0.38 / -0.18 / +0.49 dB

The response is close to linear up to 20 fF. Capacitance on a balun output moves the phase by 0.14 to 0.16 deg/fF and the amplitude by 0.005 to 0.008 dB/fF. Capacitance on a quad gate moves the phase by 0.11 to 0.13 deg/fF and the amplitude by about 0.02 dB/fF, because the 0.5 pF coupling capacitor and the gate's own capacitance form a divider. The sign is that of the net: more on lo_p or lo_gp lags lo_gp, more on lo_n or lo_gn lags lo_gn.

Budget
------

With Db = C(lo_n) - C(lo_p) and Dg = C(lo_gn) - C(lo_gp), in fF, the slowest-cold and fastest-hot corners give the phase error as about 2.6 + 0.15 Db + 0.12 Dg and 0.9 + 0.14 Db + 0.11 Dg degrees, and the amplitude error at ff_hot as about -0.59 + 0.005 Db + 0.02 Dg dB. Holding the specification's 5 degrees and 1 dB at both corners then needs:

.. list-table::
   :header-rows: 1

   * - Pair
     - Difference allowed alone, for 5 deg and 1 dB
     - Difference allowed alone, for the 3 deg stretch
   * - lo_p, lo_n (Db)
     - -40 to +16 fF
     - -27 to +3 fF
   * - lo_gp, lo_gn (Dg)
     - -20 to +20 fF
     - -20 to +3 fF

Both pairs share the phase budget, so the layout aims at a difference of at most 5 fF in each pair. The schematic already leads by 2.6 deg at ss_cold and 0.9 deg at ff_hot, so a few fF more on lo_p than on lo_n would centre the phase between the corners, which is the trim that the extracted core is tuned with if it needs one. Equal capacitance added to both nets of a pair lowers the LO swing but leaves the balance, and is not budgeted here.

Extracted core
--------------

The drawn LO pairs were compared with the budget on the extracted core, from the netlist that ``signoff run signoff/core.toml`` extracts (capacitance only). Each figure sums every extracted wiring capacitance that touches the net, to vss and to other nets, and leaves out the devices' own capacitance.

.. list-table::
   :header-rows: 1

   * - Pair
     - p net
     - n net
     - Difference (n - p)
     - Budget for 5 deg and 1 dB
   * - lo_p, lo_n
     - 70.1 fF
     - 78.3 fF
     - +8.2 fF, and -1.3 fF with the 9.5 fF trim on lo_p
     - -40 to +16 fF
   * - lo_gp, lo_gn
     - 50.1 fF
     - 50.5 fF
     - +0.4 fF
     - -20 to +20 fF

The balun outputs differ mostly inside the devices' own drain metal, because the CS half carries more fingers than the CG half. The LO balun therefore carries a 2 x 2 um MIM (xtrim, about 9.5 fF) on out_p, which is a device of the schematic. The quad-gate pair is mirrored about the Gilbert cell's axis and differs by under half a fF. On the extracted core the LO balance at the quad gates stays within 2.9 deg and 0.81 dB at every corner (``lo_balun`` and ``core_lo_balun``, see the README).
