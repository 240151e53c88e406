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

``make crossings`` ran on 2026-12-25 on commit 04a2b22, with the extracted OTA, comparator and CDAC, in 7 min 34 s of wall time with five runs at once on a shared 8-core machine, beside a ``make run`` and a ``make plots``. All 84 figures are met, including the row fir_az_pm_low_passives that the crossing configuration keeps for ss_low_rc. The run before it, on commit 0c1f4fa with 25 fF refresh capacitors in the CMFB, met 83: first_common read 11.08 mV at ff_hot_low_vdd, which the 50 fF capacitors mended (doc/notes.rst, OTA settling against the CDAC's kick). The crossings were first run on the designs of commits 07da95f and 51cf1bc, with 12 um autozero switches and a 160 uA tail, and those runs are described below.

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
     - 61.98
     - 61.34
     - 66.97
     - 64.72
     - 66.39
     - 65.55
     - 66.56
   * - ota_ac.pm_deg
     - at least 60
     - 106.4
     - 99.4
     - 101
     - 103.8
     - 104.6
     - 104
     - 103.5
   * - ota_cm.pm_deg
     - at least 45
     - 106.7
     - 105.7
     - 106.6
     - 106.8
     - 106.2
     - 106.1
     - 107.5
   * - ota_step.settle_ns
     - at most 80
     - 74.89
     - 55.89
     - 45.14
     - 56.97
     - 62.76
     - 54.84
     - 56.1
   * - fir_az_pm.pm_deg
     - at least 45
     - 54.23
     - 49.57
     - 50.39
     - 45.92
     - 55.37
     - 54.4
     - 52.65
   * - fir_impulse.zero_error_pct
     - at most 1
     - 0.1515
     - 0.0593
     - 0.1165
     - 0.0219
     - 0.2324
     - 0.0211
     - 0.0671
   * - wakeup.first_common_mv
     - -10 to 10
     - 0.3989
     - 0.6961
     - 0.2634
     - 0.3433
     - 0.2464
     - 0.304
     - 0.3105
   * - wakeup.time_us
     - at most 5
     - 1.542
     - 1.542
     - 1.542
     - 1.542
     - 1.542
     - 1.542
     - 1.542
   * - cmp_decide.decide_ns
     - at most 8
     - 2.821
     - 2.097
     - 1.355
     - 3.776
     - 1.39
     - 1.957
     - 1.995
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
     - 8.658
     - 6.573
     - 3.911
     - 8.115
     - 4.62
     - 5.77
     - 5.496
   * - cdac_settle.ref_tau_ns
     - at most 2
     - 1.486
     - 0.8333
     - 0.9929
     - 1.288
     - 1.053
     - 1.462
     - 0.9732

The wake-up figure is counted in whole conversions, because the bench samples the output common mode once a conversion, 480 ns into it, and reports the first sample after which every sample stays within 10 mV of the last one, so every crossing reads the first sample after the start-up hold.

The longest settling is 74.89 ns at ss_hot, the largest zero error 0.23 % at ff_high_rc, and the smallest autozero margin 45.92 degrees at ss_low_rc, less than a degree above its limit.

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


The autozero switches went to 12 um, since larger load capacitors buy less margin and cost settling at every corner. They are 36 um since the OTA's tail doubled. A copy of the project with 12 um switches gave offset_az of 0.67 mV at 3 sigma of 30 samples at ss_cold (0.69 mV at 8 um). The case is kept as the row fir_az_pm_low_passives in benches/crossings.toml, which ``make crossings`` judges. It is not in the sign-off configuration, because the ss_low_rc corner there would also run every locked row without a corner list, mean_code among them, which would add three whole-converter runs to CI.

Wake-up at ff_high_rc
~~~~~~~~~~~~~~~~~~~~~

The wake-up bench read 6.59 us at ff_high_rc against 5 us. Its output common mode reached the band in about 1.2 us but then wandered between 0.901 V and 0.918 V, stepping by a different amount at each refresh edge. With the default truncation-error tolerance and steps of up to 0.5 ns, ngspice shared the charge of the 25 fF refresh capacitors with the 100 fF sense capacitors wrongly at each edge. A 0.1 ns or 0.025 ns maximum step, or ``trtol=1`` at 0.5 ns, gave 1.25, 1.21 and 1.21 us, with the common mode settled near 0.94 V.

With ``trtol=1`` the common mode repeats in every conversion, but at ff_hot with the extracted OTA it ripples by 24 mV peak to peak between refresh edges, so a 10 mV band around its mean was left in every conversion. The bench now sets ``trtol=1`` and samples the common mode once a conversion, as described under Results.

Note that the settled common mode sits at 0.93 to 0.94 V, not at the 0.9 V that the refresh capacitors store. No row reads it.
