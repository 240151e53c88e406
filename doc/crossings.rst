Block benches at the crossings
==============================

The sign-off corners tie the process to the rest of the range: ss_cold puts slow transistors with high passives at 1.62 V and 0 C, and ff_hot puts fast transistors with low passives at 1.98 V and 100 C. The supply (1.62 to 1.98 V) and temperature (0 to 100 C) ranges of the specification allow other combinations, and each block's shortest bench is run once at these crossings, outside CI, before the corners count as closed.

These are schematic runs. Every block is on transistors with junction areas, and the OTA carries its estimated wire loads. Nothing here is extracted.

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

The whole ``make crossings`` ran once on 2026-12-23, on commit 07da95f, in 11 min 30 s of wall time with five runs at once on a shared 8-core machine. Every run finished and printed its figures. 75 of the 77 figures are met, and two are missed: the autozero loop phase margin at ss_low_rc and the wake-up time at ff_high_rc.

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
     - 60.36
     - 59.27
     - 65.56
     - 63.6
     - 64.87
     - 64.38
     - 65.27
   * - ota_ac.pm_deg
     - at least 60
     - 103.8
     - 98.91
     - 101
     - 102.5
     - 103
     - 102.9
     - 102.3
   * - ota_cm.pm_deg
     - at least 45
     - 103.4
     - 100.4
     - 101.9
     - 102.7
     - 102.9
     - 102.6
     - 103.1
   * - ota_step.settle_ns
     - at most 80
     - 46.37
     - 40.51
     - 34.3
     - 33.12
     - 47.09
     - 37.67
     - 39.67
   * - fir_az_pm.pm_deg
     - at least 45
     - 54.65
     - 54.56
     - 60.12
     - **43.46 (missed)**
     - 64.21
     - 61.91
     - 58.83
   * - fir_impulse.zero_error_pct
     - at most 1
     - 0.1195
     - 0.591
     - 0.3291
     - 0.1532
     - 0.0254
     - 0.1363
     - 0.1914
   * - wakeup.time_us
     - at most 5
     - 1.337
     - 1.629
     - 0.6685
     - 1.191
     - **6.585 (missed)**
     - 1.21
     - 0.8778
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

The zero error at ff_hot_low_vdd (0.59 %) is met but is the largest seen at any corner so far, against 0.33 % in the sign-off run.

Autozero loop at ss_low_rc
--------------------------

The autozero loop (fir_az_pm) has 43.5 degrees at ss_low_rc, against its 45-degree row. Its log gives the unity crossing at 173 MHz with -136.5 degrees of loop phase. The same bench at ss_cold, which differs only in its high passives, crosses at 141 MHz with 49.0 degrees, and with nominal passives at 156 MHz with 46.3 degrees. In autozero the OTA outputs are loaded mostly by MIM capacitors (the 500 fF load capacitors XCl_p and XCl_n and the paths through C2 and the top plates), so 18.7 % less MIM capacitance moves the crossing up by 23 %. The poles that take the phase do not move with the MIM. The main one is that of the 8 um lvt autozero switches (xs_azp and xs_azn in kowsar_fir) against the OTA input nodes, since those switches have their least drive at ss and 1.62 V, and widening them helps most in the trials below. The OTA's folding-node pole does not scale with the MIM either. This crossing, with slow transistors and fast passives, is the one that no sign-off corner covers.

We tried the fixes on copies of this run's netlist, at ss_low_rc, without changing the cells.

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

The proposed mend is to widen the autozero switches from 8 um to 12 um (fir_w_az). Larger load capacitors buy less margin and would also cost settling time in ota_step at every corner. With 12 um switches the zero error reads 0.158 % at ss_low_rc, 0.344 % at ff_cold and 0.229 % at fs (0.153 %, 0.329 % and 0.191 % at 8 um). The wider switch dumps more channel charge at k11, but a copy of the project with 12 um switches gave offset_az of 0.67 mV at 3 sigma of 30 samples at ss_cold (0.69 mV at 8 um). In that copy fir_az_pm reads 49.6 degrees at ss_low_rc, 55.0 degrees at ss_cold and 0 C, and at least 57.8 degrees at every other crossing and sign-off corner. fir_impulse was run at only the three crossings above, and ota_step was not run with the wider switches.

To keep the case as a row, we propose a project row on fir_az_pm.pm_deg (at least 45 degrees) with ``corners = ["ss_low_rc"]`` and the reason that the autozero switches are weakest while the MIM load is lightest there. That needs the ss_low_rc corner in the sign-off configuration, and the locked rows that have no corner list, mean_code among them, would then run there as well. That adds three whole-converter runs of 25 to 38 minutes each to CI.

Wake-up at ff_high_rc
---------------------

The wake-up bench reads 6.59 us at ff_high_rc, against 5 us. Its output common mode reaches the 10 mV band about 1.2 us after the release, as at every other crossing, but it never comes to rest. It wanders between 0.901 V and 0.918 V for the rest of the run and steps by a different amount at each refresh edge, so its last crossing of the band around the final 0.907 V falls at 7.59 us. The bias voltages are steady by 2 us. With the refresh repeating every 500 ns, a settled circuit would repeat every 500 ns as well.

The bench runs with a 0.5 ns maximum step. On a copy of this run's netlist the result depends on that step, and it converges once the step is cut or the truncation-error tolerance is tightened:

.. list-table::
   :header-rows: 1

   * - Transient setting
     - Final common mode (V)
     - Wake-up time (us)
   * - maximum step 0.5 ns (as committed)
     - 0.907
     - 6.59
   * - maximum step 0.1 ns
     - 0.939
     - 1.25
   * - maximum step 0.025 ns
     - 0.940
     - 1.21
   * - maximum step 0.5 ns, trtol=1
     - 0.937
     - 1.21

At each refresh edge the switches put the 25 fF storage capacitors across the 100 fF sense capacitors, and with the default truncation-error tolerance and steps of up to 0.5 ns the solver gets that charge sharing wrong by a different amount at every edge. The circuit itself wakes up in about 1.2 us at ff_high_rc. The proposed mend is in the bench, not the cell: set ``.options trtol=1`` in the wake-up deck, as the converter deck already does, which ran this case in 78 s on one core. The existing wakeup row then covers the bench at every sign-off corner. Keeping ff_high_rc itself as a row needs that corner in the sign-off configuration, with the same cost as ss_low_rc above.

Note that the converged common mode sits near 0.94 V, not at the 0.9 V that the refresh capacitors store. The same step error moved ff_hot from 0.898 V at 0.5 ns to 0.956 V at 0.1 ns (1.21 us and 1.34 us), so the common mode that the wakeup row saw at ff_hot and 100 C in the sign-off run was also off by tens of millivolts. No row reads the settled common mode, and it should be checked at every corner once the bench is mended.
