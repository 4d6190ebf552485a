.subckt gusq vdd vss en clk code2 code1 code0 vtune oip oin oqp oqn rdy
xsequencer vdd vss clk en pwr_on buf_on rdy gusq_seq
xanalog vdd vss pwr_on buf_on code2 code1 code0 vtune oip oin oqp oqn gusq_analog
.ends gusq

.subckt gusq_analog vdd vss pwr_on buf_on code2 code1 code0 vtune oip oin oqp oqn spread=1

* supplies
* wells at 0.98 of vdd: close above vcore, so the well's own swing is most
* of what forward-biases a source
xheader vdd vss pwr_on vcore vbias gusq_header
xbias vdd vss pwr_on vbias gusq_bias

* cores and coils
xcore vcore vbias vtune code2 code1 code0 ip in qp qn cti ctq vss
+ tap_ip tap_in tap_qp tap_qn well_ip well_in well_qp well_qn gusq_core
xcoil_i ip in cti gusq_coil
xcoil_q qp qn ctq gusq_coil

* n-wells of the pair devices, each network's end joined to its well
xnwell_ip tap_ip well_ip vss gusq_nwell spread={spread}
xnwell_in tap_in well_in vss gusq_nwell spread={spread}
xnwell_qp tap_qp well_qp vss gusq_nwell spread={spread}
xnwell_qn tap_qn well_qn vss gusq_nwell spread={spread}

* buffers
xbuffer_ip vdd vss buf_on ip oip gusq_buf
xbuffer_in vdd vss buf_on in oin gusq_buf
xbuffer_qp vdd vss buf_on qp oqp gusq_buf
xbuffer_qn vdd vss buf_on qn oqn gusq_buf

* wire loads
* outside the drawn core: 6 fF on each tank node to the coil and the buffer
xwire_vcore vcore vss cparasitic c=25f
xwire_vbias vbias vss cparasitic c=15f
xwire_ip ip vss cparasitic c=6f
xwire_in in vss cparasitic c=6f
xwire_qp qp vss cparasitic c=6f
xwire_qn qn vss cparasitic c=6f
xwire_oip oip vss cparasitic c=8f
xwire_oin oin vss cparasitic c=8f
xwire_oqp oqp vss cparasitic c=8f
xwire_oqn oqn vss cparasitic c=8f
.ends gusq_analog

.subckt gusq_nwell tap well vss spread=1
* Estimates, since the kit's extraction has neither: 100 ohm of spreading
* resistance from the well contact to the channel, with the n-well's
* 3000 ppm/K, and 20 fF to the substrate for a device's two drawn islands
* (34.2 um2 and 36.6 um of edge, each half's well with its tap; the dummy
* gates lie inside it), at the zero-bias area and edge capacitance of the
* kit's n-well diode model (0.070 fF/um2, 0.471 fF/um). Plain elements,
* since the sign-off command does not take the kit's Rparasitic. spread
* scales the resistance for the benches that check the sequence against it.
rspread tap well {100*spread} tc1=3e-3
xwell well vss cparasitic c=20f
.ends gusq_nwell
