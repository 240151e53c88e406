Kowsar 8-bit noise-shaping SAR ADC
==================================

Kowsar is an 8-bit differential SAR converter with first-order error-feedback noise shaping, built in SKY130 for a 1.8 V supply. It converts at 2 MS/s, twelve cycles of a 24 MHz clock a conversion, and is meant for per-rail current and droop telemetry below 125 kHz. After every conversion a switched-capacitor FIR filter around a fully differential folded-cascode OTA holds the residue left on the CDAC top plates and feeds it back into the next sample. The quantization error is then shaped by NTF(z) = 1 - a·z^-1, where the zero a = 0.941 is set by capacitor ratios alone, and most of its power leaves the 125 kHz band (OSR 8). The IP contains a bottom-plate-sampled binary CDAC, a StrongArm comparator, the FIR with its OTA, a bias mirror with power-down and a synchronous SystemVerilog controller.

.. csv-table:: Key figures
   :header: "Parameter", "Value", "Source, run"
   :widths: 30, 45, 25

   "Resolution", "8 bits", ""
   "Conversion rate", "2 MS/s from a 24 MHz clock, 12 cycles a conversion", ""
   "SNDR in 125 kHz, -1 dBFS", "68.05 dB worst corner, 69.24 dB at tt (estimate)", "model, run H"
   "Power at 2 MS/s", "0.965 mW at tt", "extracted OTA, comparator and CDAC, other blocks schematic, logic from the synthesized netlist, run H"
   "Supply", "1.62 to 1.98 V", ""
   "Temperature", "0 to 100 C", ""
   "Input", "2.4 V p-p differential around 0.9 V", ""
   "References", "1.5 V (vrefp) and 0.3 V (vrefn)", ""
   "Bias", "1 uA into ibias", ""

The runs named in this datasheet are listed under Electrical characteristics. Run H is the latest sign-off, with the OTA, the comparator and the CDAC extracted, and most tables come from it.

Pins
----

The pins are listed in the order of the kowsar_adc subcircuit. Logic levels are 0 and vdd. A differential input of Vin gives the ideal code 128 + 256·Vin/2.4 V, so 1 LSB is 9.375 mV and +0.45 of full scale (1.08 V) should average 243.2.

.. csv-table::
   :header: "Pin", "Direction", "Level", "Function and timing"
   :widths: 14, 10, 28, 48

   "vdd", "supply", "1.62 to 1.98 V", "Analog and logic supply"
   "vss", "supply", "0 V", "Ground"
   "vinp, vinn", "analog in", "0.3 to 1.5 V per side, 0.9 V common mode", "Differential input, 2.4 V p-p full scale. Tracked in k0 and k1 and sampled at the k2 rising edge."
   "vrefp", "analog in", "1.5 V", "Upper reference, switched onto the bottom plates during the bit trials"
   "vrefn", "analog in", "0.3 V", "Lower reference"
   "ibias", "analog in", "1 uA, pin at 0.4 to 0.9 V", "Bias current sourced into a diode-connected NMOS"
   "clk", "in", "0 / vdd", "24 MHz conversion clock"
   "rst_n", "in", "0 / vdd", "Reset, active low. Asserts asynchronously, and its release passes a two-flop synchronizer. The FIR memory is cleared."
   "pd", "in", "0 / vdd", "Power-down, active high. Turns off the bias and the OTA and holds the controller in reset."
   "code7 .. code0", "out", "0 / vdd", "Offset binary, 128 at 0 V. Registered at the k11 rising edge and valid until the next k11 rising edge. Reads 0 in reset and power-down."
   "done", "out", "0 / vdd", "High for cycle k11, rising with the new code"

Conversion timing
-----------------

One conversion is twelve clock cycles, k0 to k11, of T = 41.67 ns. Every decision is registered at a rising edge, which also moves the DAC, so each DAC step settles in a 20.8 ns high half while the comparator fires in the low half.

