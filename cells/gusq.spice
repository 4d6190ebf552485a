.subckt gusq vdd vss en clk code2 code1 code0 vtune oip oin oqp oqn rdy
xsequencer vdd vss clk en pwr_on buf_on rdy gusq_seq
xanalog vdd vss pwr_on buf_on code2 code1 code0 vtune oip oin oqp oqn gusq_analog
.ends gusq

.subckt gusq_analog vdd vss pwr_on buf_on code2 code1 code0 vtune oip oin oqp oqn spread=1

* supplies
* wells at 0.98 of vdd: close above vcore, so the well's own swing is most
* of what forward-biases a source
xheader vdd vss pwr_on vcore vbias gusq_header
xbias vdd vss pwr_on vbias gusq_bias rtop=230

* cores and coils
* spread scales the estimated n-well resistance, for the benches that
* check the sequence against it
xcore vcore vbias vtune code2 code1 code0 ip in qp qn cti ctq vss gusq_core spread={spread}
xcoil_i ip in cti gusq_coil
xcoil_q qp qn ctq gusq_coil

* buffers
xbuffer_ip vdd vss buf_on ip oip gusq_buf
xbuffer_in vdd vss buf_on in oin gusq_buf
xbuffer_qp vdd vss buf_on qp oqp gusq_buf
xbuffer_qn vdd vss buf_on qn oqn gusq_buf

* wire loads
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
