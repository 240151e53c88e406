FIR autozero loop differential phase margin, CDAC top plates floating as load
.include $ROOT/cells/kowsar_cdac.spice
.include $ROOT/cells/kowsar_fir.spice

* supplies, the bench cells have their own
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}

.include $ROOT/benches/bench_references.inc

* bias, 1 uA
Ibias vbench ibias 1u
xbias vdd 0 ibias pd vbn vbp vcn vcp kowsar_bias

* phases held in autozero by kit buffers: az and c1_track high, the rest low
xbpd 0 0 0 vbench vbench pd sky130_fd_sc_hd__buf_2
xbaz vbench 0 0 vbench vbench az sky130_fd_sc_hd__buf_2
xbc1 vbench 0 0 vbench vbench c1_track sky130_fd_sc_hd__buf_2
xbxfer 0 0 0 vbench vbench xfer sky130_fd_sc_hd__buf_2
xbclear 0 0 0 vbench vbench clear sky130_fd_sc_hd__buf_2
xbref 0 0 0 vbench vbench refresh sky130_fd_sc_hd__buf_2
xbtrack 0 0 0 vbench vbench track sky130_fd_sc_hd__buf_2
xbcmp 0 0 0 vbench vbench cmp_clk sky130_fd_sc_hd__buf_2

* DAC word held at 128
xbd7 vbench 0 0 vbench vbench dac7 sky130_fd_sc_hd__buf_2
xbd6 0 0 0 vbench vbench dac6 sky130_fd_sc_hd__buf_2
xbd5 0 0 0 vbench vbench dac5 sky130_fd_sc_hd__buf_2
xbd4 0 0 0 vbench vbench dac4 sky130_fd_sc_hd__buf_2
xbd3 0 0 0 vbench vbench dac3 sky130_fd_sc_hd__buf_2
xbd2 0 0 0 vbench vbench dac2 sky130_fd_sc_hd__buf_2
xbd1 0 0 0 vbench vbench dac1 sky130_fd_sc_hd__buf_2
xbd0 0 0 0 vbench vbench dac0 sky130_fd_sc_hd__buf_2

* CDAC off its inputs, top plates on C1 through c1_track, comparator idle
Vsigp sigp 0 0.9
Vsign sign 0 0.9
Rsigp sigp vinp 1k
Rsign sign vinn 1k
xcdac vdd 0 vinp vinn vrefp vrefn topp topn track
+ dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0 kowsar_cdac
xcmp vdd 0 topn topp cmp_clk dec kowsar_comparator
xdec dec 0 0 vbench vbench dec_load sky130_fd_sc_hd__buf_1

* residue filter
xfir vdd 0 topp topn vrefp vrefn vbn vbp vcn vcp az c1_track xfer refresh clear kowsar_fir

* DC state of the switched-capacitor nodes
* AC analysis holds no charge, so 1e15 H inductors set the operating point that
* transfer and the CMFB refresh leave behind, and are open from 1 Hz up. The
* top plates and C2's shorted output-side plates were last on the outputs.
Ltop_p topp xfir.outn 1e15
Ltop_n topn xfir.outp 1e15
Lc2 xfir.c2p xfir.outn 1e15
Bcmfb cmfb_dc 0 v = v(vbn) + (v(xfir.outp) + v(xfir.outn))/2 - (v(vrefp) + v(vrefn))/2
Lcmfb cmfb_dc xfir.xota.cmfb 1e15

* loop broken by two differential node injections
* The loop closes through the az switches inside kowsar_fir, where no series
* source can go. Currents into the OTA inputs and into its outputs give the
* impedance matrix of the two nodes. The switches and capacitors couple them
* both ways, so the loop gain keeps only the one-way part,
* zco (zco - zoc) / (zcc zoo - zco^2).
Iin_p 0 xfir.inp dc 0 ac 0.5
Iin_n xfir.inn 0 dc 0 ac 0.5
Iout_p 0 xfir.outp dc 0 ac 0
Iout_n xfir.outn 0 dc 0 ac 0

.control
set num_threads=1
save xfir.inp xfir.inn xfir.outp xfir.outn

* current into the inputs
ac dec 20 1 10g

* current into the outputs
alter iin_p ac = 0
alter iin_n ac = 0
alter iout_p ac = 0.5
alter iout_n ac = 0.5
ac dec 20 1 10g

* loop gain from the impedance matrix
let zcc = ac1.v(xfir.inp) - ac1.v(xfir.inn)
let zoc = ac1.v(xfir.outp) - ac1.v(xfir.outn)
let zco = ac2.v(xfir.inp) - ac2.v(xfir.inn)
let zoo = ac2.v(xfir.outp) - ac2.v(xfir.outn)
let loop = zco*(zco - zoc)/(zcc*zoo - zco*zco)
let loop_db = db(loop)
let loop_deg = cph(loop)*180/pi
let dc_gain_db = loop_db[0]
print dc_gain_db

* phase margin at the last downward unity crossing
* Without a crossing the first measure fails and the second, which reads it,
* voids the run.
meas ac f_unity when loop_db=0 fall=last
meas ac phase_unity find loop_deg at=f_unity
let pm_deg = 180 + phase_unity
print f_unity
print pm_deg
.endc
.end