.. csv-table::
   :header: "Cycle", "CDAC and comparator", "FIR"
   :widths: 14, 46, 40

   "k0, k1", "track high, bottom plates follow vin, top plates driven by the OTA outputs", "Transfer. C2 is in feedback and the OTA output holds (C1/C2)·Vres of the last conversion. clear is also high if the last code was 0 or 255, or after reset or pd release."
   "k2 rising edge", "track falls, the input is sampled and the MSB trial (dac = 10000000) starts. The bottom plates leave vin 1 ns or more after the top-plate switches open.", "C1 rejoins the top plates and autozero starts"
   "k2 to k9", "One trial a cycle, MSB to LSB. The comparator fires in the low half and its decision is registered at the next rising edge.", "Autozero, C1 tracks the top plates, CMFB refresh in each high half"
   "k10", "The LSB decision is applied at the rising edge and the residue settles", "Autozero"
   "k11", "code is registered and done rises at the rising edge", "az opens at the rising edge and C2 returns across the OTA. c1_track opens at the falling edge, so C1 keeps the residue."

The latency is set by the controller. The input sampled at the k2 rising edge appears as a code at the k11 rising edge of the same conversion, 9 cycles (375 ns) later, and the code stays valid for one whole conversion (500 ns). Each code also carries the shaped residue of the conversion before, as the loop equation D[n] = Vin[n] + (Vres[n] - a·Vres[n-1])/g gives (g is the top-plate gain).

.. image:: conversion.png
   :alt: Comparator input and DAC word over one conversion

Comparator input, dec and DAC word over one conversion at tt and +0.1 of full scale, which gave code 154 (extracted OTA, other blocks schematic, controller RTL). The plot is made by ``make plots`` and names its run and commit in its title.

Start-up after reset and power-down
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The controller leaves reset at the second rising edge after rst_n rises and then holds for 24 cycles. Through the hold the FIR is cleared (the OTA in unity gain drives the top plates), the SC-CMFB is refreshed in the high half of every cycle but the first, and done stays low. Each refresh leaves two thirds of the common-mode error, so the hold's 23 refreshes take the OTA's common mode from a rail to well within 1 mV of 0.9 V, whatever state the clock or the reset left it in. The first conversion starts after the hold and clears the FIR once more, since the code reads 0 in reset. Every code that carries done is therefore valid, the first one included.

The same hold follows a release of pd, where it also covers the OTA's wake-up.

.. csv-table:: Start-up latency
   :header: "From", "To", "Cycles", "Time", "Run"
   :widths: 20, 20, 15, 15, 10

   "rst_n release", "first done", "36.5", "1.52 us", "E, D"
   "pd release", "first done", "36.5", "1.52 us", "E, D"

The release of rst_n or pd falls on a falling clock edge in the benches, so the count includes the half cycle to the first rising edge. In run E at tt the first codes with done were 127 at mid-scale after rst_n (mean_code), and 128 after 1 us of power-down (overrange bench), within the project rows' 1.5 LSB. The project row pd_latency holds the pd latency within 5 us.

Electrical characteristics
--------------------------

The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C, resistors and capacitors high) and ff_hot (1.98 V, 100 C, resistors and capacitors low). Typ is the tt figure, and min and max are taken over the corners that the row lists. Where only the worst case was kept, that is the one figure given. Limits are the specification's unless the row is marked as a project row.

