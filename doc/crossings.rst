Block benches at the crossings
==============================

The sign-off corners tie the process to the rest of the range: ss_cold puts slow transistors with high passives at 1.62 V and 0 C, and ff_hot puts fast transistors with low passives at 1.98 V and 100 C. The supply (1.62 to 1.98 V) and temperature (0 to 100 C) ranges of the specification allow other combinations, and each block's shortest bench is run once at these crossings, outside CI, before the corners count as closed.

Every block is on transistors with junction areas. The OTA is its Magic extraction from the drawn layout, as in sign-off, and the other blocks are schematics with estimated wire loads.

Crossings
---------

Each run pins the crossing's own temperature, so the 0 C and 100 C list that some rows give in their ``at`` does not apply here. The temperature in the table is the only one each bench ran at.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives (res and cap)
   * - ss_hot
     - ss
     - 1.62
     - 100
     - high
   * - ff_hot_low_vdd
     - ff
     - 1.62
     - 100
     - low
   * - ff_cold
     - ff
     - 1.98
     - 0
     - low
   * - ss_low_rc
     - ss
     - 1.62
     - 0
     - low
   * - ff_high_rc
     - ff
     - 1.98
     - 100
     - high
   * - sf
     - sf
     - 1.8
     - 27
     - nominal
   * - fs
     - fs
     - 1.8
     - 27
     - nominal

The crossings are corners of benches/crossings.toml, which includes the sign-off configuration and adds only these corners. It stays out of signoff/ because CI runs every configuration there, and every row without a corner list would then run at all seven crossings.

Running them
------------

``make crossings`` runs ota_ac, ota_cm, ota_step, fir_az_pm, fir_impulse, wakeup, cmp_decide and cdac_settle at each crossing, five runs at a time, as

.. code-block:: sh

   signoff sim benches/crossings.toml BENCH --corner CROSSING --at temp=T -j 1 --out build/crossings/CROSSING/BENCH

Each figure is then judged against the rows of the sign-off configuration that read it, with the limits taken from the configuration itself. A run that fails or prints no figure shows as failed, and the target exits non-zero unless every figure is met.


Results
-------

``make crossings`` ran on 2026-12-23 on the design of commit 51cf1bc, with the 12 um autozero switches and the extracted OTA, in 9 min 4 s of wall time with five runs at once on a shared 8-core machine. In that run the wake-up bench did not yet check that the output starts outside the band, so at ff_high_rc, where the first sample after release was already inside it, it printed no figure. Its seven runs were repeated with the committed bench by ``make crossings CROSSINGS_BENCHES=wakeup CROSSINGS_OUT=build/crossings_wakeup`` (2 min 35 s). The wakeup row below comes from that second command and every other row from the first. All 77 figures are met, including the row fir_az_pm_low_passives that the crossing configuration keeps for ss_low_rc.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - ss_hot
     - ff_hot_low_vdd
     - ff_cold
     - ss_low_rc
     - ff_high_rc
     - sf
     - fs
   * - ota_ac.gain_db
     - at least 55
     - 60.46
     - 59.41
     - 65.67
     - 63.64
     - 65
     - 64.42
     - 65.36
   * - ota_ac.pm_deg
     - at least 60
     - 102.7
     - 97.77
     - 99.65
     - 101.2
     - 101.9
     - 101.7
     - 101.1
   * - ota_cm.pm_deg
     - at least 45
     - 103.3
     - 101.1
     - 102.5
     - 102.8
     - 103
     - 102.8
     - 103.3
   * - ota_step.settle_ns
     - at most 80
     - 49.98
     - 43.93
     - 36.58
     - 37.19
     - 49.53
     - 40.44
     - 42.47
   * - fir_az_pm.pm_deg
     - at least 45
     - 58.65
     - 56.71
     - 59.99
     - 48.57
     - 64.09
     - 62.94
     - 60.18
   * - fir_impulse.zero_error_pct
     - at most 1
     - 0.4217
     - 0.6493
     - 0.3411
     - 0.3863
     - 0.0061
     - 0.1871
     - 0.607
   * - wakeup.time_us
     - at most 5
     - 1.48
     - 1.48
     - 1.48
     - 1.48
     - 0.48
     - 1.48
     - 1.48
   * - cmp_decide.decide_ns
     - at most 8
     - 2.347
     - 1.787
     - 1.147
     - 2.833
     - 1.198
     - 1.614
     - 1.681
   * - cmp_decide.wrong_decisions
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - cdac_settle.open_delay_ns
     - at least 1
     - 4.301
     - 3.335
     - 2.021
     - 3.969
     - 2.406
     - 2.931
     - 2.765
   * - cdac_settle.ref_tau_ns
     - at most 2
     - 1.207
     - 0.6326
     - 0.5855
     - 0.7914
     - 0.7045
     - 0.924
     - 0.6175

