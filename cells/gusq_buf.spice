.subckt gusq_buf vdd vss buf_on in out
* the self-bias loop is closed here so that the stability bench can open
* it at the feedback resistor; psrc and buf_off are nets of this level so
* that the benches probe them by one name, drawn or not
xstages vdd vss buf_on in out gate gate psrc buf_off gusq_buf_open
.ends

.subckt gusq_buf_open vdd vss buf_on in out gate feedback psrc buf_off

* One self-biased inverter drives the load. At ss_hot an inverter driving
* its own size has a gain of only about 0.8 at 6 GHz, so an output
* inverter behind it cost more than it gave. The output is the inverse of
* its tank node; the phases between the four outputs are unchanged.

* input coupling
* 400 fF, sixteen times the gate's load, passes 94 % of the tank's swing;
* bottom plate on the gate side
xccouple in gate cap_cmim w=16.3u l=16.3u

* self bias
* 52 kohm, no dc current, so the gate sits at the trip point. Its current
* across the stage's gain loads the tank: 29 kohm gave 3 % more drive for
* 13 % more tank conductance at ss_hot. Of rhigh, drawn in three segments
* of 5.75 um (rppd took seven of 14.3 um, each a device that every run
* evaluates at every step); its sheet's spread and temperature slope move
* it between about 34 and 75 kohm, highest, and so loading the tank least,
* at the slow corners.
xrfeedback out feedback vss rhigh w=0.5u l=17.25u

* stage
* 10/5 um: 1.2 V of drive at ss_hot and code 7, 0.88 V from a 0.33 V
* swing at 4.8 GHz. The stage's Miller conductance is most of what the
* buffer costs the tank (9.8 kohm at ss_hot; 4.4 kohm and 23 fF at
* typical), so it is no larger than the drive needs. Four fingers halve
* the drain junctions. The pmos sits in its own well on its source: off,
* the gate's swing below ground stood 1.62 V against a well at vdd
* (ff_cold).
* Each finger is its own device, as in the extraction, so that each takes
* its own draw of the kit's length mismatch. Junctions are those of the
* drawn rows, whose end sources lie beside the dummy gates.
xpstage1 out gate psrc psrc sg13_lv_pmos w=2.5u l=0.13u as=0.7125p ad=0.475p ps=4.32u pd=2.88u
xpstage2 out gate psrc psrc sg13_lv_pmos w=2.5u l=0.13u as=0.7125p ad=0.475p ps=4.32u pd=2.88u
xpstage3 out gate psrc psrc sg13_lv_pmos w=2.5u l=0.13u as=0.7125p ad=0.475p ps=4.32u pd=2.88u
xpstage4 out gate psrc psrc sg13_lv_pmos w=2.5u l=0.13u as=0.7125p ad=0.475p ps=4.32u pd=2.88u
xnstage1 out gate vss vss sg13_lv_nmos w=1.25u l=0.13u as=0.35625p ad=0.2375p ps=2.445u pd=1.63u
xnstage2 out gate vss vss sg13_lv_nmos w=1.25u l=0.13u as=0.35625p ad=0.2375p ps=2.445u pd=1.63u
xnstage3 out gate vss vss sg13_lv_nmos w=1.25u l=0.13u as=0.35625p ad=0.2375p ps=2.445u pd=1.63u
xnstage4 out gate vss vss sg13_lv_nmos w=1.25u l=0.13u as=0.35625p ad=0.2375p ps=2.445u pd=1.63u
* enable on the pmos side, so that off, the output is pulled low and
* nothing conducts; 16 um, most of the buffer's 54 nA off at ff_hot. Two
* fingers of 8 um, a finger an instance, its end sources outside: its gate
* is held at dc while running, and each finger is a device that every run
* evaluates at every step.
xpheader1 psrc buf_off vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=1.52p ps=16.68u pd=8.38u
xpheader2 psrc buf_off vdd vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=1.52p ps=16.68u pd=8.38u
* 384 fF takes the header out of the stage at 5 GHz: 6 % more drive and
* 6 % less tank conductance
xcdecouple psrc vdd cap_cmim w=16u l=16u

* off state
* The switch ties the gate to its tank node, so the gate rests at the
* tank's dc level and carries the swing with it, while off and turning
* on: no device sees more than the tank nodes' own extremes against a
* rail. An nmos, since it holds the gate to the tank at the bottom of the
* swing, where the stress is; a pmos let the gate sag 0.3 V below it.
* The resistor then carries the tank's level into the pulled-down
* output, about 10 uA while the tanks run before buf_on, none in sleep.
xninswitch gate buf_off in vss sg13_lv_nmos w=0.5u l=0.13u
* holds the output low in sleep, when the tank is still
xnpulldown out buf_off vss vss sg13_lv_nmos w=0.5u l=0.13u
xpinvert buf_off buf_on vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xninvert buf_off buf_on vss vss sg13_lv_nmos w=0.5u l=0.13u

.ends