.. csv-table:: Runs
   :header: "Run", "Command", "Commit"
   :widths: 8, 72, 20

   "A", "``make test`` on a clean clone with the lock beside it, 2026-12-23, which ran every sign-off row. Its model bench characterized the blocks at each corner with the extracted OTA and the other blocks as schematics.", "2606f91"
   "B", "``signoff sim benches/design.toml cdac_weights --corner C`` at tt, ss_cold and ff_hot", "20717e4"
   "C", "``make test`` under ``taskset -c 0,1`` on a clean clone with the lock beside it, 2026-12-24, with the OTA and the comparator extracted in every bench that holds them", "cc39f4a"
   "D", "``make test`` under ``taskset -c 0,1`` on a clean clone with the lock beside it, 2026-12-24, with the start-up hold and the OTA and the comparator extracted in every bench that holds them", "53b7e28"
   "E", "``signoff sim signoff/kowsar.toml mean_code --corner tt --at level=0.0`` and ``signoff sim signoff/converter.toml overrange --corner tt``, 2026-12-24, with the start-up hold", "f14a2be"
   "F", "``make test`` under ``taskset -c 0,1`` on a clean clone with the lock beside it, 2026-12-24, with the block benches and the model's characterization decks at the steps judged in doc/notes.rst (Cutting the sign-off's processor time)", "e8a06fd"
   "G", "``make test`` under ``taskset -c 0,1`` on a clean clone with the lock beside it, 2026-12-24, with the OTA, the comparator and the CDAC extracted in every bench that holds them (every row figure the same as on fe98764 and 440d42f)", "3caa139"
   "H", "``make test`` under ``taskset -c 0,1`` on a clean clone with the lock beside it, 2026-12-25, with the 320 uA OTA, the settling bench carrying the CDAC's kick and exactly 1 uA into ibias", "04a2b22"

Conversion
^^^^^^^^^^

The SNDR is that of 8192 conversions of a -1 dBFS coherent tone at 31.0 kHz, Hann window, in a 125 kHz band. The worst corner is ff_hot, which also has the largest noise estimates. Mean-code errors are the magnitude of the error of the mean of 16 codes against ideal, with nominal devices, at -0.45, 0 and +0.45 of full scale.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Source", "Run"
   :widths: 30, 7, 7, 7, 6, 15, 20, 8

   "SNDR, noise shaping (estimate)", "68.05", "69.24", "69.56", "dB", "≥ 60, stretch ≥ 66", "model", "H"
   "SNDR, FIR held in clear (estimate)", "55.99", "56.05", "56.09", "dB", "reported", "model", "H"
   "Missing codes, noise-free ramp, FIR in clear", "0", "0", "0", "codes", "0", "model", "H"
   "Mean-code error at tt", "", "", "0.113", "LSB", "≤ 0.25", "extracted OTA, comparator and CDAC, others schematic", "H"
   "Mean-code error, every corner", "", "", "0.113", "LSB", "≤ 0.6", "extracted OTA, comparator and CDAC, others schematic", "H"
   "Mean-code error, +0.15 of full scale, ss_cold", "", "", "0.025", "LSB", "project ≤ 0.6", "extracted OTA, comparator and CDAC, others schematic", "H"
   "Model against transistors, mean-code error", "0", "0.0625", "0.1875", "LSB", "≤ 0.3", "model against extracted OTA, comparator and CDAC, others schematic", "H"
   "Overrange recovery failures, tt", "", "0", "", "", "project 0", "extracted OTA, comparator and CDAC, others schematic", "H"
   "Gate-level code failures, tt, +0.45", "", "0", "", "", "project 0", "extracted OTA, comparator and CDAC, synthesized controller, others schematic", "H"

The missing-code ramp runs about 18 hits a code. The mean-code error was 0.1125 LSB at -0.45 of full scale at every corner and at +0.45 at ff_hot. The agreement is the magnitude of the model's signed mean-code error less that of the transistors, with the model characterized at the same corner inside the same run (one characterization serves the runs of a corner). It was worst, 0.1875 LSB, at ff_hot at +0.45 of full scale, then 0.125 LSB at ff_hot at -0.45 and at ss_cold at +0.45, 0.0625 LSB at tt at both ends and at ss_cold at -0.45 and mid-scale, and 0 at mid-scale at tt and ff_hot.

.. image:: spectrum.png
   :alt: Output spectrum of a -1 dBFS tone

Output spectrum of the -1 dBFS tone at ff_hot with and without the FIR (model, made by ``make plots``).

.. image:: histogram.png
   :alt: Code histogram and DNL of a noise-free ramp