The wake-up figure is counted in whole conversions, because the bench samples the output common mode once a conversion, 480 ns into it, and reports the first sample after which every sample stays within 10 mV of the last one. At ff_high_rc the first sample after release was already inside the band.

The largest zero error is 0.65 % at ff_hot_low_vdd, and the smallest autozero margin is 48.6 degrees at ss_low_rc.

First run
---------

The first ``make crossings`` ran on 2026-12-23 on commit 07da95f, with the OTA as a schematic with its estimated wire loads, 8 um autozero switches and the wake-up bench as it stood then. 75 of 77 figures were met. Two were missed, and both are mended in the runs above.

Autozero loop at ss_low_rc
~~~~~~~~~~~~~~~~~~~~~~~~~~

fir_az_pm read 43.5 degrees at ss_low_rc against 45. The loop crossed unity at 173 MHz, against 141 MHz at ss_cold, which differs only in its high passives. In autozero the OTA outputs are loaded mostly by MIM (the 500 fF load capacitors and the paths through C2 and the top plates), so 18.7 % less MIM capacitance moves the crossing up, while the pole of the lvt autozero switches against the OTA inputs, weakest at ss and 1.62 V, stays put. This crossing, with slow transistors and fast passives, is the one that no sign-off corner covers. We tried the fixes on copies of that run's netlist at ss_low_rc.

.. list-table::
   :header-rows: 1

   * - Change
     - Unity crossing (MHz)
     - Phase margin (deg)
   * - none
     - 173
     - 43.5
   * - load capacitors 650 fF
     - 157
     - 45.5
   * - load capacitors 800 fF
     - 144
     - 47.4
   * - autozero switches 12 um
     - 182
     - 49.6


The autozero switches are now 12 um, since larger load capacitors buy less margin and cost settling at every corner. A copy of the project with 12 um switches gave offset_az of 0.67 mV at 3 sigma of 30 samples at ss_cold (0.69 mV at 8 um). The case is kept as the row fir_az_pm_low_passives in benches/crossings.toml, which ``make crossings`` judges. It is not in the sign-off configuration, because the ss_low_rc corner there would also run every locked row without a corner list, mean_code among them, which would add three whole-converter runs to CI.

Wake-up at ff_high_rc
~~~~~~~~~~~~~~~~~~~~~

The wake-up bench read 6.59 us at ff_high_rc against 5 us. Its output common mode reached the band in about 1.2 us but then wandered between 0.901 V and 0.918 V, stepping by a different amount at each refresh edge. With the default truncation-error tolerance and steps of up to 0.5 ns, ngspice shared the charge of the 25 fF refresh capacitors with the 100 fF sense capacitors wrongly at each edge. A 0.1 ns or 0.025 ns maximum step, or ``trtol=1`` at 0.5 ns, gave 1.25, 1.21 and 1.21 us, with the common mode settled near 0.94 V.

With ``trtol=1`` the common mode repeats in every conversion, but at ff_hot with the extracted OTA it ripples by 24 mV peak to peak between refresh edges, so a 10 mV band around its mean was left in every conversion. The bench now sets ``trtol=1`` and samples the common mode once a conversion, as described under Results.

Note that the settled common mode sits at 0.93 to 0.94 V, not at the 0.9 V that the refresh capacitors store. No row reads it.
