.subckt gusq_buf vdd vss buf_on in out
* the self-bias loop is closed here so that the stability bench can open
* it at the feedback resistor
xstages vdd vss buf_on in out gate gate gusq_buf_open
.ends

.subckt gusq_buf_open vdd vss buf_on in out gate feedback

* input coupling
* 400 fF, forty times the gate's load, passes over 90 % of the tank's
* swing and sets the self-bias loop's dominant pole with the feedback
* resistor (phase margin 68 degrees or more); bottom plate on the gate side
xccouple in gate cap_cmim w=16.3u l=16.3u

* self bias
* 29 kohm carries no dc current, so the gate sits at the first stage's
* trip point; kept short, as its parasitic capacitance loads the tank
xrfeedback first feedback vss rppd w=0.5u l=57u

* first stage
* 2/4 um is the smallest stage that reaches 0.4 Vpp out at ss_hot from a
* 0.45 V tank swing; the tank sees 12 fF and 7.7 kohm at typical
xpfirst first gate vdd vdd sg13_lv_pmos w=4u l=0.13u
xnfirst first gate foot vss sg13_lv_nmos w=2u l=0.13u
* enable switch twice the nmos width, so it moves the trip point little
xnenable foot buf_on vss vss sg13_lv_nmos w=4u l=0.13u ng=2
* off: first and gate rest at vdd, the output stage holds out low and
* nothing conducts; the gate node has no junction, so the tank's swing
* on it while the buffer is off forward-biases nothing
xppullup first buf_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u
* Hazard: the gate starts from vdd when buf_on rises. With more than
* 0.45 V of tank swing at ff_cold the first stage then sees up to 1.8 V
* for about 2 ns. The sequencer enables the buffers after the swing has
* built, so this stress is still open.

* output stage
* 4/8 um, fanout 2 from the first stage: 1.0 Vpp into 30 fF at typical
* from a 0.45 V tank swing, 0.41 mW for the buffer. The series nmos,
* always on, repeats the enable switch so that both stages trip at the
* same input and the output duty stays near 50 %.
xpout out first vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2
xnout out first tail vss sg13_lv_nmos w=4u l=0.13u ng=2
xnreplica tail vdd vss vss sg13_lv_nmos w=8u l=0.13u ng=4

* wire loads
xcwgate gate vss cparasitic c=1f
xcwfirst first vss cparasitic c=1f

.ends