Code histogram and DNL of the noise-free ramp with the FIR in clear at ff_hot (model, made by ``make plots``).

Power
^^^^^

Power is what vdd, vrefp and vrefn deliver at 2 MS/s, averaged over the measured conversions at mid-scale.

.. csv-table::
   :header: "Parameter", "Typ", "Unit", "Limit", "Source", "Run"
   :widths: 34, 14, 8, 10, 26, 8

   "Power at tt, 2 MS/s", "0.965", "mW", "≤ 1.5", "extracted OTA, comparator and CDAC, others schematic", "H"
   "of which analog blocks", "0.938", "mW", "", "extracted OTA, comparator and CDAC, others schematic", "H"
   "of which controller", "0.027", "mW", "", "synthesized netlist alone", "H"
   "Supply current in power-down, tt, clock running", "9.68", "uA", "", "extracted OTA, comparator and CDAC, others schematic", "H"
   "of which controller held in reset", "9.65", "uA", "", "synthesized netlist alone", "H"
   "of which analog blocks", "about 0.03", "uA", "", "extracted OTA, comparator and CDAC, others schematic", "H"

FIR and OTA
^^^^^^^^^^^

The OTA, FIR zero and wake-up rows were run at each corner at 0 C and 100 C, and the offsets are 3 sigma of 30 mismatch samples at ss_cold. The raw offset is a 3-sigma spread about the mean and is reported only. The settling bench holds its input through the transfer, so the bottom plates' return from the DAC levels kicks the top plates early in the transfer, as in every conversion, and the figure is read against the settled value.

.. csv-table::
   :header: "Parameter", "Worst", "Unit", "Limit", "Worst case", "Source", "Run"
   :widths: 30, 8, 6, 12, 16, 20, 8

   "OTA DC gain", "62.0", "dB", "≥ 55", "ss_cold, 100 C", "extracted OTA and CDAC", "H"
   "Differential phase margin, CDAC as load", "99.1", "deg", "≥ 60", "ff_hot, 100 C", "extracted OTA and CDAC", "H"
   "Common-mode loop phase margin, CMFB hold", "105.9", "deg", "≥ 45", "ff_hot, 100 C", "extracted OTA and CDAC", "H"
   "Autozero loop phase margin", "50.4", "deg", "project ≥ 45", "ff_hot, 0 C", "extracted OTA, comparator and CDAC, FIR schematic", "H"
   "Settling to 0.1% of a 200 mV step", "74.9", "ns", "≤ 80", "ss_cold, 100 C", "extracted OTA, comparator and CDAC, FIR schematic", "H"
   "Offset after autozero, 3 sigma", "0.99", "mV", "± 2", "ss_cold", "extracted OTA, comparator and CDAC, FIR schematic", "H"
   "Offset before autozero, 3 sigma", "-5.13", "mV", "reported", "ss_cold", "extracted OTA, comparator and CDAC, FIR schematic", "H"
   "FIR zero against its capacitor ratio", "0.39", "%", "≤ 1", "ff_hot, 100 C", "extracted OTA, comparator and CDAC, FIR schematic", "H"
   "Wake-up after pd release, counted after the start-up hold", "1.54", "us", "≤ 5", "", "extracted OTA and CDAC", "H"

.. image:: ota_loop.png
   :alt: OTA differential loop gain and phase

Differential loop gain and phase of the OTA in transfer with the CDAC as load, at ff_hot and 100 C (extracted OTA, made by ``make plots``).

Comparator and CDAC
^^^^^^^^^^^^^^^^^^^

The comparator and CDAC figures come from their extractions (run H). Their limits are the project's own rows.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit", "Limit", "Run"
   :widths: 40, 8, 8, 8, 8, 14, 14

   "Comparator decision time, 0.5 and 1 mV inputs, dec with its route estimate", "1.39", "", "3.78", "ns", "≤ 8", "H"
   "Comparator offset, 3 sigma at ss_cold", "", "", "4.50", "mV", "± 10", "H"
   "Comparator area", "", "407.8", "", "um2", "≤ 600", "H"
   "Comparator input wiring, inp and inn", "", "4.30", "4.32", "fF", "≤ 5 each, 0.2 apart", "H"
   "CDAC input path per side while tracking, ss_cold", "", "", "314", "ohm", "≤ 390", "H"
   "Bottom plates leave the input after the top plates open", "4.62", "", "8.12", "ns", "≥ 1", "H"
   "Reference switch time constant", "0.83", "", "1.63", "ns", "≤ 2", "H"
   "Worst bit weight against binary, total 256 units", "0.017", "0.017", "0.047", "unit", "≤ 0.1", "H"
   "Top-plate capacitance to ground beyond the units, each side", "", "32.5", "", "fF", "≤ 100", "H"
   "Bottom plate to the other side's top plate", "", "0", "", "fF", "≤ 0.2", "H"
   "CDAC area, switch row and unit array", "", "18,196", "", "um2", "< 50,000", "H"
   "Sampling capacitance per side", "2.630", "3.049", "3.529", "pF", "", "H"

The 30 comparator samples of run C have a mean of -0.16 mV and a sigma of 1.45 mV, on the extraction. On the schematic, run A read 3.70 mV at 3 sigma. The sampling capacitance is lowest at ff_hot and highest at ss_cold, following the MIM corners. On the drawn array it is about 7% above the schematic's, because the extraction adds 0.46 fF a unit between each top plate and its own bottom plates (118 fF a side), which scales with the units and moves no weight. Magic extracted no capacitance at all between a bottom plate and the other side's top plate.

Model parameters
^^^^^^^^^^^^^^^^

These are the values that run H characterized at each corner, on the extracted OTA, comparator and CDAC, and fed to the model. Noise values are estimates and are given as rms at the comparator input or top plates.

.. csv-table::
   :header: "Parameter", "Min", "Typ", "Max", "Unit"
   :widths: 52, 12, 12, 12, 12

   "Top-plate gain g", "0.8980", "0.9056", "0.9109", ""
   "FIR zero a (ideal 256/272 = 0.9412)", "0.9418", "0.9418", "0.9448", ""
   "FIR offset on the top plates", "-0.502", "-0.410", "-0.333", "mV"
   "Comparator offset, nominal devices", "-0.40", "-0.33", "-0.31", "uV"
   "Comparator noise, channel-noise estimate", "182", "199", "223", "uV rms"
   "kT/C of the sampling capacitance, differential", "50", "58", "71", "uV rms"
   "Feedback noise, OTA .noise plus two 2kT/C1", "343", "389", "476", "uV rms"
   "Bit 7 weight, units of 1/256", "128.000", "128.000", "128.047", ""
   "Dummy weight, units of 1/256", "0.900", "0.980", "0.980", ""

Every bit weight is within 0.05 units of binary at every corner. The smallest noise values are at ss_cold and the largest at ff_hot.

Estimates and open rows
-----------------------

Every noise figure in this datasheet is an estimate. ngspice devices are silent in transient, so the model adds noise from the .noise analysis of the OTA in its closed loop, a channel-noise estimate of the comparator and kT/C of the sampling and FIR capacitors. Both SNDR rows rest on these estimates, while their distortion and settling parts come from the transistor characterization.

The model is a real-number SystemVerilog model (model/kowsar_model.sv) around the controller RTL and cycle-true to it. Its CDAC weights, top-plate gain, FIR zero and offset, comparator offset and noise, and OTA noise are characterized from transistor runs at each corner before it converts.

The following were not measured, and the datasheet gives no figure for them:

- INL, DNL on transistors, SFDR and PSRR
- the reference charge per conversion on its own, which is contained in the power figure

Every row of the specification is met in run H, the stretch SNDR row included. Run H took 65 min 6 s on two cores, over the project's own 60-minute bar, which stands open in signoff/pending. The noise part of each SNDR figure is an estimate, as said above.

Application notes
-----------------

Input drive
^^^^^^^^^^^

The benches drive each input through 1 kohm. The CDAC samples 2.6 to 3.5 pF per side over the corners (3.0 pF at tt, drawn array) through lvt transmission gates, so a source must settle the bottom plates within the 83 ns of k0 and k1. As an example, 1 kohm plus the 314 ohm input path into 3.532 pF is a 4.6 ns time constant at ss_cold, and 8-bit settling takes about 6 of them. The bottom plates return from the reference levels at the start of tracking, so the source sees a charge kick every conversion. Keep the common mode at 0.9 V and each side inside 0.3 to 1.5 V (2.4 V p-p differential).

References
^^^^^^^^^^

The benches feed vrefp and vrefn from separate sources through at most 20 ohm, with 10 nF at each pin. The reference switches settle with a time constant below 2 ns at each bit (1.63 ns worst, extracted CDAC, run H), and the 10 nF at the pin supplies the charge of each trial. The CMFB also charges its refresh capacitors half from vrefp and half from vrefn, which sets the OTA output common mode at 0.9 V.

Bias
^^^^

Source 1 uA into ibias. The pin is a diode-connected NMOS and sits between 0.4 and 0.9 V. The benches source exactly 1 uA.

Clock
^^^^^

The benches drive a 24 MHz clock through 50 ohm with 1 ns edges and a 50% duty cycle into a kit clock buffer (sky130_fd_sc_hd__clkbuf_4). The DAC settles in the high half and the comparator decides in the low half, so the duty cycle must stay close to 50%.

Outputs
^^^^^^^

code7 to code0 and done come from controller flops. Each drove a sky130_fd_sc_hd__buf_1 in the benches. Sample the code on the falling edge of done or any time before the next k11.

Power-down
^^^^^^^^^^

Raising pd turns off the bias and the OTA and holds the controller in reset, so the code reads 0 and done stays low. The clock may keep running or stop. After pd falls, the controller holds for 24 cycles as after reset, and its first code with done is valid (Start-up after reset and power-down).

End codes and reset
^^^^^^^^^^^^^^^^^^^

A code of 0 or 255 makes the controller clear the FIR in the next k0 and k1, so the loop state stays bounded when the input overdrives the converter. That conversion loses the noise shaping of the one before.

Layout
------

The OTA with its CMFB capacitors is the drawn core. A klayout.db script places its input pair as a common centroid, and the layout is clean in the kit's KLayout deck and in Magic and matches its schematic in netgen (run H). It is 11,462 um2 with 968 fF of extracted wiring capacitance (run H), and the OTA figures above come from its extraction.

.. image:: kowsar_ota_layout.png
   :alt: Layout of the OTA

Layout of kowsar_ota as drawn, plotted by ``make plots``.

The comparator (407.8 um2) and the CDAC are drawn too, and every bench that holds one of them simulates its extraction (run H). The CDAC is a switch row (6,582 um2) under a unit array (11,614 um2). The array holds 16 x 16 units of 2 um by 2 um a side at a 4 um pitch inside a ring of dummy units, spread by a point-symmetric map (``make cdac-map``), so that the centroid of every group of two units or more lies on the array's centre, and the bit-0 and dummy units sit on the two centre squares of one diagonal. The n side is the p side's mirror image. The top plates are joined by met4 straps and leave on met5, the bit lines run on met2 under the unit columns, shielded from the straps by the bottom plates, and each group has one met1 bus under the ring. The routes from the top plates to the comparator and the FIR and the lines from the array's buses to the switch row are not drawn. Magic extracts capacitance only, so the bottom-plate wiring's resistance (about 40 ohm against switches of 500 to 750 ohm) is not simulated.

.. image:: kowsar_cdac_array_layout.png
   :alt: Layout of the CDAC unit array

.. image:: kowsar_cdac_switches_layout.png
   :alt: Layout of the CDAC switch row

The CDAC's unit array and switch row as drawn, plotted by ``make plots``.
